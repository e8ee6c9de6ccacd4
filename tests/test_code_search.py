"""The bisecting code search against the sweep of every code, on made-up cutoffs (no simulation)."""
import contextlib

import numpy as np
import pytest

from sabrel import bench
from sabrel.errors import MeasureError


def block(fc, points):
    n = int(points.split()[0])
    f = np.logspace(np.log10(2e4), np.log10(2e7), 3 * n + 1)
    return {"frequency": f, "gain": -10 * np.log10(1 + (f / fc) ** 4)}


class FakeSession(contextlib.AbstractContextManager):
    def __init__(self, setting, name, title, body):
        pass

    def __exit__(self, *exception):
        return False


def fake(monkeypatch, cutoffs, asked):
    from sabrel import response

    def session_cutoffs(session, codes, vdd, points, data):
        asked.extend(codes)
        return [(response.cutoff(b["frequency"], b["gain"]), b) for b in (block(cutoffs[c], points) for c in codes)]

    monkeypatch.setattr(bench, "Session", FakeSession)
    monkeypatch.setattr(bench, "session_cutoffs", session_cutoffs)
    monkeypatch.setattr(bench, "fixture", lambda *arguments, **keywords: "")


class Setting:
    vdd = 1.8


@pytest.mark.parametrize("start", [1.2e6, 1.6e6, 0.7e6, 0.6e6, 2.05e6, 1.0e6])
def test_bisection_picks_the_code_of_the_full_sweep(monkeypatch, start):
    cutoffs = [start * 1.027 ** code for code in bench.CODES]
    asked = []
    fake(monkeypatch, cutoffs, asked)
    full = bench.find_code(Setting(), "low", every_code=True)
    asked.clear()
    narrow = bench.find_code(Setting(), "low")
    assert narrow["code"] == full["code"]
    assert narrow["fc"] == pytest.approx(full["fc"])
    assert narrow["step_pct"] == pytest.approx(full["step_pct"])
    assert narrow["q"] == pytest.approx(full["q"])
    # the ends, six halvings at most, and the three codes of the fine sweep
    assert len(asked) <= 2 + 6 + 3
    assert "largest_step_pct" not in narrow and "fc_all" in full


def test_bisect_returns_the_codes_about_the_target():
    fc = [1e6 * 1.03 ** code for code in bench.CODES]
    asked = []

    def cutoff_of(code):
        asked.append(code)
        return fc[code]

    seen = bench.bisect(cutoff_of, 1e6 * 1.03 ** 21.4)
    assert 21 in seen and 22 in seen and len(asked) == len(set(asked))
    assert bench.bisect(lambda code: fc[code], 1e5).keys() >= {0, 1}
    assert bench.bisect(lambda code: fc[code], 1e8).keys() >= {62, 63}


def test_where_the_codes_asked_do_not_rise_the_search_takes_every_eighth_code(monkeypatch):
    cutoffs = [1.2e6 * 1.027 ** code for code in bench.CODES]
    cutoffs[31] = cutoffs[63] * 1.01
    asked = []
    fake(monkeypatch, cutoffs, asked)
    choice = bench.find_code(Setting(), "low")
    assert choice["first_fall"] is not None
    assert set(bench.FALLBACK_CODES) <= set(asked)
    # the nearest of the codes swept (those asked and every eighth) and its neighbours: 2 MHz lies
    # between codes 19 and 20, and the bisection asked 19
    assert choice["code"] == 19
