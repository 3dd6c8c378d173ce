"""Threshold error and noise model."""
import bisect
import json
import math
import pathlib

from kudmon import trim

T0_C = 27.0
KELVIN = 273.15
K_BOLTZMANN = 1.380649e-23
SECONDS_PER_YEAR = 365.25 * 24 * 3600
TABLE = trim.TABLE


class ModelError(ValueError):
    """A parameter or a table that the model cannot use."""


# divider ratios
def divider_ratios(path=TABLE):
    """r_fall and r_rise of codes 0..31 from the divider's ratio table."""
    try:
        return trim.load_ratios(path)
    except trim.TrimError as e:
        raise ModelError(str(e)) from None


# a table as a function
def interpolate(xs, ys, name="table"):
    """Piecewise-linear y(x) through the points; ModelError outside them."""
    xs, ys = [float(x) for x in xs], [float(y) for y in ys]
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError(f"{name}: needs two or more (x, y) points of equal count")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelError(f"{name}: x must rise strictly")

    def f(x):
        if not xs[0] <= x <= xs[-1]:
            raise ModelError(f"{name}: {x:.4f} lies outside {xs[0]:.4f}..{xs[-1]:.4f}")
        i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        w = (x - xs[i]) / (xs[i + 1] - xs[i])
        return ys[i] + w * (ys[i + 1] - ys[i])
    return f


def _as_function(value):
    return value if callable(value) else (lambda v, c=float(value): c)


# falling threshold, a fixed point
def falling_threshold(vref, r, vos=0.0, lag=0.0, v0=2.5, tol=1e-7, max_iter=200):
    """V_th = (VREF(V_th) + Vos(V_th) - lag) / r, with VREF and Vos read at the trip supply.

    vref and vos are volts or functions of VDD; lag is how far TAP falls past
    the trip before RST_N follows, on the falling ramp.
    """
    if not 0.0 < r < 1.0:
        raise ModelError(f"divider ratio {r!r} must lie between 0 and 1")
    f_vref, f_vos = _as_function(vref), _as_function(vos)
    v = v0
    for _ in range(max_iter):
        nxt = (f_vref(v) + f_vos(v) - lag) / r
        if abs(nxt - v) < tol:
            return nxt
        v = nxt
    raise ModelError(f"threshold fixed point did not settle in {max_iter} steps (last {v:.6f} V)")


# trim residual
def ptat_residual(dv_ptat, temp_c, t0_c=T0_C):
    """A PTAT error dV at T0 after a T0 trim: dV (T - T0) / T0, T0 in kelvin."""
    return dv_ptat * (temp_c - t0_c) / (t0_c + KELVIN)


def worst(values):
    """The value of largest magnitude (the first of equals)."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    return max(values, key=abs)


# spread
def threshold_sigma(vth, r, sigma_vref, sigma_vos=0.0, sigma_r_rel=0.0):
    """sigma(V_th) from the blocks' sigmas: sqrt(s_vref^2 + s_vos^2)/r and V_th s_r (s_r relative)."""
    return math.hypot(math.hypot(sigma_vref, sigma_vos) / r, vth * sigma_r_rel)


def trimmed_sigma(step_v, sigma_residual_vref, r, sigma_vos_drift=0.0):
    """sigma(V_th) after a 27 C trim: the code step's rounding and what drifts from 27 C."""
    return math.hypot(step_v / math.sqrt(12.0), math.hypot(sigma_residual_vref, sigma_vos_drift) / r)


# noise and false trips
def _trapezoid(xs, ys):
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))


def deglitch_filtered(freqs, psd, t_dg):
    """The noise density seen through a moving average of the deglitch time."""
    out = []
    for f, s in zip(freqs, psd):
        x = math.pi * f * t_dg
        out.append(s * (1.0 if x == 0 else (math.sin(x) / x) ** 2))
    return out


def false_trip_log10(margin_v, freqs, psd, t_dg):
    """log10 of false trips a year: Rice's rate of the filtered noise reaching the margin.

    freqs in Hz, psd in V^2/Hz at the comparator's input (TAP against VREF).
    """
    if len(freqs) != len(psd) or len(freqs) < 2:
        raise ModelError("noise: needs two or more frequency points")
    if any(s < 0 or not math.isfinite(s) for s in psd):
        raise ModelError("noise: a density is negative or not a number")
    if margin_v <= 0:
        raise ModelError(f"noise: margin {margin_v!r} V must be positive")
    s_dg = deglitch_filtered(freqs, psd, t_dg)
    var = _trapezoid(freqs, s_dg)
    if var <= 0:
        raise ModelError("noise: the filtered noise has no power")
    f_rms = math.sqrt(_trapezoid(freqs, [f * f * s for f, s in zip(freqs, s_dg)]) / var)
    ln_rate = math.log(f_rms * SECONDS_PER_YEAR) - margin_v ** 2 / (2 * var)
    return ln_rate / math.log(10), math.sqrt(var)


# parameters from block simulations
REQUIRED = {
    "corner": str, "temp_c": float, "code": int,
    "vref_vdd": list, "vref": list, "vos_vdd": list, "vos": list,
    "vref_ramp_v": float, "r_fall": float, "lag_v": float,
}


def load_params(path):
    """The block simulations' figures for one run, checked; ModelError if missing or garbled."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise ModelError(f"parameter file {path} cannot be read: {e.strerror or e}") from None
    except json.JSONDecodeError as e:
        raise ModelError(f"parameter file {path} is not JSON: {e.msg} at line {e.lineno}") from None
    if not isinstance(data, dict):
        raise ModelError(f"parameter file {path}: expected an object of named figures")
    for key, kind in REQUIRED.items():
        if key not in data:
            raise ModelError(f"parameter file {path}: no {key}")
        value = data[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not math.isfinite(value)):
            raise ModelError(f"parameter file {path}: {key} = {value!r} is not a number")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ModelError(f"parameter file {path}: {key} = {value!r} is not an integer")
        if kind is str and not isinstance(value, str):
            raise ModelError(f"parameter file {path}: {key} = {value!r} is not a name")
        if kind is list:
            if not isinstance(value, list) or not all(
                    isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                    for x in value):
                raise ModelError(f"parameter file {path}: {key} is not a list of numbers")
    return data


def threshold_from(params):
    """The model's falling threshold for one run's parameters.

    VREF is the DC curve against VDD moved by its error on the falling ramp.
    """
    vref_dc = interpolate(params["vref_vdd"], params["vref"], "VREF against VDD")
    vos = interpolate(params["vos_vdd"], params["vos"], "offset against VDD")
    vref = lambda v: vref_dc(v) + params["vref_ramp_v"]  # noqa: E731
    return falling_threshold(vref, params["r_fall"], vos, params["lag_v"])


# mending a noise contributor
def thermal_density(g_s, temp_c, transfer2=1.0):
    """4kT g |Z|^2: a conductance's thermal noise at the output, V^2/Hz.

    transfer2 is |Z|^2 in ohm^2, from the conductance's terminals to the output.
    """
    if not (g_s >= 0 and math.isfinite(g_s)):
        raise ModelError(f"noise: conductance {g_s!r} S must be positive and finite")
    if not (transfer2 >= 0 and math.isfinite(transfer2)):
        raise ModelError(f"noise: |Z|^2 {transfer2!r} must be positive and finite")
    return 4 * K_BOLTZMANN * (temp_c + KELVIN) * g_s * transfer2


def mended_density(psd, estimates):
    """The total density with contributors that read negative put right.

    The total still holds each such contributor's negative reading. Taking
    its size as at most the estimate, the estimate goes in twice: once to
    undo the reading, once as the contributor. Where the total itself reads
    nan (went negative), the rest is below the reading's size: 0 stands in.
    """
    psd = list(psd)
    estimates = [list(e) for e in estimates]
    if any(math.isnan(s) for s in psd) and not estimates:
        raise ModelError("noise: the total reads nan and no contributor has an estimate")
    psd = [0.0 if math.isnan(s) else s for s in psd]
    for est in estimates:
        if len(est) != len(psd):
            raise ModelError(f"noise: an estimate has {len(est)} points, the total {len(psd)}")
        if any(e < 0 or not math.isfinite(e) for e in est):
            raise ModelError("noise: an estimate is negative or not a number")
        psd = [s + 2 * e for s, e in zip(psd, est)]
    return psd


# margin at the lowest supply
def trip_margin(r_fall, vdd, vth):
    """TAP above the trip point at supply vdd for a falling threshold vth: r (vdd - vth)."""
    if not 0.0 < r_fall < 1.0:
        raise ModelError(f"divider ratio {r_fall!r} must lie between 0 and 1")
    return r_fall * (vdd - vth)


# residual of a 27 C trim, per sample
def trim_residuals(v_t, v_t0, nominal_t, nominal_t0):
    """Each sample's VREF(T) against its VREF(T0) scaled as the nominal core moves."""
    v_t, v_t0 = list(v_t), list(v_t0)
    if len(v_t) != len(v_t0) or not v_t:
        raise ModelError("trim residual: needs the same samples at both temperatures")
    if nominal_t0 <= 0:
        raise ModelError(f"trim residual: nominal VREF {nominal_t0!r} at T0 must be positive")
    return [a - b * nominal_t / nominal_t0 for a, b in zip(v_t, v_t0)]
