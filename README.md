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
a 0.4 V step on the line settles to 1% in about 145 ns at typical while the
tail rests at 4 uA.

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
 | kb_ota   folded cascode, lvt pair, 3.8 uA static tail  ---------------> VLINE
 | kb_adapt cross-coupled boost into the tail and folds   <- MODE        |
 +-----------------------------------------------------------------------+
        ^ VIN (via 10 kohm)      ^ SENSE (tied to VLINE)
```

## 2. Results

The figures below come from the CI run of this revision (`.ci/run`, which runs
`signoff run signoff/kb_core.toml` and `signoff run signoff/korebias.toml`).
The line driver kb_core is simulated from its extracted layout (capacitance
only) and the other blocks from their schematics with junction areas and
estimated wire loads. signoff names every figure of the models configuration
"schematic", so the source column gives the netlist that was simulated. Each
figure is the worst over the five CI corners unless the row names fewer: tt
(1.80 V, 27 C), slow (ss, high passives, 1.62 V, 0 C), fast (ff, low
passives, 1.98 V, 105 C), cross_hot (ff, high passives, 1.62 V, 105 C) and
cross_cold (ss, low passives, 1.62 V, 0 C). Mismatch rows use fixed seeds. The
model's figures come from the model bench, which builds the model from block
simulations of the extracted core and compares it with a transistor step.

| Figure | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Fast rise, 0.8 to 1.2 V, 1% | 250 ns | 88.3 ns | tt | extracted core | korebias CI |
| Fast fall, 1.2 to 0.8 V, 1% | 250 ns | 144.9 ns | tt | extracted core | korebias CI |
| Fast rise / fall, all corners | 250 ns | 137.8 / 190.2 ns | slow | extracted core | korebias CI |
| Fast settling, larger of both (core_settle) | 250 ns | 190.2 ns | slow | extracted core | kb_core CI |
| Fast rise / fall, 5 mismatch samples at tt, slow, cross_hot, cross_cold | 250 ns | 157.7 / 214.3 ns | slow | extracted core | korebias CI |
| Overshoot of the 0.4 V step, fast / low-power | 5% | 0.84% / 0.22% | fast | extracted core | korebias CI |
| Fast overshoot, 5 mismatch samples at slow, cross_hot, cross_cold | 5% | 1.09% | cross_cold | extracted core | korebias CI |
| Phase margin, fast / low-power | 60 deg min | 77.2 / 77.2 deg | cross_cold | extracted core | korebias CI |
| Peak VSSL current of the falling step, fast over low-power | 3 min | 3.15 (3.40 at tt) | fast | extracted core | korebias CI |
| Low-power rise / fall (printed) | none | 182.5 / 253.4 ns | slow | extracted core | korebias CI |
| Tail at VSSL, 0.8 / 1.0 / 1.2 V in | 3.8 to 4.2 uA | 3.84 to 4.11 uA | tt | extracted core | korebias CI |
| Total quiescent current | 50 uA | 32.5 uA | tt | extracted core and schematics | korebias CI |
| Trimmed output error, worse output | +-3% | +0.84% | fast, 1.98 V | schematic | korebias CI |
| Trimmed error, 10 mismatch samples | +-3% | -1.15% / -1.47% | tt / cross_cold | schematic | korebias CI |
| Untrimmed error (printed) | none | -12.1% to +20.2% | cross_hot / cross_cold | schematic | korebias CI |
| Trimmed drift, 0 to 105 C (printed) | none | 26.9% to 27.1% | all | schematic | korebias CI |
| Trimmed drift, 0 to 105 C, reference model | none | 28.1% | all | model | korebias CI, trim bench |
| Spare trim codes, nominal / 10 samples | 2 min | 4 / 3 | cross_cold | schematic | korebias CI |
| Largest trim step, nominal / 10 samples | 2% | 1.73% / 1.85% | cross_cold | schematic | korebias CI |
| Smallest trim step, nominal / 10 samples | above 0 | 1.17% / 1.27% | cross_hot / tt | schematic | korebias CI |
| Start-up after 1.62 V, later output | 20 us | 7.4 us | slow, 1 us ramp | schematic | korebias CI |
| Offset, 3 sigma of 30 samples (stretch) | 15 mV | 7.9 mV | tt | extracted core | korebias CI |
| Noise at 100 kHz (stretch, from .noise) | 100 nV/rtHz | 82.5 nV/rtHz | cross_hot | extracted core | korebias CI |
| Core area (printed) | none | 16613 um2 | | layout | kb_core CI |
| DRC (KLayout and Magic) / LVS / extraction | zero, match | zero / match / 1082 fF wiring | | layout | kb_core CI |
| Fast settling, model against transistors (larger error of both steps) | 15% | 9.3% on the rise (80.0 against 88.3 ns), 3.9% on the fall | tt | model on the extracted core | korebias CI, model bench |
| Wake recovery, model against transistors (printed) | none | 112.7 against 226.2 ns | tt | model on the extracted core | korebias CI, model bench |
| Low-power settling, model against transistors | none | 1.9% | tt | model on the extracted core | korebias CI, model bench |
| Wake recovery, 1 pF at 0 V onto the line at 0.8, 1.0, 1.2 V, fast (open) | 250 ns | 389.0 ns | slow, 1.0 V | extracted core | korebias CI |
| Recovery after 0.4 pC drawn / pushed, fast | 250 ns | 203.6 / 195.5 ns | slow, 0.8 V | extracted core | korebias CI |
| VIN pin excursion, steps / wake and kicks (open) | 50 mV | 109.2 / 79.6 mV | tt / fast, 1.2 V | extracted core | korebias CI |
| Rest tail over 0.8 x IOUT1, nominal / 20 samples (open) | 1.2 | 1.27 / 1.81 | fast | extracted core | korebias CI |
| Tail with VSSL 20 mV below / above VSS (open) | 3.8 to 4.2 uA | 7.22 / 2.16 uA | tt | extracted core | korebias CI |
| Fast settling with VSSL 20 mV off VSS (open) | 250 ns | 340.1 ns | slow, +20 mV | extracted core | korebias CI |
| Extra VDDL charge of a fast step / low-power over fast (open) | 5 pC / 0.7 | 12.07 pC / 1.03 | fast / slow | extracted core | korebias CI |
| Fast over low-power peak VSSL current, 5 samples (open) | 3 min | 2.94 | cross_cold | extracted core | korebias CI |
| Planted faults: trim_weight, mode_dead / pair_cross | caught | caught / caught | | schematic and layout | korebias CI / kb_core CI |

The quiescent current comes from the extracted core on VDDL and the schematic
blocks on VDD. The crossings outside CI are recorded in doc/crossings.rst
(`make crossings`), where every row and the 50 mV saturation rule hold. The
adaptive cell's boost curve at tt, from `make boost`, is shown in
doc/boost.png (extracted core), and the drawn core in doc/kb_core_layout.png.
The datasheet, doc/datasheet.rst, gives every figure at each corner in both
modes, with its tables generated from the sign-off results.

## 3. Use

Two commands cover the normal work. The first installs the Python packages
into a private environment, `build/venv`, the same one that `.ci/run` uses, so
it also works where the system Python refuses pip installs.

```
make setup
. build/venv/bin/activate
```

Keep the environment active for the other commands, because the `signoff`
benches call `python3` for their measurements and the trim script. The second
command runs the unit tests, as `.ci/run` does.

```
make test
```

The whole check runs as continuous integration runs it with `.ci/run`. It
installs the packages into `build/venv` (KLayout's module among them), runs
the tests, draws the core, runs `signoff run` on every configuration in
`signoff/` and prints the open items.

Other targets serve the design work. `make sim BENCH=settle CORNER=tt` runs
one bench at one corner. `make boost` sweeps the adaptive cell inside the
drawn core at every CI corner (`CORNER=tt` for one), through `signoff sim
tools/boost.toml` with the model bench's own sweep and cell step decks, `make crossings` runs each block's shortest
bench at the crossings outside CI and writes doc/crossings.rst, and `make
signoff` runs the whole sign-off. `make layout` draws the core into
`build/kb_core.gds`, and `make layout-png` also renders
`doc/kb_core_layout.png`. `make plots` runs the settle, trim and model benches
at tt under `build/plots/` and draws doc/steps.png, doc/iref_temp.png and
doc/noise.png from them. `make datasheet` writes doc/datasheet_tables.rst
from `build/signoff/korebias/spec/values.csv` and
`build/signoff/kb_core/spec/values.csv`, so it needs a whole `make signoff`
of both configurations first (`CONFIG=signoff/kb_core.toml` for the core).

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
with the packages in `requirements.txt` (installed into `build/venv` by `make
setup`), a Python with KLayout's module for
the layout (`PYTHON_EXE`, by default `/opt/eda/bin/python3`), and `signoff`,
the sign-off command installed on the machine, which also runs Magic, netgen
and KLayout for the drawn core. `signoff` judges every row of the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. In this revision kb_core ends with SIGNOFF PASS and korebias with
SIGNOFF OPEN. Every row of the specification is met, and the open items in
`signoff/pending` are the project's own targets, the line driver's rows on the
die among them. CI prints them after the sign-off.

## 6. Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and kb_core and kb_top |
| benches/ | ngspice testbenches and the shared load fixture |
| korebias/ | measurement, trim script, trim and model testbenches, and the model (Python) |
| tests/ | unit tests, their inputs in tests/cases, planted faults in tests/faults |
| tools/boost.py, tools/boost.toml | adaptive cell sweep and step on the core, run by signoff (`make boost`) |
| tools/crossings.py | block benches at the crossings outside CI (`make crossings`) |
| layout/kb_core.py | the drawn core, kb_ota and kb_adapt (`make layout`) |
| signoff/ | sign-off configurations of the macro and of the drawn core, the crossed corners they share, the locked limits and the open items |
| tools/plots.py | datasheet plots from the settle, trim and model benches (`make plots`) |
| tools/datasheet.py | datasheet tables from the sign-off results (`make datasheet`) |
| doc/datasheet.rst | the datasheet, in both modes at the five CI corners |
| doc/datasheet_tables.rst | its tables, generated by tools/datasheet.py |
| doc/steps.png, doc/iref_temp.png, doc/noise.png | line steps, trimmed current over temperature and line noise, drawn by tools/plots.py |
| doc/ | also the design review record, design notes, crossing results, boost plot and core layout picture |

The macro has no logic: trim and mode are static pins that gate switches
directly. It therefore has no RTL, no logic testbench and no OpenROAD flow,
and its views are the schematics, the drawn core, the benches and the model.
