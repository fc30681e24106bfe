* ------------------------------------------------------------------------------
* tx_slice.sp   transmit path of one bit, word to pad
* ------------------------------------------------------------------------------
* The transmit mixer's mismatch comes from deck-level parameters mt_*, drawn by
* the bench like the receive side's mm_*.

.subckt tx_slice pad i ib q qb quad1 quad0
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ d7 d6 d5 d4 d3 d2 d1 d0 sync leg5 leg4 leg3 leg2 leg1 leg0 oe ck_div vdd vddq vss

* ------------------------------------------------------------------------------
* Transmit mixer
* ------------------------------------------------------------------------------
Xmix    i ib q qb quad1 quad0
+ t1  t2  t3  t4  t5  t6  t7  coarse0  coarse1  fine0  fine1  w5
+ t1n t2n t3n t4n t5n t6n t7n coarse0n coarse1n fine0n fine1n w5n
+ ck ckb vdd vss mixer
+ dvt_a={mt_mix_a} dvt_b={mt_mix_b} dvt_conv_p={mt_mix_conv_p} dvt_conv_n={mt_mix_conv_n}
+ dvt_load_p={mt_mix_load_p} dvt_load_n={mt_mix_load_n} dvt_ota={mt_mix_ota} dvt_mirror={mt_mix_mirror}

* ------------------------------------------------------------------------------
* Serializer and driver
* ------------------------------------------------------------------------------
Xser    d7 d6 d5 d4 d3 d2 d1 d0 ck ckb sync ck_div out vdd vss  tx_ser
Xdrv    out leg5 leg4 leg3 leg2 leg1 leg0 oe pad vddq vss       tx_driver

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ck   ck     vss  {cw_clock}
Cw_ckb  ckb    vss  {cw_clock}
Cw_out  out    vss  {cw_local}

.ends tx_slice
