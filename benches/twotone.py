import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model as model_bench
from sabrel import bench
from sabrel.errors import MeasureError

# two in-band tones on a 100 kHz grid, each half the full scale, so their sum peaks at 300 mVpp
F_GRID = 100e3
TONES = (900e3, 1100e3)
PEAK = 0.0375
SETTLE = 20e-6
PERIODS = 40
SAMPLES = 32768
MAX_STEP = 5e-9


def measure(setting):
    mirror, figures = model_bench.fit_tune(setting)
    choice = bench.find_code(setting, "low")
    code = choice["code"]
    core = model_bench.core_at_code(setting, code, bench.TARGET_HZ["low"])
    params = model_bench.card(mirror, code, core)

    sides = tuple([f"sin(0 {sign * PEAK:.6g} {tone:g})" for tone in TONES] for sign in (1, -1))
    t, v = model_bench.model_record(setting, "twotone", "model filter, two tones, low range", code, params,
                                    sides, SETTLE, PERIODS / F_GRID, SAMPLES, MAX_STEP)
    step = PERIODS / F_GRID / SAMPLES

    # coherent record: every tone and product sits on a bin, no window
    spectrum = np.abs(np.fft.rfft(v - np.mean(v))) * 2 / SAMPLES
    bins = np.fft.rfftfreq(SAMPLES, step)
    level = lambda f: float(spectrum[int(round(f * SAMPLES * step))])
    if not math.isclose(bins[int(round(TONES[0] * SAMPLES * step))], TONES[0], rel_tol=1e-9):
        raise MeasureError("twotone: the first tone is not on a bin")
    f1, f2 = TONES
    tones = [level(f1), level(f2)]
    products = [level(2 * f1 - f2), level(2 * f2 - f1)]
    floor = float(np.median(spectrum[1:]))
    np.savetxt(setting.folder / "twotone_spectrum.txt", np.c_[bins, spectrum],
               header="frequency_hz amplitude_v, model, written by benches/twotone.py")
    figures.update({"code": code,
                    "tone_mvpp": 2 * min(tones) * 1e3,
                    "im3_dbc": 20 * math.log10(max(products) / min(tones)),
                    "floor_dbc": 20 * math.log10(floor / min(tones))})
    return figures


if __name__ == "__main__":
    bench.main(measure)
