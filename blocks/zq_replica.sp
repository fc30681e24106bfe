* ------------------------------------------------------------------------------
* zq_replica.sp   one-sixth driver replica pulling zq down
* ------------------------------------------------------------------------------
* Each unit is 5760 ohm (times rfac) on a 3-fin NMOS, a sixth of the driver's
* unit. The gates see vddq through two inverters, as the driver's legs do
* through their NOR, so both sit at the same gate drive.

.subckt zq_replica leg5 leg4 leg3 leg2 leg1 leg0 zq vddq vss

* ------------------------------------------------------------------------------
* Leg 5, 32 units
* ------------------------------------------------------------------------------
Nb5a_p    lb5      leg5     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb5a_n    lb5      leg5     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb5b_p    g5       lb5      vddq     vddq pmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ static, gate at vddq
Nb5b_n    g5       lb5      vss      vss  nmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ static
Nleg5     x5       g5       vss      vss  nmos_lvt l=20n nfin=96  asej={96*fin_a} adej={96*fin_a} psej={96*fin_p} pdej={96*fin_p}  $ 32 x 3 fins, a sixth of the driver
R5        zq       x5     {180*rfac}

* ------------------------------------------------------------------------------
* Leg 4, 16 units
* ------------------------------------------------------------------------------
Nb4a_p    lb4      leg4     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb4a_n    lb4      leg4     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb4b_p    g4       lb4      vddq     vddq pmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ static, gate at vddq
Nb4b_n    g4       lb4      vss      vss  nmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ static
Nleg4     x4       g4       vss      vss  nmos_lvt l=20n nfin=48  asej={48*fin_a} adej={48*fin_a} psej={48*fin_p} pdej={48*fin_p}  $ 16 x 3 fins, a sixth of the driver
R4        zq       x4     {360*rfac}

* ------------------------------------------------------------------------------
* Leg 3, 8 units
* ------------------------------------------------------------------------------
Nb3a_p    lb3      leg3     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb3a_n    lb3      leg3     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb3b_p    g3       lb3      vddq     vddq pmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static, gate at vddq
Nb3b_n    g3       lb3      vss      vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Nleg3     x3       g3       vss      vss  nmos_lvt l=20n nfin=24  asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  $ 8 x 3 fins, a sixth of the driver
R3        zq       x3     {720*rfac}

* ------------------------------------------------------------------------------
* Leg 2, 4 units
* ------------------------------------------------------------------------------
Nb2a_p    lb2      leg2     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb2a_n    lb2      leg2     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb2b_p    g2       lb2      vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, gate at vddq
Nb2b_n    g2       lb2      vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nleg2     x2       g2       vss      vss  nmos_lvt l=20n nfin=12  asej={12*fin_a} adej={12*fin_a} psej={12*fin_p} pdej={12*fin_p}  $ 4 x 3 fins, a sixth of the driver
R2        zq       x2     {1440*rfac}

* ------------------------------------------------------------------------------
* Leg 1, 2 units
* ------------------------------------------------------------------------------
Nb1a_p    lb1      leg1     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb1a_n    lb1      leg1     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb1b_p    g1       lb1      vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, gate at vddq
Nb1b_n    g1       lb1      vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nleg1     x1       g1       vss      vss  nmos_lvt l=20n nfin=6   asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}  $ 2 x 3 fins, a sixth of the driver
R1        zq       x1     {2880*rfac}

* ------------------------------------------------------------------------------
* Leg 0, 1 unit
* ------------------------------------------------------------------------------
Nb0a_p    lb0      leg0     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb0a_n    lb0      leg0     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nb0b_p    g0       lb0      vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, gate at vddq
Nb0b_n    g0       lb0      vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nleg0     x0       g0       vss      vss  nmos_lvt l=20n nfin=3   asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ 1 x 3 fins, a sixth of the driver
R0        zq       x0     {5760*rfac}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1       lb5      vss {cw_local}
Cw2       g5       vss {cw_local}
Cw3       x5       vss {cw_local}
Cw4       lb4      vss {cw_local}
Cw5       g4       vss {cw_local}
Cw6       x4       vss {cw_local}
Cw7       lb3      vss {cw_local}
Cw8       g3       vss {cw_local}
Cw9       x3       vss {cw_local}
Cw10      lb2      vss {cw_local}
Cw11      g2       vss {cw_local}
Cw12      x2       vss {cw_local}
Cw13      lb1      vss {cw_local}
Cw14      g1       vss {cw_local}
Cw15      x1       vss {cw_local}
Cw16      lb0      vss {cw_local}
Cw17      g0       vss {cw_local}
Cw18      x0       vss {cw_local}
Cw19      zq       vss {cw_local}

.ends zq_replica
