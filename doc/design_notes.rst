.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met while building korebias
.. ----------------------------------------------------------------------------

=====================
korebias design notes
=====================

Each note gives the failure, its cause and the fix. Figures are from the
schematic at tt (1.80 V, 27 C) in the block's own testbench unless another
corner or a signoff run is named.

1. Reference, trim and output mirror
====================================

1.1 Core current 30% high
-------------------------
With R = 27 kohm the core ran at 2.63 uA. The unit device is in moderate
inversion at 2 uA, so the drop on R is about 71 mV rather than UT ln 8 = 54 mV.
R was sized from simulation to a 34.5 um long res_high_po_0p35 (about
35 kohm), which gives 2.00 uA.

1.2 Binary weights off with narrow fingers
------------------------------------------
ngspice picks the model bin from the total width, not the finger width. With
0.5 um fingers bits 0 to 3 gave 0.97, 0.93, 0.68 and 0.39 of their weight, so
the 15 to 16 step was 10.2% and the 7 to 8 step was -3.3%. Every finger is now
7 um wide, which puts every weight in the widest bin, and every step is
1.39% at tt. At 69 nA per unit and L of at most 20 um (the longest binned
nfet_01v8) an overdrive of 0.15 V is out of reach, so the array runs in
moderate inversion and its matching comes from area (35 um2 per unit, carry
step sigma 0.08 LSB over 30 samples).

1.3 Model checks abort at ss
----------------------------
nfet_01v8 at w=0.42 l=20 and at w=4 l=0.15 nf=4 stop the ss run with a
negative Pclm. The start-up pull-down was widened to 0.5 um and the trim
switches lengthened to 0.5 um.

1.4 Margins lost at the corners
-------------------------------
The output mirror master had no margin because its cascode bias was too high
(bias diode l=2, now l=8). The trim diode cascode went 22 mV into triode at
fast and 105 C because a strong-inversion cascode-gate diode does not fall
with temperature as the array gate does (now w=2 l=8). The reference PMOS
mirror kept only 55 mV at slow (cascode bias diode l=4, now l=6).

1.5 Start-up record rang
------------------------
With trapezoidal integration the output current rang by about 1% at every
time step, half the start-up band. The start-up bench uses Gear integration.

1.6 MOS corner shift was the resistor's
---------------------------------------
At a fixed passive corner the reset-code output moved +3.8% at ss and -3.8%
at ff, but only -0.7% at sf and +0.7% at fs. The core current carried all of
it, while the trim copy, the array and the output mirror held their ratios
within 0.25%. R = V(R) / I0 moved -3.2% at ss and +3.5% at ff. The kit's ss
and ff parameter files shift the poly width by 5.5 nm a side, and the
res_high_po model follows it, so a 0.35 um resistor moves 3.3% with the MOS
corner. The core resistor is now res_high_po_2p85 (about 0.4%), and the unit
was moved into weak inversion. The MOS corners now move the output -0.52% to
+0.50% at nominal passives (corners tt, ss, ff, sf and fs at 27 C and
1.80 V, ``signoff sim`` of a scratch configuration with those corners).

1.7 Core current followed the supply
------------------------------------
After the unit moved into weak inversion, IOUT changed 1.2% from 1.62 to
1.98 V. The wide device's drain sat only 75 to 110 mV above its source, and a
weak-inversion drain within 4 UT of the source changes the current with the
drain voltage. XN3 and XN4 were widened (w=40 l=1), which raises both pair
drains to 0.21 to 0.26 V. The change is now 0.28 to 0.35% at the five CI
corners (trim bench, 27 C).

1.8 Slow start with a large mirror
----------------------------------
The PMOS mirror grew to 512 um2 a device for matching, about 1700 um2 of
long-L gate on VBP, and the start-up took 8.5 to 11.6 us because the core
current alone pulls VBP down. The injector is now w=1 l=0.5, and the start-up
takes 7.38 us at slow (startup bench, 1 ms ramp, the worst of five corners).

1.9 Tail copies sized to a label
--------------------------------
When the OTA's VBN copies were rescaled to the new unit, they were first sized
for the 3.6 uA written beside the tail, and the tail row fell to 3.66 uA at
0.8 V in. The old tail had run at 3.79 uA. The copies now match the measured
currents (3.79, 0.54 and 0.24 uA at tt).

1.10 Drop on R above UT ln 8
----------------------------
The drop on the core resistor is about 66 mV, not 54 mV, even in weak
inversion, because the model's subthreshold slope factor (about 1.44) exceeds
its body factor (about 1.25). R was sized from simulation (33.5 kohm for
1.97 uA at tt). The unit's inversion coefficient is 0.043 to 0.057 from the
specific current that the slope of sqrt(Id) against Vgs gives, and 0.126 from
the ratio of gm/Id at 1.97 uA to its value at 1.97 nA.

1.11 Inversion coefficient read from gm/Id
------------------------------------------
The unit's gm/Id at 1.97 uA is 24.1 /V against 26.8 /V at 1.97 nA, which reads
as an inversion coefficient of 0.125 against the plan's 0.1. Three widths of
the unit were swept alone at its own drain voltage of 0.22 V (tt, hand decks
of one nfet_01v8 with l = 2 and 18 fingers, not kept): 1.3, 1.6 and 2.0 times
its width gave 0.115, 0.108 and 0.100. A true inversion coefficient falls with
1/W and would have halved at twice the width, so most of the gm/Id drop is the
model's slope factor changing over three decades of current and not the
unit's inversion. The specific current from the slope of sqrt(Id) gives 0.043
to 0.057, inside the limit. The unit keeps its width, because twice the area
would only meet the gm/Id reading at the limit and slows the start-up
(note 1.8).

1.12 Output mirror margin at sf with low passives
-------------------------------------------------
At sf, 1.62 V, 0 C with low passives the output mirror's XP2 kept 45.5 mV of
saturation margin at code 31 (``signoff sim`` of the steps bench at that
crossing, schematic), below the 50 mV rule. The crossings had run sf with
typical passives only, where it kept 52.4 mV. The low resistor of the cascode
bias draws more current through the short cascode-gate diode, which sets the
mirror drains only 0.27 V below VDD. The diode was lengthened from 8 to 12 um,
which gives 73.6 mV at sf with low and 85.0 mV with high passives, the least
margin now in the trim array (same bench, schematic). The crossings now run sf
and fs at both passive ends.

2. Line driver OTA
==================

2.1 Folding sources short of headroom
-------------------------------------
The folding sources had only 0.145 V across them at tt. The cascode-gate diode
(w=2 l=4 at 0.5 uA) sat too close to VDDL. A w=1 l=15 diode at 0.22 uA now
holds the folding nodes about 0.25 V below VDDL, with 105 mV of saturation
margin at ss, 1.62 V, 0 C.

2.2 Cascode in the cascode-gate branch
--------------------------------------
The NMOS cascode of the cascode-gate branch kept only 54 mV of margin at ss,
because its drain sits near 0.31 V. The branch is now a single NMOS copy of
VBN.

2.3 Folding sources barely above the tail
-----------------------------------------
The cascoded replica copy of VBN gave 0.471 uA instead of 0.5 uA, because it
runs at about 0.2 V Vds against the reference diode's 0.55 V. The folding
sources were then only 0.1 uA above the tail at 1.2 V in. The copy was widened
to 5.3 um, which gives 4.57 uA per folding source.

2.4 No cascode on the tail sink
-------------------------------
TAIL falls to 0.307 V at 0.8 V in at ss and 0 C, which leaves about 40 mV of
margin for two stacked devices. The tail sink is a single device. Its change
over 0.8 to 1.2 V in (0.19 uA) stays inside the 3.8 to 4.2 uA tail row.

2.5 Mirror flicker noise
------------------------
With a w=10 l=1 NMOS mirror the line noise at 100 kHz was 83 nV/rtHz, mostly
the mirror's 1/f noise. A w=15 l=1.5 mirror gives 70.5 nV/rtHz with its pole
still above ten times the unity-gain frequency. A w=20 l=2 mirror would lower
the offset further but puts the pole at six times the unity-gain frequency.

2.6 Offset from the folding sources
-----------------------------------
With w=22.5 l=2 folding sources the offset sigma was 2.8 mV over 30 samples.
Four times the area (w=45 l=4) brings it to 2.31 mV over 60 samples.

2.7 Looped noise analysis read the first pass
---------------------------------------------
In a .noise loop, ``setplot noise1`` kept reading the first pass's spectrum,
so every input level looked alike. Each pass now starts with ``destroy all``,
and the signoff noise bench runs a single point at 100 kHz.

2.8 Output cascode at a crossing
-------------------------------
The first ``make crossings`` run found the output cascode with 36 mV of margin
at 1.2 V out in the stab bench at ff, low passives, 1.62 V and 105 C (47 mV
with fs at 105 C). The folding source and the cascode share 0.42 V there, and
a wider cascode-gate diode alone would have taken the margin from the source.
The folding sources now have 14 units (w=70 l=4) with a two-unit replica, so
their saturation voltage falls, and the cascode-gate diode is w=3. The least
margin in the stab bench at those two crossings is now 84 and 100 mV
(``signoff sim`` of the crossings configuration, schematic). The nominal slow
fall grew by about 5 ns.

2.9 Starved fold with a mismatched leg
--------------------------------------
On the extracted core, one mismatch sample of five at slow and at cross_cold
overshot the rising step by 8 to 9% in both modes. With each boost leg about
equal to the tail boost, a sample whose leg came out below the tail's boost
starved the folding branch on the pair's side, the NMOS mirror turned off, and
its gate recovered only after the line had passed its target. Each leg now has
six units, about 1.2 times the tail boost, so neither branch ever starves. The
fast overshoot over the mismatch samples fell to 0.23% at most, but the
slowest falling sample at slow went from 224 to 249.7 ns (settle bench,
extracted layout, 5 samples at tt, slow, cross_hot and cross_cold), which
note 5.5 recovers.

3. Adaptive cell
================

3.1 Foot sink latched
---------------------
A foot sink gated from the reference control node latched with the foot at
0 V and the control node at VDDL, a positive loop through the replica's gate
on the foot. That path was removed.

3.2 Too little gain in the paper's form
---------------------------------------
With each midpoint referred to its own foot, the midpoint moves only Vd/n and
the sensing device needs n UT per e-fold, so the boost grew about 5-fold by
0.15 V (n near 1.5 for short lvt devices). Each sensing device now sits on a
replica reference that follows the opposite midpoint.

3.3 Shared replica pair jumped
------------------------------
A series replica pair meant to follow the lower input jumped about 0.17 V
when one gate rose, which cancelled the drive. It was replaced by one
follower-fed replica per side.

3.4 Falling step waited on the foot
-----------------------------------
A fixed 60 nA foot sink took about 30 ns to pull the foot down on a falling
step, the same failure as stacks with their feet on VSS. The foot is now
driven by a flipped voltage follower from a series pair on V1 and V2. The fall
is still the slower edge: the boost reaches 4 uA about 20 ns after the step
and peaks near 15 uA (``make boost``, tt), against about 65 uA static.

3.5 Foot shunt out of headroom
------------------------------
An lvt foot shunt could not let the foot rise above its own Vgs at 1.2 V in,
and the stacks drew 1 to 2.3 uA. The shunt is a regular-VT device.

3.6 Little headroom at 0.8 V in
-------------------------------
At 0.8 V in the chain V1 - Vgs(top) - Vgs(replica) leaves the replica
references at 0 V, and their shunts work in triode (-28 mV margin at tt,
-335 mV at slow in the stab bench of the signoff run). A smaller
or wider replica fixed the DC point but slowed the boost onset, so it was not
kept. The settle rows still hold at every corner, and the margin is listed
as open.

3.7 Mirror ratios in the kit's models
-------------------------------------
The kit's models bin by total width, so a 4:1 finger ratio gives 4.4 to 5.4.
The tail sink runs at about 4.6 to 5.1 times the sampling current and each
OTA boost leg at 4.2 to 4.8 times, rather than 4 and 5.

3.8 Boost flattens near the bottom of the line range
----------------------------------------------------
With V1 at 1.0 V the boost stops near 9.6 uA once the line falls below about
0.85 V (``make boost``, tt). The full steps of the line range are not
affected, because the rising step has V1 at 1.2 V.

3.9 Model check aborts at fast
------------------------------
The replica shunts MSA and MSB were first drawn at l=0.15. At ff and 105 C
the kit's lvt model bin for that size fails its parameter check (Pclm
negative), and ngspice aborted the low-power sweep of ``make boost``. The
shunts are now l=0.18, which passes the check and moves the tt boost table
by under 2%.

3.10 Boost spread over corners
------------------------------
At slow (ss, 1.62 V, 0 C) the cell rests at 0.02 uA with V1 at 0.8 V and gives
only 0.51 uA at Vd = -0.15 V and 29 uA at -0.4 V, against 4.2 and 65 uA at tt
(``make boost CORNER=slow``). The replica chain has no headroom there (note
3.6). The falling step at slow still settles in 238 ns, 12 ns inside its
limit, so this is the first item for the corner work.

3.11 Two Vgs below the input
----------------------------
The first cut's sensing chain held a stack top and a replica below each
midpoint, two lvt Vgs below the input. At 0.8 V in, ss, 1.62 V and 0 C its
replica shunts sat 335 mV in triode and the boost at 0.15 V was 8 times
smaller than at tt. The cell was rebuilt around followers. Each sensing
device (XM5, XM6) sits on an lvt follower of the opposite input (XRB, XRA), so
its Vgs is the follower's Vgs plus the error, and the chain holds one lvt Vgs
below the input. The boost at 0.15 V is now 16.9 uA at slow against 23.5 uA
at tt (``make boost``).

3.12 Sensing current capped by the follower sink
------------------------------------------------
With a fixed sink under each follower, the sensing current could not exceed
the sink's bias. Each follower now also sinks twice the sensed current through
a copy (XSCA, XSCB), so the onset regenerates. The copy must stay between one
and about 2.5: a copy near one made the onset slow (fall 166 to 178 ns at tt,
settle bench), and above 2.5 the rest state runs away.

3.13 Onset lagged behind the output diode
-----------------------------------------
The sink copy first came from the heavily loaded output diode and lagged by
tens of ns. It now has its own small diode (XMPC).

3.14 Line pushed back on the falling step
-----------------------------------------
A kick capacitor that coupled REFB to the line pushed the line back during the
falling step. REFB now sits on a capacitor to VDDL (XCKB), and REFA is coupled
to V1 (XCKA), so a falling input drags REFA down at once. NMOS gate
capacitors sat near threshold and kicked weakly (slow fall up to 222 ns over
mismatch, 3.7% overshoot at cross_hot), so both are PMOS gates held in
accumulation or inversion. A kit MIM capacitor was tried first and dropped,
because the specification's devices are the three MOS types and res_high_po.

3.15 Boost sweep disagreed with sign-off
----------------------------------------
``make boost`` ran without the ngspice start-up options that signoff uses
(ngbehavior=hsa and the skipped model checks), which change the handling of nf
and the model binning. With those lines and without them, the same sizes
settled in 149 and 178 ns or in 181 and 154 ns (rise and fall at tt). The tool
now writes the same start-up lines.

3.16 Rest current raised by DIBL
--------------------------------
Short PMOS diodes and their copies differ in DIBL, which raised the rest copy
ratio 1.5 to 3-fold and brought the rest state near runaway. With L=0.15 the
tail rested at 6 to 14 uA. The sampling diodes and copies are w=8 l=0.25. At
the fast corner (1.98 V) the rest boost is still 1.3 to 1.9 uA, so the tail
rests at 6.4 to 7.3 uA there. No row holds the tail away from tt.

3.17 lvt PMOS outside the device set
------------------------------------
An lvt sampling PMOS gave the most headroom above the followers' sources, but
pfet_01v8_lvt is not one of the specification's devices. The sampling diodes
are short, wide regular PMOS (W/L 32), which keep the followers in saturation
at 1.2 V in, 1.62 V, ss and 0 C.

3.18 Overshoot from the mirror gate
-----------------------------------
After the first rebuild the falling step overshot 12 to 19% at cross_hot. The
OTA's NMOS mirror gate rose to 1.09 V during the falling slew and recovered
slowly, so the boost's end was followed by a late push. Driving the OTA legs
straight from the sensing diode also overshot, because those short legs varied
with the folding node. The mirror is now w=10 l=1 with wider cascodes, and the
legs hang on their own diode (XMBD) behind an NMOS copy. The fast overshoot is
0.44% at most over the five CI corners and the mismatch samples (settle bench).

3.19 Margins at ff and 105 C
----------------------------
A leak through an lvt mode leg left -9 mV at ff and 105 C (the leg was
removed), the low-power diode kept 34 mV (the sampling unit's W/L was
lowered), and the output cascode kept 37 mV at 1.2 V out and 1.62 V (the
cascode-gate diode was widened to w=1.7). Raising the folding nodes further
slowed the fall by 14 to 20 ns, so the width is a compromise. The least margin
of kb_ota and kb_adapt is now 64.3 mV (Xcascode_n, stab bench, cross_hot,
1.2 V in).

3.20 Fall spread from the boost legs
------------------------------------
A 10% mismatch between the two OTA boost legs spreads the fall by about
15 ns. Legs four times larger did not reduce it, so they were kept small.

3.21 Boost outlives the error
-----------------------------
The boost falls through 4 uA 15.5 to 22.3 ns after the error has closed to
the level where the static curve gives 4 uA at tt, slow and cross_cold, 28 to
31 ns at cross_hot and 36 to 50 ns at fast (``make boost``, cell step, with
the kick capacitors of note 5.5), against 5 ns. The sink-copy loop keeps a gain near one while the boost decays. A copy
of 1.5, no capacitor on REFB, and no kick capacitors at all each left 10 to
30 ns and slowed the settling. The overshoot that the late boost causes is
below 1% at every CI corner and over the mismatch samples (settle bench), and
the item is open.

3.22 OTA current above its budget
---------------------------------
The OTA drew 10.7 uA with nine-unit folding sources. Seven units bring it to
8.6 uA at tt, still above the 7 uA budget. The total quiescent current is
32.4 uA at tt (iq bench).

3.23 Low-power leg starved by the mode switch
---------------------------------------------
The peak VSSL current of the fast falling step was only 2.06 to 2.28 times
that of the low-power step, against at least 3 in the mode_peak_ratio row
(settle bench, ``signoff sim signoff/korebias.toml settle`` at the five CI
corners, extracted core). At the low-power peak the mode switch XMSW (w=4
l=0.5) dropped 42 mV, and XM7L, whose source sits behind it, carried 1.4
times the current of XM7 instead of three times (schematic at tt, device
currents probed in the settle deck). XMSW is now w=64 l=0.25 in 16 fingers.
It drops 1.8 mV at that peak, where XM7L carries 2.9 times XM7, and the ratio
is 3.15 to 3.43 on the extracted core. It stays below 4 because both peaks
contain the 4 uA tail, the copy from XM7 to the tail sink XM10 is about 9%
lower at 100 uA than at 30 uA, and in fast mode the error has closed further
when the boost peaks (schematic, fast corner). The fast settling figures moved
by 0.23 ns at most, and the low-power fall is 5 to 8 ns slower, 253.4 ns at
slow.

4. Integration
==============

4.1 Tail above its row at 1.2 V in
----------------------------------
With a 3.7 uA static tail the VSSL current was 4.24 uA at 1.2 V in, because
the cell's rest boost reaches 0.44 uA there and the sink ratio came out near
4.6 (note 3.7). The static tail was cut to 3.6 uA, which gives 3.87 to 4.09 uA
over 0.8 to 1.2 V (iq bench, tt). It was w=36.5 on the reference unit of that
revision and became w=261 when the unit was enlarged (note 1.9).

4.2 Trim drift read zero
------------------------
The trim bench set the temperature and then called reset, which restored the
header's 27 C, so every temperature point was the same and the drift read
0%. The temperature is now set after the reset, and the run log shows each
temperature.

5. Layout
=========

kb_core is drawn by ``make layout`` and checked by signoff's drc, lvs and pex
on an analog configuration that lists kb_core alone. The NMOS devices sit in
bands inside one p-tap ring and the PMOS devices in an n-tap ring above it.
The bias resistor (64 straight res_high_po_0p35 segments of 125 um) is placed
to the left, with a channel of vertical met3 between it and the rings. Each
band has its gate tracks below and its source and drain tracks above, in met2.
The drawn core is shown in kb_core_layout.png.

5.1 Latch-up distance
---------------------
With guard rings only, Magic found N diffusion more than 15 um from a p-tap
(LU.2, 22 places) and P diffusion more than 15 um from an n-tap (LU.3, 5
places) in the middle bands. A tap strip now crosses each ring between two
bands.

5.2 Channel stub under the met3 area
------------------------------------
A port net with a single track got a channel column no longer than its via,
0.11 um2 of met3 against the 0.24 um2 minimum. Every column is now drawn at
least 0.5 um longer than its vias.

5.3 Wiring on the folding and sensing nodes
-------------------------------------------
The first floorplan put the cell's NMOS at the bottom of the stack, its PMOS
at the top and the channel right of the widest band. The extraction gave 83
and 85 fF on the folding nodes and 45 fF on SENSEP, against 5 and 3 fF
estimated. The narrow bands were merged, the cell's NMOS and PMOS bands now
face each other across the gap between the rings, and the channel was moved
to the left, where every band starts. The same nodes now carry 49, 50 and
32 fF, and the whole core 878 fF of wiring (pex, layout).

The fast-mode settling of the extracted core stays inside its 250 ns limit at
the three locked corners, as the table shows (``signoff sim`` of the scratch
configuration with the settle deck and the other blocks as schematics).

======  ====================  ===================
corner  schematic, no wiring  extracted layout
======  ====================  ===================
tt      136.5 ns              135.9 ns
slow    176.2 ns              195.6 ns
fast    89.9 ns               79.5 ns
======  ====================  ===================

5.4 Saturation margin on the extracted core
-------------------------------------------
The settle bench prints -713 mV at tt on the extracted core. It comes from the
mode switch XMSW in triode, which the margin check exempts by its schematic
name, while the extraction renumbers it. The check now reads the netlist that
signoff simulates and also exempts every device of the core whose gate is the
MODE pin. The least margin on the extracted core is then 59 mV, at the fast
corner (settle, stab and iq benches, ``signoff sim`` at the five CI corners).

5.5 Late onset of the extracted fall
------------------------------------
On the extracted core the fast falling step at slow ran at tail rate for its
first 50 to 65 ns and settled in 206 ns, and in 250 ns in the worst mismatch
sample. The wiring loads the sink-copy loop and the sensing node with 20 to
33 fF each, so the regenerative onset starts later than on the schematic. The
kick capacitor XCKA was raised from 12 to 32 um2, which drags REFA further down
with the input. With XCKA alone at 24 um2 the low-power rising step overshot
by 3.8% in one sample at cross_cold, so the hold capacitor XCKB was raised
from 12 to 18 um2 with it. The slow fall is now 190 ns, and 217 ns in the
worst sample (``signoff sim signoff/korebias.toml settle``, extracted layout).
At 40 um2 the worst sample rose again to 221 ns.

6. Model
========

6.1 Output current is not the tail current
------------------------------------------
The first follower model took I_tail + I_boost from the VSSL current and the
tanh width from the ratio of output to VSSL current. The fitted width ran to
its 1 V bound and the model settled in about 1 us against 88 and 145 ns from
the transistors. At 0.4 V of error the tail sinks 112 to 121 uA, but the
folding branch passes only 25 to 28 uA to the line. The model now takes a
from the output current's slope at Vd = 0 (a = I_tail / g, 73 to 75 mV at tt)
and the boost as it reaches the line, I_out / tanh(Vd / a) - I_tail (model
bench at tt, extracted core).

6.2 DC sweep of the core needs gmin stepping
--------------------------------------------
A DC sweep of the core against Vd needed dynamic gmin stepping at every point
and took 30 s per curve. Each side is now a slow ramp from 0.5 V of error to
none, the way a step's error closes, which takes about 2 s per curve.

6.3 Capacitance read with the OTA active
----------------------------------------
With the input pin and the line driven together, the line read 1.81 pF with a
2 pF load, because the OTA's transconductance lags by about 4 ns and adds a
negative imaginary part. The output, INN and INP are now each driven alone
with the others held. The line reads 2.18 pF and the input pin 0.20 pF at tt.

6.4 Input pin moved by the cell
-------------------------------
With a passive input RC the model missed the transistors by +20% on the rise
and -24% on the fall at tt, whatever the lag. The input pin is not passive.
The kick capacitor XCKA drags the pin down by up to 80 mV while the boost
builds, and pushes it up by up to 20 mV while the boost collapses, through the
10 kohm source. This helps the rise settle and slows the fall. The input pin
equation now carries a kick term, K dI_boost/dt, with K fitted from the cell
step (4.2 to 8.7 ns, that is 4.2 to 8.7 fC per uA of boost, at tt). The fit of the
lag needs the cell step's INN to move slower than the follower can slew. In
hand runs of the fit on cell steps at tt (extracted core, not kept), a 20 ns
RC on INN ran the lag fit to its 1 us bound and 36 ns left the fall 16% slow.
With 45 to 120 ns the fast-mode error stayed within 10.4%, and 80 ns was
kept. The model bench gives 9.4% at tt (fast mode) and 7.1%
in low-power mode. At the other corners it gives 8.1 to 18.6% (``signoff sim
signoff/korebias.toml model``, all five corners, extracted core), where no row
holds it.

6.5 Two sweep decks of the cell
-------------------------------
``make boost`` once swept kb_adapt alone, with the OTA's boost legs copied
into its own deck and the kit's model files listed by hand, while the model
needed the same curve on the drawn core. Both now use the model bench's sweep
and cell step decks, run by ``signoff sim`` through its header, on the
extracted core. The ``make boost`` figures quoted in the notes above are of the
cell alone on its schematic. On the core the boost at 0.4 V of error is 107 uA
at tt inside the line range, and the collapse lag at 4 uA is 16.4 to 30.4 ns over the five
CI corners (``make boost``, extracted core).

7. Line driver rebuilt for the die
==================================

7.1 Rebuilt driver lost the step over mismatch
----------------------------------------------
A rebuilt line driver was drawn and run, and was not taken into this
revision. Its cell put both followers on flipped voltage followers, so each
follower node tracks its gate both ways and its shunt takes any sensing
current, with no sink copy and so no regeneration. A dead-zone current from
VBN held every output off near zero error, MODE switched four of five
sensing units, and the tail diode sat on VSSL with its copy and a 25 um2
capacitor (XCT) to VSSL. The OTA's tail became 14 units of w=1, l=8 on a
one-unit diode on VSSL fed with 0.27 uA, held by 64 um2, and the cell sank a
twentieth of its tail boost from the folding cascodes' gate.

On the extracted core (``.ci/run`` on a clean clone of that revision, stopped
before its verdict, figures read from its run folders) it met the wake at
every corner and rest level (183.6 ns worst, slow at 0.8 V), the kicks (172.8
ns worst), the VIN pin in the disturb bench (41.9 mV worst, fast at 1.2 V),
the rest tail ratio (1.055 worst of the 5 samples finished at fast), the step
charge (4.72 pC worst nominal, fast) and the charge ratio (0.55 worst). It
missed the fast overshoot at cross_hot (6.04%, the specification's limit is
5%) and, in mismatch sample 4 at tt, slow and cross_cold, overshot by 7.4 to
7.8% in both modes, with a 266.5 ns rise and a 260.4 ns wake at slow. The
likely cause, not yet confirmed by a run of its own, is the dead zone. The
sample's sensing offset would nearly cancel the dead-zone current, so the
boost outlives the error, and XCT, which holds the VIN kick and the mode ratio
in their limits, holds the boost longer still. On the schematic the same
sample overshot by 4.58% at slow. Eight changes of XCT, the tail copy ratio,
the leg copy, the cascode sink and the dead-zone current (``signoff sim
--schematic --samples 5`` at slow and cross_cold, scratch copies, not kept)
moved the overshoot between 0.27% and 4.81% and the mode ratio between 2.80
and 3.39, never both inside their limits with margin for extraction. The next
attempt needs a dead zone set by a matched pair of sensing units, not against
a VBN copy, and a tail-gate hold that slows the boost's rise but not its
collapse.
