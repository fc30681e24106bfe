* ------------------------------------------------------------------------------
* zq_comp.sp   clocked ZQ comparator with input swap
* ------------------------------------------------------------------------------
* StrongARM evaluating while clk is high, with a NOR latch holding q. q is high
* when the pin routed to cp is above the one routed to cn. With swap high inp
* goes to cn, so q is then high for inp below inn and the search logic must
* invert it. inp takes the replica node and inn the VDDQ/2 reference of the
* level above (0.35 V at tt), so the pair sits near mid-rail.

.subckt zq_comp inp inn swap clk q vdd vss dvt_in=0

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------
Nsw_p    swapb    swap     vdd      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nsw_n    swapb    swap     vss      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nsa_n    cp      swapb   inp     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ straight, static
Nsa_p    cp      swap    inp     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ straight, static
Nsb_n    cn      swapb   inn     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ straight, static
Nsb_p    cn      swap    inn     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ straight, static
Nsc_n    cn      swap    inp     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ swapped, static
Nsc_p    cn      swapb   inp     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ swapped, static
Nsd_n    cp      swap    inn     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ swapped, static
Nsd_p    cp      swapb   inn     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ swapped, static

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
Ntail    tail    clk     vss     vss nmos_lvt  l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ slow clock, modest tail
Nin_p    xp      cp      tail    vss nmos_slvt l=20n nfin=8 asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p} delvtrand={dvt_in}  $ offset against 3 sigma budget
Nin_n    xn      cn      tail    vss nmos_slvt l=20n nfin=8 asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ matches Nin_p
Nla_n    on      op      xp      vss nmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ regeneration
Nlb_n    op      on      xn      vss nmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ regeneration
Nla_p    on      op      vdd     vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ regeneration
Nlb_p    op      on      vdd     vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ regeneration
Npa      on      clk     vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ precharge
Npb      op      clk     vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ precharge
Npc      xp      clk     vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ precharge
Npd      xn      clk     vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ precharge

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Inverters give on and op the same load whatever q holds. Driving the latch
* gates directly made the comparator favour its last decision by more than 3 mV.
Nia_p    set     on      vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ equal load on on and op
Nia_n    set     on      vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ equal load on on and op
Nib_p    rst     op      vdd     vdd pmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ equal load on on and op
Nib_n    rst     op      vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ equal load on on and op
Nqa_p1   qa_u    rst     vdd     vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR, stack of two
Nqa_p2   q       qb      qa_u    vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR, stack of two
Nqa_n1   q       rst     vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR, minimum
Nqa_n2   q       qb      vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR, minimum
Nqb_p1   qb_u    set     vdd     vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR, stack of two
Nqb_p2   qb      q       qb_u    vdd pmos_lvt  l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ NOR, stack of two
Nqb_n1   qb      set     vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR, minimum
Nqb_n2   qb      q       vss     vss nmos_lvt  l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ NOR, minimum

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1      swapb   vss {cw_local}
Cw2      cp      vss {cw_local}
Cw3      cn      vss {cw_local}
Cw4      tail    vss {cw_local}
Cw5      xp      vss {cw_local}
Cw6      xn      vss {cw_local}
Cw7      op      vss {cw_local}
Cw8      on      vss {cw_local}
Cw9      q       vss {cw_local}
Cw10     qb      vss {cw_local}
Cw11     set     vss {cw_local}
Cw12     rst     vss {cw_local}

.ends zq_comp
