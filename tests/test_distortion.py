import numpy as np
import pytest

from sabrel import distortion
from sabrel.errors import MeasureError
from sabrel.spectrum import tone_phasor

V = np.linspace(-0.2, 0.2, 201)
A = 0.15


def test_cubic_gives_its_known_harmonics():
    a3 = -4.0
    found = distortion.harmonics(V, 2e-4 * (V + a3 * V ** 3), A)
    assert found[1] == pytest.approx(2e-4 * (A + 0.75 * a3 * A ** 3), rel=1e-4)
    assert found[3] == pytest.approx(2e-4 * 0.25 * a3 * A ** 3, rel=2e-3)
    h3 = distortion.h3(V, V + a3 * V ** 3, A)
    assert h3 == pytest.approx(0.25 * a3 * A ** 2 / (1 + 0.75 * a3 * A ** 2), rel=2e-3)
    assert h3 < 0


def test_signs_of_stages_add():
    compressive = distortion.h3(V, np.tanh(V / 0.3), A)
    expansive = distortion.h3(V, V + 2 * V ** 3, A)
    assert compressive < 0 < expansive
    both = distortion.h3(V, np.tanh(V / 0.3) / (1 / 0.3) + 2 * (np.tanh(V / 0.3) * 0.3) ** 3, A)
    assert both == pytest.approx(compressive + expansive, abs=2e-3)


def test_linear_curve_has_no_third():
    assert abs(distortion.h3(V, 3 * V + 1.0, A)) < 1e-12
    assert distortion.dbc(-0.01) == pytest.approx(-40)


def test_bad_sweeps_raise():
    with pytest.raises(MeasureError, match="outside the sweep"):
        distortion.h3(V, V, 0.25)
    with pytest.raises(MeasureError, match="does not rise"):
        distortion.h3(V[::-1], V, A)
    with pytest.raises(MeasureError, match="non-finite"):
        distortion.h3(V, np.where(V > 0.1, np.nan, V), A)
    with pytest.raises(MeasureError, match="fundamental is zero"):
        distortion.h3(V, np.zeros_like(V), A)
    with pytest.raises(MeasureError, match="equal length"):
        distortion.h3(V, V[:-1], A)


def biquad(x, q):
    return 1 / complex(1 - x * x, x / q)


def test_biquad_keeps_nothing_at_dc_and_its_share_below_f0():
    keeps, x, q = distortion.biquad_keeps(biquad(0.1, 0.707))
    assert (x, q) == (pytest.approx(0.1), pytest.approx(0.707))
    h1 = biquad(0.1, 0.707)
    assert keeps == pytest.approx(abs(1 - h1 ** 3) / abs(complex(1 - 0.09, 0.3 / 0.707)) / abs(h1))
    assert 0.40 < keeps < 0.44
    # half the tone, about half the share
    assert distortion.biquad_keeps(biquad(0.05, 0.707))[0] == pytest.approx(keeps / 2, rel=0.05)


def test_biquad_keeps_refuses_an_inverted_or_unfitting_gain():
    with pytest.raises(MeasureError, match="not near"):
        distortion.biquad_keeps(-biquad(0.1, 0.707))
    with pytest.raises(MeasureError, match="no tone below"):
        distortion.biquad_keeps(0.9 - 0.01j)


def test_tone_phasor_reads_phase_and_amplitude():
    t = 2e-6 + np.arange(1000) * 1e-8
    v = 0.3 * np.cos(2 * np.pi * 1e6 * (t - t[0]) - 0.5) + 0.1
    assert tone_phasor(t, v, 1e6) == pytest.approx(0.3 * np.exp(-0.5j), rel=1e-9)
    with pytest.raises(MeasureError, match="not on a bin"):
        tone_phasor(t, v, 1.05e6)
