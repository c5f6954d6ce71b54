* steps.sp  output current at each of the 32 trim codes
.include cells/kb_top.spice
.include benches/fixture.spice

.param fast=1 vin=1.0 b4=0 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 {vin}
Vsense vline sense 0

.control
set num_threads=1
save i(vm1) i(vm2)
let out1 = vector(32)
let out2 = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 10n 4u
  unlet current1
  unlet current2
  meas tran current1 avg i(vm1) from=3u to=4u
  meas tran current2 avg i(vm2) from=3u to=4u
  let out1[code] = current1
  let out2[code] = current2
  echo "code $&code: iout1 $&current1 A, iout2 $&current2 A"
  let code = code + 1
end
show all : vds vdsat id > show_code31.txt

* steps of both outputs as a share of 5.0 uA
let step_max = -1000
let step_min = 1000
let code = 0
while code < 31
  let step1 = (out1[code + 1] - out1[code]) / 5e-6 * 100
  let step2 = (out2[code + 1] - out2[code]) / 5e-6 * 100
  if step1 > step_max
    let step_max = step1
  end
  if step2 > step_max
    let step_max = step2
  end
  if step1 < step_min
    let step_min = step1
  end
  if step2 < step_min
    let step_min = step2
  end
  let code = code + 1
end
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
.endc
.end
