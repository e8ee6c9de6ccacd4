import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, spectrum, wrdata

TONE_PEAK = 0.0375
POINTS = 4096


def rejection(setting, range_name):
    choice = bench.find_code(setting, range_name)
    f_c = bench.TARGET_HZ[range_name]
    f_pass, f_stop = f_c / 10, 5 * f_c

    # two periods of the pass tone after the filter has settled
    settle = 2 / f_pass if range_name == "low" else 1 / f_pass
    capture = 2 / f_pass
    step = capture / POINTS
    tones = [f"sin(0 {TONE_PEAK} {f_pass:g})", f"sin(0 {TONE_PEAK} {f_stop:g})"]
    antiphase = [f"sin(0 {-TONE_PEAK} {f_pass:g})", f"sin(0 {-TONE_PEAK} {f_stop:g})"]
    body = bench.fixture(setting, range_name, choice["code"], source=(tones, antiphase))
    data = f"tones_{range_name}.txt"
    control = "\n".join([
        "set wr_vecnames", "set wr_singlescale",
        f"tran {step:.15g} {settle + capture:.15g} {settle:.15g} {1 / f_stop / 40:.6g}",
        f"linearize v(voutp) v(voutn)",
        "let vout = v(voutp) - v(voutn)",
        f"wrdata {data} vout"])
    bench.run(setting, f"tones_{range_name}", bench.deck(setting, f"two tones, {range_name} range", body, control))
    record = wrdata.read(setting.folder / data, ["time", "vout"])
    t = bench.uniform_record(record, settle, step, POINTS)
    v = record["vout"][:POINTS]
    pass_amplitude = spectrum.tone_amplitude(t, v, f_pass)
    stop_amplitude = spectrum.tone_amplitude(t, v, f_stop)
    return choice["code"], 20 * np.log10(pass_amplitude / stop_amplitude), 20 * np.log10(pass_amplitude / (2 * TONE_PEAK))


def measure(setting):
    figures = {}
    for range_name in ("low", "high"):
        code, reject, passband = rejection(setting, range_name)
        figures[f"{range_name}_code"] = code
        figures[f"reject_{range_name}_db"] = reject
        figures[f"pass_{range_name}_db"] = passband
    figures["reject_db"] = min(figures["reject_low_db"], figures["reject_high_db"])
    return figures


if __name__ == "__main__":
    bench.main(measure)
