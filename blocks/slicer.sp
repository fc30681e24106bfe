* ------------------------------------------------------------------------------
* slicer.sp   StrongARM slicer with threshold side pair
* ------------------------------------------------------------------------------
* The side pair is crossed onto the opposite drains, so thp above thn raises the
* threshold. It is the same size as the input pair and thresh_dac holds its
* common mode near the preamp's, so the threshold equals the DAC's differential
* output even where both pairs are well into their nonlinear range.
* q is driven high from sa_p and low from the inverted sa_n in the same stage
* (and qb the other way), so neither output waits for the other.
* At ss the 71 ps precharge does not fully restore the side that fell, which
* moved the threshold towards the last decision by more than a DAC step. The
* equalizers clear that difference on sa_p/sa_n and dp/dn before the next edge.

.subckt slicer inp inn thp thn clk q qb pd vdd vss dvt_in=0 dvt_th=0 dvt_latch=0 dvt_latchp=0

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
Npdb_p  pdb    pd     vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ static
Npdb_n  pdb    pd     vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ static

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
Ntail   tail   clk    foot   vss  nmos_lvt  l=20n nfin=22 asej={22*fin_a} adej={22*fin_a} psej={22*fin_p} pdej={22*fin_p}  $ integration rate, pays for the equalizers
Nfoot   foot   pdb    vss    vss  nmos_lvt  l=20n nfin=22 asej={22*fin_a} adej={22*fin_a} psej={22*fin_p} pdej={22*fin_p}  $ wide, costs little headroom

* ------------------------------------------------------------------------------
* Input and threshold pairs
* ------------------------------------------------------------------------------
Nin_p   dp     inp    tail   vss  nmos_slvt l=20n nfin=6  asej={6*fin_a}  adej={6*fin_a}  psej={6*fin_p}  pdej={6*fin_p}  delvtrand={dvt_in}  $ gm against offset and kickback
Nin_n   dn     inn    tail   vss  nmos_slvt l=20n nfin=6  asej={6*fin_a}  adej={6*fin_a}  psej={6*fin_p}  pdej={6*fin_p}   $ matches Nin_p
Nth_p   dn     thp    tail   vss  nmos_slvt l=20n nfin=6  asej={6*fin_a}  adej={6*fin_a}  psej={6*fin_p}  pdej={6*fin_p}  delvtrand={dvt_th}  $ equal to the input pair
Nth_n   dp     thn    tail   vss  nmos_slvt l=20n nfin=6  asej={6*fin_a}  adej={6*fin_a}  psej={6*fin_p}  pdej={6*fin_p}   $ matches Nth_p

* ------------------------------------------------------------------------------
* Regeneration
* ------------------------------------------------------------------------------
Nrn_p   sa_p   sa_n   dp     vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a}  adej={4*fin_a}  psej={4*fin_p}  pdej={4*fin_p}  delvtrand={dvt_latch}  $ regeneration gm
Nrn_n   sa_n   sa_p   dn     vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a}  adej={4*fin_a}  psej={4*fin_p}  pdej={4*fin_p}   $ matches Nrn_p
Nrp_p   sa_p   sa_n   vdd    vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a}  adej={3*fin_a}  psej={3*fin_p}  pdej={3*fin_p}  delvtrand={dvt_latchp}  $ restores the high side
Nrp_n   sa_n   sa_p   vdd    vdd  pmos_lvt  l=20n nfin=3  asej={3*fin_a}  adej={3*fin_a}  psej={3*fin_p}  pdej={3*fin_p}   $ matches Nrp_p

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
Npc_op  sa_p   clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ most of the reset in half a cycle
Npc_on  sa_n   clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ most of the reset in half a cycle
Npc_dp  dp     clk    vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ clears the last decision
Npc_dn  dn     clk    vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ clears the last decision
Neq_sa  sa_p   clk    sa_n   vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ on near vdd only, where the residue is
Neq_d   dp     clk    dn     vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ same on the pair drains

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
Nia_p   ap     sa_p   vdd    vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}   $ drives the qb pull-down
Nia_n   ap     sa_p   vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}   $ fast rise matters
Nib_p   an     sa_n   vdd    vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}   $ drives the q pull-down
Nib_n   an     sa_n   vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}   $ fast rise matters

Nqu     q      sa_p   vdd    vdd  pmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}   $ sets q, overpowers keeper
Nqd     q      an     vss    vss  nmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}   $ resets q, overpowers keeper
Nqbu    qb     sa_n   vdd    vdd  pmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}   $ sets qb, overpowers keeper
Nqbd    qb     ap     vss    vss  nmos_lvt  l=20n nfin=6  asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}   $ resets qb, overpowers keeper

* Keepers hold q through the precharge phase, when all four drivers are off.
Nkq_p   q      qb     vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ weak hold
Nkq_n   q      qb     vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ weak hold
Nkqb_p  qb     q      vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ weak hold
Nkqb_n  qb     q      vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ weak hold

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     pdb    vss    {cw_local}
Cw2     foot   vss    {cw_local}
Cw3     tail   vss    {cw_local}
Cw4     dp     vss    {cw_local}
Cw5     dn     vss    {cw_local}
Cw6     sa_p   vss    {cw_local}
Cw7     sa_n   vss    {cw_local}
Cw8     ap     vss    {cw_local}
Cw9     an     vss    {cw_local}

.ends slicer
