ZQ comparator
=============

1 Output latch loading the StrongARM
------------------------------------

In the first cut the StrongARM outputs drove a NAND set-reset latch directly.
The gate load of each NAND input depends on whether the device below it in the
stack is on, so the output that had lost the last decision carried less load
and won the next one. With 3 mV either way at the inputs (tt and ss, scratch
transient) q stayed low in every cycle. Both outputs now drive one-fin
inverters, and the inverters set and reset a NOR latch. The same run then gave
q high for +3 mV and low for -3 mV with swap low, and the inverse with swap
high, at tt and ss.
