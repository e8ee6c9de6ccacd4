"""Static sweeps for the loop's long records: the filter's cutoff at every code in both ranges in one ngspice
session, and the master alone at the codes the logic's rule reaches, in sessions of a few codes. Every session
prints the tune part's lines and the mismatch draw of its devices, so that the sessions of one condition are
checked to hold one circuit and one draw."""
import copy
import math
import re
import resource
import sys

import numpy as np

from . import bench, draws, loop, records, response, wrdata
from .errors import MeasureError

CLK_HZ = bench.CLK_HZ
# the loop bench's step bound, so that the counts are those the loop reads
STEP_S = bench.MASTER_STEP_S
ENABLE_S = 1e-6
# the master runs 2 us at each threshold before its periods are taken, as in the loop_targets bench
SETTLE_S = 2e-6
# periods averaged at each threshold. On the 5 ns bound single periods scatter by 3 to 4 ns (1.5%), so the
# mean of 16 read D to about 3.7 counts low and 5 high at tt (count_noise, borne out by the two halves of a
# window), more than a trim step; 64 take it to about 2 and 2.5 counts, 0.2 and 0.4% of f_c
PERIODS = 64
# the window a period may take at beta1 and beta2 at the codes about the targets, where T1 is about 275 ns
# and T2 about 680 ns at tt; a code whose periods do not fit is measured again in a window twice as long
PERIOD_LIMIT_S = {0: 0.36e-6, 1: 0.80e-6}
RETRY_STRETCH = 2.0
LINES = ("vbp", "vcn", "vcns", "vcp", "vcm", "vtp", "vtn")
# the tune part's lines at one code read alike in the filter's deck and the master's when both hold one
# circuit: 10 uV, well under the 1 mV that one code step moves vtp by
SAME_V = 1e-5
CHECK_CODE = 63
# points a decade of the cutoff sweeps: at tt, codes 10 to 19, 50 points read f_c within 0.02% of 100;
# the operating point at each code, not the points, sets the session's time
AC_POINTS = 100
TEMP_LINE = re.compile(r"(?m)^\.temp\s+\S+[ \t]*$")
# where the tune part and one filter core sit in each deck
FILTER_TUNE = "xdut.x1.xtune"
FILTER_CORE = "xdut.x1.xg1"
MASTER_TUNE = "xtune"
# the master's own core, below the tune part
MASTER_CORE = "xmaster.xcore."


def at_temperature(setting, temp, label):
    """The setting with its header's temperature replaced; the seed, the models and the netlist stay, so
    a mismatch sample keeps its draw (checked on the devices' delvto by the benches)."""
    text = setting.header.read_text()
    if len(TEMP_LINE.findall(text)) != 1:
        raise MeasureError(f"the header sets .temp {len(TEMP_LINE.findall(text))} times, expected once")
    moved = copy.copy(setting)
    moved.header = setting.folder / f"header_{label}.spice"
    moved.header.write_text(TEMP_LINE.sub(f".temp {temp:g}", text))
    moved.temp = temp
    moved.label = label
    return moved


def parts(setting):
    """The kit MOS devices of the tune part (below its instance) and of one core, from the run's netlists."""
    table = draws.subcircuits(setting.netlist.read_text(), bench.top_text())
    tune = draws.devices(table, "sabrel_tune")
    core = draws.devices(table, "gm_core")
    inside = [(path, device) for path, device in tune if path.startswith(MASTER_CORE)]
    if len(inside) != len(core):
        raise MeasureError(f"the master's core holds {len(inside)} kit MOS devices, gm_core {len(core)}")
    return tune, core


def timed(setting, name, text):
    """bench.run with the ngspice run's own cpu time."""
    return bench.run_timed(setting, name, text)


def filter_node(line):
    # vcm is a port of the filter's open cell, so its net is the top's own
    return line if line == "vcm" else f"xdut.x1.{line}"


def tune_lines(output, nodes, code):
    """The printed op values of the tune part's lines."""
    found = {}
    for line, node in zip(LINES, nodes):
        values = [float(row.split("=")[1]) for row in output.splitlines()
                  if row.strip().lower().startswith(f"v({node}) =")]
        if len(values) != 1:
            raise MeasureError(f"{len(values)} readings of v({node}) at code {code}, expected 1")
        found[line] = values[0]
    return found


class Record:
    """What one deck of a condition held: the tune lines at CHECK_CODE and the tune part's draw."""

    def __init__(self, lines, tune_draw):
        self.lines, self.tune_draw = lines, tune_draw


def cutoffs(setting, tune, core):
    """f_c of every code in both ranges in one session; the tune lines' op at CHECK_CODE, the tune part's
    draw and that of the filter's first core."""
    data = setting.folder / f"cutoffs_{setting.label}.txt"
    data.unlink(missing_ok=True)
    vdd = setting.vdd
    control = ["set wr_vecnames", "set wr_singlescale", "set appendwrite",
               bench.alter_code(CHECK_CODE, vdd), "op",
               *[f"print v({filter_node(line)})" for line in LINES],
               *draws.print_lines(FILTER_TUNE, tune), *draws.print_lines(FILTER_CORE, core)]
    for range_name in ("low", "high"):
        target = bench.TARGET_HZ[range_name]
        control.append(f"alter vrange dc = {bench.RANGE_LEVEL[range_name] * vdd}")
        for code in records.CODES:
            control += [bench.alter_code(code, vdd), f"ac dec {AC_POINTS} {target / 100:g} {target * 10:g}",
                        "let gain = vdb(voutp, voutn)", f"wrdata {data.name} gain", "destroy all"]
    name = f"cutoffs_{setting.label}"
    output, cpu = timed(setting, name, bench.deck(setting, f"cutoff at every code, {setting.temp:g} C",
                                                  bench.fixture(setting, "low", 0), "\n".join(control)))
    if "Transient op started" in output:
        raise MeasureError(f"{name}: an operating point did not converge, see {name}.log")
    blocks = wrdata.read_many(data)
    if len(blocks) != 2 * len(records.CODES):
        raise MeasureError(f"{name}: {len(blocks)} sweeps written, expected {2 * len(records.CODES)}")
    fc = {}
    for k, range_name in enumerate(("low", "high")):
        part = blocks[k * len(records.CODES):(k + 1) * len(records.CODES)]
        fc[range_name] = {code: response.cutoff(block["frequency"], block["gain"])
                          for code, block in zip(records.CODES, part)}
        fall = response.first_fall(list(records.CODES), [fc[range_name][c] for c in records.CODES])
        if fall is not None:
            raise MeasureError(f"{range_name} range at {setting.temp:g} C: f_c does not rise with the code at {fall}")
    record = Record(tune_lines(output, [filter_node(line) for line in LINES], CHECK_CODE),
                    draws.read(output, FILTER_TUNE, tune))
    return fc, record, draws.read(output, FILTER_CORE, core), cpu


def windowed_cutoffs(setting, tune, core, window, coarse=4):
    """cutoffs() at every coarse-th code and code 63, then at every code within window codes of where
    f_c crosses the range's target, in one pipe-mode session; the same figures at the codes swept, the
    codes outside the window left out (the mismatch record, whose master terms stay within a few codes)."""
    vdd = setting.vdd
    name = f"cutoffs_{setting.label}"
    path = setting.folder / f"{name}.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    fc = {}
    with bench.Session(setting, name, f"cutoff about the target, {setting.temp:g} C",
                       bench.fixture(setting, "low", 0)) as session:
        output = session.do([bench.alter_code(CHECK_CODE, vdd), "op",
                             *[f"print v({filter_node(line)})" for line in LINES],
                             *draws.print_lines(FILTER_TUNE, tune), *draws.print_lines(FILTER_CORE, core)])
        for range_name in ("low", "high"):
            target = bench.TARGET_HZ[range_name]
            session.do([f"alter vrange dc = {bench.RANGE_LEVEL[range_name] * vdd}"])

            def sweep(codes):
                path.unlink(missing_ok=True)
                lines = ["set wr_vecnames", "set wr_singlescale", "set appendwrite"]
                for code in codes:
                    lines += [bench.alter_code(code, vdd), f"ac dec {AC_POINTS} {target / 100:g} {target * 10:g}",
                              "let gain = vdb(voutp, voutn)", f"wrdata {path.name} gain", "destroy all"]
                if "Transient op started" in session.do(lines):
                    raise MeasureError(f"{name}: an operating point did not converge, see {name}.log")
                blocks = wrdata.read_many(path)
                if len(blocks) != len(codes):
                    raise MeasureError(f"{name}: {len(blocks)} sweeps written, expected {len(codes)}")
                return {code: response.cutoff(block["frequency"], block["gain"]) for code, block in zip(codes, blocks)}

            found = sweep(sorted(set(range(0, records.CODES[-1] + 1, coarse)) | {records.CODES[-1]}))
            # where f_c crosses the target, linear in log f between the two coarse codes about it
            coarse_codes = sorted(found)
            middle = next((a + (math.log(target / found[a]) / math.log(found[b] / found[a])) * (b - a)
                           for a, b in zip(coarse_codes, coarse_codes[1:]) if found[a] <= target <= found[b]), None)
            if middle is None:
                raise MeasureError(f"{name}: the {range_name} range's cutoff does not cross {target / 1e6:g} MHz "
                                   f"over codes {coarse_codes[0]} to {coarse_codes[-1]}")
            found.update(sweep([c for c in records.CODES if abs(c - middle) <= window and c not in found]))
            codes = sorted(found)
            fall = response.first_fall(codes, [found[c] for c in codes])
            if fall is not None:
                raise MeasureError(f"{range_name} range at {setting.temp:g} C: f_c does not rise with the code at {fall}")
            fc[range_name] = found
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    record = Record(tune_lines(output, [filter_node(line) for line in LINES], CHECK_CODE),
                    draws.read(output, FILTER_TUNE, tune))
    return fc, record, draws.read(output, FILTER_CORE, core), cpu


def master_deck(setting, stretch, count=PERIODS):
    vdd = setting.vdd
    switch = ENABLE_S + SETTLE_S + count * PERIOD_LIMIT_S[0] * stretch
    lines = [f"vdd vdd 0 {vdd}", "iref vdd iref 10u"]
    lines += [f"vtc{bit} tc{bit} 0 0" for bit in range(6)]
    lines += [f"ven master_en 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 1e-9:g} {vdd})",
              f"vbeta beta_sel 0 pwl(0 0 {switch:g} 0 {switch + 1e-9:g} {vdd})",
              "cosc osc 0 5f",
              # the tune part alone, the first kit devices of the deck as it holds the first of the filter's,
              # so that a mismatch sample draws them alike in both decks (checked on every device's delvto)
              "xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd 0 "
              "sabrel_tune"]
    return "\n".join(lines), switch


def master_codes(setting, codes, tag, tune, stretch=1.0, count=PERIODS):
    """The master alone at each code in one session: the mean of count periods at beta1 and at beta2, and
    the spread of the single periods.

    Returns the codes measured, the codes whose periods did not fit their window, the session's record
    and its cpu time."""
    vdd = setting.vdd
    body, switch = master_deck(setting, stretch, count)
    end = switch + SETTLE_S + count * PERIOD_LIMIT_S[1] * stretch
    data = setting.folder / f"master_{setting.label}_{tag}.txt"
    data.unlink(missing_ok=True)
    control = ["set wr_vecnames", "set wr_singlescale", "set appendwrite",
               bench.alter_code(CHECK_CODE, vdd).replace("vcode", "vtc"), "op",
               *[f"print v({line})" for line in LINES], *draws.print_lines(MASTER_TUNE, tune), "save osc"]
    for code in codes:
        control += [bench.alter_code(code, vdd).replace("vcode", "vtc"), f"tran {STEP_S:g} {end:g}",
                    f"wrdata {data.name} v(osc)", "destroy all"]
    name = f"master_{setting.label}_{tag}"
    output, cpu = timed(setting, name, bench.deck(setting, f"master alone at codes {codes}, {setting.temp:g} C",
                                                  body, "\n".join(control)))
    blocks = wrdata.read_many(data)
    if len(blocks) != len(codes):
        raise MeasureError(f"{name}: {len(blocks)} records written, expected {len(codes)}")
    found, short = {}, []
    for code, block in zip(codes, blocks):
        edges = loop.rising_edges(block["time"], block["v(osc)"], vdd / 2)
        try:
            t1, spread1 = records.periods(edges, ENABLE_S + SETTLE_S, switch, count)
            t2, spread2 = records.periods(edges, switch + SETTLE_S, end, count)
        except MeasureError as failure:
            print(f"{name}: code {code}: {failure}", file=sys.stderr)
            short.append(code)
            continue
        if not t2 > t1:
            raise MeasureError(f"{name}: code {code}: the beta2 period {t2 * 1e9:.2f} ns is not above "
                               f"the beta1 period {t1 * 1e9:.2f} ns")
        found[code] = {"t1": t1, "t2": t2, "spread1": spread1, "spread2": spread2}
        print(f"{setting.label}: code {code}: periods {t1 * 1e9:.3f} and {t2 * 1e9:.3f} ns "
              f"(single periods spread {spread1 * 1e12:.0f} and {spread2 * 1e12:.0f} ps)", file=sys.stderr)
    record = Record(tune_lines(output, LINES, CHECK_CODE), draws.read(output, MASTER_TUNE, tune))
    return found, short, record, cpu


def same_circuit(reference, record, label):
    """Fail unless the filter's deck and the master's deck hold the tune part alike: its lines at one code
    and the delvto of every one of its devices."""
    for line in LINES:
        if abs(reference.lines[line] - record.lines[line]) > SAME_V:
            raise MeasureError(f"{label}: {line} reads {reference.lines[line]:.6f} V in the filter's deck and "
                               f"{record.lines[line]:.6f} V in the master's at code {CHECK_CODE}, so the two decks "
                               "do not hold one circuit")
    return draws.same(reference.tune_draw, record.tune_draw, f"{label}, the tune part's devices")


def counts(periods, k, count=PERIODS):
    """D = K (T2 - T1) f_clk of each measured code, and the one-sigma uncertainty of that figure from the
    spread of the single periods, taken as independent, over count periods at each threshold."""
    d = {code: k * (p["t2"] - p["t1"]) * CLK_HZ for code, p in periods.items()}
    noise = {code: k * CLK_HZ * float(np.hypot(p["spread1"], p["spread2"])) / np.sqrt(count)
             for code, p in periods.items()}
    return d, noise


class Master:
    """The master's periods at one condition, measured in sessions as the rule asks for codes, each
    session checked against the filter's deck of that condition."""

    def __init__(self, setting, reference, tune, count=PERIODS):
        self.setting, self.reference, self.tune, self.count = setting, reference, tune, count
        self.periods, self.sessions, self.cpu, self.checked = {}, 0, 0.0, 0

    def _session(self, codes, stretch):
        found, short, record, cpu = master_codes(self.setting, codes, self.sessions, self.tune, stretch, self.count)
        self.checked = same_circuit(self.reference, record, f"{self.setting.label}, master session {self.sessions}")
        self.periods.update(found)
        self.sessions += 1
        self.cpu += cpu
        return short

    def measure(self, codes):
        codes = sorted(set(codes) - set(self.periods))
        if not codes:
            return
        short = self._session(codes, 1.0)
        if short:
            still = self._session(short, RETRY_STRETCH)
            if still:
                raise MeasureError(f"{self.setting.label}: codes {still}: the periods do not fit a window "
                                   f"{RETRY_STRETCH:g} times the usual")

    def table(self, k):
        return counts(self.periods, k, self.count)[0]


def settle(master, jobs, shift, rounds=8):
    """Measure codes until the rule's pick and both its neighbours stand in the table for every job.

    jobs: (k, target) pairs; returns the pick of each."""
    for _ in range(rounds):
        need = set()
        for k, target in jobs:
            need |= set(records.wanted(master.table(k), target, shift))
        if not need:
            return [records.pick(master.table(k), target, shift) for k, target in jobs]
        master.measure(need)
    raise MeasureError(f"{master.setting.label}: the rule's window did not close in {rounds} sessions")


def core_difference_mv(tune_draw, core_draw):
    """The rms difference of delvto between the master's own core and one filter core, device by device:
    zero without mismatch, and about 1.4 sigma of the devices' mismatch when each core draws its own."""
    master = {path[len(MASTER_CORE):]: value for path, value in tune_draw.items() if path.startswith(MASTER_CORE)}
    return draws.spread_mv(master, core_draw)
