* ------------------------------------------------------------------------------
* interp.sp   two-pair CML phase interpolator with 64 tail units
* ------------------------------------------------------------------------------
* Bit k of the weight steers 2^k units from tail a to tail b, and half a unit
* stays on each tail, so the b share is (w + 0.5)/64 and the pair that the phase
* mux re-selects at a quadrant boundary carries 1/128 of the current.
*
* Every unit is a source under a cascode with a static gate, and the steering
* switches above them take full-swing gates. The cascode holds the source
* current equal whether the unit feeds the starved tail (near 0.45 V) or the
* loaded one (near 0.27 V), and no bias rail is switched when the code moves.
* vcas sits one Rdrop drop above vbias, so the sources keep 80 mV or more of
* drain voltage at every corner.

.subckt interp a ab b bb w5 w4 w3 w2 w1 w0 outp outn vdd vss dvt_a=0 dvt_b=0

* ------------------------------------------------------------------------------
* Loads and pairs
* ------------------------------------------------------------------------------
Rlp      vdd      outp     {650*rfac}
Rln      vdd      outn     {650*rfac}
Npa_p    outn     a        ta       vss  nmos_slvt l=20n nfin=24 asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  delvtrand={dvt_a}  $ tail stays above 0.25 V
Npa_n    outp     ab       ta       vss  nmos_slvt l=20n nfin=24 asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  $ matches Npa_p
Npb_p    outn     b        tb       vss  nmos_slvt l=20n nfin=24 asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  delvtrand={dvt_b}  $ tail stays above 0.25 V
Npb_n    outp     bb       tb       vss  nmos_slvt l=20n nfin=24 asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}  $ matches Npb_p

* ------------------------------------------------------------------------------
* Unit and cascode bias
* ------------------------------------------------------------------------------
Rref     vdd      vcas     {5k*rfac}
Rdrop    vcas     vbias    {1.5k*rfac}
Nref     vbias    vbias    vss      vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ about 9 uA a unit at typical
Ccas     vcas     vss      {100f*cfac}

* ------------------------------------------------------------------------------
* Half units
* ------------------------------------------------------------------------------
Nha_c    ta       vcas     ha1      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ cascode
Nha_1    ha1      vbias    ha2      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nha_2    ha2      vbias    ha3      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nha_3    ha3      vbias    ha4      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nha_4    ha4      vbias    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nhb_c    tb       vcas     hb1      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ cascode
Nhb_1    hb1      vbias    hb2      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nhb_2    hb2      vbias    hb3      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nhb_3    hb3      vbias    hb4      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four
Nhb_4    hb4      vbias    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ stack of four

* ------------------------------------------------------------------------------
* Weight bit 5, 32 units
* ------------------------------------------------------------------------------
Nwn5_p   wn5      w5       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn5_n   wn5      w5       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu5      c5       vbias    vss      vss  nmos_lvt  l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ 32 units
Nc5      s5       vcas     c5       vss  nmos_lvt  l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ cascode, scaled with the unit
Nsa5     ta       wn5      s5       vss  nmos_lvt  l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ switch, scaled with the unit
Nsb5     tb       w5       s5       vss  nmos_lvt  l=20n nfin=32 asej={32*fin_a} adej={32*fin_a} psej={32*fin_p} pdej={32*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Weight bit 4, 16 units
* ------------------------------------------------------------------------------
Nwn4_p   wn4      w4       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn4_n   wn4      w4       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu4      c4       vbias    vss      vss  nmos_lvt  l=20n nfin=16 asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ 16 units
Nc4      s4       vcas     c4       vss  nmos_lvt  l=20n nfin=16 asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ cascode, scaled with the unit
Nsa4     ta       wn4      s4       vss  nmos_lvt  l=20n nfin=16 asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ switch, scaled with the unit
Nsb4     tb       w4       s4       vss  nmos_lvt  l=20n nfin=16 asej={16*fin_a} adej={16*fin_a} psej={16*fin_p} pdej={16*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Weight bit 3, 8 units
* ------------------------------------------------------------------------------
Nwn3_p   wn3      w3       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn3_n   wn3      w3       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu3      c3       vbias    vss      vss  nmos_lvt  l=20n nfin=8  asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ 8 units
Nc3      s3       vcas     c3       vss  nmos_lvt  l=20n nfin=8  asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ cascode, scaled with the unit
Nsa3     ta       wn3      s3       vss  nmos_lvt  l=20n nfin=8  asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ switch, scaled with the unit
Nsb3     tb       w3       s3       vss  nmos_lvt  l=20n nfin=8  asej={8*fin_a} adej={8*fin_a} psej={8*fin_p} pdej={8*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Weight bit 2, 4 units
* ------------------------------------------------------------------------------
Nwn2_p   wn2      w2       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn2_n   wn2      w2       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu2      c2       vbias    vss      vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ 4 units
Nc2      s2       vcas     c2       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ cascode, scaled with the unit
Nsa2     ta       wn2      s2       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ switch, scaled with the unit
Nsb2     tb       w2       s2       vss  nmos_lvt  l=20n nfin=4  asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Weight bit 1, 2 units
* ------------------------------------------------------------------------------
Nwn1_p   wn1      w1       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn1_n   wn1      w1       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu1      c1       vbias    vss      vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ 2 units
Nc1      s1       vcas     c1       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ cascode, scaled with the unit
Nsa1     ta       wn1      s1       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ switch, scaled with the unit
Nsb1     tb       w1       s1       vss  nmos_lvt  l=20n nfin=2  asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Weight bit 0, 1 units
* ------------------------------------------------------------------------------
Nwn0_p   wn0      w0       vdd      vdd  pmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nwn0_n   wn0      w0       vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Nu0      c0       vbias    vss      vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ 1 units
Nc0      s0       vcas     c0       vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ cascode, scaled with the unit
Nsa0     ta       wn0      s0       vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ switch, scaled with the unit
Nsb0     tb       w0       s0       vss  nmos_lvt  l=20n nfin=1  asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ switch, scaled with the unit

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ta       ta       vss      {cw_local}
Cw_tb       tb       vss      {cw_local}
Cw_ha1      ha1      vss      {cw_local}
Cw_ha2      ha2      vss      {cw_local}
Cw_ha3      ha3      vss      {cw_local}
Cw_ha4      ha4      vss      {cw_local}
Cw_hb1      hb1      vss      {cw_local}
Cw_hb2      hb2      vss      {cw_local}
Cw_hb3      hb3      vss      {cw_local}
Cw_hb4      hb4      vss      {cw_local}
Cw_vbias    vbias    vss      {cw_local}
Cw_vcas     vcas     vss      {cw_local}
Cw_wn5      wn5      vss      {cw_local}
Cw_c5       c5       vss      {cw_local}
Cw_s5       s5       vss      {cw_local}
Cw_wn4      wn4      vss      {cw_local}
Cw_c4       c4       vss      {cw_local}
Cw_s4       s4       vss      {cw_local}
Cw_wn3      wn3      vss      {cw_local}
Cw_c3       c3       vss      {cw_local}
Cw_s3       s3       vss      {cw_local}
Cw_wn2      wn2      vss      {cw_local}
Cw_c2       c2       vss      {cw_local}
Cw_s2       s2       vss      {cw_local}
Cw_wn1      wn1      vss      {cw_local}
Cw_c1       c1       vss      {cw_local}
Cw_s1       s1       vss      {cw_local}
Cw_wn0      wn0      vss      {cw_local}
Cw_c0       c0       vss      {cw_local}
Cw_s0       s0       vss      {cw_local}
Cw_outp     outp     vss      {cw_clock}
Cw_outn     outn     vss      {cw_clock}

.ends interp
