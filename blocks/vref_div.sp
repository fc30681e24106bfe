* ------------------------------------------------------------------------------
* vref_div.sp   0.70 VDDQ reference divider with decoupling
* ------------------------------------------------------------------------------
* The decoupling is split between vddq and vss in the same 0.7 ratio as the
* resistors, so vref follows VDDQ ripple at every frequency and the POD data
* midpoint, which moves with VDDQ, stays centred.

.subckt vref_div vref en vddq vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
Rtop    vddq   vref   {3k*rfac}                                                                                              $ 0.30 of the string
Rbot    vref   foot   {6.72k*rfac}                                                                                           $ 0.70 less the switch
Nen     foot   en     vss    vss  nmos_lvt  l=20n nfin=20 asej={20*fin_a} adej={20*fin_a} psej={20*fin_p} pdej={20*fin_p}  $ about 280 ohm, taken from Rbot

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
Cdq     vref   vddq   {1.4p*cfac}    $ 0.7 of 2 pF
Cds     vref   vss    {0.6p*cfac}    $ 0.3 of 2 pF

Cw1     foot   vss    {cw_local}

.ends vref_div
