import pytest

from sabrel import devices
from sabrel.errors import MeasureError

# lines of ngspice 45 "listing e", shortened
LISTING = """\t* devices
  7542 : vdd vdd 0 1.8
  2395 : m.xdut.x1.xg1.x1.xmm1.msky130_fd_pr__nfet_01v8 m1 a1 0 0 xmm1:nshort_model l=    5.000000000000000e-01     w=    4.000000000000000e+00     ad=    1.160000000000000e+00     nrd=    3.500000000000000e-02     delvto=    0.000000000000000e+00   
  2481 : .model xmm1:nshort_model.21 nmos level=54 lmin=5e-7 lmax=1e-6 wmin=3e-6
  2920 : m.xdut.x1.xg1.x2.xms.msky130_fd_pr__pfet_01v8_lvt ds sc t t xms:plowvt_model l=    1.000000000000000e+00     w=    2.000000000000000e+01     delvto=   -1.200000000000000e-03   
  3006 : .model xms:plowvt_model.3 pmos level=54
"""


def test_read_listing():
    first, second = devices.read_listing(LISTING.splitlines())
    assert first.name == "m.xdut.x1.xg1.x1.xmm1.msky130_fd_pr__nfet_01v8"
    assert first.instance == "xdut.x1.xg1.x1.xmm1"
    assert first.model == "nfet_01v8" and first.polarity == "nmos"
    assert (first.w, first.l, first.delvto) == (4.0, 0.5, 0.0)
    assert first.gate == "a1" and first.ends == {"m1", "0"}
    assert second.model == "pfet_01v8_lvt" and second.polarity == "pmos"
    assert (second.w, second.l, second.delvto) == (20.0, 1.0, -1.2e-3)


def test_read_listing_fails():
    with pytest.raises(MeasureError, match="no nmos or pmos model xms:plowvt_model"):
        devices.read_listing(LISTING.splitlines()[:-1])
    with pytest.raises(MeasureError, match="no MOSFETs"):
        devices.read_listing(["  7542 : vdd vdd 0 1.8"])
    garbled = [line.replace("w=    2.000", "w=    x.000") for line in LISTING.splitlines()]
    assert devices.read_listing(garbled)[1].w is None


NETLIST = """* cells
.subckt core inp inn outp outn vdd vss
x1 inp inn outp outn vdd vss gm $ the transconductor
x2 outp outn
+ vdd vss cmfb
.ends core
.subckt gm inp inn outp outn vdd vss
xmm1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
.subckt top a b
xg1 a b c d vdd 0 core
.ends
"""


def test_subcircuits_and_kinds():
    cells = devices.subcircuits(NETLIST)
    assert cells["core"] == {"x1": "gm", "x2": "cmfb"}
    assert cells["gm"] == {"xmm1": "sky130_fd_pr__nfet_01v8"}
    assert devices.kinds("xg1.x1.xmm1", "top", cells) == ["core", "gm", "sky130_fd_pr__nfet_01v8"]
    assert devices.kinds("xg1.x2", "top", cells) == ["core", "cmfb"]
    with pytest.raises(MeasureError, match="no instance xmm2 in subcircuit gm"):
        devices.kinds("xg1.x1.xmm2", "top", cells)
    with pytest.raises(MeasureError, match="opens inside core"):
        devices.subcircuits(".subckt core a\n.subckt gm b\n.ends\n")
