.. ----------------------------------------------------------------------------
.. datasheet.rst  korebias bias and reference-distribution macro
.. ----------------------------------------------------------------------------

==================
korebias datasheet
==================

1. Description
==============

korebias is a trimmed bias and reference-distribution macro for SKY130
(sky130A, 1.8 V devices). A cascoded constant-gm beta multiplier sets the core
current. A 5-bit binary-weighted trim array turns it into a 5.0 uA reference,
which two cascoded PMOS mirrors source to the die (IOUT1 and IOUT2).

The same core current biases a folded-cascode OTA with an nfet_01v8_lvt input
pair, connected as a unity-gain follower that drives a shared 2 pF bias line
(VLINE). A cross-coupled adaptive-biasing cell adds current to the OTA's tail
and folding sources in proportion to the follower's input error. The line
therefore settles quickly after a step while the tail rests at 4 uA. The MODE
pin selects the fast boost ratio or a low-power ratio of about a quarter of
it. Trim and mode pins are static, and the macro contains no clock, register
or logic.

The blocks are connected as shown below.

::

        VDD                                                     VDDL     VSSL
         |                                                        |        |
   +-----------+  VBP,VBPC  +----------+  IREF  +-----------+     |        |
   |  kb_ref   |----------->| kb_trim  |<-------| kb_mirror |---> IOUT1, IOUT2
   | beta mult.|            | 56+code  |        | 1:1:1     |     |        |
   | start-up  |            | units    |        +-----------+     |        |
   +-----------+            +----------+                          |        |
         | VBN, VBNC             ^ T4..T0                         |        |
         v                                                        |        |
   +--------------------------- kb_core ----------------------------------+
   | kb_ota   folded cascode, lvt pair, 3.8 uA static tail  ---------------> VLINE
   | kb_adapt cross-coupled boost into the tail and folds   <- MODE        |
   +-----------------------------------------------------------------------+
          ^ VIN (via 10 kohm)      ^ SENSE (tied to VLINE)

2. Pins
=======

The top cell kb_top has the pins listed below.

============  =============  ==================================================
Pin           Direction      Function
============  =============  ==================================================
VDD           supply         reference, trim array and output mirrors
VDDL          supply         line driver, same voltage as VDD
VSS           ground         common ground and the only substrate tie
VSSL          ground         return of the tail and boost sinks only
T4..T0        input, static  trim code, code 16 (10000) is the reset default
MODE          input, static  1 selects the fast boost, 0 the low-power ratio
VIN           input          level to buffer, 0.8 to 1.2 V, from up to 10 kohm
SENSE         input          follower feedback, tied to VLINE at the pin
VLINE         output         bias line, 2 pF
IOUT1, IOUT2  output         5.0 uA sourced into diode-connected NMOS loads
============  =============  ==================================================

VSSL carries only the input pair's current, so the boost surges stay off the
reference's ground and the quiescent tail can be measured at that pin.

3. Operating conditions
=======================

The macro operates from 1.62 to 1.98 V on VDD and VDDL, which are held at the
same voltage, and from 0 to 105 C. The line is 2 pF, VIN is driven through
10 kohm with 1 ns edges, and each output feeds a diode-connected nfet_01v8
with 0.2 pF. Every testbench applies these loads.

Every result in Section 4 is taken at the five corners below. tt, slow and
fast are the specification's corners, where the MOS and passive shifts partly
cancel. cross_hot and cross_cold pair them the other way, so the shifts add.

==========  =======  ========  ======  ===========
Corner      Process  Passives  Supply  Temperature
==========  =======  ========  ======  ===========
tt          tt       typical   1.80 V  27 C
slow        ss       high      1.62 V  0 C
fast        ff       low       1.98 V  105 C
cross_hot   ff       high      1.62 V  105 C
cross_cold  ss       low       1.62 V  0 C
==========  =======  ========  ======  ===========

4. Electrical characteristics
=============================

Settling is 1% of a 0.4 V step between 0.8 and 1.2 V, each step starting from
rest at its start level. Overshoot is a share of the same step. Both hold for
that step alone. Smaller steps can overshoot more and settle more slowly.
Rising steps of 0.2 to 0.25 V overshoot by more than 5% at several corners in
both modes, and fast-mode steps of 0.2 V can take longer than 250 ns to settle
at slow. Phase margin is the least over inputs of 0.8, 1.0 and 1.2 V. The
trimmed and untrimmed errors are against 5.0 uA, taken on the output further
from it, and the drift is the trimmed output's largest minus smallest value
over 0 to 105 C, as a share of its 27 C value. Mismatch uses fixed seeds.

The line's steps at tt in both modes are shown in Figure 1, drawn by
tools/plots.py from the settle bench on the extracted core
(``signoff sim signoff/korebias.toml settle --corner tt``, run by
``make plots``).

.. figure:: steps.png

   Figure 1. VLINE after a rising and a falling step at tt, fast and
   low-power modes, extracted core (settle bench, ``make plots``).

Section 4.7 gives the line as the die disturbs it. Three events are applied to
the line at rest at 0.8, 1.0 and 1.2 V, each from rest and in both modes. A
wake switches a consumer's 1 pF, discharged to 0 V, onto the line through
100 ohm, and a kick draws 0.4 pC from the line or pushes it in as 20 uA for
20 ns. Recovery runs from the event to the line's last entry into 1% of its
rest level. The VIN pin's excursion is its largest distance from the source.
In a step it is counted from where the pin first comes within 1% of the step.
The tail at tt and the fast settling at slow and cross_hot are taken with
VSSL 20 mV above and below VSS. The step charge is the VDDL charge of a step
above the rest current at the step's final level, from the edge to 1 us after
it. The rows marked open are not met by this revision's line driver.

.. include:: datasheet_tables.rst

5. Trim procedure
=================

The reference is trimmed once, at 27 C and 1.80 V, from one measurement at
the reset code. The trim array sinks Iu (56 + code), where 56 is the finger
count of the fixed leg in kb_trim, so the output at any code follows from the
output at code 16. The steps are these:

1. Hold the part at 27 C and 1.80 V with the reset code 16 (T4..T0 = 10000).
2. Measure IOUT1 into its load and write it, in uA, to a file as one line
   ``iout_ua = 5.0618``.
3. Run ``python3 -m korebias.trim FILE``. It prints ``code = N``.
4. Apply code N to T4..T0 (most significant bit first).

The script picks the code nearest to the target:

   code = round(72 x 5.0 / I16 - 56)

with I16 the measured current in uA. One code changes the output by 1/(56 +
code) of it, about 1.39% near code 16. Codes 2 to 29 leave two codes to spare
at each end and cover an untrimmed error from -15.8% to +25.2%.

The script refuses a measurement that it cannot use and exits with status 1
and an error message, as listed below. A wrong command line exits with
status 2.

====================================================  =========================
Input                                                 Result
====================================================  =========================
file missing                                          refused
no ``iout_ua`` line, or more than one                 refused
value not a number, not finite, zero or negative      refused
value outside 1 to 20 uA (a reading in another unit)  refused
chosen code outside 0 to 31                           refused
====================================================  =========================

The trim bench of the sign-off runs this script on the transistor netlist at
every corner, and the resulting errors are those of Section 4.2.

6. Layout and area
==================

The line-driver core kb_core (the OTA and the adaptive cell) is drawn by a
klayout.db script, layout/kb_core.py, which ``make layout`` runs into
build/kb_core.gds. The lvt input pair is a common-centroid quad with dummies
at both ends, and both device types sit in guard rings. The reference, the
trim array and the mirrors are not drawn.

The core passes DRC (KLayout deck and Magic) and LVS (Magic and netgen) in its
own sign-off configuration, and its extraction holds wiring capacitance only.
The checks, the extracted wiring and the bounding-box area are given in
Section 4.5. The drawn core is shown in Figure 2.

.. figure:: kb_core_layout.png

   Figure 2. kb_core layout, rendered from build/kb_core.gds by
   ``make layout-png``.

7. Estimates from the model
===========================

Three records are too long for sign-off and come from the Python model
(korebias/model.py) instead: the line noise spectrum, the reference current
over temperature and the follower's step response. The model takes its
parameters from block simulations at the same corner.

The line noise spectrum in Figure 3 is the power sum of the per-device
contributions of one ngspice .noise sweep of kb_ref and the extracted kb_core
with the 10 kohm source, grouped by block. ngspice devices are silent in a
transient, so this is an estimate from .noise. The OTA and adaptive cell
(kb_core) give nearly all of the noise over the whole sweep, the source comes
next, and kb_ref adds little. The sign-off noise bench simulates 100 kHz
alone (Section 4.1).

.. figure:: noise.png

   Figure 3. VLINE noise density at tt, fast mode, model built on .noise of
   the extracted core (model bench, ``signoff sim signoff/korebias.toml model
   --corner tt``, run by ``make plots``).

The reference current follows I = UT ln K / R(T), with the res_high_po
temperature coefficients read from the PDK's model files, scaled from the
trimmed 27 C output. Figure 4 compares this curve with the trim bench's
transistor points. The model lies slightly below the transistors at 0 C and
slightly above at 105 C, so it overstates the drift a little.

.. figure:: iref_temp.png

   Figure 4. Trimmed IOUT1 against temperature at tt and 1.80 V, schematic
   reference (trim bench, ``signoff sim signoff/korebias.toml trim --corner
   tt``) and model, run by ``make plots``.

The follower's step model integrates three equations. The line obeys
C dV/dt = (I_tail + I_boost) tanh(Vd / a), with the boost as it reaches the
line, swept on the core at each step's final input level. The boost follows
its static curve through a first-order lag, and the input pin sits behind the
10 kohm source with its own capacitance. The pin also carries the charge that
the cell's kick capacitor returns to it as the boost builds and collapses,
because the pin sags by up to 80 mV while the boost builds. C, a, I_tail and
the input capacitance come from block simulations at the corner, and the lag
and the kick are fitted from a cell step with INN behind an 80 ns RC. Section
4.6 compares its settling times with a transistor step of the same run.
