* ------------------------------------------------------------------------------
* stripline.sp   coupled board stripline in blocks of eight sections
* ------------------------------------------------------------------------------
* The channel tops chain stripline_8 blocks and give each its length.

.subckt stripline_8 a1 a2 a3 b1 b2 b3 vss len=8m
X1    a1    a2    a3    n1_1  n1_2  n1_3  vss rlgc_group len={len/2}
+ l={strip_l} lm={strip_lm} cg={strip_cg} cm={strip_cm} rdc={strip_rdc} rs={strip_rs} tand={strip_tand}
X2    n1_1  n1_2  n1_3  b1    b2    b3    vss rlgc_group len={len/2}
+ l={strip_l} lm={strip_lm} cg={strip_cg} cm={strip_cm} rdc={strip_rdc} rs={strip_rs} tand={strip_tand}
.ends stripline_8
