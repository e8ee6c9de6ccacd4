"""The line reading of the main_auto bench, without a simulation: the window, the tones' products, the
fit of lines between bins and the lines a master can put beside two tones; and the bench's timing."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sabrel import loop, spectrum
from sabrel.errors import MeasureError

# a record like the low range's: 10 us on 4096 points, tones at 200 kHz and 10 MHz on bins 2 and 100
N = 4096
SPAN = 10e-6
BIN = 1 / SPAN
T0 = 57.3889e-6
F_PASS, F_STOP = 200e3, 10e6
PASS = 0.075
# the master's first-threshold frequency at tt, off the record's bins
F0 = 3.60229e6


def grid(n=N, span=SPAN):
    return T0 + np.arange(n) * span / n


def tones(t, stop=0.0027):
    return 0.65 + PASS * np.sin(2 * np.pi * F_PASS * t + 0.3) + stop * np.sin(2 * np.pi * F_STOP * t - 1.2)


def dbc(a):
    return PASS * 10 ** (a / 20)


def test_window_keeps_an_on_bin_tone_within_three_bins():
    w = spectrum.blackman_harris(N)
    x = np.cos(2 * np.pi * 37 * np.arange(N) / N + 0.7)
    X = np.abs(np.fft.rfft(w * x))
    assert np.max(X[41:]) < 1e-9 * np.max(X)
    assert np.max(X[:34]) < 1e-9 * np.max(X)


def test_products_of_two_tones():
    assert spectrum.products(1.0, 10.0, 1) == [1.0, 10.0]
    assert spectrum.products(1.0, 10.0, 2) == [1.0, 2.0, 9.0, 10.0, 11.0, 20.0]
    # f1 + f2 is of order 2 and f2 - 2 f1 of order 3
    assert 7.0 in spectrum.products(2.0, 5.0, 2)
    assert 1.0 not in spectrum.products(2.0, 5.0, 2)
    assert 1.0 in spectrum.products(2.0, 5.0, 3)


def test_fit_reads_a_line_between_bins_beside_the_tones():
    t = grid()
    f = 2.79541e6
    v = tones(t) + dbc(-72) * np.cos(2 * np.pi * f * t + 2.0)
    a = spectrum.fit_lines(t, v, [F_PASS, F_STOP, f])
    assert a[0] == pytest.approx(PASS, rel=1e-6)
    assert a[1] == pytest.approx(0.0027, rel=1e-5)
    assert a[2] == pytest.approx(dbc(-72), rel=1e-4)
    # no line there: the tones reach it below -140 dBc
    assert spectrum.fit_lines(t, tones(t), [F_PASS, F_STOP, f])[2] < dbc(-140)


def test_fit_tells_apart_lines_two_bins_apart():
    # a master line and its mixing with the pass tone, 2 bins apart, where one reading through the
    # window would take -14 dB of the other
    t = grid()
    v = tones(t) + dbc(-78) * np.sin(2 * np.pi * (F0 - F_PASS) * t) + dbc(-97) * np.sin(2 * np.pi * F0 * t + 1)
    a = spectrum.fit_lines(t, v, [F_PASS, F_STOP, F0 - F_PASS, F0, F0 + F_PASS])
    assert a[2] == pytest.approx(dbc(-78), rel=1e-4)
    assert a[3] == pytest.approx(dbc(-97), rel=1e-3)
    assert a[4] < dbc(-140)


def test_fit_refuses_what_it_cannot_tell():
    t = grid()
    with pytest.raises(MeasureError, match="nearer"):
        spectrum.fit_lines(t, tones(t), [F_PASS, F_PASS + 1.2 * BIN])
    with pytest.raises(MeasureError, match="outside"):
        spectrum.fit_lines(t, tones(t), [BIN])
    with pytest.raises(MeasureError, match="outside"):
        spectrum.fit_lines(t, tones(t), [0.5 * N / SPAN])
    with pytest.raises(MeasureError, match="no frequency"):
        spectrum.fit_lines(t, tones(t), [])


def test_master_lines_beside_the_low_range_tones():
    products, lines, between, left_out = spectrum.master_lines(F0, F_PASS, F_STOP, 40e6, BIN, 5)
    assert products == [f for f in spectrum.products(F_PASS, F_STOP, 5) if f <= 40e6]
    found = {(h, m, n): f for f, h, m, n in lines}
    # the stop tone's lower sideband of the second harmonic, the largest line at tt
    assert found[(2, 0, -1)] == pytest.approx(F_STOP - 2 * F0)
    assert found[(1, 0, 0)] == pytest.approx(F0)
    assert found[(1, -1, 0)] == pytest.approx(F0 - F_PASS)
    # 3 f0 = 10.807 MHz lies 0.07 bins from f_stop + 4 f_pass, so it and its mixing are left out
    assert (3, 0, 0) in left_out
    guard = spectrum.MIN_SEPARATION_BINS * BIN
    every = sorted(products + [f for f, *_ in lines] + between)
    assert min(np.diff(every)) >= guard - 1e-6
    assert all(abs(f - p) >= guard for f, *_ in lines for p in products)
    assert all(f <= 40e6 for f, *_ in lines) and all(f <= 40e6 for f in between)
    assert len(between) > 10


def test_master_lines_refuse_a_bad_band():
    with pytest.raises(MeasureError):
        spectrum.master_lines(5e6, F_PASS, F_STOP, 4e6, BIN, 5)
    with pytest.raises(MeasureError):
        spectrum.master_lines(0.0, F_PASS, F_STOP, 40e6, BIN, 5)


def test_largest_master_line_found_among_the_tones_products():
    t = grid()
    # the master's lines: its second harmonic's sidebands of the stop tone, its own harmonics, and a line
    # at the pass tone's third harmonic, a product, which must not be taken for the master's
    lines = {(2, 0, -1): -72.0, (2, 0, 1): -92.0, (1, 0, 0): -105.0, (1, -1, 0): -100.0, (4, 0, -1): -97.0}
    v = tones(t) + dbc(-60) * np.sin(2 * np.pi * 3 * F_PASS * t)
    for k, ((h, m, n), level) in enumerate(lines.items()):
        v = v + dbc(level) * np.cos(2 * np.pi * abs(h * F0 + m * F_PASS + n * F_STOP) * t + k)
    products, candidates, between, _ = spectrum.master_lines(F0, F_PASS, F_STOP, 40e6, BIN, 5)
    a = spectrum.fit_lines(t, v, products + [f for f, *_ in candidates] + between)
    master = a[len(products):len(products) + len(candidates)]
    read = {(h, m, n): 20 * np.log10(x / PASS) for (f, h, m, n), x in zip(candidates, master)}
    for key, level in lines.items():
        assert read[key] == pytest.approx(level, abs=0.01)
    assert max(read, key=read.get) == (2, 0, -1)
    floor = a[len(products) + len(candidates):]
    assert np.max(floor) < dbc(-140)


def bench_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "main_auto.py"
    spec = importlib.util.spec_from_file_location("main_auto", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("range_name", ["low", "high"])
def test_records_are_the_main_benchs_within_the_first_measurement(range_name):
    main_auto = bench_module()
    parameters = loop.rtl_parameters()
    # the master's frequency at its first threshold at the warm code, tt (master alone, main_auto bench)
    master_hz = {"low": 3.61e6, "high": 4.58e6}[range_name]
    when = main_auto.timing(range_name, parameters, master_hz)
    first = main_auto.RELEASE_S + (parameters["START_CYCLES"] + main_auto.CLOCKS_TO_MEASURE) / main_auto.CLK_HZ
    # two periods of the pass tone on 4096 points at 40 steps a period of the stop tone, as the main bench
    assert when["step"] * main_auto.POINTS == pytest.approx(2 / when["f_pass"])
    assert when["bound"] == pytest.approx(1 / when["f_stop"] / 40)
    assert when["bound"] <= main_auto.COARSE_STEP_S
    assert when["start"] > first
    # the logic's first decision, K (T1 + T2) into the measurement with T2 > T1, comes after the records
    k = parameters[f"K_{range_name.upper()}"]
    assert when["stop"] < first + 2 * k / master_hz
    count = when["switch"] - first
    if main_auto.AROUND_SWITCH[range_name]:
        # a switch as early as at slow still leaves a whole record before it
        assert when["switch"] - 0.04 * count - 2 / when["f_pass"] >= when["start"]
        assert when["stop"] >= when["switch"] + 0.1 * count + 2 / when["f_pass"]
    else:
        assert when["stop"] < when["switch"] - main_auto.SPREAD * count
