# ------------------------------------------------------------------------------
# model.py  reference, follower step and noise model
# ------------------------------------------------------------------------------
"""Behavioural model of korebias, with parameters from block simulations."""

import copy
import math
import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import minimize_scalar

from korebias import trim


class ModelError(Exception):
    """A simulation result that cannot give a model parameter."""


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------
ZERO_CELSIUS_K = 273.15
REFERENCE_TEMP_C = 27
REFERENCE_RESISTOR = "sky130_fd_pr__res_high_po_2p85"
KIT_RESISTOR_FILES = ("rescap/sky130_fd_pr__model__res.model.spice",
                      "continuous/models_resistors.spice")
DRIFT_RANGE_C = (0, 105)
SUBCIRCUIT_HOPS = 4

Coefficients = namedtuple("Coefficients", "tc1 tc2 tnom")


def kit_resistor_files(pdk_root=None):
    """The combined-model files that define the core resistor, in the order they resolve."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set, so the kit's resistor model cannot be read")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    return [combined / name for name in KIT_RESISTOR_FILES]


def _spice_statements(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    statements = []
    for line in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not statements:
                raise ModelError(f"{path}: continuation line before any statement")
            statements[-1] += " " + line.lstrip()[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def _kit_definitions(paths):
    subcircuits = {}
    params = {}
    for path in paths:
        body = None
        for statement in _spice_statements(path):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                body = subcircuits.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                body = None
            elif body is not None:
                body.append(statement)
            elif keyword == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", statement):
                    params[name.lower()] = value
    return subcircuits, params


def _coefficient(text, params, where):
    name = text.strip("{}' ").lower()
    if name in params:
        name = params[name].strip("{}' ")
    try:
        value = float(name)
    except ValueError:
        raise ModelError(f"{where}: cannot evaluate '{text}'") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value


def resistor_coefficients(paths, device=REFERENCE_RESISTOR):
    """tc1, tc2 and tnom of a kit resistor's body, read from the kit's model files.

    A fixed-width device such as res_high_po_2p85 is a wrapper around the
    scalable model, so instances are followed until a subcircuit holds a
    resistor model with temperature coefficients.
    """
    subcircuits, params = _kit_definitions(paths)
    name = device.lower()
    for _ in range(SUBCIRCUIT_HOPS):
        if name not in subcircuits:
            raise ModelError(f"no subcircuit {name} in {', '.join(str(p) for p in paths)}")
        body = subcircuits[name]
        models = [statement for statement in body
                  if re.match(r"\.model\s+\S+\s+r\b", statement, re.I)
                  and re.search(r"\btc1\s*=", statement, re.I)]
        if models:
            break
        calls = [s.split() for s in body if s[0].lower() == "x"]
        inner = [word.lower() for call in calls for word in call[1:] if word.lower() in subcircuits]
        if len(inner) != 1:
            raise ModelError(f"{name}: neither a resistor model with tc1 nor a single kit subcircuit inside")
        name = inner[0]
    else:
        raise ModelError(f"{device}: no resistor model within {SUBCIRCUIT_HOPS} subcircuits")

    if len(models) != 1:
        raise ModelError(f"{name}: {len(models)} resistor models carry tc1, expected one")
    values = {}
    for key in Coefficients._fields:
        found = re.findall(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", models[0], re.I)
        if len(found) != 1:
            raise ModelError(f"{name}: {key} given {len(found)} times in its resistor model")
        values[key] = _coefficient(found[0], params, f"{name} {key}")
    return Coefficients(**values)


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_CELSIUS_K


def resistor_ratio(temp_c, tc1, tc2, tnom):
    """R(T) / R(tnom), the ngspice resistor's quadratic temperature law."""
    delta = np.asarray(temp_c, dtype=float) - tnom
    return 1 + tc1 * delta + tc2 * delta**2


def reference_current(temp_c, i27, coefficients):
    """Beta-multiplier current I = UT ln K / R, scaled from its 27 C value."""
    if not (isinstance(i27, (int, float)) and math.isfinite(i27) and i27 > 0):
        raise ModelError(f"27 C current {i27!r} is not a finite positive number")

    # The kit gives the resistor's head no temperature coefficient. The head
    # is 0.4% of XR0, so the body's law is applied to the whole resistor.
    temperature_ratio = kelvin(temp_c) / kelvin(REFERENCE_TEMP_C)
    resistor_change = (resistor_ratio(REFERENCE_TEMP_C, *coefficients)
                       / resistor_ratio(temp_c, *coefficients))
    return i27 * temperature_ratio * resistor_change


def trimmed_error_pct(temp_c, i27_ua, coefficients):
    """Error against 5.0 uA of an output trimmed to i27_ua at 27 C."""
    current = reference_current(temp_c, i27_ua, coefficients)
    return (current - trim.TARGET_UA) / trim.TARGET_UA * 100


def drift_pct(temps_c, corner_temp_c, i27, coefficients):
    """(max - min) / I(corner temperature) over the given temperatures, in percent."""
    currents = reference_current(list(temps_c), i27, coefficients)
    corner = reference_current(corner_temp_c, i27, coefficients)
    return float((currents.max() - currents.min()) / corner * 100)


def drift_curve(i27, coefficients, points=211):
    """Temperatures (C) and currents over 0 to 105 C, for plotting."""
    temps = np.linspace(*DRIFT_RANGE_C, points)
    return temps, reference_current(temps, i27, coefficients)


# ------------------------------------------------------------------------------
# follower step
# ------------------------------------------------------------------------------
class Follower:
    """The line follower at one corner, one mode and one step direction.

    Line:       C dV/dt = (I_tail + I_boost) tanh(Vd / a),   Vd = V_in - V
    Input pin:  C_in dV_in/dt = (V_src - V_in) / R_src - K dI_boost/dt
    Boost:      tau dI_boost/dt = I_static(Vd) - I_boost

    K is the charge that the cell's kick capacitor returns to the input pin
    for each ampere of boost, so the pin sags while the boost builds and rises
    while it collapses.
    """

    def __init__(self, c_line, a, i_tail, r_src=0.0, c_in=0.0, boost_vd=None, boost=None,
                 tau=0.0, kick=0.0):
        if not (c_line > 0 and a > 0 and i_tail > 0 and r_src >= 0 and c_in >= 0 and tau >= 0):
            raise ModelError(f"follower parameters out of range: C {c_line:g} F, a {a:g} V, "
                             f"I_tail {i_tail:g} A, R {r_src:g}, C_in {c_in:g} F, tau {tau:g} s")
        if (r_src > 0) != (c_in > 0) or (kick != 0 and not (r_src > 0 and tau > 0)):
            raise ModelError("the input pin needs both R_src and C_in, and a kick needs the pin and a lag")
        self.c_line = c_line
        self.a = a
        self.i_tail = i_tail
        self.r_src = r_src
        self.c_in = c_in
        self.tau = tau
        self.kick = kick
        if boost_vd is None:
            boost_vd, boost = np.array([-1.0, 1.0]), np.zeros(2)
        self.boost_vd = np.asarray(boost_vd, dtype=float)
        self.boost_curve = np.asarray(boost, dtype=float)
        if (self.boost_vd.shape != self.boost_curve.shape or len(self.boost_vd) < 2
                or np.any(np.diff(self.boost_vd) <= 0) or not np.all(np.isfinite(self.boost_curve))):
            raise ModelError("the boost curve needs increasing Vd and finite currents")

    def static_boost(self, vd):
        return np.interp(vd, self.boost_vd, self.boost_curve)

    def derivatives(self, t, state, source):
        v_line, v_in, i_boost = state
        if self.r_src == 0:
            v_in = source(t)
        vd = v_in - v_line

        # boost through its lag, or at once without one
        if self.tau > 0:
            di_boost = (self.static_boost(vd) - i_boost) / self.tau
        else:
            i_boost, di_boost = self.static_boost(vd), 0.0

        # input pin behind the source resistance
        if self.r_src > 0:
            dv_in = ((source(t) - v_in) / self.r_src - self.kick * di_boost) / self.c_in
        else:
            dv_in = 0.0

        dv_line = (self.i_tail + i_boost) * math.tanh(vd / self.a) / self.c_line
        return [dv_line, dv_in, di_boost]

    def step(self, source, t_end, v_start, max_step=0.2e-9):
        """Time, line and input pin for a source waveform, from rest at v_start."""
        return self._respond(source, t_end, v_start, v_start, max_step)

    def wake(self, v_rest, c_consumer, t_end, max_step=0.2e-9):
        """Time, line and input pin after a discharged consumer is shared onto the line at rest.

        The sharing through the switch is taken as instant, so the line starts
        at C_line / (C_line + C_consumer) of its rest level and the follower
        then drives both capacitors. The boost starts from its rest value.
        """
        if not c_consumer > 0:
            raise ModelError(f"consumer capacitance {c_consumer:g} F is not positive")
        loaded = copy.copy(self)
        loaded.c_line = self.c_line + c_consumer
        shared = v_rest * self.c_line / loaded.c_line
        return loaded._respond(lambda t: v_rest, t_end, shared, v_rest, max_step)

    def _respond(self, source, t_end, v_line, v_in, max_step):
        i_start = self.static_boost(0.0)
        solution = solve_ivp(self.derivatives, (0.0, t_end), [v_line, v_in, i_start], args=(source,),
                             method="RK45", max_step=max_step, rtol=1e-7, atol=[1e-9, 1e-9, 1e-12])
        if not solution.success:
            raise ModelError(f"step integration failed: {solution.message}")
        v_in = solution.y[1] if self.r_src > 0 else np.array([source(t) for t in solution.t])
        return solution.t, solution.y[0], v_in


def ramp(t_step, v_start, v_final, t_edge=1e-9):
    """Source that leaves v_start at t_step and reaches v_final t_edge later."""
    def source(t):
        if t <= t_step:
            return v_start
        if t >= t_step + t_edge:
            return v_final
        return v_start + (v_final - v_start) * (t - t_step) / t_edge
    return source


def tanh_settling(c_line, a, current, step, band):
    """Settling time of C dV/dt = I tanh((V_final - V) / a) after an ideal step.

    The error x = V_final - V obeys sinh(x / a) = sinh(x0 / a) exp(-I t / (C a)).
    """
    return c_line * a / current * math.log(math.sinh(abs(step) / a) / math.sinh(band / a))


def lag(time, target, tau, start):
    """First-order lag of a sampled target, exact for a target linear between samples."""
    out = np.empty_like(target, dtype=float)
    out[0] = start
    for index in range(1, len(time)):
        dt = time[index] - time[index - 1]
        decay = math.exp(-dt / tau) if tau > 0 else 0.0
        slope = (target[index] - target[index - 1]) / dt if dt > 0 else 0.0
        # ramp response of y' = (u - y) / tau over one interval
        previous = out[index - 1] - target[index - 1]
        out[index] = target[index] - slope * tau * (1 - decay) + previous * decay
    return out


def fit_lag(time, static, measured, offset=0.0, gain=None, bounds=(0.1e-9, 1e-6)):
    """Time constant tau, least squares, of measured = (offset + lag(static, tau)) * gain."""
    time = np.asarray(time, dtype=float)
    static = np.asarray(static, dtype=float)
    measured = np.asarray(measured, dtype=float)
    gain = np.ones_like(static) if gain is None else np.asarray(gain, dtype=float)
    if not (len(time) == len(static) == len(measured) == len(gain) > 10) or np.any(np.diff(time) < 0):
        raise ModelError("the lag fit needs matching records with increasing time")
    if not all(np.all(np.isfinite(x)) for x in (static, measured, gain)):
        raise ModelError("the lag fit was given a non-finite value")
    scale = max(np.abs(measured).max(), 1e-15)

    def cost(log_tau):
        fitted = (offset + lag(time, static, math.exp(log_tau), static[0])) * gain
        return float(np.mean(((fitted - measured) / scale) ** 2))

    result = minimize_scalar(cost, bounds=tuple(math.log(b) for b in bounds), method="bounded",
                             options={"xatol": 1e-4})
    if not result.success:
        raise ModelError("the lag fit did not converge")
    return math.exp(result.x)


def fit_kick(time, source, v_in, i_boost, r_src, c_in):
    """Kick K, least squares, of the input pin: C_in dV_in/dt = (V_src - V_in) / R_src - K dI_boost/dt.

    The pin is linear in K, so the fit is the pin's departure from the plain RC
    response projected on its response to a unit kick.
    """
    time, source, v_in, i_boost = (np.asarray(x, dtype=float) for x in (time, source, v_in, i_boost))
    if not (len(time) == len(source) == len(v_in) == len(i_boost) > 10) or np.any(np.diff(time) <= 0):
        raise ModelError("the kick fit needs matching records with increasing time")
    if not (r_src > 0 and c_in > 0):
        raise ModelError("the kick fit needs the input pin's R and C")
    rc = r_src * c_in
    plain = lag(time, source, rc, v_in[0])
    unit = np.zeros_like(time)
    for index in range(1, len(time)):
        dt = time[index] - time[index - 1]
        decay = math.exp(-dt / rc)
        injected = (i_boost[index] - i_boost[index - 1]) / dt
        unit[index] = unit[index - 1] * decay - r_src * injected * (1 - decay)
    norm = float(np.dot(unit, unit))
    if not norm > 0:
        raise ModelError("the boost does not move in the kick fit's record")
    return float(np.dot(unit, v_in - plain) / norm)


def slope_at_zero(vd, current, span):
    """Least-squares slope of current against vd over |vd| <= span."""
    vd = np.asarray(vd, dtype=float)
    near = np.abs(vd) <= span
    if near.sum() < 3:
        raise ModelError(f"too few points within {span:g} V of zero")
    slope = np.polyfit(vd[near], np.asarray(current, dtype=float)[near], 1)[0]
    if not slope > 0:
        raise ModelError(f"the output current does not rise with Vd (slope {slope:g} A/V)")
    return float(slope)


def boost_from_output(vd, output, i_tail, a, floor=None):
    """Boost that reaches the line: I_out / tanh(Vd / a) - I_tail, zero where Vd is too small to tell."""
    vd = np.asarray(vd, dtype=float)
    floor = 0.25 * a if floor is None else floor
    boost = np.zeros_like(vd)
    far = np.abs(vd) >= floor
    boost[far] = np.asarray(output, dtype=float)[far] / np.tanh(vd[far] / a) - i_tail
    boost[~far] = np.interp(vd[~far], [-floor, floor],
                            [boost[far][vd[far] < 0][-1] if np.any(vd[far] < 0) else 0.0,
                             boost[far][vd[far] > 0][0] if np.any(vd[far] > 0) else 0.0])
    return boost


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
NOISE_SWEEP = "dec 10 1k 100meg"
NOISE_SWEEP_FILE = "noise_sweep.txt"
NOISE_SPOT_HZ = 100e3
NOISE_MIN_POINTS = 3
NOISE_SUM_TOLERANCE = 1e-3
NOISE_BLOCKS = (("source", "rsrc"), ("kb_ref", "xr"), ("kb_core", "xc"))
NOISE_REST = "rest"
NOISE_TOTAL = "onoise_spectrum"


def element_value(path, name):
    """Value of one element line of a netlist, such as a fixture's load."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    found = [line.split() for line in path.read_text().splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1 or len(found[0]) < 4:
        raise ModelError(f"{path}: expected one element line {name}, found {len(found)}")
    return found[0][3]


def noise_deck(root, header, netlist, vin=1.0, fast=1):
    """ngspice deck for the line's noise spectrum with per-device contributions.

    kb_ref and kb_core are instantiated directly, loaded as the fixture loads
    kb_top, with the loads read from the fixture and the top cell.
    """
    root = Path(root)
    fixture = root / "benches" / "fixture.spice"
    top = root / "cells" / "kb_top.spice"
    loads = {name: element_value(fixture, name) for name in ("Rsrc", "Cline", "Rmode")}
    wires = {name: element_value(top, name) for name in ("Cw_vbn", "Cw_vbnc")}
    return f"""* line noise sweep
.include {header}
.include {netlist}

.param fast={fast}
Vdd    vdd   0 {{vdd}}
Vddl   vddl  0 {{vdd}}
Vssl   vssl  0 0
Vmode  modes 0 {{fast * vdd}}
Vsrc   vsrc  0 dc {vin} ac 1
Vsense vline sense 0

* reference and core as kb_top connects them
xr vdd  0    vbn vbnc vbp  vbpc kb_ref
xc vddl vssl 0   vin  sense vline vbn vbnc mode kb_core
Cw_vbn  vbn  0 {wires["Cw_vbn"]}
Cw_vbnc vbnc 0 {wires["Cw_vbnc"]}

* fixture loads
Rsrc  vsrc  vin  {loads["Rsrc"]}
Cline vline 0    {loads["Cline"]}
Rmode modes mode {loads["Rmode"]}

* KLU gives wrong .noise results, so the sparse solver is used
.options sparse

.control
set num_threads=1
op
noise v(vline) Vsrc {NOISE_SWEEP} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {NOISE_SWEEP_FILE} all
.endc
.end
"""


def read_noise_sweep(path):
    """Frequency and every output-noise vector (V/rtHz) of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < NOISE_MIN_POINTS + 1:
        raise ModelError(f"{path}: {len(lines)} lines, too short for a spectrum")

    names = [name.lower() for name in lines[0]]
    if names[0] != "frequency" or NOISE_TOTAL not in names:
        raise ModelError(f"{path}: header lacks frequency or {NOISE_TOTAL}")
    if any(len(line) != len(names) for line in lines[1:]):
        raise ModelError(f"{path}: rows do not match the {len(names)} names")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(rows)) or np.any(rows < 0):
        raise ModelError(f"{path}: negative or non-finite value")

    frequency = rows[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not rise from above zero")
    vectors = {name: rows[:, index] for index, name in enumerate(names)
               if name.startswith("onoise")}
    return frequency, vectors


def device_noise(vectors):
    """Each device's total output noise, without its generators' own vectors.

    ngspice names a device's vector onoise_DEVICE (or onoise.DEVICE) and each
    of its generators DEVICE.GEN or DEVICE_GEN beside it, so a name that
    extends another by one such suffix is a generator.
    """
    contributions = {name[len("onoise") + 1:]: density for name, density in vectors.items()
                     if name != NOISE_TOTAL}
    devices = {}
    for name, density in contributions.items():
        dotted = name.rsplit(".", 1)[0]
        underscored, _, suffix = name.rpartition("_")
        if dotted != name and dotted in contributions:
            continue
        if underscored in contributions and "." not in suffix:
            continue
        devices[name] = density
    if not devices:
        raise ModelError("no device contributions in the noise sweep")
    return devices


def block_of(device, blocks=NOISE_BLOCKS):
    """Block of a flattened device name, by its own name or its top-level instance."""
    parts = device.split(".")
    owner = parts[0] if len(parts) == 1 else parts[1]
    for block, key in blocks:
        if owner == key:
            return block
    return NOISE_REST


def block_noise(vectors, blocks=NOISE_BLOCKS):
    """Output noise of each block and their power sum, both in V/rtHz.

    The sum must reproduce ngspice's own total, which shows that no device
    was lost or counted twice.
    """
    reference = vectors[NOISE_TOTAL]
    power = {block: np.zeros_like(reference) for block, _ in blocks}
    power[NOISE_REST] = np.zeros_like(reference)
    for device, density in device_noise(vectors).items():
        power[block_of(device, blocks)] += density**2
    densities = {block: np.sqrt(value) for block, value in power.items()}
    total = np.sqrt(sum(power.values()))

    if np.any(np.abs(total - reference) > NOISE_SUM_TOLERANCE * reference):
        worst = np.max(np.abs(total - reference) / np.maximum(reference, 1e-30))
        raise ModelError(f"block sum misses ngspice's total by up to {worst:.2%}")
    return densities, total


def noise_at(frequency, density, at_hz=NOISE_SPOT_HZ):
    """Density at one frequency, interpolated on log-log axes."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ModelError(f"{at_hz:g} Hz outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise ModelError("a density of zero or below cannot be interpolated on log axes")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


def noise_figures(frequency, densities, total, at_hz=NOISE_SPOT_HZ):
    """Model total and block densities (nV/rtHz) and block shares of the power (%) at one frequency."""
    spot = f"{at_hz / 1e3:g}k"
    figures = {f"vn_{spot}_model_nv": noise_at(frequency, total, at_hz) * 1e9}
    total_power = np.interp(np.log(at_hz), np.log(frequency), total**2)
    for block, density in densities.items():
        power = np.interp(np.log(at_hz), np.log(frequency), density**2)
        figures[f"vn_{spot}_{block}_nv"] = float(np.sqrt(power)) * 1e9
        figures[f"vn_{spot}_{block}_share_pct"] = float(power / total_power * 100)
    return figures


def noise_report(frequency, densities, total, spectrum_file, at_hz=NOISE_SPOT_HZ):
    """Printable lines: the spot figures and where the model's spectrum went."""
    figures = noise_figures(frequency, densities, total, at_hz)
    lines = [f"{name} = {value:.3f}" for name, value in figures.items()]
    lines.append(f"line noise from {frequency[0]:g} to {frequency[-1]:g} Hz comes from the model "
                 f"built on .noise contributions, in {spectrum_file}")
    return lines


def write_noise_spectrum(path, frequency, densities, total):
    """Spectrum table of the model, with a heading that names its source."""
    names = ["frequency_hz", "total"] + list(densities)
    lines = ["# line noise density at VLINE (V/rtHz), the power sum of the block contributions",
             "# from the model built on .noise. The noise bench prints 100 kHz only.",
             " ".join(f"{name:>14}" for name in names)]
    for index, hertz in enumerate(frequency):
        values = [hertz, total[index]] + [densities[block][index] for block in densities]
        lines.append(" ".join(f"{value:14.6e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
