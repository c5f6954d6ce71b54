# ------------------------------------------------------------------------------
# measure.py  settling, overshoot, start-up and saturation figures
# ------------------------------------------------------------------------------
"""Figures of the korebias benches, read from ngspice output files.

Every reader refuses a missing, empty or garbled file, because a figure that
cannot be measured must fail its row rather than pass it.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

STEP_BAND = 0.01            # settling band, share of the step
START_BAND = 0.02           # start-up band, share of the reference current
SUPPLY_GOOD_V = 1.62        # start-up is timed from this supply level
REFERENCE_RANGE_UA = (2.5, 7.5)
OFF_CURRENT_A = 1e-9        # devices below this are off by design at rest
MIN_ROWS = 10


class MeasureError(Exception):
    """A waveform or report that cannot give a figure."""


# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < MIN_ROWS + 1:
        raise MeasureError(f"{path}: {len(lines)} lines, too short")

    names = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")

    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    time = rows[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; have {sorted(columns)}") from None


# ------------------------------------------------------------------------------
# step response
# ------------------------------------------------------------------------------
def _window(time, t_start, t_end):
    if not time[0] <= t_start < t_end <= time[-1]:
        raise MeasureError(f"window {t_start:g}..{t_end:g} s outside the record")
    return (time >= t_start) & (time <= t_end)


def settling_time(time, value, t_step, t_end, start, final_target, band_share=STEP_BAND):
    """Time from t_step until value stays within band_share of the step of its own final value.

    The final value is the record's value at t_end, so a follower's offset is not
    counted as a settling error. Returns the whole window when the value never
    enters the band for good before the window's last tenth.
    """
    step = final_target - start
    if step == 0:
        raise MeasureError("zero step")
    band = abs(step) * band_share
    inside = _window(time, t_step, t_end)
    t = time[inside]
    y = value[inside]
    final = np.interp(t_end, time, value)

    outside = np.abs(y - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(t):
        return t_end - t_step

    # enter the band between the last sample outside and the next
    error_a = abs(y[last] - final) - band
    error_b = abs(y[last + 1] - final) - band
    share = error_a / (error_a - error_b) if error_a != error_b else 1.0
    t_enter = t[last] + share * (t[last + 1] - t[last])
    if t_enter > t_step + 0.9 * (t_end - t_step):
        return t_end - t_step
    return t_enter - t_step


def overshoot_pct(time, value, t_step, t_end, start, final_target):
    """Largest excursion beyond the final value in the step's direction, as a share of the step; 0 if none."""
    step = final_target - start
    if step == 0:
        raise MeasureError("zero step")
    inside = _window(time, t_step, t_end)
    final = np.interp(t_end, time, value)
    beyond = (value[inside] - final) * math.copysign(1.0, step)
    return max(0.0, float(beyond.max())) / abs(step) * 100.0


def step_edges(time, source, threshold=1e-3):
    """Start times of the source's steps, each where it leaves its previous level."""
    edges = []
    level = source[0]
    moving = False
    for index in range(1, len(time)):
        if not moving and abs(source[index] - level) > threshold:
            edges.append((time[index - 1], level))
            moving = True
        elif moving and abs(source[index] - source[index - 1]) < 1e-9:
            level = source[index]
            moving = False
    return edges


def worst(values):
    """Largest of the figures; refuses an empty list or a non-finite entry."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"cannot take the worst of {values}")
    return max(values)


# ------------------------------------------------------------------------------
# settle bench
# ------------------------------------------------------------------------------
def settle_steps(columns, source="v(vsrc)"):
    """Each step of one mode's record by direction: (t_step, t_end, start, final_target)."""
    time = column(columns, "time")
    vsrc = column(columns, source)
    edges = step_edges(time, vsrc)
    if len(edges) != 2:
        raise MeasureError(f"expected a rising and a falling step, found {len(edges)}")

    steps = {}
    bounds = [edges[1][0], time[-1]]
    for (t_step, start), t_end in zip(edges, bounds):
        final_target = np.interp(t_end, time, vsrc)
        direction = "rise" if final_target > start else "fall"
        if direction in steps:
            raise MeasureError("both steps go the same way")
        steps[direction] = (t_step, t_end, start, final_target)
    return steps


def settle_figures(columns, source="v(vsrc)", line="v(vline)"):
    """Rise and fall settling (ns) and worst overshoot (%) of one mode's record."""
    time = column(columns, "time")
    vline = column(columns, line)
    figures = {}
    overshoots = []
    for direction, (t_step, t_end, start, final_target) in settle_steps(columns, source).items():
        figures[direction] = settling_time(time, vline, t_step, t_end, start, final_target) * 1e9
        overshoots.append(overshoot_pct(time, vline, t_step, t_end, start, final_target))
    figures["overshoot"] = worst(overshoots)
    return figures


def fall_peak(columns, source="v(vsrc)", current="i(vssl)"):
    """Largest current (A) out of the VSSL pin during the falling step of one mode's record."""
    time = column(columns, "time")
    value = column(columns, current)
    t_step, t_end, _, _ = settle_steps(columns, source)["fall"]
    return float(value[_window(time, t_step, t_end)].max())


def mode_ratio(fast_peak, lp_peak):
    """Fast over low-power peak; refuses a peak that is not a current out of the pin."""
    for name, peak in (("fast", fast_peak), ("low-power", lp_peak)):
        if not (math.isfinite(peak) and peak > 0):
            raise MeasureError(f"{name} peak current {peak:g} A does not flow out of VSSL")
    return fast_peak / lp_peak


# ------------------------------------------------------------------------------
# start-up bench
# ------------------------------------------------------------------------------
def start_time(time, supply, current, reference, supply_good=SUPPLY_GOOD_V, band_share=START_BAND):
    """Time from the supply reaching supply_good until current stays within the band of reference.

    Returns None when the current is outside the band at the record's end, so a
    reference that never starts can never pass.
    """
    if reference <= 0:
        raise MeasureError(f"reference current {reference:g} is not positive")
    good = np.nonzero(supply >= supply_good)[0]
    if len(good) == 0:
        raise MeasureError("supply never reaches its good level")
    t_good = time[good[0]]

    band = reference * band_share
    outside = np.abs(current - reference) > band
    outside[: good[0]] = True
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, time[last + 1] - t_good)


def read_reference(path):
    """Output currents (A) of the reference run, 'name = value' per line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in '{line}'") from None
    for name in ("iout1", "iout2"):
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f"{path}: no finite {name}")
        low, high = REFERENCE_RANGE_UA
        if not low <= values[name] * 1e6 <= high:
            raise MeasureError(f"{path}: {name} = {values[name]:g} A, outside the range of a running reference")
    return values


def startup_figures(folder):
    folder = Path(folder)
    reference = read_reference(folder / "startup_reference.txt")
    times = []
    notes = []
    for run in ("zero", "ramp"):
        columns = read_wrdata(folder / f"startup_{run}.dat")
        time = column(columns, "time")
        supply = column(columns, "v(vdd)")
        for output in ("iout1", "iout2"):
            current = column(columns, f"i(vm{output[-1]})")
            t = start_time(time, supply, current, reference[output])
            if t is None:
                notes.append(f"{output} never reached its reference in the {run} run")
                t = time[-1] - time[np.nonzero(supply >= SUPPLY_GOOD_V)[0][0]]
            times.append(t)
    return worst(times) * 1e6, notes


# ------------------------------------------------------------------------------
# saturation margin
# ------------------------------------------------------------------------------
# Devices that are not in saturation by design, matched against the instance
# path of the benches' kb_top instance xt.
EXEMPT = [
    (r"^m\.xt\.xtr\.xs\d\.", "trim series switch, in triode when on"),
    (r"^m\.xt\.xr\.xps\.", "start-up sense copy, pulled to VDD once running"),
    (r"^m\.xt\.xc\.xa\.xmsw\.", "mode switch, in triode when on"),
]

# The extracted core is flat and its devices are renumbered, so there its
# switches are found by the static pin on their gate.
EXEMPT_GATES = {"MODE": "mode switch, in triode when on"}
CORE = ("kb_core", "m.xt.xc.")


def read_show(path):
    """Per device: vds, vdsat and id, from ngspice 'show all : vds vdsat id' output."""
    devices = {}
    names = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif names and fields[0] in ("vds", "vdsat", "id"):
            if len(fields) - 1 != len(names):
                raise MeasureError(f"{path}: '{fields[0]}' row does not match the devices")
            for name, text in zip(names, fields[1:]):
                if name.startswith("m."):
                    try:
                        devices.setdefault(name, {})[fields[0]] = float(text)
                    except ValueError:
                        raise MeasureError(f"{path}: unparsed {fields[0]} of {name}") from None
    return devices


def gated_switches(netlist):
    """Device name prefixes of the core's instances whose gate is a static pin in EXEMPT_GATES."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cell, prefix = CORE
    inside = False
    found = set()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and fields[2] in EXEMPT_GATES:
            found.add(f"{prefix}{keyword}.")
    return found


def least_margin(folder, netlist=None):
    """Least |vds| - |vdsat| (V) over every conducting device not exempt by design."""
    files = sorted(Path(folder).glob("show*.txt"))
    if not files:
        raise MeasureError(f"{folder}: no device report")
    switches = gated_switches(netlist) if netlist else set()
    least = None
    for path in files:
        devices = read_show(path)
        if not devices:
            raise MeasureError(f"{path}: no devices")
        for name, values in devices.items():
            if any(re.search(pattern, name) for pattern, _ in EXEMPT):
                continue
            if any(name.startswith(switch) for switch in switches):
                continue
            if set(values) != {"vds", "vdsat", "id"}:
                raise MeasureError(f"{path}: incomplete values for {name}")
            if abs(values["id"]) < OFF_CURRENT_A:
                continue
            margin = abs(values["vds"]) - abs(values["vdsat"])
            if least is None or margin < least[0]:
                least = (margin, name, path.name)
    if least is None:
        raise MeasureError(f"{folder}: no conducting device")
    return least


def print_margin(folder):
    margin, name, source = least_margin(folder, os.environ.get("SIGNOFF_NETLIST"))
    print(f"sat_margin_mv = {margin * 1e3:.1f}")
    print(f"least saturation margin at {name} in {source}")


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2 or argv[1] not in ("settle", "startup", "margin"):
        print("usage: python3 -m korebias.measure settle|startup|margin (reads $SIGNOFF_DIR or .)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "settle":
            peaks = {}
            for mode in ("fast", "lp"):
                columns = read_wrdata(folder / f"settle_{mode}.dat")
                figures = settle_figures(columns)
                print(f"{mode}_rise_ns = {figures['rise']:.2f}")
                print(f"{mode}_fall_ns = {figures['fall']:.2f}")
                print(f"{mode}_overshoot_pct = {figures['overshoot']:.3f}")
                if mode == "fast":
                    print(f"fast_settle_ns = {worst([figures['rise'], figures['fall']]):.2f}")
                peaks[mode] = fall_peak(columns)
            ratio = mode_ratio(peaks["fast"], peaks["lp"])
            print(f"fast_fall_peak_ua = {peaks['fast'] * 1e6:.3f}")
            print(f"lp_fall_peak_ua = {peaks['lp'] * 1e6:.3f}")
            print(f"mode_peak_ratio = {ratio:.3f}")
        elif argv[1] == "startup":
            t_start, notes = startup_figures(folder)
            for note in notes:
                print(f"note: {note}")
            print(f"t_start_us = {t_start:.3f}")
        print_margin(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
