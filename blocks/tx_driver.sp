* ------------------------------------------------------------------------------
* tx_driver.sp   ZQ-coded pseudo-open-drain pull-down driver
* ------------------------------------------------------------------------------
* Leg k holds 2^k units of 960 ohm (times rfac) in series with an 18-fin NMOS,
* so the resistor carries about three quarters of each leg and the legs track
* the replica, whose unit is six times the resistor on a sixth of the fins.
* Each leg gate is NOR(in, not (oe and leg)), all on vddq.

.subckt tx_driver in leg5 leg4 leg3 leg2 leg1 leg0 oe pad vddq vss

* ------------------------------------------------------------------------------
* Leg 5, 32 units
* ------------------------------------------------------------------------------
Ne5_p1    enb5     oe       vddq     vddq pmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne5_p2    enb5     leg5     vddq     vddq pmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne5_n1    enb5     oe       e5_s     vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne5_n2    e5_s     leg5     vss      vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ng5_p1    g5_u     enb5     vddq     vddq pmos_lvt l=20n nfin=128 asej={128*fin_a} adej={128*fin_a} psej={128*fin_p} pdej={128*fin_p}  $ stack of two, twice n
Ng5_p2    g5       in       g5_u     vddq pmos_lvt l=20n nfin=128 asej={128*fin_a} adej={128*fin_a} psej={128*fin_p} pdej={128*fin_p}  $ stack of two, twice n
Ng5_n1    g5       in       vss      vss  nmos_lvt l=20n nfin=64  asej={64*fin_a} adej={64*fin_a} psej={64*fin_p} pdej={64*fin_p}  $ fanout near 3 into 576 fins
Ng5_n2    g5       enb5     vss      vss  nmos_lvt l=20n nfin=64  asej={64*fin_a} adej={64*fin_a} psej={64*fin_p} pdej={64*fin_p}  $ holds the leg off
Nleg5     x5       g5       vss      vss  nmos_lvt l=20n nfin=576 asej={576*fin_a} adej={576*fin_a} psej={576*fin_p} pdej={576*fin_p}  $ 32 x 18 fins, quarter of the leg
R5        pad      x5     {30*rfac}

* ------------------------------------------------------------------------------
* Leg 4, 16 units
* ------------------------------------------------------------------------------
Ne4_p1    enb4     oe       vddq     vddq pmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne4_p2    enb4     leg4     vddq     vddq pmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne4_n1    enb4     oe       e4_s     vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ne4_n2    e4_s     leg4     vss      vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static
Ng4_p1    g4_u     enb4     vddq     vddq pmos_lvt l=20n nfin=64  asej={64*fin_a} adej={64*fin_a} psej={64*fin_p} pdej={64*fin_p}  $ stack of two, twice n
Ng4_p2    g4       in       g4_u     vddq pmos_lvt l=20n nfin=64  asej={64*fin_a} adej={64*fin_a} psej={64*fin_p} pdej={64*fin_p}  $ stack of two, twice n
Ng4_n1    g4       in       vss      vss  nmos_lvt l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ fanout near 3 into 288 fins
Ng4_n2    g4       enb4     vss      vss  nmos_lvt l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ holds the leg off
Nleg4     x4       g4       vss      vss  nmos_lvt l=20n nfin=288 asej={288*fin_a} adej={288*fin_a} psej={288*fin_p} pdej={288*fin_p}  $ 16 x 18 fins, quarter of the leg
R4        pad      x4     {60*rfac}

* ------------------------------------------------------------------------------
* Leg 3, 8 units
* ------------------------------------------------------------------------------
Ne3_p1    enb3     oe       vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne3_p2    enb3     leg3     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne3_n1    enb3     oe       e3_s     vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne3_n2    e3_s     leg3     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ng3_p1    g3_u     enb3     vddq     vddq pmos_lvt l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ stack of two, twice n
Ng3_p2    g3       in       g3_u     vddq pmos_lvt l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ stack of two, twice n
Ng3_n1    g3       in       vss      vss  nmos_lvt l=20n nfin=16  asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ fanout near 3 into 144 fins
Ng3_n2    g3       enb3     vss      vss  nmos_lvt l=20n nfin=16  asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ holds the leg off
Nleg3     x3       g3       vss      vss  nmos_lvt l=20n nfin=144 asej={144*fin_a} adej={144*fin_a} psej={144*fin_p} pdej={144*fin_p}  $ 8 x 18 fins, quarter of the leg
R3        pad      x3     {120*rfac}

* ------------------------------------------------------------------------------
* Leg 2, 4 units
* ------------------------------------------------------------------------------
Ne2_p1    enb2     oe       vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne2_p2    enb2     leg2     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne2_n1    enb2     oe       e2_s     vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne2_n2    e2_s     leg2     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ng2_p1    g2_u     enb2     vddq     vddq pmos_lvt l=20n nfin=16  asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ stack of two, twice n
Ng2_p2    g2       in       g2_u     vddq pmos_lvt l=20n nfin=16  asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ stack of two, twice n
Ng2_n1    g2       in       vss      vss  nmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ fanout near 3 into 72 fins
Ng2_n2    g2       enb2     vss      vss  nmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ holds the leg off
Nleg2     x2       g2       vss      vss  nmos_lvt l=20n nfin=72  asej={72*fin_a} adej={72*fin_a} psej={72*fin_p} pdej={72*fin_p}  $ 4 x 18 fins, quarter of the leg
R2        pad      x2     {240*rfac}

* ------------------------------------------------------------------------------
* Leg 1, 2 units
* ------------------------------------------------------------------------------
Ne1_p1    enb1     oe       vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne1_p2    enb1     leg1     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne1_n1    enb1     oe       e1_s     vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne1_n2    e1_s     leg1     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ng1_p1    g1_u     enb1     vddq     vddq pmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ stack of two, twice n
Ng1_p2    g1       in       g1_u     vddq pmos_lvt l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ stack of two, twice n
Ng1_n1    g1       in       vss      vss  nmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ fanout near 3 into 36 fins
Ng1_n2    g1       enb1     vss      vss  nmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ holds the leg off
Nleg1     x1       g1       vss      vss  nmos_lvt l=20n nfin=36  asej={36*fin_a} adej={36*fin_a} psej={36*fin_p} pdej={36*fin_p}  $ 2 x 18 fins, quarter of the leg
R1        pad      x1     {480*rfac}

* ------------------------------------------------------------------------------
* Leg 0, 1 unit
* ------------------------------------------------------------------------------
Ne0_p1    enb0     oe       vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne0_p2    enb0     leg0     vddq     vddq pmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne0_n1    enb0     oe       e0_s     vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ne0_n2    e0_s     leg0     vss      vss  nmos_lvt l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ng0_p1    g0_u     enb0     vddq     vddq pmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ stack of two, twice n
Ng0_p2    g0       in       g0_u     vddq pmos_lvt l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ stack of two, twice n
Ng0_n1    g0       in       vss      vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ fanout near 3 into 18 fins
Ng0_n2    g0       enb0     vss      vss  nmos_lvt l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ holds the leg off
Nleg0     x0       g0       vss      vss  nmos_lvt l=20n nfin=18  asej={18*fin_a} adej={18*fin_a} psej={18*fin_p} pdej={18*fin_p}  $ 1 x 18 fins, quarter of the leg
R0        pad      x0     {960*rfac}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1       enb5     vss {cw_local}
Cw2       g5       vss {cw_local}
Cw3       x5       vss {cw_local}
Cw4       enb4     vss {cw_local}
Cw5       g4       vss {cw_local}
Cw6       x4       vss {cw_local}
Cw7       enb3     vss {cw_local}
Cw8       g3       vss {cw_local}
Cw9       x3       vss {cw_local}
Cw10      enb2     vss {cw_local}
Cw11      g2       vss {cw_local}
Cw12      x2       vss {cw_local}
Cw13      enb1     vss {cw_local}
Cw14      g1       vss {cw_local}
Cw15      x1       vss {cw_local}
Cw16      enb0     vss {cw_local}
Cw17      g0       vss {cw_local}
Cw18      x0       vss {cw_local}
Cw19      pad      vss {cw_local}

.ends tx_driver
