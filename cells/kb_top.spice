* ------------------------------------------------------------------------------
* kb_top.spice  korebias macro top level
* ------------------------------------------------------------------------------
.subckt kb_top VDD VDDL VSS VSSL T4 T3 T2 T1 T0 MODE VIN SENSE VLINE IOUT1 IOUT2

* reference
xr VDD VSS vbn vbnc vbp vbpc kb_ref

* trim array and output mirrors
xtr VDD VSS vbp vbpc T4 T3 T2 T1 T0 iref kb_trim
xm  VDD VSS iref IOUT1 IOUT2 kb_mirror

* line driver
xc VDDL VSSL VSS VIN SENSE VLINE vbn vbnc MODE kb_core

* wire loads across the macro
Cw_vbn  vbn  VSS  20f         $ tail bias run from the reference to the core, about 200 um
Cw_vbnc vbnc VSS  20f         $ cascode bias alongside it
Cw_iref iref VSS  8f          $ trim array to the mirror master

.ends kb_top
