"""Harmonics of a swept static transfer, and how much of a core's cubic the biquad keeps."""
import numpy as np

from .errors import MeasureError

# samples of one period of the drive; 256 resolve the fifth harmonic exactly for a polynomial up to
# degree 127, far past what a swept curve holds
POINTS = 256


def harmonics(v, y, amplitude, orders=(1, 3)):
    """Signed cosine coefficients of y(amplitude cos theta), y read from the swept curve y(v).

    A compressive transfer gives a third harmonic of the opposite sign to the fundamental, an
    expansive one of the same sign, so two stages' shares can be added with their signs."""
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    if v.ndim != 1 or v.shape != y.shape or len(v) < 5:
        raise MeasureError(f"harmonics: need two 1-d vectors of equal length, got {v.shape} and {y.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise MeasureError("harmonics: non-finite sample")
    if not np.all(np.diff(v) > 0):
        raise MeasureError("harmonics: the swept input does not rise")
    if not 0 < amplitude <= min(-v[0], v[-1]):
        raise MeasureError(f"harmonics: amplitude {amplitude:g} outside the sweep {v[0]:g} to {v[-1]:g}")
    theta = 2 * np.pi * np.arange(POINTS) / POINTS
    wave = np.interp(amplitude * np.cos(theta), v, y)
    return {order: float(2 * np.mean(wave * np.cos(order * theta))) for order in orders}


def h3(v, y, amplitude):
    """Third harmonic over the fundamental of y(amplitude cos theta), with its sign."""
    found = harmonics(v, y, amplitude)
    if found[1] == 0:
        raise MeasureError("h3: fundamental is zero")
    return found[3] / found[1]


def dbc(ratio):
    if ratio == 0 or not np.isfinite(ratio):
        raise MeasureError(f"dbc: ratio {ratio!r}")
    return float(20 * np.log10(abs(ratio)))


def biquad_keeps(h1):
    """The share of each core's own third harmonic that reaches the low-pass output.

    With the four cores alike and the gain at DC one, G1 and G2 put their cubic currents into node
    A as vin^3 - vout^3, which cancel at DC; G3 and G4 see node A's small swing and are left out.
    h1 is the fundamental's vout/vin at the tone, whose real part must be positive; the biquad's
    x = f/f0 and Q follow from 1/h1 = 1 - x^2 + j x/Q, and the output's third harmonic over its
    fundamental is the core's times |1 - h1^3| / |D(3 j x)| / |h1|."""
    h1 = complex(h1)
    if not h1.real > 0:
        raise MeasureError(f"biquad_keeps: fundamental gain {h1:.4g} is not near +1")
    inverse = 1 / h1
    x2 = 1 - inverse.real
    if not x2 > 0:
        raise MeasureError(f"biquad_keeps: 1/h1 = {inverse:.4g} gives no tone below f0")
    x = np.sqrt(x2)
    x_over_q = inverse.imag
    d3 = complex(1 - 9 * x2, 3 * x_over_q)
    return float(abs(1 - h1 ** 3) / abs(d3) / abs(h1)), float(x), float(x / x_over_q)
