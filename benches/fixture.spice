* ------------------------------------------------------------------------------
* fixture.spice  kb_top with its pins driven and outputs loaded
* ------------------------------------------------------------------------------
* The deck supplies vdd and vddl, drives vsrc, and ties sense to vline.

xt vdd vddl 0 vssl t4 t3 t2 t1 t0 mode vin sense vline iout1 iout2 kb_top

* VSSL return through an ammeter, vssl from ground
* The default lives here so that every deck including the fixture has it. A
* run's own parameter lines come after the deck and override it.
.param vssl=0
Vssl vssl 0 {vssl}

* static pins through 1 kohm, following the supply
Bt4   t4s   0 v = {b4}   * v(vdd)
Bt3   t3s   0 v = {b3}   * v(vdd)
Bt2   t2s   0 v = {b2}   * v(vdd)
Bt1   t1s   0 v = {b1}   * v(vdd)
Bt0   t0s   0 v = {b0}   * v(vdd)
Bmode modes 0 v = {fast} * v(vdd)
Rt4   t4s   t4   1k
Rt3   t3s   t3   1k
Rt2   t2s   t2   1k
Rt1   t1s   t1   1k
Rt0   t0s   t0   1k
Rmode modes mode 1k

* input source impedance and the line
Rsrc  vsrc  vin  10k
Cline vline 0    2p

* consumers: diode-connected NMOS with 0.2 pF each, current through ammeters
Vm1 iout1 load1 0
Vm2 iout2 load2 0
xl1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl1 load1 0 0.2p
Cl2 load2 0 0.2p
