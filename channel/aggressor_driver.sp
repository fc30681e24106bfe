* ------------------------------------------------------------------------------
* aggressor_driver.sp   neighbour bit driver, 40 ohm Thevenin with pad
* ------------------------------------------------------------------------------
* The bench drives data with the PRBS of the aggressor's own named seed.

.subckt aggressor_driver data pad vss
Rdrv  data pad  {bench_drv_r}
Cpad  pad  vss  {bench_pad_c}
.ends aggressor_driver
