* settle.sp  0.4 V line steps in fast and low-power mode
.include cells/kb_top.spice
.include benches/fixture.spice

.param fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsense vline sense 0

* rest at 0.8 V, rise at 1 us, fall at 3 us, 1 ns edges
Vsrc vsrc 0 PWL(0 0.8 1u 0.8 1.001u 1.2 3u 1.2 3.001u 0.8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vsrc) v(vin) v(vline) i(vssl) i(vddl) i(vm1)

* fast mode
tran 0.2n 5u 0 0.5n
wrdata settle_fast.dat v(vsrc) v(vin) v(vline) i(vssl) i(vddl) i(vm1)
show all : vds vdsat id > show_fast.txt

* low-power mode
alterparam fast=0
reset
tran 0.2n 5u 0 0.5n
wrdata settle_lp.dat v(vsrc) v(vin) v(vline) i(vssl) i(vddl) i(vm1)
show all : vds vdsat id > show_lp.txt
.endc
.end
