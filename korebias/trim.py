# ------------------------------------------------------------------------------
# trim.py  one-point trim code from the code-16 current
# ------------------------------------------------------------------------------
"""Product trim script.

The array sinks Iu * (FIXED_UNITS + code). One measurement of the output
current at the default code, at 27 C, gives Iu, and the code that brings the
output nearest to the target follows directly.
"""

import math
import re
import sys
from pathlib import Path

TARGET_UA = 5.0
FIXED_UNITS = 56                # nf of the fixed leg XNF in kb_trim
DEFAULT_CODE = 16
CODES = range(0, 32)
PLAUSIBLE_UA = (1.0, 20.0)   # outside this the reading is in the wrong unit


class TrimError(Exception):
    """A measurement or a code that the trim cannot use."""


def pick_code(measured_ua):
    """Trim code for an output of measured_ua (uA) at the default code."""
    if isinstance(measured_ua, bool) or not isinstance(measured_ua, (int, float)):
        raise TrimError(f"measurement {measured_ua!r} is not a number")
    if not math.isfinite(measured_ua):
        raise TrimError(f"measurement {measured_ua} is not finite")
    if measured_ua <= 0:
        raise TrimError(f"measurement {measured_ua} uA is not positive")
    low, high = PLAUSIBLE_UA
    if not low <= measured_ua <= high:
        raise TrimError(f"measurement {measured_ua:g} uA is not in uA")

    unit_ua = measured_ua / (FIXED_UNITS + DEFAULT_CODE)
    code = round(TARGET_UA / unit_ua - FIXED_UNITS)
    if code not in CODES:
        raise TrimError(f"code {code} for {measured_ua:g} uA is outside 0..31")
    return code


def read_measurement(path):
    """The 'iout_ua = value' line of a measurement file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    found = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*iout_ua\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise TrimError(f"{path}: unparsed value '{match.group(1)}'") from None
    if len(found) != 1:
        raise TrimError(f"{path}: expected one iout_ua line, found {len(found)}")
    return found[0]


def code_bits(code):
    """Pin levels T4..T0 of a code, most significant first."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0..31")
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m korebias.trim MEASUREMENT_FILE", file=sys.stderr)
        return 2
    try:
        code = pick_code(read_measurement(argv[1]))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
