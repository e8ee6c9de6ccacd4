import importlib.util
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location(
    "crossings", Path(__file__).resolve().parents[1] / "sweeps" / "crossings.py")
crossings = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(crossings)

OUTPUT = """\
tune slow_hot: gm0_us=39.721, gm63_us=123.59, gm_ratio=3.1115
row tune_ratio, met on the schematic: 3.1115 (at least 2.5) at slow_hot
Not a sign-off. Schematic of bias, tune_dac, gm_core, cap_bank; runs in /tmp/x/spec
"""
FAILED = """\
startup slow_hot: ngspice: Error: RHS "(a + b)/2" invalid, Error: x and 3 more; see run.log
row power_up, not measured: 1 of 1 runs gave no value
"""


def test_parse_summary():
    figures, reason = crossings.parse_summary(OUTPUT, "tune", "slow_hot")
    assert figures == {"gm0_us": 39.721, "gm63_us": 123.59, "gm_ratio": 3.1115}
    assert reason == ""


def test_parse_summary_fails():
    figures, reason = crossings.parse_summary(FAILED, "startup", "slow_hot")
    assert figures is None and "ngspice: Error" in reason
    figures, reason = crossings.parse_summary(OUTPUT, "tune", "fast_cold")
    assert figures is None and "0 summary lines" in reason
    figures, _ = crossings.parse_summary("tune slow_hot: gm_ratio=nan\n", "tune", "slow_hot")
    assert figures is None
    figures, _ = crossings.parse_summary("tune slow_hot: a=1, a=2\n", "tune", "slow_hot")
    assert figures is None
    figures, _ = crossings.parse_summary(OUTPUT + OUTPUT, "tune", "slow_hot")
    assert figures is None


def run(figures, rows=None):
    return {"figures": figures, "rows": rows or {}}


def test_judge():
    low = {"name": "tune_ratio", "figure": "tune.gm_ratio", "min": 2.5}
    high = {"name": "power_up", "figure": "startup.cm_error_mv", "max": 50}
    band = {"name": "q_low", "figure": "cutoff.low_q", "min": 0.66, "max": 0.76}
    assert crossings.judge(low, "c", run({"gm_ratio": 3.1})) == ("pass", "3.1")
    assert crossings.judge(low, "c", run({"gm_ratio": 2.4}))[0] == "miss"
    assert crossings.judge(high, "c", run({"cm_error_mv": 26.5}))[0] == "pass"
    assert crossings.judge(high, "c", run({"cm_error_mv": 60.0}))[0] == "miss"
    # a lone max met only by being negative
    assert crossings.judge(high, "c", run({"cm_error_mv": -26.5}))[0] == "miss"
    assert crossings.judge(high, "c", run({"cm_error_mv": -26.5}), ("cm_error_mv",))[0] == "pass"
    assert crossings.judge(band, "c", run({"low_q": 0.65}))[0] == "miss"
    assert crossings.judge(band, "c", run({"low_q": 0.77}))[0] == "miss"
    assert crossings.judge(band, "c", run({"low_q": 0.70}))[0] == "pass"
    # values.csv wins over the rounded summary
    assert crossings.judge(low, "c", run({"gm_ratio": 2.5}, {"tune_ratio": 2.49996}))[0] == "miss"


def test_judge_not_measured():
    low = {"name": "tune_ratio", "figure": "tune.gm_ratio", "min": 2.5}
    assert crossings.judge(low, "c", run(None)) == ("fail", "bench did not run")
    assert crossings.judge(low, "c", run({"gm0_us": 40.0})) == ("fail", "not printed")
    assert crossings.judge(low, "c", None)[0] == "n/a"
    typical = dict(low, corners=["tt"])
    assert crossings.judge(typical, "slow_hot", run({"gm_ratio": 1.0}))[0] == "n/a"
    assert crossings.judge(dict(low, samples=30), "c", run({"gm_ratio": 1.0}))[0] == "n/a"


def test_read_config():
    own, corners, specs, benches = crossings.read_config(crossings.CONFIG)
    names = {c["name"] for c in own}
    assert {"slow_hot", "fast_low_supply", "fast_cold", "typical_high", "typical_low"} <= names
    assert {"tt", "slow", "fast"} <= {c["name"] for c in corners} - names
    rows = {s["name"] for s in specs}
    assert {"tune_ratio", "power_up", "cmfb_pm", "tune_rises", "q_low"} <= rows
    assert set(crossings.BENCHES) <= {b["name"] for b in benches}


def test_parse_summary_cut_short(tmp_path):
    log = tmp_path / "spec" / "cmfb" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("pm_a = 61.2\nnoise line\npm_b = 80.7\npm_deg = 61.2\n")
    cut = "cmfb tt: pm_a=61.2 and 2 more\n"
    figures, reason = crossings.parse_summary(cut, "cmfb", "tt", tmp_path)
    assert figures == {"pm_a": 61.2, "pm_b": 80.7, "pm_deg": 61.2} and reason == ""
    # the summary and the log must agree on the value and on the count
    figures, reason = crossings.parse_summary("cmfb tt: pm_a=59 and 2 more\n", "cmfb", "tt", tmp_path)
    assert figures is None and "pm_a" in reason
    figures, reason = crossings.parse_summary("cmfb tt: pm_a=61.2 and 5 more\n", "cmfb", "tt", tmp_path)
    assert figures is None and "count" in reason
    figures, reason = crossings.parse_summary(cut, "cmfb", "tt", tmp_path / "missing")
    assert figures is None and "0 bench logs" in reason


def test_netlist_text_names_the_drawn_cells():
    assert crossings.drawn_cells(crossings.CONFIG) == ["gm_core"]
    assert crossings.netlist_text([]) == "schematic netlists"
    assert crossings.netlist_text(["gm_core"]).startswith("gm_core extracted")


def test_changed_files_leaves_out_the_table():
    status = " M doc/crossings.md\n M cells/gm.sp\n?? notes.txt"
    assert crossings.changed_files(status, "doc/crossings.md") == ["cells/gm.sp", "notes.txt"]
    assert crossings.changed_files(" M doc/crossings.md", "doc/crossings.md") == []
    assert crossings.changed_files("", "doc/crossings.md") == []


def test_a_run_is_read_back_from_its_folder(tmp_path):
    folder = tmp_path / "slow_hot" / "tune"
    folder.mkdir(parents=True)
    (folder / "signoff.log").write_text("$ signoff sim sweeps/crossings.toml tune --corner slow_hot --out x\nexit 0\n"
                                        "tune slow_hot: gm_ratio=2.919\nrow tune_ratio, met\n")
    run = crossings.from_folder("slow_hot", "tune", folder)
    assert run["figures"] == {"gm_ratio": 2.919} and run["exit"] == 0
    assert crossings.from_folder("slow_hot", "cmfb", tmp_path / "slow_hot" / "cmfb") is None
    (folder / "signoff.log").write_text("something else\n")
    with pytest.raises(SystemExit):
        crossings.from_folder("slow_hot", "tune", folder)
