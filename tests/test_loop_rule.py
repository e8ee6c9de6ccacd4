import random
import shutil
import subprocess
from pathlib import Path

import pytest

from sabrel import loop_rule as rule

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# the master of rtl/tb/tune_logic_table_tb.sv
C_M, F_CLK, K = 4.7e-12, 16e6, 160
HYST = 3


def gm_table(scale=1.0):
    return [scale * 58e-6 * (188 / 58) ** (c / 63) for c in range(64)]


def d_table(gm):
    return {c: K * 8 * C_M * F_CLK / g for c, g in enumerate(gm)}


def nearest(d, target):
    # equal distances go to the lower code
    return min(range(64), key=lambda c: (abs(d[c] - target), c))


def test_search_and_walk_find_the_nearest_code():
    d = d_table(gm_table())
    for target in range(450, 1750, 7):
        want = nearest(d, target)
        assert rule.cold_search(d, target) == want, target
        for pins in (1, 17, 32, 50, 63):
            assert rule.warm_start(d, target, pins) == want, (target, pins)


def test_ties_go_to_the_lower_code():
    d = {c: 2000 - 20 * c for c in range(64)}
    for target in (1010, 1390, 1770):
        low = (2000 - target) // 20
        assert abs(d[low] - target) == abs(d[low + 1] - target)
        assert rule.cold_search(d, target) == low
        assert rule.warm_start(d, target, 63) == low
        assert rule.warm_start(d, target, 1) == low


def test_targets_outside_the_range_end_on_the_last_code():
    d = d_table(gm_table())
    assert rule.cold_search(d, 5000) == 0 and rule.warm_start(d, 5000, 40) == 0
    assert rule.cold_search(d, 100) == 63 and rule.warm_start(d, 100, 3) == 63


def test_walk_mends_a_wrong_short_count():
    d = d_table(gm_table())
    target = d[40] + 1
    # short counts that read every code as two codes lower
    short = {c: d[max(c - 2, 0)] / 8 for c in d}
    assert rule.cold_search(d, target, short=short) == nearest(d, target) == 40


def test_tracking_holds_at_the_midpoint_with_noise():
    gm = gm_table()
    d = d_table(gm)
    target = round((d[20] + d[21]) / 2)
    held = rule.cold_search(d, target)
    reference = d[held] - target
    noise = random.Random(3)
    for _ in range(500):
        noisy = {c: v + noise.randint(-1, 1) for c, v in d.items()}
        new, reference, _ = rule.track(noisy, target, held, reference, HYST)
        assert new == held


def test_tracking_follows_a_step_over_several_codes():
    d = d_table(gm_table())
    target = round(d[40])
    held = rule.cold_search(d, target)
    assert held == 40
    stepped = d_table(gm_table(1.18))
    held, _ = rule.settle(stepped, target, held, d[held] - target, HYST)
    assert held == nearest(stepped, target)
    assert held < 40


def test_effective_target():
    assert rule.effective_target(1000, 8, 5) == 1000
    assert rule.effective_target(1000, 15, 5) == 965
    assert rule.effective_target(1000, 0, 5) == 1040


def margin(d, target):
    # distance of the target from the nearest midpoint between two codes
    return min(abs(target - (d[c] + d[c + 1]) / 2) for c in range(63))


def run_rtl(tmp_path, target, gm, pins=0, gm2=None, tracks=0):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    table = tmp_path / "gm.txt"
    table.write_text("".join(f"{g:.9e}\n" for g in gm))
    vvp = tmp_path / f"table_{target}.vvp"
    cmd = ["iverilog", "-g2012", f"-Ptune_logic_table_tb.N_LOW={target}", f"-Ptune_logic_table_tb.K_LOW={K}",
           f"-Ptune_logic_table_tb.HYST={HYST}", "-o", str(vvp),
           str(RTL / "tune_logic.sv"), str(RTL / "tb" / "tune_logic_table_tb.sv")]
    args = ["vvp", "-n", str(vvp), f"+gm={table}", f"+pins={pins}"]
    if gm2 is not None:
        second = tmp_path / "gm2.txt"
        second.write_text("".join(f"{g:.9e}\n" for g in gm2))
        args += [f"+gm2={second}", f"+tracks={tracks}"]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        done = subprocess.run(args, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("the table bench ran past its time")
    lines = done.stdout.split("\n")
    assert "done" in lines, done.stdout + done.stderr
    return dict(line.split() for line in lines if line.startswith(("code ", "tracked ")))


@pytest.mark.parametrize("target, scale, pins", [
    (1000, 1.0, 0), (1000, 1.0, 50), (1300, 0.8, 0), (700, 1.3, 9), (560, 1.0, 0), (1640, 1.0, 0),
])
def test_rtl_search_agrees(tmp_path, target, scale, pins):
    gm = gm_table(scale)
    d = d_table(gm)
    # counts carry up to two cycles of quantisation: keep the cases clear of it
    assert margin(d, target) > 3
    want = rule.warm_start(d, target, pins) if pins else rule.cold_search(d, target)
    assert want == nearest(d, target)
    got = run_rtl(tmp_path, target, gm, pins)
    assert int(got["code"]) == want


@pytest.mark.parametrize("target, scale", [(1000, 1.19), (1000, 0.88), (1000, 0.95)])
def test_rtl_tracking_agrees(tmp_path, target, scale):
    gm, gm2 = gm_table(), gm_table(scale)
    d, d2 = d_table(gm), d_table(gm2)
    # past the hysteresis too, so the nearest code is where tracking stops
    assert margin(d, target) > 3 and margin(d2, target) > HYST + 2
    held = rule.cold_search(d, target)
    want, _ = rule.settle(d2, target, held, d[held] - target, HYST)
    assert want == nearest(d2, target)
    got = run_rtl(tmp_path, target, gm, gm2=gm2, tracks=50)
    assert int(got["code"]) == held and int(got["tracked"]) == want
