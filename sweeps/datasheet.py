"""Plots of the datasheet, from the model bench at each corner and the model's two-tone record.

Runs `signoff sim` of the model bench at tt, slow and fast into build/datasheet/, then writes
doc/response.png, doc/tune.png and, where `make twotone` has left its record, doc/twotone.png.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sabrel import printed, wrdata

CONFIG = "signoff/sabrel.toml"
CORNERS = ("tt", "slow", "fast")
OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
TWOTONE = ROOT / "build" / "signoff" / "twotone" / "spec" / "twotone" / "tt" / "twotone_spectrum.txt"
TUNE_LINE = re.compile(r"tune code (\d+): drop (\S+) mV, gm (\S+) uS core, (\S+) uS relation")


def run(corner):
    folder = OUT / f"model_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    run_folder = folder / "spec" / "model" / corner
    if done.returncode != 0 or not (run_folder / "command.log").is_file():
        raise SystemExit(f"model bench at {corner} failed:\n{done.stdout}\n{done.stderr}")
    return run_folder


def read(run_folder):
    log = (run_folder / "command.log").read_text()
    figures = dict(printed.pairs(log))
    if "f3db_error_pct" not in figures:
        raise SystemExit(f"{run_folder}: the model bench printed no f3db_error_pct")
    tune = np.array([[float(x) for x in match.groups()] for match in TUNE_LINE.finditer(log)])
    curves = {}
    for range_name in ("low", "high"):
        code = int(figures[f"{range_name}_code"])
        blocks = wrdata.read_many(run_folder / f"fine_{range_name}.txt")
        near = [c for c in (code - 1, code, code + 1) if 0 <= c <= 63]
        transistor = blocks[near.index(code)]
        model = wrdata.read(run_folder / f"model_ac_{range_name}.txt", ["frequency", "gain"])
        curves[range_name] = (transistor["frequency"].real, transistor["gain"].real,
                              model["frequency"].real, model["gain"].real, code)
    return figures, tune, curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=1, help="corners at once")
    jobs = parser.parse_args().j
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(CORNERS, pool.map(run, CORNERS)))
    results = {corner: read(folder) for corner, folder in folders.items()}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

    # frequency response, extracted core against the model
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for axis, range_name in zip(axes, ("low", "high")):
        for corner, (figures, _, curves) in results.items():
            f, gain, f_model, gain_model, code = curves[range_name]
            axis.semilogx(f, gain, color=colours[corner], label=f"{corner}, code {code}")
            axis.semilogx(f_model, gain_model, color=colours[corner], linestyle="--")
        axis.set_ylim(-45, 5)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("gain (dB)")
        axis.set_title(f"{range_name} range")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("extracted core and schematic blocks (solid), model (dashed)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "response.png", dpi=80)

    # tune curve, extracted core against the fitted relation
    figure, axis = pyplot.subplots(figsize=(5, 3.6))
    for corner, (_, tune, _) in results.items():
        axis.plot(tune[:, 0], tune[:, 2], "o", color=colours[corner], markersize=3, label=f"{corner}, core")
        axis.plot(tune[:, 0], tune[:, 3], "-", color=colours[corner], label=f"{corner}, relation")
    axis.set_xlabel("tune code")
    axis.set_ylabel("Gm (uS)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Gm(I_T): extracted core and the fitted mirror relation", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "tune.png", dpi=80)

    if TWOTONE.is_file():
        data = np.loadtxt(TWOTONE)
        keep = (data[:, 0] > 0) & (data[:, 0] <= 3e6)
        reference = data[:, 1].max()
        figure, axis = pyplot.subplots(figsize=(5, 3.6))
        axis.plot(data[keep, 0] / 1e6, 20 * np.log10(np.maximum(data[keep, 1], 1e-12) / reference), lw=0.8)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("dB below one tone")
        axis.set_ylim(-140, 5)
        axis.grid(True, alpha=0.3)
        axis.set_title("two tones at 0.9 and 1.1 MHz, low range, tt (model)", fontsize=9)
        figure.tight_layout()
        figure.savefig(DOC / "twotone.png", dpi=80)
    else:
        print(f"no two-tone record at {TWOTONE}; run make twotone first for doc/twotone.png")

    for corner, (figures, _, _) in results.items():
        print(f"{corner}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
