# ------------------------------------------------------------------------------
# test_model.py  behavioural model against hand-worked cases
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from conftest import ROOT
from korebias import measure, model, modelbench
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
# follower step
# ------------------------------------------------------------------------------
LINE_F = 2e-12
BAND = 0.004


def settle_ns(follower, start, final, window=2e-6, edge=1e-12):
    t_step = 10e-9
    time, line, _ = follower.step(model.ramp(t_step, start, final, edge), t_step + window, start)
    return measure.settling_time(time, line, t_step, time[-1], start, final) * 1e9


@pytest.mark.parametrize("start, final", [(0.8, 1.2), (1.2, 0.8)])
@pytest.mark.parametrize("a", [0.005, 0.07])
def test_tanh_step_by_hand(start, final, a):
    # sinh(x / a) = sinh(x0 / a) exp(-I t / (C a)): pure slew for small a, slew then RC for 70 mV
    follower = model.Follower(LINE_F, a, 4e-6)
    expected = model.tanh_settling(LINE_F, a, 4e-6, 0.4, BAND) * 1e9
    assert settle_ns(follower, start, final) == pytest.approx(expected, rel=0.01)


def test_pure_slew_by_hand():
    # 0.396 V at 4 uA on 2 pF
    assert model.tanh_settling(LINE_F, 0.002, 4e-6, 0.4, BAND) == pytest.approx(198e-9, rel=0.01)


@pytest.mark.parametrize("start, final", [(0.8, 1.2), (1.2, 0.8)])
def test_linear_follower_is_an_rc(start, final):
    # a of 10 V keeps tanh linear: tau = C a / I = 50 ns, 1% after tau ln 100
    follower = model.Follower(LINE_F, 10.0, 400e-6)
    assert settle_ns(follower, start, final, window=1e-6) == pytest.approx(50 * math.log(100), rel=0.01)


def test_input_rc_in_front():
    # two first-order lags of 50 and 20 ns: error (50 e^-t/50 - 20 e^-t/20) / 30
    follower = model.Follower(LINE_F, 10.0, 400e-6, r_src=10e3, c_in=2e-12)
    expected = brentq(lambda t: (50 * math.exp(-t / 50) - 20 * math.exp(-t / 20)) / 30 - 0.01, 1, 1000)
    assert settle_ns(follower, 0.8, 1.2, window=1e-6) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start, final", [(0.8, 1.2), (1.2, 0.8)])
def test_flat_boost_adds_to_the_tail(start, final):
    # 12 uA of boost everywhere is a 16 uA tail
    follower = model.Follower(LINE_F, 0.07, 4e-6, boost_vd=[-1, 1], boost=[12e-6, 12e-6])
    expected = model.tanh_settling(LINE_F, 0.07, 16e-6, 0.4, BAND) * 1e9
    assert settle_ns(follower, start, final) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("level", [0.8, 1.0, 1.2])
def test_wake_by_hand(level):
    # a third of the level shared away, then the tanh recovery on 3 pF to 1% of the level
    follower = model.Follower(LINE_F, 0.07, 4e-6)
    time, line, _ = follower.wake(level, 1e-12, 2e-6)
    assert line[0] == pytest.approx(level * 2 / 3)
    expected = model.tanh_settling(3e-12, 0.07, 4e-6, level / 3, 0.01 * level)
    assert measure.settling_time(time, line, 0.0, time[-1], line[0], level, 0.03) == pytest.approx(expected, rel=0.01)


def test_wake_needs_a_consumer():
    with pytest.raises(model.ModelError):
        model.Follower(LINE_F, 0.07, 4e-6).wake(1.0, 0.0, 1e-6)


def test_line_ends_at_the_source():
    follower = model.Follower(LINE_F, 0.07, 4e-6, r_src=10e3, c_in=0.2e-12,
                              boost_vd=[-0.5, 0, 0.5], boost=[20e-6, 0, 20e-6], tau=20e-9, kick=4e-9)
    for start, final in ((0.8, 1.2), (1.2, 0.8)):
        _, line, v_in = follower.step(model.ramp(10e-9, start, final), 2e-6, start)
        assert line[-1] == pytest.approx(final, abs=1e-4)
        assert v_in[-1] == pytest.approx(final, abs=1e-4)


def test_lag_by_hand():
    time = np.linspace(0, 100e-9, 1001)
    lagged = model.lag(time, np.ones_like(time), 20e-9, 0.0)
    assert lagged[-1] == pytest.approx(1 - math.exp(-5), rel=1e-6)


def test_lag_fit_finds_its_time_constant():
    time = np.linspace(0, 400e-9, 2001)
    static = 20e-6 * np.exp(-time / 60e-9)
    gain = np.tanh((0.4 - 0.4 * time / 400e-9) / 0.07)
    measured = (4e-6 + model.lag(time, static, 25e-9, static[0])) * gain
    assert model.fit_lag(time, static, measured, offset=4e-6, gain=gain) == pytest.approx(25e-9, rel=1e-3)


def test_kick_fit_finds_its_charge():
    follower = model.Follower(LINE_F, 0.07, 4e-6, r_src=10e3, c_in=0.2e-12,
                              boost_vd=[-0.5, 0, 0.5], boost=[20e-6, 0, 20e-6], tau=20e-9, kick=4e-9)
    source = model.ramp(10e-9, 0.8, 1.2)
    solution = solve_ivp(follower.derivatives, (0, 400e-9), [0.8, 0.8, 0.0], args=(source,),
                         max_step=0.05e-9, rtol=1e-9, atol=[1e-12, 1e-12, 1e-15], dense_output=True)
    time = np.linspace(0, 400e-9, 8001)
    line, v_in, boost = solution.sol(time)
    fitted = model.fit_kick(time, [source(x) for x in time], v_in, boost, 10e3, 0.2e-12)
    assert fitted == pytest.approx(4e-9, rel=0.02)


def test_slope_and_boost_from_the_output():
    vd = np.linspace(-0.5, 0.5, 101)
    output = 4e-6 * (1 + 25 * vd**2) * np.tanh(vd / 0.07)
    a = 4e-6 / model.slope_at_zero(vd, output, 0.02)
    assert a == pytest.approx(0.07, rel=0.02)
    boost = model.boost_from_output(vd, output, 4e-6, 0.07)
    assert np.interp(0.4, vd, boost) == pytest.approx(16e-6, rel=1e-6)
    assert np.interp(-0.4, vd, boost) == pytest.approx(16e-6, rel=1e-6)


def test_falling_output_fails_the_slope():
    vd = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(ModelError):
        model.slope_at_zero(vd, -vd * 1e-4, 0.02)


@pytest.mark.parametrize("arguments", [dict(c_line=0), dict(a=-0.07), dict(i_tail=0),
                                       dict(r_src=10e3), dict(kick=1e-9)])
def test_bad_follower_fails(arguments):
    values = dict(c_line=LINE_F, a=0.07, i_tail=4e-6) | arguments
    with pytest.raises(ModelError):
        model.Follower(**values)


# ------------------------------------------------------------------------------
# model bench readers
# ------------------------------------------------------------------------------
def test_capacitance_results_read(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("c_out_8 = 2.04E-12\nc_in_8 = 2.0E-13\n")
    assert modelbench.read_results(path) == {"c_out_8": 2.04e-12, "c_in_8": 2.0e-13}


@pytest.mark.parametrize("text", ["", "c_out_8 = two\n", "c_out_8 2e-12\n"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(modelbench.BenchError):
        modelbench.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_results(tmp_path / "results.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        modelbench.read_sweeps(tmp_path)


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
