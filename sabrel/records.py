"""The tuning loop's long records: the logic's decision rule applied to static sweeps, where the master's
count D(code) is measured only over a window of codes about the rule's pick."""
import math
import re
from pathlib import Path

import numpy as np

from . import loop, loop_rule
from .errors import MeasureError

CODES = range(loop_rule.TOP + 1)
TRIMS = range(16)
NO_TRIM = 8
LOGGED = re.compile(r"^\s*([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class Unmeasured(MeasureError):
    """The rule reached codes whose count is not in the table."""

    def __init__(self, codes, why):
        self.codes = sorted(set(codes))
        super().__init__(f"{why}: codes {self.codes} not measured")


def falling(d):
    """Fail unless the measured counts fall with the code, which the window's bounds rely on."""
    codes = sorted(d)
    for low, high in zip(codes, codes[1:]):
        if not d[high] < d[low]:
            raise MeasureError(f"D does not fall with the code: {d[low]:.2f} at code {low}, {d[high]:.2f} at {high}")


class _Full:
    """The full counts: a measured code, or the codes the walk still needs."""

    def __init__(self, d):
        self.d = d

    def __getitem__(self, code):
        if code not in self.d:
            raise Unmeasured([code], "the walk reached an unmeasured code")
        return self.d[code]


class _Short:
    """The short counts times 2**-shift: a measured code's, else a bound that the falling counts decide.

    An unmeasured code's D lies between those of the measured codes about it, so its comparison with
    the target is known when both bounds fall on one side."""

    def __init__(self, d, target, shift):
        self.d, self.target, self.scale = d, target, 2 ** shift

    def __getitem__(self, code):
        if code in self.d:
            return self.d[code] / self.scale
        below = [c for c in self.d if c < code]
        above = [c for c in self.d if c > code]
        # the largest D that code can have is that of the nearest measured code below it
        most = self.d[max(below)] if below else math.inf
        least = self.d[min(above)] if above else -math.inf
        if least >= self.target:
            return least / self.scale
        if most < self.target:
            return most / self.scale
        raise Unmeasured([code], "a short count is not decided by the measured codes")


def pick(d, target, shift):
    """The logic's cold search over the measured counts; both neighbours of its code must be measured."""
    if not d:
        raise Unmeasured([], "no code measured")
    falling(d)
    code = loop_rule.cold_search(_Full(d), target, short=_Short(d, target, shift), short_shift=shift)
    lacking = [c for c in (code - 1, code + 1) if c in CODES and c not in d]
    if lacking:
        raise Unmeasured(lacking, f"the rule picks code {code}, a neighbour of which")
    return code


def estimate(d, target):
    """The fractional code where D meets the target, log-linear between or beyond the measured codes."""
    codes = sorted(d)
    if len(codes) < 2:
        raise MeasureError(f"an estimate of the master's code needs two measured codes, not {codes}")
    falling(d)
    y = {c: math.log(d[c]) for c in codes}
    level = math.log(target)
    pairs = list(zip(codes, codes[1:]))
    inside = [(a, b) for a, b in pairs if y[a] >= level >= y[b]]
    a, b = inside[0] if inside else (pairs[0] if level > y[codes[0]] else pairs[-1])
    return a + (level - y[a]) * (b - a) / (y[b] - y[a])


def wanted(d, target, shift):
    """Codes still to measure before the rule's pick and its neighbours stand in the table: the two
    about the estimated crossing first, then those the rule asks for."""
    if len(d) < 2:
        raise MeasureError(f"a window starts from two measured codes, not {sorted(d)}")
    # a crossing past either end asks for the end codes
    code = min(max(estimate(d, target), CODES[0]), CODES[-1] - 0.5)
    need = {c for c in (math.floor(code), math.floor(code) + 1) if c not in d}
    if not need:
        try:
            pick(d, target, shift)
        except Unmeasured as missing:
            need = set(missing.codes)
    return sorted(need)


def first_codes(guess):
    """The two codes about a guessed fractional code, inside the code range."""
    low = min(max(math.floor(guess), CODES[0]), CODES[-1] - 1)
    return [low, low + 1]


def terms(d, fc, n, target_hz, code):
    """The filter's error at the picked code, split as the loop bench does: the master term is the
    cutoff at the fractional code where the master's count meets its target, quantization the rest."""
    signed = 100 * (fc[code] - target_hz) / target_hz
    found = {"error_pct": signed}
    codes = sorted(d)
    master_code = loop.fractional_code(codes, [d[c] for c in codes], n)
    if master_code is None:
        raise MeasureError(f"the measured codes {codes} do not bracket the count {n:g}")
    master = 100 * (loop.cutoff_at(sorted(fc), [fc[c] for c in sorted(fc)], master_code) - target_hz) / target_hz
    found["master_code"] = master_code
    found["master_pct"] = master
    found["quantization_pct"] = signed - master
    return found


def filter_code(fc, target_hz):
    """The fractional code where the filter meets its target, linear in log f between two codes."""
    codes = sorted(fc)
    code = loop.fractional_code(codes, [math.log(fc[c]) for c in codes], math.log(target_hz))
    if code is None:
        raise MeasureError(f"the filter's cutoff does not cross {target_hz / 1e6:g} MHz over codes "
                           f"{codes[0]} to {codes[-1]}")
    return code


def middle(trims):
    trims = sorted(trims)
    return trims[(len(trims) - 1) // 2]


def trim_picks(ranges, shift):
    """Each trim's pick in each range; raises Unmeasured with every code that some trim still needs.

    ranges: (d, n, trim_step, fc, target_hz) of each range, d the counts measured so far."""
    need = set()
    for d, n, step, _, _ in ranges:
        for trim in TRIMS:
            need |= set(wanted(d, loop_rule.effective_target(n, trim, step), shift))
    if need:
        raise Unmeasured(need, "the trims' picks")
    return {trim: [pick(d, loop_rule.effective_target(n, trim, step), shift) for d, n, step, _, _ in ranges]
            for trim in TRIMS}


def choose_trim(ranges, shift):
    """The trim a test program sets at room temperature, holding the filter's cutoff in each range at the
    code the loop picks at each of the 16 trims: the least error in the worse range, then in the other;
    of the trims that give those codes, the middle one, so that the targets sit centred in the codes'
    spans of counts. Raises Unmeasured with the codes to measure.

    ranges: (d, n, trim_step, fc, target_hz) of each range."""
    picks = trim_picks(ranges, shift)
    errors = {}
    for trim, codes in picks.items():
        found = []
        for (_, _, _, fc, target_hz), code in zip(ranges, codes):
            if code not in fc:
                raise MeasureError(f"code {code} has no cutoff")
            found.append(abs(math.log(fc[code] / target_hz)))
        errors[trim] = sorted(found, reverse=True)
    least = min(errors.values())
    return middle(trim for trim, value in errors.items() if value == least)


def periods(edges, start, end, count):
    """Mean period of the first count periods after start, and the spread of the single periods."""
    inside = np.asarray([t for t in edges if start <= t <= end])
    if len(inside) < count + 1:
        raise MeasureError(f"{len(inside) - 1 if len(inside) else 0} periods between {start * 1e6:g} and "
                           f"{end * 1e6:g} us, expected {count}")
    inside = inside[:count + 1]
    single = np.diff(inside)
    return float((inside[-1] - inside[0]) / count), float(np.std(single, ddof=1))


def logged(path):
    """Every 'name = number' line of a bench's log, in order; a name printed twice is a failure."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LOGGED.match(line)
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    return found


def worst_of(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"worst of {len(values)} values, some not finite or none")
    return max(values, key=abs)
