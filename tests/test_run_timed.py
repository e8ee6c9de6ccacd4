"""bench.run_timed: each ngspice run's own cpu time, read from its exit, so that two runs side by side in
one process's threads each count their own (main_auto's stored-code search runs its codes so). ngspice 45
on an RC circuit: run A alone, run B alone, then A and B side by side with B starting later and ending
after A. A count taken from the process's reaped children over B's span would hold A's time too."""
import time
from concurrent.futures import ThreadPoolExecutor

from sabrel import bench

from test_point_limit import BODY, Setting

TRAN = {"a": "tran 0.1n 20u 0 0.1n", "b": "tran 0.1n 40u 0 0.1n"}


def run(folder, name, delay=0.0):
    folder.mkdir(exist_ok=True)
    setting = Setting(folder)
    time.sleep(delay)
    output, cpu = bench.run_timed(setting, name,
                                  bench.deck(setting, name, BODY, "\n".join([TRAN[name], "print length(time)"])))
    assert "length(time)" in output
    return cpu


def test_each_run_counts_its_own_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "POINT_LIMIT", 10_000_000)
    alone = {name: run(tmp_path / f"{name}_alone", name) for name in TRAN}
    assert alone["a"] > 0.1 and alone["b"] > alone["a"], alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(run, tmp_path / "a_beside", "a")
        b = pool.submit(run, tmp_path / "b_beside", "b", 0.1)
        beside = {"a": a.result(), "b": b.result()}
    for name in TRAN:
        assert 0.6 * alone[name] < beside[name] < 1.4 * alone[name], (alone, beside)
