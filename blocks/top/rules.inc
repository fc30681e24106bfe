* ------------------------------------------------------------------------------
* rules.inc   diffusion and wire-load rules for every leaf
* ------------------------------------------------------------------------------
* Included by every deck after the corner header, so vdd, vddq, rfac, cfac and
* wire are already defined.

* diffusion per fin: 27 nm fin pitch by 54 nm contacted diffusion
.param fin_a = 1.458e-15
.param fin_p = 0.108u

* estimated wire loads
.param cw_local = {0.15f*wire}
.param cw_clock = {1f*wire}
