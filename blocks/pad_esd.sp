* ------------------------------------------------------------------------------
* pad_esd.sp   pad and ESD capacitance of the DQ pin
* ------------------------------------------------------------------------------

.subckt pad_esd pad vss
Cpad    pad    vss    {250f*cfac}    $ pad, bump and ESD diodes
.ends pad_esd
