# ------------------------------------------------------------------------------
# test_trim.py  one-point trim script
# ------------------------------------------------------------------------------
import math
import re

import pytest

from conftest import ROOT
from korebias import trim
from korebias.trim import TrimError

UNITS = trim.FIXED_UNITS + trim.DEFAULT_CODE


def measured_at_default(unit_ua):
    return unit_ua * UNITS


def part_needing(code, offset_lsb=0.0):
    """Code-16 reading of a part whose ideal code lies offset_lsb away from code."""
    return trim.TARGET_UA * UNITS / (trim.FIXED_UNITS + code + offset_lsb)


# ------------------------------------------------------------------------------
# code choice
# ------------------------------------------------------------------------------
def test_known_ideal_code():
    # a reference whose unit puts 5.0 uA exactly at code 20
    unit_ua = 5.0 / (trim.FIXED_UNITS + 20)
    assert trim.pick_code(measured_at_default(unit_ua)) == 20


def test_nominal_part_keeps_the_default():
    assert trim.pick_code(5.0) == 16


@pytest.mark.parametrize("code", range(0, 32))
def test_every_code_exactly(code):
    assert trim.pick_code(part_needing(code)) == code


# Just inside half an LSB either way the code must not move; an off-by-one in
# the fixed count or the default code shifts every one of these.
@pytest.mark.parametrize("code", [2, 9, 16, 23, 29])
@pytest.mark.parametrize("offset_lsb", [-0.45, 0.45])
def test_rounding_within_half_lsb(code, offset_lsb):
    assert trim.pick_code(part_needing(code, offset_lsb)) == code


@pytest.mark.parametrize("measured_ua, direction", [(5.6, -1), (4.5, +1), (5.06, -1), (4.94, +1)])
def test_mistrimmed_both_ways(measured_ua, direction):
    code = trim.pick_code(measured_ua)
    assert (code - trim.DEFAULT_CODE) * direction > 0
    unit_ua = measured_ua / UNITS
    trimmed = unit_ua * (trim.FIXED_UNITS + code)
    assert abs(trimmed - 5.0) <= unit_ua / 2 + 1e-12
    for neighbour in (code - 1, code + 1):
        assert abs(unit_ua * (trim.FIXED_UNITS + neighbour) - 5.0) > abs(trimmed - 5.0)


def test_window_edges_keep_two_spare_codes():
    # codes 2 to 29 cover e from (F + 16) / (F + 29.5) - 1 to (F + 16) / (F + 1.5) - 1
    fixed = trim.FIXED_UNITS
    high = 5.0 * UNITS / (fixed + 1.5) * (1 - 1e-6)
    low = 5.0 * UNITS / (fixed + 29.5) * (1 + 1e-6)
    assert trim.pick_code(high) == 2
    assert trim.pick_code(low) == 29


def test_high_part_lands_within_half_lsb():
    # a part 25% high must take code 2, which leaves it 0.7% high, not code 3
    code = trim.pick_code(5.0 * 1.25)
    assert code == 2
    assert 5.0 * 1.25 / UNITS * (trim.FIXED_UNITS + code) == pytest.approx(5.035, abs=0.005)


@pytest.mark.parametrize("measured_ua", [3.9, 7.0])
def test_code_outside_range_fails(measured_ua):
    with pytest.raises(TrimError):
        trim.pick_code(measured_ua)


# ------------------------------------------------------------------------------
# the array behind the constants
# ------------------------------------------------------------------------------
def device_line(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name}: expected one device line, found {len(found)}"
    return found[0]


def device_value(line, key):
    match = re.search(rf"\b{key}=([0-9.]+)", line)
    assert match, f"no {key}= in '{line}'"
    return float(match.group(1))


def test_fixed_units_match_the_fixed_leg():
    text = (ROOT / "cells" / "kb_trim.spice").read_text()
    fixed = device_line(text, "XNF")
    unit = device_line(text, "XN0")
    assert device_value(fixed, "nf") == trim.FIXED_UNITS
    assert device_value(fixed, "l") == device_value(unit, "l")
    assert device_value(fixed, "w") == pytest.approx(trim.FIXED_UNITS * device_value(unit, "w"))


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def test_measurement_file(cases):
    assert trim.read_measurement(cases / "trim_ok.txt") == pytest.approx(4.7368)
    assert trim.main(["trim", str(cases / "trim_ok.txt")]) == 0


def test_measurement_file_prints_the_code(cases, capsys):
    assert trim.main(["trim", str(cases / "trim_ok.txt")]) == 0
    assert capsys.readouterr().out == f"code = {round(UNITS * 5.0 / 4.7368 - trim.FIXED_UNITS)}\n"


@pytest.mark.parametrize("name", ["absent.txt", "trim_empty.txt", "trim_garbled.txt", "trim_twice.txt",
                                  "trim_unnamed.txt"])
def test_bad_measurement_file_fails(cases, name):
    with pytest.raises(TrimError):
        trim.read_measurement(cases / name)
    assert trim.main(["trim", str(cases / name)]) == 1


@pytest.mark.parametrize("name", ["trim_nan.txt", "trim_inf.txt", "trim_negative.txt", "trim_zero.txt",
                                  "trim_amps.txt", "trim_nanoamps.txt"])
def test_unusable_measurement_file_fails(cases, name):
    with pytest.raises(TrimError):
        trim.pick_code(trim.read_measurement(cases / name))
    assert trim.main(["trim", str(cases / name)]) == 1


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -5.0, 5e-6, 5000.0, "5.0", None, True])
def test_unusable_values_fail(value):
    with pytest.raises(TrimError):
        trim.pick_code(value)


def test_usage_without_a_file():
    assert trim.main(["trim"]) == 2


def test_code_bits():
    assert trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(TrimError):
        trim.code_bits(32)
