* disturb.sp  line wake and charge kicks in fast and low-power mode
.include cells/kb_top.spice
.include benches/fixture.spice

.param vin=1.0 fast=1 b4=1 b3=0 b2=0 b1=0 b0=0
.param tevent=1u wake=0 kick=0
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vsrc vsrc 0 {vin}
Vsense vline sense 0

* event marker, read back by the post script
Vevent event 0 PWL(0 0 {tevent} 0 {tevent + 1n} 1)

* wake: a consumer's 1 pF, held at ground, switched onto the line through 100 ohm
* The hold switch opens at 0.4 of the control and the line switch closes at 0.6,
* so the consumer is at 0 V when it meets the line and is never shorted to it.
Vwake  wctl  0    PWL(0 0 {tevent} 0 {tevent + 1n} {wake})
Sline  vline wsw  wctl 0    line_switch
Rwake  wsw   cons 100
Shold  cons  0    0    wctl hold_switch
Ccons  cons  0    1p
.model line_switch sw vt=0.6  vh=0 ron=0.01 roff=1e12
.model hold_switch sw vt=-0.4 vh=0 ron=0.01 roff=1e12

* kick: 0.4 pC as 20 uA for 20 ns with 1 ns edges, drawn from the line for kick=1, pushed in for -1
Ikick vline 0 PWL(0 0 {tevent} 0 {tevent + 1n} {kick * 20u} {tevent + 20n} {kick * 20u} {tevent + 21n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vsrc) v(vin) v(vline) v(event)

foreach mode 1 0
  if $mode = 1
    set name = fast
  else
    set name = lp
  end
  alterparam fast = $mode

  * wake
  alterparam wake = 1
  alterparam kick = 0
  reset
  tran 0.2n 4u 0 0.5n
  wrdata disturb_{$name}_wake.dat v(vsrc) v(vin) v(vline) v(event)
  show all : vds vdsat id > show_{$name}_wake.txt

  * kick down
  alterparam wake = 0
  alterparam kick = 1
  reset
  tran 0.2n 4u 0 0.5n
  wrdata disturb_{$name}_kick_down.dat v(vsrc) v(vin) v(vline) v(event)
  show all : vds vdsat id > show_{$name}_kick_down.txt

  * kick up
  alterparam kick = -1
  reset
  tran 0.2n 4u 0 0.5n
  wrdata disturb_{$name}_kick_up.dat v(vsrc) v(vin) v(vline) v(event)
  show all : vds vdsat id > show_{$name}_kick_up.txt
end
.endc
.end
