import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.spectrum import hd3_dbc, tone_amplitude

F0 = 1e6
PERIODS = 10
N = 1000
T0 = 3.7e-6


def record(a1, a3, a2=0.0, dc=0.0, n=N, periods=PERIODS):
    t = T0 + np.arange(n) * periods / F0 / n
    w = 2 * np.pi * F0
    v = (dc + a1 * np.sin(w * t + 0.4) + a2 * np.sin(2 * w * t - 0.7)
         + a3 * np.sin(3 * w * t + 1.1))
    return t, v


def test_hd3_at_minus_50_dbc():
    t, v = record(0.2, 0.2 * 10 ** (-50 / 20), a2=0.02, dc=0.9)
    assert hd3_dbc(t, v, F0, PERIODS) == pytest.approx(-50, abs=0.01)


def test_hd3_sign_when_harmonic_is_larger():
    t, v = record(0.01, 0.1)
    assert hd3_dbc(t, v, F0, PERIODS) == pytest.approx(20, abs=0.01)


def test_tone_amplitudes():
    t, v = record(0.2, 0.003, a2=0.05, dc=0.9)
    assert tone_amplitude(t, v, F0) == pytest.approx(0.2, rel=1e-9)
    assert tone_amplitude(t, v, 2 * F0) == pytest.approx(0.05, rel=1e-9)
    assert tone_amplitude(t, v, 3 * F0) == pytest.approx(0.003, rel=1e-9)
    assert tone_amplitude(t, v, 5 * F0) < 1e-12


def test_off_bin_frequency_raises():
    t, v = record(0.2, 0.0)
    with pytest.raises(MeasureError, match="not on a bin"):
        tone_amplitude(t, v, 1.05 * F0)


def test_above_nyquist_raises():
    t, v = record(0.2, 0.0, n=50)
    with pytest.raises(MeasureError, match="bin 30"):
        hd3_dbc(t, v, F0, PERIODS)


def test_non_uniform_time_raises():
    t, v = record(0.2, 0.002)
    t[500] += 1e-4 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="uniformly"):
        hd3_dbc(t, v, F0, PERIODS)
    with pytest.raises(MeasureError, match="uniformly"):
        tone_amplitude(t, v, F0)


def test_endpoint_included_raises():
    t = T0 + np.arange(N + 1) * PERIODS / F0 / N
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="spans"):
        hd3_dbc(t, v, F0, PERIODS)


def test_wrong_period_count_raises():
    t, v = record(0.2, 0.002)
    with pytest.raises(MeasureError, match="spans"):
        hd3_dbc(t, v, F0, PERIODS - 1)
    with pytest.raises(MeasureError, match="integer"):
        hd3_dbc(t, v, F0, 9.5)


def test_bad_input_raises():
    t, v = record(0.2, 0.002)
    v[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        hd3_dbc(t, v, F0, PERIODS)
    with pytest.raises(MeasureError, match="equal length"):
        tone_amplitude(t[:-1], v, F0)
    with pytest.raises(MeasureError, match="fundamental"):
        hd3_dbc(*record(0.0, 0.0, dc=1.0), F0, PERIODS)
