* ------------------------------------------------------------------------------
* thresh_dac.sp   two's-complement current DAC for the slicer threshold
* ------------------------------------------------------------------------------
* All 256 units flow at every code and are only steered, so the common mode at
* the side pair stays put. The MSB steers the other way (weight -128), and one
* unit always sits on outp so that code 0 splits the current exactly in half.

.subckt thresh_dac code7 code6 code5 code4 code3 code2 code1 code0 outp outn vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
Ninv7p  cb7    code7  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv7n  cb7    code7  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv6p  cb6    code6  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv6n  cb6    code6  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv5p  cb5    code5  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv5n  cb5    code5  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv4p  cb4    code4  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv4n  cb4    code4  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv3p  cb3    code3  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv3n  cb3    code3  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv2p  cb2    code2  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv2n  cb2    code2  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv1p  cb1    code1  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv1n  cb1    code1  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv0p  cb0    code0  vdd    vdd  pmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static
Ninv0n  cb0    code0  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ static

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Rbias   vdd    nbias  {45k*rfac}                                                                                                  $ about 10 uA reference
Nbd     nbias  nbias  vss    vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a}  adej={32*fin_a}  psej={32*fin_p}  pdej={32*fin_p}   $ 32 units of reference
Cbias   nbias  vss    {50f*cfac}                                                                                                  $ quiets the mirror

* ------------------------------------------------------------------------------
* Unit sources, binary weighted
* ------------------------------------------------------------------------------
Nu7     s7     nbias  vss    vss  nmos_lvt  l=20n nfin=128 asej={128*fin_a} adej={128*fin_a} psej={128*fin_p} pdej={128*fin_p}  $ 128 units
Nu6     s6     nbias  vss    vss  nmos_lvt  l=20n nfin=64  asej={64*fin_a}  adej={64*fin_a}  psej={64*fin_p}  pdej={64*fin_p}   $ 64 units
Nu5     s5     nbias  vss    vss  nmos_lvt  l=20n nfin=32  asej={32*fin_a}  adej={32*fin_a}  psej={32*fin_p}  pdej={32*fin_p}   $ 32 units
Nu4     s4     nbias  vss    vss  nmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ 16 units
Nu3     s3     nbias  vss    vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a}   adej={8*fin_a}   psej={8*fin_p}   pdej={8*fin_p}    $ 8 units
Nu2     s2     nbias  vss    vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ 4 units
Nu1     s1     nbias  vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ 2 units
Nu0     s0     nbias  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ 1 unit
Nuc     outp   nbias  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ fixed unit, centres code 0

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
Nsw7n   outn   cb7    s7     vss  nmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ MSB, reversed sense
Nsw7p   outp   code7  s7     vss  nmos_lvt  l=20n nfin=16  asej={16*fin_a}  adej={16*fin_a}  psej={16*fin_p}  pdej={16*fin_p}   $ MSB, reversed sense
Nsw6n   outn   code6  s6     vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a}   adej={8*fin_a}   psej={8*fin_p}   pdej={8*fin_p}    $ an eighth of the units
Nsw6p   outp   cb6    s6     vss  nmos_lvt  l=20n nfin=8   asej={8*fin_a}   adej={8*fin_a}   psej={8*fin_p}   pdej={8*fin_p}    $ an eighth of the units
Nsw5n   outn   code5  s5     vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ an eighth of the units
Nsw5p   outp   cb5    s5     vss  nmos_lvt  l=20n nfin=4   asej={4*fin_a}   adej={4*fin_a}   psej={4*fin_p}   pdej={4*fin_p}    $ an eighth of the units
Nsw4n   outn   code4  s4     vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ an eighth of the units
Nsw4p   outp   cb4    s4     vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}   adej={2*fin_a}   psej={2*fin_p}   pdej={2*fin_p}    $ an eighth of the units
Nsw3n   outn   code3  s3     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw3p   outp   cb3    s3     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw2n   outn   code2  s2     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw2p   outp   cb2    s2     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw1n   outn   code1  s1     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw1p   outp   cb1    s1     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw0n   outn   code0  s0     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum
Nsw0p   outp   cb0    s0     vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}   adej={1*fin_a}   psej={1*fin_p}   pdej={1*fin_p}    $ minimum

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Rcm     vdd    cm     {1.39k*rfac}                                                                                                $ common mode near the preamp output
Rld_p   cm     outp   {1.7k*rfac}                                                                                                 $ 1.25 mV a code step
Rld_n   cm     outn   {1.7k*rfac}                                                                                                 $ matches Rld_p
Cdc_p   outp   vss    {40f*cfac}                                                                                                  $ absorbs slicer kickback
Cdc_n   outn   vss    {40f*cfac}                                                                                                  $ matches Cdc_p

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     cb7    vss    {cw_local}
Cw2     cb6    vss    {cw_local}
Cw3     cb5    vss    {cw_local}
Cw4     cb4    vss    {cw_local}
Cw5     cb3    vss    {cw_local}
Cw6     cb2    vss    {cw_local}
Cw7     cb1    vss    {cw_local}
Cw8     cb0    vss    {cw_local}
Cw9     nbias  vss    {cw_local}
Cw10    s7     vss    {cw_local}
Cw11    s6     vss    {cw_local}
Cw12    s5     vss    {cw_local}
Cw13    s4     vss    {cw_local}
Cw14    s3     vss    {cw_local}
Cw15    s2     vss    {cw_local}
Cw16    s1     vss    {cw_local}
Cw17    s0     vss    {cw_local}
Cw18    outp   vss    {cw_local}
Cw19    outn   vss    {cw_local}
Cw20    cm     vss    {cw_local}

.ends thresh_dac
