.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the korebias plan
.. ----------------------------------------------------------------------------

=============================
korebias design review record
=============================

1. Findings
===========

The plan was read and recomputed before any circuit existed, by hand and
without simulation. Each finding below is a case that breaks the plan as first
written, with its severity, the change made, and the run that shows the change
working. Results are from the schematic in the run ``signoff run
signoff/korebias.toml`` of this revision, by bench name, unless stated
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Falling step at tt in fast mode. With the cell's stacks on VSS and a
       0.2 uA rest budget, the active midpoint (about 0.4 pF) charges from the
       rest current alone, so boost arrives after about 0.6 us and the fall
       takes about 290 ns.
     - blocks main rows
     - Stack feet follow the common mode, midpoints stay at tens of fF, rest
       current budgeted inside the tail.
     - settle, falling step: 135.4 ns at tt, 238.4 ns worst (slow), met;
       ``make boost`` cell step at tt
   * - 2
     - Boost depends on the rest level. Midpoints at 0.175 V (0.8 V in) and
       0.425 V (1.2 V in) change the boost about 56-fold from its 1.0 V value.
     - blocks main rows
     - Replica reference tracking the common mode and the sensing threshold.
     - settle at three corners, met; iq at 0.8, 1.0, 1.2 V: 3.87 to 4.09 uA
       at tt, met; ``make boost`` at three rest levels (tt)
   * - 3
     - Tail row held at 1.0 V only, while steps start from rest at 0.8 and
       1.2 V where the rest boost was 6 to 27 times larger.
     - row too weak
     - main_tail_tt and iq_total are held at 0.8, 1.0 and 1.2 V at the VSSL
       return.
     - iq at tt, three levels: 3.87 to 4.09 uA, met
   * - 4
     - Rest and small-signal boost contradict. Boost grows at most about
       15-fold from rest to 0.15 V, so 6 uA at 0.15 V forced 0.39 uA at rest.
     - blocks main_tail_tt
     - Boost of at least the tail at 0.15 V, about 0.3 uA at rest counted
       inside the 4 uA tail.
     - iq at tt, met; ``make boost`` at tt: 0.33 to 0.44 uA at rest, 4.2 to
       12 uA at 0.15 V. Slow and fast corners of the sweep not run yet
   * - 5
     - A five-transistor OTA with a PMOS diode load holds the pair's drains
       near 0.47 V at 1.62 V, below the pair's source at 1.2 V in.
     - blocks settle rows
     - Folded cascode with the lvt pair; boost into the tail and both folding
       sources.
     - settle and stab at 1.2 V in at three corners, met
   * - 6
     - Trim bits as single wide devices. Width loss and binning give bit 0
       about 0.78 of a unit, and the 15 to 16 step reaches about 3.1%.
     - blocks trim_step_max
     - Bit i is one device with 2^i fingers of the unit width; fixed leg and
       diode likewise. Fingers are 7 um wide, because the kit's model bin
       follows the total width and narrow fingers still misweight the bits.
     - steps at three corners: steps 1.24 to 1.60%, met
   * - 7
     - Largest trim step under mismatch has 0.28 LSB of room to 2%.
     - would block a mismatch row
     - Reopened by the second reading (case S1 below); the fixed leg was raised
       to 56 units and a mismatch row on the largest step was added.
     - steps, 10 samples: largest step 1.56%, met
   * - 8
     - Start-up can latch dead: VBN charges high through the injector while
       the NMOS cascodes stay off, and a start-up that senses VBN then stops.
     - blocks startup
     - Cascode biases from branches that conduct with VDD alone; start-up
       senses a PMOS copy of the core current.
     - startup, both ramps and the zero state: 6.9 us worst (slow), met
   * - 9
     - At fast, a 1 ms ramp passes 1.62 V at 818 us, and a 2.5% supply
       sensitivity keeps IOUT out of the 2% band for 36 us.
     - risks startup
     - IOUT changes by at most 1% from 1.62 to 1.98 V.
     - startup at fast, 1 ms ramp: 4.5 us, met
   * - 10
     - The cell's gates on SENSE add 0.2 to 0.7 pF with long-L stacks, so tau
       grows 10 to 35%.
     - risks settle rows
     - Line budgeted at 2.15 pF, short-L cell devices.
     - settle, met at three corners; stab prints the gate load on SENSE,
       102 to 104 fF with the loop broken
   * - 11
     - A static boost curve swept at 1.0 V predicts the fall 23 to 32% fast,
       and the reference current with both bulks on VSS is UT ln K / R, not
       n UT ln K / R.
     - blocks model_settle
     - Sweep at each step's final level with a fitted lag; R sized from
       UT ln K / R.
     - model at tt, not built yet; core current 2.00 uA at tt in the
       reference's own testbench, with R sized from simulation
   * - 12
     - 5.5 mV um for the lvt pair gives 1.73 mV for a 20 um2 pair.
     - cosmetic
     - Pair of at least 30 um2 per side.
     - offset, 30 samples: 7.8 mV at 3 sigma, met
   * - 13
     - Once the core is drawn, a fault patched into the schematic alone moves
       neither the settle rows nor the model's boost curve.
     - would fail the faults check
     - The mode_dead patch changes the schematic and the layout script alike.
     - faults check with the core drawn (not built yet)

2. Second reading
=================

A second reading of the plan, again without simulation, gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 48 + code units the LSB is 1.56% at tt and 1.83% with low
       resistors, and a carry step with a sigma of 0.3 LSB exceeds 2% on about
       one part in six. No row sees it, because only the smallest step is held
       over mismatch.
     - blocks trim_step_max on real parts
     - Fixed leg of 56 units (Iu = 5.0/72 uA, LSB 1.39%), units of 35 um2
       (carry sigma 0.08 LSB over 30 samples in the block's own testbench),
       trim script constants changed, largest step held over mismatch.
     - steps, 10 samples: largest step 1.56%, met
   * - S2
     - A reference that never starts sits at its own final value, so a
       start-up time measured against that value reads 0 and passes.
     - blocks startup
     - The final value comes from a separate run, checked to be a running
       reference, and a current that never enters the 2% band fails.
     - startup, met; unit tests of a dead reference and a wrong stable
       state, both failing the figure as they must
   * - S3
     - Fast settling is never checked with mismatch, although a 4 mV threshold
       error in the weak-inversion tail copy costs about 12% of the tail.
     - risks settle rows
     - Fast rise and fall held over mismatch samples at tt.
     - settle, 5 samples: 159.8 ns rise and 170.5 ns fall worst, met
   * - S4
     - No figure reads IOUT2, so a mismatched or dead second output passes.
     - risks iref_trim
     - Trim from IOUT1, report the error of whichever output is further from
       5.0 uA, take start-up as the later output, and size the output mirror
       for matching.
     - trim, steps and startup read both outputs; trimmed error over 10
       samples within 1.0%, met
