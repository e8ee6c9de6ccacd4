import math

import pytest

from sabrel import offset
from sabrel.errors import MeasureError
from sabrel.offset import differential_mv

def test_differential_mv():
    assert differential_mv(0.9012, 0.9) == pytest.approx(1.2, abs=1e-9)
    assert differential_mv(0.9, 0.9012) == pytest.approx(-1.2, abs=1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        differential_mv(float("nan"), 0.9)
    with pytest.raises(MeasureError, match="non-finite"):
        differential_mv(0.9, float("inf"))


def test_rising_fails_on_a_fall():
    codes = [0, 32, 48, 63]
    with pytest.raises(MeasureError, match="code 32 -> .* at code 48"):
        offset.rising(codes, [1.0, 2.0, 1.5, 3.0])
    with pytest.raises(MeasureError, match="equal"):
        offset.rising(codes, [1.0, 2.0])
    offset.rising(codes, [1.0, 2.0, 2.5, 3.0])


def test_converged():
    offset.converged("Note: Starting dynamic gmin stepping\n", "x")
    with pytest.raises(MeasureError, match="2 operating points"):
        offset.converged("Transient op started\nTransient op started\n", "x")


HEADER = """* tt sample 2
.param MC_MM_SWITCH=1
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/models_global.spice
.include /kit/continuous/models_fet.spice
.option seed=2
"""


def test_header():
    assert offset.model_files(HEADER) == ("/kit/continuous/models_global.spice", "/kit/continuous/models_fet.spice")
    assert offset.mismatch_on(HEADER)
    assert not offset.mismatch_on(HEADER.replace("SWITCH=1", "SWITCH=0"))
    with pytest.raises(MeasureError, match="models_fet"):
        offset.model_files(HEADER.replace("models_fet", "models_bjt"))
    with pytest.raises(MeasureError, match="0 times"):
        offset.mismatch_on("* nothing\n")


GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
"""

# the two forms the kit uses: the draw inside a shift scaled by size, and the draw added alone
FETS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)}
.model nshort_model.1 nmos
+ level = 54
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt)*(0.005*8/l+0.995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model plowvt_model.1 pmos
"""


def test_coefficients():
    found = offset.coefficients(GLOBAL)
    assert found == {"nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 1.089e-2}
    with pytest.raises(MeasureError, match="kit notes give 3.4"):
        offset.coefficients(GLOBAL.replace("3.356e-03", "6.712e-03"))
    with pytest.raises(MeasureError, match="no sw_mm_vth0"):
        offset.coefficients("* empty\n")


def test_vth_sigma():
    avt = offset.coefficients(GLOBAL)
    # 3.356 mV / sqrt(2) times (0.128 + 0.992) (0.06125 + 0.965)
    nfet = offset.vth_sigma(FETS, "nfet_01v8", 4, 0.5, avt)
    assert nfet == pytest.approx(3.356e-3 / math.sqrt(2) * 1.12 * 1.02625, rel=1e-9)
    pfet = offset.vth_sigma(FETS, "pfet_01v8_lvt", 20, 1, avt)
    assert pfet == pytest.approx(10.89e-3 / math.sqrt(20), rel=1e-9)
    # a corner's shift adds, and leaves the draw alone
    assert offset.vth_sigma(FETS.replace("{(sw_vth0_sky130_fd_pr__pfet_01v8_lvt)", "{(0.05)"),
                            "pfet_01v8_lvt", 20, 1, avt) == pytest.approx(pfet, rel=1e-9)


def test_vth_sigma_fails():
    avt = offset.coefficients(GLOBAL)
    with pytest.raises(MeasureError, match="no subcircuit"):
        offset.vth_sigma(FETS, "pfet_01v8", 4, 1, avt)
    with pytest.raises(MeasureError, match="unknown name"):
        offset.vth_sigma(FETS.replace("mismatch_factor", "unheard_of"), "nfet_01v8", 4, 0.5, avt)
    with pytest.raises(MeasureError, match="does not act"):
        offset.vth_sigma(FETS.replace("AGAUSS(0,1.0,1)", "0"), "nfet_01v8", 4, 0.5, avt)
    with pytest.raises(MeasureError, match="no A_vt"):
        offset.vth_sigma(FETS, "nfet_01v8", 4, 0.5, {"pfet_01v8_lvt": 1.089e-2})
    with pytest.raises(MeasureError, match="not read"):
        offset.vth_sigma(FETS.replace("0.992)", "0.992))"), "nfet_01v8", 4, 0.5, avt)
    with pytest.raises(MeasureError, match="not read"):
        offset.vth_sigma(FETS.replace("(0.008", "(w.real*0.008"), "nfet_01v8", 4, 0.5, avt)


def test_group_name():
    assert offset.group_name("gm", "xmm1") == "gm.xmm"
    assert offset.group_name("gm", "xms1a") == "gm.xms"
    assert offset.group_name("gm", "xmu1_3") == "gm.xmu"
    assert offset.group_name("cmfb", "xms") == "cmfb.xms"
    with pytest.raises(MeasureError, match="starts with a digit"):
        offset.group_name("gm", "1xm")


def test_shares():
    found = offset.shares(["a", "b", "a", "b"], [3.0, -1.0, -4.0, 0.0])
    assert found == {"a": pytest.approx(5.0), "b": pytest.approx(1.0)}
    assert list(found) == ["a", "b"]
    assert list(offset.shares(["b", "a"], [5.0, -1.0])) == ["b", "a"]
    assert list(offset.shares(["b", "a"], [1.0, -5.0])) == ["a", "b"]
    assert offset.root_sum_square([3.0, -4.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError, match="2 groups for 1"):
        offset.shares(["a", "b"], [1.0])
    with pytest.raises(MeasureError, match="not finite"):
        offset.root_sum_square([1.0, float("nan")])
    with pytest.raises(MeasureError, match="none"):
        offset.root_sum_square([])
