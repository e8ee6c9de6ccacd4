"""Readings of the tuning loop's transient: osc edges, the periods at each code and threshold, and
the loop's error split into the terms that a bench can see."""
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

RTL = Path(__file__).resolve().parent.parent / "rtl" / "tune_logic.sv"
PARAMETER = re.compile(r"\bparameter\s+(?:int\s+|integer\s+)?(?:unsigned\s+)?(\w+)\s*=\s*(\d+)")


def rtl_parameters(text=None):
    """The logic's integer parameters as written in tune_logic.sv, the one place they are set."""
    text = RTL.read_text() if text is None else text
    found = {}
    for name, value in PARAMETER.findall(text):
        if name in found:
            raise MeasureError(f"parameter {name} set twice in the logic")
        found[name] = int(value)
    if not found:
        raise MeasureError("no integer parameter found in the logic")
    return found


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"rising_edges: t and v must be 1-d of equal length >= 2, got {t.shape}, {v.shape}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("rising_edges: time does not increase")
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def segments(t, code, beta):
    """Spans of constant (code, beta) as (code, beta, start, end), in time order."""
    t = np.asarray(t, dtype=float)
    code = np.asarray(code)
    beta = np.asarray(beta)
    if not (t.shape == code.shape == beta.shape) or len(t) < 2:
        raise MeasureError("segments: t, code and beta must be of equal length >= 2")
    change = np.nonzero((np.diff(code) != 0) | (np.diff(beta) != 0))[0] + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(t) - 1]])
    return [(int(code[a]), int(beta[a]), float(t[a]), float(t[b])) for a, b in zip(starts, ends)]


def segment_periods(edges, spans, skip, least=4):
    """Mean osc period of each span at (code, beta), after skipping its first periods.

    The last span of each (code, beta) with at least `least` periods left is kept, so a
    full-count measurement replaces a short one made earlier at the same code."""
    periods = {}
    for code, beta, start, end in spans:
        inside = edges[(edges > start) & (edges < end)]
        inside = inside[skip:]
        if len(inside) - 1 >= least:
            periods[(code, beta)] = (inside[-1] - inside[0]) / (len(inside) - 1)
    return periods


def fractional_code(codes, values, target):
    """The code, between two measured codes, at which a quantity monotone in the code meets the
    target, linear between them; None when the target is outside the measured codes."""
    pairs = sorted(zip(codes, values))
    for (c1, y1), (c2, y2) in zip(pairs, pairs[1:]):
        if c2 != c1 + 1:
            continue
        if (y1 - target) * (y2 - target) <= 0 and y1 != y2:
            return c1 + (target - y1) / (y2 - y1)
    return None


def cutoff_at(codes, fc, code):
    """f_c at a fractional code, linear in log f between the two measured codes around it."""
    known = dict(zip(codes, fc))
    low = int(np.floor(code))
    if low not in known or low + 1 not in known:
        if code == low and low in known:
            return known[low]
        raise MeasureError(f"cutoff_at: codes {low} and {low + 1} not both swept")
    x = code - low
    return float(10 ** ((1 - x) * np.log10(known[low]) + x * np.log10(known[low + 1])))
