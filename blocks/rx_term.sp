* ------------------------------------------------------------------------------
* rx_term.sp   switched 60 ohm termination to VDDQ
* ------------------------------------------------------------------------------
* The resistor carries most of the 60 ohm so that the total tracks the IP's
* resistor spread. The block has no vss pin, so the wire load of the inner node
* goes to vddq, which serves equally as an AC ground.

.subckt rx_term pad en_n vddq

* ------------------------------------------------------------------------------
* Switch and resistor
* ------------------------------------------------------------------------------
Nsw     mid    en_n   vddq   vddq pmos_lvt  l=20n nfin=960 asej={960*fin_a} adej={960*fin_a} psej={960*fin_p} pdej={960*fin_p}  $ about 8 ohm at full drive
Rterm   mid    pad    {52*rfac}                                                                                                    $ 52 ohm of the 60

Cw1     mid    vddq   {cw_local}

.ends rx_term
