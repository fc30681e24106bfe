* ------------------------------------------------------------------------------
* c2c_dcc.sp   CML to CMOS converter with duty-cycle loop
* ------------------------------------------------------------------------------
* Each side is a mirror-loaded pair that compares inp with inn, followed by two
* inverters. Npush injects a fixed current into the p-side output and Npull a
* current set by ctrl into the n side, so the loop moves only the ckn threshold
* and never the ckp edge that the phase code sets.
* Equal mean levels at the slicer clock pins (snsp, snsn) then put the rising
* edges of the two sides half a cycle apart. The error amplifier is chopped at
* ckp/8, so its own offset averages out.
*
* Filter nodes for .ic in a lane deck: pin_p, pin_n, sense_p, sense_n and ctrl.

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
* The second section takes the 7 GHz triangle from about 25 mV to about 2 mV
* peak to peak, so the chop switches and the pair see a slow signal.
Rpp      snsp     pin_p    {10k*rfac}
Cpp      pin_p    vss      {100f*cfac}
Rpn      snsn     pin_n    {10k*rfac}
Cpn      pin_n    vss      {100f*cfac}
Rsp      pin_p    sense_p  {10k*rfac}
Csp      sense_p  vss      {25f*cfac}
Rsn      pin_n    sense_n  {10k*rfac}
Csn      sense_n  vss      {25f*cfac}

* ------------------------------------------------------------------------------
* Chopped error amplifier
* ------------------------------------------------------------------------------
* While chop is low, ga takes sense_n, gb takes sense_p, side a is the mirror
* diode and ctrl hangs on db; while chop is high every role is swapped. The
* sign from sense to ctrl stays the same, so a long high time at snsp pulls
* ctrl down in both phases, while the offsets of the pair and of the mirror
* change sign and average out on Cint.
Nota_a1  da       ga       na       vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_ota}  $ two in series for output resistance
Nota_a2  na       ga       tail     vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  delvtrand={dvt_ota}  $ gm near 55 uS at 2 uA a side
Nota_b1  db       gb       nb       vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Nota_a1
Nota_b2  nb       gb       tail     vss  nmos_slvt l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ matches Nota_a2
Nmir_a1  da       g        pa1      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  delvtrand={dvt_mirror}  $ three slvt in series, gain near 40 and zero-input level near vpush
Nmir_a2  pa1      g        pa2      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  delvtrand={dvt_mirror}  $ load stack
Nmir_a3  pa2      g        vdd      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  delvtrand={dvt_mirror}  $ load stack
Nmir_b1  db       g        pb1      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ matches Nmir_a1
Nmir_b2  pb1      g        pb2      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ matches Nmir_a2
Nmir_b3  pb2      g        vdd      vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ matches Nmir_a3
Rtail    tail     vss      {40k*rfac}
* 80 fF puts the loop's time constant near 3 ns at tt with two filter poles
* inside it. The offset leaves a triangle of gm*Vos*T/(2*Cint) on ctrl, about
* 4 mV peak to peak for 10 mV.
Cint     ctrl     vss      {80f*cfac}

* chopper switches, transmission gates
NSn_a_n  sense_n  chopb    ga       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSn_a_p  sense_n  chop     ga       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSp_b_n  sense_p  chopb    gb       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSp_b_p  sense_p  chop     gb       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSg_a_n  g        chopb    da       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSg_a_p  g        chop     da       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSo_b_n  ctrl     chopb    db       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSo_b_p  ctrl     chop     db       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSp_a_n  sense_p  chop     ga       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSp_a_p  sense_p  chopb    ga       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSn_b_n  sense_n  chop     gb       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSn_b_p  sense_n  chopb    gb       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSg_b_n  g        chop     db       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSg_b_p  g        chopb    db       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass
NSo_a_n  ctrl     chop     da       vss  nmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass, carries no more than the tail
NSo_a_p  ctrl     chopb    da       vdd  pmos_slvt l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ mid-rail pass

* ------------------------------------------------------------------------------
* Chop clock, ckp divided by 8
* ------------------------------------------------------------------------------
* Each role swap moves the charge of da, db and g onto Cint, which costs gain
* as the chop rate rises, while the triangle that the offset leaves on Cint
* grows with the chop period. 8 cycles (1.14 ns) keeps both small.
Nckb_p   ckp_b    ckp      vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ local complement for the first stage
Nckb_n   ckp_b    ckp      vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ local complement for the first stage
Ndum_p   ckn_b    ckn      vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ same load on ckn as on ckp
Ndum_n   ckn_b    ckn      vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ same load on ckn as on ckp
Xdiv1    ckp      ckp_b    c1       c1b      vdd  vss  c2c_dcc_tff
Xdiv2    c1       c1b      c2       c2b      vdd  vss  c2c_dcc_tff
Xdiv3    c2       c2b      chop     chopb    vdd  vss  c2c_dcc_tff
Cdum     ckn_b    vss      {cw_local}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tp       tp       vss      {cw_local}
Cw_tn       tn       vss      {cw_local}
Cw_mp_d     mp_d     vss      {cw_local}
Cw_mn_d     mn_d     vss      {cw_local}
Cw_tail     tail     vss      {cw_local}
Cw_ga       ga       vss      {cw_local}
Cw_gb       gb       vss      {cw_local}
Cw_da       da       vss      {cw_local}
Cw_db       db       vss      {cw_local}
Cw_na       na       vss      {cw_local}
Cw_nb       nb       vss      {cw_local}
Cw_g        g        vss      {cw_local}
Cw_pa1      pa1      vss      {cw_local}
Cw_pa2      pa2      vss      {cw_local}
Cw_pb1      pb1      vss      {cw_local}
Cw_pb2      pb2      vss      {cw_local}
Cw_ckp_b    ckp_b    vss      {cw_local}
Cw_c1       c1       vss      {cw_local}
Cw_c1b      c1b      vss      {cw_local}
Cw_c2       c2       vss      {cw_local}
Cw_c2b      c2b      vss      {cw_local}
Cw_chop     chop     vss      {cw_local}
Cw_chopb    chopb    vss      {cw_local}
Cw_pin_p    pin_p    vss      {cw_local}
Cw_pin_n    pin_n    vss      {cw_local}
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

* ------------------------------------------------------------------------------
* Toggle flop for the chop divider, q toggles on each rising edge of clk
* ------------------------------------------------------------------------------
.subckt c2c_dcc_tff clk clkb q qb vdd vss
Nmt_n    m        clkb     qb       vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, d is qb
Nmt_p    m        clk      qb       vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG
Nmi_p    mb       m        vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives the slave TG
Nmi_n    mb       m        vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives the slave TG
Nmk_p1   mk_u     mb       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nmk_p2   m        clkb     mk_u     vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n2   m        clk      mk_d     vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n1   mk_d     mb       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nst_n    s        clk      mb       vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG
Nst_p    s        clkb     mb       vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG
Nsi_p    sb       s        vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsi_n    sb       s        vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsk_p1   sk_u     sb       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nsk_p2   s        clk      sk_u     vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n2   s        clkb     sk_d     vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n1   sk_d     sb       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nq_p     q        s        vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ next stage clock
Nq_n     q        s        vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ next stage clock
Nqb_p    qb       q        vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ next stage complement
Nqb_n    qb       q        vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ next stage complement

Cw1      m      vss {cw_local}
Cw2      mb     vss {cw_local}
Cw3      s      vss {cw_local}
Cw4      sb     vss {cw_local}
Cw5      q      vss {cw_local}
Cw6      qb     vss {cw_local}
.ends c2c_dcc_tff
