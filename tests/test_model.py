# ------------------------------------------------------------------------------
# test_model.py  behavioural model against hand-worked cases
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import ROOT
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


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
# Each row of noise_contributions.txt scales one case: core 60 nV (36 and
# 48 nV devices), kb_ref 40 nV, the source 20 nV and the mode resistor 50 nV,
# 90 nV in all, times 3, 2 and 1 at 1, 10 and 100 kHz.
@pytest.fixture
def contributions(cases):
    return model.read_noise_sweep(cases / "noise_contributions.txt")


def test_generators_are_not_devices(contributions):
    _, vectors = contributions
    assert sorted(model.device_noise(vectors)) == [
        "m.xc.x1.msky130_fd_pr__nfet_01v8", "m.xc.x2.msky130_fd_pr__pfet_01v8",
        "r.xr.xr0.x0.rbody", "rmode", "rsrc"]


def test_blocks_and_power_sum(contributions):
    frequency, vectors = contributions
    densities, total = model.block_noise(vectors)
    scale = np.array([3, 2, 1]) * 1e-9
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert densities["kb_core"] == pytest.approx(60 * scale)
    assert densities["kb_ref"] == pytest.approx(40 * scale)
    assert densities["source"] == pytest.approx(20 * scale)
    assert densities["rest"] == pytest.approx(50 * scale)
    assert total == pytest.approx(90 * scale)


def test_spot_figures(contributions):
    frequency, vectors = contributions
    densities, total = model.block_noise(vectors)
    figures = model.noise_figures(frequency, densities, total)
    assert figures["vn_100k_model_nv"] == pytest.approx(90.0)
    assert figures["vn_100k_kb_core_nv"] == pytest.approx(60.0)
    assert figures["vn_100k_kb_core_share_pct"] == pytest.approx(3600 / 8100 * 100)
    assert figures["vn_100k_source_share_pct"] == pytest.approx(400 / 8100 * 100)
    # halfway on log axes between 180 and 90 nV
    assert model.noise_at(frequency, total, 10**4.5) * 1e9 == pytest.approx(180 / math.sqrt(2))


def test_report_names_the_model(contributions, tmp_path):
    frequency, vectors = contributions
    densities, total = model.block_noise(vectors)
    lines = model.noise_report(frequency, densities, total, "noise_spectrum.txt")
    assert "vn_100k_model_nv = 90.000" in lines
    assert "model built on .noise" in lines[-1]
    model.write_noise_spectrum(tmp_path / "spectrum.txt", frequency, densities, total)
    assert "model built on .noise" in (tmp_path / "spectrum.txt").read_text()


def test_spot_outside_the_sweep_fails(contributions):
    frequency, vectors = contributions
    _, total = model.block_noise(vectors)
    with pytest.raises(ModelError):
        model.noise_at(frequency, total, 1e6)


def test_sum_that_misses_the_total_fails(cases):
    _, vectors = model.read_noise_sweep(cases / "noise_unbalanced.txt")
    with pytest.raises(ModelError):
        model.block_noise(vectors)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_ragged.txt", "noise_empty.txt",
                                  "no_such_file.txt"])
def test_bad_sweep_file_fails(cases, name):
    with pytest.raises(ModelError):
        model.read_noise_sweep(cases / name)


def test_deck_loads_the_line_as_the_fixture():
    deck = model.noise_deck(ROOT, "/runs/header.spice", "/runs/cells.spice")
    assert ".include /runs/header.spice\n.include /runs/cells.spice\n" in deck
    for line in ("Rsrc  vsrc  vin  10k", "Cline vline 0    2p", "Rmode modes mode 1k",
                 "Vsense vline sense 0", "set num_threads=1", ".options sparse",
                 f"wrdata {model.NOISE_SWEEP_FILE} all"):
        assert line in deck
    assert " kb_ref\n" in deck and " kb_core\n" in deck


def test_deck_without_the_fixture_fails(tmp_path):
    with pytest.raises(ModelError):
        model.noise_deck(tmp_path, "header.spice", "cells.spice")
