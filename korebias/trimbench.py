# ------------------------------------------------------------------------------
# trimbench.py  trim bench: measure, pick the code, check it
# ------------------------------------------------------------------------------
"""Runs the product trim flow on the transistor netlist at one corner.

Code 16 is simulated at 27 C and 1.80 V, the product script picks the code
from IOUT1, and the chosen code is simulated at the corner's supply and over
temperature. Figures go to stdout as 'name = value'.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from korebias import measure, model, trim

TRIM_SUPPLY_V = 1.80
TRIM_TEMP_C = 27
DRIFT_TEMPS_C = (0, 27, 55, 80, 105)
SETTLE_WINDOW = "tran 10n 4u"
AVERAGE_FROM, AVERAGE_TO = "3u", "4u"


class BenchError(Exception):
    """A simulation that failed or left no result."""


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def deck(root, header, netlist, supply, code, control):
    bits = " ".join(f"b{4 - i}={bit}" for i, bit in enumerate(trim.code_bits(code)))
    return f"""* trim bench deck
.include {header}
.include {netlist}
.include {root}/cells/kb_top.spice
.include {root}/benches/fixture.spice

.param vsup={supply} fast=1 vin=1.0 {bits}
Vdd    vdd  0 {{vsup}}
Vddl   vddl 0 {{vsup}}
Vsrc   vsrc 0 {{vin}}
Vsense vline sense 0

.control
set num_threads=1
{control}
.endc
.end
"""


def measure_block(tag, temp):
    # reset restores the header's temperature, so the option follows it
    return f"""reset
option temp={temp}
{SETTLE_WINDOW}
unlet current1
unlet current2
meas tran current1 avg i(vm1) from={AVERAGE_FROM} to={AVERAGE_TO}
meas tran current2 avg i(vm2) from={AVERAGE_FROM} to={AVERAGE_TO}
echo "{tag}_1 = $&current1" >> results.txt
echo "{tag}_2 = $&current2" >> results.txt
"""


def set_code(code):
    return "\n".join(f"alterparam b{4 - i} = {bit}" for i, bit in enumerate(trim.code_bits(code)))


def simulate(folder, name, text):
    """Write a deck into folder and run it there; any ngspice error fails."""
    folder = Path(folder)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")


def run_ngspice(folder, name, text):
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    simulate(folder, name, text)
    return read_results(results)


def read_results(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: unparsed line '{line}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: unparsed value in '{line}'") from None
    if not values:
        raise BenchError(f"{path}: empty")
    return values


def error_pct(current):
    return (current * 1e6 - trim.TARGET_UA) / trim.TARGET_UA * 100


def worse(first, second):
    """The signed error that lies further from zero."""
    return first if abs(first) >= abs(second) else second


# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
def run(root, folder, header, netlist, supply, temp):
    # one-point measurement at the default code
    control = measure_block("default", TRIM_TEMP_C)
    measured = run_ngspice(folder, "measure.sp",
                           deck(root, header, netlist, TRIM_SUPPLY_V, trim.DEFAULT_CODE, control))
    (folder / "measurement.txt").write_text(f"iout_ua = {measured['default_1'] * 1e6:.6f}\n")

    # product script
    done = subprocess.run([sys.executable, "-m", "korebias.trim", str(folder / "measurement.txt")],
                          cwd=root, capture_output=True, text=True)
    match = re.fullmatch(r"code = (\d+)\s*", done.stdout)
    if done.returncode != 0 or not match:
        raise BenchError(f"trim script failed: {done.stdout}{done.stderr}")
    code = int(match.group(1))

    # chosen code over temperature, default code at the corner's supply, and
    # the measurement repeated to show the same mismatch draw
    blocks = [measure_block(f"trimmed_{t}", t) for t in DRIFT_TEMPS_C if t != temp]
    blocks.append(measure_block("trimmed", temp))
    blocks.append("show all : vds vdsat id > show_trimmed.txt")
    blocks.append(set_code(trim.DEFAULT_CODE))
    blocks.append(measure_block("untrimmed", temp))
    blocks.append(f"alterparam vsup = {TRIM_SUPPLY_V}")
    blocks.append(measure_block("repeat", TRIM_TEMP_C))
    checked = run_ngspice(folder, "check.sp", deck(root, header, netlist, supply, code, "\n".join(blocks)))

    if abs(checked["repeat_1"] / measured["default_1"] - 1) > 1e-4:
        raise BenchError("the check run does not reproduce the measurement; the mismatch draw differs")

    trimmed = worse(error_pct(checked["trimmed_1"]), error_pct(checked["trimmed_2"]))
    untrimmed = worse(error_pct(checked["untrimmed_1"]), error_pct(checked["untrimmed_2"]))
    drift = 0.0
    for output in ("1", "2"):
        over_temp = [checked[f"trimmed_{output}"]]
        over_temp += [checked[f"trimmed_{t}_{output}"] for t in DRIFT_TEMPS_C if t != temp]
        drift = max(drift, (max(over_temp) - min(over_temp)) / checked[f"trimmed_{output}"] * 100)

    # model drift from the trimmed 27 C figure, over the same temperatures
    coefficients = model.resistor_coefficients(model.kit_resistor_files())
    trimmed_27 = checked["trimmed_1"] if temp == TRIM_TEMP_C else checked[f"trimmed_{TRIM_TEMP_C}_1"]
    temps = sorted(set(DRIFT_TEMPS_C) | {temp})
    drift_model = model.drift_pct(temps, temp, trimmed_27, coefficients)

    print(f"measured_ua = {measured['default_1'] * 1e6:.4f}")
    print(f"code = {code}")
    print(f"iref_err_pct = {trimmed:.3f}")
    print(f"iref_untrimmed_err_pct = {untrimmed:.3f}")
    print(f"iref_drift_pct = {drift:.3f}")
    print(f"iref_drift_model_pct = {drift_model:.3f}")
    print(f"spare_codes = {min(code - min(trim.CODES), max(trim.CODES) - code)}")
    measure.print_margin(folder)


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        run(root, folder, header, netlist, supply, temp)
    except (BenchError, trim.TrimError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
