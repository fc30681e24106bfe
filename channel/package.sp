* ------------------------------------------------------------------------------
* package.sp   coupled package trace, 24 sections
* ------------------------------------------------------------------------------

.subckt package_trace a1 a2 a3 b1 b2 b3 vss
X1    a1    a2    a3    n1_1  n1_2  n1_3  vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
X2    n1_1  n1_2  n1_3  n2_1  n2_2  n2_3  vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
X3    n2_1  n2_2  n2_3  n3_1  n3_2  n3_3  vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
X4    n3_1  n3_2  n3_3  n4_1  n4_2  n4_3  vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
X5    n4_1  n4_2  n4_3  n5_1  n5_2  n5_3  vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
X6    n5_1  n5_2  n5_3  b1    b2    b3    vss rlgc_group len={pkg_len/6}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
.ends package_trace
