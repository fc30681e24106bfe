* ------------------------------------------------------------------------------
* clk_buf.sp   two-stage clock buffer for the slicer or serializer load
* ------------------------------------------------------------------------------

.subckt clk_buf in out vdd vss

* The receive load per clock is two slicer clk pins (16 fins each), the dfe_mux
* latch and keeper gates (6 fins) and the deser flops (about 48 fins): about 88
* fins, 4.7 fF of gate, plus about 2 fF of route. The serializer load is taken
* as 60 fins.
Nb1_p    mid      in       vdd      vdd  pmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}  $ fanout 3 into the output stage
Nb1_n    mid      in       vss      vss  nmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}  $ fanout 3 into the output stage
Nb2_p    out      mid      vdd      vdd  pmos_lvt  l=20n nfin=20 asej={20*fin_a} adej={20*fin_a} psej={20*fin_p} pdej={20*fin_p}  $ fanout 4 into the clock pins
Nb2_n    out      mid      vss      vss  nmos_lvt  l=20n nfin=20 asej={20*fin_a} adej={20*fin_a} psej={20*fin_p} pdej={20*fin_p}  $ fanout 4 into the clock pins

Cw_mid   mid      vss      {cw_clock}

.ends clk_buf
