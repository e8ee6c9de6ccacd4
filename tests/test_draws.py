from pathlib import Path

import pytest

from sabrel import bench, draws, static
from sabrel.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ["gm.sp", "cmfb.sp", "gm_core.sp", "tune_dac.sp", "bias.sp", "cap_bank.sp", "trim.sp"]

NETLIST = """\
* a comment
.subckt inner a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 a b vss vss
+ sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 $ continued
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
r1 a b 1k
.ends
.subckt outer a b vss
xi1 a b vss inner
xm3 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xi2 b a vss inner
.ends
"""


def test_devices_in_netlist_order_with_their_paths():
    table = draws.subcircuits(NETLIST)
    assert draws.devices(table, "outer") == [
        ("xi1.xm1", "sky130_fd_pr__nfet_01v8"), ("xi1.xm2", "sky130_fd_pr__pfet_01v8_lvt"),
        ("xm3", "sky130_fd_pr__nfet_01v8_lvt"),
        ("xi2.xm1", "sky130_fd_pr__nfet_01v8"), ("xi2.xm2", "sky130_fd_pr__pfet_01v8_lvt")]
    assert draws.vector("xdut.x1", "xi1.xm1", "sky130_fd_pr__nfet_01v8") == \
        "@m.xdut.x1.xi1.xm1.msky130_fd_pr__nfet_01v8[delvto]"


def test_an_undefined_subcircuit_fails():
    table = draws.subcircuits(NETLIST.replace("xi2 b a vss inner", "xi2 b a vss elsewhere"))
    with pytest.raises(MeasureError):
        draws.devices(table, "outer")
    with pytest.raises(MeasureError):
        draws.devices(table, "missing")
    with pytest.raises(MeasureError):
        draws.subcircuits(".subckt a x\n.subckt b y\n.ends\n")


def printed(prefix, values):
    return "\n".join(f"{draws.vector(prefix, path, device)} = {value:.9e}" for (path, device), value in values)


def test_read_and_compare_draws():
    table = draws.subcircuits(NETLIST)
    parts = draws.devices(table, "outer")
    values = [(part, 1e-3 * (k + 1)) for k, part in enumerate(parts)]
    first = draws.read("noise line\n" + printed("xtune", values), "xtune", parts)
    assert first["xi2.xm2"] == pytest.approx(5e-3)
    second = draws.read(printed("xdut.x1.xtune", values), "xdut.x1.xtune", parts)
    assert draws.same(first, second, "test") == len(parts)
    moved = dict(second, **{"xm3": second["xm3"] + 1e-6})
    with pytest.raises(MeasureError):
        draws.same(first, moved, "test")
    # a device not printed, or printed twice, is a failure
    with pytest.raises(MeasureError):
        draws.read(printed("xtune", values[:-1]), "xtune", parts)
    with pytest.raises(MeasureError):
        draws.read(printed("xtune", values + values[:1]), "xtune", parts)
    assert draws.spread_mv({"a": 1e-3, "b": 0.0}, {"a": 0.0, "b": 1e-3}) == pytest.approx(1.0)


def test_the_tune_part_holds_the_masters_own_core(tmp_path):
    # the schematic library as the netlist: the tune part's devices hold the master's core as gm_core's
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / name).read_text() for name in LIBRARY))

    class Setting:
        pass

    setting = Setting()
    setting.netlist = netlist
    tune, core = static.parts(setting)
    inside = [(path[len(static.MASTER_CORE):], device) for path, device in tune if path.startswith(static.MASTER_CORE)]
    assert inside == core
    # bias and DAC come first, as the filter's deck holds them before its own cores
    assert tune[0][0].startswith("xbias.") and any(path.startswith("xdac.") for path, _ in tune)
    assert len(tune) > len(core) > 10
    assert static.core_difference_mv({f"{static.MASTER_CORE}{path}": 0.0 for path, _ in core},
                                     {path: 0.0 for path, _ in core}) == 0
    text = bench.top_text()
    assert "xtune iref" in text


def test_at_temperature_keeps_the_rest_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param mc_mm_switch=1\n.option seed=3 reltol=1e-4\n.temp 27\n.param vdd=1.8\n")

    class Setting:
        pass

    setting = Setting()
    setting.header, setting.folder, setting.temp = header, tmp_path, 27.0
    cold = static.at_temperature(setting, -40, "cold")
    assert cold.temp == -40 and cold.label == "cold" and setting.temp == 27.0
    assert cold.header.read_text() == header.read_text().replace(".temp 27", ".temp -40")
    header.write_text(header.read_text() + ".temp 30\n")
    with pytest.raises(MeasureError):
        static.at_temperature(setting, -40, "cold")
