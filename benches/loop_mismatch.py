"""The loop's mismatch record for one sample at tt (or the circuit without mismatch, as the record's
reference): the trim found at 27 C as a test program finds it, then the logic's rule with that trim and at
trim 8 at 27, -40 and 85 C, each temperature a header of its own that keeps the sample's seed."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, draws, loop, loop_rule, offset, records, static
from sabrel.errors import MeasureError

# the trim is found at room temperature, then held at the two ends
TEMPS = {"room": 27.0, "cold": -40.0, "hot": 85.0}
RANGES = ("low", "high")
ROUNDS = 8
# periods averaged at each threshold, as in the temperature record: with 32 the single periods' scatter on
# the 5 ns bound, 3 to 4 ns in a pattern that does not average down as one over the root of the count,
# read two adjacent codes 1.6 counts apart where they fall some 25 (main_auto at fast, F42)
PERIODS = static.PERIODS
# the filter's cutoff at every fourth code, then at every code within this many of where it meets the
# target: about 70 operating points a temperature, not 128 (within 0.03% of the full sweep at tt, the
# temperature record's tt run on ab532a5); the rule's picks, with master terms of ±15% and the trim's ±4%,
# stay within eight codes of that crossing
WINDOW = 12


def sample(setting):
    """The sample's seed, or 0 for the circuit without mismatch; a seed without a draw, or a draw without a
    seed, is refused."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    drawn = offset.mismatch_on(setting.header.read_text())
    if bool(seed) != drawn:
        raise MeasureError(f"signoff gave seed '{seed}' but the header {'draws' if drawn else 'draws no'} mismatch")
    return int(seed) if seed else 0


def trim_at_room(master, ranges, fc, shift):
    for _ in range(ROUNDS):
        try:
            return records.choose_trim([(master.table(k), n, step, fc[name], bench.TARGET_HZ[name])
                                        for name, (k, n, step) in ranges.items()], shift)
        except records.Unmeasured as missing:
            master.measure(missing.codes)
    raise MeasureError(f"the trim search did not close in {ROUNDS} master sessions")


def measure(setting):
    start = time.monotonic()
    seed = sample(setting)
    parameters = loop.rtl_parameters()
    shift = parameters["SHORT_SHIFT"]
    ranges = {name: (parameters[f"K_{name.upper()}"], parameters[f"N_{name.upper()}"],
                     parameters[f"TRIM_STEP_{name.upper()}"]) for name in RANGES}
    settings = {label: static.at_temperature(setting, temp, label) for label, temp in TEMPS.items()}
    tune, core = static.parts(settings["room"])

    fc, masters, references, core_draws, ac_cpu = {}, {}, {}, {}, 0.0
    core_difference = []
    for label, moved in settings.items():
        fc[label], references[label], core_draws[label], cpu = static.windowed_cutoffs(moved, tune, core, WINDOW)
        masters[label] = static.Master(moved, references[label], tune, PERIODS)
        ac_cpu += cpu
        # one sample holds one draw at every temperature: the whole tune part and the filter's first core
        # read alike
        draws.same(references["room"].tune_draw, references[label].tune_draw, f"{label} against room")
        draws.same(core_draws["room"], core_draws[label], f"{label} against room, the filter's first core")
        core_difference.append(static.core_difference_mv(references[label].tune_draw, core_draws[label]))
    # the master's core draws apart from the filter's cores in a sample, and alike without mismatch
    if (max(core_difference) > 0) != bool(seed):
        raise MeasureError(f"the master's core and the filter's first core differ by {max(core_difference):.4f} mV "
                           f"of delvto rms in {'sample ' + str(seed) if seed else 'the circuit without mismatch'}")

    # the trim at room temperature, from the filter's own codes
    room = masters["room"]
    room.measure(sum((records.first_codes(records.filter_code(fc["room"][name], bench.TARGET_HZ[name]))
                      for name in RANGES), []))
    trim = trim_at_room(room, ranges, fc["room"], shift)
    targets = {(name, trimmed): loop_rule.effective_target(n, trim if trimmed else records.NO_TRIM, step)
               for name, (k, n, step) in ranges.items() for trimmed in (True, False)}

    figures = {"seed": seed, "trim": trim, "periods": PERIODS}
    for label, master in masters.items():
        if label != "room":
            # the room's master code, moved by the filter's own move with temperature
            guesses = []
            for name in RANGES:
                k, n, step = ranges[name]
                target_hz = bench.TARGET_HZ[name]
                moved = (records.filter_code(fc[label][name], target_hz)
                         - records.filter_code(fc["room"][name], target_hz))
                guesses.append(records.estimate(room.table(k), targets[(name, True)]) + moved)
            master.measure(sum((records.first_codes(guess) for guess in guesses), []))
        jobs = [(name, trimmed) for name in RANGES for trimmed in (True, False)]
        picks = static.settle(master, [(ranges[name][0], targets[(name, trimmed)]) for name, trimmed in jobs], shift)
        for (name, trimmed), code in zip(jobs, picks):
            k = ranges[name][0]
            d, noise = static.counts(master.periods, k, PERIODS)
            found = records.terms(d, fc[label][name], targets[(name, trimmed)], bench.TARGET_HZ[name], code)
            prefix = f"{label}_{name}" + ("" if trimmed else "_untrimmed")
            figures[f"{prefix}_code"] = code
            figures[f"{prefix}_cutoff_error_pct"] = found["error_pct"]
            figures[f"{prefix}_master_pct"] = found["master_pct"]
            figures[f"{prefix}_quantization_pct"] = found["quantization_pct"]
            if trimmed:
                figures[f"{label}_{name}_filter_code"] = records.filter_code(fc[label][name], bench.TARGET_HZ[name])
                figures[f"{label}_{name}_count_noise"] = max(noise.values())
                # the master's codes are both ranges' codes; the filter's cutoff was swept about each
                # range's own target only (WINDOW), so a code outside that window has none
                for c in sorted(d):
                    swept = fc[label][name].get(c)
                    cutoff = f"f_c {swept / 1e6:.4f} MHz" if swept is not None else "f_c not swept"
                    print(f"{label}, {name} range: code {c}: D {d[c]:.2f} (noise {noise[c]:.2f}), {cutoff}",
                          file=sys.stderr)
        print(f"{label}: codes measured on the master: {sorted(master.periods)}", file=sys.stderr)

    for name in RANGES:
        for word in ("", "_untrimmed"):
            figures[f"worst_{name}{word}_pct"] = records.worst_of(
                figures[f"{label}_{name}{word}_cutoff_error_pct"] for label in masters)
    figures["draw_devices"] = min(master.checked for master in masters.values())
    figures["core_draw_difference_mv"] = max(core_difference)
    figures["master_codes"] = sum(len(master.periods) for master in masters.values())
    figures["master_sessions"] = sum(master.sessions for master in masters.values())
    figures["cutoffs_cpu_s"] = ac_cpu
    figures["master_cpu_s"] = sum(master.cpu for master in masters.values())
    figures["wall_s"] = time.monotonic() - start
    return figures


if __name__ == "__main__":
    bench.main(measure)
