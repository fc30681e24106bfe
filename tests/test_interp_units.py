# ------------------------------------------------------------------------------
# test_interp_units.py   unit table, decode and netlist of the interpolator
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import interp_units as iu  # noqa: E402
import mixer_decks as md  # noqa: E402

FLAT = {"fine": (8, 16), "coarse": (8, 16)}
LINEAR = (0.0, 0.0, 0.0, 0.0)


def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines joined, parameters dropped."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return [word for word in line.split()[2:] if "=" not in word]


def call_nodes(path, instance):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    line = next(line for line in text.splitlines() if line.startswith(instance + " "))
    return [word for word in line.split()[1:] if "=" not in word]


# ------------------------------------------------------------------------------
# Law
# ------------------------------------------------------------------------------

def test_sine_law_known_points():
    assert iu.sine_law(0.5) == pytest.approx(0.5)
    assert iu.sine_law(1 / 3) == pytest.approx(0.5 / (0.5 + np.sqrt(3) / 2))
    assert iu.sine_law(0.0) == pytest.approx(0.0)


def test_sine_law_steps_twice_as_large_at_the_ends():
    steps = np.diff(iu.sine_law(np.linspace(0, 1, 65)))
    assert steps[0] / steps[32] == pytest.approx(2.0, rel=0.03)


def test_target_refuses_a_law_that_falls():
    with pytest.raises(ValueError):
        iu.target_fins((0.5, 0.0, 0.0, 0.0))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_linear_law_gives_eight_fins_a_weight():
    table = iu.unit_table(LINEAR, FLAT)
    assert np.array_equal(iu.built_fins(table, FLAT), 8 * np.arange(64))
    # the fine set takes over at segment 6 while the coarse set stays on tail b
    assert table["t6"] == 8 and table["w5"] == 256
    assert all(table[f"t{k}"] == 32 for k in (1, 2, 3, 4, 5, 7))


def test_table_rises_and_holds_the_total():
    table = iu.unit_table()
    fins = iu.built_fins(table)
    assert fins[0] == 0 and fins[-1] == iu.TOTAL_FINS
    assert np.all(np.diff(fins) > 0)


def test_table_follows_the_law_within_rounding():
    error = iu.built_fins(iu.unit_table()) - iu.target_fins()
    step = np.diff(iu.target_fins())
    assert np.max(np.abs(error)) < 1.5 * np.min(step)


def test_steps_are_larger_at_the_ends_than_in_the_middle():
    wanted = np.diff(iu.target_fins())
    assert wanted[0] > 1.4 * wanted[31]
    built = np.diff(iu.built_fins(iu.unit_table()))
    assert built[:8].sum() > 1.3 * built[28:36].sum()
    assert built[-8:].sum() == built[:8][::-1].sum()


# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------

def test_decode_ends():
    assert set(iu.unit_levels(0).values()) == {0}
    assert set(iu.unit_levels(63).values()) == {1}


def test_decode_known_weights():
    # weight 25: segment 6 (fine set), low bits 01, the coarse set used before
    levels = iu.unit_levels(25)
    assert [levels[f"t{k}"] for k in range(1, 8)] == [1] * 6 + [0]
    assert (levels["fine0"], levels["fine1"], levels["coarse0"], levels["coarse1"]) == (1, 0, 1, 1)
    assert levels["w5"] == 0
    # weight 10: segment 2 (coarse set), low bits 10, the fine set not used yet
    levels = iu.unit_levels(10)
    assert [levels[f"t{k}"] for k in range(1, 8)] == [1, 1] + [0] * 5
    assert (levels["coarse0"], levels["coarse1"], levels["fine0"], levels["fine1"]) == (0, 1, 0, 0)
    # weight 40 mirrors 23 (segment 5, low bits 11)
    levels = iu.unit_levels(40)
    assert [levels[f"t{k}"] for k in range(1, 8)] == [0] * 5 + [1, 1]
    assert (levels["coarse0"], levels["coarse1"], levels["fine0"], levels["fine1"]) == (0, 0, 1, 1)
    assert levels["w5"] == 1


def test_upper_half_mirrors_the_lower_half():
    table = iu.unit_table()
    fins = iu.built_fins(table)
    assert np.array_equal(fins + fins[::-1], np.full(64, iu.TOTAL_FINS))


@pytest.mark.parametrize("weight", [-1, 64, 2.0, None, True])
def test_decode_refuses_bad_weight(weight):
    with pytest.raises(ValueError):
        iu.unit_levels(weight)


# ------------------------------------------------------------------------------
# Netlist and ports
# ------------------------------------------------------------------------------

def test_interp_netlist_is_the_table():
    assert (ROOT / "blocks/interp.sp").read_text() == iu.netlist(iu.unit_table())


def test_ports_match_the_pins_everywhere():
    units = list(md.PIN_NAMES[2:])
    assert subckt_ports(ROOT / "blocks/interp.sp", "interp") == ["a", "ab", "b", "bb"] + units + \
        ["outp", "outn", "vdd", "vss"]
    assert subckt_ports(ROOT / "blocks/top/mixer.sp", "mixer") == ["i", "ib", "q", "qb"] + \
        list(md.PIN_NAMES) + ["ck", "ckb", "vdd", "vss"]
    assert call_nodes(ROOT / "blocks/top/mixer.sp", "Xint")[4:4 + len(units)] == units
    for name in ("rx_slice", "tx_slice"):
        ports = subckt_ports(ROOT / f"blocks/top/{name}.sp", name)
        assert ports[5:5 + len(md.PIN_NAMES)] == list(md.PIN_NAMES)
        assert call_nodes(ROOT / f"blocks/top/{name}.sp", "Xmix")[4:4 + len(md.PIN_NAMES)] == \
            list(md.PIN_NAMES)


def test_interp_has_four_devices_a_unit():
    devices = [line for line in (ROOT / "blocks/interp.sp").read_text().splitlines()
               if line.startswith("N")]
    assert len(devices) == 4 + 1 + 4 + 4 * len(iu.unit_names())


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_predict_at_the_same_share_returns_the_table():
    share = (np.arange(64) + 0.5) / 64
    table = 1e-10 + np.arange(256) * md.STEP
    assert np.allclose(iu.predict(table, share, share), table)


def test_predict_reads_each_quadrant_by_share():
    share = (np.arange(64) + 0.5) / 64
    table = np.arange(256) * md.STEP
    moved = share.copy()
    moved[10] = share[20]
    predicted = iu.predict(table, share, moved)
    assert predicted[10] == pytest.approx(table[20])
    # odd quadrants reflect the weight, so weight 10 is code 64 + 53
    assert predicted[64 + 53] == pytest.approx(table[64 + 43])


def test_fit_straightens_a_bowed_table():
    share = (np.arange(64) + 0.5) / 64
    code = np.arange(256)
    weight = (code & 63) ^ (63 * (code >> 6 & 1))
    bow = -np.sin(2 * np.pi * share[weight]) * 2e-12
    bow[64:128] *= -1
    bow[192:] *= -1
    table = code * md.STEP + bow
    before = md.inl_degrees(table)
    terms, sets, segment_set, inl, steps = iu.fit([table], share)
    assert before > 4 and inl < before / 3
    assert 0 < steps[0] < steps[1] < 1.5
    assert sets["fine"][0] < sets["coarse"][0] and segment_set[-1] == "fine"


def test_fit_inputs_refuse_garbled_files(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{k} {k * 0.5}\n" for k in range(255)))
    with pytest.raises(ValueError):
        iu.read_table(short)
    falling = tmp_path / "share.txt"
    falling.write_text("".join(f"{1 - k / 64}\n" for k in range(64)))
    with pytest.raises(ValueError):
        iu.read_share(falling)
    with pytest.raises(OSError):
        iu.read_table(tmp_path / "missing.txt")


def test_tables_need_a_receive_sweep(tmp_path):
    with pytest.raises(ValueError):
        iu.write_tables(tmp_path, tmp_path)


def test_table_reads_back(tmp_path):
    path = tmp_path / "rx_phase_tt.txt"
    path.write_text("".join(f"{k} {100 + 0.5 * k:.4f}\n" for k in range(256)))
    table = iu.read_table(path)
    assert table[0] == pytest.approx(100e-12) and table[255] == pytest.approx(227.5e-12)
