# ------------------------------------------------------------------------------
# test_trim.py  one-point trim script
# ------------------------------------------------------------------------------
import math

import pytest

from korebias import trim
from korebias.trim import TrimError

UNITS = trim.FIXED_UNITS + trim.DEFAULT_CODE


def measured_at_default(unit_ua):
    return unit_ua * UNITS


def test_known_ideal_code():
    # a reference whose unit puts 5.0 uA exactly at code 20
    unit_ua = 5.0 / (trim.FIXED_UNITS + 20)
    assert trim.pick_code(measured_at_default(unit_ua)) == 20


def test_nominal_part_keeps_the_default():
    assert trim.pick_code(5.0) == 16


@pytest.mark.parametrize("measured_ua, direction", [(5.6, -1), (4.5, +1)])
def test_mistrimmed_both_ways(measured_ua, direction):
    code = trim.pick_code(measured_ua)
    assert (code - trim.DEFAULT_CODE) * direction > 0
    unit_ua = measured_ua / UNITS
    trimmed = unit_ua * (trim.FIXED_UNITS + code)
    assert abs(trimmed - 5.0) <= unit_ua / 2 + 1e-12


def test_measurement_file(cases):
    assert trim.read_measurement(cases / "trim_ok.txt") == pytest.approx(4.7368)
    assert trim.main(["trim", str(cases / "trim_ok.txt")]) == 0


@pytest.mark.parametrize("name", ["absent.txt", "trim_garbled.txt", "trim_twice.txt", "trim_unnamed.txt"])
def test_bad_measurement_file_fails(cases, name):
    with pytest.raises(TrimError):
        trim.read_measurement(cases / name)
    assert trim.main(["trim", str(cases / name)]) == 1


def test_nan_measurement_file_fails(cases):
    with pytest.raises(TrimError):
        trim.pick_code(trim.read_measurement(cases / "trim_nan.txt"))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -5.0, 5e-6, 5000.0, "5.0", None, True])
def test_unusable_values_fail(value):
    with pytest.raises(TrimError):
        trim.pick_code(value)


@pytest.mark.parametrize("measured_ua", [3.9, 7.0])
def test_code_outside_range_fails(measured_ua):
    with pytest.raises(TrimError):
        trim.pick_code(measured_ua)


def test_code_bits():
    assert trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(TrimError):
        trim.code_bits(32)
