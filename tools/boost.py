#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# boost.py  adaptive cell boost sweep and step
# ------------------------------------------------------------------------------
"""Design bench of the adaptive cell inside kb_core, outside sign-off.

Runs as a signoff command bench (`make boost`), so it simulates the same core
netlist, extracted once drawn, through the same header as the model bench,
with the model bench's own sweep and cell step decks. The boost is the VSSL
current above its value at Vd = 0. The collapse lag is the time by which the
cell step's boost falls through a level after the error has fallen to the Vd
where the static curve gives that level.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korebias import measure, model, modelbench, trimbench  # noqa: E402

LINE_RANGE = (0.8, 1.2)
TABLE_VD = (-0.4, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
CHECK_VD = (0.15, 0.25, 0.4)
COLLAPSE_UA = (4.0, 1.0)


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


def print_tables(corner, curves):
    print(f"boost into VSSL (uA) at {corner}; Vd = INP - INN, "
          f"* where the line would leave {LINE_RANGE[0]} to {LINE_RANGE[1]} V")
    print("mode level " + " ".join(f"{vd:>7.2f}" for vd in TABLE_VD))
    for (mode, level), (vd, boost, _, _) in curves.items():
        values = np.interp(TABLE_VD, vd, boost) * 1e6
        marks = ["" if in_line_range(level, x) else "*" for x in TABLE_VD]
        print(f"{mode:<4} {level:5.1f} " + " ".join(f"{v:6.2f}{m:1}" for v, m in zip(values, marks)))

    print("least boost (uA) at |Vd| inside the line range, peak boost and peak line current")
    print("mode level " + " ".join(f"{x:>6.2f}" for x in CHECK_VD) + "   peak   line")
    for (mode, level), (vd, boost, output, _) in curves.items():
        cells = []
        for x in CHECK_VD:
            sides = [np.interp(sign * x, vd, boost) * 1e6 for sign in (-1, 1)
                     if in_line_range(level, sign * x)]
            cells.append(f"{min(sides):6.2f}" if sides else f"{'-':>6}")
        inside = in_line_range(level, vd)
        print(f"{mode:<4} {level:5.1f} " + " ".join(cells)
              + f" {boost[inside].max() * 1e6:6.1f} {np.abs(output[inside]).max() * 1e6:6.1f}")


def print_step(curves, step):
    time = measure.column(step, "time")
    error = np.abs(measure.column(step, "v(inp)") - measure.column(step, "v(inn)"))
    tail = measure.column(step, "i(vssl)")
    starts = modelbench.CELL_STEP_S
    lags = {}
    for label, start, end, level in (("rise", starts[0], starts[1], 1.2), ("fall", starts[1], time[-1], 0.8)):
        vd, static, _, rest = curves["fast", level]
        boost = tail - rest
        window = (time >= start) & (time <= end)
        peak = boost[window].max()
        onset = time[window][np.argmax(boost[window] > 0.5 * peak)] - start
        t_peak = time[window][np.argmax(boost[window])]
        print(f"step {label}: peak boost {peak * 1e6:.1f} uA, half of peak after {onset * 1e9:.1f} ns")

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
            if target == COLLAPSE_UA[0]:
                lags[label] = (t_boost - t_error) * 1e9
            print(f"step {label}: error closes to {vd_target * 1e3:.0f} mV "
                  f"(static boost {target:g} uA) at {(t_error - start) * 1e9:.1f} ns, "
                  f"boost below {target:g} uA at {(t_boost - start) * 1e9:.1f} ns, "
                  f"collapse lag {(t_boost - t_error) * 1e9:.1f} ns")
    return lags


def plot(path, corner, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for (mode, level), (vd, boost, _, _) in curves.items():
        if mode == "lp" and level != 1.0:
            continue
        inside = in_line_range(level, vd)
        style = "-" if mode == "fast" else "--"
        axes.semilogy(vd[inside], np.clip(boost[inside], 1e-9, None) * 1e6, style,
                      label=f"{mode}, INP = {level:.1f} V")
    axes.set_xlabel("Vd = INP - INN (V)")
    axes.set_ylabel("tail boost (uA)")
    axes.set_title(f"kb_core boost, extracted, {corner} (tools/boost.py)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"plot: {path}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"error: run through signoff sim ({error} not set)", file=sys.stderr)
        return 2
    try:
        trimbench.simulate(folder, "sweep.sp", modelbench.sweep_deck(header, netlist))
        trimbench.simulate(folder, "step.sp", modelbench.cell_step_deck(header, netlist))
        curves = {}
        for (mode, level), (vd, tail, output) in modelbench.read_sweeps(folder).items():
            rest = float(np.interp(0.0, vd, tail))
            curves[mode, level] = (vd, tail - rest, output, rest)
        print_tables(corner, curves)
        lags = print_step(curves, measure.read_wrdata(folder / "step_fast.dat"))

        # figures for the sign-off table
        for mode in ("fast", "lp"):
            peak = max(np.abs(curves[mode, level][1]).max() for level in (0.8, 1.2))
            print(f"{mode}_peak_boost_ua = {peak * 1e6:.2f}")
        for label, lag in lags.items():
            print(f"collapse_{label}_ns = {lag:.1f}")
        if corner == "tt":
            plot(ROOT / "doc" / "boost.png", corner, curves)
    except (trimbench.BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
