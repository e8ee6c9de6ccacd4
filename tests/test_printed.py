import math

import pytest

from sabrel.errors import MeasureError
from sabrel.printed import pairs, values

# lines as ngspice 45 prints them, among others of a batch log
LOG = """Note: Starting dynamic gmin stepping
No. of Data Rows : 1
v(voutp) = 9.0010000000e-01
v(voutn) = 8.9990000000e-01
onoise_total = 8.0222686302e-07
onoise_total.m.xdut.x1.xg4.x1.xmm1.msky130_fd_pr__nfet_01v8.1overf = 5.3209381511e-08
onoise_total_r.xdut.x1.xg1.x1.xrs1.x0.rbody_thermal = 4.2540627878e-10
inoise_total = 0.0000000000e+00
option SCALE: Scale is set to 1e-06 for instance and model parameters
a = 1 text
v(ap) = 1.0e+00,2.0e+00
"""


def test_pairs_in_order():
    got = pairs(LOG)
    assert [name for name, _ in got] == [
        "v(voutp)", "v(voutn)", "onoise_total",
        "onoise_total.m.xdut.x1.xg4.x1.xmm1.msky130_fd_pr__nfet_01v8.1overf",
        "onoise_total_r.xdut.x1.xg1.x1.xrs1.x0.rbody_thermal", "inoise_total"]
    assert got[0][1] == pytest.approx(0.9001, rel=1e-12)
    assert got[5][1] == 0.0


def test_pairs_keeps_repeats_and_non_finite():
    got = pairs("v(voutp) = 1.0e+00\nv(voutp) = 2.0e+00\nonoise_total = -nan\n")
    assert [value for _, value in got[:2]] == [1.0, 2.0]
    assert math.isnan(got[2][1])


def test_values_by_prefix():
    got = values(LOG, names=["onoise_total"], prefix="onoise")
    assert set(got) == {"onoise_total",
                        "onoise_total.m.xdut.x1.xg4.x1.xmm1.msky130_fd_pr__nfet_01v8.1overf",
                        "onoise_total_r.xdut.x1.xg1.x1.xrs1.x0.rbody_thermal"}
    assert got["onoise_total"] == pytest.approx(8.0222686302e-07, rel=1e-12)


def test_values_raises():
    with pytest.raises(MeasureError, match="twice"):
        values("x = 1\nx = 1\n")
    with pytest.raises(MeasureError, match="nan"):
        values("onoise_total = -nan\n")
    with pytest.raises(MeasureError, match="missing: v\\(vcm\\)"):
        values(LOG, names=["v(vcm)"])
    with pytest.raises(MeasureError, match="no printed values starting 'onoise'"):
        values("v(a) = 1\n", prefix="onoise")
