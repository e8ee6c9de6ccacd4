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
    return float(abs(tone_phasor(t, v, f)))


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


def blackman_harris(n):
    """The periodic four-term Blackman-Harris window: a tone on a bin reaches no bin more than three
    from its own, and a tone between bins reaches past four bins by less than -92 dB."""
    x = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def products(f1, f2, order):
    """The frequencies |m f1 + n f2| > 0 with |m| + |n| <= order: two tones, their harmonics and their
    intermodulation, sorted."""
    found = {abs(m * f1 + n * f2) for m in range(-order, order + 1) for n in range(-order, order + 1)
             if 0 < abs(m) + abs(n) <= order}
    return sorted(f for f in found if f > 0)


# lines nearer than this, in bins of the record, are not told apart by a fit through the window
MIN_SEPARATION_BINS = 1.5
# the fit's design, weighted by the window, must stay this well conditioned for its amplitudes to hold
MAX_CONDITION = 1e4


def fit_lines(t, v, freqs):
    """Single-sided peak amplitudes of lines at the given frequencies, fitted together with a constant by
    least squares weighted by the Blackman-Harris window.

    A line between bins reads without loss, and lines as near as MIN_SEPARATION_BINS are told apart when
    both are among freqs; a line left out of freqs reaches a fitted one through the window's sidelobes,
    below -92 dB beyond four bins."""
    t, v, dt = _record(t, v)
    n = len(t)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) == 0:
        raise MeasureError("fit_lines: no frequency to fit")
    k = freqs * n * dt
    low, high = MIN_SEPARATION_BINS, n / 2 - MIN_SEPARATION_BINS
    outside = [f for f, b in zip(freqs, k) if not low <= b <= high]
    if outside:
        raise MeasureError(f"fit_lines: {outside[0]:g} Hz is outside {low:g} to {high:g} bins for {n} samples")
    ordered = np.sort(k)
    gaps = np.diff(ordered)
    if len(gaps) and np.min(gaps) < MIN_SEPARATION_BINS:
        i = int(np.argmin(gaps))
        raise MeasureError(f"fit_lines: lines at {ordered[i]:.4g} and {ordered[i + 1]:.4g} bins are nearer than "
                           f"{MIN_SEPARATION_BINS} bins")
    phase = 2 * np.pi * np.outer(np.arange(n), k) / n
    design = np.hstack([np.ones((n, 1)), np.cos(phase), np.sin(phase)])
    root = np.sqrt(blackman_harris(n))
    weighted = design * root[:, None]
    condition = np.linalg.cond(weighted)
    if not condition < MAX_CONDITION:
        raise MeasureError(f"fit_lines: the fit's condition number is {condition:.3g}, above {MAX_CONDITION:g}")
    x, *_ = np.linalg.lstsq(weighted, v * root, rcond=None)
    m = len(freqs)
    return np.hypot(x[1:m + 1], x[m + 1:])


def master_lines(f0, f1, f2, f_max, bin_hz, order, mix=1):
    """The lines a master at f0 can put beside two tones f1 and f2, up to f_max, sorted out for fit_lines.

    Returns (tones, lines, between, left_out): the tones' products up to `order` (products()); the master's
    lines |h f0 + m f1 + n f2| with |m| + |n| <= mix, as (frequency, h, m, n), where lines nearer than
    MIN_SEPARATION_BINS are one line, kept under its lowest mixing order and then its lowest h; the
    middles of the gaps between all these lines that are wide enough to fit one more, where no line is
    expected, to read the floor; and the (h, m, n) whose line lies within MIN_SEPARATION_BINS of a tone
    product, which no fit tells apart."""
    guard = MIN_SEPARATION_BINS * bin_hz
    if not (f0 > 0 and f1 > 0 and f2 > 0 and bin_hz > 0 and f_max > f0):
        raise MeasureError(f"master_lines: f0 {f0:g}, tones {f1:g} and {f2:g}, band {f_max:g}, bin {bin_hz:g} Hz")
    tones = [f for f in products(f1, f2, order) if guard <= f <= f_max]
    mixes = sorted(((m, n) for m in range(-mix, mix + 1) for n in range(-mix, mix + 1) if abs(m) + abs(n) <= mix),
                   key=lambda mn: (abs(mn[0]) + abs(mn[1]), mn))
    top = int((f_max + mix * max(f1, f2)) / f0) + 1
    candidates = sorted(((abs(m) + abs(n), h, m, n) for h in range(1, top + 1) for m, n in mixes),
                        key=lambda c: (c[0], c[1]))
    lines, left_out = [], []
    for _, h, m, n in candidates:
        f = abs(h * f0 + m * f1 + n * f2)
        if not guard <= f <= f_max:
            continue
        if any(abs(f - g) < guard for g in tones):
            left_out.append((h, m, n))
        elif not any(abs(f - g) < guard for g, *_ in lines):
            lines.append((f, h, m, n))
    edges = sorted([0.0, f_max + guard] + tones + [f for f, *_ in lines])
    between = [(a + b) / 2 for a, b in zip(edges, edges[1:]) if b - a >= 2 * guard]
    return tones, sorted(lines), between, left_out
