* noise.sp  line noise at 100 kHz, 1.0 V in, fast mode
.include cells/kb_top.spice
.include benches/fixture.spice

.param fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 dc 1.0 ac 1
Vsense vline sense 0

* KLU gives wrong .noise results, so the sparse solver is used
.options sparse

.control
set num_threads=1
op
show all : vds vdsat id > show_rest.txt
noise v(vline) Vsrc lin 1 100k 100k
setplot noise1
let vn_100k_nv = onoise_spectrum * 1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
