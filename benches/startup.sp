* startup.sp  supply ramp and zero-state start of the reference
.include cells/kb_top.spice
.include benches/fixture.spice

.param tramp=1u held=1 fast=1 vin=1.0 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 PWL(0 {vdd*held} {tramp} {vdd})
Vddl vddl 0 PWL(0 {vdd*held} {tramp} {vdd})
Vsrc vsrc 0 {vin}
Vsense vline sense 0

* record length, read back by the control block
Vstop stop 0 {tramp + 60u}

* Gear integration, because the trapezoidal rule rings by about 1% on the outputs
.options method=gear

* zero state: core and cascode gates at their off levels
.ic v(xt.vbn)=0 v(xt.vbnc)=0 v(xt.vbp)={vdd*held} v(xt.vbpc)={vdd*held}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* reference run from the operating point at full supply; op ignores .ic
op
let reference1 = i(vm1)
let reference2 = i(vm2)
let stop_value = v(stop)
set stop_time = "$&stop_value"
echo "iout1 = $&reference1" > startup_reference.txt
echo "iout2 = $&reference2" >> startup_reference.txt
echo "reference run: iout1 $&reference1 A, iout2 $&reference2 A"

* zero state at full supply
save v(vdd) i(vm1) i(vm2)
tran 10n 60u
wrdata startup_zero.dat v(vdd) i(vm1) i(vm2)

* supply ramp from 0 V
alterparam held = 0
reset
tran 10n $stop_time
wrdata startup_ramp.dat v(vdd) i(vm1) i(vm2)
show all : vds vdsat id > show_ramp.txt
.endc
.end
