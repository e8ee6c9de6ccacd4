import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, noise, printed
from sabrel.errors import MeasureError

CODES = (0, 20, 63)
F_LO = 1e3
F_HI = 2e6
F_PHASE = 10e6
PER_DECADE = 20
GROUPS = 8


def deck(setting, code, body_control):
    return "\n".join([f"one transconductor, code {code}",
                      f".include {setting.header}",
                      f".include {setting.netlist}",
                      bench.core_fixture(setting, code),
                      ".options sparse",
                      ".control",
                      "set num_threads=1",
                      bench.stop_limit(),
                      body_control,
                      ".endc",
                      ".end", ""])


def measure_code(setting, code):
    parts_data = f"core_parts_{code}.txt"
    (setting.folder / parts_data).unlink(missing_ok=True)
    control = "\n".join([
        "op",
        "print i(vdd)",
        f"ac lin 1 {F_LO:g} {F_LO:g}",
        "print mag(v(od)) ph(v(od))",
        f"ac lin 1 {F_PHASE:g} {F_PHASE:g}",
        "print mag(v(od)) ph(v(od))",
        "set sqrnoise",
        "set wr_vecnames", "set wr_singlescale",
        f"noise v(od) vd dec {PER_DECADE} {F_LO:g} {F_HI * 10 ** (1 / PER_DECADE):.6g} 1",
        "setplot previous",
        f"wrdata {parts_data} all"])
    text = deck(setting, code, control)
    output = bench.run(setting, f"core_{code}", text)
    found = printed.pairs(output)
    supply = [value for name, value in found if name == "i(vdd)"]
    magnitude = [value for name, value in found if name == "mag(v(od))"]
    phase = [value for name, value in found if name == "ph(v(od))"]
    if len(supply) != 1 or len(magnitude) != 2 or len(phase) != 2:
        raise MeasureError(f"core code {code}: expected one supply current and two ac points")

    # noise1 spectra: the output's, referred to the differential input by the gain at each point
    f, parts = noise.read_parts(setting.folder / parts_data)
    (setting.folder / parts_data).unlink()
    if "inoise_spectrum" not in parts or "onoise_spectrum" not in parts:
        raise MeasureError(f"core code {code}: no input or output noise spectrum written")
    gain2 = parts["onoise_spectrum"] / parts["inoise_spectrum"]
    referred = {name: spectrum / gain2 for name, spectrum in parts.items() if name.startswith("onoise")}
    cells = noise.cell_map([setting.netlist.read_text(), text])
    split = noise.split_noise(f, referred, F_LO, F_HI, lambda device: noise.device_group(device, cells))
    total = noise.integrate_vrms(f, np.sqrt(parts["inoise_spectrum"]), F_LO, F_HI)
    if not math.isclose(split["total"], total, rel_tol=1e-6):
        raise MeasureError(f"core code {code}: referred parts {split['total']:.6g} V, input noise {total:.6g} V")
    print(f"one transconductor, code {code}, input-referred noise from {F_LO:g} to {F_HI:g} Hz:",
          file=sys.stderr)
    print(noise.split_table(split), file=sys.stderr)

    # excess phase: the phase at F_PHASE less that at F_LO, wrapped into one turn
    lag = math.degrees(phase[1] - phase[0])
    lag = (lag + 180) % 360 - 180
    # Gm as the tune bench reads it: half the differential output current per differential volt
    figures = {f"gm_us_c{code}": magnitude[0] / 2 * 1e6,
               f"excess_phase_deg_c{code}": lag,
               f"supply_ua_c{code}": -supply[0] * 1e6,
               f"noise_in_uvrms_c{code}": total * 1e6,
               f"noise_in_flicker_uvrms_c{code}": split["flicker"] * 1e6,
               f"noise_in_white_uvrms_c{code}": split["white"] * 1e6}
    for rank, part in enumerate(split["groups"][:GROUPS], 1):
        print(f"c{code} group{rank}: {part['group']}")
        figures[f"c{code}_group{rank}_uvrms"] = part["vrms"] * 1e6
    return figures


def measure(setting):
    figures = {}
    for code in CODES:
        figures.update(measure_code(setting, code))
    return figures


if __name__ == "__main__":
    bench.main(measure)
