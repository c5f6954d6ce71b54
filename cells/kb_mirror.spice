* ------------------------------------------------------------------------------
* kb_mirror.spice  cascoded 1:1:1 PMOS output mirror
* ------------------------------------------------------------------------------

.subckt kb_mirror VDD VSS IREF IOUT1 IOUT2

* ------------------------------------------------------------------------------
* mirror
* ------------------------------------------------------------------------------

* master
XP0   master_drain IREF         VDD          VDD sky130_fd_pr__pfet_01v8 w=60  l=10  nf=6  ad=17.4  as=17.4  pd=123.5 ps=123.5 $ 600 um2 for matching, gm/I 10 /V
XC0   IREF         cascode_gate master_drain VDD sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4  ad=11.6  as=11.6  pd=82.32 ps=82.32 $ weak inversion, low VSG

* output 1
XP1   out1_drain   IREF         VDD          VDD sky130_fd_pr__pfet_01v8 w=60  l=10  nf=6  ad=17.4  as=17.4  pd=123.5 ps=123.5 $ as XP0
XC1   IOUT1        cascode_gate out1_drain   VDD sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4  ad=11.6  as=11.6  pd=82.32 ps=82.32 $ as XC0

* output 2
XP2   out2_drain   IREF         VDD          VDD sky130_fd_pr__pfet_01v8 w=60  l=10  nf=6  ad=17.4  as=17.4  pd=123.5 ps=123.5 $ as XP0
XC2   IOUT2        cascode_gate out2_drain   VDD sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4  ad=11.6  as=11.6  pd=82.32 ps=82.32 $ as XC0

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------

XPB   cascode_gate cascode_gate VDD          VDD sky130_fd_pr__pfet_01v8 w=1   l=12  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror drains about 0.3 V below VDD
XRB   cascode_gate VSS          VSS              sky130_fd_pr__res_high_po_0p35 l=1260                                   $ 1.26 Mohm, 0.4 uA

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_iref     IREF         VDD  10f $ wire estimate
Cw_cascode  cascode_gate VDD  10f $ wire estimate

.ends kb_mirror
