* ------------------------------------------------------------------------------
* kb_core.spice  line driver: OTA and adaptive cell
* ------------------------------------------------------------------------------
.subckt kb_core VDDL VSSL VSS INP INN OUT VBN VBNC MODE

* follower OTA
xo VDDL VSSL VSS INP INN OUT VBN VBNC boostp tail kb_ota

* adaptive boost, sensing INP against the line
xa VDDL VSSL VSS INP INN MODE tail boostp kb_adapt

* wire loads between the two
Cw_tail   tail   VSS   4f     $ tail strap to the boost sink, about 40 um of met1
Cw_boostp boostp VDDL  6f     $ boost gate line to both folding legs, about 60 um

.ends kb_core
