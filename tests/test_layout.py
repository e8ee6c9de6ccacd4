import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing as layout  # noqa: E402
import gm_core as plan  # noqa: E402


@pytest.fixture(scope="module")
def core():
    subckts = layout.read_subckts(*(ROOT / "cells" / f for f in ("gm.sp", "cmfb.sp", "gm_core.sp")))
    return layout.flatten(subckts, "gm_core")


def test_flatten(core):
    ports, devices = core
    assert ports[:4] == ["inp", "inn", "outp", "outn"] and ports[-2:] == ["vdd", "vss"]
    by_name = {d["name"]: d for d in devices}
    assert len(devices) == 50
    assert by_name["x1.xmp1"]["pins"] == ["x1_a1", "inp", "x1_s1", "x1_s1"]
    assert by_name["x1.xmp1"]["model"] == "pfet_01v8_lvt"
    assert by_name["x1.xmp1"]["params"]["w"] == 200
    # a net of the core's own keeps its name, one inside a part gets the part's prefix
    assert by_name["x2.xrkp"]["pins"] == ["x2_k", "xp", "vss"]


def test_every_unit_in_the_floorplan_once(core):
    _, devices = core
    names = {d["name"] for d in devices}
    assert set(plan.SPLIT) <= names and set(plan.SNAKE) <= names
    wanted = {(d["name"], k) for d in devices for k in range(len(layout.units(d, plan)))}
    listed = layout.leaves(plan.FLOORPLAN)
    assert sorted(listed) == sorted(wanted)


def test_units_keep_the_schematic_sizes(core):
    _, devices = core
    by_name = {d["name"]: d for d in devices}
    pair = layout.units(by_name["x1.xmp2"], plan)
    assert len(pair) == 4
    assert sum(p["w"] * p["nf"] for _, _, p in pair) == pytest.approx(200)
    (_, gen, snake), = layout.units(by_name["x2.xrsn"], plan)
    assert gen == "res_high_po_0p35" and snake["nx"] == 60
    bends = (snake["nx"] - 1) * layout.BEND_LENGTH[gen]
    # segments on a 10 nm grid: within 0.1%, inside the match's 1%
    assert snake["l"] * snake["nx"] + bends == pytest.approx(2010, rel=1e-3)


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def test_router_goes_round_another_net():
    area = box(0, 0, 20, 20)
    # a wall of another net across the straight path on every layer
    wall = box(7.8, 2, 8.2, 18)
    router = layout.Router(area, [[(wall, "b")], [(wall, "b")], [(wall, "b")]])
    start, end = [(0, 5, 12)], [(0, 15, 12)]
    assert router.route("a", [start, end])
    used = {node for segment in router.wires["a"] for node in segment}
    assert start[0] in used and end[0] in used
    assert all(not wall.enlarged(0.1, 0.1).overlaps(layout.node_box(i, j)) for _, i, j in used)
    assert all(router.owner.get(node) == "a" for node in used)


def test_router_fails_on_an_enclosed_pin():
    area = box(0, 0, 20, 20)
    ring = [box(6, 6, 14, 6.4), box(6, 13.6, 14, 14), box(6, 6, 6.4, 14), box(13.6, 6, 14, 14)]
    shapes = [(piece, "b") for piece in ring]
    router = layout.Router(area, [shapes, shapes, shapes])
    assert not router.route("a", [[(0, 2, 2)], [(0, 12, 12)]])


def test_landing_keeps_apart_from_another_terminal():
    drawing = layout.Drawing()
    stripe = box(0, 0, 0.23, 4)
    neighbour = box(0.5, 0, 0.73, 4)
    drawing.m1 = [(stripe, "s"), (neighbour, "d")]
    assert drawing.land("x", "m1", stripe, "low", "s")
    patch = next(b for b in drawing.shapes[layout.L_M1])
    assert patch.left < stripe.left and patch.right > stripe.right
    assert layout.apart(patch, [neighbour], 0.14)
    pad, net = drawing.pads[0]
    assert net == "x" and pad.contains(db.DPoint(*[c * layout.GRID for c in drawing.pins["x"][0][0][1:]]))
