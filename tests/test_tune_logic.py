import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PARAMETERS = {
    "K_LOW", "K_HIGH", "N_LOW", "N_HIGH", "TRIM_STEP_LOW", "TRIM_STEP_HIGH", "SHORT_SHIFT", "HYST",
    "HOLD_LOW", "HOLD_HIGH", "START_CYCLES", "SETTLE_CYCLES", "SKIP_PERIODS", "TIMEOUT_CYCLES",
}


def run(cmd, timeout, **kwargs):
    # a missing tool or a timeout fails the test, never skips it
    assert shutil.which(cmd[0]), f"{cmd[0]} not on PATH"
    try:
        return subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=ROOT, **kwargs)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, cmd))} ran past {timeout} s")


def compile_(out, *sources):
    done = run(["iverilog", "-g2012", "-o", str(out), *map(str, sources)], 120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert out.exists()


def test_bench_passes(tmp_path):
    vvp = tmp_path / "tune_logic_tb.vvp"
    compile_(vvp, RTL / "tune_logic.sv", RTL / "tb" / "tune_logic_tb.sv")
    done = run(["vvp", "-n", str(vvp)], 300)
    lines = done.stdout.strip().splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines and lines[-1] == "PASS", done.stdout + done.stderr


def test_synthesis_has_no_latch(tmp_path):
    stat = tmp_path / "stat.txt"
    script = (f"read_slang rtl/tune_logic.sv; synth -top tune_logic; tee -o {stat} stat; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*")
    done = run(["yosys", "-q", "-p", script], 300)
    assert done.returncode == 0, done.stdout + done.stderr
    text = stat.read_text()
    assert "$_DFF" in text, text
    assert "dlatch" not in text.lower(), text


def test_parameters_read_by_the_regex():
    text = (RTL / "tune_logic.sv").read_text()
    found = dict(re.findall(r"\bparameter\s+(?:int\s+)?(\w+)\s*=\s*(\d+)", text))
    assert set(found) == PARAMETERS
    for name in PARAMETERS:
        assert re.search(rf"^\s*parameter int {name} = \d+,?\s*(//.*)?$", text, re.M), name


COSIM_BENCH = """`timescale 1ns/1ps
module cosim_tb;
  logic [14:0] in;
  wire [8:0] out;
  tune_logic_cosim wrapped (.in(in), .out(out));
  initial begin
    // manual mode: the pins pass to code[5:0] = out[8:3], the rest low
    in = {1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 6'b101101, 4'd8};
    #1;
    if (out === {6'b101101, 3'b000}) $display("PASS"); else $display("FAIL %b", out);
    $finish(0);
  end
endmodule
"""


def test_cosim_wrapper(tmp_path):
    text = (RTL / "tune_logic_cosim.sv").read_text()
    assert text.splitlines()[0] == "`timescale 1ns/1ps"
    assert "module tune_logic_cosim(input wire [14:0] in, output wire [8:0] out);" in text
    compile_(tmp_path / "x.vvp", RTL / "tune_logic.sv", RTL / "tune_logic_cosim.sv")
    bench = tmp_path / "cosim_tb.sv"
    bench.write_text(COSIM_BENCH)
    compile_(tmp_path / "tb.vvp", RTL / "tune_logic.sv", RTL / "tune_logic_cosim.sv", bench)
    done = run(["vvp", "-n", str(tmp_path / "tb.vvp")], 60)
    assert done.stdout.strip().splitlines()[-1:] == ["PASS"], done.stdout + done.stderr
