* ------------------------------------------------------------------------------
* kb_adapt.spice  cross-coupled adaptive bias cell for the follower
* ------------------------------------------------------------------------------
.subckt kb_adapt VDDL VSSL VSS V1 V2 MODE TAIL BOOSTP

* ------------------------------------------------------------------------------
* Followers and sensing devices
* ------------------------------------------------------------------------------
* Each sensing device sits on a follower of the opposite input, so its Vgs is
* the follower's Vgs plus the error and the chain holds one lvt Vgs below the
* input. XM5C and XM6C feed the sink copy, XM5 and XM6 the boost outputs.
XRA   VDDL   V1     REFA   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ 8 sensing units, same L
XM6   SENSEP V2     REFA   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ sensing unit, boost when V2 > V1
XM6C  COMPP  V2     REFA   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twin of XM6
XRB   VDDL   V2     REFB   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ twin of XRA
XM5   SENSEP V1     REFB   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ sensing unit, boost when V1 > V2
XM5C  COMPP  V1     REFB   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twin of XM5

* follower kick
* REFA is coupled to V1, so a falling input drags it down at once rather than
* at the sink current. REFB sits on a capacitor to VDDL, which holds it while
* the rising step's sensing current surges ahead of the sink copy. Coupling
* REFB to the line instead pushed the line back during the falling step.
* XCKA is a PMOS in its own well on REFA, accumulated because V1 stays one
* Vgs above REFA. An NMOS gate there sat near threshold and kicked weakly.
* XCKB grows with XCKA. With the larger kick on REFA and a 100 fF hold on REFB,
* a low-power rising step started late and overshot by 3 to 4%.
XCKA  REFA   V1     REFA   REFA sky130_fd_pr__pfet_01v8     w=8   l=4    nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ 32 um2, about 270 fF, starts the fall on the wired core
XCKB  VDDL   REFB   VDDL   VDDL sky130_fd_pr__pfet_01v8     w=6   l=3    nf=2 ad=1.74  as=1.74  pd=13.16 ps=13.16 $ 18 um2, inverted at 0.8 V in, keeps the rise onset in step

* ------------------------------------------------------------------------------
* Follower sinks
* ------------------------------------------------------------------------------
* A fixed sink would cap the sensing current near the follower bias. Each
* follower also sinks twice the sensed current, so the sensing devices can
* draw any current and the onset regenerates. A copy below one to one would
* cap the boost, and above about 2.5 the rest state runs away.
XSIA  REFA   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=2    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a bias unit, 80 nA
XSIB  REFB   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=2    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twin of XSIA
XSCA  REFA   NCOMP  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.5  nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ 2 x XMNC, Vdsat under 0.25 V at peak
XSCB  REFB   NCOMP  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.5  nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ twin of XSCA

* ------------------------------------------------------------------------------
* Sink copy
* ------------------------------------------------------------------------------
* The copy has its own diode, because through the output diode it lagged by
* tens of ns and the onset lagged with it. The sensing diodes are short, wide
* regular PMOS, because at 1.62 V, ss and 0 C a long one sits below the
* followers' sources at 1.2 V in.
XMPC  COMPP  COMPP  VDDL   VDDL sky130_fd_pr__pfet_01v8     w=8   l=0.25 nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ sensing unit, W/L 32 for headroom
XM8C  NCOMP  COMPP  VDDL   VDDL sky130_fd_pr__pfet_01v8     w=16  l=0.25 nf=4 ad=4.64  as=4.64  pd=36.6 ps=36.6 $ 2 x, counts XM5 and XM6 too
XMNC  NCOMP  NCOMP  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ sink diode

* ------------------------------------------------------------------------------
* Sampling diode and mode leg
* ------------------------------------------------------------------------------
XM7   SENSEP SENSEP VDDL   VDDL sky130_fd_pr__pfet_01v8     w=8   l=0.25 nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ same unit as XMPC
XM7L  SENSEP SENSEP LOWPOWER VDDL sky130_fd_pr__pfet_01v8   w=24  l=0.25 nf=6 ad=6.96  as=6.96  pd=54.9 ps=54.9 $ three units, outputs drop to 1/4
XMSW  LOWPOWER MODE VDDL   VDDL sky130_fd_pr__pfet_01v8     w=64  l=0.25 nf=16 ad=18.56 as=18.56 pd=146.6 ps=146.6 $ on when MODE low, wide for XM7L's share
XM8   NOUT   SENSEP VDDL   VDDL sky130_fd_pr__pfet_01v8     w=8   l=0.25 nf=2 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ copy of XM7

* ------------------------------------------------------------------------------
* Boost outputs
* ------------------------------------------------------------------------------
* The OTA legs hang on their own diode behind an NMOS copy. Short legs on the
* sensing diode itself varied with the folding node voltage and overshot.
XM9   NOUT   NOUT   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ diode, returns on VSS
XM10  TAIL   NOUT   VSSL   VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5  nf=4 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ 4 x, Vdsat 0.26 V at 150 uA
XMB   BOOSTP NOUT   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of XM9 into the leg diode
XMBD  BOOSTP BOOSTP VDDL   VDDL sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ leg unit, OTA legs are 5 units

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XR1   VDDL   RES1   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR2   RES1   RES2   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR3   RES2   RES3   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR4   RES3   NBIAS  VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XMD   NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1   l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one bias unit, 0.16 uA

.ends kb_adapt
