import math

import numpy as np
import pytest

from sabrel import loop_rule as rule
from sabrel import records
from sabrel.errors import MeasureError

SHIFT = 3


def d_table(scale=1.0, step=0.0231, at16=1033.0):
    # the tt master: D falls 2.31% a code about code 16
    return {c: scale * at16 * (1 - step) ** (c - 16) for c in range(64)}


def fc_table(at16=1.983e6, step=0.0265):
    return {c: at16 * (1 + step) ** (c - 16) for c in range(64)}


def window(d, codes):
    return {c: d[c] for c in codes}


def settle(d, target):
    """The bench's loop: two codes about a guess, then what the rule asks for."""
    measured = window(d, records.first_codes(20.3))
    for _ in range(10):
        need = records.wanted(measured, target, SHIFT)
        if not need:
            return records.pick(measured, target, SHIFT), measured
        measured.update(window(d, need))
    raise AssertionError("window did not close")


def test_pick_on_a_window_is_the_rule_on_the_whole_table():
    d = d_table()
    for target in np.arange(400, 2000, 3.7):
        code, measured = settle(d, target)
        assert code == rule.cold_search(d, target), target
        assert all(c in measured for c in (code - 1, code + 1) if 0 <= c <= 63)
        assert len(measured) <= 6, (target, sorted(measured))


def test_targets_past_either_end_pick_the_end_code():
    d = d_table()
    assert settle(d, d[0] * 1.5)[0] == 0
    assert settle(d, d[63] * 0.5)[0] == 63


def test_a_pick_beside_an_unmeasured_code_fails():
    d = d_table()
    target = d[17] + 1
    with pytest.raises(records.Unmeasured) as caught:
        records.pick(window(d, [16, 17]), target, SHIFT)
    assert caught.value.codes == [18]
    assert records.pick(window(d, [16, 17, 18]), target, SHIFT) == 17


def test_undecided_short_counts_ask_for_codes():
    d = d_table()
    # the window lies above the target's codes, so the search's comparisons below it are not decided
    with pytest.raises(records.Unmeasured):
        records.pick(window(d, [30, 31]), d[16], SHIFT)
    assert records.wanted(window(d, [30, 31]), d[16], SHIFT) == [16, 17]


def test_counts_that_do_not_fall_fail():
    d = window(d_table(), [15, 16, 17])
    d[16] = d[15] + 1
    with pytest.raises(MeasureError):
        records.pick(d, d[17], SHIFT)
    with pytest.raises(MeasureError):
        records.estimate(d, d[17])


def test_estimate_is_exact_on_an_exponential():
    d = d_table()
    target = d[16] * (1 - 0.0231) ** 0.4
    assert records.estimate(window(d, [10, 11]), target) == pytest.approx(16.4)
    assert records.estimate(window(d, [16, 17]), target) == pytest.approx(16.4)
    assert records.estimate(window(d, [25, 30]), target) == pytest.approx(16.4)


def test_terms_split_the_error():
    d, fc = d_table(), fc_table()
    # the master's count meets its target at code 16.4, where the filter is at 2 MHz
    n = d[16] * (1 - 0.0231) ** 0.4
    fc = {c: 2e6 * (1 + 0.0265) ** (c - 16.4) for c in range(64)}
    found = records.terms(window(d, [15, 16, 17]), fc, n, 2e6, 16)
    # linear in the count between codes, as the loop bench reads it
    assert found["master_code"] == pytest.approx(16.4, abs=0.01)
    assert found["master_pct"] == pytest.approx(0, abs=0.03)
    assert found["error_pct"] == pytest.approx(100 * ((1.0265) ** -0.4 - 1))
    assert found["quantization_pct"] == pytest.approx(found["error_pct"] - found["master_pct"])


def test_terms_need_a_bracketing_window():
    d = d_table()
    with pytest.raises(MeasureError):
        records.terms(window(d, [20, 21]), fc_table(), d[16], 2e6, 20)


def trim_range(fc_scale, step=5, n=1033, d_scale=1.0):
    d = d_table(scale=d_scale)
    fc = {c: 2e6 * (1 + 0.0265) ** (c - 16.4) * fc_scale for c in range(64)}
    return d, n, step, fc, 2e6


def choose(ranges):
    """The bench's loop: the codes about a guess, then what the trim search asks for."""
    measured = {}
    measured.update(window(ranges[0][0], records.first_codes(16.4)))
    for _ in range(10):
        try:
            trim = records.choose_trim([(window(d, measured), *rest) for d, *rest in ranges], SHIFT)
            return trim, measured
        except records.Unmeasured as missing:
            measured.update(window(ranges[0][0], missing.codes))
    raise AssertionError("trim search did not close")


def by_brute_force(ranges):
    """Every trim's codes on the whole tables; the least error in the worse range, then the other; the
    middle of the trims that reach it."""
    errors = {}
    for trim in range(16):
        found = [abs(math.log(fc[rule.cold_search(d, rule.effective_target(n, trim, step))] / target_hz))
                 for d, n, step, fc, target_hz in ranges]
        errors[trim] = sorted(found, reverse=True)
    best = [t for t, e in errors.items() if e == min(errors.values())]
    return best[(len(best) - 1) // 2], best


def test_trim_for_one_range_is_the_middle_of_its_best_plateau():
    for fc_scale in (0.95, 0.97, 0.99, 1.0, 1.012, 1.03, 1.05):
        ranges = [trim_range(fc_scale)]
        trim, measured = choose(ranges)
        want, best = by_brute_force(ranges)
        assert trim == want, fc_scale
        # the tied trims give one code
        assert len({rule.cold_search(ranges[0][0], rule.effective_target(1033, t, 5)) for t in best}) == 1
        assert len(measured) <= 9, sorted(measured)


def test_trim_for_two_ranges_minimises_the_worse_then_the_other():
    for low_scale in (0.95, 0.98, 1.0, 1.01, 1.04):
        for high_scale in (0.96, 0.985, 1.0, 1.025, 1.05):
            for d_scale in (0.97, 1.0, 1.02):
                # one master: both ranges read the same periods, at their own K
                ranges = [trim_range(low_scale, d_scale=d_scale),
                          trim_range(high_scale, step=3, n=1064, d_scale=d_scale * 224 / 160 * 1064 / 1033 / 1.35)]
                trim, measured = choose(ranges)
                assert trim == by_brute_force(ranges)[0], (low_scale, high_scale, d_scale)


def test_trim_at_the_end_when_the_code_is_out_of_reach():
    # the filter is 8% fast: no trim brings the master down to the filter's code
    ranges = [trim_range(1.08)]
    trim, _ = choose(ranges)
    assert trim == 0
    assert by_brute_force(ranges)[1] == [0]


def test_periods_and_their_spread():
    edges = 1e-6 + 275e-9 * np.arange(40)
    mean, spread = records.periods(edges, 2e-6, 9e-6, 16)
    assert mean == pytest.approx(275e-9)
    assert spread == pytest.approx(0, abs=1e-15)
    with pytest.raises(MeasureError):
        records.periods(edges, 2e-6, 5e-6, 16)


def test_logged_reads_figures_and_refuses_a_repeat(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("low_code = 16\nlow range: code 16: f_c 1.98 MHz\nhigh_cutoff_error_pct = -0.38\n")
    assert records.logged(log) == {"low_code": 16, "high_cutoff_error_pct": -0.38}
    log.write_text("low_code = 16\nlow_code = 17\n")
    with pytest.raises(MeasureError):
        records.logged(log)
    with pytest.raises(MeasureError):
        records.logged(tmp_path / "missing.log")


def test_worst_keeps_the_sign():
    assert records.worst_of([1.0, -2.5, 2.0]) == -2.5
    with pytest.raises(MeasureError):
        records.worst_of([])
