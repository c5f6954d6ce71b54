#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet plots from sign-off bench runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's step, drift and noise plots from `signoff sim` runs.

Each plot reads one run folder and refuses a missing or garbled file, so a
stale or absent run never leaves an old picture in place silently.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korebias import measure, model  # noqa: E402

FIGSIZE = (5.5, 3.6)
DPI = 100
CORNER = "tt"
STEP_WINDOW_NS = (-20.0, 400.0)
STEP_V = 0.4
DRIFT_TEMPS_C = (0, 27, 55, 80, 105)
TRIM_TEMP_C = 27
NOISE_COLUMNS = ("frequency_hz", "total", "source", "kb_ref", "kb_core", "rest")
NOISE_HEADING_LINES = 2
CAPTION_SIZE = 7
NOISE_FLOOR_NV = 0.01


class PlotError(Exception):
    """A run folder or file that cannot give a plot."""


# ------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------
def run_folder(out, bench, name):
    """Folder of one nominal run under a `signoff sim --out OUT` tree."""
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing; run `signoff sim signoff/korebias.toml {bench} "
                        f"--corner {CORNER} --out {out}` first")
    return folder


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def shown(path):
    """A path as the caption gives it, relative to the project where it can be."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=CAPTION_SIZE, color="0.35", ha="left", va="bottom")


def new_figure(plt, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=FIGSIZE, dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    print(f"plot: {path}")


# ------------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------------
def read_steps(folder):
    """Per mode: the record's time, source and line, and its two step edges."""
    records = {}
    for mode in ("fast", "lp"):
        try:
            columns = measure.read_wrdata(need_file(folder / f"settle_{mode}.dat"))
            time = measure.column(columns, "time")
            source = measure.column(columns, "v(vsrc)")
            line = measure.column(columns, "v(vline)")
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        edges = measure.step_edges(time, source)
        if len(edges) != 2:
            raise PlotError(f"{folder}/settle_{mode}.dat: expected two steps, found {len(edges)}")
        records[mode] = (time, source, line, edges)
    return records


def plot_steps(plt, out, path):
    folder = run_folder(out, "settle", CORNER)
    records = read_steps(folder)

    figure, axes = new_figure(plt, 2)
    styles = {"fast": ("C0", "-", "fast"), "lp": ("C3", "--", "low-power")}
    for index, title in enumerate(("rise, 0.8 to 1.2 V", "fall, 1.2 to 0.8 V")):
        panel = axes[index]
        for mode, (time, source, line, edges) in records.items():
            t_step = edges[index][0]
            offset_ns = (time - t_step) * 1e9
            inside = (offset_ns >= STEP_WINDOW_NS[0]) & (offset_ns <= STEP_WINDOW_NS[1])
            color, style, label = styles[mode]
            panel.plot(offset_ns[inside], line[inside], style, color=color, label=label)
            if mode == "fast":
                panel.plot(offset_ns[inside], source[inside], ":", color="0.5", label="VIN source")
                final = np.interp(t_step + STEP_WINDOW_NS[1] * 1e-9, time, source)
                for bound in (final - 0.01 * STEP_V, final + 0.01 * STEP_V):
                    panel.axhline(bound, color="0.7", linewidth=0.6)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time from the edge (ns)")
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("VLINE (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Line steps, extracted core, tt (1.80 V, 27 C)", fontsize=10)
    caption(figure, f"tools/plots.py from signoff sim settle --corner tt ({shown(folder)}); "
                    "grey lines: 1% band")
    save(figure, path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# reference current against temperature
# ------------------------------------------------------------------------------
def read_drift(folder):
    """Trimmed IOUT1 (A) at each drift temperature of one trim bench run."""
    values = _read_assignments(need_file(folder / "results.txt"))
    currents = {}
    for temp in DRIFT_TEMPS_C:
        key = "trimmed_1" if temp == TRIM_TEMP_C else f"trimmed_{temp}_1"
        if key not in values:
            raise PlotError(f"{folder}/results.txt: no {key}")
        if not values[key] > 0:
            raise PlotError(f"{folder}/results.txt: {key} = {values[key]:g} is not a current")
        currents[temp] = values[key]
    return currents


def _read_assignments(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise PlotError(f"{path}: unparsed line '{line}'")
        try:
            values[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise PlotError(f"{path}: unparsed value in '{line}'") from None
    return values


def plot_drift(plt, out, path):
    folder = run_folder(out, "trim", f"{CORNER}_temp_{TRIM_TEMP_C}_vdd_1.8")
    currents = read_drift(folder)
    try:
        coefficients = model.resistor_coefficients(model.kit_resistor_files())
        temps, modelled = model.drift_curve(currents[TRIM_TEMP_C], coefficients)
    except model.ModelError as error:
        raise PlotError(str(error)) from None

    figure, axes = new_figure(plt)
    panel = axes[0]
    panel.plot(temps, modelled * 1e6, "-", color="C0",
               label="model, from the 27 C point and the kit's res_high_po coefficients")
    panel.plot(list(currents), [value * 1e6 for value in currents.values()], "o", color="C3",
               label="transistors, trim bench")
    panel.axhline(5.0, color="0.6", linewidth=0.6)
    panel.set_xlabel("temperature (C)")
    panel.set_ylabel("trimmed IOUT1 (uA)")
    panel.set_title("Trimmed output current, schematic reference and model, tt", fontsize=10)
    panel.grid(True, alpha=0.3)
    panel.legend(fontsize=7, loc="upper left")
    caption(figure, f"tools/plots.py from signoff sim trim --corner tt ({shown(folder)}), "
                    "supply 1.80 V")
    save(figure, path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# line noise
# ------------------------------------------------------------------------------
def read_spectrum(path):
    """Columns of the model's noise_spectrum.txt, by name."""
    lines = need_file(path).read_text().splitlines()
    if len(lines) < NOISE_HEADING_LINES + 1 + model.NOISE_MIN_POINTS:
        raise PlotError(f"{path}: {len(lines)} lines, too short for a spectrum")
    if not all(line.startswith("#") for line in lines[:NOISE_HEADING_LINES]):
        raise PlotError(f"{path}: the first {NOISE_HEADING_LINES} lines are not its heading")
    names = tuple(lines[NOISE_HEADING_LINES].split())
    if names != NOISE_COLUMNS:
        raise PlotError(f"{path}: columns {names}, expected {NOISE_COLUMNS}")
    try:
        rows = np.array([[float(word) for word in line.split()]
                         for line in lines[NOISE_HEADING_LINES + 1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise PlotError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(rows)) or np.any(rows < 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{path}: negative, non-finite or unordered value")
    return {name: rows[:, index] for index, name in enumerate(names)}


def plot_noise(plt, out, path):
    folder = run_folder(out, "model", CORNER)
    spectrum = read_spectrum(folder / "noise_spectrum.txt")
    frequency = spectrum["frequency_hz"]

    figure, axes = new_figure(plt)
    panel = axes[0]
    panel.loglog(frequency, spectrum["total"] * 1e9, "-", color="k", linewidth=1.6, label="total")
    labels = {"source": "10 kohm source", "kb_ref": "kb_ref", "kb_core": "kb_core (OTA and cell)",
              "rest": "other devices"}
    for name, label in labels.items():
        panel.loglog(frequency, spectrum[name] * 1e9, "--", label=label)
    panel.set_ylim(bottom=NOISE_FLOOR_NV)
    panel.axvline(model.NOISE_SPOT_HZ, color="0.6", linewidth=0.6)
    panel.set_xlabel("frequency (Hz)")
    panel.set_ylabel("VLINE noise (nV/rtHz)")
    panel.set_title("Line noise, model from .noise of the extracted core, tt, fast mode", fontsize=10)
    panel.grid(True, which="both", alpha=0.3)
    panel.legend(fontsize=7, loc="lower left")
    caption(figure, f"tools/plots.py from signoff sim model --corner tt ({shown(folder)}), "
                    f"cut at {NOISE_FLOOR_NV:g} nV/rtHz")
    save(figure, path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--settle", default=ROOT / "build/plots/settle", type=Path,
                        help="--out folder of the settle bench run")
    parser.add_argument("--trim", default=ROOT / "build/plots/trim", type=Path,
                        help="--out folder of the trim bench run")
    parser.add_argument("--model", default=ROOT / "build/plots/model", type=Path,
                        help="--out folder of the model bench run")
    parser.add_argument("--doc", default=ROOT / "doc", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plot_steps(plt, arguments.settle.resolve(), arguments.doc / "steps.png")
        plot_drift(plt, arguments.trim.resolve(), arguments.doc / "iref_temp.png")
        plot_noise(plt, arguments.model.resolve(), arguments.doc / "noise.png")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
