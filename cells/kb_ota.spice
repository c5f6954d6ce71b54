* ------------------------------------------------------------------------------
* kb_ota.spice  folded-cascode line follower with boost legs
* ------------------------------------------------------------------------------

.subckt kb_ota VDDL VSSL VSS INP INN OUT VBN VBNC BOOSTP TAIL

* ---- signal path -------------------------------------------------------------

* input pair
Xinp       fold_p  INP     TAIL    VSS   sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.75 nf=8  ad=11.6  as=11.6  pd=84.64 ps=84.64  $ gm/Id 26 /V at 2 uA, 30 um2
Xinn       fold_n  INN     TAIL    VSS   sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.75 nf=8  ad=11.6  as=11.6  pd=84.64 ps=84.64  $ twin of Xinp

* tail sink
* The tail has no cascode because TAIL falls to about 0.3 V at 0.8 V in (ss, 0 C),
* too little for two devices in saturation.
Xtail      TAIL    VBN     VSSL    VSS   sky130_fd_pr__nfet_01v8      w=261  l=2    nf=33 ad=75.69 as=75.69 pd=541.14 ps=541.14 $ 3.8 uA static, the rest boost brings it to 4 uA

* folding sources
Xsource_p  fold_p  pbias   VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=70   l=4    nf=14 ad=20.3  as=20.3  pd=148.12 ps=148.12 $ 14 units, 3.8 uA, low Vdsat leaves the cascode its margin
Xsource_n  fold_n  pbias   VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=70   l=4    nf=14 ad=20.3  as=20.3  pd=148.12 ps=148.12 $ twin of Xsource_p

* boost legs
Xboost_p   fold_p  BOOSTP  VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=12   l=0.5  nf=6  ad=3.48  as=3.48  pd=27.48 ps=27.48   $ 6 leg units, above the tail boost so neither fold starves
Xboost_n   fold_n  BOOSTP  VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=12   l=0.5  nf=6  ad=3.48  as=3.48  pd=27.48 ps=27.48   $ twin of Xboost_p

* pmos cascodes
Xcascode_p mirror  pcas    fold_p  VDDL  sky130_fd_pr__pfet_01v8      w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16  $ short L, folding pole near 0.5 GHz
Xcascode_n OUT     pcas    fold_n  VDDL  sky130_fd_pr__pfet_01v8      w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16  $ short L, folding pole near 0.5 GHz

* nmos mirror, low-voltage cascode
Xmcas_p    mirror  VBNC    mid_p   VSS   sky130_fd_pr__nfet_01v8      w=20   l=1    nf=4  ad=5.8   as=5.8   pd=42.3  ps=42.3        $ W/L 20, keeps the mirror's margin at 1.62 V, ff and 105 C
Xmcas_n    OUT     VBNC    mid_n   VSS   sky130_fd_pr__nfet_01v8      w=20   l=1    nf=4  ad=5.8   as=5.8   pd=42.3  ps=42.3        $ twin of Xmcas_p
Xmirror_p  mid_p   mirror  VSS     VSS   sky130_fd_pr__nfet_01v8      w=10   l=1    nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16       $ W/L 10, gate small enough to recover from the falling slew
Xmirror_n  mid_n   mirror  VSS     VSS   sky130_fd_pr__nfet_01v8      w=10   l=1    nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16       $ twin of Xmirror_p

* ---- bias --------------------------------------------------------------------

* folding source replica
* The copy is 5.3 um wide rather than one 5 um unit to make up for its low Vds
* under the cascode, so the folding sources reach 3.8 uA.
Xrep_sink  rep_mid VBN     VSS     VSS   sky130_fd_pr__nfet_01v8      w=40   l=2    nf=5  ad=11.6  as=11.6  pd=82.9  ps=82.9   $ 0.5 uA from VBN
Xrep_ncas  pbias   VBNC    rep_mid VSS   sky130_fd_pr__nfet_01v8      w=5.3  l=2    nf=1  ad=1.54  as=1.54  pd=11.18 ps=11.18
Xrep_pcas  pbias   pcas    replica VDDL  sky130_fd_pr__pfet_01v8      w=2    l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ density of Xcascode_p
Xrep_src   replica pbias   VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=10   l=4    nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16  $ two folding source units

* cascode gate
Xcas_sink  pcas    VBN     VSS     VSS   sky130_fd_pr__nfet_01v8      w=16.4 l=2    nf=2  ad=4.756 as=4.756 pd=33.96 ps=33.96  $ 0.22 uA
Xcas_diode pcas    pcas    VDDL    VDDL  sky130_fd_pr__pfet_01v8      w=3    l=15   nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58   $ splits 0.42 V between folding source and cascode at 1.2 V out, 1.62 V

.ends kb_ota
