import resource
from concurrent.futures import ProcessPoolExecutor
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, loop, response, wrdata
from sabrel.bench import CLK_HZ, RELEASE_S, pin
from sabrel.errors import MeasureError

# a cold search takes about 0.4 ms of loop time; a loop that has not locked by this time fails loop_locks
LOCK_LIMIT_S = 1.5e-3
LINES = ("vbp", "vcn", "vcns", "vcp", "vcm", "vtp", "vtn")
LOAD_HZ = 100e3
STEP_S = bench.MASTER_STEP_S


def line_admittance(setting, name, body, nodes):
    """Capacitance of each line at LOAD_HZ, an ac current pushed into one line at a time."""
    injections = [f"iload_{line} 0 {node} dc 0 ac 0" for line, node in zip(LINES, nodes)]
    control = []
    for line, node in zip(LINES, nodes):
        control += [f"alter iload_{line} ac = 1",
                    f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
                    f"let c_{line} = imag(1 / v({node})) / (2 * pi * {LOAD_HZ:g})",
                    f"print c_{line}",
                    f"alter iload_{line} ac = 0"]
    text = bench.deck(setting, name, "\n".join([body, *injections]), "\n".join(control))
    output = bench.run(setting, name, text)
    found = {}
    for line in LINES:
        values = [float(row.split("=")[1].split(",")[0]) for row in output.splitlines()
                  if row.strip().startswith(f"c_{line} =")]
        if len(values) != 1:
            raise MeasureError(f"{name}: {len(values)} readings of c_{line}, expected 1")
        found[line] = values[0]
    return found


def line_loads(setting, range_name, code):
    """The capacitance that the filter's four cores, banks and wiring hang on each shared line.

    The loop's transient carries the bias, the tune DAC and the master as transistors, so the
    filter's own load on their lines is put back as a capacitor per line: the whole filter's
    admittance less that of the bias, DAC and master alone, both at the same code in manual mode."""
    whole = line_admittance(setting, f"loads_filter_{range_name}", bench.fixture(setting, range_name, code),
                            # vcm is a port of the filter's open cell, so its net is the top's own
                            ["vcm" if line == "vcm" else f"xdut.x1.{line}" for line in LINES])
    vdd = setting.vdd
    alone = "\n".join([f"vdd vdd 0 {vdd}", "iref vdd iref 10u", *bench.MANUAL_MODE,
                       *[line for bit, value in enumerate(bench.code_bits(code))
                         for line in pin(f"tc{bit}", value * vdd)],
                       "xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc "
                       "vdd 0 sabrel_tune"])
    part = line_admittance(setting, f"loads_tune_{range_name}", alone, list(LINES))
    loads = {line: whole[line] - part[line] for line in LINES}
    for line, value in loads.items():
        if not value > 0:
            raise MeasureError(f"the filter's load on {line} reads {value:.3g} F, not positive")
    return loads


def loop_deck(setting, range_name, vvp, loads):
    vdd = setting.vdd
    lines = [f"vdd vdd 0 {vdd}",
             "iref vdd iref 10u",
             *bench.automatic_mode(vdd, range_name, 0, vvp),
             "xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd 0 sabrel_tune",
             "xlogic clk auto rst_n range osc code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 "
             "tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel locked vdd 0 sabrel_logic",
             "* the filter's load on the shared lines"]
    lines += [f"cfilter_{line} {line} 0 {value:.6g}" for line, value in loads.items()]
    lines.append("clocked locked 0 5f")
    return "\n".join(lines)


def run_loop(setting, range_name, vvp, loads):
    vdd = setting.vdd
    data = f"loop_{range_name}.txt"
    (setting.folder / data).unlink(missing_ok=True)
    control = "\n".join([
        # the a-devices would hold trtol at 1; 7 is the default that the filter's benches use
        "set xtrtol=7",
        "save osc beta_sel locked tc5 tc4 tc3 tc2 tc1 tc0",
        f"stop when v(locked) > {vdd / 2:g}",
        # a 5 ns step bound: the master's period difference reads within 0.4% of a 1 ns bound's (master
        # bench at tt), in a third of the time
        f"tran {STEP_S:g} {LOCK_LIMIT_S:g}",
        f"let codev = (32 * v(tc5) + 16 * v(tc4) + 8 * v(tc3) + 4 * v(tc2) + 2 * v(tc1) + v(tc0)) / {vdd:g}",
        "set wr_vecnames", "set wr_singlescale",
        f"wrdata {data} v(osc) v(beta_sel) v(locked) codev"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.run(setting, f"loop_{range_name}",
              bench.deck(setting, f"tuning loop, {range_name} range", loop_deck(setting, range_name, vvp, loads),
                         control))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    record = wrdata.read(setting.folder / data, ["time", "v(osc)", "v(beta_sel)", "v(locked)", "codev"])
    return record, cpu


def measure_range(setting, range_name, vvp, parameters):
    vdd = setting.vdd
    suffix = range_name.upper()
    k_full = parameters[f"K_{suffix}"]
    target = parameters[f"N_{suffix}"]
    target_hz = bench.TARGET_HZ[range_name]
    figures = {}

    loads = line_loads(setting, range_name, 32)
    for line, value in loads.items():
        figures[f"{range_name}_load_{line}_pf"] = value * 1e12
    record, cpu = run_loop(setting, range_name, vvp, loads)
    t = record["time"]
    end = t[-1]
    locked = record["v(locked)"][-1] > vdd / 2
    code = int(round(record["codev"][-1]))
    figures[f"{range_name}_locked"] = int(locked)
    figures[f"{range_name}_lock_us"] = (end - RELEASE_S) * 1e6
    figures[f"{range_name}_code"] = code
    figures[f"{range_name}_cpu_s"] = cpu

    # the master's period difference at each code the loop measured, from osc itself
    codes_seen = np.rint(record["codev"]).astype(int)
    beta = np.rint(record["v(beta_sel)"] / vdd).astype(int)
    edges = loop.rising_edges(t, record["v(osc)"], vdd / 2)
    periods = loop.segment_periods(edges, loop.segments(t, codes_seen, beta), parameters["SKIP_PERIODS"] + 1)
    counts = {c: k_full * (periods[(c, 1)] - periods[(c, 0)]) * CLK_HZ
              for c in sorted({c for c, _ in periods}) if (c, 0) in periods and (c, 1) in periods}
    for c, value in counts.items():
        print(f"{range_name} range: code {c}: periods {periods[(c, 0)] * 1e9:.2f} and {periods[(c, 1)] * 1e9:.2f} ns, "
              f"{value:.1f} counts at K = {k_full}", file=sys.stderr)
    if code not in counts:
        raise MeasureError(f"{range_name} range: the held code {code} has no period difference in the record")
    figures[f"{range_name}_counts"] = counts[code]
    figures[f"{range_name}_target_counts"] = target
    figures[f"{range_name}_count_error_pct"] = 100 * (counts[code] - target) / target
    figures[f"{range_name}_count_resolution_pct"] = 100 * 2 / target

    # the filter at the held code and its neighbours
    swept = [c for c in range(code - 2, code + 3) if c in bench.CODES]
    blocks = bench.sweep(setting, range_name, swept, f"200 {target_hz / 100:g} {target_hz * 10:g}",
                         f"held_{range_name}")
    fc = [response.cutoff(block["frequency"], block["gain"]) for block in blocks]
    for c, value in zip(swept, fc):
        print(f"{range_name} range: code {c}: f_c {value / 1e6:.4f} MHz", file=sys.stderr)
    held = fc[swept.index(code)]
    signed = 100 * (held - target_hz) / target_hz
    figures[f"{range_name}_fc_mhz"] = held / 1e6
    figures[f"{range_name}_signed_error_pct"] = signed
    figures[f"{range_name}_error_pct"] = abs(signed)
    figures[f"{range_name}_best_error_pct"] = min(abs(100 * (f - target_hz) / target_hz) for f in fc)

    # the count at the code where the filter meets its target: the target that this corner would want
    filter_code = loop.fractional_code(swept, [np.log10(f) for f in fc], np.log10(target_hz))
    if filter_code is not None and int(np.floor(filter_code)) in counts and int(np.floor(filter_code)) + 1 in counts:
        low = int(np.floor(filter_code))
        x = filter_code - low
        figures[f"{range_name}_filter_code"] = filter_code
        figures[f"{range_name}_filter_counts"] = (1 - x) * counts[low] + x * counts[low + 1]
    else:
        print(f"{range_name} range: the filter's target is not bracketed by two codes with counts, so "
              "filter_counts is not printed", file=sys.stderr)

    # master against filter: the cutoff at the code where the master's count meets its target
    master_code = loop.fractional_code(list(counts), list(counts.values()), target)
    if master_code is not None and int(np.floor(master_code)) in swept and int(np.floor(master_code)) + 1 in swept:
        master_error = 100 * (loop.cutoff_at(swept, fc, master_code) - target_hz) / target_hz
        figures[f"{range_name}_master_code"] = master_code
        figures[f"{range_name}_master_error_pct"] = master_error
        figures[f"{range_name}_quantization_pct"] = signed - master_error
    else:
        print(f"{range_name} range: the master's counts do not bracket the target between swept codes, so "
              "the master and quantization terms are not split", file=sys.stderr)
    return figures


def measure(setting):
    vvp = bench.compile_logic(setting)
    parameters = loop.rtl_parameters()
    figures = {}
    # the two ranges are two transients, run side by side, each a process of its own so that each
    # counts its own ngspice's cpu time
    with ProcessPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(measure_range, setting, range_name, vvp, parameters) for range_name in ("low", "high")]
        for run in runs:
            figures.update(run.result())
    figures["locks"] = min(figures["low_locked"], figures["high_locked"])
    figures["cpu_s"] = figures["low_cpu_s"] + figures["high_cpu_s"]
    return figures


if __name__ == "__main__":
    bench.main(measure)
