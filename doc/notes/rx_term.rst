Receive termination
===================

1 Termination high at the slow corner
-------------------------------------

The first cut put 45 ohm in the resistor and about 15 ohm in a 480-fin switch.
The switch share moved too much with process and temperature, and the DC run
read 61.5 ohm at typical, 77.4 ohm at ss and 50.3 ohm at ff (pad at 0.4 VDDQ).
The switch was doubled to 960 fins and the resistor raised to 52 ohm. The
same run then read 59.7 ohm, 71.5 ohm and 49.9 ohm. The remaining spread is
mostly the IP resistor's own 15%.
