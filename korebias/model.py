# ------------------------------------------------------------------------------
# model.py  reference, follower step and noise model
# ------------------------------------------------------------------------------
"""Behavioural model of korebias, with parameters from block simulations."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import minimize_scalar


class ModelError(Exception):
    """A simulation result that cannot give a model parameter."""


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------


# ------------------------------------------------------------------------------
# follower step
# ------------------------------------------------------------------------------
class Follower:
    """The line follower at one corner, one mode and one step direction.

    The line obeys C dV/dt = (I_tail + I_boost) tanh(Vd / a), with Vd the
    input pin's voltage less the line. The input pin follows the source through
    R_src and C_in. I_boost follows the static boost at Vd through a first-order
    lag of time constant tau.
    """

    def __init__(self, c_line, a, i_tail, r_src=0.0, c_in=0.0, boost_vd=None, boost=None, tau=0.0):
        if not (c_line > 0 and a > 0 and i_tail > 0 and r_src >= 0 and c_in >= 0 and tau >= 0):
            raise ModelError(f"follower parameters out of range: C {c_line:g} F, a {a:g} V, "
                             f"I_tail {i_tail:g} A, R {r_src:g}, C_in {c_in:g} F, tau {tau:g} s")
        self.c_line = c_line
        self.a = a
        self.i_tail = i_tail
        self.tau_in = r_src * c_in
        self.tau = tau
        if boost_vd is None:
            boost_vd, boost = np.array([-1.0, 1.0]), np.zeros(2)
        self.boost_vd = np.asarray(boost_vd, dtype=float)
        self.boost_curve = np.asarray(boost, dtype=float)
        if (self.boost_vd.shape != self.boost_curve.shape or len(self.boost_vd) < 2
                or np.any(np.diff(self.boost_vd) <= 0) or not np.all(np.isfinite(self.boost_curve))):
            raise ModelError("the boost curve needs increasing Vd and finite currents")

    def static_boost(self, vd):
        return np.interp(vd, self.boost_vd, self.boost_curve)

    def derivatives(self, t, state, source):
        v_line, v_in, i_boost = state
        vd = v_in - v_line

        # input pin behind the source resistance
        if self.tau_in > 0:
            dv_in = (source(t) - v_in) / self.tau_in
        else:
            dv_in = 0.0

        # boost through its lag
        if self.tau > 0:
            di_boost = (self.static_boost(vd) - i_boost) / self.tau
        else:
            di_boost = 0.0

        dv_line = (self.i_tail + i_boost) * math.tanh(vd / self.a) / self.c_line
        return [dv_line, dv_in, di_boost]

    def step(self, source, t_end, v_start, max_step=0.2e-9):
        """Line voltage against time for a source waveform, from rest at v_start."""
        if self.tau_in > 0:
            fun = self.derivatives
        else:
            # an ideal input pin is the source itself
            def fun(t, state, source):
                state = [state[0], source(t), state[2]]
                return self.derivatives(t, state, source)
        i_start = self.static_boost(0.0) if self.tau > 0 else 0.0
        solution = solve_ivp(fun, (0.0, t_end), [v_start, v_start, i_start], args=(source,),
                             method="RK45", max_step=max_step, rtol=1e-7, atol=[1e-9, 1e-9, 1e-12])
        if not solution.success:
            raise ModelError(f"step integration failed: {solution.message}")
        return solution.t, solution.y[0]


def ramp(t_step, v_start, v_final, t_edge=1e-9):
    """Source that leaves v_start at t_step and reaches v_final t_edge later."""
    def source(t):
        if t <= t_step:
            return v_start
        if t >= t_step + t_edge:
            return v_final
        return v_start + (v_final - v_start) * (t - t_step) / t_edge
    return source


def tanh_settling(c_line, a, current, step, band):
    """Settling time of C dV/dt = I tanh((V_final - V) / a) after an ideal step.

    The error x = V_final - V obeys sinh(x / a) = sinh(x0 / a) exp(-I t / (C a)).
    """
    return c_line * a / current * math.log(math.sinh(abs(step) / a) / math.sinh(band / a))


def lag(time, target, tau, start):
    """First-order lag of a sampled target, exact for a target linear between samples."""
    out = np.empty_like(target, dtype=float)
    out[0] = start
    for index in range(1, len(time)):
        dt = time[index] - time[index - 1]
        decay = math.exp(-dt / tau) if tau > 0 else 0.0
        slope = (target[index] - target[index - 1]) / dt if dt > 0 else 0.0
        # ramp response of y' = (u - y) / tau over one interval
        previous = out[index - 1] - target[index - 1]
        out[index] = target[index] - slope * tau * (1 - decay) + previous * decay
    return out


def fit_lag(time, static, measured, offset=0.0, gain=None, bounds=(0.1e-9, 1e-6)):
    """Time constant tau, least squares, of measured = (offset + lag(static, tau)) * gain."""
    time = np.asarray(time, dtype=float)
    static = np.asarray(static, dtype=float)
    measured = np.asarray(measured, dtype=float)
    gain = np.ones_like(static) if gain is None else np.asarray(gain, dtype=float)
    if not (len(time) == len(static) == len(measured) == len(gain) > 10) or np.any(np.diff(time) < 0):
        raise ModelError("the lag fit needs matching records with increasing time")
    if not all(np.all(np.isfinite(x)) for x in (static, measured, gain)):
        raise ModelError("the lag fit was given a non-finite value")
    scale = max(np.abs(measured).max(), 1e-15)

    def cost(log_tau):
        fitted = (offset + lag(time, static, math.exp(log_tau), static[0])) * gain
        return float(np.mean(((fitted - measured) / scale) ** 2))

    result = minimize_scalar(cost, bounds=tuple(math.log(b) for b in bounds), method="bounded",
                             options={"xatol": 1e-4})
    if not result.success:
        raise ModelError("the lag fit did not converge")
    return math.exp(result.x)


def slope_at_zero(vd, current, span):
    """Least-squares slope of current against vd over |vd| <= span."""
    vd = np.asarray(vd, dtype=float)
    near = np.abs(vd) <= span
    if near.sum() < 3:
        raise ModelError(f"too few points within {span:g} V of zero")
    slope = np.polyfit(vd[near], np.asarray(current, dtype=float)[near], 1)[0]
    if not slope > 0:
        raise ModelError(f"the output current does not rise with Vd (slope {slope:g} A/V)")
    return float(slope)


def boost_from_output(vd, output, i_tail, a, floor=None):
    """Boost that reaches the line: I_out / tanh(Vd / a) - I_tail, zero where Vd is too small to tell."""
    vd = np.asarray(vd, dtype=float)
    floor = 0.25 * a if floor is None else floor
    boost = np.zeros_like(vd)
    far = np.abs(vd) >= floor
    boost[far] = np.asarray(output, dtype=float)[far] / np.tanh(vd[far] / a) - i_tail
    boost[~far] = np.interp(vd[~far], [-floor, floor],
                            [boost[far][vd[far] < 0][-1] if np.any(vd[far] < 0) else 0.0,
                             boost[far][vd[far] > 0][0] if np.any(vd[far] > 0) else 0.0])
    return boost


def fit_tanh_width(vd, ratio, limit=0.9):
    """Width a of ratio = tanh(Vd / a), least squares over the points where |ratio| < limit."""
    vd = np.asarray(vd, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    use = (np.abs(ratio) < limit) & (np.abs(vd) > 1e-6) & np.isfinite(ratio)
    if use.sum() < 3:
        raise ModelError("too few points to fit the pair's tanh width")

    def cost(a):
        return float(np.sum((np.tanh(vd[use] / a) - ratio[use]) ** 2))

    result = minimize_scalar(cost, bounds=(1e-3, 1.0), method="bounded", options={"xatol": 1e-7})
    if not result.success:
        raise ModelError("the tanh width fit did not converge")
    return float(result.x)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
