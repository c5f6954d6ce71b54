* ------------------------------------------------------------------------------
* kb_core.spice  line driver: OTA and adaptive cell
* ------------------------------------------------------------------------------
.subckt kb_core VDDL VSSL VSS INP INN OUT VBN VBNC MODE

* follower OTA
xo VDDL VSSL VSS INP INN OUT VBN VBNC boostp tail kb_ota

* adaptive boost, sensing INP against the line
xa VDDL VSSL VSS INP INN MODE tail boostp kb_adapt

.ends kb_core
