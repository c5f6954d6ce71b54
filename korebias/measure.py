# ------------------------------------------------------------------------------
# measure.py  settling, disturbance, start-up and saturation figures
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
REST_BAND = 0.01            # recovery band of a disturbance, share of the rest level
START_BAND = 0.02           # start-up band, share of the reference current
REST_SPAN_S = 200e-9        # rest levels are means over this span
CHARGE_SPAN_S = 1e-6        # step charge, from the edge over this span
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


def window_integral(time, value, t_start, t_end):
    """Integral of value over time from t_start to t_end, the ends interpolated."""
    inside = _window(time, t_start, t_end)
    t = np.concatenate([[t_start], time[inside], [t_end]])
    y = np.concatenate([[np.interp(t_start, time, value)], value[inside], [np.interp(t_end, time, value)]])
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2))


def window_mean(time, value, t_start, t_end):
    return window_integral(time, value, t_start, t_end) / (t_end - t_start)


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


def vin_kick(columns, source="v(vsrc)", pin="v(vin)", band_share=STEP_BAND):
    """Largest distance (V) of the VIN pin from its source, each step counted once the pin has met it.

    The pin lags each 1 ns edge through the 10 kohm source by its own RC, which
    is no kick, so after each edge the count starts where the pin first comes
    within band_share of the step of its source. A record at a held source
    counts whole. A pin that never meets its source before the next edge raises.
    """
    time = column(columns, "time")
    vsrc = column(columns, source)
    distance = np.abs(column(columns, pin) - vsrc)
    counted = np.ones(len(time), dtype=bool)
    edges = step_edges(time, vsrc)
    bounds = [t for t, _ in edges[1:]] + [time[-1]]
    for (t_edge, start), t_end in zip(edges, bounds):
        final = np.interp(t_end, time, vsrc)
        band = abs(final - start) * band_share
        span = (time >= t_edge) & (time <= t_end)
        source_done = span & (np.abs(vsrc - final) < 1e-3)
        met = np.nonzero(source_done & (distance <= band))[0]
        if len(met) == 0:
            raise MeasureError(f"VIN pin never within {band * 1e3:.1f} mV of its source after the edge at {t_edge:g} s")
        counted[span & (time < time[met[0]])] = False
    return float(distance[counted].max())


def step_charge(columns, source="v(vsrc)", current="i(vddl)"):
    """Extra VDDL charge (C) of each step, over CHARGE_SPAN_S from its edge.

    The baseline is the rest current at the step's final level, the mean over
    the REST_SPAN_S before the next edge or the record's end. ngspice gives a
    supplying source a negative current, so the supply current is -i(vddl).
    """
    time = column(columns, "time")
    supply = -column(columns, current)
    charges = {}
    for direction, (t_step, t_end, _, _) in settle_steps(columns, source).items():
        if t_step + CHARGE_SPAN_S > t_end - REST_SPAN_S:
            raise MeasureError(f"{direction} step: charge window runs into its rest window")
        rest = window_mean(time, supply, t_end - REST_SPAN_S, t_end)
        charges[direction] = window_integral(time, supply - rest, t_step, t_step + CHARGE_SPAN_S)
    return charges


def charge_ratio(fast_charge, lp_charge):
    """Low-power over fast step charge; refuses a fast charge that is not drawn from VDDL."""
    if not (math.isfinite(fast_charge) and fast_charge > 0 and math.isfinite(lp_charge)):
        raise MeasureError(f"step charges {fast_charge:g} C fast and {lp_charge:g} C low-power give no ratio")
    return lp_charge / fast_charge


def iout_kick_pct(columns, source="v(vsrc)", current="i(vm1)"):
    """Largest excursion of the output current after the first edge, as a share of its rest before it."""
    time = column(columns, "time")
    value = column(columns, current)
    edges = step_edges(time, column(columns, source))
    if not edges:
        raise MeasureError("no step in the record")
    t_first = edges[0][0]
    rest = window_mean(time, value, t_first - REST_SPAN_S, t_first)
    if not rest > 0:
        raise MeasureError(f"output current at rest {rest:g} A does not flow into the load")
    after = time >= t_first
    return float(np.max(np.abs(value[after] - rest))) / rest * 100.0


# ------------------------------------------------------------------------------
# disturb bench
# ------------------------------------------------------------------------------
EVENTS = ("wake", "kick_down", "kick_up")
MODES = ("fast", "lp")


def recovery(time, value, t_event, band_share=REST_BAND):
    """Recovery time (s) and signed peak deviation (V) of a line disturbed at t_event.

    The rest level is the line's mean over REST_SPAN_S before the event, and the
    recovery ends where the line enters the band of band_share of that level for
    the last time. A line that is not at rest before the event, or is still
    outside the band at the record's end or in its last tenth, raises.
    """
    rest = window_mean(time, value, t_event - REST_SPAN_S, t_event)
    band = abs(rest) * band_share
    before = (time >= t_event - REST_SPAN_S) & (time < t_event)
    if np.any(np.abs(value[before] - rest) > band):
        raise MeasureError(f"line not at rest before the event at {t_event:g} s")

    after = time >= t_event
    t = time[after]
    deviation = value[after] - rest
    peak = float(deviation[np.argmax(np.abs(deviation))])
    outside = np.abs(deviation) > band
    if not outside.any():
        return 0.0, peak
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(t):
        raise MeasureError(f"line still outside {band * 1e3:.2f} mV of its rest level at the record's end")

    # enter the band between the last sample outside and the next
    error_a = abs(deviation[last]) - band
    error_b = abs(deviation[last + 1]) - band
    share = error_a / (error_a - error_b) if error_a != error_b else 1.0
    t_enter = t[last] + share * (t[last + 1] - t[last])
    if t_enter > t_event + 0.9 * (t[-1] - t_event):
        late = (t_enter - t_event) * 1e9
        raise MeasureError(f"line back in its band only in the record's last tenth, {late:.1f} ns after the event")
    return t_enter - t_event, peak


def event_time(columns, marker="v(event)"):
    time = column(columns, "time")
    edges = step_edges(time, column(columns, marker))
    if len(edges) != 1:
        raise MeasureError(f"expected one event, found {len(edges)}")
    return edges[0][0]


def disturb_figures(folder):
    """Recovery (ns) and peak deviation (mV) of each event and mode, and the VIN pin's kick (mV)."""
    times = {}
    peaks = {}
    kicks = []
    for mode in MODES:
        for event in EVENTS:
            path = Path(folder) / f"disturb_{mode}_{event}.dat"
            columns = read_wrdata(path)
            try:
                t, peak = recovery(column(columns, "time"), column(columns, "v(vline)"), event_time(columns))
            except MeasureError as error:
                raise MeasureError(f"{path.name}: {error}") from None
            times[f"{event}_{mode}_ns"] = t * 1e9
            peaks[f"{event}_{mode}_peak_mv"] = abs(peak) * 1e3
            kicks.append(vin_kick(columns) * 1e3)
    return {**times, **peaks, "vin_kick_mv": worst(kicks)}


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
    if len(argv) != 2 or argv[1] not in ("settle", "disturb", "startup", "margin"):
        print("usage: python3 -m korebias.measure settle|disturb|startup|margin (reads $SIGNOFF_DIR or .)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "settle":
            peaks = {}
            charges = {}
            kicks = []
            for mode in MODES:
                columns = read_wrdata(folder / f"settle_{mode}.dat")
                figures = settle_figures(columns)
                print(f"{mode}_rise_ns = {figures['rise']:.2f}")
                print(f"{mode}_fall_ns = {figures['fall']:.2f}")
                print(f"{mode}_overshoot_pct = {figures['overshoot']:.3f}")
                if mode == "fast":
                    print(f"fast_settle_ns = {worst([figures['rise'], figures['fall']]):.2f}")
                    print(f"iout_kick_pct = {iout_kick_pct(columns):.3f}")
                peaks[mode] = fall_peak(columns)
                by_direction = step_charge(columns)
                for direction, charge in by_direction.items():
                    print(f"{mode}_{direction}_charge_pc = {charge * 1e12:.3f}")
                charges[mode] = worst(by_direction.values())
                kicks.append(vin_kick(columns))
            ratio = mode_ratio(peaks["fast"], peaks["lp"])
            print(f"fast_fall_peak_ua = {peaks['fast'] * 1e6:.3f}")
            print(f"lp_fall_peak_ua = {peaks['lp'] * 1e6:.3f}")
            print(f"mode_peak_ratio = {ratio:.3f}")
            print(f"fast_charge_pc = {charges['fast'] * 1e12:.3f}")
            print(f"lp_charge_pc = {charges['lp'] * 1e12:.3f}")
            print(f"mode_charge_ratio = {charge_ratio(charges['fast'], charges['lp']):.3f}")
            print(f"vin_kick_mv = {worst(kicks) * 1e3:.2f}")
        elif argv[1] == "disturb":
            figures = disturb_figures(folder)
            for name, value in figures.items():
                print(f"{name} = {value:.2f}")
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
