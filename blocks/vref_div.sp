* ------------------------------------------------------------------------------
* vref_div.sp   per-bit VREF, 64 taps from 0.55 to 0.90 VDDQ
* ------------------------------------------------------------------------------
* The decoupling is split between vddq and vss in the 0.7 ratio of the reset tap,
* so at code 27 vref follows VDDQ ripple at every frequency and the POD data
* midpoint, which moves with VDDQ, stays centred. At the range ends the split is
* off by up to 0.2 of the ripple above 1/(2 pi tau).

.subckt vref_div vref code5 code4 code3 code2 code1 code0 en vddq vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
Ni5p    cb5    code5  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni5n    cb5    code5  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni4p    cb4    code4  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni4n    cb4    code4  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni3p    cb3    code3  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni3n    cb3    code3  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni2p    cb2    code2  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni2n    cb2    code2  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni1p    cb1    code1  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni1n    cb1    code1  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni0p    cb0    code0  vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Ni0n    cb0    code0  vss    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static

* ------------------------------------------------------------------------------
* Snake index, code[2:0] reversed in odd groups
* ------------------------------------------------------------------------------
* Odd groups run their taps downwards, so a step across a group boundary keeps
* the same fine line and moves only the coarse select. Both buses then already
* sit on their taps, and the step has no glitch from the fine lines.
Nx2n    x2     cb3    code2  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx2p    x2     code3  code2  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx2nb   x2     code3  cb2    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Nx2pb   x2     cb3    cb2    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Ny2n    xb2    cb3    cb2    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny2p    xb2    code3  cb2    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny2nb   xb2    code3  code2  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny2pb   xb2    cb3    code2  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Nx1n    x1     cb3    code1  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx1p    x1     code3  code1  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx1nb   x1     code3  cb1    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Nx1pb   x1     cb3    cb1    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Ny1n    xb1    cb3    cb1    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny1p    xb1    code3  cb1    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny1nb   xb1    code3  code1  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny1pb   xb1    cb3    code1  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Nx0n    x0     cb3    code0  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx0p    x0     code3  code0  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes code in even groups
Nx0nb   x0     code3  cb0    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Nx0pb   x0     cb3    cb0    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ passes its inverse in odd groups
Ny0n    xb0    cb3    cb0    vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny0p    xb0    code3  cb0    vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny0nb   xb0    code3  code0  vss  nmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x
Ny0pb   xb0    cb3    code0  vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ inverse of x

* ------------------------------------------------------------------------------
* Fine decoder, one line for each tap of a group
* ------------------------------------------------------------------------------
Xf0     xb2 xb1 xb0          f0 fb0  vddq vss  vref_div_line
Xf1     xb2 xb1 x0           f1 fb1  vddq vss  vref_div_line
Xf2     xb2 x1 xb0           f2 fb2  vddq vss  vref_div_line
Xf3     xb2 x1 x0            f3 fb3  vddq vss  vref_div_line
Xf4     x2 xb1 xb0           f4 fb4  vddq vss  vref_div_line
Xf5     x2 xb1 x0            f5 fb5  vddq vss  vref_div_line
Xf6     x2 x1 xb0            f6 fb6  vddq vss  vref_div_line
Xf7     x2 x1 x0             f7 fb7  vddq vss  vref_div_line

* ------------------------------------------------------------------------------
* Coarse decoder, code[5:3], one line for each group
* ------------------------------------------------------------------------------
Xg0     cb5 cb4 cb3          g0 gb0  vddq vss  vref_div_line
Xg1     cb5 cb4 code3        g1 gb1  vddq vss  vref_div_line
Xg2     cb5 code4 cb3        g2 gb2  vddq vss  vref_div_line
Xg3     cb5 code4 code3      g3 gb3  vddq vss  vref_div_line
Xg4     code5 cb4 cb3        g4 gb4  vddq vss  vref_div_line
Xg5     code5 cb4 code3      g5 gb5  vddq vss  vref_div_line
Xg6     code5 code4 cb3      g6 gb6  vddq vss  vref_div_line
Xg7     code5 code4 code3    g7 gb7  vddq vss  vref_div_line

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* Tap k sits at (5346 + 54 k) / 9720 of VDDQ, so code 27 gives 0.70 VDDQ. The
* string draws 89 uA at ff, 11% under the 0.1 mA limit.
Rtop    vddq   top    {918*rfac}                                                                                              $ 0.10 of 9.72 kohm less one unit
Xs7     t56  top  b7  f7 f6 f5 f4 f3 f2 f1 f0  fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0  vddq vss  vref_div_group
Xs6     t48  t56  b6  f0 f1 f2 f3 f4 f5 f6 f7  fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7  vddq vss  vref_div_group
Xs5     t40  t48  b5  f7 f6 f5 f4 f3 f2 f1 f0  fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0  vddq vss  vref_div_group
Xs4     t32  t40  b4  f0 f1 f2 f3 f4 f5 f6 f7  fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7  vddq vss  vref_div_group
Xs3     t24  t32  b3  f7 f6 f5 f4 f3 f2 f1 f0  fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0  vddq vss  vref_div_group
Xs2     t16  t24  b2  f0 f1 f2 f3 f4 f5 f6 f7  fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7  vddq vss  vref_div_group
Xs1     t8   t16  b1  f7 f6 f5 f4 f3 f2 f1 f0  fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0  vddq vss  vref_div_group
Xs0     t0   t8   b0  f0 f1 f2 f3 f4 f5 f6 f7  fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7  vddq vss  vref_div_group
Rbot    t0     foot   {5246*rfac}                                                                                             $ 0.55 of 9.72 kohm less the switch
Nen     foot   en     vss    vss  nmos_lvt  l=20n nfin=64  asej={64*fin_a}   adej={64*fin_a}   psej={64*fin_p}   pdej={64*fin_p}   $ about 100 ohm, counted in Rbot

* ------------------------------------------------------------------------------
* Coarse select
* ------------------------------------------------------------------------------
Ncn0    vref   g0     b0     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ low taps, only eight on vref
Ncp0    vref   gb0    b0     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ high taps, matches Ncn0
Ncn1    vref   g1     b1     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp1    vref   gb1    b1     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn2    vref   g2     b2     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp2    vref   gb2    b2     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn3    vref   g3     b3     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp3    vref   gb3    b3     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn4    vref   g4     b4     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp4    vref   gb4    b4     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn5    vref   g5     b5     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp5    vref   gb5    b5     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn6    vref   g6     b6     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp6    vref   gb6    b6     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0
Ncn7    vref   g7     b7     vss  nmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncn0
Ncp7    vref   gb7    b7     vddq pmos_slvt l=20n nfin=32  asej={32*fin_a}   adej={32*fin_a}   psej={32*fin_p}   pdej={32*fin_p}   $ matches Ncp0

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
Cdq     vref   vddq   {84f*cfac}                                                                               $ 0.7 of 120 fF, tau 0.81 ns at ss
Cds     vref   vss    {36f*cfac}                                                                               $ 0.3 of 120 fF

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1     cb5    vss    {cw_local}
Cw2     cb4    vss    {cw_local}
Cw3     cb3    vss    {cw_local}
Cw4     cb2    vss    {cw_local}
Cw5     cb1    vss    {cw_local}
Cw6     cb0    vss    {cw_local}
Cw7     x2     vss    {cw_local}
Cw8     x1     vss    {cw_local}
Cw9     x0     vss    {cw_local}
Cw10    xb2    vss    {cw_local}
Cw11    xb1    vss    {cw_local}
Cw12    xb0    vss    {cw_local}
Cw13    f0     vss    {cw_local}
Cw14    f1     vss    {cw_local}
Cw15    f2     vss    {cw_local}
Cw16    f3     vss    {cw_local}
Cw17    f4     vss    {cw_local}
Cw18    f5     vss    {cw_local}
Cw19    f6     vss    {cw_local}
Cw20    f7     vss    {cw_local}
Cw21    fb0    vss    {cw_local}
Cw22    fb1    vss    {cw_local}
Cw23    fb2    vss    {cw_local}
Cw24    fb3    vss    {cw_local}
Cw25    fb4    vss    {cw_local}
Cw26    fb5    vss    {cw_local}
Cw27    fb6    vss    {cw_local}
Cw28    fb7    vss    {cw_local}
Cw29    g0     vss    {cw_local}
Cw30    g1     vss    {cw_local}
Cw31    g2     vss    {cw_local}
Cw32    g3     vss    {cw_local}
Cw33    g4     vss    {cw_local}
Cw34    g5     vss    {cw_local}
Cw35    g6     vss    {cw_local}
Cw36    g7     vss    {cw_local}
Cw37    gb0    vss    {cw_local}
Cw38    gb1    vss    {cw_local}
Cw39    gb2    vss    {cw_local}
Cw40    gb3    vss    {cw_local}
Cw41    gb4    vss    {cw_local}
Cw42    gb5    vss    {cw_local}
Cw43    gb6    vss    {cw_local}
Cw44    gb7    vss    {cw_local}
Cw45    t0     vss    {cw_local}
Cw46    t8     vss    {cw_local}
Cw47    t16    vss    {cw_local}
Cw48    t24    vss    {cw_local}
Cw49    t32    vss    {cw_local}
Cw50    t40    vss    {cw_local}
Cw51    t48    vss    {cw_local}
Cw52    t56    vss    {cw_local}
Cw53    top    vss    {cw_local}
Cw54    b0     vss    {cw_local}
Cw55    b1     vss    {cw_local}
Cw56    b2     vss    {cw_local}
Cw57    b3     vss    {cw_local}
Cw58    b4     vss    {cw_local}
Cw59    b5     vss    {cw_local}
Cw60    b6     vss    {cw_local}
Cw61    b7     vss    {cw_local}
Cw62    foot   vss    {cw_local}
Cw63    vref   vss    {cw_local}

.ends vref_div

* ------------------------------------------------------------------------------
* Eight taps of the string and their switches onto one group bus
* ------------------------------------------------------------------------------
.subckt vref_div_group lo hi bus s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vddq vss
R0      lo     t1     {54*rfac}                                                                                               $ 0.35/63 of 9.72 kohm
R1      t1     t2     {54*rfac}                                                                                               $ matches R0
R2      t2     t3     {54*rfac}                                                                                               $ matches R0
R3      t3     t4     {54*rfac}                                                                                               $ matches R0
R4      t4     t5     {54*rfac}                                                                                               $ matches R0
R5      t5     t6     {54*rfac}                                                                                               $ matches R0
R6      t6     t7     {54*rfac}                                                                                               $ matches R0
R7      t7     hi     {54*rfac}                                                                                               $ matches R0

Nn0     bus    s0     lo     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ low taps, small to keep 64 junctions off the string
Np0     bus    sb0    lo     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ high taps, matches Nn0
Nn1     bus    s1     t1     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np1     bus    sb1    t1     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn2     bus    s2     t2     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np2     bus    sb2    t2     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn3     bus    s3     t3     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np3     bus    sb3    t3     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn4     bus    s4     t4     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np4     bus    sb4    t4     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn5     bus    s5     t5     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np5     bus    sb5    t5     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn6     bus    s6     t6     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np6     bus    sb6    t6     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0
Nn7     bus    s7     t7     vss  nmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Nn0
Np7     bus    sb7    t7     vddq pmos_slvt l=20n nfin=10  asej={10*fin_a}   adej={10*fin_a}   psej={10*fin_p}   pdej={10*fin_p}   $ matches Np0

Cw1     t1     vss    {cw_local}
Cw2     t2     vss    {cw_local}
Cw3     t3     vss    {cw_local}
Cw4     t4     vss    {cw_local}
Cw5     t5     vss    {cw_local}
Cw6     t6     vss    {cw_local}
Cw7     t7     vss    {cw_local}
.ends vref_div_group

* ------------------------------------------------------------------------------
* Decoder line, high when a, b and c are all high
* ------------------------------------------------------------------------------
.subckt vref_div_line a b c sel selb vddq vss
Npa     selb   a      vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Npb     selb   b      vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Npc     selb   c      vddq   vddq pmos_lvt  l=20n nfin=1   asej={1*fin_a}    adej={1*fin_a}    psej={1*fin_p}    pdej={1*fin_p}    $ static
Nna     selb   a      x1     vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}    adej={2*fin_a}    psej={2*fin_p}    pdej={2*fin_p}    $ three in series
Nnb     x1     b      x2     vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}    adej={2*fin_a}    psej={2*fin_p}    pdej={2*fin_p}    $ three in series
Nnc     x2     c      vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}    adej={2*fin_a}    psej={2*fin_p}    pdej={2*fin_p}    $ three in series
Nip     sel    selb   vddq   vddq pmos_lvt  l=20n nfin=2   asej={2*fin_a}    adej={2*fin_a}    psej={2*fin_p}    pdej={2*fin_p}    $ eight switch gates
Nin     sel    selb   vss    vss  nmos_lvt  l=20n nfin=2   asej={2*fin_a}    adej={2*fin_a}    psej={2*fin_p}    pdej={2*fin_p}    $ eight switch gates
Cw1     x1     vss    {cw_local}
Cw2     x2     vss    {cw_local}
.ends vref_div_line
