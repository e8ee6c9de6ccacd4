"""Command-bench plumbing: decks around the filter, ngspice runs and the tune-code search."""
import os
import pty
import re
import select
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import response, wrdata
from .errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CODES = range(64)
TARGET_HZ = {"low": 2.0e6, "high": 10.0e6}
RANGE_LEVEL = {"low": 0, "high": 1}
SOURCE_OHMS = 1000
LOAD_FARADS = 0.2e-12
# the limit of one analysis, in accepted time points, set by ngspice's "stop after": a count, which the
# machine's load does not move. The longest run, the loop bench's 1.5 ms at its 5 ns step bound, needs
# about 300,000 points with the clock's; its lock at tt took about 140,000 (CI of 17218a3)
POINT_LIMIT = 1_000_000
# an error, an abort, a singular matrix, a step too small, a failed convergence, or a stop that could not be set
BAD_OUTPUT = re.compile(r"\berror\b|\baborted\b|singular matrix|timestep too small|no convergence|"
                        r"stopping is not possible", re.IGNORECASE)
# what ngspice prints when that limit is reached; a "stop when" of a bench prints its own condition
LIMIT_MET = re.compile(r"condition met: stop\s+after\s+\d+", re.IGNORECASE)

# Manual mode as the loop logic sets it: the code pins pass to the tune DAC and the master is off. The
# logic runs in ngspice only within a transient (d_cosim gives no operating point), so the benches that
# need an operating point, an AC sweep or .noise drive the analog part's code lines as the logic would.
MANUAL_MODE = ["vmaster master_en 0 0",
               "vbeta beta_sel 0 0",
               "cosc osc 0 5f"]
TOP_CELLS = ("sabrel.sp", "tune_master.sp")

# automatic mode: the reference clock, the reset's release and the logic in Icarus through d_cosim
CLK_HZ = 16e6
RELEASE_S = 2e-6
LOGIC = ("rtl/tune_logic.sv", "rtl/tune_logic_cosim.sv")
OUTPUT_DELAY_S = 10e-9
# the step bound of every transient that runs the master: its period difference reads within 0.4% of a
# 1 ns bound's at tt, code 16, in a third of the time, while 10 ns gives wrong periods (design notes)
MASTER_STEP_S = 5e-9


def top_text():
    """The project's cells above the listed ones, as the benches paste them into a deck."""
    return "\n".join((ROOT / "cells" / name).read_text() for name in TOP_CELLS)


class Setting:
    """Corner, supply and run folder as signoff hands them to a command."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"missing {path}")


def forced_code():
    """The tune code given as the run's parameter (signoff sim ... --at code=N), or None."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None or text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CODE {text!r} is not a number")
    if value != int(value):
        raise MeasureError(f"SIGNOFF_CODE {text!r} is not a whole code")
    code_bits(int(value))
    return int(value)


def code_bits(code):
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def fixture(setting, range_name, code, source="ac"):
    """The filter between a driving stage with its source impedance and the output load."""
    vdd = setting.vdd
    level = RANGE_LEVEL[range_name] * vdd
    lines = [f"vdd vdd 0 {vdd}",
             "iref vdd iref 10u",
             f"vrange rangedrv 0 {level}",
             "rrange rangedrv range 1k"]
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"vcode{bit} codedrv{bit} 0 {value * vdd}")
        lines.append(f"rcode{bit} codedrv{bit} code{bit} 1k")
    lines += driving_stage(source)
    lines += MANUAL_MODE
    lines.append("xdut vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 master_en beta_sel osc "
                 "iref vdd 0 sabrel_analog")
    return "\n".join(lines)


def driving_stage(source="ac"):
    """The driving stage, centred on the filter's own vcm, with its source impedance, and the output load."""
    lines = ["ecm cmdrv 0 vcm 0 1"]
    if source == "ac":
        lines.append("vsp sp cmdrv dc 0 ac 0.5")
        lines.append("vsn sn cmdrv dc 0 ac 0.5 180")
    else:
        # each side is a chain of series sources, so tones add
        for side, specs in zip(("sp", "sn"), source):
            specs = [specs] if isinstance(specs, str) else list(specs)
            nodes = [side] + [f"{side}{k}" for k in range(1, len(specs))] + ["cmdrv"]
            for k, spec in enumerate(specs):
                name = f"v{side}" if k == 0 else f"v{side}{k}"
                lines.append(f"{name} {nodes[k]} {nodes[k + 1]} {spec}")
    lines.append(f"rsp sp vinp {SOURCE_OHMS} noisy=0")
    lines.append(f"rsn sn vinn {SOURCE_OHMS} noisy=0")
    lines.append(f"clp voutp 0 {LOAD_FARADS}")
    lines.append(f"cln voutn 0 {LOAD_FARADS}")
    return lines


def pin(name, level):
    """A static pin driven through 1 kohm."""
    return [f"v{name} {name}drv 0 {level}", f"r{name} {name}drv {name} 1k"]


def code_pins(code, vdd):
    return [line for bit, value in reversed(list(enumerate(code_bits(code))))
            for line in pin(f"code{bit}", value * vdd)]


def compile_logic(setting):
    """tune_logic.sv compiled for Icarus into the run folder."""
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on the path")
    vvp = setting.folder / "tune_logic.vvp"
    vvp.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / f) for f in LOGIC)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return vvp


def automatic_mode(vdd, range_name, code, vvp, auto=True):
    """The logic's model, the reference clock, the reset released at RELEASE_S, and the static pins of
    automatic mode: the range, the code pins (0 a cold search, else the warm start) and trim 8; with auto
    False the same deck in manual mode, the code pins to the tune DAC and the master off."""
    return [# the logic's outputs 10 ns after its clock edge, longer than the step bound, so that d_cosim never
            # cuts an analog step back to an output it made, which the co-simulator can't undo (design notes)
            f".model tune_logic_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={OUTPUT_DELAY_S:g}",
            # the reference as a full-swing sine, a crystal oscillator's output before squaring, which the
            # logic's input bridge squares: a pulse's corners would set four breakpoints a cycle, and at
            # tt the 40 us from the reset ran 94 s with 0.5 ns edges and 55 s with the sine
            f"vclkdrv clkdrv 0 sin({vdd / 2:g} {vdd / 2:g} {CLK_HZ:g})",
            "rclk clkdrv clk 1k",
            f"vrst_ndrv rst_ndrv 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 1e-9:g} {vdd})",
            "rrst_n rst_ndrv rst_n 1k",
            *pin("auto", vdd if auto else 0),
            *pin("range", RANGE_LEVEL[range_name] * vdd),
            *code_pins(code, vdd),
            # trim 8, no move
            *pin("trim3", vdd), *pin("trim2", 0), *pin("trim1", 0), *pin("trim0", 0)]


def core_fixture(setting, code):
    """One gm_core from the tune DAC and bias, its outputs held at vcm through ammeters."""
    vdd = setting.vdd
    lines = [f"vdd vdd 0 {vdd}",
             "iref vdd iref 10u",
             "xbias iref vbp vcn vcns vcp vcm vdd 0 bias",
             "xdac code5 code4 code3 code2 code1 code0 iref vtp vtn vdd 0 tune_dac"]
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"vcode{bit} code{bit} 0 {value * vdd}")

    # differential drive about the core's own vcm
    lines += ["ecm cmdrv 0 vcm 0 1",
              "vd vd 0 dc 0 ac 1",
              "ep inp cmdrv vd 0 0.5",
              "en inn cmdrv vd 0 -0.5"]

    # outputs through ammeters; their difference read as a voltage
    lines += ["ecmo cmo 0 vcm 0 1",
              "voutp outp cmo 0",
              "voutn outn cmo 0",
              "xdut inp inn outp outn outp outn vcm vbp vcn vcns vcp vtp vtn vdd 0 gm_core",
              "hp op 0 ccvs voutp 1",
              "hn od op ccvs voutn -1",
              "rod od 0 1g noisy=0"]
    return "\n".join(lines)


def deck(setting, title, body, control, osdi=()):
    """A deck of the project's cells around a body; osdi lists compiled Verilog-A modules that ngspice
    loads before it reads the netlist."""
    top = top_text()
    return "\n".join([title,
                      *[line for path in osdi for line in (".control", f"pre_osdi {path}", ".endc")],
                      f".include {setting.header}",
                      f".include {setting.netlist}",
                      top,
                      body,
                      ".control",
                      "set num_threads=1",
                      stop_limit(),
                      control,
                      ".endc",
                      ".end", ""])


def alter_code(code, vdd):
    return "\n".join(f"alter vcode{bit} dc = {value * vdd}" for bit, value in enumerate(code_bits(code)))


def stop_limit():
    """The control line that stops an analysis at POINT_LIMIT time points."""
    return f"stop after {POINT_LIMIT}"


def past_limit(name, output, log):
    """Fail if an analysis reached POINT_LIMIT time points."""
    if LIMIT_MET.search(output):
        raise MeasureError(f"{name}: an analysis ran past {POINT_LIMIT} time points, see {log}")


def run(setting, name, text):
    """Run one deck in the run folder; any ngspice error or abort is a failure, as is an analysis past
    POINT_LIMIT time points (deck() sets it). No limit in seconds: signoff's own time-out of the bench
    stands over a run that hangs."""
    return run_timed(setting, name, text)[0]


def run_timed(setting, name, text):
    """run(), and the ngspice process's own user cpu time, read from its exit (wait4), so that runs side by
    side in one bench's threads each count their own."""
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    path.write_text(text)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=setting.folder, stdin=subprocess.DEVNULL,
                                   stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        output = out.read() + err.read()
    log.write_text(output)
    if process.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {process.returncode}, see {log}")
    past_limit(name, output, log)
    bad = [line for line in output.splitlines() if BAD_OUTPUT.search(line)]
    if bad:
        raise MeasureError(f"{name}: ngspice reported '{bad[0].strip()}', see {log}")
    return output, usage.ru_utime


PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice in pipe mode over one circuit, fed commands in batches, so that a search pays the
    circuit's set-up (about 15 s with the kit's devices) once rather than once a sweep.

    ngspice's output goes to a pseudo-terminal, where its output is line-buffered: into a pipe it is held
    back until later input, and a batch's end could not be seen. Each batch ends with an echoed marker,
    and its output is checked as run() checks a whole run: an error, an abort, a singular matrix, a step
    too small or a failed convergence is a failure, as are an exit before the marker, an analysis past
    POINT_LIMIT time points and a non-zero exit at the end. The log holds the whole exchange."""

    def __init__(self, setting, name, title, body):
        self.setting, self.name, self.batches = setting, name, 0
        path = setting.folder / f"{name}.sp"
        path.write_text("\n".join([title, f".include {setting.header}", f".include {setting.netlist}",
                                   top_text(), body, ".end", ""]))
        self.log_path = setting.folder / f"{name}.log"
        self.log, self.pending = [], ""
        self.terminal, slave = pty.openpty()
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=setting.folder, stdin=subprocess.PIPE,
                                            stdout=slave, stderr=slave, text=True)
        finally:
            os.close(slave)
        try:
            # a stop is set on a loaded circuit, so after the source
            self.do(["set num_threads=1", f"source {path.name}", stop_limit()])
        except BaseException:
            self.kill()
            raise

    def read_lines(self, limit=None):
        """(lines, ended): whole lines that ngspice has written, waiting for output until limit (monotonic
        seconds) or, with none, until there is some, and whether its output has ended; None on reaching
        the limit."""
        wait = None if limit is None else max(limit - time.monotonic(), 0)
        ready, _, _ = select.select([self.terminal], [], [], wait)
        if not ready:
            return None
        try:
            chunk = os.read(self.terminal, 65536)
        except OSError:
            chunk = b""
        if not chunk:
            return [], True
        text = self.pending + chunk.decode(errors="replace").replace("\r", "")
        *lines, self.pending = text.split("\n")
        return [line + "\n" for line in lines], False

    def do(self, commands):
        """Run commands; return their output, the prompts' echo of the commands left out."""
        self.batches += 1
        marker = f"sabrel_batch_{self.batches}_done"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            got, ended = self.read_lines()
            if ended:
                self.flush_log()
                raise MeasureError(f"{self.name}: ngspice ended in batch {self.batches}, see {self.log_path}")
            self.log += got
            done = [k for k, line in enumerate(got) if line.strip() == marker]
            lines += [line for line in got[:done[0] if done else len(got)] if not PROMPT.match(line)]
            if done:
                break
        output = "".join(lines)
        bad = [line for line in output.splitlines() if BAD_OUTPUT.search(line)]
        if bad:
            self.flush_log()
            raise MeasureError(f"{self.name}: ngspice reported '{bad[0].strip()}', see {self.log_path}")
        if LIMIT_MET.search(output):
            self.flush_log()
        past_limit(self.name, output, self.log_path)
        return output

    def flush_log(self):
        self.log_path.write_text("".join(self.log) + self.pending)

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        os.close(self.terminal)
        self.flush_log()

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (subprocess.TimeoutExpired, BrokenPipeError):
            self.kill()
            raise MeasureError(f"{self.name}: ngspice did not quit, see {self.log_path}")
        while True:
            read = self.read_lines(time.monotonic() + 1)
            if read is None:
                break
            got, ended = read
            self.log += got
            if ended:
                break
        os.close(self.terminal)
        self.flush_log()
        if self.process.returncode != 0:
            raise MeasureError(f"{self.name}: ngspice exited {self.process.returncode}, see {self.log_path}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False


def session_cutoffs(session, codes, vdd, points, data):
    """f_c and the response of each code, swept in the session, written to one fresh wrdata file."""
    path = session.setting.folder / data
    path.unlink(missing_ok=True)
    session.do(sweep_control(codes, vdd, data, points).splitlines())
    blocks = wrdata.read_many(path)
    if len(blocks) != len(codes):
        raise MeasureError(f"{session.name}: {len(blocks)} sweeps written, expected {len(codes)}")
    return [(response.cutoff(block["frequency"], block["gain"]), block) for block in blocks]


def sweep_control(codes, vdd, data, points):
    """AC sweep of the given codes in one session, appended to one wrdata file."""
    lines = ["set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for code in codes:
        lines.append(alter_code(code, vdd))
        lines.append(f"ac dec {points}")
        lines.append("let gain = vdb(voutp, voutn)")
        lines.append(f"wrdata {data} gain")
        lines.append("destroy all")
    return "\n".join(lines)


def sweep(setting, range_name, codes, points, name):
    data = setting.folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    text = deck(setting, f"{name}, {range_name} range", fixture(setting, range_name, 0),
                sweep_control(codes, setting.vdd, data.name, points))
    run(setting, name, text)
    blocks = wrdata.read_many(data)
    if len(blocks) != len(codes):
        raise MeasureError(f"{name}: {len(blocks)} sweeps written, expected {len(codes)}")
    return blocks


# the codes the search falls back on where f_c does not rise over the codes the bisection asked
FALLBACK_CODES = sorted(set(range(0, 64, 8)) | {63})


def bisect(cutoff_of, target):
    """The two codes about the target, by bisection over codes 0 to 63, assuming f_c rises with the
    code; cutoff_of(code) gives a code's f_c and is asked for each code once. Returns the codes asked,
    in order, with their f_c."""
    seen = {}

    def ask(code):
        if code not in seen:
            seen[code] = cutoff_of(code)
        return seen[code]

    low, high = CODES[0], CODES[-1]
    if target <= ask(low):
        return {low: seen[low], low + 1: ask(low + 1), **seen}
    if target >= ask(high):
        return {high - 1: ask(high - 1), **seen}
    while high - low > 1:
        middle = (low + high) // 2
        if ask(middle) <= target:
            low = middle
        else:
            high = middle
    return seen


def find_code(setting, range_name, every_code=False):
    """The code whose f_c is nearest the target, with its fine sweep's cutoff, peaking and Q, in one
    ngspice session.

    every_code sweeps all 64 codes and returns them (fc_all) with the first code at which f_c does not
    rise (first_fall, None when it rises with every code), so that the cutoff bench can hold it to its
    own row while still reporting the cutoff error. The other benches need only the code, and bisect:
    the two ends, then six halvings, the codes asked rising or the search fails. Where f_c rises with
    the code, which the cutoff bench judges at every corner, both searches pick the same code.

    Where the codes asked do not rise (a broken circuit, which the cutoff bench's tune_rises fails), the
    search takes the nearest of every eighth code and the top one instead of failing, and compares only
    the fine sweep's codes.

    The coarse sweep (20 points a decade) picks the nearest code; a fine sweep (200) of it and its
    neighbours gives the reported cutoff, peaking and Q, and must keep the nearest code among them.
    """
    target = TARGET_HZ[range_name]
    grid = f"20 {target / 100:g} {target * 10:g}"
    vdd = setting.vdd
    with Session(setting, f"search_{range_name}", f"code search, {range_name} range",
                 fixture(setting, range_name, 0)) as session:
        if every_code:
            fc = {code: value for code, (value, _) in
                  zip(CODES, session_cutoffs(session, list(CODES), vdd, grid, f"search_{range_name}.txt"))}
        else:
            asked = []

            def cutoff_of(code):
                asked.append(code)
                (value, _), = session_cutoffs(session, [code], vdd, grid, f"search_{range_name}.txt")
                return value

            fc = bisect(cutoff_of, target)
            print(f"code search {range_name}: codes asked {asked}", file=sys.stderr)
        codes = sorted(fc)
        rough = response.choose_code(codes, [fc[code] for code in codes], target, require_rising=False)
        # rising is judged on the one coarse grid: its interpolation error moves little from one code
        # to the next, while a seam of coarse and fine values can be off by more than the top codes'
        # steps of 0.2 to 0.5%
        fall = rough["first_fall"]
        falling = not every_code and fall is not None
        if falling:
            # f_c does not rise over the codes asked, so the bisection does not hold: a broken circuit,
            # whose cutoff bench fails tune_rises at this corner. The search then takes the nearest of
            # every eighth code and the top one, still giving a code, so that the bench's own rows judge
            # the broken circuit rather than the bench failing
            rest = [code for code in FALLBACK_CODES if code not in fc]
            fc.update({code: value for code, (value, _) in
                       zip(rest, session_cutoffs(session, rest, vdd, grid, f"search_{range_name}.txt"))})
            codes = sorted(fc)
            rough = response.choose_code(codes, [fc[code] for code in codes], target, require_rising=False)
            print(f"code search {range_name}: f_c does not rise at code {fall} of the codes asked; the "
                  f"nearest of codes {codes} is {rough['code']}", file=sys.stderr)
        near = [code for code in (rough["code"] - 1, rough["code"], rough["code"] + 1) if code in CODES]
        fine = session_cutoffs(session, near, vdd, f"200 {target / 100:g} {target * 10:g}",
                               f"fine_{range_name}.txt")
    for code, (value, _) in zip(near, fine):
        fc[code] = value
    # where f_c falls somewhere, only the fine sweep's codes are compared, so that a code far off with a
    # nearer coarse value can't move the choice out of them
    codes = near if falling else sorted(fc)
    choice = response.choose_code(codes, [fc[code] for code in codes], target, require_rising=False)
    if choice["code"] not in near:
        raise MeasureError(f"code search {range_name}: the fine sweep of codes {near} moved the "
                           f"nearest code to {choice['code']}, outside it")
    _, best = fine[near.index(choice["code"])]
    f, gain = best["frequency"], best["gain"]
    choice["peaking_db"] = response.peaking_db(f, gain)
    # q is the Q of a second-order fit to the gain from the fine sweep's start (target/100) up to 3 f_c;
    # the high range's response is not second order, so there it depends on that span
    choice["f0"], choice["q"], _ = response.fit_lowpass(f, gain, f_max=3 * choice["fc"])
    if every_code:
        choice["fc_all"] = [fc[code] for code in CODES]
    else:
        # the step between codes the bisection asked is no code step; step_pct, from the fine sweep's
        # neighbours, is
        del choice["largest_step_pct"]
    choice["first_fall"] = fall
    return choice


def uniform_record(record, start, step, points):
    """The linearized record on its exact grid, after checking that ngspice wrote that grid."""
    t = record["time"][:points]
    if len(t) < points:
        raise MeasureError(f"record holds {len(t)} samples, expected {points}")
    grid = start + step * np.arange(points)
    worst = np.max(np.abs(t - grid))
    if worst > 1e-3 * step:
        raise MeasureError(f"record is off the linearize grid by {worst / step:.3g} steps")
    return grid


def report(figures):
    """Print figures as 'name = number', the form signoff reads."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Entry point for a command bench: any failure exits non-zero with its reason."""
    try:
        setting = Setting()
        report(measure(setting))
    except MeasureError as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
