* ------------------------------------------------------------------------------
* kb_trim.spice  5-bit binary-weighted trim current sink
* ------------------------------------------------------------------------------

.subckt kb_trim VDD VSS VBP VBPC T4 T3 T2 T1 T0 IREF

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* pmos copies of I0
XP1   copy_drain   VBP          VDD          VDD sky130_fd_pr__pfet_01v8 w=32  l=16   nf=8  ad=9.28   as=9.28   pd=68.64  ps=68.64  $ the reference diode's twin, I0 for 28 units
XP2   array_gate   VBPC         copy_drain   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.5  nf=6  ad=3.48   as=3.48   pd=27.48  ps=27.48  $ as the reference cascode
XP3   bias_drain   VBP          VDD          VDD sky130_fd_pr__pfet_01v8 w=4   l=16   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one finger, 0.25 uA
XP4   cascode_gate VBPC         bias_drain   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as the reference cascode

* array diode
XND   diode_drain  array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=196 l=5    nf=28 ad=56.84  as=56.84  pd=408.24 ps=408.24 $ 28 units
XNDC  array_gate   cascode_gate diode_drain  VSS sky130_fd_pr__nfet_01v8 w=196 l=0.5  nf=28 ad=56.84  as=56.84  pd=408.24 ps=408.24 $ 28 cascode units, diode drain as the array drains

* array cascode gate
XNB   cascode_gate cascode_gate VSS          VSS sky130_fd_pr__nfet_01v8 w=2   l=8    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ array drains 0.15 to 0.21 V over corners

* ------------------------------------------------------------------------------
* array
* ------------------------------------------------------------------------------

* Every weight is one device of 2^i unit fingers (w=7 l=5 each). The fingers are
* 7 um wide because ngspice picks the model bin from the total width: narrower
* fingers put bits 0 to 3 in bins that misplace their current by up to 60%.
* The unit therefore runs in moderate inversion (gm/I about 24 /V), and its
* 35 um2 of gate holds the 15 to 16 carry step to about 0.08 LSB sigma.

* fixed leg, 56 units
XNF   fixed_drain  array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=392 l=5    nf=56 ad=113.7  as=113.7  pd=816.5  ps=816.5  $ 56 units
XCF   IREF         cascode_gate fixed_drain  VSS sky130_fd_pr__nfet_01v8 w=392 l=0.5  nf=56 ad=113.7  as=113.7  pd=816.5  ps=816.5  $ 56 cascode units

* bit 4, 16 units
XN4   bit4_drain   array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=112 l=5    nf=16 ad=32.48  as=32.48  pd=233.3  ps=233.3  $ 16 units
XS4   bit4_source  T4           bit4_drain   VSS sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=16 ad=4.64   as=4.64   pd=41.28  ps=41.28  $ switch, 16 fingers
XC4   IREF         cascode_gate bit4_source  VSS sky130_fd_pr__nfet_01v8 w=112 l=0.5  nf=16 ad=32.48  as=32.48  pd=233.3  ps=233.3  $ 16 cascode units

* bit 3, 8 units
XN3   bit3_drain   array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=56  l=5    nf=8  ad=16.24  as=16.24  pd=116.6  ps=116.6  $ 8 units
XS3   bit3_source  T3           bit3_drain   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=8  ad=2.32   as=2.32   pd=20.64  ps=20.64  $ switch, 8 fingers
XC3   IREF         cascode_gate bit3_source  VSS sky130_fd_pr__nfet_01v8 w=56  l=0.5  nf=8  ad=16.24  as=16.24  pd=116.6  ps=116.6  $ 8 cascode units

* bit 2, 4 units
XN2   bit2_drain   array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=28  l=5    nf=4  ad=8.12   as=8.12   pd=58.32  ps=58.32  $ 4 units
XS2   bit2_source  T2           bit2_drain   VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  nf=4  ad=1.16   as=1.16   pd=10.32  ps=10.32  $ switch, 4 fingers
XC2   IREF         cascode_gate bit2_source  VSS sky130_fd_pr__nfet_01v8 w=28  l=0.5  nf=4  ad=8.12   as=8.12   pd=58.32  ps=58.32  $ 4 cascode units

* bit 1, 2 units
XN1   bit1_drain   array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=14  l=5    nf=2  ad=4.06   as=4.06   pd=29.16  ps=29.16  $ 2 units
XS1   bit1_source  T1           bit1_drain   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5  nf=2  ad=0.58   as=0.58   pd=5.16   ps=5.16   $ switch, 2 fingers
XC1   IREF         cascode_gate bit1_source  VSS sky130_fd_pr__nfet_01v8 w=14  l=0.5  nf=2  ad=4.06   as=4.06   pd=29.16  ps=29.16  $ 2 cascode units

* bit 0, 1 unit
XN0   bit0_drain   array_gate   VSS          VSS sky130_fd_pr__nfet_01v8 w=7   l=5    nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 unit
XS0   bit0_source  T0           bit0_drain   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch, 1 finger
XC0   IREF         cascode_gate bit0_source  VSS sky130_fd_pr__nfet_01v8 w=7   l=0.5  nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 cascode unit

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_gate     array_gate   VSS  20f $ wire estimate, spans the array
Cw_cascode  cascode_gate VSS  20f $ wire estimate, spans the array
Cw_iref     IREF         VSS  20f $ wire estimate, spans the array

.ends kb_trim
