from pathlib import Path

import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.response import choose_code, cutoff, first_fall, fit_lowpass, peaking_db
from sabrel.wrdata import read

F = np.logspace(3, 9, 6 * 400 + 1)


def lowpass_db(f, f0, q, k_db=0.0):
    x = f / f0
    return k_db - 10 * np.log10((1 - x**2) ** 2 + (x / q) ** 2)


def test_cutoff_butterworth():
    f0 = 2e6
    exact = f0 * (10**0.3 - 1) ** 0.25
    assert cutoff(F, lowpass_db(F, f0, 1 / np.sqrt(2), 6.0)) == pytest.approx(exact, rel=1e-5)


def test_cutoff_after_peak():
    f0, q = 2e6, 2.0
    b = 2 - 1 / q**2
    u = (b + np.sqrt(b**2 - 4 * (1 - 10**0.3))) / 2
    assert cutoff(F, lowpass_db(F, f0, q)) == pytest.approx(f0 * np.sqrt(u), rel=1e-5)


def test_cutoff_given_reference():
    f0 = 2e6
    mag = lowpass_db(F, f0, 1 / np.sqrt(2), 6.0)
    exact = f0 * (10**0.4 - 1) ** 0.25
    assert cutoff(F, mag, ref_db=5.0) == pytest.approx(exact, rel=1e-5)


def test_cutoff_first_crossing():
    f = np.array([1, 2, 3, 4, 5, 6.0])
    mag = np.array([0, -1, -5, -1, -2, -8.0])
    assert cutoff(f, mag) == pytest.approx(10 ** (np.log10(2) + 0.5 * np.log10(1.5)))


def test_cutoff_on_ngspice_rc():
    d = read(Path(__file__).parent / "cases" / "rc_ac.txt")
    fc = 1 / (2 * np.pi * 1e3 * 159.1549431e-9)
    exact = fc * np.sqrt(10**0.3 - 1)
    assert cutoff(d["frequency"], d["vdb(out)"]) == pytest.approx(exact, rel=1e-4)


def test_cutoff_raises():
    mag = lowpass_db(F, 2e6, 0.7)
    with pytest.raises(MeasureError, match="no downward crossing"):
        cutoff(F, np.zeros_like(F))
    with pytest.raises(MeasureError, match="no downward crossing"):
        cutoff(F, mag[::-1].copy())
    with pytest.raises(MeasureError, match="no downward crossing"):
        cutoff(F, mag, ref_db=10.0)
    with pytest.raises(MeasureError, match="strictly increasing"):
        cutoff(F[::-1], mag)
    with pytest.raises(MeasureError, match="non-finite"):
        cutoff(F, np.where(F > 1e8, np.nan, mag))


def test_peaking():
    f = np.arange(1.0, 6.0)
    assert peaking_db(f, [0, 1, 3, 2, -10]) == 3
    assert peaking_db(f, [5, 6, 4, 0, -9]) == 1
    assert peaking_db(f, [0, -1, -5, -6, -9]) == 0
    q = 2.0
    exact = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2)))
    assert peaking_db(F, lowpass_db(F, 2e6, q)) == pytest.approx(exact, abs=1e-4)


@pytest.mark.parametrize("f0, q, k_db", [(1.5e6, 0.9, 4.0), (2e6, 2.0, -3.0), (5e5, 0.3, 0.0)])
def test_fit_exact(f0, q, k_db):
    f = np.logspace(4, 7.5, 71)
    got_f0, got_q, got_k = fit_lowpass(f, lowpass_db(f, f0, q, k_db))
    assert got_f0 == pytest.approx(f0, rel=1e-3)
    assert got_q == pytest.approx(q, rel=1e-3)
    assert got_k == pytest.approx(k_db, abs=1e-3)


def test_fit_uses_only_f_max():
    f = np.logspace(4, 7.5, 71)
    mag = lowpass_db(f, 1.5e6, 0.9)
    mag[f > 5e6] += 20
    got_f0, got_q, _ = fit_lowpass(f, mag, f_max=5e6)
    assert got_f0 == pytest.approx(1.5e6, rel=1e-3)
    assert got_q == pytest.approx(0.9, rel=1e-3)
    assert fit_lowpass(f, mag)[1] != pytest.approx(0.9, rel=0.05)


def test_fit_raises():
    f = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError, match="need at least 4"):
        fit_lowpass(f, lowpass_db(f, 1e6, 1.0), f_max=1.5e4)
    with pytest.raises(MeasureError, match="edge of the search"):
        fit_lowpass(f, np.zeros_like(f))
    with pytest.raises(MeasureError, match="strictly increasing"):
        fit_lowpass(f[::-1], lowpass_db(f, 1e6, 1.0))


CODES = [0, 1, 2, 3, 4, 5]
FC = [1.0e6, 1.2e6, 1.3e6, 1.45e6, 1.6e6, 1.7e6]


def test_choose_code_from_below():
    r = choose_code(CODES, FC, 1.47e6)
    assert r["code"] == 3 and r["fc"] == 1.45e6
    assert r["signed_error_pct"] == pytest.approx(-2 / 1.47)
    assert r["error_pct"] == pytest.approx(2 / 1.47)
    assert r["in_range"] is True


def test_choose_code_from_above():
    r = choose_code(CODES, FC, 1.56e6)
    assert r["code"] == 4 and r["fc"] == 1.6e6
    assert r["signed_error_pct"] == pytest.approx(4 / 1.56)
    assert r["error_pct"] == pytest.approx(4 / 1.56)


def test_step_below_larger_and_above_larger():
    r = choose_code([0, 1, 2, 3], [1.0, 1.5, 1.6, 1.7], 1.5)
    assert r["step_pct"] == pytest.approx(0.5 / 1.5 * 100)
    r = choose_code([0, 1, 2], [1.0, 1.1, 1.5], 1.1)
    assert r["step_pct"] == pytest.approx(0.4 / 1.1 * 100)
    r = choose_code([0, 1, 2], [1.0, 1.1, 1.5], 0.9)
    assert r["code"] == 0 and r["step_pct"] == pytest.approx(10)
    r = choose_code([0, 1, 2], [1.0, 1.1, 1.5], 2.0)
    assert r["code"] == 2 and r["step_pct"] == pytest.approx(0.4 / 1.5 * 100)


def test_largest_step_at_start_and_end():
    assert choose_code([0, 1, 2, 3], [1.0, 1.5, 1.6, 1.7], 1.6)["largest_step_pct"] == pytest.approx(50)
    assert choose_code([0, 1, 2, 3], [1.0, 1.1, 1.2, 2.4], 1.1)["largest_step_pct"] == pytest.approx(100)


def test_in_range():
    assert choose_code(CODES, FC, 0.9e6)["in_range"] is False
    assert choose_code(CODES, FC, 1.8e6)["in_range"] is False
    r = choose_code(CODES, FC, 1.8e6)
    assert r["code"] == 5 and r["signed_error_pct"] < 0


def test_non_monotonic_raises():
    with pytest.raises(MeasureError, match="code 3 -> .* code 4"):
        choose_code(CODES, [1.0e6, 1.2e6, 1.3e6, 1.45e6, 1.4e6, 1.7e6], 1.3e6)
    with pytest.raises(MeasureError, match="code 0"):
        choose_code(CODES, [1.0e6, 1.0e6, 1.3e6, 1.45e6, 1.6e6, 1.7e6], 1.3e6)
    with pytest.raises(MeasureError, match="equal-length"):
        choose_code(CODES, FC[:-1], 1.3e6)
    with pytest.raises(MeasureError, match="ascending"):
        choose_code([0, 2, 1, 3, 4, 5], FC, 1.3e6)


def test_first_fall_reported_without_raising():
    codes = [0, 1, 2, 3]
    fc = [1.0e6, 1.1e6, 1.05e6, 1.2e6]
    choice = choose_code(codes, fc, 1.2e6, require_rising=False)
    assert choice["first_fall"] == 2
    assert choice["code"] == 3
    assert first_fall(codes, [1.0e6, 1.1e6, 1.2e6, 1.2e6]) == 3
    assert first_fall(codes, [1.0e6, 1.1e6, 1.2e6, 1.3e6]) is None
    assert choose_code(codes, [1.0e6, 1.1e6, 1.2e6, 1.3e6], 1.1e6)["first_fall"] is None
