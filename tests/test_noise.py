import math

import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.noise import group_by_device, integrate_vrms, thermal_check, top_contributions

F = np.logspace(1, 8, 71)

# noise2 of one nfet and one res_high_po_0p35 (ngspice 45, set sqrnoise), V^2
MOS = "m.xm1.msky130_fd_pr__nfet_01v8"
NOISE2 = {
    "onoise_total": 1.903642e-08,
    "onoise_total." + MOS: 1.868701e-08,
    "onoise_total." + MOS + ".1overf": 1.754407e-08,
    "onoise_total." + MOS + ".id": 1.142763e-09,
    "onoise_total." + MOS + ".igs": 0.0,
    "onoise_total." + MOS + ".rbpb": 5.885273e-14,
    "onoise_total." + MOS + ".rs": 6.081139e-14,
    "onoise_total_r.xr1.x0.rbody": 3.229112e-10,
    "onoise_total_r.xr1.x0.rbody_1overf": 0.0,
    "onoise_total_r.xr1.x0.rbody_thermal": 3.229112e-10,
    "onoise_total_r.xr1.x0.rhead": 2.272735e-11,
    "onoise_total_r.xr1.x0.rhead_1overf": 0.0,
    "onoise_total_r.xr1.x0.rhead_thermal": 2.272735e-11,
    "onoise_total_rout": 3.771863e-12,
    "onoise_total_rout_1overf": 0.0,
    "onoise_total_rout_thermal": 3.771863e-12,
    "inoise_total": 6.0e-09,
    "inoise_total_rout": 1.0e-12,
}


def test_white_density():
    d = 4e-9
    got = integrate_vrms(F, np.full_like(F, d), 1234.0, 5.5e6)
    assert got == pytest.approx(d * math.sqrt(5.5e6 - 1234.0), rel=1e-12)


def test_flicker_density():
    a = 1e-12
    got = integrate_vrms(F, np.sqrt(a / F), 1234.0, 5.5e6)
    assert got == pytest.approx(math.sqrt(a * math.log(5.5e6 / 1234.0)), rel=1e-12)


def test_pole_rolloff_density():
    a = 1e-3
    got = integrate_vrms(F, np.sqrt(a / F**2), 1234.0, 5.5e6)
    assert got == pytest.approx(math.sqrt(a * (1 / 1234.0 - 1 / 5.5e6)), rel=1e-12)


def test_white_plus_flicker_on_fine_grid():
    f = np.logspace(1, 8, 701)
    s = 1e-16 + 1e-12 / f
    got = integrate_vrms(f, np.sqrt(s), 1e2, 1e7)
    assert got == pytest.approx(math.sqrt(1e-16 * (1e7 - 1e2) + 1e-12 * math.log(1e5)), rel=1e-4)


def test_zero_density_uses_trapezoid():
    got = integrate_vrms([1.0, 2.0, 3.0], [0.0, 1.0, 1.0], 1.0, 3.0)
    assert got == pytest.approx(math.sqrt(1.5))


def test_integrate_raises():
    d = np.full_like(F, 1e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate_vrms(F, d, 5.0, 1e6)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate_vrms(F, d, 1e3, 2e8)
    assert integrate_vrms(F, d, 10 * (1 + 1e-10), 1e8 * (1 + 1e-10)) > 0
    with pytest.raises(MeasureError, match="negative"):
        integrate_vrms(F, np.where(F > 1e5, -1e-9, d), 1e3, 1e6)
    with pytest.raises(MeasureError, match="non-finite"):
        integrate_vrms(F, np.where(F > 1e5, np.inf, d), 1e3, 1e6)
    with pytest.raises(MeasureError, match="increasing"):
        integrate_vrms(F[::-1], d, 1e3, 1e6)
    with pytest.raises(MeasureError, match="f_lo < f_hi"):
        integrate_vrms(F, d, 1e6, 1e3)


def test_group_by_device():
    g = group_by_device(NOISE2)
    assert set(g) == {MOS, "r.xr1.x0.rbody", "r.xr1.x0.rhead", "rout"}
    assert g[MOS] == pytest.approx(1.868701e-08, rel=1e-5)
    assert g["r.xr1.x0.rbody"] == pytest.approx(3.229112e-10)
    assert g["rout"] == pytest.approx(3.771863e-12)


def test_group_only_generators_or_only_sums():
    gens = {k: v for k, v in NOISE2.items() if k.endswith((".1overf", ".id", "_thermal"))}
    g = group_by_device(gens)
    assert g[MOS] == pytest.approx(1.754407e-08 + 1.142763e-09)
    assert g["rout"] == pytest.approx(3.771863e-12)
    sums = {"onoise_total." + MOS: 2e-8, "onoise_total_rout": 1e-12}
    assert group_by_device(sums) == {MOS: 2e-8, "rout": 1e-12}


def test_rms_values_are_refused():
    rms = {k: math.sqrt(v) for k, v in NOISE2.items()}
    with pytest.raises(MeasureError, match="sqrnoise"):
        group_by_device(rms)


def test_top_contributions_order():
    top = top_contributions(NOISE2, n=3)
    assert [name for name, _ in top] == [MOS, "r.xr1.x0.rbody", "r.xr1.x0.rhead"]
    assert top[0][1] == pytest.approx(math.sqrt(1.868701e-08), rel=1e-5)
    flipped = {"onoise_total." + MOS: 1e-12, "onoise_total_rout": 4e-12, "onoise_total": 5e-12}
    assert top_contributions(flipped) == [("rout", pytest.approx(2e-6)), (MOS, pytest.approx(1e-6))]
    assert all("total" not in name for name, _ in top_contributions(NOISE2, n=10))
    assert len(top_contributions(NOISE2, n=10)) == 4


def test_noise1_style_names():
    spectra = {"onoise_spectrum": 9.0, "onoise." + MOS: 4.0, "onoise." + MOS + ".id": 4.0,
               "onoise_rl": 1.0, "onoise_rl_thermal": 1.0, "inoise_spectrum": 3.0}
    assert top_contributions(spectra) == [(MOS, 2.0), ("rl", 1.0)]


def test_contribution_raises():
    with pytest.raises(MeasureError, match="no output noise"):
        top_contributions({"onoise_total": 1e-9, "inoise_total": 1e-9})
    with pytest.raises(MeasureError, match="rout"):
        group_by_device({"onoise_total_rout": float("nan")})
    with pytest.raises(MeasureError, match="rout"):
        group_by_device({"onoise_total_rout": -1e-12})


def test_thermal_check():
    assert thermal_check(NOISE2) == pytest.approx(3.229112e-10 + 2.272735e-11)
    named = {"onoise_total_xdut.xr2.sky130_fd_pr__res_high_po_0p35": 2e-12, "onoise_total_rout": 1e-12}
    assert thermal_check(named) == pytest.approx(2e-12)


def test_thermal_check_raises():
    plain = {k: v for k, v in NOISE2.items() if "xr1" not in k}
    with pytest.raises(MeasureError, match="no poly resistor"):
        thermal_check(plain)
    silent = {k: (0.0 if "xr1" in k else v) for k, v in NOISE2.items()}
    with pytest.raises(MeasureError, match="no noise"):
        thermal_check(silent)
    with pytest.raises(MeasureError, match="kind"):
        thermal_check(NOISE2, kind="mos")
