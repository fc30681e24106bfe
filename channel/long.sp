* ------------------------------------------------------------------------------
* long.sp   long read channel, 9 dB at 7 GHz
* ------------------------------------------------------------------------------
* The victim's pads are outside: the DRAM pad is in dram_driver and the
* controller pad is pad_esd. Aggressor ends take aggressor_driver and
* aggressor_rx.

.subckt long dram ctrl agg1_dram agg1_ctrl agg2_dram agg2_ctrl vss

* board stripline, 192 sections
Xs1   agg1_dram dram      agg2_dram m1_1   m1_2   m1_3   vss stripline_8 len={strip_long_len/24}
Xs2   m1_1      m1_2      m1_3      m2_1   m2_2   m2_3   vss stripline_8 len={strip_long_len/24}
Xs3   m2_1      m2_2      m2_3      m3_1   m3_2   m3_3   vss stripline_8 len={strip_long_len/24}
Xs4   m3_1      m3_2      m3_3      m4_1   m4_2   m4_3   vss stripline_8 len={strip_long_len/24}
Xs5   m4_1      m4_2      m4_3      m5_1   m5_2   m5_3   vss stripline_8 len={strip_long_len/24}
Xs6   m5_1      m5_2      m5_3      m6_1   m6_2   m6_3   vss stripline_8 len={strip_long_len/24}
Xs7   m6_1      m6_2      m6_3      m7_1   m7_2   m7_3   vss stripline_8 len={strip_long_len/24}
Xs8   m7_1      m7_2      m7_3      m8_1   m8_2   m8_3   vss stripline_8 len={strip_long_len/24}
Xs9   m8_1      m8_2      m8_3      m9_1   m9_2   m9_3   vss stripline_8 len={strip_long_len/24}
Xs10  m9_1      m9_2      m9_3      m10_1  m10_2  m10_3  vss stripline_8 len={strip_long_len/24}
Xs11  m10_1     m10_2     m10_3     m11_1  m11_2  m11_3  vss stripline_8 len={strip_long_len/24}
Xs12  m11_1     m11_2     m11_3     m12_1  m12_2  m12_3  vss stripline_8 len={strip_long_len/24}
Xs13  m12_1     m12_2     m12_3     m13_1  m13_2  m13_3  vss stripline_8 len={strip_long_len/24}
Xs14  m13_1     m13_2     m13_3     m14_1  m14_2  m14_3  vss stripline_8 len={strip_long_len/24}
Xs15  m14_1     m14_2     m14_3     m15_1  m15_2  m15_3  vss stripline_8 len={strip_long_len/24}
Xs16  m15_1     m15_2     m15_3     m16_1  m16_2  m16_3  vss stripline_8 len={strip_long_len/24}
Xs17  m16_1     m16_2     m16_3     m17_1  m17_2  m17_3  vss stripline_8 len={strip_long_len/24}
Xs18  m17_1     m17_2     m17_3     m18_1  m18_2  m18_3  vss stripline_8 len={strip_long_len/24}
Xs19  m18_1     m18_2     m18_3     m19_1  m19_2  m19_3  vss stripline_8 len={strip_long_len/24}
Xs20  m19_1     m19_2     m19_3     m20_1  m20_2  m20_3  vss stripline_8 len={strip_long_len/24}
Xs21  m20_1     m20_2     m20_3     m21_1  m21_2  m21_3  vss stripline_8 len={strip_long_len/24}
Xs22  m21_1     m21_2     m21_3     m22_1  m22_2  m22_3  vss stripline_8 len={strip_long_len/24}
Xs23  m22_1     m22_2     m22_3     m23_1  m23_2  m23_3  vss stripline_8 len={strip_long_len/24}
Xs24  m23_1     m23_2     m23_3     s1     s2     s3     vss stripline_8 len={strip_long_len/24}

* balls
Xb1   s1 p1 vss ball
Xb2   s2 p2 vss ball
Xb3   s3 p3 vss ball

* package trace
Xp    p1 p2 p3 agg1_ctrl ctrl agg2_ctrl vss package_trace
.ends long
