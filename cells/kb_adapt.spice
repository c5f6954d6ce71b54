* ------------------------------------------------------------------------------
* kb_adapt.spice  cross-coupled adaptive bias cell for the follower
* ------------------------------------------------------------------------------
.subckt kb_adapt VDDL VSSL VSS V1 V2 MODE TAIL BOOSTP

* ------------------------------------------------------------------------------
* Cross-coupled stacks
* ------------------------------------------------------------------------------
XM1   VDDL   V1     MIDA   VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.3  nf=8 ad=4.64  as=4.64  pd=36.6 ps=36.6 $ wide follower, low Vgs for 0.8 V in
XM2   MIDA   V2     FOOT   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak bottom, 1:32 to top, rectifies
XM3   VDDL   V2     MIDB   VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=0.3  nf=8 ad=4.64  as=4.64  pd=36.6 ps=36.6 $ mirror of M1
XM4   MIDB   V1     FOOT   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of M2

* feet follow the lower input
* The series pair makes FOOT track min(V1, V2), and the shunt pulls FOOT down
* fast when V1 falls, so the falling side's midpoint no longer waits on the
* rest current.
XMQ1  FOOTCTL V1    FOOTQ  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the stack bottoms
XMQ2  FOOTQ  V2     FOOT   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the stack bottoms
XMPF  FOOTCTL PBIAS VDDL   VDDL sky130_fd_pr__pfet_01v8     w=1   l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one unit of PBIAS, 70 nA
* Keep this shunt regular-Vt. With an lvt shunt FOOTCTL could not rise above
* FOOT at 1.2 V in, the pair went triode and the stacks drew 1 to 2 uA.
XMSF  FOOT   FOOTCTL VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=1    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vgs above FOOT at 1.2 V in

* ------------------------------------------------------------------------------
* Sensing and replica references
* ------------------------------------------------------------------------------
* M5 sits on the reference that follows MIDB and M6 on the one that follows
* MIDA, so each sees the midpoint difference and the rest current is a copy
* of the replica current at every input level.
XM5   BOOSTP MIDA   REFB   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.45 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ rest Is about 1/4 of replica
XM6   BOOSTP MIDB   REFA   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.45 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as M5

* side A reference
XMRA  REFCTLA MIDA  REFA   VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.45 nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ replica of M6, same L
XMSA  REFA   REFCTLA VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.18 nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ short shunt, sinks the peak Is
XMPXA REFCTLA PBIAS VDDL   VDDL sky130_fd_pr__pfet_01v8     w=2   l=2    nf=2 ad=0.58  as=0.58  pd=5.16 ps=5.16 $ two units, 140 nA sets slew of REFCTLA

* side B reference
XMRB  REFCTLB MIDB  REFB   VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.45 nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ replica of M5, same L
XMSB  REFB   REFCTLB VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.18 nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ short shunt, sinks the peak Is
XMPXB REFCTLB PBIAS VDDL   VDDL sky130_fd_pr__pfet_01v8     w=2   l=2    nf=2 ad=0.58  as=0.58  pd=5.16 ps=5.16 $ two units, 140 nA

* ------------------------------------------------------------------------------
* Sampling diode and mode leg
* ------------------------------------------------------------------------------
XM7   BOOSTP BOOSTP VDDL   VDDL sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ sampling unit, OTA legs are 5 units
XM7L  BOOSTP BOOSTP LOWPOWER VDDL sky130_fd_pr__pfet_01v8   w=6   l=0.5  nf=3 ad=1.74  as=1.74  pd=13.7 ps=13.7 $ three units, outputs drop to 1/4
* The switch sits on the source side because BOOSTP falls below |VT| at high
* boost, which would starve a drain-side PMOS switch.
XMSW  LOWPOWER MODE VDDL   VDDL sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=2 ad=1.16  as=1.16  pd=9.16 ps=9.16 $ on when MODE low, <25 mV drop

* ------------------------------------------------------------------------------
* Tail boost sink
* ------------------------------------------------------------------------------
XM8   NMIRROR BOOSTP VDDL  VDDL sky130_fd_pr__pfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of M7
XM9   NMIRROR NMIRROR VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ diode, returns on VSS
XM10  TAIL   NMIRROR VSSL  VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5  nf=4 ad=2.32  as=2.32  pd=18.3 ps=18.3 $ 4 x Is, Vdsat 0.26 V at 150 uA

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The 7 Mohm string sets about 0.16 uA. It feeds an NMOS diode and reaches
* the fast nodes only through mirrors, because its own capacitance would
* slow REFCTLA and REFCTLB.
XR1   VDDL   RES1   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR2   RES1   RES2   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR3   RES2   RES3   VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XR4   RES3   NBIAS  VSS         sky130_fd_pr__res_high_po_0p35 l=2000
XMD   NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4   l=2    nf=4 ad=1.16  as=1.16  pd=10.3 ps=10.3 $ four units
XMC   PBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1   l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one unit, 70 nA
XMPD  PBIAS  PBIAS  VDDL   VDDL sky130_fd_pr__pfet_01v8     w=1   l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ PMOS unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_mida    MIDA    VSS 2f  $ wire estimate
Cw_midb    MIDB    VSS 2f  $ wire estimate
Cw_foot    FOOT    VSS 3f  $ wire estimate
Cw_footctl FOOTCTL VSS 2f  $ wire estimate
Cw_refa    REFA    VSS 3f  $ wire estimate
Cw_refb    REFB    VSS 3f  $ wire estimate
Cw_refctla REFCTLA VSS 2f  $ wire estimate
Cw_refctlb REFCTLB VSS 2f  $ wire estimate
Cw_boostp  BOOSTP  VSS 10f $ wire estimate, runs to the OTA legs
Cw_nmirror NMIRROR VSS 3f  $ wire estimate

.ends kb_adapt
