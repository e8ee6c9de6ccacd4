"""The whole filter in automatic mode: the top cell with its master and tune_logic.sv in Icarus through
d_cosim, warm-started from a stored code, while the main bench's two tones run through it. The stored code is
the one the loop would hold at this corner and keep at its lock: the code nearest where the master alone at
the corner meets its target at trim 8, from static sweeps of the tune part (the long records' master deck).
Typed-in codes from tt left the filter ten codes from its code at the fast, cold crossing, where the
records, which end before the logic's first decision, then saw the filter at the wrong cutoff.

One transient a range. After the reset's release the logic waits START_CYCLES, then makes its first
measurement at the warm code: K periods of the master at its first threshold, the threshold switch, K
periods at the second, then its first decision. Each record is the main bench's: two periods of the
pass tone on 4096 points at 40 steps a period of the stop tone, read on exact bins as the main bench
reads it.

Low range: the transient runs past the threshold switch and the bench reads three records, one ending at
the switch (first threshold), one centred on it and one starting at it (second threshold), so it sees
the loop act, its threshold switch, and hold the warm code through it (368 s of CPU at tt, 461 s at
fast). High range: one record early in the measurement, at the first threshold, where the loop holds the
warm code and cannot move it yet (188 s at tt); records around its switch, 72 us after the release, took
536 s at tt against the 480 s that CI gives a range at a corner. The row takes the lowest rejection of a
range's records.

Neither range's records reach the logic's first decision, so neither shows the code move or hold after
it. The decision comes K (T1 + T2), about 150 us, into the measurement, about 175 us after the release,
and the whole filter costs about 4.4 s (low range) to 6 s (high range) of CPU a microsecond of transient
at tt (KLU), so records after it would take 800 to 1100 s a range. At a warm code that decision moves
the code in any case, since a warm start's walk first measures a neighbour. A code move, a threshold
change other than the one expected, a stopped master, a step above the records' bound, or a record at
one threshold that drifts fails, never becomes a figure.

Beside the tones it reads the master's lines at the output at each threshold: its harmonics h f0 and their
mixing with the tones, |h f0 +- f_pass| and |h f0 +- f_stop|, fitted together with the tones' products and
the floor between the lines, and prints the largest in dBc against the pass tone, and in the low range
each threshold's largest line read at the other threshold. With --master-off (the control configuration
sweeps/main_auto_control.toml, outside CI) the same deck runs in manual mode at the warm code with the
master off, and the same lines are read at the master's tt frequencies: what they read there is not the
master's."""
import copy
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, loop, records, spectrum, static, wrdata
from sabrel.bench import CLK_HZ, RELEASE_S
from sabrel.errors import MeasureError

MASTER_OFF = "--master-off" in sys.argv[1:]
# where the search for the stored code starts: the codes the loop holds at tt (loop bench)
TT_CODE = {"low": 16, "high": 32}
# the search measures two codes SPAN apart with the long records' 64 periods a threshold: on the 5 ns step
# bound single periods scatter by 3 to 4 ns in a pattern that the mean of 32 periods did not average down
# (at fast, codes 16 and 17 read D 989.2 and 990.8 where they fall some 25 counts apart, F42), while D falls
# some 60 to 90 counts over three codes
SPAN = 3
STORED_ROUNDS = 6
# the main bench's tones: f_c/10 and 5 f_c, 37.5 mV peak each side, antiphase, and its record: two
# periods of the pass tone on 4096 points, at 40 steps a period of the stop tone
TONE_PEAK = 0.0375
PERIODS = 2
POINTS = 4096
STEPS_A_STOP_PERIOD = 40
# the loop bench's step bound, for the master, outside the records
COARSE_STEP_S = bench.MASTER_STEP_S
# clocks from the reset's release to the first measurement: two through the reset's synchroniser, two
# through auto's, one to leave IDLE, START_CYCLES in START and one in DECIDE
CLOCKS_TO_MEASURE = 6
# where each range's records lie: from LEAD_S into the measurement, past its first two skipped periods,
# to past the threshold switch (low range, 368 s of CPU at tt, 461 s at fast), or one record from there
# (high range, 188 s at tt; records around its switch, 72 us after the release, took 536 s)
AROUND_SWITCH = {"low": True, "high": False}
LEAD_S = 1e-6
# The master's frequency at each threshold at the warm code is simulated first at the corner, on the tune
# part alone (the long records' master deck): the first places the threshold switch, SKIP_PERIODS + 1 + K
# of its periods into the measurement, and with the master off the lines are read at these. A frequency
# typed in from tt put the switch outside the records at the slow, hot crossing, where the master at
# code 16 runs slower (make crossings).
# The transient runs this share of that span past it, for the difference between the master alone and
# the master beside the filter, and a microsecond more costs about 4.5 s in the low range
SPREAD = 0.12
# the records' bound and the stop tone start this long before the recorded span; until then the stop
# tone is off, since it bounds the step by itself (the high range ran 8.2 s of CPU a microsecond before
# its record with it and 6.0 s without, tt); its onset and the error of the coarse steps decay at
# w_c/(2Q), e^-18 in 2 us at 2 MHz and Q 0.7
SETTLE_S = 2e-6
# products of the two tones left to the tones, up to this order
ORDER = 5
# the master's lines are read up to this multiple of f_c, where the record's bound gives ten steps a period
BAND_FC = 20
# the stop tone's amplitude may differ by this much between the halves of a record at one threshold: a
# tenth of a dB, far inside the rejection's margin, so that the record is one settled state
DRIFT_DB = 0.1


def temperature(setting):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", setting.header.read_text())
    if len(found) != 1:
        raise MeasureError(f"the header sets .temp {len(found)} times, expected once")
    return float(found[0])


def stored_code(setting, range_name, parameters):
    """The code nearest where the master alone meets the range's target at trim 8: D at two codes SPAN
    apart, linear in log D between them, measured again about the estimate until it lies within a code of
    them, then rounded. Returns the code, the fractional estimate, the sessions' cpu time and the periods
    of every code measured."""
    k = parameters[f"K_{range_name.upper()}"]
    n = parameters[f"N_{range_name.upper()}"]
    alone = copy.copy(setting)
    alone.label, alone.temp = f"stored_{range_name}", temperature(setting)
    tune, _ = static.parts(alone)
    found, cpu = {}, 0.0
    low = TT_CODE[range_name]

    for session in range(STORED_ROUNDS):
        codes = [code for code in (low, low + SPAN) if code not in found]
        if codes:
            # the round's codes in one session: in CI the bench's two ranges already run side by side
            # beside the loop bench's, and a session a code, side by side, made more processes than cores
            # and cost more cpu for the same work (F43)
            measured, short, _, used = static.master_codes(alone, codes, session, tune)
            cpu += used
            if short:
                # a slower master's periods, in a window twice as long, as the long records measure them
                again, still, _, used = static.master_codes(alone, short, f"{session}_longer", tune,
                                                            stretch=static.RETRY_STRETCH)
                cpu += used
                if still:
                    raise MeasureError(f"{range_name} range: the master alone's periods at codes {still} did not "
                                       f"fit a window {static.RETRY_STRETCH:g} times the usual")
                measured.update(again)
            found.update(measured)
        d = static.counts(found, k)[0]
        high = low + SPAN
        if not d[high] < d[low]:
            raise MeasureError(f"{range_name} range: D does not fall over codes {low} to {high}: {d[low]:.1f} and "
                               f"{d[high]:.1f}")
        guess = low + math.log(n / d[low]) / math.log(d[high] / d[low]) * SPAN
        if low - 1 <= guess <= high + 1:
            code = int(min(max(round(guess), records.CODES[0]), records.CODES[-1]))
            print(f"{range_name} range: stored code {code} (the master meets N = {n:g} at {guess:.2f}; D "
                  + ", ".join(f"{d[c]:.1f} at {c}" for c in sorted(d)) + ")", file=sys.stderr)
            return code, guess, cpu, found
        low = int(min(max(round(guess) - 1, records.CODES[0]), records.CODES[-1] - SPAN))
    raise MeasureError(f"{range_name} range: the master's target not within a code of two measured codes in "
                       f"{STORED_ROUNDS} sessions")


def master_alone(setting, range_name, warm, measured=None):
    """The master's frequency at the warm code at this corner: the tune part alone, as the long records
    measure it (static.master_deck), the mean of static.PERIODS periods after it has settled, in a window
    twice as long where a slower master's periods do not fit. At the first threshold only, which places
    the switch; at the second too with the master off, whose lines are read at both.

    Where the stored code's search measured the warm code (measured, its periods), those are the same
    deck's periods over the same windows, so they are taken and nothing is run again."""
    if measured is not None:
        print(f"{range_name} range: the master alone at code {warm} from the stored code's search", file=sys.stderr)
        return {"b1": 1 / measured["t1"], "b2": 1 / measured["t2"]} if MASTER_OFF else {"b1": 1 / measured["t1"]}
    vdd = setting.vdd
    data = setting.folder / f"master_{range_name}.txt"
    for stretch in (1.0, static.RETRY_STRETCH):
        body, switch = static.master_deck(setting, stretch)
        end = switch + static.SETTLE_S + static.PERIODS * static.PERIOD_LIMIT_S[1] * stretch if MASTER_OFF else switch
        data.unlink(missing_ok=True)
        control = [bench.alter_code(warm, vdd).replace("vcode", "vtc"), "save osc",
                   f"tran {static.STEP_S:g} {end:g}", "set wr_vecnames", "set wr_singlescale",
                   f"wrdata {data.name} v(osc)"]
        bench.run(setting, f"master_{range_name}",
                  bench.deck(setting, f"master alone at code {warm}", body, "\n".join(control)))
        block = wrdata.read(data, ["time", "v(osc)"])
        edges = loop.rising_edges(block["time"], block["v(osc)"], vdd / 2)
        try:
            t1, _ = records.periods(edges, static.ENABLE_S + static.SETTLE_S, switch, static.PERIODS)
            if MASTER_OFF:
                t2, _ = records.periods(edges, switch + static.SETTLE_S, end, static.PERIODS)
        except MeasureError as failure:
            print(f"{range_name} range, master alone, window x{stretch:g}: {failure}", file=sys.stderr)
            continue
        return {"b1": 1 / t1, "b2": 1 / t2} if MASTER_OFF else {"b1": 1 / t1}
    raise MeasureError(f"{range_name} range: the master alone at code {warm} did not give "
                       f"{static.PERIODS} periods at each threshold in a window of {static.RETRY_STRETCH:g} times")


def timing(range_name, parameters, master_hz):
    """Tones, step and bound, the span that is recorded, and where the threshold switch is expected, from
    the master's frequency at its first threshold."""
    f_c = bench.TARGET_HZ[range_name]
    f_pass, f_stop = f_c / 10, 5 * f_c
    capture = PERIODS / f_pass
    first = RELEASE_S + (parameters["START_CYCLES"] + CLOCKS_TO_MEASURE) / CLK_HZ
    count = (parameters["SKIP_PERIODS"] + 1 + parameters[f"K_{range_name.upper()}"]) / master_hz
    switch = first + count
    around = AROUND_SWITCH[range_name]
    start = first + LEAD_S
    stop = switch + SPREAD * count + capture if around else start + capture
    if (around and switch - SPREAD * count - capture < start) or (not around and stop >= switch - SPREAD * count):
        raise MeasureError(f"{range_name} range: the records would leave the first measurement")
    return {"f_pass": f_pass, "f_stop": f_stop, "switch": switch, "start": start, "stop": stop,
            "step": capture / POINTS, "bound": 1 / f_stop / STEPS_A_STOP_PERIOD, "fine_from": start - SETTLE_S,
            "around": around}


def compile_step_bound(setting):
    """benches/step_bound.va compiled by OpenVAF into the run folder."""
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on the path")
    osdi = setting.folder / "step_bound.osdi"
    osdi.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(bench.ROOT / "benches" / "step_bound.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed: {(done.stdout + done.stderr).strip()}")
    return osdi


def body(setting, range_name, vvp, when):
    vdd = setting.vdd
    f_pass, f_stop, fine = when["f_pass"], when["f_stop"], when["fine_from"]
    # the stop tone from fine_from on, each side starting at zero
    tones = [f"sin(0 {TONE_PEAK} {f_pass:g})", f"sin(0 {TONE_PEAK} {f_stop:g} {fine:.9g})"]
    antiphase = [f"sin(0 {-TONE_PEAK} {f_pass:g})", f"sin(0 {-TONE_PEAK} {f_stop:g} {fine:.9g})"]
    lines = [f"vdd vdd 0 {vdd}",
             "iref vdd iref 10u",
             *bench.automatic_mode(vdd, range_name, when["warm"], vvp, auto=not MASTER_OFF),
             *bench.driving_stage((tones, antiphase)),
             "clocked locked 0 5f",
             "xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 clk auto rst_n "
             "trim3 trim2 trim1 trim0 locked iref vdd 0 sabrel",
             "* the records' step bound from fine_from on, a simulator control outside the circuit",
             f"vwindow window 0 pwl(0 0 {fine:.9g} 0 {fine + 1e-9:.9g} 1)",
             f".model record_bound step_bound bound={when['bound']:.6g}",
             "nbound window record_bound",
             # KLU: the whole filter's transient in three quarters of the sparse solver's time (tt)
             ".options klu"]
    return "\n".join(lines)


def run_range(setting, range_name, vvp, osdi, when):
    vdd = setting.vdd
    states = f"auto_{range_name}.txt"
    data = f"tones_{range_name}.txt"
    for name in (states, data):
        (setting.folder / name).unlink(missing_ok=True)
    control = "\n".join([
        # the a-devices would hold trtol at 1; 7 is the default that the filter's benches use
        "set xtrtol=7",
        "save voutp voutn locked xdut.osc xdut.beta_sel xdut.tc5 xdut.tc4 xdut.tc3 xdut.tc2 xdut.tc1 xdut.tc0",
        f"tran {when['step']:.15g} {when['stop']:.15g} {when['start']:.15g} {COARSE_STEP_S:g}",
        f"let codev = (32 * v(xdut.tc5) + 16 * v(xdut.tc4) + 8 * v(xdut.tc3) + 4 * v(xdut.tc2) + 2 * v(xdut.tc1)"
        f" + v(xdut.tc0)) / {vdd:g}",
        "set wr_vecnames", "set wr_singlescale",
        f"wrdata {states} v(xdut.osc) v(xdut.beta_sel) v(locked) codev",
        "linearize v(voutp) v(voutn)",
        "let vout = v(voutp) - v(voutn)",
        f"wrdata {data} vout"])
    mode = "manual mode, master off" if MASTER_OFF else "automatic mode"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    began = time.monotonic()
    bench.run(setting, f"auto_{range_name}",
              bench.deck(setting, f"whole filter in {mode}, two tones, {range_name} range",
                         body(setting, range_name, vvp, when), control, osdi=[osdi]))
    wall = time.monotonic() - began
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    record = wrdata.read(setting.folder / states, ["time", "v(xdut.osc)", "v(xdut.beta_sel)", "v(locked)", "codev"])
    tones = wrdata.read(setting.folder / data, ["time", "vout"])
    return record, tones, cpu, wall


def loop_state(range_name, record, when, vdd, skip_after, alone):
    """The code, threshold and locked flag through the recorded span, the threshold switch, and the
    master's frequency at each threshold; anything that spoils the records is a failure."""
    t = record["time"]
    # the first and last points that ngspice keeps lie within one step of the records' bound of their ends
    slack = max(when["step"], when["bound"]) * (1 + 1e-6)
    if not (t[0] <= when["start"] + slack and t[-1] >= when["stop"] - slack):
        raise MeasureError(f"{range_name} range: the states span {t[0]:g} to {t[-1]:g} s, not the records' "
                           f"{when['start']:g} to {when['stop']:g} s")
    largest = float(np.max(np.diff(t)))
    # the times are printed to ten digits, about 1e-15 s at 25 us, some 2e-6 of a 0.5 ns step
    if largest > when["bound"] * (1 + 1e-4):
        raise MeasureError(f"{range_name} range: a step of {largest * 1e9:.4g} ns in the records, above their "
                           f"bound of {when['bound'] * 1e9:.4g} ns")
    codes = np.rint(record["codev"]).astype(int)
    beta = np.rint(record["v(xdut.beta_sel)"] / vdd).astype(int)
    locked = record["v(locked)"] > vdd / 2
    moves = int(np.count_nonzero(np.diff(codes)))
    if moves or codes[0] != when["warm"]:
        raise MeasureError(f"{range_name} range: the code went {codes[0]} to {codes[-1]} with {moves} moves in the "
                           f"records, not the warm code {when['warm']} throughout; a move spoils their "
                           "coherence")
    changes = np.nonzero(np.diff(beta))[0]
    expected = 1 if when["around"] and not MASTER_OFF else 0
    if len(changes) != expected or beta[0] != 0:
        raise MeasureError(f"{range_name} range: the threshold changed {len(changes)} times in the recorded span, "
                           f"from threshold {beta[0] + 1}, not {expected} times from the first: it changed at "
                           f"{', '.join(f'{t[i] * 1e6:.3f}' for i in changes) or 'no time'} us, the switch was "
                           f"expected at {when['switch'] * 1e6:.3f} us")
    figures = {f"{range_name}_warm_code": when["warm"],
               f"{range_name}_code_start": codes[0],
               f"{range_name}_code_end": codes[-1],
               f"{range_name}_locked_start": int(locked[0]),
               f"{range_name}_locked_end": int(locked[-1]),
               f"{range_name}_largest_step_ns": largest * 1e9}
    edges = loop.rising_edges(t, record["v(xdut.osc)"], vdd / 2)
    if MASTER_OFF:
        if len(edges):
            raise MeasureError(f"{range_name} range: osc rose {len(edges)} times with the master off")
        switch = when["switch"] if when["around"] else None
        return figures, switch, dict(alone)
    switch = None
    spans = [(0, t[0], t[-1], 0)]
    if changes.size:
        i = changes[0]
        level = record["v(xdut.beta_sel)"]
        switch = t[i] + (vdd / 2 - level[i]) * (t[i + 1] - t[i]) / (level[i + 1] - level[i])
        figures[f"{range_name}_switch_us"] = switch * 1e6
        figures[f"{range_name}_switch_offset_us"] = (switch - when["switch"]) * 1e6
        # after the switch the periods that the logic skips are skipped
        spans = [(0, t[0], switch, 0), (1, switch, t[-1], skip_after)]
    frequency = {}
    for b, lo, hi, skip in spans:
        inside = edges[(edges > lo) & (edges < hi)][skip:]
        if len(inside) < 5:
            raise MeasureError(f"{range_name} range: the master ran {max(len(inside) - 1, 0)} periods at threshold "
                               f"{b + 1} in the records")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        frequency[f"b{b + 1}"] = 1 / period
        figures[f"{range_name}_master_b{b + 1}_mhz"] = 1e-6 / period
        figures[f"{range_name}_master_b{b + 1}_periods"] = len(inside) - 1
    return figures, switch, frequency


def tones(grid, v, f_pass, f_stop):
    """The two tones on the record's exact bins, as the main bench reads them, and the stop tone's change
    from the record's first half to its second, each half one period of the pass tone."""
    pass_amplitude = spectrum.tone_amplitude(grid, v, f_pass)
    stop_amplitude = spectrum.tone_amplitude(grid, v, f_stop)
    half = len(v) // 2
    halves = [spectrum.tone_amplitude(grid[i:i + half], v[i:i + half], f_stop) for i in (0, half)]
    return pass_amplitude, stop_amplitude, 20 * np.log10(halves[1] / halves[0])


def master_lines(range_name, name, grid, v, f0, f_pass, f_stop, pass_amplitude):
    """The master's largest line at the output, its largest own harmonic and the floor, in dBc, and the
    lines that were fitted with their amplitudes."""
    bin_hz = 1 / (len(grid) * (grid[1] - grid[0]))
    f_max = BAND_FC * bench.TARGET_HZ[range_name]
    products, lines, between, left_out = spectrum.master_lines(f0, f_pass, f_stop, f_max, bin_hz, ORDER)
    if not lines or not between:
        raise MeasureError(f"{range_name} range, {name}: no line of the master up to {f_max / 1e6:.0f} MHz is apart "
                           "from the tones' products")
    amplitudes = spectrum.fit_lines(grid, v, products + [f for f, *_ in lines] + between)
    master = amplitudes[len(products):len(products) + len(lines)]
    floor = amplitudes[len(products) + len(lines):]
    prefix = f"{range_name}_master_{name}"
    largest = int(np.argmax(master))
    f, h, m, n = lines[largest]
    figures = {f"{prefix}_dbc": 20 * np.log10(master[largest] / pass_amplitude),
               f"{prefix}_line_mhz": f / 1e6,
               f"{prefix}_harmonic": h,
               f"{prefix}_pass_mix": m,
               f"{prefix}_stop_mix": n,
               f"{range_name}_floor_{name}_dbc": 20 * np.log10(np.median(floor) / pass_amplitude),
               f"{prefix}_left_out": len(left_out)}
    own = [i for i, (_, _, m, n) in enumerate(lines) if m == 0 and n == 0]
    if own:
        direct = max(own, key=lambda i: master[i])
        figures[f"{prefix}_own_dbc"] = 20 * np.log10(master[direct] / pass_amplitude)
        figures[f"{prefix}_own_harmonic"] = lines[direct][1]
    for i in np.argsort(-master)[:5]:
        f, h, m, n = lines[i]
        print(f"{range_name} range, {name}: line at {f / 1e6:.4f} MHz, |{h} f0 {m:+d} f_pass {n:+d} f_stop|, "
              f"{20 * np.log10(master[i] / pass_amplitude):.1f} dBc", file=sys.stderr)
    print(f"{range_name} range, {name}: master at {f0 / 1e6:.4f} MHz; {len(lines)} of its lines read up to "
          f"{f_max / 1e6:.0f} MHz, {len(left_out)} left out on the tones' products of order {ORDER}",
          file=sys.stderr)
    return figures, products, lines[largest][0]


def line_elsewhere(grid, v, f, products, pass_amplitude):
    """A line's frequency read in another record, fitted with the tones' products alone, in dBc: a line
    that the master makes at one threshold is not there at the other, and the other threshold's own lines
    near it can only raise the reading. None when the frequency lies on a product."""
    guard = spectrum.MIN_SEPARATION_BINS / (len(grid) * (grid[1] - grid[0]))
    if any(abs(f - g) < guard for g in products):
        return None
    amplitudes = spectrum.fit_lines(grid, v, products + [f])
    return 20 * np.log10(amplitudes[-1] / pass_amplitude)


def measure_range(setting, range_name, vvp, osdi, parameters):
    warm, guess, stored_cpu, measured = stored_code(setting, range_name, parameters)
    alone = master_alone(setting, range_name, warm, measured.get(warm))
    when = timing(range_name, parameters, alone["b1"])
    when["warm"] = warm
    f_pass, f_stop = when["f_pass"], when["f_stop"]
    record, data, cpu, wall = run_range(setting, range_name, vvp, osdi, when)
    figures = {f"{range_name}_cpu_s": cpu, f"{range_name}_wall_s": wall,
               f"{range_name}_stored_code_estimate": guess, f"{range_name}_stored_cpu_s": stored_cpu,
               f"{range_name}_step_bound_ns": when["bound"] * 1e9,
               **{f"{range_name}_master_alone_{name}_mhz": value / 1e6 for name, value in alone.items()}}
    state, switch, frequency = loop_state(range_name, record, when, setting.vdd, parameters["SKIP_PERIODS"], alone)
    figures.update(state)

    # the linearized span, and the records on its grid: around the switch, one ending at it, one centred
    # on it and one starting at it; else one record at the first threshold
    available = int(round((when["stop"] - when["start"]) / when["step"]))
    grid = bench.uniform_record(data, when["start"], when["step"], available)
    v = data["vout"][:available]
    if switch is None:
        starts = {"b1": 0}
    else:
        at = int(np.searchsorted(grid, switch))
        starts = {"b1": at - POINTS, "switch": at - POINTS // 2, "b2": at}
    if min(starts.values()) < 0 or max(starts.values()) + POINTS > available:
        raise MeasureError(f"{range_name} range: the switch at {switch * 1e6:.3f} us leaves no whole record on "
                           f"either side within {when['start'] * 1e6:.3f} to {when['stop'] * 1e6:.3f} us")
    parts = {name: slice(at, at + POINTS) for name, at in starts.items()}
    rejections, passes, amplitude, products, largest = [], [], {}, {}, {}
    for name, part in parts.items():
        pass_amplitude, stop_amplitude, drift = tones(grid[part], v[part], f_pass, f_stop)
        amplitude[name] = pass_amplitude
        rejections.append(20 * np.log10(pass_amplitude / stop_amplitude))
        passes.append(20 * np.log10(pass_amplitude / (2 * TONE_PEAK)))
        figures[f"reject_{range_name}_{name}_db"] = rejections[-1]
        figures[f"pass_{range_name}_{name}_db"] = passes[-1]
        figures[f"{range_name}_{name}_record_start_us"] = grid[part][0] * 1e6
        figures[f"{range_name}_{name}_stop_step_db"] = drift
        if name == "switch":
            continue
        if abs(drift) > DRIFT_DB:
            raise MeasureError(f"{range_name} range, {name}: the stop tone moved {drift:.3f} dB between the record's "
                               f"halves, more than {DRIFT_DB} dB: the record is not one settled state")
        found, products[name], largest[name] = master_lines(range_name, name, grid[part], v[part], frequency[name],
                                                            f_pass, f_stop, pass_amplitude)
        figures.update(found)
    # each threshold's largest line read at the other threshold
    if "b2" in parts:
        for name, other in (("b1", "b2"), ("b2", "b1")):
            elsewhere = line_elsewhere(grid[parts[other]], v[parts[other]], largest[name], products[other],
                                       amplitude[other])
            if elsewhere is not None:
                figures[f"{range_name}_master_{name}_line_in_{other}_dbc"] = elsewhere
    figures[f"reject_{range_name}_db"] = min(rejections)
    figures[f"pass_{range_name}_db"] = min(passes)
    figures[f"{range_name}_master_dbc"] = max(figures[f"{range_name}_master_{name}_dbc"] for name in products)
    return figures


def measure(setting):
    vvp = bench.compile_logic(setting)
    osdi = compile_step_bound(setting)
    parameters = loop.rtl_parameters()
    figures = {}
    # the two ranges are two transients, run side by side, each a process of its own so that each
    # counts its own ngspice's cpu time
    with ProcessPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(measure_range, setting, range_name, vvp, osdi, parameters)
                for range_name in ("low", "high")]
        for run in runs:
            figures.update(run.result())
    figures["reject_db"] = min(figures["reject_low_db"], figures["reject_high_db"])
    figures["master_dbc"] = max(figures["low_master_dbc"], figures["high_master_dbc"])
    # the transients and the stored code's search
    figures["cpu_s"] = sum(figures[f"{name}_{part}_s"] for name in ("low", "high") for part in ("cpu", "stored_cpu"))
    return figures


if __name__ == "__main__":
    bench.main(measure)
