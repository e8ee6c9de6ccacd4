"""The loop's temperature record at one condition, without mismatch: the filter's cutoff at every code in
both ranges, the master alone at the codes the logic's rule reaches at trim 8, the rule's pick, and the
cutoff error there, split into the master term and quantization as the loop bench splits them."""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, loop, offset, records, static
from sabrel.errors import MeasureError


def nominal(setting):
    """Refuse a mismatch sample: this record is the circuit without mismatch."""
    if offset.mismatch_on(setting.header.read_text()):
        raise MeasureError("loop_temps runs without mismatch, but the header draws it")
    if setting.temp is None:
        raise MeasureError("signoff gave no temperature")


def measure(setting):
    start = time.monotonic()
    nominal(setting)
    parameters = loop.rtl_parameters()
    shift = parameters["SHORT_SHIFT"]
    here = static.at_temperature(setting, setting.temp, "here")
    tune, core = static.parts(here)
    fc, reference, _, cpu = static.cutoffs(here, tune, core)
    master = static.Master(here, reference, tune)

    # the filter's own code is the first guess at the master's
    jobs, guesses = [], []
    for range_name in ("low", "high"):
        suffix = range_name.upper()
        jobs.append((parameters[f"K_{suffix}"], parameters[f"N_{suffix}"]))
        guesses.append(records.filter_code(fc[range_name], bench.TARGET_HZ[range_name]))
    master.measure(sum((records.first_codes(guess) for guess in guesses), []))
    picks = static.settle(master, jobs, shift)

    figures = {}
    for range_name, (k, n), guess, code in zip(("low", "high"), jobs, guesses, picks):
        target_hz = bench.TARGET_HZ[range_name]
        d, noise = static.counts(master.periods, k)
        for c in sorted(d):
            print(f"{range_name} range: code {c}: D {d[c]:.2f} (noise {noise[c]:.2f}), "
                  f"f_c {fc[range_name][c] / 1e6:.4f} MHz", file=sys.stderr)
        found = records.terms(d, fc[range_name], n, target_hz, code)
        # how far the target sits from the count halfway to the neighbour on its side: the counts the
        # loop's own reading may be off by before it picks the other code
        side = code + 1 if d[code] > n else code - 1
        figures[f"{range_name}_code"] = code
        figures[f"{range_name}_fc_mhz"] = fc[range_name][code] / 1e6
        figures[f"{range_name}_cutoff_error_pct"] = found["error_pct"]
        figures[f"{range_name}_master_code"] = found["master_code"]
        figures[f"{range_name}_master_pct"] = found["master_pct"]
        figures[f"{range_name}_quantization_pct"] = found["quantization_pct"]
        figures[f"{range_name}_filter_code"] = guess
        figures[f"{range_name}_counts"] = d[code]
        figures[f"{range_name}_target_counts"] = n
        figures[f"{range_name}_decision_margin"] = (abs((d[code] + d[side]) / 2 - n) if side in d
                                                    else abs(d[code] - n))
        figures[f"{range_name}_count_noise"] = max(noise.values())
    for range_name in ("low", "high"):
        for code in records.CODES:
            print(f"{range_name} range: code {code}: f_c {fc[range_name][code] / 1e6:.4f} MHz", file=sys.stderr)
    print(f"codes measured on the master: {sorted(master.periods)}", file=sys.stderr)
    figures["master_codes"] = len(master.periods)
    figures["master_sessions"] = master.sessions
    figures["draw_devices"] = master.checked
    figures["cutoffs_cpu_s"] = cpu
    figures["master_cpu_s"] = master.cpu
    figures["wall_s"] = time.monotonic() - start
    return figures


if __name__ == "__main__":
    bench.main(measure)
