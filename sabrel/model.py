"""Parameters of the Verilog-A transconductor, fitted to simulations of one gm_core."""
import math

import numpy as np

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gm_shape(x):
    """EKV transconductance shape: g_m in proportion to ln(1 + e^x) / (1 + e^-x)."""
    x = np.asarray(x, dtype=float)
    return np.logaddexp(0, x) / (1 + np.exp(-x))


def mirror_gm(v_t, gm0, x_m, n, theta, u_t):
    """Gm(I_T) of the unbalanced mirror: the slave's gate sits v_t = R_T I_T above the master's.

    gm0 is Gm at I_T = 0, x_m the master's (V_P - V_S) / (2 U_T) at I_B, n the slope factor and
    theta a first-order fall of the slave's gain with v_t. All four are fitted, so n is the slope
    that fits rather than the device's own. In strong inversion the shape is linear in x, and
    a_i = 1 + v_t / (2 n U_T x_m) is the paper's 1 + R_T sqrt(K / I_B) I_T.
    """
    v_t = np.asarray(v_t, dtype=float)
    return gm0 * gm_shape(x_m + v_t / (2 * n * u_t)) / gm_shape(x_m) / (1 + theta * v_t)


def _solve_gm0_theta(v_t, gm, ratio):
    # gm (1 + theta v_t) = gm0 ratio, linear in gm0 and theta
    a = np.stack([ratio, -gm * v_t], axis=-1)
    solution, *_ = np.linalg.lstsq(a, gm, rcond=None)
    return solution


N_MAX = 3.0


def fit_mirror(v_t, gm, u_t, n_min=0.5):
    """Least-squares fit of mirror_gm to Gm against the tune drop; returns the parameters and
    the largest relative residual.

    n is searched from n_min to N_MAX. At the default 0.5 the bound is a search edge and a fit there
    fails; a larger n_min is a constraint (n_min 1 holds n to a physical slope factor), and a fit
    on it is the constrained fit, returned with "n_on_bound" set."""
    v_t = np.asarray(v_t, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if v_t.ndim != 1 or v_t.shape != gm.shape or len(v_t) < 5:
        raise MeasureError(f"fit_mirror: need at least 5 equal-length points, got {v_t.shape} and {gm.shape}")
    if not (np.all(np.isfinite(v_t)) and np.all(np.isfinite(gm)) and np.all(gm > 0)):
        raise MeasureError("fit_mirror: Gm must be finite and positive, v_t finite")
    if np.any(np.diff(v_t) <= 0):
        raise MeasureError("fit_mirror: the tune drop does not rise with the code")
    if not 0.5 <= n_min < N_MAX:
        raise MeasureError(f"fit_mirror: n_min {n_min:g} outside 0.5 to {N_MAX:g}")
    constrained = n_min > 0.5

    def misfit(x_m, n):
        ratio = gm_shape(x_m + v_t / (2 * n * u_t)) / gm_shape(x_m)
        gm0, theta = _solve_gm0_theta(v_t, gm, ratio)
        fitted = gm0 * ratio / (1 + theta * v_t)
        return float(np.max(np.abs(fitted / gm - 1))), gm0, theta

    # coarse grid, then halving grids about the best point
    best = None
    for x_m in np.linspace(-4, 6, 101):
        for n in np.linspace(n_min, N_MAX, 51):
            error, gm0, theta = misfit(x_m, n)
            if best is None or error < best[0]:
                best = (error, x_m, n, gm0, theta)
    step_x, step_n = 0.1, 0.05
    for _ in range(12):
        _, x_c, n_c, _, _ = best
        for x_m in x_c + step_x * np.linspace(-1, 1, 9):
            for n in np.clip(n_c + step_n * np.linspace(-1, 1, 9), n_min, N_MAX):
                error, gm0, theta = misfit(x_m, n)
                if error < best[0]:
                    best = (error, x_m, n, gm0, theta)
        step_x, step_n = step_x / 2, step_n / 2

    error, x_m, n, gm0, theta = best
    if not gm0 > 0:
        raise MeasureError(f"fit_mirror: fitted gm0 {gm0:.4g} is not positive")
    if theta < 0:
        raise MeasureError(f"fit_mirror: fitted theta {theta:.4g} is negative")
    # the refining grids are not clipped in x_m, so the edge is judged by the interval
    on_bound = constrained and n <= n_min
    if not -4.0 < x_m < 6.0 or not n < N_MAX or not (n > n_min or on_bound):
        raise MeasureError(f"fit_mirror: best fit at the edge of the search (x_m {x_m:.3g}, n {n:.3g})")
    return {"gm0": float(gm0), "x_m": float(x_m), "n": float(n), "theta": float(theta),
            "residual": error, "n_on_bound": bool(on_bound)}


def fit_response(f, h, f_max):
    """Fit h(s) = g0 (1 + c1 s) / (1 + b1 s + b2 s^2) to a complex response up to f_max.

    Levy's linearised least squares, each point weighted by 1/|h|; returns g0, c1, b1, b2 in
    seconds and the largest relative error of the fit up to f_max.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    keep = f <= f_max
    if keep.sum() < 8:
        raise MeasureError(f"fit_response: {keep.sum()} points at or below {f_max:g} Hz, need 8")
    if not np.all(np.isfinite(h[keep])) or np.any(h[keep] == 0):
        raise MeasureError("fit_response: response is not finite and non-zero")
    s = 2j * np.pi * f[keep]
    hk = h[keep]
    # h (1 + b1 s + b2 s^2) = g0 + g0 c1 s
    a = np.stack([np.ones_like(s), s, -s * hk, -s * s * hk], axis=1) / np.abs(hk)[:, None]
    b = hk / np.abs(hk)
    solution, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
    g0, g0c1, b1, b2 = (float(x) for x in solution)
    if not (b1 > 0 and b2 >= 0):
        raise MeasureError(f"fit_response: unstable fit (b1 {b1:.4g} s, b2 {b2:.4g} s^2)")
    fitted = (g0 + g0c1 * s) / (1 + b1 * s + b2 * s * s)
    return {"g0": g0, "c1": g0c1 / g0, "b1": b1, "b2": b2,
            "residual": float(np.max(np.abs(fitted / hk - 1)))}


def poles_hz(b1, b2):
    """Roots of 1 + b1 s + b2 s^2, in Hz (complex where they pair)."""
    if b2 == 0:
        return [-1 / (2 * math.pi * b1)]
    return [complex(root) / (2 * math.pi) for root in np.roots([b2, b1, 1])]


def fit_cubic(v_id, i_od, v_max):
    """Odd polynomial a1 v + a3 v^3 + a5 v^5 fitted to the DC transfer within |v| <= v_max;
    returns a1, a3 and a3/a1."""
    v_id = np.asarray(v_id, dtype=float)
    i_od = np.asarray(i_od, dtype=float)
    keep = np.abs(v_id) <= v_max * (1 + 1e-9)
    if keep.sum() < 7:
        raise MeasureError(f"fit_cubic: {keep.sum()} points within {v_max:g} V, need 7")
    v = v_id[keep]
    # the offset and even terms are fitted too, so that they do not bias the odd ones
    a = np.stack([np.ones_like(v), v, v**2, v**3, v**4, v**5], axis=1)
    coef, *_ = np.linalg.lstsq(a, i_od[keep], rcond=None)
    a1, a3 = float(coef[1]), float(coef[3])
    if not a1 > 0:
        raise MeasureError(f"fit_cubic: a1 {a1:.4g} is not positive")
    return {"a1": a1, "a3": a3, "a3_a1": a3 / a1}


def fit_noise(f, density2, f_lo, f_hi):
    """Fit s(f) = s_white + k_flicker / f to a noise spectrum in V^2/Hz between f_lo and f_hi,
    each point weighted by 1/s; returns both and the largest relative error."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(density2, dtype=float)
    keep = (f >= f_lo) & (f <= f_hi)
    if keep.sum() < 4:
        raise MeasureError(f"fit_noise: {keep.sum()} points in {f_lo:g} to {f_hi:g} Hz, need 4")
    if not np.all(s[keep] > 0):
        raise MeasureError("fit_noise: spectrum is not positive")
    fk, sk = f[keep], s[keep]
    a = np.stack([np.ones_like(fk), 1 / fk], axis=1) / sk[:, None]
    (white, flicker), *_ = np.linalg.lstsq(a, np.ones_like(fk), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasureError(f"fit_noise: negative part (white {white:.4g}, flicker {flicker:.4g})")
    fitted = white + flicker / fk
    return {"s_white": float(white), "k_flicker": float(flicker),
            "residual": float(np.max(np.abs(fitted / sk - 1)))}


def model_card(name, params):
    """The .model line of sabrel_gm with the given parameters."""
    fields = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in params.items())
    return f".model {name} sabrel_gm {fields}"


def model_top(top_text, cell="gm_core", model_cell="gm_model"):
    """The filter's top level with every transconductor instance replaced by the model."""
    lines = top_text.splitlines()
    replaced = 0
    for k, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == cell:
            lines[k] = " ".join(fields[:-1] + [model_cell])
            replaced += 1
    if replaced != 4:
        raise MeasureError(f"model_top: {replaced} instances of {cell} replaced, expected 4")
    return "\n".join(lines)


MODEL_CELL = """.subckt gm_model inp inn outp outn sensep sensen vcm vbp vcn vcns vcp vtp vtn vdd vss
ngm inp inn outp outn vcm vss {card}
.ends"""
