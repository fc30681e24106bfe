* ------------------------------------------------------------------------------
* rx_slice.sp   receive path of one bit, pad to 1:8 word
* ------------------------------------------------------------------------------
* Mismatch of each matched pair comes from deck-level parameters mm_*, which the
* bench draws from a named seed; a deck that leaves them out gets no mismatch.

.subckt rx_slice pad i ib q qb quad1 quad0
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ eh7 eh6 eh5 eh4 eh3 eh2 eh1 eh0 el7 el6 el5 el4 el3 el2 el1 el0
+ oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0 ol7 ol6 ol5 ol4 ol3 ol2 ol1 ol0
+ cal dfe_en pd_lo sel_force sel term_en_n vref_en vr5 vr4 vr3 vr2 vr1 vr0 sync
+ q7 q6 q5 q4 q3 q2 q1 q0 ck_div vdd vddq vddq_ref vss

* ------------------------------------------------------------------------------
* Pad, termination and reference
* ------------------------------------------------------------------------------
Xpad    pad   vss                                               pad_esd
Xterm   pad   term_en_n vddq                                    rx_term
Xvref   vref  vr5 vr4 vr3 vr2 vr1 vr0 vref_en vddq_ref vss      vref_div

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
Xpre    pad   vref cal sp sn vss vdd vss                        preamp
+ dvt_in={mm_pre_in} dvt_out={mm_pre_out} dvt_tail={mm_pre_tail}

* ------------------------------------------------------------------------------
* Threshold DACs
* ------------------------------------------------------------------------------
Xdac_eh eh7 eh6 eh5 eh4 eh3 eh2 eh1 eh0 tp_eh tn_eh vdd vss     thresh_dac
Xdac_el el7 el6 el5 el4 el3 el2 el1 el0 tp_el tn_el vdd vss     thresh_dac
Xdac_oh oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0 tp_oh tn_oh vdd vss     thresh_dac
Xdac_ol ol7 ol6 ol5 ol4 ol3 ol2 ol1 ol0 tp_ol tn_ol vdd vss     thresh_dac

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------
Xsl_eh  sp sn tp_eh tn_eh ck  even_hi ebh vss   vdd vss         slicer
+ dvt_in={mm_eh_in} dvt_th={mm_eh_th} dvt_latch={mm_eh_latch} dvt_latchp={mm_eh_latchp}
Xsl_el  sp sn tp_el tn_el ck  even_lo ebl pd_lo vdd vss         slicer
+ dvt_in={mm_el_in} dvt_th={mm_el_th} dvt_latch={mm_el_latch} dvt_latchp={mm_el_latchp}
Xsl_oh  sp sn tp_oh tn_oh ckb odd_hi  obh vss   vdd vss         slicer
+ dvt_in={mm_oh_in} dvt_th={mm_oh_th} dvt_latch={mm_oh_latch} dvt_latchp={mm_oh_latchp}
Xsl_ol  sp sn tp_ol tn_ol ckb odd_lo  obl pd_lo vdd vss         slicer
+ dvt_in={mm_ol_in} dvt_th={mm_ol_th} dvt_latch={mm_ol_latch} dvt_latchp={mm_ol_latchp}

* ------------------------------------------------------------------------------
* DFE selection and deserializer
* ------------------------------------------------------------------------------
Xdfe    even_hi even_lo odd_hi odd_lo ck ckb dfe_en sel_force sel d_even d_odd vdd vss  dfe_mux
Xdes    d_even d_odd ck ckb sync q7 q6 q5 q4 q3 q2 q1 q0 ck_div vdd vss                deser

* ------------------------------------------------------------------------------
* Receive mixer
* ------------------------------------------------------------------------------
Xmix    i ib q qb quad1 quad0
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ ck ckb vdd vss mixer
+ dvt_a={mm_mix_a} dvt_b={mm_mix_b} dvt_conv_p={mm_mix_conv_p} dvt_conv_n={mm_mix_conv_n}
+ dvt_load_p={mm_mix_load_p} dvt_load_n={mm_mix_load_n} dvt_ota={mm_mix_ota} dvt_mirror={mm_mix_mirror}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_sp   sp     vss  {cw_local}
Cw_sn   sn     vss  {cw_local}
Cw_vref vref   vss  {cw_local}
Cw_ck   ck     vss  {cw_clock}
Cw_ckb  ckb    vss  {cw_clock}
Cw_de   d_even vss  {cw_local}
Cw_do   d_odd  vss  {cw_local}

.ends rx_slice
