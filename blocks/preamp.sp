* ------------------------------------------------------------------------------
* preamp.sp   two-stage POD receiver preamp, flat over VREF
* ------------------------------------------------------------------------------
* The first stage takes the pad against vref anywhere from 0.55 to 0.90 VDDQ.
* Its tail is held by a common-mode loop instead of a mirror, so the pair current
* stays put while the tail slides from saturation into triode as vref falls. Its
* load drop is a PTAT voltage, so gm times the load stays nearly constant over
* corners. The second stage sees a fixed input common mode and sets the output
* common mode to 0.69 of vdd, which is where thresh_dac holds its own.
* In cal the in-side gate is moved from the pad to vref, so both gates see vref
* and the slicer trims null the offset of both stages as well as their own.

.subckt preamp in vref cal outp outn pd vdd vss dvt_in=0 dvt_out=0 dvt_tail=0

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
Ncb_p   calb   cal    vdd    vdd  pmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ drives two switch gates
Ncb_n   calb   cal    vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ drives two switch gates
Npdb_p  pdb    pd     vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Npdb_n  pdb    pd     vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------
* The NMOS half sees only about 0.2 V of drive at the 0.49 V data level, so the
* PMOS half carries the signal.
Nsd_p   gin    cal    in     vdd  pmos_slvt l=20n nfin=8   asej={8*fin_a}   adej={8*fin_a}   psej={8*fin_p}   pdej={8*fin_p}    $ data path, about 1 kohm
Nsd_n   gin    calb   in     vss  nmos_slvt l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ helps near the low level
Nsc_p   gin    calb   vref   vdd  pmos_slvt l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ static in cal
Nsc_n   gin    cal    vref   vss  nmos_slvt l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static in cal

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Nbs     bref   pd     vdd    vdd  pmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ cuts the reference in pd
Rbias   bref   nbias  {20k*rfac}                                                                                                  $ about 19 uA reference
Nbd     nbias  nbias  vss    vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ about 5 uA a fin
Nbo     nbias  pd     vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ holds every mirror off in pd
Cbias   nbias  vss    {100f*cfac}                                                                                                 $ quiets the mirrors

* The loop amplifiers get their own switched supply. With only their tails
* off, current ran from their loads through both input gates, which are high
* in pd, into the tail gates, and the preamp drew 78 uA in pd at typical.
Nos     vota   pd     vdd    vdd  pmos_lvt  l=20n nfin=8   asej={8*fin_a}   adej={8*fin_a}   psej={8*fin_p}   pdej={8*fin_p}    $ 20 uA, about 15 mV drop

* ------------------------------------------------------------------------------
* PTAT drop for the first stage
* ------------------------------------------------------------------------------
* cmr1 sits below vdd by the difference of two PMOS gate voltages at a current
* density ratio of 16, about 0.11 V at typical. The devices are stacked because
* their DIBL otherwise adds a fixed 40 mV or so to the drop and flattens its
* PTAT slope.
Nr1     pa     pa     pa_s   vdd  pmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ weak inversion at 5 uA
Nr1b    pa_s   pa     vdd    vdd  pmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ stacked with Nr1
Nr1s    pa     nbias  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ a quarter of the reference
Nr3     cmr1   pa     pr3_s  vdd  pmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ copies Nr1 into cmr1
Nr3b    pr3_s  pa     vdd    vdd  pmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ stacked with Nr3
Nr2     pd2    pa     cmr1   vdd  pmos_lvt  l=20n nfin=256 asej={256*fin_a} adej={256*fin_a} psej={256*fin_p} pdej={256*fin_p}  $ 16 times Nr1
Nr2d    pd2    pd2    vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ keeps Nr2 near the Vds of Nr1

* ------------------------------------------------------------------------------
* Output common-mode reference
* ------------------------------------------------------------------------------
Rcr1    vdd    cmr2   {12.8k*rfac}                                                                                                $ 0.69 of vdd with the foot
Rcr2    cmr2   cfoot  {27.2k*rfac}                                                                                                $ 17 uA in all
Ncf     cfoot  pdb    vss    vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ cuts the divider in pd

* ------------------------------------------------------------------------------
* First-stage common-mode loop
* ------------------------------------------------------------------------------
* Resistors average the outputs. A pair of sense gates rectifies the full pad
* swing into a false common mode and latches the loop at a rail.
Rs1p    o1p    cs1    {40k*rfac}                                                                                                  $ costs 2.5% of the stage gain
Rs1n    o1n    cs1    {40k*rfac}                                                                                                  $ matches Rs1p
Nq1s    m1     cs1    tq1    vss  nmos_rvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ rvt lowers tq1 so ng1 can reach 0.35 V
Nq1r    ng1    cmr1   tq1    vss  nmos_rvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ matches Nq1s
Nl1a    m1     m1     vota   vdd  pmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ mirror load
Nl1b    ng1    m1     vota   vdd  pmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ mirror output
Nq1t    tq1    nbias  vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ about 10 uA
Cc1     ng1    vss    {200f*cfac}                                                                                                 $ dominant pole, no ringing at ff
Nz1     ng1    pd     vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ tail off in pd

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
Nin_p   o1n    gin    s1p    vss  nmos_lvt  l=20n nfin=96  asej={96*fin_a}  adej={96*fin_a}  psej={96*fin_p}  pdej={96*fin_p}  delvtrand={dvt_in}  $ near weak inversion, gm follows the PTAT current
Nin_n   o1p    vref   s1n    vss  nmos_lvt  l=20n nfin=96  asej={96*fin_a}  adej={96*fin_a}  psej={96*fin_p}  pdej={96*fin_p}   $ matches Nin_p
Rd1p    s1p    t1     {150*rfac}                                                                                                  $ mild degeneration for the peaking
Rd1n    s1n    t1     {150*rfac}                                                                                                  $ matches Rd1p
Cd1     s1p    s1n    {80f*cfac}                                                                                                  $ peak 3 to 7% at 5 to 8 GHz
Nt1     t1     ng1    vss    vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a}  adej={32*fin_a}  psej={32*fin_p}  pdej={32*fin_p}   $ 240 uA with 0.09 V at 0.55 VDDQ, ss
Rl1p    vdd    o1p    {1k*rfac}                                                                                                   $ drop equals cmr1's
Rl1n    vdd    o1n    {1k*rfac}                                                                                                   $ matches Rl1p

* ------------------------------------------------------------------------------
* Second-stage common-mode loop
* ------------------------------------------------------------------------------
Rs2p    outp   cs2    {40k*rfac}                                                                                                  $ costs 2.5% of the stage gain
Rs2n    outn   cs2    {40k*rfac}                                                                                                  $ matches Rs2p
Nq2s    m2     cs2    tq2    vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ inputs near 0.49 V
Nq2r    ng2    cmr2   tq2    vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ matches Nq2s
Nl2a    m2     m2     vota   vdd  pmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ mirror load
Nl2b    ng2    m2     vota   vdd  pmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ matches Nl2a
Nq2t    tq2    nbias  vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ about 10 uA
Cc2     ng2    vss    {200f*cfac}                                                                                                 $ dominant pole
Nz2     ng2    pd     vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ tails off in pd

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Split tails carry no DC current through the degeneration, which would
* otherwise take 0.16 V of headroom and push the tail into triode at ss.
Nam_p   outn   o1p    s2p    vss  nmos_lvt  l=20n nfin=64  asej={64*fin_a}  adej={64*fin_a}  psej={64*fin_p}  pdej={64*fin_p}  delvtrand={dvt_out}  $ heavy degeneration holds the gain near 0.92
Nam_n   outp   o1n    s2n    vss  nmos_lvt  l=20n nfin=64  asej={64*fin_a}  adej={64*fin_a}  psej={64*fin_p}  pdej={64*fin_p}   $ matches Nam_p
Rd2     s2p    s2n    {1.6k*rfac}                                                                                                 $ degeneration without DC current
Nt2p    s2p    ng2    vss    vss  nmos_lvt  l=20n nfin=14  asej={14*fin_a}  adej={14*fin_a}  psej={14*fin_p}  pdej={14*fin_p}  delvtrand={dvt_tail}  $ ng2 near m2 keeps the loop offset near 5 mV
Nt2n    s2n    ng2    vss    vss  nmos_lvt  l=20n nfin=14  asej={14*fin_a}  adej={14*fin_a}  psej={14*fin_p}  pdej={14*fin_p}   $ matches Nt2p
Rl2p    vdd    outp   {1k*rfac}                                                                                                   $ 0.21 V drop at typical
Rl2n    vdd    outn   {1k*rfac}                                                                                                   $ matches Rl2p

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     calb   vss    {cw_local}
Cw2     pdb    vss    {cw_local}
Cw3     gin    vss    {cw_local}
Cw4     bref   vss    {cw_local}
Cw5     nbias  vss    {cw_local}
Cw6     pa     vss    {cw_local}
Cw7     pa_s   vss    {cw_local}
Cw8     pr3_s  vss    {cw_local}
Cw9     pd2    vss    {cw_local}
Cw10    cmr1   vss    {cw_local}
Cw11    cmr2   vss    {cw_local}
Cw12    cfoot  vss    {cw_local}
Cw13    cs1    vss    {cw_local}
Cw14    m1     vss    {cw_local}
Cw15    tq1    vss    {cw_local}
Cw16    ng1    vss    {cw_local}
Cw17    s1p    vss    {cw_local}
Cw18    s1n    vss    {cw_local}
Cw19    t1     vss    {cw_local}
Cw20    o1p    vss    {cw_local}
Cw21    o1n    vss    {cw_local}
Cw22    cs2    vss    {cw_local}
Cw23    m2     vss    {cw_local}
Cw24    tq2    vss    {cw_local}
Cw25    ng2    vss    {cw_local}
Cw26    s2p    vss    {cw_local}
Cw27    s2n    vss    {cw_local}
Cw28    outp   vss    {cw_local}
Cw29    outn   vss    {cw_local}
Cw30    vota   vss    {cw_local}

.ends preamp
