from pathlib import Path

import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.wrdata import read, read_many

CASES = Path(__file__).parent / "cases"
FC = 1 / (2 * np.pi * 1e3 * 159.1549431e-9)


def test_ac_complex_and_real_columns():
    d = read(CASES / "rc_ac.txt")
    assert list(d) == ["frequency", "v(out)", "vdb(out)", "v(in)"]
    f = d["frequency"]
    assert f.dtype == float and len(f) == 81
    assert f[0] == pytest.approx(10) and f[-1] == pytest.approx(1e5)
    assert np.iscomplexobj(d["v(out)"]) and np.iscomplexobj(d["v(in)"])
    assert d["vdb(out)"].dtype == float
    assert np.max(np.abs(d["v(out)"] - 1 / (1 + 1j * f / FC))) < 1e-8
    assert np.max(np.abs(d["v(in)"] - 1)) == 0
    assert np.max(np.abs(d["vdb(out)"] - 20 * np.log10(np.abs(d["v(out)"])))) < 1e-6


def test_tran_real_columns():
    d = read(CASES / "rc_tran.txt", names=["v(out)", "v(in)"])
    assert list(d) == ["time", "v(out)", "v(in)"]
    t = d["time"]
    assert all(v.dtype == float for v in d.values())
    assert t[0] == 0 and np.all(np.diff(t) > 0) and t[-1] == pytest.approx(1e-3)
    assert np.max(np.abs(d["v(in)"] - 0.1 * np.sin(2 * np.pi * 1e3 * t))) < 1e-8


def test_names_as_string():
    assert "v(out)" in read(CASES / "rc_tran.txt", names="v(out)")


def test_missing_requested_column():
    with pytest.raises(MeasureError, match=r"v\(nope\).*rc_tran|rc_tran.*v\(nope\)"):
        read(CASES / "rc_tran.txt", names=["v(out)", "v(nope)"])


def test_read_many_blocks():
    blocks = read_many(CASES / "rc_ac_append.txt")
    assert len(blocks) == 2
    first, second = blocks
    assert list(first) == ["frequency", "v(out)"] and len(first["frequency"]) == 5
    assert list(second) == ["frequency", "v(out)", "vdb(out)"] and len(second["frequency"]) == 7
    for d in blocks:
        assert np.max(np.abs(d["v(out)"] - 1 / (1 + 1j * d["frequency"] / FC))) < 1e-8


def test_read_many_single_block():
    blocks = read_many(CASES / "rc_tran.txt")
    assert len(blocks) == 1 and len(blocks[0]["time"]) == 63


def test_read_refuses_appended_file():
    with pytest.raises(MeasureError, match="second header"):
        read(CASES / "rc_ac_append.txt")


@pytest.mark.parametrize("name, message", [
    ("not_there.txt", "no such file"),
    ("empty.txt", "empty"),
    ("garbled.txt", "5.0793O942e-08"),
    ("truncated.txt", "truncated"),
    ("truncated_mid.txt", "truncated"),
    ("short_row.txt", "line 9: 2 fields"),
    ("header_only.txt", "0 data rows"),
    ("no_header.txt", "no header"),
    ("one_row.txt", "1 data rows"),
    ("dup_name.txt", "twice"),
])
def test_bad_files(name, message):
    for reader in (read, read_many):
        with pytest.raises(MeasureError, match=message) as err:
            reader(CASES / name)
        assert name in str(err.value)


def test_read_many_checks_each_block(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" time v(out) \n 0 1 \n 1 2 \n time v(out) \n 0 1 \n")
    with pytest.raises(MeasureError, match="block 2"):
        read_many(path)
    path.write_text(" time v(out) \n 0 1 \n 1 2 \n time v(out) \n 0 1 \n 1 \n")
    with pytest.raises(MeasureError, match="1 fields"):
        read_many(path)


def test_non_finite_field(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(out) \n 0 1 \n 1 nan \n")
    with pytest.raises(MeasureError, match="nan"):
        read(path)
