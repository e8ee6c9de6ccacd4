import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, devices, offset, printed
from sabrel.errors import MeasureError

CORE = "gm_core"
# op precision of the differential output
SAME_MV = 1e-3
SCALE = 1e-6
TOP = 8


def nominal(setting):
    """Refuse a mismatch sample: the breakdown moves one device at a time from the nominal circuit."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed or offset.mismatch_on(setting.header.read_text()):
        raise MeasureError(f"offset_shares runs on the nominal circuit only, but signoff gave seed '{seed}' "
                           "and mismatch models; run it without --samples")


def core_devices(setting, listed):
    """The devices inside each gm_core instance, with the part of the core and the name's group."""
    fixture = bench.fixture(setting, offset.RANGE, 0)
    cells = devices.subcircuits("\n".join([setting.netlist.read_text(),
                                           bench.top_text(),
                                           f".subckt fixture\n{fixture}\n.ends"]))
    found = []
    for device in listed:
        path = device.instance.split(".")
        placed = devices.kinds(device.instance, "fixture", cells)
        if CORE not in placed:
            continue
        at = placed.index(CORE)
        part = placed[at + 1] if at + 2 < len(placed) else CORE
        for name, value in (("w", device.w), ("l", device.l), ("delvto", device.delvto)):
            if value is None:
                raise MeasureError(f"{device.name}: no {name} in the listing")
        device.core = path[at]
        device.group = offset.group_name(part, path[-1])
        found.append(device)
    if not found:
        raise MeasureError(f"no MOSFET inside a {CORE} instance")
    return found


def control(moved, sigma, vdd, code):
    lines = [bench.alter_code(code, vdd), "op", "print v(voutp) v(voutn)"]
    lines += [f"print @{device.name}[w] @{device.name}[l] @{device.name}[gm]" for device in moved]
    for device in moved:
        lines.append(f"alter @{device.name}[delvto] = {device.delvto + sigma[device.name]!r}")
        lines.append("op")
        lines.append("let shift = v(voutp) - v(voutn)")
        lines.append("print shift")
        lines.append(f"alter @{device.name}[delvto] = {device.delvto!r}")
    lines += ["op", "print v(voutp) v(voutn)"]
    return "\n".join(lines)


def table(setting, code, moved, sigma, plain, moves, gm, groups, total, total_plain):
    lines = [f"offset shares, {offset.RANGE} range, code {code}, corner {setting.corner or '?'}",
             "nominal models: signoff gave no seed, and the header sets MC_MM_SWITCH=0",
             f"each of {len(moved)} MOSFETs in {len({device.core for device in moved})} {CORE} instances moved "
             "by +1 sigma of the kit's threshold draw (delvto), op, moved back",
             f"expected one-sigma output offset {total:.3g} mV (kit's draw), {total_plain:.3g} mV (A_vt/sqrt(WL))",
             "", f"{'group':14} {'devices':>7} {'rss mV':>8} {'share':>6}"]
    for group, value in groups.items():
        count = sum(device.group == group for device in moved)
        lines.append(f"{group:14} {count:7d} {value:8.3f} {value ** 2 / total ** 2:6.1%}")
    lines += ["", "by device, largest first; r_eff is the move over g_m times sigma",
              f"{'device':28} {'model':14} {'W/L':>9} {'sigma mV':>8} {'avt mV':>7} {'g_m uS':>8} "
              f"{'move mV':>8} {'r_eff kohm':>10}"]
    for device in sorted(moved, key=lambda device: -abs(moves[device.name])):
        name = device.name
        lines.append(f"{device.instance:28} {device.model:14} {f'{device.w:g}/{device.l:g}':>9} "
                     f"{sigma[name] * 1e3:8.3f} {plain[name] * 1e3:7.3f} {gm[name] * 1e6:8.2f} "
                     f"{moves[name]:8.3f} {moves[name] * 1e-3 / (gm[name] * sigma[name]) / 1e3:10.3f}")
    return "\n".join(lines) + "\n"


def measure(setting):
    nominal(setting)
    code = offset.find_code(setting)["code"]
    moved = core_devices(setting, devices.list_devices(setting, offset.RANGE, code))

    header = setting.header.read_text()
    global_path, fet_path = offset.model_files(header)
    avt = offset.coefficients(Path(global_path).read_text())
    fet_text = Path(fet_path).read_text()
    sigma, plain, drawn = {}, {}, {}
    for device in moved:
        size = (device.model, device.w, device.l)
        if size not in drawn:
            drawn[size] = offset.vth_sigma(fet_text, device.model, device.w, device.l, avt)
        sigma[device.name] = drawn[size]
        plain[device.name] = avt[device.model] / math.sqrt(device.w * device.l)

    text = bench.deck(setting, f"offset shares, {offset.RANGE} range, code {code}",
                      bench.fixture(setting, offset.RANGE, 0, source=devices.DC),
                      control(moved, sigma, setting.vdd, code))
    output = bench.run(setting, "shares", text)
    offset.converged(output, "shares")

    found = printed.pairs(output)
    vp = [value for name, value in found if name == "v(voutp)"]
    vn = [value for name, value in found if name == "v(voutn)"]
    shifts = [value for name, value in found if name == "shift"]
    if len(vp) != 2 or len(vn) != 2 or len(shifts) != len(moved):
        raise MeasureError(f"shares: {len(vp)} and {len(vn)} outputs, {len(shifts)} shifts printed, "
                           f"expected 2, 2 and {len(moved)}")
    start = offset.differential_mv(vp[0], vn[0])
    end = offset.differential_mv(vp[1], vn[1])
    if abs(end - start) > SAME_MV:
        raise MeasureError(f"shares: output {start:.6g} mV before the moves, {end:.6g} mV after them")

    values = printed.values(output, prefix="@m.", names=[f"@{device.name}[{key}]" for device in moved
                                                       for key in ("w", "l", "gm")])
    gm = {}
    for device in moved:
        for key, listed in (("w", device.w), ("l", device.l)):
            if not math.isclose(values[f"@{device.name}[{key}]"], listed * SCALE, rel_tol=1e-6):
                raise MeasureError(f"{device.name}: {key} listed {listed:g} reads "
                                   f"{values[f'@{device.name}[{key}]']:g} m, not in um")
        gm[device.name] = values[f"@{device.name}[gm]"]
        if not gm[device.name] > 0:
            raise MeasureError(f"{device.name}: g_m {gm[device.name]:g}")

    moves = {device.name: offset.differential_mv(shift, 0) - start for device, shift in zip(moved, shifts)}
    groups = offset.shares([device.group for device in moved], [moves[device.name] for device in moved])
    total = offset.root_sum_square(list(moves.values()))
    total_plain = offset.root_sum_square([moves[name] * plain[name] / sigma[name] for name in moves])
    largest = max(moved, key=lambda device: abs(moves[device.name]))

    text = table(setting, code, moved, sigma, plain, moves, gm, groups, total, total_plain)
    (setting.folder / "shares.txt").write_text(text)
    print("\n".join(text.splitlines()[:len(groups) + 9 + TOP]), file=sys.stderr)
    print(f"largest: {largest.instance}", file=sys.stderr)

    figures = {"shares_code": code,
               "devices_moved": len(moved),
               "nominal_offset_mv": round(start, 4) + 0.0,
               "offset_rss_mv": total,
               "offset_rss_avt_mv": total_plain,
               "largest_device_mv": abs(moves[largest.name])}
    figures.update((f"share_{group.replace('.', '_')}_mv", value) for group, value in groups.items())
    return figures


if __name__ == "__main__":
    bench.main(measure)
