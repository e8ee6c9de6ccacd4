import importlib.util
import json
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location(
    "loop_records", Path(__file__).resolve().parents[1] / "sweeps" / "loop_records.py")
loop_records = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop_records)

MADE = {"command": "signoff sim sweeps/loop_records.toml x", "state": "commit abc1234", "exit": 0, "wall_s": 600,
        "when": "2027-01-01 00:00 UTC"}
COSTS = {"master_codes": 6, "master_sessions": 3, "draw_devices": 300, "cutoffs_cpu_s": 100, "master_cpu_s": 200,
         "wall_s": 310}


def run_folder(out, record, bench, place, figures=None, failure=None):
    (out / record).mkdir(parents=True, exist_ok=True)
    (out / record / "run.json").write_text(json.dumps(MADE))
    folder = out / record / "run" / "spec" / bench / place
    folder.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in (figures or {}).items())
    if failure:
        text += f"bench failed: {failure}\n"
    (folder / "command.log").write_text(text)


def temps_figures(low_code, high_code, low_error=0.86, high_error=0.38):
    figures = dict(COSTS)
    for name, code, error in (("low", low_code, low_error), ("high", high_code, high_error)):
        figures |= {f"{name}_code": code, f"{name}_fc_mhz": 2.0, f"{name}_cutoff_error_pct": error,
                    f"{name}_master_code": code + 0.3, f"{name}_master_pct": 0.1,
                    f"{name}_quantization_pct": error - 0.1, f"{name}_filter_code": code + 0.34,
                    f"{name}_counts": 1040, f"{name}_target_counts": 1033, f"{name}_decision_margin": 4.5,
                    f"{name}_count_noise": 0.1}
    return figures


def test_temps_section_judges_each_condition_and_the_logic(tmp_path):
    run_folder(tmp_path, "temps", "loop_temps", "tt_cold", temps_figures(14, 22, high_error=-3.4))
    run_folder(tmp_path, "temps", "loop_temps", "tt_hot", temps_figures(18, 40))
    run_folder(tmp_path, "loop", "loop", "tt_cold",
               {"low_code": 14, "high_code": 23, "low_signed_error_pct": 1.0, "high_signed_error_pct": -2.0,
                "low_lock_us": 400, "high_lock_us": 500})
    run_folder(tmp_path, "loop", "loop", "tt_hot", failure="loop_low: an analysis ran past 1000000 time points")
    lines, failed = loop_records.temps_section(tmp_path, ["tt_cold", "tt_hot", "tt"], True)
    text = "\n".join(lines)
    assert "high range at tt, 1.8 V, −40 C (-3.40%)" in text
    assert "| tt, 1.8 V, 27 C | failed: not run |" in text
    # the logic's 23 against the rule's 22 is a failure; a loop run that failed is one too
    assert "rule against logic, tt_cold high" in failed and "rule against logic, tt_cold low" not in failed
    assert "loop tt_hot low" in failed and "tt" in failed
    assert "outside ±3%: high range at tt, 1.8 V, −40 C (-3.40%)" in failed


def mismatch_figures(trim, scale):
    figures = dict(COSTS) | {"seed": 1, "trim": trim, "periods": 32, "core_draw_difference_mv": 3.0 * scale}
    for temp in loop_records.TEMPS:
        for name in loop_records.RANGES:
            figures |= {f"{temp}_{name}_filter_code": 16.3, f"{temp}_{name}_count_noise": 0.1}
            for word, shift in (("", 0.0), ("_untrimmed", 1.0)):
                figures |= {f"{temp}_{name}{word}_code": 16, f"{temp}_{name}{word}_cutoff_error_pct": scale + shift,
                            f"{temp}_{name}{word}_master_pct": scale + shift - 0.5,
                            f"{temp}_{name}{word}_quantization_pct": 0.5}
    for name in loop_records.RANGES:
        for word in ("", "_untrimmed"):
            figures[f"worst_{name}{word}_pct"] = figures[f"room_{name}{word}_cutoff_error_pct"]
    return figures


def test_mismatch_section_splits_the_worst_sample(tmp_path):
    run_folder(tmp_path, "mismatch", "loop_mismatch", "tt_sample_1", mismatch_figures(9, 1.0))
    run_folder(tmp_path, "mismatch", "loop_mismatch", "tt_sample_2", mismatch_figures(7, 2.7))
    run_folder(tmp_path, "mismatch", "loop_mismatch", "tt_sample_3", failure="the trim search did not close")
    run_folder(tmp_path, "mismatch_nominal", "loop_mismatch", "tt", mismatch_figures(8, 0.0))
    lines, failed = loop_records.mismatch_section(tmp_path, 3)
    text = "\n".join(lines)
    # the worst with trim is sample 2's +2.70: master term +0.50 without mismatch, mismatch's share +2.70
    # less that, the trim's move -1.00, quantization +0.50
    assert "| low | +2.70 | tt_sample_2, 27 C | yes | +0.50 | +2.70 | -1.00 | +0.50 | +3.70 | tt_sample_2, 27 C |" in text
    assert failed == ["tt_sample_3"]
    assert "| without mismatch | 8 |" in text
    lines, failed = loop_records.mismatch_section(tmp_path, 4)
    assert "1 samples without a run folder" in failed


def test_a_partial_table_keeps_the_other_section(tmp_path):
    path = tmp_path / "table.md"
    loop_records.write(path, "mismatch", [loop_records.SECTIONS["mismatch"], "", "m"])
    loop_records.write(path, "temps", [loop_records.SECTIONS["temps"], "", "t"])
    loop_records.write(path, "temps", [loop_records.SECTIONS["temps"], "", "t2"])
    text = path.read_text()
    assert text.index("t2") < text.index(loop_records.SECTIONS["mismatch"]) and "\nt\n" not in text
    assert text.startswith("<!-- generated")


@pytest.mark.parametrize("missing", ["mismatch_nominal"])
def test_a_missing_reference_is_a_failure(tmp_path, missing):
    run_folder(tmp_path, "mismatch", "loop_mismatch", "tt_sample_1", mismatch_figures(9, 1.0))
    run_folder(tmp_path, "mismatch", "loop_mismatch", "tt_sample_2", mismatch_figures(9, 1.0))
    (tmp_path / missing).mkdir()
    (tmp_path / missing / "run.json").write_text(json.dumps(MADE))
    lines, failed = loop_records.mismatch_section(tmp_path, 2)
    assert any(entry.startswith("the circuit without mismatch") for entry in failed)
