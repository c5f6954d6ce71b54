* stab.sp  follower loop gain, loop broken between VLINE and SENSE
.include cells/kb_top.spice
.include benches/fixture.spice

.param vin=1.0 fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 {vin}

* DC closes through the inductor, the test signal enters through the capacitor
Lbreak vline sense 1e6
Cbreak sense test  1
Vtest  test  0     dc 0 ac 1

.control
set num_threads=1
let pm_fast = 1000
let pm_lp = 1000
let sense_cap = 0
foreach mode 1 0
  foreach level 0.8 1.0 1.2
    alterparam fast = $mode
    alterparam vin = $level
    reset
    op
    show all : vds vdsat id > show_{$mode}_{$level}.txt
    ac dec 40 1k 1g
    let loop = -v(vline) / v(sense)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    unlet unity_hz
    unlet phase_deg
    meas ac unity_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_deg at=$&unity_hz
    let margin = 180 + phase_deg

    * gate load on the line, from the test current at 100 kHz
    let sense_admittance = -i(vtest) / v(sense)
    let sense_farad = imag(sense_admittance) / (2 * pi * frequency)
    unlet sense_at
    meas ac sense_at find sense_farad at=100k
    if sense_at > sense_cap
      let sense_cap = sense_at
    end
    echo "mode $mode at $level V: unity $&unity_hz Hz, margin $&margin deg"
    if $mode = 1
      if margin < pm_fast
        let pm_fast = margin
      end
    else
      if margin < pm_lp
        let pm_lp = margin
      end
    end
  end
end
echo "pm_fast_deg = $&pm_fast"
echo "pm_lp_deg = $&pm_lp"
let sense_cap_ff = sense_cap * 1e15
echo "sense_cap_ff = $&sense_cap_ff"
.endc
.end
