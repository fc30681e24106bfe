* ------------------------------------------------------------------------------
* interp.sp   two-pair CML interpolator with sine-law units
* ------------------------------------------------------------------------------
* Written by benches/interp_units.py from its law and unit table; edit there.
*
* Below w = 32, thermometer unit tk is on tail b from segment k (w >> 2 >= k),
* and the two low bits steer one of two binary sets, fine or coarse, chosen
* by segment so that its step suits the law there. A set waits on tail a
* before its first segment and on tail b after its last. From w = 32 the w5
* unit is on tail b and every other unit takes the complement of its level
* at 63 - w, which the symmetric law allows. The pins carry each line and
* its complement from the flops of phase_decode in the slice logic.
*
* Every unit is a source under its own cascode with a static gate, and the
* switches above take full-swing gates. vcas sits one Rdrop drop above vbias.

.subckt interp a ab b bb
+ t1 t2 t3 t4 t5 t6 t7 coarse0 coarse1 fine0 fine1 w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ outp outn vdd vss dvt_a=0 dvt_b=0

* ------------------------------------------------------------------------------
* Loads and pairs
* ------------------------------------------------------------------------------
Rlp        vdd       outp      {650*rfac}
Rln        vdd       outn      {650*rfac}
Npa_p      outn      a         ta        vss  nmos_slvt l=20n nfin=24  asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  delvtrand={dvt_a}  $ tail stays above 0.25 V
Npa_n      outp      ab        ta        vss  nmos_slvt l=20n nfin=24  asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  $ matches Npa_p
Npb_p      outn      b         tb        vss  nmos_slvt l=20n nfin=24  asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  delvtrand={dvt_b}  $ tail stays above 0.25 V
Npb_n      outp      bb        tb        vss  nmos_slvt l=20n nfin=24  asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  $ matches Npb_p

* ------------------------------------------------------------------------------
* Unit and cascode bias
* ------------------------------------------------------------------------------
Rref       vdd       vcas      {5k*rfac}
Rdrop      vcas      vbias     {1.5k*rfac}
Nref       vbias     vbias     vss       vss  nmos_lvt  l=20n nfin=60  asej={60*fin_a} adej={60*fin_a} psej={60*fin_p} pdej={60*fin_p}
Ccas       vcas      vss       {100f*cfac}

* ------------------------------------------------------------------------------
* Half units
* ------------------------------------------------------------------------------
Nha_c      ta        vcas      ha        vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ cascode
Nha_s      ha        vbias     vss       vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Nhb_c      tb        vcas      hb        vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ cascode
Nhb_s      hb        vbias     vss       vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}

* ------------------------------------------------------------------------------
* Switched units
* ------------------------------------------------------------------------------
Nu_t1      u_t1      vbias     vss       vss  nmos_lvt  l=20n nfin=37  asej={37*fin_a} adej={37*fin_a} psej={37*fin_p} pdej={37*fin_p}
Nc_t1      k_t1      vcas      u_t1      vss  nmos_lvt  l=20n nfin=37  asej={37*fin_a} adej={37*fin_a} psej={37*fin_p} pdej={37*fin_p}
Nsa_t1     ta        t1n       k_t1      vss  nmos_lvt  l=20n nfin=5   asej={5*fin_a} adej={5*fin_a} psej={5*fin_p} pdej={5*fin_p}
Nsb_t1     tb        t1        k_t1      vss  nmos_lvt  l=20n nfin=5   asej={5*fin_a} adej={5*fin_a} psej={5*fin_p} pdej={5*fin_p}
Nu_t2      u_t2      vbias     vss       vss  nmos_lvt  l=20n nfin=36  asej={36*fin_a} adej={36*fin_a} psej={36*fin_p} pdej={36*fin_p}
Nc_t2      k_t2      vcas      u_t2      vss  nmos_lvt  l=20n nfin=36  asej={36*fin_a} adej={36*fin_a} psej={36*fin_p} pdej={36*fin_p}
Nsa_t2     ta        t2n       k_t2      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nsb_t2     tb        t2        k_t2      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nu_t3      u_t3      vbias     vss       vss  nmos_lvt  l=20n nfin=34  asej={34*fin_a} adej={34*fin_a} psej={34*fin_p} pdej={34*fin_p}
Nc_t3      k_t3      vcas      u_t3      vss  nmos_lvt  l=20n nfin=34  asej={34*fin_a} adej={34*fin_a} psej={34*fin_p} pdej={34*fin_p}
Nsa_t3     ta        t3n       k_t3      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nsb_t3     tb        t3        k_t3      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nu_t4      u_t4      vbias     vss       vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}
Nc_t4      k_t4      vcas      u_t4      vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}
Nsa_t4     ta        t4n       k_t4      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nsb_t4     tb        t4        k_t4      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nu_t5      u_t5      vbias     vss       vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}
Nc_t5      k_t5      vcas      u_t5      vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}
Nsa_t5     ta        t5n       k_t5      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nsb_t5     tb        t5        k_t5      vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}
Nu_t6      u_t6      vbias     vss       vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}
Nc_t6      k_t6      vcas      u_t6      vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}
Nsa_t6     ta        t6n       k_t6      vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nsb_t6     tb        t6        k_t6      vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nu_t7      u_t7      vbias     vss       vss  nmos_lvt  l=20n nfin=26  asej={26*fin_a} adej={26*fin_a} psej={26*fin_p} pdej={26*fin_p}
Nc_t7      k_t7      vcas      u_t7      vss  nmos_lvt  l=20n nfin=26  asej={26*fin_a} adej={26*fin_a} psej={26*fin_p} pdej={26*fin_p}
Nsa_t7     ta        t7n       k_t7      vss  nmos_lvt  l=20n nfin=3   asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Nsb_t7     tb        t7        k_t7      vss  nmos_lvt  l=20n nfin=3   asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Nu_coarse0 u_coarse0 vbias     vss       vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}
Nc_coarse0 k_coarse0 vcas      u_coarse0 vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}
Nsa_coarse0 ta        coarse0n  k_coarse0 vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nsb_coarse0 tb        coarse0   k_coarse0 vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nu_coarse1 u_coarse1 vbias     vss       vss  nmos_lvt  l=20n nfin=17  asej={17*fin_a} adej={17*fin_a} psej={17*fin_p} pdej={17*fin_p}
Nc_coarse1 k_coarse1 vcas      u_coarse1 vss  nmos_lvt  l=20n nfin=17  asej={17*fin_a} adej={17*fin_a} psej={17*fin_p} pdej={17*fin_p}
Nsa_coarse1 ta        coarse1n  k_coarse1 vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Nsb_coarse1 tb        coarse1   k_coarse1 vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Nu_fine0   u_fine0   vbias     vss       vss  nmos_lvt  l=20n nfin=6   asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}
Nc_fine0   k_fine0   vcas      u_fine0   vss  nmos_lvt  l=20n nfin=6   asej={6*fin_a} adej={6*fin_a} psej={6*fin_p} pdej={6*fin_p}
Nsa_fine0  ta        fine0n    k_fine0   vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nsb_fine0  tb        fine0     k_fine0   vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nu_fine1   u_fine1   vbias     vss       vss  nmos_lvt  l=20n nfin=13  asej={13*fin_a} adej={13*fin_a} psej={13*fin_p} pdej={13*fin_p}
Nc_fine1   k_fine1   vcas      u_fine1   vss  nmos_lvt  l=20n nfin=13  asej={13*fin_a} adej={13*fin_a} psej={13*fin_p} pdej={13*fin_p}
Nsa_fine1  ta        fine1n    k_fine1   vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Nsb_fine1  tb        fine1     k_fine1   vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Nu_w5      u_w5      vbias     vss       vss  nmos_lvt  l=20n nfin=255 asej={255*fin_a} adej={255*fin_a} psej={255*fin_p} pdej={255*fin_p}
Nc_w5      k_w5      vcas      u_w5      vss  nmos_lvt  l=20n nfin=255 asej={255*fin_a} adej={255*fin_a} psej={255*fin_p} pdej={255*fin_p}
Nsa_w5     ta        w5n       k_w5      vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}
Nsb_w5     tb        w5        k_w5      vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ta         ta        vss       {cw_local}
Cw_tb         tb        vss       {cw_local}
Cw_ha         ha        vss       {cw_local}
Cw_hb         hb        vss       {cw_local}
Cw_vbias      vbias     vss       {cw_local}
Cw_vcas       vcas      vss       {cw_local}
Cw_u_t1       u_t1      vss       {cw_local}
Cw_k_t1       k_t1      vss       {cw_local}
Cw_u_t2       u_t2      vss       {cw_local}
Cw_k_t2       k_t2      vss       {cw_local}
Cw_u_t3       u_t3      vss       {cw_local}
Cw_k_t3       k_t3      vss       {cw_local}
Cw_u_t4       u_t4      vss       {cw_local}
Cw_k_t4       k_t4      vss       {cw_local}
Cw_u_t5       u_t5      vss       {cw_local}
Cw_k_t5       k_t5      vss       {cw_local}
Cw_u_t6       u_t6      vss       {cw_local}
Cw_k_t6       k_t6      vss       {cw_local}
Cw_u_t7       u_t7      vss       {cw_local}
Cw_k_t7       k_t7      vss       {cw_local}
Cw_u_coarse0  u_coarse0 vss       {cw_local}
Cw_k_coarse0  k_coarse0 vss       {cw_local}
Cw_u_coarse1  u_coarse1 vss       {cw_local}
Cw_k_coarse1  k_coarse1 vss       {cw_local}
Cw_u_fine0    u_fine0   vss       {cw_local}
Cw_k_fine0    k_fine0   vss       {cw_local}
Cw_u_fine1    u_fine1   vss       {cw_local}
Cw_k_fine1    k_fine1   vss       {cw_local}
Cw_u_w5       u_w5      vss       {cw_local}
Cw_k_w5       k_w5      vss       {cw_local}
Cw_outp     outp      vss       {cw_clock}
Cw_outn     outn      vss       {cw_clock}

.ends interp
