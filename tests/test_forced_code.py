import pytest

from sabrel import bench
from sabrel.errors import MeasureError


def test_no_code_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bench.forced_code() is None
    monkeypatch.setenv("SIGNOFF_CODE", "")
    assert bench.forced_code() is None


def test_code_as_signoff_writes_it(monkeypatch):
    # signoff sim --at code=6 hands the value over as 6.0
    monkeypatch.setenv("SIGNOFF_CODE", "6.0")
    assert bench.forced_code() == 6
    monkeypatch.setenv("SIGNOFF_CODE", "63")
    assert bench.forced_code() == 63


@pytest.mark.parametrize("text, message", [("6.5", "not a whole code"), ("six", "not a number"),
                                           ("64", "outside 0 to 63"), ("-1", "outside 0 to 63")])
def test_bad_codes_fail(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(MeasureError, match=message):
        bench.forced_code()
