* ------------------------------------------------------------------------------
* quad_clock.sp   7 GHz quadrature clocks through 100 ohm
* ------------------------------------------------------------------------------
* I crosses mid-rail rising at 50 ps, Q a quarter period later, and Ib and Qb
* are their complements, so the four phases hold from t = 0.
* Each source is the tanh of a sine, scaled to reach both rails, with the slope
* of a 20 ps rail-to-rail edge at mid-rail (kk / tanh(kk) = 1 / (pi f edge)).
* Linear-edge pulses set a breakpoint at every corner, and ngspice restarts its
* step after each; with the data streams also free of breakpoints this saved
* about a quarter of a lane read's time (lane cost note, section 8).

.subckt quad_clock i q ib qb vss
.param per  = {1/7g}
.param kk   = 2.2207

* sources
Bi    si   vss  V = {vdd}/2*(1+tanh(kk*sin(2*pi*(time-50p)/per))/tanh(kk))
Bib   sib  vss  V = {vdd}/2*(1-tanh(kk*sin(2*pi*(time-50p)/per))/tanh(kk))
Bq    sq   vss  V = {vdd}/2*(1+tanh(kk*sin(2*pi*(time-50p-per/4)/per))/tanh(kk))
Bqb   sqb  vss  V = {vdd}/2*(1-tanh(kk*sin(2*pi*(time-50p-per/4)/per))/tanh(kk))

* source resistance
Ri    si   i    {bench_clk_r}
Rib   sib  ib   {bench_clk_r}
Rq    sq   q    {bench_clk_r}
Rqb   sqb  qb   {bench_clk_r}
.ends quad_clock
