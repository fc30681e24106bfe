* ------------------------------------------------------------------------------
* c2c_dcc.sp   CML to CMOS converter with duty-cycle loop
* ------------------------------------------------------------------------------
* Each side is a mirror-loaded pair that compares inp with inn, followed by two
* inverters. Npush injects a fixed current into the p-side output and Npull a
* current set by ctrl into the n side, so the loop moves only the ckn threshold
* and never the ckp edge that the phase code sets.
* Equal mean levels at the slicer clock pins (snsp, snsn) then put the rising
* edges of the two sides half a cycle apart.
*
* Filter nodes for .ic in a lane deck: sense_p, sense_n and ctrl.

.subckt c2c_dcc inp inn ckp ckn snsp snsn vdd vss
+ dvt_conv_p=0 dvt_conv_n=0 dvt_load_p=0 dvt_load_n=0 dvt_ota=0 dvt_mirror=0

* ------------------------------------------------------------------------------
* Side p
* ------------------------------------------------------------------------------
Ncp_d    mp_d     inp      tp       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_conv_p}  $ gain near 3 at 7 GHz
Ncp_o    mp_o     inn      tp       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Ncp_d
Nlp_d    mp_d     mp_d     vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_load_p}  $ mirror diode
Nlp_o    mp_o     mp_d     vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Nlp_d
Rtp      tp       vss      {3k*rfac}
Npush    mp_o     vpush    vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ matches Npull at the nominal ctrl
Ni1p_p   y1p      mp_o     vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ squares the edge
Ni1p_n   y1p      mp_o     vss      vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ squares the edge
Ni2p_p   ckp      y1p      vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ drives clk_buf
Ni2p_n   ckp      y1p      vss      vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ drives clk_buf

* ------------------------------------------------------------------------------
* Side n
* ------------------------------------------------------------------------------
Ncn_d    mn_d     inn      tn       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_conv_n}  $ gain near 3 at 7 GHz
Ncn_o    mn_o     inp      tn       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Ncn_d
Nln_d    mn_d     mn_d     vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_load_n}  $ mirror diode
Nln_o    mn_o     mn_d     vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Nln_d
Rtn      tn       vss      {3k*rfac}
Npull    mn_o     ctrl     vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ about 20% of the side current
Ni1n_p   y1n      mn_o     vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ squares the edge
Ni1n_n   y1n      mn_o     vss      vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ squares the edge
Ni2n_p   ckn      y1n      vdd      vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ drives clk_buf
Ni2n_n   ckn      y1n      vss      vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ drives clk_buf

* ------------------------------------------------------------------------------
* Nominal injection
* ------------------------------------------------------------------------------
Rpush_u  vdd      vpush    {20k*rfac}
Rpush_d  vpush    vss      {30k*rfac}

* ------------------------------------------------------------------------------
* Duty sense
* ------------------------------------------------------------------------------
Rsp      snsp     sense_p  {10k*rfac}
Csp      sense_p  vss      {100f*cfac}
Rsn      snsn     sense_n  {10k*rfac}
Csn      sense_n  vss      {100f*cfac}

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* sense_p drives the output side, so a long high time at snsp pulls ctrl down,
* which lengthens the high time at snsn.
Nota_p   ctrl     sense_p  tail     vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_ota}  $ gm against offset
Nota_n   mirror   sense_n  tail     vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Nota_p
Nmir_d   mirror   mirror   vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  delvtrand={dvt_mirror}  $ mirror diode
Nmir_o   ctrl     mirror   vdd      vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ matches Nmir_d
Rtail    tail     vss      {40k*rfac}
Cint     ctrl     vss      {400f*cfac}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tp       tp       vss      {cw_local}
Cw_tn       tn       vss      {cw_local}
Cw_mp_d     mp_d     vss      {cw_local}
Cw_mn_d     mn_d     vss      {cw_local}
Cw_tail     tail     vss      {cw_local}
Cw_mirror   mirror   vss      {cw_local}
Cw_sense_p  sense_p  vss      {cw_local}
Cw_sense_n  sense_n  vss      {cw_local}
Cw_ctrl     ctrl     vss      {cw_local}
Cw_vpush    vpush    vss      {cw_local}
Cw_mp_o     mp_o     vss      {cw_clock}
Cw_y1p      y1p      vss      {cw_clock}
Cw_ckp      ckp      vss      {cw_clock}
Cw_mn_o     mn_o     vss      {cw_clock}
Cw_y1n      y1n      vss      {cw_clock}
Cw_ckn      ckn      vss      {cw_clock}

.ends c2c_dcc
