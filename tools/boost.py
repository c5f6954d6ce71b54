#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# boost.py  adaptive cell boost sweep and step
# ------------------------------------------------------------------------------
"""Design bench of kb_adapt, outside sign-off.

The cell is swept against Vd = V1 - V2 with V1 held at each rest level, TAIL
held where the follower's input pair would hold it, and both OTA boost legs
emulated at BOOSTP. The boost is the current that the cell sinks from TAIL.
A second run steps V1 by 0.4 V with V2 following through a 36 ns lag. The
collapse lag is the time by which the step's boost falls through a level
after the error has fallen to the Vd where the static curve gives that level.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korebias.measure import read_wrdata, column  # noqa: E402

CONFIG = ROOT / "signoff" / "korebias.toml"
LEVELS = (0.8, 1.0, 1.2)
LINE_RANGE = (0.8, 1.2)
TAIL_DROP = 0.3          # follower pair's common source below V1
LEG_DRAIN = 0.9          # OTA folding node level
TABLE_VD = (-0.4, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
CHECK_VD = (0.15, 0.25, 0.4)
COLLAPSE_UA = (4.0, 1.0)  # boost levels at which the step's lag is taken


def read_corners(path=CONFIG):
    """Corners of the sign-off configuration and the files that it includes."""
    text = tomllib.loads(Path(path).read_text())
    corners = {}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners.update(read_corners(ROOT / name))
    for entry in text.get("corner", []):
        corners[entry["name"]] = {
            "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
            "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
    return corners


CORNERS = read_corners()


def header(corner):
    spec = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = "res_{}__cap_{}".format(*("typical" if spec[key] == "nom" else spec[key]
                                       for key in ("res", "cap")))
    # the same model files, in the same order, as the sign-off runs use
    files = [f"continuous/parameters_fet_{spec['process']}.spice",
             f"continuous/parameters_res_{spec['res']}.spice",
             f"continuous/parameters_cap_{spec['cap']}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{spec['process']}.spice", f"corners/{spec['process']}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
    return "\n".join(lines)


def leg_device():
    """Model and sizes of the OTA's boost leg, read from cells/kb_ota.spice."""
    for line in (ROOT / "cells" / "kb_ota.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == "Xboost_p":
            return " ".join(fields[5:])
    sys.exit("no Xboost_p in cells/kb_ota.spice")


def fixture():
    leg = leg_device()
    return f"""
.include {ROOT}/cells/kb_adapt.spice
.param fast=1 level=1.0 vd=0
Vddl vddl 0 {{vdd}}
Vmode mode 0 {{fast*vdd}}
Vssl vssl 0 0
xa vddl vssl 0 v1 v2 mode tail boostp kb_adapt

* OTA boost legs, drains held at the folding node level
xleg1 leg1 boostp vddl vddl {leg}
xleg2 leg2 boostp vddl vddl {leg}
Vleg1 leg1 0 {LEG_DRAIN}
Vleg2 leg2 0 {LEG_DRAIN}
"""


def sweep_deck(corner):
    runs = []
    for fast in (1, 0):
        for level in LEVELS:
            tag = f"{'fast' if fast else 'lp'}_{level:.1f}"
            runs.append(f"""alterparam fast = {fast}
alterparam level = {level}
reset
dc Vd -0.5 0.5 0.01
let boost = -i(vtail)
wrdata sweep_{tag}.dat boost""")
    return f"""* boost sweep
{header(corner)}
{fixture()}
Vlevel v1 0 {{level}}
Vd v1 v2 0
Vtail tail 0 {{level - {TAIL_DROP}}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def step_deck(corner):
    return f"""* boost step
{header(corner)}
{fixture()}
Vstep v1 0 PWL(0 0.8 100n 0.8 101n 1.2 1.1u 1.2 1.101u 0.8)
Rlag v1 v2 36k
Clag v2 0 1p
Btail tail 0 v = v(v1) - {TAIL_DROP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2u 0 0.2n
let boost = -i(btail)
wrdata step.dat v(v1) v(v2) boost
.endc
.end
"""


def run(folder, name, text):
    # the start-up lines of the sign-off runs; without them nf and binning differ
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed on {folder / name}")


def in_line_range(level, vd):
    line = level - vd
    return (line >= LINE_RANGE[0] - 1e-9) & (line <= LINE_RANGE[1] + 1e-9)


def crossing(time, value, level, start):
    """First time after start at which value falls through level, or None."""
    after = np.nonzero((time >= start) & (value < level))[0]
    if len(after) == 0:
        return None
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return time[index]
    share = (value[index - 1] - level) / (value[index - 1] - value[index])
    return time[index - 1] + share * (time[index] - time[index - 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--plot", default=None,
                        help="plot file; doc/boost.png at tt, none elsewhere unless given")
    arguments = parser.parse_args()
    plot = arguments.plot
    if plot is None and arguments.corner == "tt":
        plot = str(ROOT / "doc" / "boost.png")

    folder = ROOT / "build" / "boost" / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, "sweep.sp", sweep_deck(arguments.corner))
    run(folder, "step.sp", step_deck(arguments.corner))

    # sweep table
    curves = {}
    for mode in ("fast", "lp"):
        for level in LEVELS:
            data = read_wrdata(folder / f"sweep_{mode}_{level:.1f}.dat")
            curves[mode, level] = (column(data, "v-sweep"), column(data, "boost"))
    print(f"boost into the tail sink (uA) at {arguments.corner}; Vd = V1 - V2, "
          f"* where the line would leave {LINE_RANGE[0]} to {LINE_RANGE[1]} V")
    print("mode level " + " ".join(f"{vd:>7.2f}" for vd in TABLE_VD))
    for (mode, level), (vd, boost) in curves.items():
        values = np.interp(TABLE_VD, vd, boost) * 1e6
        marks = ["" if in_line_range(level, x) else "*" for x in TABLE_VD]
        print(f"{mode:<4} {level:5.1f} " + " ".join(f"{v:6.2f}{m:1}" for v, m in zip(values, marks)))

    # least boost at each error inside the line range
    print("least boost (uA) at |Vd| inside the line range, and peak")
    print("mode level " + " ".join(f"{x:>6.2f}" for x in CHECK_VD) + "   peak")
    for (mode, level), (vd, boost) in curves.items():
        cells = []
        for x in CHECK_VD:
            sides = [np.interp(sign * x, vd, boost) * 1e6 for sign in (-1, 1)
                     if in_line_range(level, sign * x)]
            cells.append(f"{min(sides):6.2f}" if sides else f"{'-':>6}")
        inside = in_line_range(level, vd)
        print(f"{mode:<4} {level:5.1f} " + " ".join(cells) + f" {boost[inside].max() * 1e6:6.1f}")

    # step onset and collapse
    step = read_wrdata(folder / "step.dat")
    time = column(step, "time")
    boost = column(step, "boost")
    error = np.abs(column(step, "v(v1)") - column(step, "v(v2)"))
    rest = np.interp(90e-9, time, boost)
    for label, start, end, level in (("rise", 100e-9, 1.1e-6, 1.2), ("fall", 1.1e-6, 2e-6, 0.8)):
        window = (time >= start) & (time <= end)
        peak = boost[window].max()
        onset = time[window][np.argmax(boost[window] > rest + 0.5 * (peak - rest))] - start
        print(f"step {label}: rest {rest * 1e6:.2f} uA, peak {peak * 1e6:.1f} uA, "
              f"half of peak after {onset * 1e9:.1f} ns")
        t_peak = time[window][np.argmax(boost[window])]

        # boost left when the error enters the 1% settling band
        t_band = crossing(time, error, 0.004, start + 1e-9)
        t_rest = crossing(time, boost, 2 * rest, t_peak)
        if t_band is not None and t_rest is not None:
            print(f"step {label}: error within 4 mV at {(t_band - start) * 1e9:.1f} ns with "
                  f"{np.interp(t_band, time, boost) * 1e6:.2f} uA boost, boost below twice its rest "
                  f"at {(t_rest - start) * 1e9:.1f} ns")

        # lag of the collapse behind the static curve at the step's final level
        vd, static = curves["fast", level]
        side = vd >= 0 if label == "rise" else vd <= 0
        order = np.argsort(np.abs(vd[side]))
        magnitude, curve = np.abs(vd[side])[order], static[side][order]
        for target in COLLAPSE_UA:
            if curve.max() < target * 1e-6:
                continue
            vd_target = magnitude[np.argmax(curve >= target * 1e-6)]
            t_error = crossing(time, error, vd_target, t_peak)
            t_boost = crossing(time, boost, target * 1e-6, t_peak)
            if t_error is None or t_boost is None:
                print(f"step {label}: no crossing of {target:g} uA")
                continue
            print(f"step {label}: error closes to {vd_target * 1e3:.0f} mV "
                  f"(static boost {target:g} uA) at {(t_error - start) * 1e9:.1f} ns, "
                  f"boost below {target:g} uA at {(t_boost - start) * 1e9:.1f} ns, "
                  f"collapse lag {(t_boost - t_error) * 1e9:.1f} ns")

    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
        for (mode, level), (vd, boost) in curves.items():
            if mode == "lp" and level != 1.0:
                continue
            inside = in_line_range(level, vd)
            style = "-" if mode == "fast" else "--"
            axes.semilogy(vd[inside], np.clip(boost[inside], 1e-9, None) * 1e6, style,
                          label=f"{mode}, V1 = {level:.1f} V")
        axes.set_xlabel("Vd = V1 - V2 (V)")
        axes.set_ylabel("tail boost (uA)")
        axes.set_title(f"kb_adapt boost, schematic, {arguments.corner}")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(plot)
        print(f"plot: {plot}")


if __name__ == "__main__":
    main()
