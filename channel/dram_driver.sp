* ------------------------------------------------------------------------------
* dram_driver.sp   DRAM read driver, 40 ohm Thevenin with pad
* ------------------------------------------------------------------------------
* The bench drives data with a PWL between vss and vddq (stimulus.py).

.subckt dram_driver data pad vss
Rdrv  data pad  {bench_drv_r}
Cpad  pad  vss  {bench_pad_c}
.ends dram_driver
