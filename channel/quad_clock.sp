* ------------------------------------------------------------------------------
* quad_clock.sp   7 GHz quadrature clocks through 100 ohm
* ------------------------------------------------------------------------------
* I crosses mid-rail rising at 50 ps, Q 35.714 ps later. Q and Qb start part
* way through their cycle so that the four phases hold from t = 0.
* The period is written exactly, so that the corners of the lane's data PWL land
* on these corners and ngspice merges the two. A period rounded to 142.857 ps
* set them femtoseconds apart, and ngspice then took about 15 steps below a
* picosecond at each of them.

.subckt quad_clock i q ib qb vss
.param per  = {1/7g}
.param high = {per/2-bench_edge}

* sources
Vi    si   vss  PULSE(0     {vdd} {50p-bench_edge/2}       {bench_edge} {bench_edge} {high} {per})
Vib   sib  vss  PULSE({vdd} 0     {50p-bench_edge/2}       {bench_edge} {bench_edge} {high} {per})
Vq    sq   vss  PULSE({vdd} 0     {50p-per/4-bench_edge/2} {bench_edge} {bench_edge} {high} {per})
Vqb   sqb  vss  PULSE(0     {vdd} {50p-per/4-bench_edge/2} {bench_edge} {bench_edge} {high} {per})

* source resistance
Ri    si   i    {bench_clk_r}
Rib   sib  ib   {bench_clk_r}
Rq    sq   q    {bench_clk_r}
Rqb   sqb  qb   {bench_clk_r}
.ends quad_clock
