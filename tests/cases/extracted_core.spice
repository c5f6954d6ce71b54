* extracted kb_core, cut down: two devices on MODE's side of the cell
.subckt kb_core VDDL VSSL VSS INP INN OUT VBN VBNC MODE
X36 VDDL MODE xa_lowpower VDDL sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X204 xa_sensep xa_sensep xa_lowpower VDDL sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29
+ w=4 l=0.25
.ends kb_core
.subckt kb_other A MODE
X1 A MODE A A sky130_fd_pr__pfet_01v8 w=1 l=1
.ends kb_other
