"""The limit of one analysis in time points (bench.POINT_LIMIT through ngspice's "stop after"), in a run
and in a pipe-mode session: ngspice 45 on an RC circuit, whose 10 us transient at a 10 ns step bound
takes about 1,000 points."""
import pytest

from sabrel import bench
from sabrel.errors import MeasureError

BODY = "\n".join(["v1 in 0 pulse(0 1 0 1n 1n 50n 100n)", "r1 in out 1k", "c1 out 0 10p"])
TRAN = "tran 1n 10u 0 10n"


class Setting:
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* no kit: the RC circuit needs none\n")
        self.netlist.write_text("* no cells\n")


@pytest.mark.parametrize("limit, stops", [(200, True), (100_000, False)])
def test_run_stops_an_analysis_at_the_limit(tmp_path, monkeypatch, limit, stops):
    monkeypatch.setattr(bench, "POINT_LIMIT", limit)
    setting = Setting(tmp_path)
    text = bench.deck(setting, "rc", BODY, "\n".join([TRAN, "print length(time)"]))
    assert f"stop after {limit}" in text
    if stops:
        with pytest.raises(MeasureError, match=f"ran past {limit} time points"):
            bench.run(setting, "rc", text)
    else:
        output = bench.run(setting, "rc", text)
        points = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("length(time)")]
        assert len(points) == 1 and 1000 <= points[0] < limit


def test_a_stop_when_of_the_bench_is_not_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "POINT_LIMIT", 100_000)
    setting = Setting(tmp_path)
    text = bench.deck(setting, "rc", BODY, "\n".join(["stop when time > 2u", TRAN, "print length(time)"]))
    assert "length(time)" in bench.run(setting, "rc", text)


def test_session_stops_an_analysis_at_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "POINT_LIMIT", 200)
    session = bench.Session(Setting(tmp_path), "rc", "rc", BODY)
    try:
        assert "length(time)" in session.do(["tran 1n 100n 0 10n", "print length(time)", "destroy all"])
        with pytest.raises(MeasureError, match="ran past 200 time points"):
            session.do([TRAN])
    finally:
        session.kill()
