* ------------------------------------------------------------------------------
* deser.sp   1:8 deserializer with sync-started divide-by-4
* ------------------------------------------------------------------------------
* Even decisions shift on ckb rising and load on ck_div rising. Odd decisions
* shift on ck rising and load on ld_o rising, half a ck cycle later. Sync
* passes two flops on ck, so ck_div first rises after the third ck rising edge
* that samples sync low, then every fourth. The word loaded after ck edge m
* holds the even bits sampled on ck edges m-4 to m-1 and the odd bit after
* each, from q0 (edge m-4) to q7.

.subckt deser d_even d_odd ck ckb sync q7 q6 q5 q4 q3 q2 q1 q0 ck_div vdd vss

* ------------------------------------------------------------------------------
* Sync and divide-by-4
* ------------------------------------------------------------------------------
* Sync comes from the word-clock domain at any phase of ck, so it passes two
* flops before it reaches the divider; the first may go metastable and has a
* whole cycle to resolve. The Johnson pair f1, f2 is held at 00 while s1 is high.
Xsync0  sync   ck  ckb  s0   vdd vss deser_dff
Xsync1  s0     ck  ckb  s1   vdd vss deser_dff
Xf1     f1_d   ck  ckb  f1   vdd vss deser_dff
Xf2     f2_d   ck  ckb  f2   vdd vss deser_dff

Nf1b_p  f1b    f1   vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input
Nf1b_n  f1b    f1   vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input

Nn1_p1  n1_u   s1   vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn1_p2  f1_d   f2   n1_u  vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn1_n1  f1_d   s1   vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nn1_n2  f1_d   f2   vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2

Nn2_p1  n2_u   s1   vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn2_p2  f2_d   f1b  n2_u  vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn2_n1  f2_d   s1   vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nn2_n2  f2_d   f1b  vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2

* ------------------------------------------------------------------------------
* Load clocks
* ------------------------------------------------------------------------------
Nda_p   ckd_b  f1     vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Nda_n   ckd_b  f1     vss vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Ndb_p   ck_div ckd_b  vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ four loads, port and wire
Ndb_n   ck_div ckd_b  vss vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ four loads, port and wire
Ndc_p   ckd_n  ck_div vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ complement for four loads
Ndc_n   ckd_n  ck_div vss vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ complement for four loads

Xldo    f1     ckb  ck   g1   vdd vss deser_dff
Nla_p   ldo_b  g1     vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Nla_n   ldo_b  g1     vss vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Nlb_p   ld_o   ldo_b  vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ four loads and wire
Nlb_n   ld_o   ldo_b  vss vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ four loads and wire
Nlc_p   ldo_n  ld_o   vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ complement for four loads
Nlc_n   ldo_n  ld_o   vss vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ complement for four loads

* ------------------------------------------------------------------------------
* Even chain
* ------------------------------------------------------------------------------
* The first stage is a latch open while ckb is high. With the dfe_mux latch
* (open while ck is high) ahead of it, the pair acts as a flop on ckb rising.
Xe0     d_even ckb  ck   e0   vdd vss deser_latch
Xe1     e0     ckb  ck   e1   vdd vss deser_dff
Xe2     e1     ckb  ck   e2   vdd vss deser_dff
Xe3     e2     ckb  ck   e3   vdd vss deser_dff

* ------------------------------------------------------------------------------
* Odd chain
* ------------------------------------------------------------------------------
Xo0     d_odd  ck   ckb  o0   vdd vss deser_latch
Xo1     o0     ck   ckb  o1   vdd vss deser_dff
Xo2     o1     ck   ckb  o2   vdd vss deser_dff
Xo3     o2     ck   ckb  o3   vdd vss deser_dff

* ------------------------------------------------------------------------------
* Parallel load
* ------------------------------------------------------------------------------
Xq0     e3     ck_div ckd_n q0 vdd vss deser_dff
Xq2     e2     ck_div ckd_n q2 vdd vss deser_dff
Xq4     e1     ck_div ckd_n q4 vdd vss deser_dff
Xq6     e0     ck_div ckd_n q6 vdd vss deser_dff
Xq1     o3     ld_o   ldo_n q1 vdd vss deser_dff
Xq3     o2     ld_o   ldo_n q3 vdd vss deser_dff
Xq5     o1     ld_o   ldo_n q5 vdd vss deser_dff
Xq7     o0     ld_o   ldo_n q7 vdd vss deser_dff

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     f1_d   vss {cw_local}
Cw2     f2_d   vss {cw_local}
Cw3     f1b    vss {cw_local}
Cw4     n1_u   vss {cw_local}
Cw5     n2_u   vss {cw_local}
Cw6     g1     vss {cw_local}
Cw13    s0     vss {cw_local}
Cw7     ckd_b  vss {cw_local}
Cw8     ldo_b  vss {cw_local}
Cw9     ck_div vss {cw_clock}
Cw10    ckd_n  vss {cw_clock}
Cw11    ld_o   vss {cw_clock}
Cw12    ldo_n  vss {cw_clock}

.ends deser

* ------------------------------------------------------------------------------
* Master-slave flop, rising edge of clk
* ------------------------------------------------------------------------------
.subckt deser_dff d clk clkb q vdd vss
Nmt_n   m      clkb   d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmt_p   m      clk    d     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmi_p   mb     m      vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmi_n   mb     m      vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmk_p1  mk_u   mb     vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nmk_p2  m      clkb   mk_u  vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n2  m      clk    mk_d  vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n1  mk_d   mb     vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper

Nst_n   s      clk    mb    vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nst_p   s      clkb   mb    vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nsi_p   sb     s      vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsi_n   sb     s      vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsk_p1  sk_u   sb     vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nsk_p2  s      clk    sk_u  vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n2  s      clkb   sk_d  vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n1  sk_d   sb     vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nso_p   q      s      vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire
Nso_n   q      s      vss   vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire

Cw1     m      vss {cw_local}
Cw2     mb     vss {cw_local}
Cw3     s      vss {cw_local}
Cw4     sb     vss {cw_local}
Cw5     q      vss {cw_local}
.ends deser_dff

* ------------------------------------------------------------------------------
* Latch, open while en is high
* ------------------------------------------------------------------------------
.subckt deser_latch d en enb q vdd vss
Nlt_n   x      en     d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ TG, minimum
Nlt_p   x      enb    d     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ TG, minimum
Nli_p   xb     x      vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ storage inverter
Nli_n   xb     x      vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ storage inverter
Nlk_p1  lk_u   xb     vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nlk_p2  x      en     lk_u  vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while en low
Nlk_n2  x      enb    lk_d  vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while en low
Nlk_n1  lk_d   xb     vss   vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nlo_p   q      xb     vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ two flops and wire
Nlo_n   q      xb     vss   vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ two flops and wire

Cw1     x      vss {cw_local}
Cw2     xb     vss {cw_local}
Cw3     q      vss {cw_local}
.ends deser_latch
