import numpy as np

from .errors import MeasureError


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"record: t and v must be 1-d of equal length, got {t.shape} and {v.shape}")
    n = len(t)
    if n < 4:
        raise MeasureError(f"record: {n} samples, need at least 4")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record: non-finite sample")
    dt = (t[-1] - t[0]) / (n - 1)
    if not dt > 0:
        raise MeasureError("record: time does not increase")
    worst = np.max(np.abs(np.diff(t) - dt))
    if worst > 1e-6 * dt:
        raise MeasureError(f"record: not uniformly sampled (step deviates by {worst / dt:.3g} of dt)")
    return t, v, dt


def _bin(v, k):
    n = len(v)
    if not 0 < k < n / 2:
        raise MeasureError(f"record: bin {k} outside 1..{(n - 1) // 2} for {n} samples")
    x = v - np.mean(v)
    return np.sum(x * np.exp(-2j * np.pi * k * np.arange(n) / n))


def tone_amplitude(t, v, f):
    """Single-sided peak amplitude of the tone at f, on an exact bin of the record."""
    t, v, dt = _record(t, v)
    n = len(t)
    k = f * n * dt
    if not abs(k - round(k)) <= 1e-6 * max(abs(k), 1.0):
        raise MeasureError(f"tone_amplitude: {f:g} Hz is {k:.6g} bins, not on a bin of the record")
    return float(2 * abs(_bin(v, round(k))) / n)


def tone_phasor(t, v, f):
    """Complex peak amplitude of the tone at f, as a e^(j phase) for a cos(2 pi f (t - t[0]) + phase)."""
    t, v, dt = _record(t, v)
    n = len(t)
    k = f * n * dt
    if not abs(k - round(k)) <= 1e-6 * max(abs(k), 1.0):
        raise MeasureError(f"tone_phasor: {f:g} Hz is {k:.6g} bins, not on a bin of the record")
    return complex(2 * _bin(v, round(k)) / n)


def hd3_dbc(t, v, f0, periods):
    """Third harmonic against the fundamental, dBc, from exactly `periods` periods of f0."""
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"hd3_dbc: periods must be a positive integer, got {periods}")
    periods = int(periods)
    t, v, dt = _record(t, v)
    n = len(t)
    span = t[-1] - t[0] + dt
    if abs(span * f0 - periods) > 1e-6 * periods:
        raise MeasureError(f"hd3_dbc: record spans {span * f0:.9g} periods of {f0:g} Hz, "
                           f"expected {periods}")
    x1 = abs(_bin(v, periods))
    x3 = abs(_bin(v, 3 * periods))
    if not x1 > 0:
        raise MeasureError("hd3_dbc: fundamental is zero")
    if not x3 > 0:
        raise MeasureError("hd3_dbc: third harmonic is exactly zero")
    return float(20 * np.log10(x3 / x1))
