# ------------------------------------------------------------------------------
# model.py  reference, follower step and noise model
# ------------------------------------------------------------------------------
"""Behavioural model of korebias, with parameters from block simulations."""

import math
import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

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


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
