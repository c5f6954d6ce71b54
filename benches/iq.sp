* iq.sp  quiescent supply and tail current at rest
.include cells/kb_top.spice
.include benches/fixture.spice

.param vin=1.0 fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 {vin}
Vsense vline sense 0

.control
set num_threads=1
save i(vdd) i(vddl) i(vssl) i(vm1) v(vline)
tran 10n 20u
let supply = -i(vdd) - i(vddl)
meas tran iq_a    avg supply  from=15u to=20u
meas tran itail_a avg i(vssl) from=15u to=20u
meas tran iout1_a avg i(vm1)  from=15u to=20u
let iq_ua    = iq_a * 1e6
let itail_ua = itail_a * 1e6
let iout1_ua = iout1_a * 1e6
echo "iq_ua = $&iq_ua"
echo "itail_ua = $&itail_ua"
echo "iout1_ua = $&iout1_ua"

* tail against its share of the same run's output current, 4 of 5 uA at code 16
let rest_tail_ratio = itail_ua / (0.8 * iout1_ua)
echo "rest_tail_ratio = $&rest_tail_ratio"
show all : vds vdsat id > show_rest.txt
.endc
.end
