Threshold DAC
=============

1 Step too large, then range too small
--------------------------------------

The first cut loaded each output with 4 kohm to vdd, which put the output common
mode near 0.51 V, and drove a 3-fin side pair in the slicer. At typical, code 64
moved the threshold by 118 mV, 1.85 mV a step against 1.25 mV. A 2-fin side pair
gave 1.19 mV a step at code 64, but code 127 reached only 146.5 mV even with the
load raised to 4.6 kohm. The DAC then swung 0.4 V across a small pair, which
steered fully before full scale.

The side pair was made equal to the input pair, and the loads were split into a
common resistor to vdd and 1.7 kohm to each output. The common resistor (now
1.39 kohm) sets the output common mode to the preamp's, about 0.49 V at typical,
and the full-scale swing is about 0.16 V. With both pairs alike and at the same
common mode, the threshold follows the DAC's own output. Code 64 then gave
78.5 mV and code -128 gave -161 mV at typical (schematic, offset search on the
slicer alone with ideal inputs at 0.489 V, about 4 mV of search resolution).
