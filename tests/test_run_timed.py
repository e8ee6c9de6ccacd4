"""bench.run_timed: each ngspice run's own cpu time, read from its exit, so that two runs side by side in
one process's threads each count their own (static.timed counts the long records' and the stored-code
search's sessions so).
ngspice 45 on an RC circuit: a long run A and a short run B started together. Their counts must add up to
the cpu of the children that the process reaped over both, whatever the machine's load; a count taken from
the reaped children over each run's own span would count B's time twice, once in A's span."""
import resource
from concurrent.futures import ThreadPoolExecutor

import pytest

from sabrel import bench

from test_point_limit import BODY, Setting

TRAN = {"a": "tran 0.1n 40u 0 0.1n", "b": "tran 0.1n 10u 0 0.1n"}


def run(folder, name):
    folder.mkdir(exist_ok=True)
    setting = Setting(folder)
    output, cpu = bench.run_timed(setting, name,
                                  bench.deck(setting, name, BODY, "\n".join([TRAN[name], "print length(time)"])))
    assert "length(time)" in output
    return cpu


def test_each_run_counts_its_own_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "POINT_LIMIT", 10_000_000)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(run, tmp_path / "a", "a")
        b = pool.submit(run, tmp_path / "b", "b")
        counted = {"a": a.result(), "b": b.result()}
    reaped = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    assert counted["a"] > counted["b"] > 0, counted
    assert counted["a"] + counted["b"] == pytest.approx(reaped, rel=0.02, abs=0.02), (counted, reaped)
