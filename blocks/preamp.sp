* ------------------------------------------------------------------------------
* preamp.sp   POD receiver preamp with RC source degeneration
* ------------------------------------------------------------------------------
* In cal the in-side gate is moved from the pad to vref, so both gates see vref
* and the slicer trims null the offset of this pair as well as their own.

.subckt preamp in vref cal outp outn pd vdd vss dvt_in=0

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
Ncb_p   calb   cal    vdd    vdd  pmos_lvt  l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ drives two switch gates
Ncb_n   calb   cal    vss    vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ drives two switch gates
Npdb_p  pdb    pd     vdd    vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ static
Npdb_n  pdb    pd     vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ static

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------
* The NMOS half sees only about 0.2 V of drive at the 0.49 V data level, so the
* PMOS half carries the signal.
Nsd_p   gin    cal    in     vdd  pmos_slvt l=20n nfin=8  asej={8*fin_a}  adej={8*fin_a}  psej={8*fin_p}  pdej={8*fin_p}   $ data path, about 1 kohm
Nsd_n   gin    calb   in     vss  nmos_slvt l=20n nfin=4  asej={4*fin_a}  adej={4*fin_a}  psej={4*fin_p}  pdej={4*fin_p}   $ helps near the low level
Nsc_p   gin    calb   vref   vdd  pmos_slvt l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ static in cal
Nsc_n   gin    cal    vref   vss  nmos_slvt l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ static in cal

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Nbs     bref   pd     vdd    vdd  pmos_lvt  l=20n nfin=4  asej={4*fin_a}  adej={4*fin_a}  psej={4*fin_p}  pdej={4*fin_p}   $ cuts the reference in pd
Rbias   bref   nbias  {7k*rfac}                                                                                               $ about 40 uA reference
Nbd     nbias  nbias  vss    vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a}  adej={2*fin_a}  psej={2*fin_p}  pdej={2*fin_p}   $ 1:24 to the tail
Nbo     nbias  pd     vss    vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a}  adej={1*fin_a}  psej={1*fin_p}  pdej={1*fin_p}   $ holds the tail off in pd
Cbias   nbias  vss    {100f*cfac}                                                                                             $ filters kickback on the mirror

* ------------------------------------------------------------------------------
* Pair, degeneration and loads
* ------------------------------------------------------------------------------
Nin_p   outn   gin    src_p  vss  nmos_slvt l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p} delvtrand={dvt_in}  $ gm for a gain near 1.6
Nin_n   outp   vref   src_n  vss  nmos_slvt l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ matches Nin_p
Rdeg_p  src_p  tail   {75*rfac}                                                                                               $ holds ff peak under 2.0
Rdeg_n  src_n  tail   {75*rfac}                                                                                               $ matches Rdeg_p
Cdeg    src_p  src_n  {250f*cfac}                                                                                             $ zero near 4 GHz
Ntail   tail   nbias  vss    vss  nmos_lvt  l=20n nfin=48 asej={48*fin_a} adej={48*fin_a} psej={48*fin_p} pdej={48*fin_p}  $ about 560 uA, 0.14 V headroom
Rld_p   vdd    outp   {760*rfac}                                                                                              $ peak gain 2.0 at ff with slicer load
Rld_n   vdd    outn   {760*rfac}                                                                                              $ matches Rld_p

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     calb   vss    {cw_local}
Cw2     pdb    vss    {cw_local}
Cw3     gin    vss    {cw_local}
Cw4     bref   vss    {cw_local}
Cw5     nbias  vss    {cw_local}
Cw6     src_p  vss    {cw_local}
Cw7     src_n  vss    {cw_local}
Cw10    tail   vss    {cw_local}
Cw8     outp   vss    {cw_local}
Cw9     outn   vss    {cw_local}

.ends preamp
