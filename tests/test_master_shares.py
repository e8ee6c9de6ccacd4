"""The master_shares bench's reading of netlists and the kit's resistor mismatch (no simulation)."""
import importlib.util
import math
from pathlib import Path

import pytest

from sabrel.errors import MeasureError

SPEC = importlib.util.spec_from_file_location("master_shares", Path(__file__).resolve().parents[1] / "benches" / "master_shares.py")
shares = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shares)

# lines of an extracted gm_core as Magic writes them, shortened
NETLIST = """.subckt gm_core inp inn outp outn vdd vss
X59 x1_g1 x1_a1 vss sky130_fd_pr__res_high_po_1p41 l=21
X72 x2_sc sensen vss sky130_fd_pr__res_high_po_0p35 l=2.00871k
X98 x1_s2 net_28_515_35_19 vss sky130_fd_pr__res_high_po_0p69 l=4.1
X12 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt other a b
X1 a b vss sky130_fd_pr__res_high_po_0p69 l=9
.ends
"""


def test_spice_numbers_with_scale():
    assert shares.spice_number("2.00871k") == pytest.approx(2008.71)
    assert shares.spice_number("4.1") == 4.1
    assert shares.spice_number("3meg") == 3e6
    with pytest.raises(MeasureError):
        shares.spice_number("4.1x")


def test_core_resistors_and_their_roles():
    found = shares.core_resistors(NETLIST)
    assert [(name, width, length) for name, _, width, length in found] == \
        [("x59", "1p41", 21.0), ("x72", "0p35", pytest.approx(2008.71)), ("x98", "0p69", 4.1)]
    assert [shares.resistor_role(nets) for _, nets, _, _ in found] == ["r_t", "cmfb_r", "r_s"]


def test_a_resistor_with_a_multiplier_is_refused():
    with pytest.raises(MeasureError, match="multiplier"):
        shares.core_resistors(NETLIST.replace("l=21", "l=21 mult=2"))


def test_string_segments_of_the_master():
    segments, area = shares.string_segments()
    assert segments == {"r2": ("1p41", 4.2), "r3": ("1p41", 4.2), "r4": ("1p41", 4.2)}
    assert area == pytest.approx(34.1 * 34.1)


def test_resistor_sigma_from_the_kit_expressions():
    coefficients = {"body": 0.0206, "head": 0.063}
    assert shares.resistor_sigma("body", 0.69, 4.1, coefficients) == pytest.approx(0.0206 / math.sqrt(0.69 * 4.1))
    assert shares.resistor_sigma("head", 0.69, 4.1, coefficients) == pytest.approx(0.063 / math.sqrt(0.69))
    whole = shares.relative_sigma({"head": 300.0, "body": 900.0}, "1p41", 4.2, coefficients)
    expected = math.hypot(300 * 0.063 / math.sqrt(1.41), 900 * 0.0206 / math.sqrt(1.41 * 4.2)) / 1200
    assert whole == pytest.approx(expected)
