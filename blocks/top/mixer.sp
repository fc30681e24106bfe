* ------------------------------------------------------------------------------
* mixer.sp   phase mixer from quadrature clocks to ck and ckb
* ------------------------------------------------------------------------------
* The pins carry the quadrant and the weight already reflected in odd quadrants
* (w = code[5:0] xor code6), so the decode is left to whoever drives them. The
* duty loop senses at ck and ckb, which are the slicer or serializer clock pins.

.subckt mixer i ib q qb quad1 quad0 w5 w4 w3 w2 w1 w0 ck ckb vdd vss
+ dvt_a=0 dvt_b=0 dvt_conv_p=0 dvt_conv_n=0 dvt_load_p=0 dvt_load_n=0 dvt_ota=0 dvt_mirror=0

Xmux   i    ib   q    qb   quad1 quad0 a ab b bb vdd vss                  phase_mux
Xint   a    ab   b    bb   w5 w4 w3 w2 w1 w0 outp outn vdd vss            interp
+ dvt_a={dvt_a} dvt_b={dvt_b}
Xdcc   outp outn ckp  ckn  ck   ckb  vdd  vss                             c2c_dcc
+ dvt_conv_p={dvt_conv_p} dvt_conv_n={dvt_conv_n} dvt_load_p={dvt_load_p}
+ dvt_load_n={dvt_load_n} dvt_ota={dvt_ota} dvt_mirror={dvt_mirror}
Xbufp  ckp  ck   vdd  vss                                                 clk_buf
Xbufn  ckn  ckb  vdd  vss                                                 clk_buf

.ends mixer
