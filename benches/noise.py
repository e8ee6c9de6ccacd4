import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, noise, printed, wrdata
from sabrel.errors import MeasureError

F_LO = 1e3
F_HI = 2e6
PER_DECADE = 50
# one grid point at or past f_hi
F_STOP = F_HI * 10 ** (1 / PER_DECADE)
TOP = 5
GROUPS = 3


def measure(setting):
    choice = bench.find_code(setting, "low")
    code = choice["code"]

    data = "noise_spectrum.txt"
    parts_data = "noise_parts.txt"
    control = "\n".join([
        "set sqrnoise",
        "set wr_vecnames", "set wr_singlescale",
        f"noise v(voutp, voutn) vsp dec {PER_DECADE} {F_LO:g} {F_STOP:.6g} 1",
        "print all",
        "setplot noise1",
        f"wrdata {data} onoise_spectrum",
        f"wrdata {parts_data} all"])
    body = "\n".join([bench.fixture(setting, "low", code), ".options sparse"])
    text = bench.deck(setting, "noise, low range", body, control)
    for stale in (data, parts_data):
        (setting.folder / stale).unlink(missing_ok=True)
    output = bench.run(setting, "noise", text)
    if "Using SPARSE" not in output:
        raise MeasureError("noise: ngspice did not use its sparse solver (KLU breaks .noise)")

    # spectrum in V^2/Hz
    spectrum = wrdata.read(setting.folder / data, ["frequency", "onoise_spectrum"])
    f = spectrum["frequency"]
    density = np.sqrt(spectrum["onoise_spectrum"])
    total = noise.integrate_vrms(f, density, F_LO, F_HI)

    # noise2 integrals in V^2, over the whole grid
    contrib = printed.values(output, names=["onoise_total"], prefix="onoise")
    grid_total = noise.integrate_vrms(f, density, f[0], f[-1])
    if not math.isclose(grid_total**2, contrib["onoise_total"], rel_tol=0.02):
        raise MeasureError(f"noise2 total {contrib['onoise_total']:.4g} V^2 disagrees with the "
                           f"spectrum's {grid_total**2:.4g} V^2")
    top = noise.top_contributions(contrib, TOP)
    poly = noise.thermal_check(contrib)

    # flicker and white, from the noise1 spectra of every generator
    parts_path = setting.folder / parts_data
    f_parts, parts = noise.read_parts(parts_path)
    # megabytes of spectra
    parts_path.unlink()
    if not np.array_equal(f_parts, f):
        raise MeasureError(f"{parts_data} and {data} have different frequency grids")
    cells = noise.cell_map([setting.netlist.read_text(), text])
    split = noise.split_noise(f_parts, parts, F_LO, F_HI, lambda device: noise.device_group(device, cells))
    if not math.isclose(split["total"], total, rel_tol=1e-9):
        raise MeasureError(f"total of {parts_data} {split['total']:.6g} V differs from {data}'s {total:.6g} V")
    print(f"noise, {F_LO:g} to {F_HI:g} Hz, low range, code {code}, per device group:", file=sys.stderr)
    print(noise.split_table(split), file=sys.stderr)

    figures = {"noise_uvrms": total * 1e6, "noise_code": code,
               "noise_flicker_uvrms": split["flicker"] * 1e6, "noise_white_uvrms": split["white"] * 1e6}
    for rank, (device, vrms) in enumerate(top, 1):
        print(f"top{rank}: {device}")
        figures[f"top{rank}_uvrms"] = vrms * 1e6
    figures["poly_res_uvrms"] = math.sqrt(poly) * 1e6
    for rank, part in enumerate(split["groups"][:GROUPS], 1):
        print(f"group{rank}: {part['group']}")
        figures[f"group{rank}_uvrms"] = part["vrms"] * 1e6
        figures[f"group{rank}_flicker_uvrms"] = part["flicker"] * 1e6
        figures[f"group{rank}_white_uvrms"] = part["white"] * 1e6
    return figures


if __name__ == "__main__":
    bench.main(measure)
