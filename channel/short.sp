* ------------------------------------------------------------------------------
* short.sp   short read channel, 3 dB at 7 GHz
* ------------------------------------------------------------------------------
* The victim's pads are outside: the DRAM pad is in dram_driver and the
* controller pad is pad_esd. Aggressor ends take aggressor_driver and
* aggressor_rx.

.subckt short dram ctrl agg1_dram agg1_ctrl agg2_dram agg2_ctrl vss

* board stripline, 48 sections
Xs1   agg1_dram dram      agg2_dram m1_1   m1_2   m1_3   vss stripline_8 len={strip_short_len/6}
Xs2   m1_1      m1_2      m1_3      m2_1   m2_2   m2_3   vss stripline_8 len={strip_short_len/6}
Xs3   m2_1      m2_2      m2_3      m3_1   m3_2   m3_3   vss stripline_8 len={strip_short_len/6}
Xs4   m3_1      m3_2      m3_3      m4_1   m4_2   m4_3   vss stripline_8 len={strip_short_len/6}
Xs5   m4_1      m4_2      m4_3      m5_1   m5_2   m5_3   vss stripline_8 len={strip_short_len/6}
Xs6   m5_1      m5_2      m5_3      s1     s2     s3     vss stripline_8 len={strip_short_len/6}

* balls
Xb1   s1 p1 vss ball
Xb2   s2 p2 vss ball
Xb3   s3 p3 vss ball

* package trace
Xp    p1 p2 p3 agg1_ctrl ctrl agg2_ctrl vss package_trace
.ends short
