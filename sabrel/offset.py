import math

import numpy as np

from .errors import MeasureError


def differential_mv(vp, vn):
    """Differential voltage vp - vn in mV."""
    vp, vn = float(vp), float(vn)
    if not (math.isfinite(vp) and math.isfinite(vn)):
        raise MeasureError(f"differential_mv: non-finite input vp={vp}, vn={vn}")
    return (vp - vn) * 1000


def summary(samples_mv):
    """Mean, sample sigma and the mean +- 3 sigma bounds of offset samples in mV."""
    x = np.asarray(samples_mv, dtype=float).ravel()
    if len(x) < 2:
        raise MeasureError(f"offset summary: {len(x)} samples, need at least 2")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"offset summary: non-finite sample at index {int(np.argmin(np.isfinite(x)))}")
    mean = float(np.mean(x))
    sigma = float(np.std(x, ddof=1))
    lo, hi = mean - 3 * sigma, mean + 3 * sigma
    return {"mean": mean, "sigma": sigma, "lo": lo, "hi": hi,
            "worst": max(abs(lo), abs(hi)), "n": len(x)}
