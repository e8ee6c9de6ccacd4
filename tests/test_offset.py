import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.offset import differential_mv, summary


def test_differential_mv():
    assert differential_mv(0.9012, 0.9) == pytest.approx(1.2, abs=1e-9)
    assert differential_mv(0.9, 0.9012) == pytest.approx(-1.2, abs=1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        differential_mv(float("nan"), 0.9)
    with pytest.raises(MeasureError, match="non-finite"):
        differential_mv(0.9, float("inf"))


def test_summary_positive_mean():
    s = summary([1.0, 2.0, 3.0, 4.0, 5.0])
    sigma = np.sqrt(2.5)
    assert s["mean"] == pytest.approx(3.0)
    assert s["sigma"] == pytest.approx(sigma)
    assert s["lo"] == pytest.approx(3 - 3 * sigma)
    assert s["hi"] == pytest.approx(3 + 3 * sigma)
    assert s["worst"] == pytest.approx(3 + 3 * sigma)
    assert s["n"] == 5


def test_summary_negative_mean():
    s = summary([-1.0, -2.0, -3.0, -4.0, -5.0])
    sigma = np.sqrt(2.5)
    assert s["mean"] == pytest.approx(-3.0)
    assert s["lo"] == pytest.approx(-3 - 3 * sigma)
    assert s["worst"] == pytest.approx(3 + 3 * sigma)


def test_summary_raises():
    with pytest.raises(MeasureError, match="1 samples"):
        summary([0.5])
    with pytest.raises(MeasureError, match="0 samples"):
        summary([])
    with pytest.raises(MeasureError, match="index 1"):
        summary([0.5, float("nan"), 0.2])
