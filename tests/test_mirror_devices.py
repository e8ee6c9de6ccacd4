import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import mirror_devices as sweep  # noqa: E402
from sabrel.errors import MeasureError  # noqa: E402

F = np.logspace(2, 8, 121)
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"

GLOBALS = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
"""
INVARIANT = """.param
+ sky130_fd_pr__nfet_01v8_lvt__vth0_slope = 0.005456
+ sky130_fd_pr__nfet_01v8_lvt__vth0_slope1 = 0.005456
+ sky130_fd_pr__nfet_01v8__vth0_slope = 0.003356
"""
MODELS = """.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}

Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {swx_vth*(0.020*8/l+0.980)*(0.017*7/w+0.983)*(0.0007*56/(w*l)+0.9993)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model nlowvt_model.1 nmos
.ends
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

.model nshort_model.1 nmos
.ends
"""


def test_density_at_power_law():
    y = 3e-9 / np.sqrt(F)
    assert sweep.density_at(F, y, 3e3) == pytest.approx(3e-9 / math.sqrt(3e3), rel=1e-9)


def test_density_at_outside_or_negative_fails():
    with pytest.raises(MeasureError):
        sweep.density_at(F, np.ones_like(F), 2e8)
    y = np.ones_like(F)
    y[5] = -1
    with pytest.raises(MeasureError):
        sweep.density_at(F, y, 1e3)


def test_corner_frequency_known():
    white = np.full_like(F, 2e-12)
    flicker = np.sqrt(4e-24 * 1e5 / F**0.84)
    # flicker^2 = white^2 at f^0.84 = 1e5
    assert sweep.corner_frequency(F, flicker, white) == pytest.approx(1e5 ** (1 / 0.84), rel=1e-9)


def test_corner_frequency_swapped_or_never_crossing_fails():
    white = np.full_like(F, 2e-12)
    flicker = np.sqrt(4e-24 * 1e5 / F)
    with pytest.raises(MeasureError):
        sweep.corner_frequency(F, white, flicker)
    with pytest.raises(MeasureError):
        sweep.corner_frequency(F, flicker * 1e6, white)


def test_white_part():
    white, flicker = np.full(3, 3.0), np.array([4.0, 1.0, 0.0])
    total = np.sqrt(white**2 + flicker**2)
    assert sweep.white_part(total, flicker) == pytest.approx(white, rel=1e-12)
    with pytest.raises(MeasureError):
        sweep.white_part(flicker, total)


def test_bracket():
    widths, gm_ids = [1, 2, 4, 8], [5.0, 9.0, 14.0, 18.0]
    assert sweep.bracket(widths, gm_ids, 15) == (4, 8)
    assert sweep.bracket(widths, gm_ids, 12) == (2, 4)
    with pytest.raises(MeasureError):
        sweep.bracket(widths, gm_ids, 20)
    with pytest.raises(MeasureError):
        sweep.bracket(widths[::-1], gm_ids[::-1], 12)
    with pytest.raises(MeasureError):
        sweep.bracket(widths, gm_ids[:3], 12)


def test_mismatch_from_kit_text():
    lvt = sweep.Matching(LVT, MODELS, GLOBALS, INVARIANT)
    assert lvt.sigma(4.0, 1.0) == pytest.approx(5.456e-3 / 2, rel=1e-12)
    nfet = sweep.Matching(NFET, MODELS, GLOBALS, INVARIANT)
    w, l = 10.0, 2.0
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert nfet.sigma(w, l) == pytest.approx(3.356e-3 / math.sqrt(w * l) * factor, rel=1e-12)


def test_mismatch_missing_or_disagreeing_fails():
    with pytest.raises(MeasureError):
        sweep.Matching(NFET, MODELS, GLOBALS.replace("nfet_01v8 =", "nfet_01v8x ="), INVARIANT)
    with pytest.raises(MeasureError):
        sweep.Matching(NFET, MODELS, GLOBALS, INVARIANT.replace("0.003356", "0.004"))
    with pytest.raises(MeasureError):
        sweep.Matching(NFET, MODELS, GLOBALS + GLOBALS, INVARIANT)
    with pytest.raises(MeasureError):
        sweep.Matching(NFET, MODELS.replace("+ delvto = {swx_vth*(0.008", "+ dvt = {swx_vth*(0.008"),
                       GLOBALS, INVARIANT)


def test_mismatch_from_the_kit():
    models = sweep.matchings()
    assert models[NFET].coefficient == pytest.approx(3.356e-3)
    assert models[LVT].coefficient == pytest.approx(5.456e-3)
    assert models[LVT].sigma(25.0, 1.0) == pytest.approx(5.456e-3 / 5, rel=1e-9)


def operating(**change):
    values = dict(id=1e-5, gm=1.5e-4, gds=1.5e-6, cgg=140e-15, cgso=4e-15, cgdo=4e-15, cgbo=2e-15,
                  vth=0.55, vdsat=0.12, vgs=0.66, vds=0.3, cin=150e-15)
    values.update(change)
    return values


def spectrum(gm=1.5e-4, temperature=27, gamma=2.0, corner=1e5, gain=None):
    white = math.sqrt(gamma * 4 * sweep.BOLTZMANN * (temperature + 273.15) * gm)
    flicker = np.sqrt(white**2 * corner / F)
    total = np.sqrt(white**2 + flicker**2)
    return {"frequency": F, "total": total, "flicker": flicker, "input": total / (gain or gm)}, white


def test_copy_figures_known():
    data, white = spectrum()
    got = sweep.copy_figures("case", operating(), data, 27, 10.0, 2.0, 1e-5)
    gm = 1.5e-4
    assert got["gm_id"] == pytest.approx(15)
    assert got["cgg"] == pytest.approx(150e-15)
    assert got["pole"] == pytest.approx(gm / (2 * math.pi * 3 * 150e-15))
    assert got["gamma"] == pytest.approx(2.0, rel=1e-6)
    assert got["white_1m"] == pytest.approx(white, rel=1e-6)
    assert got["corner_hz"] == pytest.approx(1e5, rel=1e-6)
    assert got["drain_1k"] == pytest.approx(white * math.sqrt(1 + 100), rel=1e-6)
    assert got["gate_flicker_1k"] == pytest.approx(white * 10 / gm, rel=1e-6)
    assert got["flicker_rms"] == pytest.approx(white / gm * math.sqrt(1e5 * math.log(2000)), rel=1e-6)
    assert got["white_rms"] == pytest.approx(white / gm * math.sqrt(2e6 - 1e3), rel=1e-6)


def test_copy_figures_temperature():
    data, _ = spectrum(temperature=-40)
    got = sweep.copy_figures("case", operating(), data, -40, 10.0, 2.0, 1e-5)
    assert got["gamma"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("change", [dict(id=1.02e-5), dict(vds=0.35), dict(cin=200e-15),
                                    dict(gm=-1.5e-4)])
def test_copy_figures_bad_operating_point_fails(change):
    data, _ = spectrum()
    with pytest.raises(MeasureError):
        sweep.copy_figures("case", operating(**change), data, 27, 10.0, 2.0, 1e-5)


def test_copy_figures_bad_spectrum_fails():
    data, _ = spectrum(gain=3e-4)
    with pytest.raises(MeasureError):
        sweep.copy_figures("case", operating(), data, 27, 10.0, 2.0, 1e-5)
    data, _ = spectrum()
    data["flicker"], data["total"] = data["total"], data["flicker"]
    with pytest.raises(MeasureError):
        sweep.copy_figures("case", operating(), data, 27, 10.0, 2.0, 1e-5)
    data, _ = spectrum()
    values = operating()
    del values["cin"]
    with pytest.raises(MeasureError):
        sweep.copy_figures("case", values, data, 27, 10.0, 2.0, 1e-5)


def pole_rows(lengths):
    # pole falls as 1/L^2 and width rises as L at fixed g_m/I_D
    return [dict(length=l, pole=50e6 * (2.2 / l) ** 2, width=5.0 * l, area=5.0 * l * l,
                 cgg=1e-13 * l * l, gate_flicker_1k=1e-7 / l, flicker_rms=1e-5 / l,
                 white_rms=2e-5, sigma_vth=1e-3 / l, sigma_current=1.5e-2 / l, gm_id=15.0)
            for l in lengths]


def test_at_pole_known_in_both_orders():
    for lengths in ([0.5, 1, 2, 4], [4, 2, 1, 0.5]):
        got = sweep.at_pole(pole_rows(lengths))
        assert got["length"] == pytest.approx(2.2, rel=1e-9)
        assert got["width"] == pytest.approx(11.0, rel=1e-9)
        assert got["sigma_vth"] == pytest.approx(1e-3 / 2.2, rel=1e-9)


def test_at_pole_outside_lengths():
    assert sweep.at_pole(pole_rows([0.5, 1])) is None
    with pytest.raises(MeasureError):
        sweep.at_pole(pole_rows([1]))


def test_setup_deck_junctions_and_currents():
    text = sweep.setup_deck(NFET, 2, "tt", [(3.5, 1e-5), (7.0, 2e-5)])
    devices = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == 2
    for line in devices:
        assert all(f" {name}=" in line for name in ("ad", "as", "pd", "ps"))
    assert "ad=2.03 " in devices[1]
    assert "let current1 = 1e-05" in text and "let current2 = 2e-05" in text


@pytest.mark.parametrize("log", ["Using SPARSE 1.3\nmeas dc vgs find v(gate) when id1=1e-05 failed!\n",
                                 "Using SPARSE 1.3\nError: no such vector flicker\n",
                                 "Using KLU\n"])
def test_check_log_fails(log):
    with pytest.raises(MeasureError):
        sweep.check_log(log, "case")


def test_ratios_in_both_orders():
    base = [dict(device=NFET, length=1.0, merit=4.0), dict(device=LVT, length=1.0, merit=1.0),
            dict(device=NFET, length=2.0, merit=3.0), dict(device=LVT, length=2.0, merit=1.5)]
    assert sweep.ratios(base, "merit", NFET, LVT) == pytest.approx((2.0, 4.0))
    assert sweep.ratios(base, "merit", LVT, NFET) == pytest.approx((0.25, 0.5))
