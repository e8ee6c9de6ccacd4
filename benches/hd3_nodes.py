import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, distortion, spectrum, wrdata
from sabrel.errors import MeasureError

import hd3 as hd3_bench

# the hd3 bench's drive and record
F0, PERIODS, POINTS, MAX_STEP = hd3_bench.F0, hd3_bench.PERIODS, hd3_bench.POINTS, hd3_bench.MAX_STEP

# differential nodes: the filter's input pins, node A (first integrator) and node B (the output)
NODES = {"in": ("vinp", "vinn"), "a": ("xdut.ap", "xdut.an"), "out": ("voutp", "voutn")}


def tone():
    """The tone in Hz: --at tone_khz=F moves it, so that f/f0 can be held while the code changes."""
    text = os.environ.get("SIGNOFF_TONE_KHZ", "")
    if text == "":
        return F0
    try:
        value = float(text) * 1e3
    except ValueError:
        raise MeasureError(f"SIGNOFF_TONE_KHZ {text!r} is not a number")
    if not 10e3 <= value <= 1e6:
        raise MeasureError(f"tone {value:g} Hz outside 10 kHz to 1 MHz")
    return value


def measure(setting):
    code = hd3_bench.code_in_use(setting)
    f0 = tone()
    settle, capture, step, body = hd3_bench.tone_deck(setting, code, f0)
    data = "hd3_nodes.txt"
    saved = [f"v({node})" for pair in NODES.values() for node in pair]
    lets = [f"let {name}_d = v({p}) - v({n})" for name, (p, n) in NODES.items()]
    control = "\n".join([
        "set wr_vecnames", "set wr_singlescale",
        "save " + " ".join(saved),
        f"tran {step!r} {settle + capture!r} {settle!r} {MAX_STEP!r}",
        "linearize " + " ".join(saved),
        *lets,
        f"wrdata {data} " + " ".join(f"{name}_d" for name in NODES)])
    bench.run(setting, "hd3_nodes", bench.deck(setting, "hd3 at the filter's nodes, low range", body, control))

    record = wrdata.read(setting.folder / data, ["time"] + [f"{name}_d" for name in NODES])
    t = bench.uniform_record(record, settle, step, POINTS)
    first, third = {}, {}
    for name in NODES:
        v = record[f"{name}_d"][:POINTS]
        first[name] = spectrum.tone_phasor(t, v, f0)
        third[name] = spectrum.tone_phasor(t, v, 3 * f0)

    # the output's fundamental against the input's sets how much of G1's and G2's cubic is left
    h1 = first["out"] / first["in"]
    keeps, x, q = distortion.biquad_keeps(h1)
    hd3_out = abs(third["out"]) / abs(first["out"])
    figures = {"code": code,
               "tone_khz": f0 / 1e3,
               "hd3_out_dbc": spectrum.hd3_dbc(t, record["out_d"][:POINTS], f0, PERIODS),
               "hd3_a_dbc": distortion.dbc(abs(third["a"]) / abs(first["a"])),
               "hd3_in_dbc": distortion.dbc(abs(third["in"]) / abs(first["in"])),
               "out_over_in": abs(h1),
               "out_phase_deg": math.degrees(math.atan2(h1.imag, h1.real)),
               "a_over_in": abs(first["a"] / first["in"]),
               "tone_over_f0": x,
               "q": q,
               "biquad_keeps_db": distortion.dbc(keeps),
               "core_h3_implied_dbc": distortion.dbc(hd3_out / keeps),
               "fundamental_mvpp": 2 * abs(first["out"]) * 1e3}
    return figures


if __name__ == "__main__":
    bench.main(measure)
