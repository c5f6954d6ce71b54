<!-- ------------------------------------------------------------------------
  README.md  korebias bias and reference-distribution macro
------------------------------------------------------------------------- -->

# korebias

korebias is a trimmed bias and reference-distribution macro for SKY130
(sky130A, 1.8 V devices). A cascoded constant-gm beta multiplier sets a 2.0 uA
core current, a 5-bit trim array turns it into a 5.0 uA reference current,
and two cascoded PMOS mirrors source that current to the die. The same core
current biases a folded-cascode OTA with an nfet_01v8_lvt input pair, which
follows VIN as a unity-gain buffer and drives a shared 2 pF bias line. A
cross-coupled adaptive-biasing cell (after Kurkure and Dutta, "A Novel
Adaptive Biasing Scheme for CMOS Op-Amps", Section II) adds current to the
tail and both folding sources in proportion to the follower's input error, so
a 0.4 V step on the line settles to 1% in about 135 ns at typical while the tail rests
at 4 uA.

## 1. Block diagram

```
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
 | kb_ota   folded cascode, lvt pair, 3.6 uA static tail  ---------------> VLINE
 | kb_adapt cross-coupled boost into the tail and folds   <- MODE        |
 +-----------------------------------------------------------------------+
        ^ VIN (via 10 kohm)      ^ SENSE (tied to VLINE)
```

## 2. Results

The figures below come from the run `signoff run signoff/korebias.toml` of
this revision, on the schematic with junction areas and estimated wire loads.
No figure here comes from an extracted layout or from the model, because
neither exists yet. Each figure is the worst over the corners tt (1.80 V,
27 C), slow (ss, high passives, 1.62 V, 0 C) and fast (ff, low passives,
1.98 V, 105 C) unless the row names fewer. Mismatch rows use fixed seeds at
tt.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Fast rise, 0.8 to 1.2 V, 1% | 250 ns | 135.2 ns | tt | schematic |
| Fast fall, 1.2 to 0.8 V, 1% | 250 ns | 135.4 ns | tt | schematic |
| Fast rise, all corners | 250 ns | 135.2 ns | tt | schematic |
| Fast fall, all corners | 250 ns | 238.4 ns | slow | schematic |
| Fast rise and fall, 5 mismatch samples | 250 ns | 159.8 / 170.5 ns | tt | schematic |
| Overshoot, fast / low-power | 5% | 2.2% / 0.002% | fast / slow | schematic |
| Phase margin, fast / low-power | 60 deg min | 81.8 / 81.9 deg | fast / slow | schematic |
| Low-power rise / fall (printed) | none | 198.2 / 314.6 ns | slow | schematic |
| Tail at VSSL, 0.8 / 1.0 / 1.2 V in | 3.8 to 4.2 uA | 3.87 to 4.09 uA | tt | schematic |
| Total quiescent current | 50 uA | 34.1 uA | tt | schematic |
| Trimmed output error, worse output | +-3% | -0.88% | slow, 1.62 V | schematic |
| Trimmed error, 10 mismatch samples | +-3% | +0.99% | tt | schematic |
| Untrimmed error (printed) | none | -9.6% to +14.0% | all | schematic |
| Trimmed drift, 0 to 105 C (printed) | none | 25.9% | all | schematic |
| Spare trim codes | 2 min | 7 | fast | schematic |
| Largest trim step | 2% | 1.60% | fast | schematic |
| Largest trim step, 10 mismatch samples | 2% | 1.56% | tt | schematic |
| Smallest trim step, nominal / 10 samples | above 0 | 1.24% / 1.22% | slow / tt | schematic |
| Start-up after 1.62 V, later output | 20 us | 6.9 us | slow, 1 ms ramp | schematic |
| Gate load on SENSE, loop broken (printed by stab) | none | 104 fF | all | schematic |
| Offset, 3 sigma of 30 samples (stretch) | 15 mV | 7.8 mV | tt | schematic |
| Noise at 100 kHz (stretch, from .noise) | 100 nV/rtHz | 77.8 nV/rtHz | fast | schematic |
| Model against transistors | 15% | not built | | |

The adaptive cell's boost curve at tt, from `make boost`, is shown in
`doc/boost.png` (schematic). Its table is printed by the same command.

## 3. Use

Two commands cover the normal work. The first sets up the Python packages and
runs the settle bench at tt, printing the settling times.

```
make setup sim BENCH=settle CORNER=tt
```

The second runs the tests, as continuous integration does.

```
make test
```

`make boost CORNER=tt` sweeps the adaptive cell, and `make signoff` runs the
whole sign-off. `make layout` draws the core into `build/kb_core.gds`, and
`make layout-png` also renders `doc/kb_core_layout.png`. `.ci/run` installs the Python packages in a private
environment, runs the tests, runs `signoff run` on every configuration in
`signoff/` and prints the open items.

## 4. Ports

The top cell is `kb_top` in `cells/kb_top.spice`. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V for the reference, trim array and output mirrors |
| VDDL | supply | line driver supply, same voltage as VDD |
| VSS | ground | common ground and the only substrate tie |
| VSSL | ground | return of the tail and boost sinks only |
| T4..T0 | input, static | trim code, code 16 is the untrimmed default |
| MODE | input, static | 1 selects fast boost, 0 the low-power ratio (a quarter) |
| VIN | input | level to buffer, 0.8 to 1.2 V, from up to 10 kohm |
| SENSE | input | follower feedback, tied to VLINE |
| VLINE | output | bias line, 2 pF |
| IOUT1, IOUT2 | output | 5.0 uA sourced into diode-connected NMOS loads, 0.3 to 1.2 V |

## 5. Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt`, a Python with KLayout's module for
the layout (`PYTHON_EXE`, by default `/opt/eda/bin/python3`), and `signoff`,
the sign-off command installed on the machine. `signoff` judges every row of the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. This
revision ends with SIGNOFF OPEN, because the items in `signoff/pending` are
still open.

## 6. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and kb_core and kb_top |
| benches/ | ngspice testbenches and the shared load fixture |
| korebias/ | measurement, trim script and trim testbench (Python) |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| tools/boost.py | adaptive cell sweep and step (`make boost`) |
| layout/kb_core.py | the drawn core, kb_ota and kb_adapt (`make layout`) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review record, design notes, boost plot, core layout picture |
