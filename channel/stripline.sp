* ------------------------------------------------------------------------------
* stripline.sp   coupled board stripline in blocks of eight sections
* ------------------------------------------------------------------------------
* The channel tops chain stripline_8 blocks and give each its length.

.subckt strip_section a1 a2 a3 b1 b2 b3 vss len=1m
X1    a1 a2 a3 b1 b2 b3 vss rlgc_section len={len}
+ l={strip_l} lm={strip_lm} cg={strip_cg} cm={strip_cm} rdc={strip_rdc} rs={strip_rs} tand={strip_tand}
.ends strip_section

.subckt stripline_8 a1 a2 a3 b1 b2 b3 vss len=8m
X1    a1    a2    a3    n1_1  n1_2  n1_3  vss strip_section len={len/8}
X2    n1_1  n1_2  n1_3  n2_1  n2_2  n2_3  vss strip_section len={len/8}
X3    n2_1  n2_2  n2_3  n3_1  n3_2  n3_3  vss strip_section len={len/8}
X4    n3_1  n3_2  n3_3  n4_1  n4_2  n4_3  vss strip_section len={len/8}
X5    n4_1  n4_2  n4_3  n5_1  n5_2  n5_3  vss strip_section len={len/8}
X6    n5_1  n5_2  n5_3  n6_1  n6_2  n6_3  vss strip_section len={len/8}
X7    n6_1  n6_2  n6_3  n7_1  n7_2  n7_3  vss strip_section len={len/8}
X8    n7_1  n7_2  n7_3  b1    b2    b3    vss strip_section len={len/8}
.ends stripline_8
