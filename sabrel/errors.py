import numpy as np


class MeasureError(Exception):
    """A measurement could not be made; the message names the file or quantity."""


def check_curve(f, y, what, yname):
    """Return f and y as float arrays after checking that they form one sampled curve:
    1-d, equal length of at least 2, finite, f positive and strictly increasing."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or len(f) < 2:
        raise MeasureError(f"{what}: f and {yname} must be 1-d of equal length >= 2, "
                           f"got {f.shape} and {y.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: non-finite value in f or {yname}")
    if not f[0] > 0:
        raise MeasureError(f"{what}: frequencies must be positive")
    falls = np.nonzero(np.diff(f) <= 0)[0]
    if len(falls):
        i = falls[0]
        raise MeasureError(f"{what}: f not strictly increasing at index {i + 1} "
                           f"({f[i]:g} -> {f[i + 1]:g} Hz)")
    return f, y
