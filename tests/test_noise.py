import math

import numpy as np
import pytest

from sabrel.errors import MeasureError
from sabrel.noise import (cell_map, device_group, group_by_device, integrate_vrms, read_parts,
                          split_noise, split_table, thermal_check, top_contributions)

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


# split into flicker and white: two cores of one cell, a resistor and a plain bench resistor
NETLIST = """\
.subckt core inp inn out vdd vss
xmm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmm2 out inn vss vss sky130_fd_pr__nfet_01v8 w=4
+ l=0.5 $ second half
xrt1 out vdd vss sky130_fd_pr__res_high_po_0p69 l=20.3
.ends
.subckt top a b out vdd vss
xg1 a b out vdd vss core
xg2 b a out vdd vss core
.ends
xdut a b out vdd 0 top
rl out 0 1k
"""
CELLS = cell_map([NETLIST])
FS = np.logspace(2, 7, 251)
FLICKER_A = 4e-12
WHITE_M = 1e-17
WHITE_R = 3e-18


def synthetic(flicker_a=FLICKER_A):
    parts = {}
    total = np.zeros_like(FS)

    def add(device, sep, generators):
        nonlocal total
        whole = sum(generators.values())
        parts["onoise" + sep + device] = whole
        for name, s in generators.items():
            parts["onoise" + sep + device + sep + name] = s
        total = total + whole

    for core in ("xg1", "xg2"):
        for half in ("xmm1", "xmm2"):
            mos = f"m.xdut.{core}.{half}.msky130_fd_pr__nfet_01v8"
            add(mos, ".", {"1overf": flicker_a / 4 / FS, "id": np.full_like(FS, WHITE_M / 4),
                           "rs": np.zeros_like(FS)})
        add(f"r.xdut.{core}.xrt1.x0.rbody", "_", {"thermal": np.full_like(FS, WHITE_R / 2),
                                                 "1overf": np.zeros_like(FS)})
    add("rl", "_", {"thermal": np.full_like(FS, 1e-19), "1overf": np.zeros_like(FS)})
    parts["onoise_spectrum"] = total
    parts["inoise_spectrum"] = total * 7
    return parts


def group(device):
    return device_group(device, CELLS)


def test_split_known_answer():
    got = split_noise(FS, synthetic(), 1e3, 2e6, group)
    flicker = math.sqrt(FLICKER_A * math.log(2e6 / 1e3))
    white = math.sqrt((WHITE_M + WHITE_R + 1e-19) * (2e6 - 1e3))
    assert got["flicker"] == pytest.approx(flicker, rel=1e-9)
    assert got["white"] == pytest.approx(white, rel=1e-9)
    # the total's sum of 1/f and flat is not one power law between points
    assert got["total"] == pytest.approx(math.hypot(flicker, white), rel=1e-4)
    names = [g["group"] for g in got["groups"]]
    assert names == ["core.xmm", "core.xrt", "top.rl"]
    mm = got["groups"][0]
    assert mm["devices"] == 4
    assert mm["flicker"] == pytest.approx(flicker, rel=1e-9)
    assert mm["white"] == pytest.approx(math.sqrt(WHITE_M * (2e6 - 1e3)), rel=1e-9)
    assert got["groups"][1]["flicker"] == 0
    assert got["groups"][1]["white"] == pytest.approx(math.sqrt(WHITE_R * (2e6 - 1e3)), rel=1e-9)
    assert "core.xmm" in split_table(got)


def test_split_order_both_ways():
    # resistors louder than the transistors
    loud = synthetic(flicker_a=1e-16)
    for name in ("onoise_r.xdut.xg1.xrt1.x0.rbody", "onoise_r.xdut.xg2.xrt1.x0.rbody"):
        extra = loud[name + "_thermal"] * 1e4
        loud[name + "_thermal"] = loud[name + "_thermal"] + extra
        loud[name] = loud[name] + extra
        loud["onoise_spectrum"] = loud["onoise_spectrum"] + extra
    names = [g["group"] for g in split_noise(FS, loud, 1e3, 2e6, group)["groups"]]
    assert names[:2] == ["core.xrt", "core.xmm"]


def test_split_fails_on_missing_generator():
    parts = synthetic()
    del parts["onoise.m.xdut.xg1.xmm1.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(MeasureError, match="add up"):
        split_noise(FS, parts, 1e3, 2e6, group)
    # generators dropped with their device sum: the total no longer adds up
    parts = synthetic()
    for name in [k for k in parts if ".xg1.xmm1." in k]:
        del parts[name]
    with pytest.raises(MeasureError, match="apart"):
        split_noise(FS, parts, 1e3, 2e6, group)


def test_split_fails_on_garbled_input():
    parts = synthetic()
    parts["onoise.m.xdut.xg1.xmm1.msky130_fd_pr__nfet_01v8.newgen"] = np.full_like(FS, 1e-18)
    with pytest.raises(MeasureError, match="no generators"):
        split_noise(FS, parts, 1e3, 2e6, group)
    parts = synthetic()
    del parts["onoise_spectrum"]
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        split_noise(FS, parts, 1e3, 2e6, group)
    parts = synthetic()
    parts["onoise_rl_thermal"] = parts["onoise_rl_thermal"][:-1]
    with pytest.raises(MeasureError, match="points"):
        split_noise(FS, parts, 1e3, 2e6, group)
    parts = synthetic()
    parts["onoise_rl_thermal"] = -parts["onoise_rl_thermal"]
    parts["onoise_rl"] = -parts["onoise_rl"]
    with pytest.raises(MeasureError, match="negative"):
        split_noise(FS, parts, 1e3, 2e6, group)
    with pytest.raises(MeasureError, match="no noise generators"):
        split_noise(FS, {"onoise_spectrum": np.ones_like(FS)}, 1e3, 2e6, group)
    with pytest.raises(MeasureError, match="does not cover"):
        split_noise(FS, synthetic(), 1e3, 2e8, group)


def test_device_group():
    assert group("m.xdut.xg2.xmm2.msky130_fd_pr__nfet_01v8") == "core.xmm"
    assert group("r.xdut.xg1.xrt1.x0.rbody") == "core.xrt"
    assert group("rl") == "top.rl"
    with pytest.raises(MeasureError, match="xg9"):
        group("m.xdut.xg9.xmm1.msky130_fd_pr__nfet_01v8")
    with pytest.raises(MeasureError, match="inside"):
        group("m.xdut.xg1")


def write_parts(path, names, rows):
    text = " " + " ".join(f"{n:<15}" for n in names) + " \n"
    text += "".join(" " + " ".join(f"{x:.8e}" for x in row) + " \n" for row in rows)
    path.write_text(text)
    return path


def test_read_parts(tmp_path):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rl_thermal"]
    rows = [[1e3, 1e3, 1.0, 2.0, 2.0], [2e3, 2e3, 1.5, 2.5, 2.5]]
    f, parts = read_parts(write_parts(tmp_path / "a.txt", names, rows))
    assert list(f) == [1e3, 2e3]
    assert set(parts) == {"inoise_spectrum", "onoise_spectrum", "onoise_rl_thermal"}
    assert list(parts["onoise_spectrum"]) == [2.0, 2.5]
    f, parts = read_parts(write_parts(tmp_path / "b.txt", names[1:], [r[1:] for r in rows]))
    assert list(parts["inoise_spectrum"]) == [1.0, 1.5]


def test_read_parts_raises(tmp_path):
    names = ["frequency", "frequency", "onoise_spectrum"]
    good = write_parts(tmp_path / "good.txt", names, [[1e3, 1e3, 1.0], [2e3, 2e3, 2.0]])
    text = good.read_text()
    with pytest.raises(MeasureError, match="no such file"):
        read_parts(tmp_path / "missing.txt")
    cases = {
        "empty": ("", "empty"),
        "truncated": (text[:-3], "newline"),
        "garbled": (text.replace("2.00000000e+00", "2.0000O000e+00"), "non-numeric"),
        "short": (text.replace(" 2.00000000e+00 \n", " \n"), "fields"),
        "header": (text.split("\n")[0] + "\n", "data rows"),
        "noheader": (text.split("\n", 1)[1], "not frequency"),
        "scales": (text.replace(" 2.00000000e+03  2.00000000e+03", " 2.00000000e+03 3.00000000e+03")
                   .replace("2.00000000e+03 2.00000000e+03", "2.00000000e+03 3.00000000e+03"), "differ"),
        "twice": (text.replace("onoise_spectrum", "frequency      "), "twice"),
    }
    for name, (body, match) in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(MeasureError, match=match):
            read_parts(path)
