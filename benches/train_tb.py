# ------------------------------------------------------------------------------
# train_tb.py   cocotb training of the byte for the analog benches
# ------------------------------------------------------------------------------
"""Trains the byte on one channel of the model named by LOGIC_PARAMS and
LOGIC_CHANNEL, and writes the codes to LOGIC_TRAINED. The DAC, VREF and phase
codes are read from the logic's output pins, the ones the analog sees.
"""
import json
import os
from pathlib import Path

import cocotb

from logic_tb import SLICERS, ZQ, Case, mixer_codes, signed8, start_clock


def field(value, bit, width):
    return (int(value) >> width * bit) & ((1 << width) - 1)


@cocotb.test()
async def train(dut):
    channel = os.environ["LOGIC_CHANNEL"]
    await start_clock(dut)
    case = Case(dut, f"training on the {channel} channel", channel)
    await case.start()
    tap, dfe = await case.configure()
    status = await case.train()
    if status is None:
        raise RuntimeError("training did not finish within its word count")
    codes = await case.codes()
    zq = await case.host.read(ZQ)
    phases = mixer_codes(dut.rx_mix.value)
    for bit, code in enumerate(codes):
        code["dac"] = {name: signed8(field(getattr(dut, f"dac_{name}").value, bit, 8)) for name in SLICERS}
        phase = phases[bit]
        vref = field(dut.vref.value, bit, 6)
        if phase != code["rx"] & 0xFF or vref != code["vref"]:
            raise RuntimeError(f"bit {bit}: pins carry phase {phase} and VREF {vref}, "
                               f"registers {code['rx']} and {code['vref']}")
    result = {"channel": channel, "tap": tap, "dfe": int(dfe), "zq": zq, "status": status,
              "zq_pins": int(dut.zq_code.value), "bits": codes}
    Path(os.environ["LOGIC_TRAINED"]).write_text(json.dumps(result, indent=1))
    case.task.cancel()
