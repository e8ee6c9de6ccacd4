import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, offset, printed, response, wrdata
from sabrel.errors import MeasureError

CODES = list(bench.CODES)
TARGET = bench.TARGET_HZ["low"]
SWEEP = f"20 {TARGET / 100:g} {TARGET * 10:g}"


def control(vdd, data):
    """Per code: operating point, then the coarse AC sweep; one session, one mismatch draw."""
    lines = ["set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for code in CODES:
        lines.append(bench.alter_code(code, vdd))
        lines.append("op")
        lines.append("print v(voutp) v(voutn)")
        lines.append(f"ac dec {SWEEP}")
        lines.append("let gain = vdb(voutp, voutn)")
        lines.append(f"wrdata {data} gain")
        lines.append("destroy all")
    return "\n".join(lines)


def converged(output):
    """Fail on an operating point that fell back to a transient one."""
    fallbacks = output.count("Transient op started")
    if fallbacks:
        raise MeasureError(f"offset: {fallbacks} operating points did not converge "
                           "(transient op fallback), see offset.log")


def measure(setting):
    data = setting.folder / "offset_ac.txt"
    if data.exists():
        data.unlink()
    text = bench.deck(setting, "offset and code search, low range",
                      bench.fixture(setting, "low", 0), control(setting.vdd, data.name))
    output = bench.run(setting, "offset", text)
    converged(output)

    # outputs per code, in session order
    found = printed.pairs(output)
    vp = [value for name, value in found if name == "v(voutp)"]
    vn = [value for name, value in found if name == "v(voutn)"]
    blocks = wrdata.read_many(data)
    if not len(vp) == len(vn) == len(blocks) == len(CODES):
        raise MeasureError(f"offset: {len(vp)}, {len(vn)} operating points and {len(blocks)} sweeps, "
                           f"expected {len(CODES)}")

    fc = [response.cutoff(block["frequency"], block["gain"]) for block in blocks]
    code = response.choose_code(CODES, fc, TARGET, require_rising=False)["code"]
    at = CODES.index(code)
    # below the op's precision
    offset_mv = round(offset.differential_mv(vp[at], vn[at]), 4) + 0.0
    return {"offset_mv": offset_mv,
            "offset_code": code}


if __name__ == "__main__":
    bench.main(measure)
