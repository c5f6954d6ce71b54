# ------------------------------------------------------------------------------
# test_measure.py  settling, disturbance, charge, start-up and margin figures
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from korebias import measure
from korebias.measure import MeasureError

TAU = 36e-9
LN100 = math.log(100.0)
REST_TAIL = 4e-6
REST_VDDL = {0.8: 20e-6, 1.2: 21e-6}
IOUT = 5e-6
CHARGE_TAU = 50e-9


# ------------------------------------------------------------------------------
# analytic records
# ------------------------------------------------------------------------------
def rc_step(time, t_step, start, final, tau):
    rising = np.clip(time - t_step, 0.0, None)
    return start + (final - start) * (1.0 - np.exp(-rising / tau))


def second_order_step(time, t_step, start, final, zeta, omega):
    t = np.clip(time - t_step, 0.0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return start + (final - start) * shape


def source_step(time, t_step, start, final, edge=1e-9):
    return start + (final - start) * np.clip((time - t_step) / edge, 0.0, 1.0)


def boost_pulse(time, t_step, peak, tau=20e-9):
    return np.where(time >= t_step, peak * np.exp(-np.clip(time - t_step, 0.0, None) / tau), 0.0)


def charge_pulse(time, t_step, charge, tau=CHARGE_TAU, edge=1e-9):
    """Current that rises over the edge, then decays, carrying charge in all."""
    after = np.clip(time - t_step, 0.0, None)
    shape = np.clip(after / edge, 0.0, 1.0) * np.exp(-np.clip(after - edge, 0.0, None) / tau)
    return charge / (edge / 2 + tau) * shape


def ramp_rc(time, t_step, start, final, tau, edge=1e-9):
    """A 1 ns source edge seen through a first-order lag."""
    def ramp(x):
        x = np.clip(x, 0.0, None)
        return x - tau * (1 - np.exp(-x / tau))
    return start + (final - start) / edge * (ramp(time - t_step) - ramp(time - t_step - edge))


def record(tau_rise, tau_fall, t_rise=1e-6, t_fall=3e-6, t_end=5e-6, rise_peak=30e-6, fall_peak=40e-6,
           rise_charge=11e-12, fall_charge=10e-12):
    time = np.unique(np.concatenate([np.linspace(0, t_end, 50001),
                                     [t_rise, t_rise + 1e-9, t_fall, t_fall + 1e-9]]))
    vsrc = source_step(time, t_rise, 0.8, 1.2) + source_step(time, t_fall, 0.0, -0.4)
    vline = np.where(time < t_fall,
                     rc_step(time, t_rise, 0.8, 1.2, tau_rise),
                     rc_step(time, t_fall, 1.2, 0.8, tau_fall))
    ivssl = REST_TAIL + boost_pulse(time, t_rise, rise_peak) + boost_pulse(time, t_fall, fall_peak)

    # the supply rests 1 uA higher at 1.2 V than at 0.8 V, and ngspice gives it a negative sign
    rest = np.where((time > t_rise) & (time <= t_fall), REST_VDDL[1.2], REST_VDDL[0.8])
    supply = rest + charge_pulse(time, t_rise, rise_charge) + charge_pulse(time, t_fall, fall_charge)
    return {"time": time, "v(vsrc)": vsrc, "v(vin)": vsrc.copy(), "v(vline)": vline, "i(vssl)": ivssl,
            "i(vddl)": -supply, "i(vm1)": np.full_like(time, IOUT)}


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("start, final", [(0.8, 1.2), (1.2, 0.8)])
def test_rc_settling_both_directions(start, final):
    time = np.linspace(0, 2e-6, 200001)
    value = rc_step(time, 0.5e-6, start, final, TAU)
    t = measure.settling_time(time, value, 0.5e-6, 2e-6, start, final)
    assert t == pytest.approx(TAU * LN100, rel=2e-3)


def test_settling_is_zero_when_already_inside():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full_like(time, 1.2)
    assert measure.settling_time(time, value, 0.1e-6, 1e-6, 0.8, 1.2) == 0.0


def test_unsettled_record_gives_the_whole_window():
    time = np.linspace(0, 1e-6, 10001)
    value = rc_step(time, 0.1e-6, 0.8, 1.2, 1e-6)
    assert measure.settling_time(time, value, 0.1e-6, 1e-6, 0.8, 1.2) == pytest.approx(0.9e-6)


def test_rc_has_no_overshoot_either_way():
    time = np.linspace(0, 2e-6, 20001)
    for start, final in [(0.8, 1.2), (1.2, 0.8)]:
        value = rc_step(time, 0.5e-6, start, final, TAU)
        assert measure.overshoot_pct(time, value, 0.5e-6, 2e-6, start, final) == 0.0


@pytest.mark.parametrize("start, final", [(0.8, 1.2), (1.2, 0.8)])
def test_second_order_overshoot(start, final):
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    time = np.linspace(0, 4e-6, 400001)
    value = second_order_step(time, 0.5e-6, start, final, zeta, 2 * math.pi * 5e6)
    assert measure.overshoot_pct(time, value, 0.5e-6, 4e-6, start, final) == pytest.approx(expected, rel=1e-3)


def test_undershoot_of_a_falling_step_is_not_overshoot():
    # a falling step that stops short of its final value first has no overshoot
    time = np.linspace(0, 2e-6, 20001)
    value = rc_step(time, 0.5e-6, 1.2, 0.8, TAU) + 0.01 * np.exp(-np.clip(time - 0.5e-6, 0, None) / 1e-7) * (time > 0.5e-6)
    assert measure.overshoot_pct(time, value, 0.5e-6, 2e-6, 1.2, 0.8) == 0.0


# ------------------------------------------------------------------------------
# settle bench records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_settle_figures_keep_rise_and_fall_apart(tau_rise, tau_fall):
    figures = measure.settle_figures(record(tau_rise, tau_fall))
    assert figures["rise"] == pytest.approx(tau_rise * LN100 * 1e9, rel=3e-3)
    assert figures["fall"] == pytest.approx(tau_fall * LN100 * 1e9, rel=3e-3)


@pytest.mark.parametrize("ring_rise, ring_fall", [(True, False), (False, True)])
def test_worst_overshoot_in_both_orders(ring_rise, ring_fall):
    columns = record(TAU, TAU)
    time = columns["time"]
    omega = 2 * math.pi * 5e6
    if ring_rise:
        ring = second_order_step(time, 1e-6, 0.8, 1.2, 0.5, omega)
        columns["v(vline)"] = np.where((time >= 1e-6) & (time < 3e-6), ring, columns["v(vline)"])
    if ring_fall:
        ring = second_order_step(time, 3e-6, 1.2, 0.8, 0.7, omega)
        columns["v(vline)"] = np.where(time >= 3e-6, ring, columns["v(vline)"])
    zeta = 0.5 if ring_rise else 0.7
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.settle_figures(columns)["overshoot"] == pytest.approx(expected, rel=2e-3)


def test_worst_picks_the_larger_in_either_order():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "settle_fast.dat"
    write_wrdata(path, record(30e-9, 45e-9))
    figures = measure.settle_figures(measure.read_wrdata(path))
    assert figures["rise"] == pytest.approx(30e-9 * LN100 * 1e9, rel=3e-3)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_ragged.txt", "absent.txt"])
def test_bad_wrdata_fails(cases, name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(cases / name)


@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_settle_command_prints_the_slower_fast_step(cases, tmp_path, monkeypatch, capsys, tau_rise, tau_fall):
    write_wrdata(tmp_path / "settle_fast.dat", record(tau_rise, tau_fall))
    write_wrdata(tmp_path / "settle_lp.dat", record(60e-9, 60e-9))
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    slower = max(tau_rise, tau_fall) * LN100 * 1e9
    assert float(printed["fast_settle_ns"]) == pytest.approx(slower, rel=3e-3)
    assert float(printed["fast_settle_ns"]) == pytest.approx(max(float(printed["fast_rise_ns"]),
                                                                 float(printed["fast_fall_ns"])))


# ------------------------------------------------------------------------------
# peak VSSL current of the falling step
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rise_peak, fall_peak", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_fall_peak_ignores_the_rising_step(rise_peak, fall_peak):
    columns = record(TAU, TAU, rise_peak=rise_peak, fall_peak=fall_peak)
    # the rising pulse has decayed by 100 time constants at the falling edge
    assert measure.fall_peak(columns) == pytest.approx(REST_TAIL + fall_peak, rel=1e-9)


def test_fall_peak_needs_the_current(tmp_path):
    columns = record(TAU, TAU)
    del columns["i(vssl)"]
    path = tmp_path / "settle_fast.dat"
    write_wrdata(path, columns)
    with pytest.raises(MeasureError):
        measure.fall_peak(measure.read_wrdata(path))


def test_mode_ratio_is_fast_over_low_power():
    assert measure.mode_ratio(44e-6, 11e-6) == pytest.approx(4.0)
    assert measure.mode_ratio(11e-6, 44e-6) == pytest.approx(0.25)


@pytest.mark.parametrize("fast_peak, lp_peak", [(44e-6, 0.0), (44e-6, -11e-6), (-44e-6, 11e-6), (44e-6, math.nan)])
def test_mode_ratio_refuses_a_peak_into_the_pin(fast_peak, lp_peak):
    with pytest.raises(MeasureError):
        measure.mode_ratio(fast_peak, lp_peak)


@pytest.mark.parametrize("fast_fall, lp_fall", [(40e-6, 10e-6), (10e-6, 40e-6)])
def test_settle_command_prints_the_peaks_and_their_ratio(cases, tmp_path, monkeypatch, capsys, fast_fall, lp_fall):
    write_wrdata(tmp_path / "settle_fast.dat", record(TAU, TAU, rise_peak=90e-6, fall_peak=fast_fall))
    write_wrdata(tmp_path / "settle_lp.dat", record(TAU, TAU, rise_peak=5e-6, fall_peak=lp_fall))
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    fast_peak = (REST_TAIL + fast_fall) * 1e6
    lp_peak = (REST_TAIL + lp_fall) * 1e6
    assert float(printed["fast_fall_peak_ua"]) == pytest.approx(fast_peak, abs=1e-3)
    assert float(printed["lp_fall_peak_ua"]) == pytest.approx(lp_peak, abs=1e-3)
    assert float(printed["mode_peak_ratio"]) == pytest.approx(fast_peak / lp_peak, abs=1e-3)


def test_settle_command_fails_without_the_current(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "settle_fast.dat", record(TAU, TAU))
    columns = record(TAU, TAU)
    del columns["i(vssl)"]
    write_wrdata(tmp_path / "settle_lp.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 1


def test_settle_command_fails_without_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 1


# ------------------------------------------------------------------------------
# step charge, VIN kick and output current kick
# ------------------------------------------------------------------------------
def settle_printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("rise_charge, fall_charge", [(11e-12, 4e-12), (4e-12, 11e-12)])
def test_step_charge_is_taken_above_the_final_rest(rise_charge, fall_charge):
    # the rest before the rising step is 1 uA lower, which over 1 us would add 1 pC
    charges = measure.step_charge(record(TAU, TAU, rise_charge=rise_charge, fall_charge=fall_charge))
    assert charges["rise"] == pytest.approx(rise_charge, rel=1e-3)
    assert charges["fall"] == pytest.approx(fall_charge, rel=1e-3)


def test_step_charge_counts_the_supply_as_drawn():
    columns = record(TAU, TAU, rise_charge=6e-12, fall_charge=6e-12)
    columns["i(vddl)"] = -columns["i(vddl)"]
    charges = measure.step_charge(columns)
    assert charges["rise"] == pytest.approx(-6e-12, rel=1e-3)


def test_step_charge_needs_its_rest_window():
    columns = record(TAU, TAU, t_fall=1.9e-6, t_end=3e-6)
    with pytest.raises(MeasureError):
        measure.step_charge(columns)


def test_charge_ratio_is_low_power_over_fast():
    assert measure.charge_ratio(10e-12, 6e-12) == pytest.approx(0.6)
    for fast, lp in [(0.0, 6e-12), (-10e-12, 6e-12), (math.nan, 6e-12), (10e-12, math.nan)]:
        with pytest.raises(MeasureError):
            measure.charge_ratio(fast, lp)


def pin_record(kick, tau_pin=1e-9, t_kick=20e-9):
    """A settle record whose pin lags each edge through its RC, then is pulled down by kick volts."""
    columns = record(TAU, TAU)
    time = columns["time"]

    def bump(t_step):
        return kick * np.exp(-((time - t_step - t_kick) / 3e-9) ** 2)

    columns["v(vin)"] = np.where(time < 3e-6,
                                 ramp_rc(time, 1e-6, 0.8, 1.2, tau_pin) - bump(1e-6),
                                 ramp_rc(time, 3e-6, 1.2, 0.8, tau_pin) - bump(3e-6))
    return columns


@pytest.mark.parametrize("kick", [0.09, -0.11])
def test_vin_kick_after_the_pin_meets_its_source(kick):
    assert measure.vin_kick(pin_record(kick)) == pytest.approx(abs(kick), rel=1e-3)


def test_vin_kick_leaves_out_the_pins_own_lag():
    columns = pin_record(0.0)
    lag = np.max(np.abs(columns["v(vin)"] - columns["v(vsrc)"]))
    assert lag == pytest.approx(0.4 * (1 - math.exp(-1)), rel=1e-3)
    assert measure.vin_kick(columns) <= 0.01 * 0.4


def test_vin_kick_of_a_pin_that_never_meets_its_source():
    columns = record(TAU, TAU)
    columns["v(vin)"] = np.full_like(columns["time"], 0.8)
    with pytest.raises(MeasureError):
        measure.vin_kick(columns)


def test_iout_kick_is_a_share_of_the_rest_current():
    columns = record(TAU, TAU)
    time = columns["time"]
    columns["i(vm1)"] = (IOUT + 0.024e-6 * np.exp(-((time - 1.2e-6) / 10e-9) ** 2)
                         - 0.0175e-6 * np.exp(-((time - 3.2e-6) / 10e-9) ** 2))
    assert measure.iout_kick_pct(columns) == pytest.approx(0.48, rel=1e-6)


def test_iout_kick_refuses_a_current_out_of_the_load():
    columns = record(TAU, TAU)
    columns["i(vm1)"] = -columns["i(vm1)"]
    with pytest.raises(MeasureError):
        measure.iout_kick_pct(columns)


@pytest.mark.parametrize("fast_rise, fast_fall", [(12e-12, 9e-12), (9e-12, 12e-12)])
def test_settle_command_prints_the_larger_charge_and_the_ratio(cases, tmp_path, monkeypatch, capsys,
                                                               fast_rise, fast_fall):
    write_wrdata(tmp_path / "settle_fast.dat", record(TAU, TAU, rise_charge=fast_rise, fall_charge=fast_fall))
    write_wrdata(tmp_path / "settle_lp.dat", record(TAU, TAU, rise_charge=3e-12, fall_charge=6e-12))
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 0
    printed = settle_printed(capsys)
    assert float(printed["fast_rise_charge_pc"]) == pytest.approx(fast_rise * 1e12, abs=2e-3)
    assert float(printed["fast_fall_charge_pc"]) == pytest.approx(fast_fall * 1e12, abs=2e-3)
    assert float(printed["fast_charge_pc"]) == pytest.approx(12.0, abs=2e-3)
    assert float(printed["lp_charge_pc"]) == pytest.approx(6.0, abs=2e-3)
    assert float(printed["mode_charge_ratio"]) == pytest.approx(0.5, abs=1e-3)
    assert float(printed["vin_kick_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["iout_kick_pct"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["i(vddl)", "v(vin)", "i(vm1)"])
def test_settle_command_fails_without_a_new_column(cases, tmp_path, monkeypatch, name):
    columns = record(TAU, TAU)
    del columns[name]
    for mode in ("fast", "lp"):
        write_wrdata(tmp_path / f"settle_{mode}.dat", columns)
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "settle"]) == 1


# ------------------------------------------------------------------------------
# disturbances of the line
# ------------------------------------------------------------------------------
T_EVENT = 1e-6
EDGE = 1e-9


def disturbance(rest, peak, tau, offset=0.0, t_end=4e-6, vin_kick=0.0):
    """A line at rest, moved by peak over 1 ns at the event, then back with time constant tau.

    offset is where the line ends up for good, and vin_kick moves the VIN pin
    away from its held source at the same time.
    """
    time = np.unique(np.concatenate([np.linspace(0, t_end, 40001), [T_EVENT, T_EVENT + EDGE]]))
    after = np.clip(time - T_EVENT, 0.0, None)
    shape = np.clip(after / EDGE, 0.0, 1.0) * np.exp(-np.clip(after - EDGE, 0.0, None) / tau)
    vline = rest + peak * shape + offset * np.clip(after / EDGE, 0.0, 1.0)
    vsrc = np.full_like(time, rest)
    return {"time": time, "v(vsrc)": vsrc, "v(vin)": vsrc + vin_kick * shape, "v(vline)": vline,
            "v(event)": source_step(time, T_EVENT, 0.0, 1.0)}


@pytest.mark.parametrize("rest, peak", [(1.0, -0.315), (1.0, 0.17), (0.8, -0.2), (1.2, 0.2)])
def test_exponential_recovery_of_either_sign(rest, peak):
    columns = disturbance(rest, peak, 40e-9)
    t, deviation = measure.recovery(columns["time"], columns["v(vline)"], measure.event_time(columns))
    assert t == pytest.approx(EDGE + 40e-9 * math.log(abs(peak) / (0.01 * rest)), rel=1e-3)
    assert deviation == pytest.approx(peak, rel=1e-9)


def test_a_disturbance_inside_the_band_recovers_at_once():
    columns = disturbance(1.0, 0.005, 40e-9)
    assert measure.recovery(columns["time"], columns["v(vline)"], T_EVENT)[0] == 0.0


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_a_line_that_never_returns_fails(offset):
    columns = disturbance(1.0, -0.3, 40e-9, offset=offset)
    with pytest.raises(MeasureError):
        measure.recovery(columns["time"], columns["v(vline)"], T_EVENT)


def test_a_line_that_returns_only_at_the_end_fails():
    # back within 1% only 2.8 us after the event, in the record's last tenth
    tau = 2.8e-6 / math.log(30)
    columns = disturbance(1.0, -0.3, tau)
    with pytest.raises(MeasureError):
        measure.recovery(columns["time"], columns["v(vline)"], T_EVENT)


def test_a_line_not_at_rest_before_the_event_fails():
    columns = disturbance(1.0, -0.3, 40e-9)
    time = columns["time"]
    columns["v(vline)"] = columns["v(vline)"] + 0.05 * np.clip((time - 0.9e-6) / 0.1e-6, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.recovery(time, columns["v(vline)"], T_EVENT)


def test_event_time_needs_one_event():
    columns = disturbance(1.0, -0.3, 40e-9)
    assert measure.event_time(columns) == pytest.approx(T_EVENT)
    columns["v(event)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        measure.event_time(columns)


def write_disturb(folder, taus, kicks=None):
    """The six records of the disturb bench, each with its recovery time constant."""
    peaks = {"wake": -0.315, "kick_down": -0.17, "kick_up": 0.17}
    for mode in measure.MODES:
        for event in measure.EVENTS:
            kick = (kicks or {}).get((mode, event), 0.0)
            write_wrdata(Path(folder) / f"disturb_{mode}_{event}.dat",
                         disturbance(1.0, peaks[event], taus[(mode, event)], vin_kick=kick))
    return peaks


def disturb_taus(slow=None):
    taus = {(mode, event): 30e-9 for mode in measure.MODES for event in measure.EVENTS}
    if slow:
        taus[slow] = 60e-9
    return taus


@pytest.mark.parametrize("slow", [("fast", "wake"), ("lp", "kick_up")])
def test_disturb_command_prints_each_recovery(cases, tmp_path, monkeypatch, capsys, slow):
    taus = disturb_taus(slow)
    peaks = write_disturb(tmp_path, taus, kicks={("lp", "kick_down"): -0.04, ("fast", "wake"): 0.03})
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast_wake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "disturb"]) == 0
    printed = settle_printed(capsys)
    for (mode, event), tau in taus.items():
        expected = (EDGE + tau * math.log(abs(peaks[event]) / 0.01)) * 1e9
        assert float(printed[f"{event}_{mode}_ns"]) == pytest.approx(expected, abs=0.02)
        assert float(printed[f"{event}_{mode}_peak_mv"]) == pytest.approx(abs(peaks[event]) * 1e3, abs=0.01)
    assert float(printed["vin_kick_mv"]) == pytest.approx(40.0, abs=0.01)
    assert "sat_margin_mv" in printed


def test_disturb_command_fails_on_a_line_that_never_returns(cases, tmp_path, monkeypatch):
    write_disturb(tmp_path, disturb_taus())
    write_wrdata(tmp_path / "disturb_lp_wake.dat", disturbance(1.0, -0.315, 30e-9, offset=-0.015))
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast_wake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "disturb"]) == 1


def test_disturb_command_fails_on_a_missing_record(cases, tmp_path, monkeypatch):
    write_disturb(tmp_path, disturb_taus())
    (tmp_path / "disturb_fast_kick_up.dat").unlink()
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_fast_wake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "disturb"]) == 1


# ------------------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------------------
def startup_record(t_ramp, current_final, t_on, tau=1e-6, t_end=60e-6):
    time = np.linspace(0, t_end, 60001)
    supply = np.clip(time / t_ramp, 0, 1) * 1.8
    current = np.where(time > t_on, current_final * (1 - np.exp(-(time - t_on) / tau)), 0.0)
    return time, supply, current


def test_start_time_of_a_known_start():
    time, supply, current = startup_record(1e-6, 5e-6, 2e-6)
    # within 2% after ln(50) time constants from t_on, supply good at 0.9 us
    expected = 2e-6 + math.log(50) * 1e-6 - 0.9e-6
    assert measure.start_time(time, supply, current, 5e-6) == pytest.approx(expected, abs=2e-9)


def test_dead_reference_never_passes():
    # the core stays at a leakage current, which is its own final value
    time, supply, _ = startup_record(1e-6, 5e-6, 2e-6)
    leakage = np.full_like(time, 3e-12)
    assert measure.start_time(time, supply, leakage, 5e-6) is None


def test_wrong_stable_state_never_passes():
    time, supply, current = startup_record(1e-6, 3e-6, 1e-6)
    assert measure.start_time(time, supply, current, 5e-6) is None


def test_reference_run_must_be_running(tmp_path):
    path = tmp_path / "startup_reference.txt"
    path.write_text("iout1 = 5.0e-6\niout2 = 1e-11\n")
    with pytest.raises(MeasureError):
        measure.read_reference(path)
    path.write_text("iout1 = 5.0e-6\niout2 = 4.9e-6\n")
    assert measure.read_reference(path)["iout2"] == pytest.approx(4.9e-6)


def test_startup_takes_the_later_output(tmp_path):
    (tmp_path / "startup_reference.txt").write_text("iout1 = 5e-6\niout2 = 5e-6\n")
    for run, t_ramp in (("zero", 1e-12), ("ramp", 1e-6)):
        time, supply, early = startup_record(t_ramp, 5e-6, 1e-6)
        _, _, late = startup_record(t_ramp, 5e-6, 5e-6)
        write_wrdata(tmp_path / f"startup_{run}.dat",
                     {"time": time, "v(vdd)": supply, "i(vm1)": early, "i(vm2)": late})
    t_start, notes = measure.startup_figures(tmp_path)
    assert not notes
    assert t_start == pytest.approx(5 + math.log(50) - 0.0, abs=0.01)


# ------------------------------------------------------------------------------
# saturation margin
# ------------------------------------------------------------------------------
def test_margin_skips_switches_and_off_devices(cases, tmp_path):
    shutil.copy(cases / "show_two_blocks.txt", tmp_path / "show_rest.txt")
    margin, name, _ = measure.least_margin(tmp_path)
    assert margin == pytest.approx(0.1)
    assert name.startswith("m.xt.xr.xm2")


def test_extracted_mode_switch_is_found_by_its_gate(cases, tmp_path):
    assert measure.gated_switches(cases / "extracted_core.spice") == {"m.xt.xc.x36."}
    shutil.copy(cases / "show_extracted.txt", tmp_path / "show_fast.txt")
    margin, name, _ = measure.least_margin(tmp_path, cases / "extracted_core.spice")
    assert margin == pytest.approx(0.1)
    assert name.startswith("m.xt.xc.x204.")


def test_extracted_switch_counts_without_the_netlist(cases, tmp_path):
    shutil.copy(cases / "show_extracted.txt", tmp_path / "show_fast.txt")
    margin, name, _ = measure.least_margin(tmp_path)
    assert margin == pytest.approx(5.8e-05 - 0.713)
    assert name.startswith("m.xt.xc.x36.")


def test_missing_netlist_fails(cases, tmp_path):
    shutil.copy(cases / "show_extracted.txt", tmp_path / "show_fast.txt")
    with pytest.raises(MeasureError):
        measure.least_margin(tmp_path, tmp_path / "absent.spice")


def test_margin_fails_without_reports(tmp_path):
    with pytest.raises(MeasureError):
        measure.least_margin(tmp_path)
