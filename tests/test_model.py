# ------------------------------------------------------------------------------
# test_model.py  behavioural model against hand-worked cases
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from korebias import model
from korebias.model import ModelError

HAND_COEFFICIENTS = model.Coefficients(tc1=0.5e-3, tc2=1.0e-6, tnom=30.0)


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------
def test_resistor_ratio_by_hand():
    # 75 K above tnom: 1 + 0.5e-3 x 75 + 1e-6 x 75^2
    assert model.resistor_ratio(105, *HAND_COEFFICIENTS) == pytest.approx(1.043125, rel=1e-12)
    assert model.resistor_ratio(30, *HAND_COEFFICIENTS) == 1.0


# 5 uA x (T / 300.15 K) x R(27) / R(T), with R(27) / R(30) = 0.998509,
# R(105) / R(30) = 1.043125 and R(0) / R(30) = 0.985900
@pytest.mark.parametrize("temp_c, expected_ua", [(105, 6.029918), (0, 4.608419), (27, 5.0)])
def test_reference_current_by_hand(temp_c, expected_ua):
    assert model.reference_current(temp_c, 5.0, HAND_COEFFICIENTS) == pytest.approx(expected_ua, abs=1e-6)


def test_drift_by_hand():
    # (6.029918 - 4.608419) / 5.0 over 0, 27 and 105 C, against the 27 C current
    assert model.drift_pct((0, 27, 105), 27, 5.0, HAND_COEFFICIENTS) == pytest.approx(28.42998, abs=1e-4)


def test_drift_against_the_corner_current():
    currents = model.reference_current([0, 105], 5.0, HAND_COEFFICIENTS)
    expected = (currents[1] - currents[0]) / currents[1] * 100
    assert model.drift_pct((0, 27, 105), 105, 5.0, HAND_COEFFICIENTS) == pytest.approx(expected)


def test_trimmed_error_and_curve():
    assert model.trimmed_error_pct(27, 5.0, HAND_COEFFICIENTS) == pytest.approx(0.0, abs=1e-12)
    assert model.trimmed_error_pct(105, 5.0, HAND_COEFFICIENTS) == pytest.approx(20.59836, abs=1e-4)
    temps, currents = model.drift_curve(5.0, HAND_COEFFICIENTS)
    assert temps[0] == 0 and temps[-1] == 105
    assert np.all(np.diff(currents) > 0)


@pytest.mark.parametrize("i27", [0.0, -5.0, math.nan, math.inf, "5.0"])
def test_unusable_simulated_current_fails(i27):
    with pytest.raises(ModelError):
        model.reference_current(55, i27, HAND_COEFFICIENTS)


def test_coefficients_through_the_wrapper(cases):
    coefficients = model.resistor_coefficients([cases / "kit_resistors.spice"])
    assert coefficients == HAND_COEFFICIENTS


@pytest.mark.parametrize("name", ["kit_resistors_no_tc2.spice", "kit_resistors_expression.spice",
                                  "kit_resistors_two_models.spice", "no_such_file.spice"])
def test_bad_kit_file_fails(cases, name):
    with pytest.raises(ModelError):
        model.resistor_coefficients([cases / name])


def test_unknown_resistor_fails(cases):
    with pytest.raises(ModelError):
        model.resistor_coefficients([cases / "kit_resistors.spice"], "sky130_fd_pr__res_high_po_5p73")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError):
        model.kit_resistor_files()
    with pytest.raises(ModelError):
        model.resistor_coefficients(model.kit_resistor_files(tmp_path))


def test_installed_kit_reads():
    coefficients = model.resistor_coefficients(model.kit_resistor_files())
    assert 0 < coefficients.tc1 < 2e-3
    assert abs(coefficients.tc2) < 1e-4
    assert 20 <= coefficients.tnom <= 30

