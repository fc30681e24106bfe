* ------------------------------------------------------------------------------
* phase_mux.sp   quadrant select and edge shaping for the interpolator
* ------------------------------------------------------------------------------
* a carries i in quadrants 0 and 3 and ib in 1 and 2, b carries q in quadrants
* 0 and 1 and qb in 2 and 3. Each output is a transmission-gate select, an
* inverting driver and an RC shaper, built alike so all four paths match. The
* select therefore passes the complement of the phase that the output carries.
*
* The driver and the RC set a 10-90% rise of at least the 35.7 ps phase spacing
* at ff (44 ps) and leave 0.37 V of differential swing at ss. The pull-up to vdd
* lifts the shaped edge to a centre near 0.52 V, because at the rail-centred
* 0.35 V the interpolator tails drop to 80 mV and the unit sources leave
* saturation. The shift is DC coupled so that a quadrant change leaves no
* settling tail.

.subckt phase_mux i ib q qb quad1 quad0 a ab b bb vdd vss

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
Nq1n_p   q1n      quad1    vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nq1n_n   q1n      quad1    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nq0n_p   q0n      quad0    vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nq0n_n   q0n      quad0    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
* sel_a = quad1 xor quad0
Nxa1_n   sel_a    q0n      quad1    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nxa1_p   sel_a    quad0    quad1    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nxa2_n   sel_a    quad0    q1n      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nxa2_p   sel_a    q0n      q1n      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nsan_p   sel_an   sel_a    vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nsan_n   sel_an   sel_a    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static

* ------------------------------------------------------------------------------
* Path a, ib when sel_a, else i
* ------------------------------------------------------------------------------
Nta1_n   ma       sel_an   ib       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Nta1_p   ma       sel_a    ib       vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Nta2_n   ma       sel_a    i        vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Nta2_p   ma       sel_an   i        vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Nda_p    da       ma       vdd      vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Nda_n    da       ma       vss      vss  nmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Rsa      da       a        {3k*rfac}
Rua      vdd      a        {6k*rfac}
Csa      a        vss      {8.5f*cfac}

* ------------------------------------------------------------------------------
* Path ab, i when sel_a, else ib
* ------------------------------------------------------------------------------
Ntab1_n  mab      sel_an   i        vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntab1_p  mab      sel_a    i        vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntab2_n  mab      sel_a    ib       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntab2_p  mab      sel_an   ib       vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ndab_p   dab      mab      vdd      vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Ndab_n   dab      mab      vss      vss  nmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Rsab     dab      ab       {3k*rfac}
Ruab     vdd      ab       {6k*rfac}
Csab     ab       vss      {8.5f*cfac}

* ------------------------------------------------------------------------------
* Path b, qb when quad1, else q
* ------------------------------------------------------------------------------
Ntb1_n   mb       q1n      qb       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntb1_p   mb       quad1    qb       vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntb2_n   mb       quad1    q        vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntb2_p   mb       q1n      q        vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ndb_p    db       mb       vdd      vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Ndb_n    db       mb       vss      vss  nmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Rsb      db       b        {3k*rfac}
Rub      vdd      b        {6k*rfac}
Csb      b        vss      {8.5f*cfac}

* ------------------------------------------------------------------------------
* Path bb, q when quad1, else qb
* ------------------------------------------------------------------------------
Ntbb1_n  mbb      q1n      q        vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntbb1_p  mbb      quad1    q        vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntbb2_n  mbb      quad1    qb       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ntbb2_p  mbb      q1n      qb       vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ passes the 20 ps edge
Ndbb_p   dbb      mbb      vdd      vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Ndbb_n   dbb      mbb      vss      vss  nmos_lvt  l=20n nfin=3  asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ driver, part of the shaper
Rsbb     dbb      bb       {3k*rfac}
Rubb     vdd      bb       {6k*rfac}
Csbb     bb       vss      {8.5f*cfac}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_q1n      q1n      vss      {cw_local}
Cw_q0n      q0n      vss      {cw_local}
Cw_sel_a    sel_a    vss      {cw_local}
Cw_sel_an   sel_an   vss      {cw_local}
Cw_ma       ma       vss      {cw_clock}
Cw_mab      mab      vss      {cw_clock}
Cw_mb       mb       vss      {cw_clock}
Cw_mbb      mbb      vss      {cw_clock}
Cw_da       da       vss      {cw_clock}
Cw_dab      dab      vss      {cw_clock}
Cw_db       db       vss      {cw_clock}
Cw_dbb      dbb      vss      {cw_clock}
Cw_a        a        vss      {cw_clock}
Cw_ab       ab       vss      {cw_clock}
Cw_b        b        vss      {cw_clock}
Cw_bb       bb       vss      {cw_clock}

.ends phase_mux
