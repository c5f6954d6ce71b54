* offset.sp  follower offset at 1.0 V in, fast mode
.include cells/kb_top.spice
.include benches/fixture.spice

.param fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 1.0
Vsense vline sense 0

.control
set num_threads=1
save v(vsrc) v(vline)
tran 10n 10u
let error = v(vline) - v(vsrc)
meas tran vos_v avg error from=8u to=10u
let vos_mv = vos_v * 1e3
echo "vos_mv = $&vos_mv"
show all : vds vdsat id > show_rest.txt
.endc
.end
