* ------------------------------------------------------------------------------
* package.sp   coupled package trace, 24 sections
* ------------------------------------------------------------------------------

.subckt pkg_section a1 a2 a3 b1 b2 b3 vss
X1    a1 a2 a3 b1 b2 b3 vss rlgc_section len={pkg_len/24}
+ l={pkg_l} lm={pkg_lm} cg={pkg_cg} cm={pkg_cm} rdc={pkg_rdc} rs={pkg_rs} tand={pkg_tand}
.ends pkg_section

.subckt package_trace a1 a2 a3 b1 b2 b3 vss
X1    a1    a2    a3    n1_1  n1_2  n1_3  vss pkg_section
X2    n1_1  n1_2  n1_3  n2_1  n2_2  n2_3  vss pkg_section
X3    n2_1  n2_2  n2_3  n3_1  n3_2  n3_3  vss pkg_section
X4    n3_1  n3_2  n3_3  n4_1  n4_2  n4_3  vss pkg_section
X5    n4_1  n4_2  n4_3  n5_1  n5_2  n5_3  vss pkg_section
X6    n5_1  n5_2  n5_3  n6_1  n6_2  n6_3  vss pkg_section
X7    n6_1  n6_2  n6_3  n7_1  n7_2  n7_3  vss pkg_section
X8    n7_1  n7_2  n7_3  n8_1  n8_2  n8_3  vss pkg_section
X9    n8_1  n8_2  n8_3  n9_1  n9_2  n9_3  vss pkg_section
X10   n9_1  n9_2  n9_3  n10_1 n10_2 n10_3 vss pkg_section
X11   n10_1 n10_2 n10_3 n11_1 n11_2 n11_3 vss pkg_section
X12   n11_1 n11_2 n11_3 n12_1 n12_2 n12_3 vss pkg_section
X13   n12_1 n12_2 n12_3 n13_1 n13_2 n13_3 vss pkg_section
X14   n13_1 n13_2 n13_3 n14_1 n14_2 n14_3 vss pkg_section
X15   n14_1 n14_2 n14_3 n15_1 n15_2 n15_3 vss pkg_section
X16   n15_1 n15_2 n15_3 n16_1 n16_2 n16_3 vss pkg_section
X17   n16_1 n16_2 n16_3 n17_1 n17_2 n17_3 vss pkg_section
X18   n17_1 n17_2 n17_3 n18_1 n18_2 n18_3 vss pkg_section
X19   n18_1 n18_2 n18_3 n19_1 n19_2 n19_3 vss pkg_section
X20   n19_1 n19_2 n19_3 n20_1 n20_2 n20_3 vss pkg_section
X21   n20_1 n20_2 n20_3 n21_1 n21_2 n21_3 vss pkg_section
X22   n21_1 n21_2 n21_3 n22_1 n22_2 n22_3 vss pkg_section
X23   n22_1 n22_2 n22_3 n23_1 n23_2 n23_3 vss pkg_section
X24   n23_1 n23_2 n23_3 b1    b2    b3    vss pkg_section
.ends package_trace
