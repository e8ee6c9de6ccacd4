#!/usr/bin/env python3
"""Draws gm_core, the transconductor with its common-mode feedback, from its schematic.

usage: gm_core.py OUT.gds [--png OUT.png]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import build, column, row  # noqa: E402

TOP = "gm_core"
SCHEMATICS = ("gm.sp", "cmfb.sp", "gm_core.sp")

# fingers and units a device is drawn in; each unit is one generated cell. The masters and
# their slaves share one 8 um finger, so the mirror ratio holds to the finger count
SPLIT = {
    "x1.xmt1": (4, 1), "x1.xmt2": (4, 1),
    "x1.xmp1": (4, 4), "x1.xmp2": (4, 4),
    "x1.xmc1": (2, 1), "x1.xmc2": (2, 1),
    "x1.xmm1": (6, 1), "x1.xmm2": (6, 1),
    "x1.xmk1": (2, 1), "x1.xmk2": (2, 1),
    "x1.xmu1": (1, 1), "x1.xmu2": (1, 1),
    "x1.xms1a": (2, 1), "x1.xms1b": (2, 1), "x1.xms2a": (2, 1), "x1.xms2b": (2, 1),
    "x1.xmsc1a": (4, 1), "x1.xmsc1b": (4, 1), "x1.xmsc2a": (4, 1), "x1.xmsc2b": (4, 1),
    "x1.xmpd1": (6, 1), "x1.xmpo1": (6, 1), "x1.xmpd2": (6, 1), "x1.xmpo2": (6, 1),
    "x1.xmpc1": (4, 1), "x1.xmpoc1": (4, 1), "x1.xmpc2": (4, 1), "x1.xmpoc2": (4, 1),
    "x2.xmt": (2, 1), "x2.xms": (2, 1), "x2.xmr": (2, 1),
}
# serpentine segments of the long sense resistors
SNAKE = {"x2.xrsp": 60, "x2.xrsn": 60}


# floorplan, as rows and columns of (device, unit)

def units_of(*names):
    return [(name, 0) for name in names]


INPUT_PAIR = column(  # common centroid: a b b a over b a a b
    row(*[(f"x1.xmp{side}", unit) for side, unit in ((2, 2), (1, 2), (1, 3), (2, 3))]),
    row(*[(f"x1.xmp{side}", unit) for side, unit in ((1, 0), (2, 0), (2, 1), (1, 1))]))

TRANSISTORS = column(
    row(*units_of("x1.xms1a", "x1.xmsc1a", "x1.xms1b", "x1.xmsc1b",
                  "x1.xmsc2b", "x1.xms2b", "x1.xmsc2a", "x1.xms2a")),
    # tune sources beside the masters, so each slave-gate net stays short
    row(*units_of("x1.xmu1", "x1.xmk1", "x1.xmc1", "x1.xmm1", "x1.xmm2", "x1.xmc2", "x1.xmk2", "x1.xmu2")),
    # tune resistors and degeneration beside the pair they serve
    row(*units_of("x1.xrt1", "x1.xrs1"), INPUT_PAIR, *units_of("x1.xrs2", "x1.xrt2")),
    row(*units_of("x1.xmpc1", "x1.xmpoc1", "x1.xmpd1", "x1.xmpo1",
                  "x1.xmpo2", "x1.xmpd2", "x1.xmpoc2", "x1.xmpc2")),
    row(*units_of("x1.xmt1", "x1.xmt2")))

COMMON_MODE = column(
    row(*units_of("x2.xmls", "x2.xmk", "x2.xmlr", "x2.xmq")),
    row(*units_of("x2.xrkp", "x2.xrbp", "x2.xrbn", "x2.xrkn")),
    row(*units_of("x2.xmt", "x2.xms", "x2.xmr", "x2.xmqd", "x2.xmb")))

# sense resistors with their ends towards the core, the sense capacitors between them
SENSE = row(("x2.xrsp", 0), column(*units_of("x2.xcsc", "x2.xcsn", "x2.xcsp"), gap=4),
            ("x2.xrsn", 0), gap=4)

FLOORPLAN = column(row(TRANSISTORS, COMMON_MODE, gap=4), SENSE, gap=4)

# ports on metal 3: edge and place along it, from the bottom or the left
PORTS = {"vss": ("left", 0.04), "vcns": ("left", 0.14), "vtn": ("left", 0.22), "vcn": ("left", 0.30),
         "inp": ("left", 0.40), "inn": ("left", 0.46), "vcp": ("left", 0.56), "vtp": ("left", 0.62),
         "vbp": ("left", 0.68), "vdd": ("left", 0.74),
         "outp": ("right", 0.06), "outn": ("right", 0.12), "vcm": ("right", 0.50),
         "sensep": ("right", 0.80), "sensen": ("right", 0.86)}


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4) or (len(sys.argv) == 4 and sys.argv[2] != "--png"):
        sys.exit(__doc__)
    build(sys.modules[__name__], sys.argv[1], sys.argv[3] if len(sys.argv) == 4 else None)
