* ------------------------------------------------------------------------------
* tx_ser.sp   8:1 serializer, two 4:1 shift chains and 2:1 mux
* ------------------------------------------------------------------------------
* d7..d0 are sampled on the falling edge of ck_div. Even bits (d0 d2 d4 d6) load
* into chain a on ckb rising and odd bits into chain b on the next ck rising, and
* the output mux shows a while ck is high and b while ck is low. d0 leaves on the
* second ck rising edge after ck_div falls. ck_div first rises after the second ck
* rising edge that samples sync low.

.subckt tx_ser d7 d6 d5 d4 d3 d2 d1 d0 ck ckb sync ck_div out vdd vss

* ------------------------------------------------------------------------------
* Sync and divide-by-4
* ------------------------------------------------------------------------------
Xsync   sync   ck  ckb  s1   vdd vss tx_ser_dff
Xf1     f1_d   ck  ckb  f1   vdd vss tx_ser_dff
Xf2     f2_d   ck  ckb  f2   vdd vss tx_ser_dff

Nf1b_p   f1b      f1       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input
Nf1b_n   f1b      f1       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input

Nn1_p1   n1_u     s1       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn1_p2   f1_d     f2       n1_u     vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn1_n1   f1_d     s1       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nn1_n2   f1_d     f2       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2

Nn2_p1   n2_u     s1       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn2_p2   f2_d     f1b      n2_u     vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nn2_n1   f2_d     s1       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nn2_n2   f2_d     f1b      vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2

* ------------------------------------------------------------------------------
* Word clock and load
* ------------------------------------------------------------------------------
Nda_p    ckd_b    f1       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Nda_n    ckd_b    f1       vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ buffer, first stage
Ndb_p    ck_div   ckd_b    vdd      vdd pmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ port and four loads
Ndb_n    ck_div   ckd_b    vss      vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ port and four loads
Ndc_p    ckd_n    ck_div   vdd      vdd pmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ clocks eight hold flops
Ndc_n    ckd_n    ck_div   vss      vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ clocks eight hold flops

* Each chain loads on the last edge of a decoded state, so the decode has a
* whole cycle of setup and its own delay as hold. Chain b takes state 00 and
* loads on ck. Chain a loads half a cycle earlier on ckb, so it takes state 01
* from the counter retimed on ckb.
Nld_p1   ld_u     f1       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nld_p2   ld       f2       ld_u     vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nld_n1   ld       f1       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nld_n2   ld       f2       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nlb_p    ldb      ld       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nlb_n    ldb      ld       vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nlc_p    ldt      ldb      vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nlc_n    ldt      ldb      vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates

Xg1     f1     ckb ck   g1   vdd vss tx_ser_dff
Xg2     f2     ckb ck   g2   vdd vss tx_ser_dff
Ng2b_p   g2b      g2       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input
Ng2b_n   g2b      g2       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ one NOR input
Nle_p1   le_u     g1       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nle_p2   lda      g2b      le_u     vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR2, stack of two
Nle_n1   lda      g1       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nle_n2   lda      g2b      vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR2
Nla_p    ldab     lda      vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nla_n    ldab     lda      vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nlt_p    ldat     ldab     vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates
Nlt_n    ldat     ldab     vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ four TG gates

* ------------------------------------------------------------------------------
* Hold register
* ------------------------------------------------------------------------------
Xh0     d0     ckd_n  ck_div h0   vdd vss tx_ser_dff
Xh1     d1     ckd_n  ck_div h1   vdd vss tx_ser_dff
Xh2     d2     ckd_n  ck_div h2   vdd vss tx_ser_dff
Xh3     d3     ckd_n  ck_div h3   vdd vss tx_ser_dff
Xh4     d4     ckd_n  ck_div h4   vdd vss tx_ser_dff
Xh5     d5     ckd_n  ck_div h5   vdd vss tx_ser_dff
Xh6     d6     ckd_n  ck_div h6   vdd vss tx_ser_dff
Xh7     d7     ckd_n  ck_div h7   vdd vss tx_ser_dff

* ------------------------------------------------------------------------------
* Even chain, ckb rising
* ------------------------------------------------------------------------------
Xa0     h0  a1   ldat ldab ckb ck a0  vdd vss tx_ser_ldff
Xa1     h2  a2   ldat ldab ckb ck a1  vdd vss tx_ser_ldff
Xa2     h4  a3   ldat ldab ckb ck a2  vdd vss tx_ser_ldff
Xa3     h6  vss  ldat ldab ckb ck a3  vdd vss tx_ser_ldff

* ------------------------------------------------------------------------------
* Odd chain, ck rising
* ------------------------------------------------------------------------------
Xb0     h1  b1   ldt ldb ck  ckb b0  vdd vss tx_ser_ldff
Xb1     h3  b2   ldt ldb ck  ckb b1  vdd vss tx_ser_ldff
Xb2     h5  b3   ldt ldb ck  ckb b2  vdd vss tx_ser_ldff
Xb3     h7  vss  ldt ldb ck  ckb b3  vdd vss tx_ser_ldff

* ------------------------------------------------------------------------------
* 2:1 mux and predriver
* ------------------------------------------------------------------------------
Nma_n    mo       ck       a0       vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ a while ck is high
Nma_p    mo       ckb      a0       vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ a while ck is high
Nmb_n    mo       ckb      b0       vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ b while ck is low
Nmb_p    mo       ck       b0       vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ b while ck is low
Npa_p    pd1      mo       vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ first of four, taper of 3
Npa_n    pd1      mo       vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ first of four, taper of 3
Npb_p    pd2      pd1      vdd      vdd pmos_lvt l=20n nfin=6 asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}  $ taper of 3
Npb_n    pd2      pd1      vss      vss nmos_lvt l=20n nfin=6 asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}  $ taper of 3
Npc_p    pd3      pd2      vdd      vdd pmos_lvt l=20n nfin=18 asej={18*fin_a} adej={18*fin_a} psej={18*fin_p} pdej={18*fin_p}  $ taper of 3
Npc_n    pd3      pd2      vss      vss nmos_lvt l=20n nfin=18 asej={18*fin_a} adej={18*fin_a} psej={18*fin_p} pdej={18*fin_p}  $ taper of 3
Npd_p    out      pd3      vdd      vdd pmos_lvt l=20n nfin=54 asej={54*fin_a} adej={54*fin_a} psej={54*fin_p} pdej={54*fin_p}  $ 378 fins of leg NOR inputs
Npd_n    out      pd3      vss      vss nmos_lvt l=20n nfin=54 asej={54*fin_a} adej={54*fin_a} psej={54*fin_p} pdej={54*fin_p}  $ 378 fins of leg NOR inputs

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1      f1_d    vss {cw_local}
Cw2      f2_d    vss {cw_local}
Cw3      f1b     vss {cw_local}
Cw4      n1_u    vss {cw_local}
Cw5      n2_u    vss {cw_local}
Cw6      ld      vss {cw_local}
Cw7      ld_u    vss {cw_local}
Cw8      ldb     vss {cw_local}
Cw9      ldt     vss {cw_local}
Cw10     g2b     vss {cw_local}
Cw11     lda     vss {cw_local}
Cw12     le_u    vss {cw_local}
Cw13     ldab    vss {cw_local}
Cw14     ldat    vss {cw_local}
Cw15     ckd_b   vss {cw_local}
Cw16     mo      vss {cw_local}
Cw17     pd1     vss {cw_local}
Cw18     pd2     vss {cw_local}
Cw19     pd3     vss {cw_local}
Cw20     out     vss {cw_local}
Cw21     ck_div  vss {cw_clock}
Cw22     ckd_n   vss {cw_clock}

.ends tx_ser

* ------------------------------------------------------------------------------
* Master-slave flop, rising edge of clk
* ------------------------------------------------------------------------------
.subckt tx_ser_dff d clk clkb q vdd vss
Nmt_n    m        clkb     d        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmt_p    m        clk      d        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmi_p    mb       m        vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmi_n    mb       m        vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmk_p1   mk_u     mb       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nmk_p2   m        clkb     mk_u     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n2   m        clk      mk_d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n1   mk_d     mb       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper

Nst_n    s        clk      mb       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nst_p    s        clkb     mb       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nsi_p    sb       s        vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsi_n    sb       s        vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsk_p1   sk_u     sb       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nsk_p2   s        clk      sk_u     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n2   s        clkb     sk_d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n1   sk_d     sb       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nso_p    q        s        vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire
Nso_n    q        s        vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire

Cw1      m       vss {cw_local}
Cw2      mb      vss {cw_local}
Cw3      s       vss {cw_local}
Cw4      sb      vss {cw_local}
Cw5      q       vss {cw_local}
.ends tx_ser_dff

* ------------------------------------------------------------------------------
* Flop with parallel load, p when ld is high and sh otherwise
* ------------------------------------------------------------------------------
.subckt tx_ser_ldff p sh ld ldb clk clkb q vdd vss
Nlp_n    dm       ld       p        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ load TG, minimum
Nlp_p    dm       ldb      p        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ load TG, minimum
Nls_n    dm       ldb      sh       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ shift TG, minimum
Nls_p    dm       ld       sh       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ shift TG, minimum

Nmt_n    m        clkb     dm       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmt_p    m        clk      dm       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ master TG, minimum
Nmi_p    mb       m        vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmi_n    mb       m        vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ drives slave TG
Nmk_p1   mk_u     mb       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nmk_p2   m        clkb     mk_u     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n2   m        clk      mk_d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk high
Nmk_n1   mk_d     mb       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper

Nst_n    s        clk      mb       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nst_p    s        clkb     mb       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ slave TG, minimum
Nsi_p    sb       s        vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsi_n    sb       s        vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nsk_p1   sk_u     sb       vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nsk_p2   s        clk      sk_u     vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n2   s        clkb     sk_d     vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, on while clk low
Nsk_n1   sk_d     sb       vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper
Nso_p    q        s        vdd      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire
Nso_n    q        s        vss      vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ next stage and wire

Cw1      dm      vss {cw_local}
Cw2      m       vss {cw_local}
Cw3      mb      vss {cw_local}
Cw4      s       vss {cw_local}
Cw5      sb      vss {cw_local}
Cw6      q       vss {cw_local}
.ends tx_ser_ldff
