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
working. Results in this section and the next are from the schematic in the
run ``signoff run signoff/korebias.toml`` of the first cut, at tt, slow and
fast, by bench name, unless stated otherwise. Section 3 gives the figures of
the current revision.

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
     - model at tt: 9.4% (fast mode, larger of both directions) with the
       boost taken at each final level, a fitted lag and a fitted input kick,
       extracted core (``signoff sim signoff/korebias.toml model``); reference
       model drift 28.1% against 27.0% from the trim bench at tt; core current
       2.00 uA at tt in the reference's own testbench, with R sized from
       simulation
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
     - faults check with the core drawn: mode_dead caught by its row (finding
       19). The model bench at tt (``signoff sim signoff/korebias.toml model
       --corner tt``, extracted core) ran once on the design and once with the
       patch applied to a copy and the layout redrawn. The model's fast
       settling moved from 150.8 to 197.5 ns (+31%) and the transistors' from
       145.1 to 201.3 ns, so the fault moves the model's boost curve. The
       model's fast-mode error went from 9.3% to 1.9%, because fast mode then
       runs the low-power boost, where the model is closest.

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

3. Review of the first cut
==========================

The first cut was run at the crossings and at two crossed corners (ff with
high passives, 1.62 V, 105 C, and ss with low passives, 1.62 V, 0 C), and the
revised plan was then recomputed by hand. The cases below came out of both.
Results are from the CI run of this revision (``.ci/run``, which runs
``signoff run`` on both configurations) unless another command is named.
kb_core is simulated from its extracted layout there. The adaptive cell was
rebuilt around followers to meet findings 15 and 16, and that rebuilt cell has
not yet had a separate review reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The untrimmed spread does not fit the trim window. At ff with high
       passives the reset-code output is 16.3% low, code 30 is chosen, and
       5 of 10 mismatch samples need code 35. At ss with low passives it is
       22.5% high and one sample needs code -1. Mismatch sigma at the reset
       code was about 4%, and the unit in moderate inversion moved I0 about
       3.5% with the MOS corner.
     - blocks trim_spare at the crossed corners
     - cross_hot and cross_cold are CI corners. The core resistor is
       res_high_po_2p85, the unit is in weak inversion with 288 um2, the
       PMOS mirror and trim copy are 512 um2 twins, and the nominal sits
       1.2% high. Own rows hold the trim over 10 samples at both crossed
       corners.
     - trim at five corners: trimmed error -0.35 to +0.84%, at least 4
       spare codes (cross_cold), untrimmed -12.1 to +20.2%. Over 10 samples
       at cross_hot and cross_cold: -1.47 to +1.13%, at least 3 spare codes.
       Met. Reset-code sigma 0.70% over 20 samples at tt (``signoff sim``)
   * - 15
     - The boost outlives the error on the falling step. At ff with high
       passives, 1.62 V and 105 C the line passes 0.8 V by 6.2% (up to 12.4%
       over 5 samples), because the falling side's midpoint discharges only
       through the weak stack bottom.
     - blocks overshoot_fast at a crossed corner
     - Sensing devices on followers of the opposite input, with a kick
       capacitor that drags the falling follower down, and a smaller NMOS
       mirror in the OTA whose gate recovers after the slew. Own row holds
       the fast overshoot over 5 samples at slow, cross_hot and cross_cold.
     - settle: fast overshoot 0.84% worst at five corners, 1.09% worst
       over the samples at slow, cross_hot and cross_cold. Met. The boost
       still falls 16.4 to 30.4 ns after the error closes, against 5 ns
       (``make boost`` on the extracted core), listed in signoff/pending
   * - 16
     - The slow falling step has 12 ns of margin before any layout
       parasitic. Two lvt Vgs below a 0.8 V input leave the replica shunts
       335 mV in triode, and the boost at 0.15 V falls 8-fold against tt.
     - risks settle_fall once drawn
     - One lvt Vgs below the input (a follower of the opposite input under
       each sensing device). Schematic target of 208 ns at every CI corner.
     - settle: slow fall 190.2 ns on the extracted core, 214.3 ns worst
       over the samples. Met. ``make boost`` on the extracted core: 15.2 uA
       at 0.15 V at slow against 22.9 uA at tt. The 208 ns schematic target
       is missed by one slow sample (211.95 ns, ``signoff sim
       signoff/korebias.toml settle --schematic``), listed in
       signoff/pending
   * - 17
     - Mismatch rows at tt only, where the margins are widest. Over 5
       samples the fall reached 217.4 ns at ss with low passives, and every
       failing overshoot sample was at a crossed corner.
     - row too weak
     - Own mismatch rows of fast settling at tt, slow, cross_hot and
       cross_cold, and of fast overshoot at slow, cross_hot and cross_cold.
     - settle_rise_mismatch and settle_fall_mismatch, 20 samples: 157.7
       and 214.3 ns worst. Met
   * - 18
     - The 50 mV saturation rule is missed. Least margins -335.7 mV (replica
       shunt, 0.8 V in, slow), -110 mV (foot follower, 1.2 V in, ff at
       1.62 V) and -47 mV (start-up bench, ff with high passives).
     - design rule
     - The replica chain and foot follower are gone with the new cell. Every
       bench prints its least margin, and the exemptions are the trim
       switches, the start-up sense copy and the mode switch.
     - least margin 59 mV on the extracted core at the five CI corners
       (settle, stab and iq through ``signoff sim``), and at least 50 mV at
       every crossing (doc/crossings.rst)
   * - 19
     - Once the boost is mended, a fault that leaves fast mode with the
       low-power boost may miss no settling row, because a quarter of the
       new boost still settles a step in about 200 to 240 ns.
     - would fail the faults check
     - The settle bench prints the peak VSSL current of the fast and
       low-power falling steps, and the own row mode_peak_ratio holds their
       ratio at 3 or more at every corner. The mode_dead fault ties the mode
       switch's gate to VSS in the cell's netlist and in the drawn core, and
       names that row. The first run gave 2.06 to 2.28, so the mode switch
       was widened (korebias design notes, note 3.23).
     - ``signoff sim signoff/korebias.toml settle`` at the five CI corners,
       extracted core: ratio 3.15 to 3.43 (103.7 and 30.5 uA at tt), met.
       With the fault planted by hand in a copy the ratio is 1.00 at tt and
       the fast fall still settles in 201.0 ns. The faults check of
       ``signoff run signoff/korebias.toml --only spec,faults`` catches
       mode_dead with 1.00 at all five corners. In both commands kb_core is
       simulated from its extracted layout, because it has a layout key,
       although signoff labels the figures schematic
   * - 20
     - Stale trim constants. A script written with F = 48 picks code 3 for
       a part 25% high, 2.4% high before the supply and array terms, where
       code 2 gives +0.7%.
     - risks iref_trim
     - F = 56 in the trim script and in the fixed leg, and a test that reads
       the fixed leg's finger count from the netlist.
     - pytest, test_fixed_units_match_the_fixed_leg, passed
   * - 21
     - The MOS-corner share of the spread looked partly PMOS: ss against sf
       and fs against ff gave about 2.2%, and with the resistor's 1.33 the
       spread's ratio equalled the window's 1.49.
     - risks trim_spare
     - I0, the trim copy, IREF and IOUT were printed at tt, ss, ff, sf and
       fs with nominal passives. The shift sat in I0 alone and followed the
       poly width that the ss and ff files shift, which the 0.35 um core
       resistor followed. The wide resistor and the weak-inversion unit hold
       the MOS corners to -0.52% to +0.50%.
     - ``signoff sim`` of a scratch configuration with tt, ss, ff, sf and
       fs at 27 C and 1.80 V: reset-code output within -0.52% and +0.50%.
       Met
   * - 22
     - Same as 17 for the trim. At ff with high passives, 5 of 10 trim
       samples need code 35.
     - row too weak
     - Own rows of the trimmed error and the spare codes over 10 samples at
       cross_hot and cross_cold, and of the largest step at tt, cross_hot
       and cross_cold.
     - iref_trim_mismatch_crossed -1.47 to +1.13%, trim_spare_mismatch 3
       codes, trim_step_max_mismatch 1.85%, 10 samples each. Met
   * - 23
     - The settling budget was kind in two terms. The slew phase over a
       log-linear boost takes about 35 ns, not 20 ns, and gm is 16% low at
       cross_hot, not 12%.
     - risks settle rows once drawn
     - Boost of at least 15 uA at 0.25 V, schematic target of 208 ns at
       every CI corner.
     - ``make boost`` on the extracted core: at least 44.5 uA at 0.25 V
       at every CI corner. settle: 190.2 ns worst on the extracted core.
       Met
   * - 52
     - Overshoot and settling were stated without their step. Smaller steps
       can overshoot past 5% or settle past 250 ns.
     - overstated documents
     - Datasheet section 4 and the README results name the 0.4 V step alone.
     - no bench here steps under 0.4 V
