"""A range's target is the count the logic reads where the filter meets its cutoff at tt:
N = K * (T2 - T1) * f_clk, with T2 - T1 fitted exponentially in the code and the code found in log f_c.
The trim step is 0.5% of f_c in counts. The logic holds both as parameters; this bench prints them."""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, loop, response
from sabrel.errors import MeasureError

CLK_HZ = bench.CLK_HZ
# codes about each range's tt code in use, 16 and 32, wide enough to bracket the target
CODES = {"low": list(range(13, 20)), "high": list(range(28, 37))}
# periods counted at each threshold, after the master has run 2 us at that threshold
PERIODS = 32
STEP_S = bench.MASTER_STEP_S
TRIM_PCT = 0.5


def master_periods(setting, code):
    """The master alone at one code: its mean period at beta1 and at beta2, in seconds."""
    vdd = setting.vdd
    body = [f"vdd vdd 0 {vdd}", "iref vdd iref 10u"]
    body += [f"vtc{bit} tc{bit} 0 {value * vdd}" for bit, value in enumerate(bench.code_bits(code))]
    body += [f"ven master_en 0 pwl(0 0 1u 0 1.001u {vdd})",
             f"vbeta beta_sel 0 pwl(0 0 13u 0 13.001u {vdd})",
             "cosc osc 0 5f",
             "xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd 0 sabrel_tune"]
    control = ["save osc",
               # the loop bench's step bound, so the counts are those the loop bench reads
               f"tran {STEP_S:g} 40u",
               f"meas tran t1a when v(osc)={vdd / 2:g} rise=1 from=3u",
               f"meas tran t1b when v(osc)={vdd / 2:g} rise={PERIODS + 1} from=3u",
               f"meas tran t2a when v(osc)={vdd / 2:g} rise=1 from=15u",
               f"meas tran t2b when v(osc)={vdd / 2:g} rise={PERIODS + 1} from=15u"]
    name = f"master_{code}"
    output = bench.run(setting, name, bench.deck(setting, f"master alone at code {code}", "\n".join(body),
                                                 "\n".join(control)))
    found = {}
    for row in output.splitlines():
        parts = row.split()
        if len(parts) >= 3 and parts[0] in ("t1a", "t1b", "t2a", "t2b") and parts[1] == "=":
            found[parts[0]] = float(parts[2])
    if len(found) != 4:
        raise MeasureError(f"{name}: found {sorted(found)} of t1a, t1b, t2a, t2b")
    if not found["t1b"] < 13e-6:
        raise MeasureError(f"{name}: the beta1 periods ran past the switch to beta2")
    return code, (found["t1b"] - found["t1a"]) / PERIODS, (found["t2b"] - found["t2a"]) / PERIODS


def cutoffs(setting, range_name):
    target = bench.TARGET_HZ[range_name]
    blocks = bench.sweep(setting, range_name, CODES[range_name], f"200 {target / 100:g} {target * 10:g}",
                         f"fixed_{range_name}")
    return range_name, [response.cutoff(block["frequency"], block["gain"]) for block in blocks]


def measure(setting):
    parameters = loop.rtl_parameters()
    with ProcessPoolExecutor(max_workers=4) as pool:
        sweeps = [pool.submit(cutoffs, setting, name) for name in CODES]
        masters = [pool.submit(master_periods, setting, code) for code in sorted(set(sum(CODES.values(), [])))]
        fc = dict(run.result() for run in sweeps)
        periods = {code: (t1, t2) for code, t1, t2 in (run.result() for run in masters)}
    figures = {}
    for range_name, codes in CODES.items():
        suffix = range_name.upper()
        target_hz = bench.TARGET_HZ[range_name]
        difference = [periods[code][1] - periods[code][0] for code in codes]
        for code, value, f in zip(codes, difference, fc[range_name]):
            print(f"{range_name} range: code {code}: periods {periods[code][0] * 1e9:.2f} and "
                  f"{periods[code][1] * 1e9:.2f} ns, difference {value * 1e9:.2f} ns, f_c {f / 1e6:.4f} MHz",
                  file=sys.stderr)
        code = loop.fractional_code(codes, list(np.log(fc[range_name])), np.log(target_hz))
        if code is None:
            raise MeasureError(f"{range_name} range: the swept codes do not bracket {target_hz / 1e6:g} MHz")
        slope, offset = np.polyfit(codes, np.log(difference), 1)
        misfit = np.max(np.abs(np.log(difference) - np.polyval([slope, offset], codes)))
        fc_slope = np.polyfit(codes, np.log(fc[range_name]), 1)[0]
        k = parameters[f"K_{suffix}"]
        counts = k * np.exp(np.polyval([slope, offset], code)) * CLK_HZ
        figures[f"{range_name}_code"] = code
        figures[f"{range_name}_target_counts"] = counts
        figures[f"{range_name}_difference_step_pct"] = 100 * (np.exp(slope) - 1)
        figures[f"{range_name}_difference_misfit_pct"] = 100 * misfit
        figures[f"{range_name}_fc_step_pct"] = 100 * (np.exp(fc_slope) - 1)
        figures[f"{range_name}_trim_step_counts"] = counts * TRIM_PCT / 100 * abs(slope) / fc_slope
        figures[f"{range_name}_logic_target"] = parameters[f"N_{suffix}"]
        figures[f"{range_name}_logic_trim_step"] = parameters[f"TRIM_STEP_{suffix}"]
    return figures


if __name__ == "__main__":
    bench.main(measure)
