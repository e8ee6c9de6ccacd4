import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, spectrum, wrdata

F0 = 200e3
PEAK = 0.075  # per side, 150 mV differential
SETTLE_PERIODS = 3
PERIODS = 4
POINTS = 4096
# the step bounded by the record's own spacing, 4.88 ns (1024 points a period of the tone): against a
# 2 ns bound the model bench's tone read HD3 within 0.0002 dB and its swing within 4 ppm, in 54% of the
# cpu (tt, F43)
MAX_STEP = PERIODS / F0 / POINTS


def code_in_use(setting):
    """The low range's code: one given with --at code=N as it is, else the search's."""
    code = bench.forced_code()
    return bench.find_code(setting, "low")["code"] if code is None else code


def tone_deck(setting, code, f0):
    """The full-scale tone at f0 into the filter at a code: the record's settle, capture and step, settling
    SETTLE_PERIODS then whole periods, and the deck's body."""
    settle = SETTLE_PERIODS / f0
    capture = PERIODS / f0
    source = (f"sin(0 {PEAK:.6g} {f0:g})", f"sin(0 {-PEAK:.6g} {f0:g})")
    body = "\n".join([bench.fixture(setting, "low", code, source=source),
                      ".options reltol=1e-5 abstol=1e-13 vntol=1e-7"])
    return settle, capture, capture / POINTS, body


def measure(setting):
    code = code_in_use(setting)
    settle, capture, step, body = tone_deck(setting, code, F0)
    data = "hd3.txt"
    control = "\n".join([
        "set wr_vecnames", "set wr_singlescale",
        "save v(voutp) v(voutn)",
        f"tran {step!r} {settle + capture!r} {settle!r} {MAX_STEP!r}",
        "linearize v(voutp) v(voutn)",
        "let vout = v(voutp) - v(voutn)",
        f"wrdata {data} vout"])
    bench.run(setting, "hd3", bench.deck(setting, "hd3, low range", body, control))

    record = wrdata.read(setting.folder / data, ["time", "vout"])
    t = bench.uniform_record(record, settle, step, POINTS)
    v = record["vout"][:POINTS]
    fundamental = spectrum.tone_amplitude(t, v, F0)
    return {"hd3_dbc": spectrum.hd3_dbc(t, v, F0, PERIODS),
            "hd3_code": code,
            "fundamental_mvpp": 2 * fundamental * 1e3}


if __name__ == "__main__":
    bench.main(measure)
