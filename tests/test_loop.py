import numpy as np
import pytest

from sabrel import loop
from sabrel.errors import MeasureError


def square(period, duty, start, stop, step):
    t = np.arange(start, stop, step)
    v = np.where(((t - start) % period) < duty * period, 1.0, 0.0)
    return t, v


def test_rising_edges_of_a_ramp_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 0.0, 0.6])
    # rises through 0.5 between 1 and 2 (at 1.375) and between 3 and 4 (at 3 + 5/6); the fall is not an edge
    assert loop.rising_edges(t, v, 0.5) == pytest.approx([1.375, 3 + 5 / 6])


def test_rising_edges_refuse_a_garbled_record():
    with pytest.raises(MeasureError):
        loop.rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        loop.rising_edges([0.0, 1.0], [0.0], 0.5)


def test_periods_give_the_count_difference():
    # 10 periods of 200 ns at beta 0, then 10 of 600 ns at beta 1, code 16; sampled at 1 ns
    t1, v1 = square(200e-9, 0.5, 0.0, 2e-6, 1e-9)
    t2, v2 = square(600e-9, 0.5, 2e-6, 8e-6, 1e-9)
    t = np.concatenate([t1, t2])
    v = np.concatenate([v1, v2])
    beta = (t >= 2e-6).astype(int)
    code = np.full(len(t), 16)
    spans = loop.segments(t, code, beta)
    assert [(c, b) for c, b, _, _ in spans] == [(16, 0), (16, 1)]
    periods = loop.segment_periods(loop.rising_edges(t, v, 0.5), spans, skip=1)
    assert periods[(16, 0)] == pytest.approx(200e-9, rel=1e-3)
    assert periods[(16, 1)] == pytest.approx(600e-9, rel=1e-3)
    # a span too short to hold the periods asked for is left out, not read from two edges
    assert loop.segment_periods(loop.rising_edges(t, v, 0.5), spans, skip=1, least=20) == {}


def test_later_span_replaces_an_earlier_one_at_the_same_code():
    edges = np.concatenate([np.arange(0, 10) * 1.0, 20 + np.arange(0, 20) * 2.0])
    spans = [(5, 0, -0.5, 9.5), (6, 0, 9.5, 19.5), (5, 0, 19.5, 60.0)]
    periods = loop.segment_periods(edges, spans, skip=0)
    assert periods[(5, 0)] == pytest.approx(2.0)


def test_fractional_code_in_both_directions():
    assert loop.fractional_code([10, 11], [1100.0, 1000.0], 1025.0) == pytest.approx(10.75)
    assert loop.fractional_code([11, 10], [1000.0, 1100.0], 1025.0) == pytest.approx(10.75)
    assert loop.fractional_code([10, 11], [1.0, 2.0], 1.25) == pytest.approx(10.25)
    assert loop.fractional_code([10, 11], [1100.0, 1000.0], 900.0) is None
    # codes that are not neighbours do not bracket
    assert loop.fractional_code([10, 12], [1100.0, 900.0], 1000.0) is None


def test_cutoff_at_is_geometric_between_codes():
    assert loop.cutoff_at([3, 4], [1e6, 4e6], 3.5) == pytest.approx(2e6)
    assert loop.cutoff_at([3, 4], [1e6, 4e6], 3.0) == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        loop.cutoff_at([3, 5], [1e6, 4e6], 3.5)


def test_rtl_parameters_are_read_once():
    text = "module m #(parameter int K_LOW = 160, parameter N_LOW = 1000) ();"
    assert loop.rtl_parameters(text) == {"K_LOW": 160, "N_LOW": 1000}
    with pytest.raises(MeasureError):
        loop.rtl_parameters("parameter A = 1; parameter A = 2;")
    with pytest.raises(MeasureError):
        loop.rtl_parameters("module m; endmodule")
