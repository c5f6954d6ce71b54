* ------------------------------------------------------------------------------
* kb_ref.spice  constant-gm beta-multiplier reference with start-up
* ------------------------------------------------------------------------------

.subckt kb_ref VDD VSS VBN VBNC VBP VBPC

* ------------------------------------------------------------------------------
* core
* ------------------------------------------------------------------------------

* nmos pair 1:8
XN1   unit_drain VBN   VSS        VSS sky130_fd_pr__nfet_01v8 w=20   l=2   nf=4  ad=5.8    as=5.8    pd=42.32 ps=42.32 $ unit, the diode that the OTA tail copies
XN2   wide_drain VBN   degen      VSS sky130_fd_pr__nfet_01v8 w=160  l=2   nf=32 ad=46.4   as=46.4   pd=338.6 ps=338.6 $ 8 x the unit fingers
XR0   degen      VSS   VSS            sky130_fd_pr__res_high_po_0p35 l=34.5                                        $ 35 kohm, 2.0 uA at tt

* The unit runs in moderate inversion at 2.0 uA, so the drop on XR0 is 71 mV
* rather than UT ln 8 = 54 mV. XR0 is sized from simulation for that reason.

* nmos cascodes
* XN1 takes its gate from above XN3, so its drain sits near 0.2 V like the
* cascoded tail copies in the OTA.
XN3   VBN        VBNC  unit_drain VSS sky130_fd_pr__nfet_01v8 w=20   l=1   nf=4  ad=5.8    as=5.8    pd=42.32 ps=42.32 $ weak inversion, low VGS
XN4   VBP        VBNC  wide_drain VSS sky130_fd_pr__nfet_01v8 w=20   l=1   nf=4  ad=5.8    as=5.8    pd=42.32 ps=42.32 $ as XN3

* pmos mirror
XP1   pdrain_a   VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=12   l=2   nf=6  ad=3.48   as=3.48   pd=27.48 ps=27.48 $ moderate inversion, six fingers so copies ratio by finger
XP2   pdrain_b   VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=12   l=2   nf=6  ad=3.48   as=3.48   pd=27.48 ps=27.48 $ as XP1

* pmos cascodes
XP3   VBN        VBPC  pdrain_a   VDD sky130_fd_pr__pfet_01v8 w=12   l=0.5 nf=6  ad=3.48   as=3.48   pd=27.48 ps=27.48 $ weak inversion, low VSG
XP4   VBP        VBPC  pdrain_b   VDD sky130_fd_pr__pfet_01v8 w=12   l=0.5 nf=6  ad=3.48   as=3.48   pd=27.48 ps=27.48 $ as XP3

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------

* Both branches run from VDD alone, so the cascodes conduct before the core
* does and no zero-current state can hold in them.

* nmos cascode gate
XRN   VDD        VBNC  VSS            sky130_fd_pr__res_high_po_0p35 l=2500                                        $ 2.5 Mohm, 0.4 uA
XNB   VBNC       VBNC  VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5  l=8   nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ VBN + 0.24 V

* pmos cascode gate
XPB   VBPC       VBPC  VDD        VDD sky130_fd_pr__pfet_01v8 w=1    l=6   nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror drains 0.23 V below VDD
XRP   VBPC       VSS   VSS            sky130_fd_pr__res_high_po_0p35 l=1500                                        $ 1.5 Mohm, 0.4 uA

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------

* The sense node watches a PMOS copy of the core current, never VBN, because
* VBN can sit high with the cascodes off while nothing flows.

* core current sense
XPS   sense      VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=2    l=2   nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ one finger, I0 / 6
XNS   sense      VBNC  VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5  l=20  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 0.17 uA pull-down, half the sense copy

* injector
XPI   VBN        sense VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4   nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 2.8 uA into the core while sense is low

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_vbn    VBN    VSS  5f $ wire estimate
Cw_vbnc   VBNC   VSS  5f $ wire estimate
Cw_vbp    VBP    VDD  5f $ wire estimate
Cw_vbpc   VBPC   VDD  5f $ wire estimate
Cw_sense  sense  VSS  2f $ wire estimate

.ends kb_ref
