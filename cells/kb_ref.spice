* ------------------------------------------------------------------------------
* kb_ref.spice  constant-gm beta-multiplier reference with start-up
* ------------------------------------------------------------------------------

.subckt kb_ref VDD VSS VBN VBNC VBP VBPC

* ------------------------------------------------------------------------------
* core
* ------------------------------------------------------------------------------

* nmos pair 1:8
XN1   unit_drain VBN   VSS        VSS sky130_fd_pr__nfet_01v8 w=144  l=2   nf=18 ad=41.76  as=41.76  pd=298.44 ps=298.44 $ unit, IC 0.05, 288 um2 for the pair's offset
XN2   wide_drain VBN   degen      VSS sky130_fd_pr__nfet_01v8 w=1152 l=2   nf=144 ad=334.08 as=334.08 pd=2387.5 ps=2387.5 $ 8 x the unit fingers
XR0   degen      VSS   VSS            sky130_fd_pr__res_high_po_2p85 l=292                                        $ 33.5 kohm, 1.97 uA at tt

* XR0 is 2.85 um wide because the kit's ss and ff corners move the poly width
* by 11 nm, which shifts a 0.35 um resistor by 3.3% and this one by 0.4%.
* The drop on XR0 is about 66 mV rather than UT ln 8 = 54 mV, because the
* model's subthreshold slope factor (1.45) exceeds its body factor (1.25).
* XR0 is sized from simulation for that reason.

* nmos cascodes
* XN1 takes its gate from above XN3. Both pair drains sit near 0.22 V, because
* XN2's source is 66 mV up and a weak-inversion drain within 4 UT of its source
* makes I0 follow the supply.
XN3   VBN        VBNC  unit_drain VSS sky130_fd_pr__nfet_01v8 w=40   l=1   nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64  $ weak inversion, pair drains near 0.22 V
XN4   VBP        VBNC  wide_drain VSS sky130_fd_pr__nfet_01v8 w=40   l=1   nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64  $ as XN3

* pmos mirror
XP1   pdrain_a   VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=32   l=16  nf=8  ad=9.28   as=9.28   pd=68.64  ps=68.64  $ long L, low gm/I and 512 um2 for matching
XP2   pdrain_b   VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=32   l=16  nf=8  ad=9.28   as=9.28   pd=68.64  ps=68.64  $ as XP1, the diode that kb_trim copies

* pmos cascodes
XP3   VBN        VBPC  pdrain_a   VDD sky130_fd_pr__pfet_01v8 w=12   l=0.5 nf=6  ad=3.48   as=3.48   pd=27.48  ps=27.48  $ weak inversion, low VSG
XP4   VBP        VBPC  pdrain_b   VDD sky130_fd_pr__pfet_01v8 w=12   l=0.5 nf=6  ad=3.48   as=3.48   pd=27.48  ps=27.48  $ as XP3

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------

* Both branches run from VDD alone, so the cascodes conduct before the core
* does and no zero-current state can hold in them.

* nmos cascode gate
XRN   VDD        VBNC  VSS            sky130_fd_pr__res_high_po_0p35 l=2500                                        $ 2.5 Mohm, 0.4 uA
XNB   VBNC       VBNC  VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5  l=8   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ VBN + 0.3 V

* pmos cascode gate
XPB   VBPC       VBPC  VDD        VDD sky130_fd_pr__pfet_01v8 w=1    l=10  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror drains 0.3 V below VDD
XRP   VBPC       VSS   VSS            sky130_fd_pr__res_high_po_0p35 l=1500                                        $ 1.5 Mohm, 0.4 uA

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------

* The sense node watches a PMOS copy of the core current, never VBN, because
* VBN can sit high with the cascodes off while nothing flows.

* core current sense
XPS   sense      VBP   VDD        VDD sky130_fd_pr__pfet_01v8 w=4    l=16  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one mirror finger, I0 / 8
XNS   sense      VBNC  VSS        VSS sky130_fd_pr__nfet_01v8 w=0.5  l=20  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.17 uA pull-down, below the sense copy

* injector
XPI   VBN        sense VDD        VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strong, VBP slews only with the core current

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_vbn    VBN    VSS  5f $ wire estimate
Cw_vbnc   VBNC   VSS  5f $ wire estimate
Cw_vbp    VBP    VDD  5f $ wire estimate
Cw_vbpc   VBPC   VDD  5f $ wire estimate
Cw_sense  sense  VSS  2f $ wire estimate

.ends kb_ref
