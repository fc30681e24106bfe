* ------------------------------------------------------------------------------
* aggressor_rx.sp   neighbour far end, pad and 60 ohm to VDDQ
* ------------------------------------------------------------------------------

.subckt aggressor_rx pad vddq vss
Rterm pad  vddq {bench_term_r}
Cpad  pad  vss  {bench_pad_c}
.ends aggressor_rx
