import math
from pathlib import Path

import numpy as np
import pytest

from sabrel import model
from sabrel.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
U_T = model.thermal_voltage(27)


def test_thermal_voltage():
    assert model.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_gm_shape_limits():
    # weak inversion: g_m grows as e^(2x); strong: in proportion to x
    assert model.gm_shape(-10) / model.gm_shape(-11) == pytest.approx(math.exp(2), rel=1e-3)
    assert model.gm_shape(40) / model.gm_shape(20) == pytest.approx(2, rel=1e-6)


def test_strong_inversion_is_the_papers_relation():
    # a_i = 1 + v_t / (2 n U_T x_m) for x_m far in strong inversion
    x_m, n = 200.0, 1.3
    v_t = np.linspace(0, 0.2, 5)
    gm = model.mirror_gm(v_t, 1.0, x_m, n, 0.0, U_T)
    assert gm == pytest.approx(1 + v_t / (2 * n * U_T * x_m), rel=1e-4)


def test_fit_mirror_recovers_parameters():
    v_t = np.linspace(0, 0.19, 22)
    gm = model.mirror_gm(v_t, 60e-6, 0.4, 1.35, 4.0, U_T)
    fit = model.fit_mirror(v_t, gm, U_T)
    assert fit["residual"] < 1e-4
    assert model.mirror_gm(v_t, fit["gm0"], fit["x_m"], fit["n"], fit["theta"], U_T) == pytest.approx(gm, rel=1e-4)
    assert fit["gm0"] == pytest.approx(60e-6, rel=1e-3)


def test_fit_mirror_held_to_n_min():
    # a curve made with n = 0.9 is fitted on the bound when n is held to at least 1, with a misfit
    v_t = np.linspace(0, 0.19, 22)
    gm = model.mirror_gm(v_t, 60e-6, 0.25, 0.9, 9.0, U_T)
    free = model.fit_mirror(v_t, gm, U_T)
    held = model.fit_mirror(v_t, gm, U_T, n_min=1.0)
    assert not free["n_on_bound"] and free["n"] == pytest.approx(0.9, rel=1e-2)
    assert held["n_on_bound"] and held["n"] == pytest.approx(1.0)
    assert held["residual"] >= free["residual"]


def test_fit_mirror_free_fit_refuses_its_search_edge():
    v_t = np.linspace(0, 0.19, 22)
    gm = model.mirror_gm(v_t, 60e-6, 0.25, 0.4, 9.0, U_T)
    with pytest.raises(MeasureError, match="edge of the search"):
        model.fit_mirror(v_t, gm, U_T)


def test_fit_mirror_refuses_a_falling_drop():
    v_t = np.linspace(0.19, 0, 22)
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit_mirror(v_t, np.linspace(1, 2, 22), U_T)


def test_fit_mirror_refuses_too_few_points():
    with pytest.raises(MeasureError, match="at least 5"):
        model.fit_mirror([0, 0.1, 0.2], [1, 2, 3], U_T)


def test_fit_response_recovers_poles_and_zero():
    f = np.logspace(3, np.log10(30e6), 180)
    s = 2j * np.pi * f
    g0, c1, p1, p2 = 95e-6, -1 / (2 * np.pi * 150e6), 2 * np.pi * 84e6, 2 * np.pi * 44e6
    h = g0 * (1 + c1 * s) / ((1 + s / p1) * (1 + s / p2))
    fit = model.fit_response(f, h, 30e6)
    assert fit["g0"] == pytest.approx(g0, rel=1e-6)
    assert fit["c1"] == pytest.approx(c1, rel=1e-4)
    assert sorted(abs(p) for p in model.poles_hz(fit["b1"], fit["b2"])) == pytest.approx([44e6, 84e6], rel=1e-4)
    assert fit["residual"] < 1e-6


def test_fit_response_refuses_a_short_curve():
    f = np.logspace(3, 4, 5)
    with pytest.raises(MeasureError, match="need 8"):
        model.fit_response(f, np.ones(5), 30e6)


def test_fit_cubic_ignores_even_terms_and_offset():
    v = np.linspace(-0.2, 0.2, 81)
    i = 1e-6 + 100e-6 * v + 30e-6 * v**2 - 200e-6 * v**3
    fit = model.fit_cubic(v, i, 0.15)
    assert fit["a1"] == pytest.approx(100e-6, rel=1e-9)
    assert fit["a3_a1"] == pytest.approx(-2.0, rel=1e-9)


def test_fit_noise_recovers_white_and_flicker():
    f = np.logspace(3, np.log10(2e6), 60)
    s = 4e-16 + 2e-12 / f
    fit = model.fit_noise(f, s, 1e3, 2e6)
    assert fit["s_white"] == pytest.approx(4e-16, rel=1e-9)
    assert fit["k_flicker"] == pytest.approx(2e-12, rel=1e-9)


def test_fit_noise_refuses_a_zero_spectrum():
    f = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_noise(f, np.zeros(10), 1e3, 2e6)


def test_model_top_replaces_the_four_cores():
    top = model.model_top((ROOT / "cells" / "sabrel.sp").read_text())
    instances = [line.split() for line in top.splitlines() if line.startswith("xg")]
    assert len(instances) == 4
    assert all(fields[-1] == "gm_model" for fields in instances)
    filter_cell = top.split(".subckt sabrel_open")[1].split(".ends")[0]
    assert "gm_core" not in filter_cell.split("xca")[0].split("xg1")[1]


def test_model_top_refuses_a_wrong_count():
    with pytest.raises(MeasureError, match="3 instances"):
        model.model_top("xg1 a b gm_core\nxg2 a b gm_core\nxg3 a b gm_core\n")


def test_model_card_lists_every_parameter():
    card = model.model_card("m", {"gm0": 6e-05, "code": 15})
    assert card == ".model m sabrel_gm gm0=6e-05 code=15"


def test_fit_mirror_refuses_a_fit_at_the_edge():
    # a curve falling as steeply as this one asks for a slope factor far below the search's 0.5
    v_t = np.linspace(0, 0.19, 22)
    gm = model.mirror_gm(v_t, 60e-6, 0.4, 0.2, 0.0, U_T)
    with pytest.raises(MeasureError, match="edge"):
        model.fit_mirror(v_t, gm, U_T)
