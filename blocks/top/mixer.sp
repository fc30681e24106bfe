* ------------------------------------------------------------------------------
* mixer.sp   phase mixer from quadrature clocks to ck and ckb
* ------------------------------------------------------------------------------
* The pins carry the quadrant and the interpolator's unit lines, each line with
* its complement, decoded from the code with the weight reflected in odd
* quadrants (w = code[5:0] xor code6). They come full swing from flops of the
* slice logic's phase_decode, quad1 on bit 25 of rx_mix or tx_mix and the
* other pins in port order below it. The duty loop senses at ck and ckb, which
* are the slicer or serializer clock pins.

.subckt mixer i ib q qb quad1 quad0
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ ck ckb vdd vss
+ dvt_a=0 dvt_b=0 dvt_conv_p=0 dvt_conv_n=0 dvt_load_p=0 dvt_load_n=0 dvt_ota=0 dvt_mirror=0

Xmux   i    ib   q    qb   quad1 quad0 a ab b bb vdd vss                  phase_mux
Xint   a    ab   b    bb
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ outp outn vdd vss interp dvt_a={dvt_a} dvt_b={dvt_b}
Xdcc   outp outn ckp  ckn  ck   ckb  vdd  vss                             c2c_dcc
+ dvt_conv_p={dvt_conv_p} dvt_conv_n={dvt_conv_n} dvt_load_p={dvt_load_p}
+ dvt_load_n={dvt_load_n} dvt_ota={dvt_ota} dvt_mirror={dvt_mirror}
Xbufp  ckp  ck   vdd  vss                                                 clk_buf
Xbufn  ckn  ckb  vdd  vss                                                 clk_buf

.ends mixer
