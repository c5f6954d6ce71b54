#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables from the sign-off results
# ------------------------------------------------------------------------------
"""Writes doc/datasheet_tables.rst from the spec/values.csv of two sign-off runs.

Every row of a configuration that the datasheet places must have its results
in the run, at every corner that the row covers. The model's table is the one
exception: it is printed when the run holds the model bench's row and said to
be absent otherwise. Figures printed without a row are read from the logs of
the runs that gave a row its results, and a missing log or figure fails too.
"""

import argparse
import csv
import itertools
import json
import math
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

DEFAULT_MACRO = ROOT / "build/signoff/korebias/spec/values.csv"
DEFAULT_CORE = ROOT / "build/signoff/kb_core/spec/values.csv"
DEFAULT_MACRO_CONFIG = ROOT / "signoff/korebias.toml"
DEFAULT_CORE_CONFIG = ROOT / "signoff/kb_core.toml"
DEFAULT_OUT = ROOT / "doc/datasheet_tables.rst"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SECTION = 4
WIDTH = 88
TYPICAL = "tt"
MODEL_BENCH = "model"
MODEL_LOG = "command.log"
BENCH_LOGS = ("run.log", "post.log")
VERDICTS = ("PASS", "OPEN", "FAIL")
DECIMALS = {"ns": 1, "%": 2, "deg": 1, "uA": 2, "us": 2, "codes": 0, "mV": 2,
            "nV/rtHz": 1, "um2": 0, "pC": 2, "": 2}

# table and label of every row that the datasheet places
(CORNER_TABLE, TRIM_TABLE, TYPICAL_TABLE, MISMATCH_TABLE, CORE_TABLE, LAYOUT_TABLE, MODEL_TABLE,
 DISTURB_TABLE) = ("corners", "trim", "typical", "mismatch", "core", "layout", "model", "disturb")
ROWS = {
    "settle_rise":                (CORNER_TABLE, "Fast rise, 0.8 to 1.2 V"),
    "settle_fall":                (CORNER_TABLE, "Fast fall, 1.2 to 0.8 V"),
    "lp_rise":                    (CORNER_TABLE, "Low-power rise, 0.8 to 1.2 V"),
    "lp_fall":                    (CORNER_TABLE, "Low-power fall, 1.2 to 0.8 V"),
    "overshoot_fast":             (CORNER_TABLE, "Fast overshoot"),
    "overshoot_lp":               (CORNER_TABLE, "Low-power overshoot"),
    "pm_fast":                    (CORNER_TABLE, "Fast phase margin"),
    "pm_lp":                      (CORNER_TABLE, "Low-power phase margin"),
    "noise_100k":                 (CORNER_TABLE, "Noise at 100 kHz, fast"),
    "mode_peak_ratio":            (CORNER_TABLE, "Peak VSSL current, fast over low-power fall"),
    "iref_trim":                  (TRIM_TABLE, "Trimmed error, 1.62 to 1.98 V"),
    "iref_untrimmed":             (TRIM_TABLE, "Untrimmed error, 1.62 to 1.98 V"),
    "iref_drift":                 (TRIM_TABLE, "Trimmed drift, 0 to 105 C"),
    "trim_spare":                 (TRIM_TABLE, "Spare codes"),
    "trim_step_max":              (TRIM_TABLE, "Largest trim step"),
    "trim_monotonic":             (TRIM_TABLE, "Smallest trim step"),
    "startup":                    (TRIM_TABLE, "Start-up"),
    "iq_total":                   (TYPICAL_TABLE, "Quiescent current, VDD and VDDL"),
    "main_tail_tt":               (TYPICAL_TABLE, "Tail current at VSSL"),
    "main_rise_tt":               (TYPICAL_TABLE, "Fast rise, 0.8 to 1.2 V"),
    "main_fall_tt":               (TYPICAL_TABLE, "Fast fall, 1.2 to 0.8 V"),
    "settle_rise_mismatch":       (MISMATCH_TABLE, "Fast rise"),
    "settle_fall_mismatch":       (MISMATCH_TABLE, "Fast fall"),
    "overshoot_fast_mismatch":    (MISMATCH_TABLE, "Fast overshoot"),
    "iref_trim_mismatch":         (MISMATCH_TABLE, "Trimmed error"),
    "iref_trim_mismatch_crossed": (MISMATCH_TABLE, "Trimmed error"),
    "trim_spare_mismatch":        (MISMATCH_TABLE, "Spare codes"),
    "trim_step_max_mismatch":     (MISMATCH_TABLE, "Largest trim step"),
    "trim_monotonic_mismatch":    (MISMATCH_TABLE, "Smallest trim step"),
    "offset_3sigma":              (MISMATCH_TABLE, "Offset, mean and 3 sigma"),
    "wake_fast_mismatch":         (MISMATCH_TABLE, "Fast wake recovery"),
    "rest_tail_ratio_mismatch":   (MISMATCH_TABLE, "Rest tail over 0.8 times IOUT1"),
    "mode_peak_ratio_mismatch":   (MISMATCH_TABLE, "Peak VSSL current, fast over low-power fall"),
    "core_settle":                (CORE_TABLE, "Fast settling, larger of both steps"),
    "core_area":                  (LAYOUT_TABLE, "Core area, bounding box"),
    "model_settle":               (MODEL_TABLE, "Fast settling, model against transistors"),
    "wake_fast":                  (DISTURB_TABLE, "Fast wake recovery, 1 pF at 0 V"),
    "kick_down_fast":             (DISTURB_TABLE, "Fast recovery, 0.4 pC drawn"),
    "kick_up_fast":               (DISTURB_TABLE, "Fast recovery, 0.4 pC pushed"),
    "vin_kick_disturb":           (DISTURB_TABLE, "VIN pin excursion, wake and kicks"),
    "vin_kick_settle":            (DISTURB_TABLE, "VIN pin excursion, both steps"),
    "rest_tail_ratio":            (DISTURB_TABLE, "Rest tail over 0.8 times IOUT1"),
    "tail_vssl":                  (DISTURB_TABLE, "Tail current, VSSL 20 mV off VSS"),
    "settle_vssl":                (DISTURB_TABLE, "Fast settling, VSSL 20 mV off VSS"),
    "step_charge":                (DISTURB_TABLE, "Extra VDDL charge, fast step"),
    "mode_charge_ratio":          (DISTURB_TABLE, "Step charge, low-power over fast"),
}

# figures printed without a row, each below the row whose runs print it
PRINTED = {
    "wake_fast":       (("wake_lp_ns", "Low-power wake recovery", "ns"),
                        ("wake_fast_peak_mv", "Fast wake, peak line deviation", "mV"),
                        ("wake_lp_peak_mv", "Low-power wake, peak line deviation", "mV")),
    "kick_down_fast":  (("kick_down_lp_ns", "Low-power recovery, 0.4 pC drawn", "ns"),
                        ("kick_down_fast_peak_mv", "Fast peak deviation, 0.4 pC drawn", "mV"),
                        ("kick_down_lp_peak_mv", "Low-power peak deviation, 0.4 pC drawn", "mV")),
    "kick_up_fast":    (("kick_up_lp_ns", "Low-power recovery, 0.4 pC pushed", "ns"),
                        ("kick_up_fast_peak_mv", "Fast peak deviation, 0.4 pC pushed", "mV"),
                        ("kick_up_lp_peak_mv", "Low-power peak deviation, 0.4 pC pushed", "mV")),
    "rest_tail_ratio": (("iq_ua", "Quiescent current, VDD and VDDL", "uA"),),
    "step_charge":     (("lp_charge_pc", "Extra VDDL charge, low-power step", "pC"),
                        ("iout_kick_pct", "IOUT1 excursion, fast steps", "%")),
}
CONDITION_NAMES = {"vin": "VIN", "vssl": "VSSL"}

# model bench figures printed without a row, per step
MODEL_STEPS = (("fast", "rise", "Fast rise"), ("fast", "fall", "Fast fall"),
               ("lp", "rise", "Low-power rise"), ("lp", "fall", "Low-power fall"))
MODEL_SUMMARY = ("settle_err_pct", "t_model_ns", "t_tran_ns",
                 "lp_settle_err_pct", "lp_t_model_ns", "lp_t_tran_ns", "vn_100k_model_nv")
MODEL_BLOCKS = (("source", "10 kohm source"), ("kb_ref", "kb_ref"), ("kb_core", "kb_core"),
                ("rest", "other devices"))
LAYOUT_CHECKS = (("drc", "DRC, KLayout and Magic"), ("lvs", "LVS, Magic and netgen"),
                 ("pex", "Extraction, capacitance only"))

Result = namedtuple("Result", "row corner conditions sample statistic value unit where")


class DatasheetError(Exception):
    """A run or configuration that cannot give the datasheet's tables."""


# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------
def read_config(path):
    """Corners, rows and cells of a sign-off configuration with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    config = {"corners": [], "rows": {}, "cells": [], "layout": set(), "library_layout": False}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(ROOT / name)
        config["corners"] += inner["corners"]
        config["rows"].update(inner["rows"])

    config["corners"] += [corner["name"] for corner in text.get("corner", [])]
    for spec in text.get("spec", []):
        config["rows"][spec["name"]] = spec
    library = text.get("library", {})
    config["cells"] = list(library.get("cells", []))
    config["library_layout"] = "layout" in library
    config["layout"] = {cell["name"] for cell in text.get("cell", []) if "layout" in cell}
    return config


def netlist_words(config):
    """What the configuration simulates, as the datasheet says it."""
    extracted = [cell for cell in config["cells"]
                 if config["library_layout"] or cell in config["layout"]]
    schematic = [cell for cell in config["cells"] if cell not in extracted]
    parts = []
    if extracted:
        parts.append(f"{join(extracted)} extracted from the layout (capacitance only)")
    if schematic:
        parts.append(f"{join(schematic)} as schematic")
    return " and ".join(parts) if parts else "the schematic"


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------
def parse_where(where, corners):
    """Corner, conditions, sample and statistic of a values.csv location."""
    first, _, rest = where.partition(" ")
    first = first.rstrip(",")
    if first not in corners:
        return Result(None, None, {}, None, None, None, None, where)
    conditions = dict(re.findall(r"(\w+)=(\S+)", rest))
    leftover = re.sub(r"\w+=\S+", "", rest)
    sample = re.search(r"\bsample (\d+)\b", leftover)
    leftover = re.sub(r"\bsample \d+\b", "", leftover)
    statistic = re.search(r"\b(\w+) of (\d+) samples\b", leftover)
    leftover = re.sub(r"\b\w+ of \d+ samples\b", "", leftover)
    if leftover.strip(" ,"):
        raise DatasheetError(f"unparsed location '{where}'")
    return Result(None, first, conditions, int(sample.group(1)) if sample else None,
                  statistic.group(0) if statistic else None, None, None, where)


def read_values(path, corners):
    """Every line of a run's values.csv, checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; run `signoff run` on its configuration first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: heading {lines[0] if lines else 'missing'}, expected {COLUMNS}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no results")

    results = []
    for number, fields in enumerate(lines[1:], start=2):
        # a ratio row has no unit, so only the row, place and value must be present
        if len(fields) != len(COLUMNS) or not all(field.strip() for field in fields[:3]):
            raise DatasheetError(f"{path}:{number}: garbled line {fields}")
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed value '{value}'") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {value} is not finite")
        try:
            place = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        results.append(place._replace(row=row, value=value, unit=unit))
    return results


def report_path(values_path):
    return Path(values_path).parent.parent / "report.json"


def read_report(values_path):
    """The report.json of the run that wrote values_path; a partial run is refused."""
    path = report_path(values_path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the tables need a whole `signoff run`, not `signoff sim`")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report.get('verdict')!r}; the tables need a whole run")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: checks not run: {report['not_run']}")
    return report


def read_printed(path):
    """The 'name = number' lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: unparsed value in '{line}'") from None
    return figures


class Run:
    """One configuration's rows and its results."""

    def __init__(self, values, config_path):
        self.values = Path(values)
        self.config = read_config(config_path)
        self.corners = self.config["corners"]
        self.results = read_values(self.values, self.corners)
        self.report = read_report(self.values)

        for row in self.config["rows"]:
            if row not in ROWS:
                raise DatasheetError(f"{config_path}: row {row} has no place in the datasheet")
        for result in self.results:
            if result.row not in self.config["rows"]:
                raise DatasheetError(f"{self.values}: row {result.row} is not in {config_path}")

    def rows(self, table):
        return [row for row in self.config["rows"] if ROWS[row][0] == table]

    def spec(self, row):
        return self.config["rows"][row]

    def covered(self, row):
        spec = self.spec(row)
        if "corners" in spec:
            return list(spec["corners"])
        return [TYPICAL] if "samples" in spec else list(self.corners)

    def of(self, row, corner=None, nominal=True):
        """Results of a row, at one corner if given, nominal ones or samples only."""
        found = [result for result in self.results if result.row == row
                 and (corner is None or result.corner == corner)
                 and (result.sample is None) == nominal]
        if not found:
            at = f" at {corner}" if corner else ""
            kind = "" if nominal else " over samples"
            raise DatasheetError(f"{self.values}: no result of row {row}{at}{kind}")
        units = {result.unit for result in found}
        if len(units) != 1:
            raise DatasheetError(f"{self.values}: row {row} given in {sorted(units)}")
        return found

    def has(self, row):
        return any(result.row == row for result in self.results)

    def verdict(self, row):
        """The run's verdict on a row: pass, fail, error, open (on the pending list) or stretch."""
        if self.spec(row).get("stretch"):
            return "stretch"
        items = self.report.get("checks", {}).get("spec", {}).get("items", [])
        found = [item for item in items if item.get("name") == row]
        if len(found) != 1 or found[0].get("status") not in ("pass", "fail", "error"):
            raise DatasheetError(f"{report_path(self.values)}: no verdict of row {row}")
        return "open" if "pending" in found[0] else found[0]["status"]

    def by_condition(self, row):
        """Nominal results of a row at each corner that it covers, one for each of its conditions."""
        at = {name.lower(): values if isinstance(values, list) else [values]
              for name, values in sorted(self.spec(row).get("at", {}).items())}
        expected = set(itertools.product(*[[level(value) for value in values] for values in at.values()]))
        found = {}
        for corner in self.covered(row):
            results = self.of(row, corner)
            held = {tuple(level(result.conditions.get(name)) for name in at) for result in results}
            if held != expected or any(set(result.conditions) != set(at) for result in results):
                raise DatasheetError(f"{self.values}: row {row} at {corner} has "
                                     f"{[result.where for result in results]}, expected each of {at}")
            found[corner] = results
        return found


def level(value):
    """A condition's value as a number where it is one, so that 1 and 1.0 are the same level."""
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


# ------------------------------------------------------------------------------
# formatting
# ------------------------------------------------------------------------------
def number(value, unit):
    if unit not in DECIMALS:
        raise DatasheetError(f"no format for unit '{unit}'")
    text = f"{value:.{DECIMALS[unit]}f}"
    return "0" + text[2:] if re.fullmatch(r"-0\.?0*", text) else text


def span(values, unit):
    """One value, or the least and greatest of several."""
    shown = [number(value, unit) for value in values]
    if len(set(shown)) == 1:
        return shown[0]
    return f"{number(min(values), unit)} to {number(max(values), unit)}"


def limit(spec, unit):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"max {high:g}"
    elif low is not None:
        text = f"min {low:g}"
    else:
        return "printed"
    return text + " (stretch)" if spec.get("stretch") else text


def worst(spec, results):
    """The result furthest towards the row's limit."""
    low, high = spec.get("min"), spec.get("max")
    if high is not None and low is None:
        return max(results, key=lambda result: result.value)
    if low is not None and high is None:
        return min(results, key=lambda result: result.value)
    centre = (low + high) / 2 if low is not None else 0.0
    return max(results, key=lambda result: abs(result.value - centre))


def table(heading, rows):
    """An RST simple table with its columns aligned."""
    widths = [max(len(str(line[index])) for line in [heading] + rows) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(heading), rule] + [line(cells) for cells in rows] + [rule, ""]


def place(result):
    """Corner and conditions of a result in words."""
    words = [result.corner]
    for name, value in result.conditions.items():
        words.append(f"{CONDITION_NAMES[name]} at {value} V" if name in CONDITION_NAMES else f"{name}={value}")
    return ", ".join(words)


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), WIDTH, break_on_hyphens=False) + [""]


def title(index, text):
    heading = f"{SECTION}.{index} {text}"
    return [heading, "-" * len(heading), ""]


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def corner_table(run, table_name):
    rows = []
    for row in run.rows(table_name):
        spec = run.spec(row)
        unit = run.of(row)[0].unit
        cells = []
        for corner in run.corners:
            if corner in run.covered(row):
                cells.append(span([result.value for result in run.of(row, corner)], unit))
            else:
                cells.append("not run")
        rows.append([ROWS[row][1], unit, limit(spec, unit)] + cells)
    return table(["Figure", "Unit", "Limit"] + run.corners, rows)


def startup_rows(run):
    """Start-up split by ramp, the later output of each."""
    rows = []
    unit = run.of("startup")[0].unit
    ramps = sorted({result.conditions.get("tramp") for result in run.of("startup")}, key=ramp_seconds)
    for ramp in ramps:
        cells = []
        for corner in run.corners:
            values = [result.value for result in run.of("startup", corner)
                      if result.conditions.get("tramp") == ramp]
            if not values:
                raise DatasheetError(f"{run.values}: no start-up result at {corner} for ramp {ramp}")
            cells.append(span(values, unit))
        label = f"Start-up, {ramp_words(ramp)} ramp" if ramp else "Start-up"
        rows.append([label, unit, limit(run.spec("startup"), unit)] + cells)
    return rows


PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def ramp_seconds(ramp):
    match = re.fullmatch(r"([0-9.]+)([munp]?)", str(ramp))
    if not match:
        raise DatasheetError(f"unparsed ramp time '{ramp}'")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def ramp_words(ramp):
    """A ramp time as the deck gives it (1u) in words (1 us)."""
    match = re.fullmatch(r"([0-9.]+)([munp]?)", ramp)
    if not match:
        raise DatasheetError(f"unparsed ramp time '{ramp}'")
    return f"{match.group(1)} {match.group(2)}s"


def trim_table(run):
    rows = []
    for row in run.rows(TRIM_TABLE):
        if row == "startup":
            rows += startup_rows(run)
            continue
        unit = run.of(row)[0].unit
        cells = [span([result.value for result in run.of(row, corner)], unit)
                 if corner in run.covered(row) else "not run" for corner in run.corners]
        rows.append([ROWS[row][1], unit, limit(run.spec(row), unit)] + cells)
    return table(["Figure", "Unit", "Limit"] + run.corners, rows)


def typical_table(run):
    rows = []
    for row in run.rows(TYPICAL_TABLE):
        results = sorted(run.of(row, TYPICAL), key=lambda result: float(result.conditions.get("vin", 0)))
        unit = results[0].unit
        for result in results:
            level = result.conditions.get("vin")
            condition = f"VIN at {level} V" if level else "0.4 V step"
            rows.append([ROWS[row][1], unit, limit(run.spec(row), unit), condition,
                         number(result.value, unit)])
    return table(["Figure", "Unit", "Limit", "Condition", "Value"], rows)


def mismatch_table(run):
    rows = []
    for row in run.rows(MISMATCH_TABLE):
        spec = run.spec(row)
        results = run.of(row, nominal=False) if "statistic" not in spec else run.of(row)
        unit = results[0].unit
        corners = [corner for corner in run.corners if any(r.corner == corner for r in results)]
        if corners != [corner for corner in run.corners if corner in run.covered(row)]:
            raise DatasheetError(f"{run.values}: row {row} has results at {corners}, "
                                 f"expected {run.covered(row)}")
        if "statistic" in spec:
            statistics = {result.statistic for result in results}
            if len(statistics) != 1 or None in statistics:
                raise DatasheetError(f"{run.values}: row {row} lacks its statistic")
            value = span([result.value for result in results], unit) + judged(run, row)
            rows.append([ROWS[row][1], unit, limit(spec, unit), join(corners),
                         str(spec["samples"]), value, results[0].where])
            continue
        for corner in corners:
            samples = {result.sample for result in results if result.corner == corner}
            if samples != set(range(1, spec["samples"] + 1)):
                raise DatasheetError(f"{run.values}: row {row} at {corner} has samples "
                                     f"{sorted(samples)}, expected 1 to {spec['samples']}")
        found = worst(spec, results)
        rows.append([ROWS[row][1], unit, limit(spec, unit), join(corners), str(spec["samples"]),
                     number(found.value, unit) + judged(run, row), f"{found.corner}, sample {found.sample}"])
    return table(["Figure", "Unit", "Limit", "Corners", "Samples", "Worst", "At"], rows)


def judged(run, row):
    """The run's verdict after a worst result, where the row was not passed."""
    verdict = run.verdict(row)
    return "" if verdict in ("pass", "stretch") else f" ({verdict})"


def read_bench_logs(folder):
    """The printed figures of one run of a bench, from its deck's log and its script's."""
    logs = [folder / name for name in BENCH_LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no {' or '.join(BENCH_LOGS)}")
    figures = {}
    for log in logs:
        figures.update(read_printed(log))
    return figures


def printed_results(run, row, name, unit):
    """A figure printed without a row, from each run of the row's bench that gave the row a result."""
    bench = run.spec(row).get("figure", "").partition(".")[0]
    found = {}
    for corner, results in run.by_condition(row).items():
        found[corner] = []
        for result in results:
            # signoff names each run's folder after its place, as values.csv writes it
            folder = run.values.parent / bench / re.sub(r"[^\w.+-]", "_", result.where)
            figures = read_bench_logs(folder)
            if name not in figures:
                raise DatasheetError(f"{folder}: no line '{name} = number' in {', '.join(BENCH_LOGS)}")
            found[corner].append(result._replace(row=name, value=figures[name], unit=unit))
    return found


def worst_line(run, label, unit, spec, found, verdict):
    """One line of the disturbance table: the worst at each corner and where the worst of all is."""
    cells = [number(worst(spec, found[corner]).value, unit) if corner in found else "not run"
             for corner in run.corners]
    overall = worst(spec, [result for results in found.values() for result in results])
    return [label, unit, limit(spec, unit)] + cells + [place(overall), verdict]


def disturbance_table(run):
    rows = []
    for row in run.rows(DISTURB_TABLE):
        spec = run.spec(row)
        unit = run.of(row)[0].unit
        rows.append(worst_line(run, ROWS[row][1], unit, spec, run.by_condition(row), run.verdict(row)))
        for name, label, printed_unit in PRINTED.get(row, ()):
            rows.append(worst_line(run, label, printed_unit, {}, printed_results(run, row, name, printed_unit),
                                   "printed"))
    return table(["Figure", "Unit", "Limit"] + run.corners + ["Worst at", "Verdict"], rows)


def layout_table(core, macro):
    rows = []
    checks = core.report.get("checks", {})
    for key, label in LAYOUT_CHECKS:
        check = checks.get(key)
        if not check or not check.get("items"):
            raise DatasheetError(f"{report_path(core.values)}: no {key} check")
        # the report names the run's own netlist, which means nothing in the datasheet
        texts = "; ".join(re.sub(r" in \S+$", "", item["text"]) for item in check["items"])
        rows.append([label, check["status"], texts])
    for row in macro.rows(LAYOUT_TABLE):
        results = macro.of(row)
        rows.append([ROWS[row][1], "printed", f"{span([r.value for r in results], results[0].unit)} "
                                              f"{results[0].unit}"])
    return table(["Item", "Status", "Result"], rows)


def model_tables(run):
    """The model's figures against the transistors, or why there are none."""
    rows = run.rows(MODEL_TABLE)
    if not any(run.has(row) for row in rows):
        return paragraph("The run holds no result of the model bench, so no model figure is given "
                         "here.")

    log = run.values.parent / MODEL_BENCH / TYPICAL / MODEL_LOG
    printed = read_printed(log)
    needed = [f"{mode}_{direction}_{kind}" for mode, direction, _ in MODEL_STEPS
              for kind in ("model_ns", "tran_ns")]
    needed += list(MODEL_SUMMARY) + [f"vn_100k_{block}_nv" for block, _ in MODEL_BLOCKS]
    needed += [f"vn_100k_{block}_share_pct" for block, _ in MODEL_BLOCKS]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")

    steps = []
    for mode, direction, label in MODEL_STEPS:
        modelled = printed[f"{mode}_{direction}_model_ns"]
        transistor = printed[f"{mode}_{direction}_tran_ns"]
        steps.append([label, number(modelled, "ns"), number(transistor, "ns"),
                      number((modelled / transistor - 1) * 100, "%")])
    for row in rows:
        result = run.of(row, TYPICAL)[0]
        steps.append([ROWS[row][1], number(printed["t_model_ns"], "ns"),
                      number(printed["t_tran_ns"], "ns"),
                      f"{number(result.value, result.unit)} ({limit(run.spec(row), result.unit)})"])
    steps.append(["Low-power settling, model against transistors", number(printed["lp_t_model_ns"], "ns"),
                  number(printed["lp_t_tran_ns"], "ns"), number(printed["lp_settle_err_pct"], "%")])

    noise = [["Total", number(printed["vn_100k_model_nv"], "nV/rtHz"), "100.00"]]
    for block, label in MODEL_BLOCKS:
        noise.append([label, number(printed[f"vn_100k_{block}_nv"], "nV/rtHz"),
                      number(printed[f"vn_100k_{block}_share_pct"], "%")])

    lines = paragraph("The model's settling times at tt are compared below with the transistor step "
                      "that the model bench simulates itself. A negative difference means that the "
                      "model settles first.")
    lines += table(["Step", "Model (ns)", "Transistors (ns)", "Difference (%)"], steps)
    lines += paragraph("The model's line noise at 100 kHz at tt, fast mode, is split by block as "
                       "follows.")
    lines += table(["Block", "Noise (nV/rtHz)", "Share of power (%)"], noise)
    return lines


# ------------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------------
def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def document(macro, core):
    macro_name = macro.report.get("name", "korebias")
    core_name = core.report.get("name", "kb_core")
    lines = [
        ".. " + "-" * 76,
        ".. datasheet_tables.rst  generated tables of the korebias datasheet",
        ".. " + "-" * 76,
        f".. Generated by tools/datasheet.py (make datasheet) from {shown(macro.values)}",
        f".. and {shown(core.values)}. Do not edit by hand.",
        "",
    ]
    lines += paragraph(
        f"The tables of this section are generated by tools/datasheet.py from the results of "
        f"``signoff run`` on {macro_name} (verdict {macro.report['verdict']}) and on {core_name} "
        f"(verdict {core.report['verdict']}), read from {shown(macro.values)} and "
        f"{shown(core.values)}. In the {macro_name} run, every bench simulates "
        f"{netlist_words(macro.config)}. The {core_name} run simulates "
        f"{netlist_words(core.config)}, with the other blocks as schematics around it. Where a "
        f"corner holds several results (supplies or ramps), the least and greatest are given.")

    lines += title(1, "Line driver at each corner")
    lines += paragraph("The line driver's figures in both modes are given below for every corner.")
    lines += corner_table(macro, CORNER_TABLE)

    lines += title(2, "Reference and trim at each corner")
    lines += paragraph("The reference current, its trim and its start-up are given below for every "
                       "corner. The trim code is found at 27 C and 1.80 V and checked at each supply.")
    lines += trim_table(macro)

    lines += title(3, "Typical corner")
    lines += paragraph("The main settling figures and the quiescent currents at tt are given below, "
                       "the currents at each rest level of the line.")
    lines += typical_table(macro)

    lines += title(4, "Mismatch")
    lines += paragraph("The worst result of each row over its fixed-seed mismatch samples is given "
                       "below. The nominal results above contain no sample. A row that the run did "
                       "not pass has the run's verdict after its worst result.")
    lines += mismatch_table(macro)

    lines += title(5, "Drawn core")
    lines += paragraph(f"The {core_name} run holds the fast-mode settling of the drawn core at every "
                       f"corner, as follows.")
    lines += corner_table(core, CORE_TABLE)
    lines += paragraph("The layout checks of that run and the core's area are given below.")
    lines += layout_table(core, macro)

    lines += title(6, "Model against transistors")
    lines += model_tables(macro)

    lines += title(7, "Line driver on the die")
    lines += paragraph("The line's recovery when a consumer wakes on it or kicks charge into it, the "
                       "VIN pin's excursion, the rest tail and the supply charge of a step are given "
                       "below at each corner that a row covers. Where a corner holds several rest "
                       "levels or VSSL offsets, its worst result is given, and the worst of all is "
                       "named with the run's verdict on the row. An open row is unmet and stands on "
                       "the list of open items. Printed lines have no limit and come from the logs of "
                       "the same runs as the row above them, and their greatest value is given.")
    lines += disturbance_table(macro)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--macro", type=Path, default=DEFAULT_MACRO,
                        help="spec/values.csv of the korebias run")
    parser.add_argument("--core", type=Path, default=DEFAULT_CORE,
                        help="spec/values.csv of the kb_core run")
    parser.add_argument("--macro-config", type=Path, default=DEFAULT_MACRO_CONFIG)
    parser.add_argument("--core-config", type=Path, default=DEFAULT_CORE_CONFIG)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    arguments = parser.parse_args(argv)
    try:
        macro = Run(arguments.macro, arguments.macro_config)
        core = Run(arguments.core, arguments.core_config)
        text = document(macro, core)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
