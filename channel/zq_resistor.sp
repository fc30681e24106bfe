* ------------------------------------------------------------------------------
* zq_resistor.sp   external 240 ohm ZQ resistor to VDDQ
* ------------------------------------------------------------------------------
* Nominal at every corner, never scaled by rfac.

.subckt zq_resistor zq vddq
Rzq   zq   vddq {bench_zq_r}
.ends zq_resistor
