* ------------------------------------------------------------------------------
* word_clock.sp   875 MHz word clock through 100 ohm
* ------------------------------------------------------------------------------
* Rises through mid-rail at 50 ps, with I.

.subckt word_clock wck vss
.param per  = {8/7g}
.param high = {per/2-bench_edge}
Vw    sw   vss  PULSE(0 {vdd} {50p-bench_edge/2} {bench_edge} {bench_edge} {high} {per})
Rw    sw   wck  {bench_clk_r}
.ends word_clock
