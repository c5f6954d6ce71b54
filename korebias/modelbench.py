# ------------------------------------------------------------------------------
# modelbench.py  model bench: block runs, model, transistor step
# ------------------------------------------------------------------------------
"""Builds the follower model from block simulations of the core at one corner
and compares its settling with a transistor step of the same circuit.

Runs as a signoff command bench: every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core is the extracted one when its layout is set.
Figures go to stdout as 'name = value'.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from korebias import measure, model
from korebias.trimbench import BenchError, read_results, simulate

ROOT = Path(__file__).resolve().parent.parent
SWEEP_LEVELS = (0.8, 1.0, 1.2)
SWEEP_VD = 0.5
SWEEP_HOLD, SWEEP_RAMP = 0.5e-6, 4e-6
SIDES = {"pos": 1, "neg": -1}
MODES = {"fast": 1, "lp": 0}
DIRECTIONS = {"rise": (0.8, 1.2), "fall": (1.2, 0.8)}
SOURCE_OHM = 10e3
LINE_F = 2e-12
WAKE_LEVEL = 1.0
WAKE_F = 1e-12
WAKE_OHM = 100
WAKE_S = 1e-6
WAKE_WINDOW = 3e-6
AC_HZ = 100e3
STEP_WINDOW = 2e-6
LAG_WINDOW = 400e-9
LAG_OHM, LAG_F = 80e3, 1e-12
CELL_STEP_S = (100e-9, 1.1e-6)
SLOPE_SPAN = 0.02


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def fixture(header, netlist, root=ROOT):
    """Reference and core with their supplies, as kb_top wires them.

    The mode resistor and the bias wire loads are read from the fixture and the
    top cell, as the noise deck reads them.
    """
    mode = model.element_value(Path(root) / "benches" / "fixture.spice", "Rmode")
    wires = {name: model.element_value(Path(root) / "cells" / "kb_top.spice", name)
             for name in ("Cw_vbn", "Cw_vbnc")}
    return f""".include {header}
.include {netlist}

.param fast=1 level=1.0
Vdd   vdd   0 {{vdd}}
Vddl  vddl  0 {{vdd}}
Vssl  vssl  0 0
Vmode modes 0 {{fast * vdd}}
Rmode modes mode {mode}

xr vdd 0 vbn vbnc vbp vbpc kb_ref
xc vddl vssl 0 inp inn out vbn vbnc mode kb_core
Cw_vbn  vbn  0 {wires["Cw_vbn"]}
Cw_vbnc vbnc 0 {wires["Cw_vbnc"]}
"""


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9", *lines, ".endc", ".end", ""])


def both_modes(analysis, name, vectors):
    """Control lines that run one analysis in each mode and write NAME_MODE.dat."""
    runs = []
    for mode, fast in MODES.items():
        runs += [f"alterparam fast = {fast}", "reset", analysis, f"wrdata {name}_{mode}.dat {vectors}"]
    return runs


def sweep_deck(header, netlist):
    """Tail and output current against Vd = INP - INN, with the line held on INN.

    Each side is a slow ramp from 0.5 V of error down to none, the way a step's
    error closes. A DC sweep needs gmin stepping at every point here and takes
    ten times as long.
    """
    runs = []
    for mode, fast in MODES.items():
        for level in SWEEP_LEVELS:
            for side, sign in SIDES.items():
                runs += [f"alterparam fast = {fast}", f"alterparam level = {level}",
                         f"alterparam side = {sign}", "reset", f"tran 5n {SWEEP_HOLD + SWEEP_RAMP:g} 0 5n",
                         f"wrdata sweep_{mode}_{level:.1f}_{side}.dat v(inp) v(inn) i(vssl) i(vout)"]
    return f"""* cell sweep
{fixture(header, netlist)}
.param side=1
Vinp inp 0 {{level}}
Vd   inp inn PWL(0 {{side * {SWEEP_VD}}} {SWEEP_HOLD:g} {{side * {SWEEP_VD}}} {SWEEP_HOLD + SWEEP_RAMP:g} 0)
Vout out inn 0
{control(runs)}"""


def cell_step_deck(header, netlist):
    """0.4 V steps through the source resistance, INN behind an RC, the output held on INN.

    INN moves slower than the follower could slew it, because where the error
    closes faster than the line can move, the cell's lag cannot be told apart
    from the OTA's own dead time and the fit runs to its bound.
    """
    runs = both_modes("tran 0.1n 2u 0 0.2n", "step", "v(vsrc) v(inp) v(inn) i(vssl) i(eout)")
    return f"""* cell step
{fixture(header, netlist)}
Vsrc vsrc 0   PWL(0 0.8 {CELL_STEP_S[0]:g} 0.8 {CELL_STEP_S[0] + 1e-9:g} 1.2 {CELL_STEP_S[1]:g} 1.2 {CELL_STEP_S[1] + 1e-9:g} 0.8)
Rsrc vsrc inp {SOURCE_OHM:g}
Rlag vsrc inn {LAG_OHM:g}
Clag inn  0   {LAG_F:g}
Eout out  0   inn 0 1
{control(runs)}"""


def ac_deck(header, netlist):
    """Capacitance at the line (output and sensing pins) and at the input pin.

    Each pin is driven alone with the others held, so the OTA's own
    transconductance, which lags by a few ns, does not show up as capacitance.
    """
    runs = []
    omega = 2 * math.pi * AC_HZ
    for level in sorted({level for pair in DIRECTIONS.values() for level in pair} | {WAKE_LEVEL}):
        tag = f"{level * 10:.0f}"
        runs += [f"alterparam level = {level}", "reset"]
        for pin, source in (("out", "vout"), ("inn", "vinn"), ("in", "vinp")):
            runs += [*(f"alter @{other}[acmag] = {1 if other == source else 0}" for other in ("vinp", "vinn", "vout")),
                     f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                     f"let c_{pin} = imag(-i({source})) / {omega:.6e}",
                     f'echo "c_{pin}_{tag} = $&c_{pin}" >> results.txt']
    return f"""* line and input capacitance
{fixture(header, netlist)}
Vinp  inp 0 dc {{level}} ac 0
Vinn  inn 0 dc {{level}} ac 0
Vout  out 0 dc {{level}} ac 0
Cline out 0 {LINE_F:g}
{control(runs)}"""


def tran_deck(header, netlist):
    """The transistor step: 0.4 V up at 1 us and down at 3 us through the source resistance."""
    runs = both_modes("tran 0.2n 5u 0 0.5n", "tran", "v(vsrc) v(out)")
    return f"""* transistor step
{fixture(header, netlist)}
Vsrc  vsrc 0   PWL(0 0.8 1u 0.8 1.001u 1.2 3u 1.2 3.001u 0.8)
Rsrc  vsrc inp {SOURCE_OHM:g}
Vsn   out  inn 0
Cline out  0   {LINE_F:g}
{control(runs)}"""


def wake_deck(header, netlist):
    """A discharged consumer switched onto the line at rest, as the disturb bench does."""
    runs = both_modes(f"tran 0.2n {WAKE_S + WAKE_WINDOW:g} 0 0.5n", "wake", "v(inp) v(out)")
    return f"""* transistor wake
{fixture(header, netlist)}
Vsrc  vsrc 0    {WAKE_LEVEL:g}
Rsrc  vsrc inp  {SOURCE_OHM:g}
Vsn   out  inn  0
Cline out  0    {LINE_F:g}
Vwake wctl 0    PWL(0 0 {WAKE_S:g} 0 {WAKE_S + 1e-9:g} 1)
Sline out  wsw  wctl 0    line_switch
Rwake wsw  cons {WAKE_OHM:g}
Shold cons 0    0    wctl hold_switch
Ccons cons 0    {WAKE_F:g}
.model line_switch sw vt=0.6  vh=0 ron=0.01 roff=1e12
.model hold_switch sw vt=-0.4 vh=0 ron=0.01 roff=1e12
{control(runs)}"""


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def read_sweeps(folder):
    """Per mode and level: Vd, tail current and output current, Vd increasing."""
    sweeps = {}
    for mode in MODES:
        for level in SWEEP_LEVELS:
            parts = []
            for side in SIDES:
                data = measure.read_wrdata(Path(folder) / f"sweep_{mode}_{level:.1f}_{side}.dat")
                ramp = measure.column(data, "time") >= SWEEP_HOLD
                vd = measure.column(data, "v(inp)")[ramp] - measure.column(data, "v(inn)")[ramp]
                parts.append((vd, measure.column(data, "i(vssl)")[ramp], measure.column(data, "i(vout)")[ramp]))
            vd, tail, output = (np.concatenate(columns) for columns in zip(*parts))
            vd, unique = np.unique(vd, return_index=True)
            sweeps[mode, level] = (vd, tail[unique], output[unique])
    return sweeps


# ------------------------------------------------------------------------------
# model parameters
# ------------------------------------------------------------------------------
def follower(sweeps, steps, capacitance, mode, direction, level=None):
    """The model at one mode and direction, its parameters from the block runs.

    The boost is taken as it reaches the line, from the output current, because
    the folding branch passes only part of a large tail boost to the output.
    A level other than the step's final one takes the sweep and capacitances
    there, with the lag and kick of the step in the same direction.
    """
    start, final = DIRECTIONS[direction]
    if level is not None:
        final = level
    vd, tail, output = sweeps[mode, final]
    i_tail = float(np.interp(0.0, vd, tail))
    if not i_tail > 0:
        raise BenchError(f"no tail current at {final} V ({mode})")
    a = i_tail / model.slope_at_zero(vd, output, SLOPE_SPAN)
    boost = model.boost_from_output(vd, output, i_tail, a)

    # lag and kick from the cell step in the same direction
    data = steps[mode]
    time = measure.column(data, "time")
    t_step = CELL_STEP_S[0] if direction == "rise" else CELL_STEP_S[1]
    window = (time >= t_step) & (time <= t_step + LAG_WINDOW)
    time = time[window]
    source = measure.column(data, "v(vsrc)")[window]
    v_in = measure.column(data, "v(inp)")[window]
    error = v_in - measure.column(data, "v(inn)")[window]
    static = np.interp(error, vd, boost)
    tau = model.fit_lag(time, static, measure.column(data, "i(eout)")[window],
                        offset=i_tail, gain=np.tanh(error / a))
    tag = f"{final * 10:.0f}"
    c_in = capacitance[f"c_in_{tag}"]
    kick = model.fit_kick(time, source, v_in, model.lag(time, static, tau, static[0]), SOURCE_OHM, c_in)

    c_line = capacitance[f"c_out_{tag}"] + capacitance[f"c_inn_{tag}"]
    return model.Follower(c_line, a, i_tail, SOURCE_OHM, c_in, vd, boost, tau, kick)


def model_settling(follower, direction):
    start, final = DIRECTIONS[direction]
    t_step = 10e-9
    time, line, v_in = follower.step(model.ramp(t_step, start, final), t_step + STEP_WINDOW, start)
    return measure.settling_time(time, line, t_step, time[-1], start, final) * 1e9, time, line, v_in


def model_wake(follower):
    time, line, _ = follower.wake(WAKE_LEVEL, WAKE_F, WAKE_WINDOW)
    rest = np.full(2, WAKE_LEVEL)
    time = np.concatenate([[-2 * measure.REST_SPAN_S, -1e-12], time])
    line = np.concatenate([rest, line])
    return measure.recovery(time, line, 0.0)[0] * 1e9


def transistor_wake(columns):
    time = measure.column(columns, "time")
    return measure.recovery(time, measure.column(columns, "v(out)"), WAKE_S)[0] * 1e9


# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
def run(folder, header, netlist, root=None):
    folder = Path(folder)
    root = ROOT if root is None else Path(root)
    results = folder / "results.txt"
    if results.exists():
        results.unlink()
    simulate(folder, "sweep.sp", sweep_deck(header, netlist))
    simulate(folder, "step.sp", cell_step_deck(header, netlist))
    simulate(folder, "ac.sp", ac_deck(header, netlist))
    simulate(folder, "tran.sp", tran_deck(header, netlist))
    simulate(folder, "wake.sp", wake_deck(header, netlist))
    simulate(folder, "noise.sp", model.noise_deck(root, header, netlist))

    sweeps = read_sweeps(folder)
    steps = {mode: measure.read_wrdata(folder / f"step_{mode}.dat") for mode in MODES}
    capacitance = read_results(results)
    for name, value in capacitance.items():
        if not 0 < value < 1e-9:
            raise BenchError(f"{name} = {value:g} F is not a capacitance")

    figures = {}
    for mode in MODES:
        transistor = measure.settle_figures(measure.read_wrdata(folder / f"tran_{mode}.dat"), line="v(out)")
        for direction in DIRECTIONS:
            built = follower(sweeps, steps, capacitance, mode, direction)
            t_model, time, line, v_in = model_settling(built, direction)
            np.savetxt(folder / f"model_{mode}_{direction}.dat", np.column_stack([time, line, v_in]),
                       header="time v(line) v(in)", comments="")
            figures[mode, direction] = (t_model, transistor[direction])
            print(f"{mode}_{direction}_tau_ns = {built.tau * 1e9:.2f}")
            print(f"{mode}_{direction}_itail_ua = {built.i_tail * 1e6:.3f}")
            print(f"{mode}_{direction}_a_mv = {built.a * 1e3:.2f}")
            print(f"{mode}_{direction}_c_line_pf = {built.c_line * 1e12:.4f}")
            print(f"{mode}_{direction}_c_in_ff = {built.c_in * 1e15:.2f}")
            print(f"{mode}_{direction}_kick_ns = {built.kick * 1e9:.3f}")
            print(f"{mode}_{direction}_model_ns = {t_model:.2f}")
            print(f"{mode}_{direction}_tran_ns = {transistor[direction]:.2f}")

    for mode in MODES:
        errors = [abs(t_model / t_tran - 1) * 100 for t_model, t_tran in
                  (figures[mode, direction] for direction in DIRECTIONS)]
        prefix = "" if mode == "fast" else "lp_"
        print(f"{prefix}settle_err_pct = {max(errors):.2f}")
        print(f"{prefix}t_model_ns = {max(figures[mode, d][0] for d in DIRECTIONS):.2f}")
        print(f"{prefix}t_tran_ns = {max(figures[mode, d][1] for d in DIRECTIONS):.2f}")

    # wake at rest, recovered upwards with the rising step's lag
    for mode in MODES:
        built = follower(sweeps, steps, capacitance, mode, "rise", level=WAKE_LEVEL)
        t_model = model_wake(built)
        t_tran = transistor_wake(measure.read_wrdata(folder / f"wake_{mode}.dat"))
        print(f"{mode}_wake_model_ns = {t_model:.2f}")
        print(f"{mode}_wake_tran_ns = {t_tran:.2f}")
        print(f"{mode}_wake_err_pct = {(t_model / t_tran - 1) * 100:.2f}")

    # line noise spectrum
    frequency, vectors = model.read_noise_sweep(folder / model.NOISE_SWEEP_FILE)
    densities, total = model.block_noise(vectors)
    model.write_noise_spectrum(folder / "noise_spectrum.txt", frequency, densities, total)
    for line in model.noise_report(frequency, densities, total, "noise_spectrum.txt"):
        print(line)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        run(folder, header, netlist)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
