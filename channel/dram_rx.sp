* ------------------------------------------------------------------------------
* dram_rx.sp   DRAM write receiver, pad and 60 ohm to VDDQ
* ------------------------------------------------------------------------------
* There is no sampler device. The write bench reads V(pad) at its sampling
* instants and compares it with VREF.

.subckt dram_rx pad vddq vss
Rterm pad  vddq {bench_term_r}
Cpad  pad  vss  {bench_pad_c}
.ends dram_rx
