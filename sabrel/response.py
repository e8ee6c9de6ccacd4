import numpy as np

from .errors import MeasureError, check_curve


def _curve(f, mag_db, what):
    return check_curve(f, mag_db, what, "mag_db")


def cutoff(f, mag_db, ref_db=None):
    """-3 dB frequency below ref_db (default: gain at the lowest frequency)."""
    f, mag_db = _curve(f, mag_db, "cutoff")
    ref_db = mag_db[0] if ref_db is None else float(ref_db)
    level = ref_db - 3
    above = mag_db >= level
    crossing = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(crossing) == 0:
        raise MeasureError(f"cutoff: no downward crossing of {level:.3f} dB between "
                           f"{f[0]:g} and {f[-1]:g} Hz (starts at {mag_db[0]:.3f} dB)")
    i = crossing[0]
    x1, x2 = np.log10(f[i]), np.log10(f[i + 1])
    m1, m2 = mag_db[i], mag_db[i + 1]
    return float(10 ** (x1 + (level - m1) * (x2 - x1) / (m2 - m1)))


def peaking_db(f, mag_db):
    """Peak gain above the lowest-frequency gain, never below 0."""
    f, mag_db = _curve(f, mag_db, "peaking_db")
    return float(max(np.max(mag_db) - mag_db[0], 0.0))


def _lowpass_db(f, f0, q):
    # broadcasts f0, q over grids
    x = f / f0
    return -10 * np.log10((1 - x**2) ** 2 + (x / q) ** 2)


def _misfit(f, mag_db, log_f0, log_q):
    shape = -_lowpass_db(f, 10 ** log_f0[..., None], 10 ** log_q[..., None])
    resid = mag_db + shape
    k_db = np.mean(resid, axis=-1)
    return np.sum((resid - k_db[..., None]) ** 2, axis=-1), k_db


def fit_lowpass(f, mag_db, f_max=None):
    """Least-squares dB fit of K / sqrt((1 - x^2)^2 + (x/q)^2), x = f/f0; returns (f0, q, k_db)."""
    f, mag_db = _curve(f, mag_db, "fit_lowpass")
    if f_max is not None:
        keep = f <= f_max
        f, mag_db = f[keep], mag_db[keep]
    if len(f) < 4:
        raise MeasureError(f"fit_lowpass: {len(f)} points at or below f_max, need at least 4")

    # coarse grid
    grid_f0 = np.linspace(np.log10(f[0]) - 1, np.log10(f[-1]) + 1, 161)
    grid_q = np.linspace(np.log10(0.05), np.log10(50.0), 81)
    cost = np.array([_misfit(f, mag_db, grid_f0, np.full_like(grid_f0, lq))[0] for lq in grid_q])
    j, i = np.unravel_index(np.argmin(cost), cost.shape)
    if i in (0, len(grid_f0) - 1) or j in (0, len(grid_q) - 1):
        raise MeasureError(f"fit_lowpass: best fit at the edge of the search "
                           f"(f0 {10 ** grid_f0[i]:.4g} Hz, q {10 ** grid_q[j]:.4g})")

    # refining grids
    c_f0, c_q = grid_f0[i], grid_q[j]
    h_f0, h_q = 2 * (grid_f0[1] - grid_f0[0]), 2 * (grid_q[1] - grid_q[0])
    steps = np.linspace(-1, 1, 11)
    for _ in range(40):
        g_f0, g_q = np.meshgrid(c_f0 + h_f0 * steps, c_q + h_q * steps, indexing="ij")
        cost, _ = _misfit(f, mag_db, g_f0, g_q)
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
        c_f0, c_q = g_f0[i, j], g_q[i, j]
        h_f0, h_q = 0.5 * h_f0, 0.5 * h_q

    _, k_db = _misfit(f, mag_db, np.array(c_f0), np.array(c_q))
    return float(10 ** c_f0), float(10 ** c_q), float(k_db)


def first_fall(codes, fc):
    """The first code at which fc does not rise, or None when it rises with every code."""
    for n in range(len(fc) - 1):
        if not fc[n + 1] > fc[n]:
            return codes[n + 1]
    return None


def choose_code(codes, fc, target, require_rising=True):
    """Tune code whose cutoff is nearest the target, with the step sizes around it.

    With require_rising, a cutoff that does not rise with the code raises; without it the
    choice is still made over all codes and the first fall is returned for its own check.
    """
    codes = list(codes)
    fc = np.asarray(fc, dtype=float)
    if fc.ndim != 1 or len(codes) != len(fc) or len(fc) < 2:
        raise MeasureError(f"choose_code: need equal-length codes and fc, at least 2, "
                           f"got {len(codes)} and {fc.size}")
    if not (np.all(np.isfinite(fc)) and np.all(fc > 0)):
        raise MeasureError("choose_code: fc must be finite and positive")
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"choose_code: target must be finite and positive, got {target}")
    for a, b in zip(codes, codes[1:]):
        if not b > a:
            raise MeasureError(f"choose_code: codes not ascending at {a} -> {b}")
    fall = first_fall(codes, fc)
    if require_rising and fall is not None:
        n = codes.index(fall) - 1
        raise MeasureError(f"choose_code: fc does not rise with code: {fc[n]:.6g} Hz at code "
                           f"{codes[n]} -> {fc[n + 1]:.6g} Hz at code {codes[n + 1]}")

    signed_error = (fc - target) / target * 100
    best = int(np.argmin(np.abs(signed_error)))
    steps_pct = np.diff(fc) / fc[:-1] * 100
    near = []
    if best > 0:
        near.append((fc[best] - fc[best - 1]) / fc[best] * 100)
    if best < len(fc) - 1:
        near.append((fc[best + 1] - fc[best]) / fc[best] * 100)
    return {
        "code": codes[best],
        "fc": float(fc[best]),
        "error_pct": float(abs(signed_error[best])),
        "signed_error_pct": float(signed_error[best]),
        "largest_step_pct": float(np.max(steps_pct)),
        "step_pct": float(max(near)),
        "in_range": bool(fc[0] <= target <= fc[-1]),
        "first_fall": fall,
    }
