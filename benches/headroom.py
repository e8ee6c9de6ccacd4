import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, printed
from sabrel.devices import list_devices
from sabrel.errors import MeasureError

RANGE = "low"
FULL_CODE = 63
TIGHT_MV = 40
DC = ("dc 0", "dc 0")
RAILS = {"0", "vdd"}

def triode_roles(devices, code):
    """Role of each device meant to sit in triode at this code: switch on, switch off or idle."""
    # triode by design, apart from the minimum: switches, gated by a control net (range, a code bit
    # or an inverter's output of one), and idle units, from a rail to a net left only through off switches
    level = {"range": bench.RANGE_LEVEL[RANGE]}
    level.update((f"code{bit}", value) for bit, value in enumerate(bench.code_bits(code)))
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device.gate in level and device.ends & RAILS:
                for net in device.ends - RAILS - set(level):
                    level[net] = 1 - level[device.gate]
                    grown = True

    roles = {}
    for device in devices:
        if device.gate in level:
            on = level[device.gate] == (device.polarity == "nmos")
            roles[device.name] = "switch on" if on else "switch off"

    # nets that only off switches lead out of
    for net in set().union(*(device.ends for device in devices)) - RAILS:
        touching = [device for device in devices if net in device.ends]
        switches = [device for device in touching if device.name in roles]
        units = [device for device in touching if device.name not in roles]
        if (switches and all(roles[device.name] == "switch off" for device in switches)
                and all((device.ends - {net}) & RAILS for device in units)):
            roles.update((device.name, "idle") for device in units)
    return roles


def operating_point(setting, devices, code):
    """|V_DS| and |V_DSsat| of every device, in mV, at one code."""
    prints = [f"print @{device.name}[vds] @{device.name}[vdsat]" for device in devices]
    body = bench.fixture(setting, RANGE, code, source=DC)
    text = bench.run(setting, f"op_code{code}",
                     bench.deck(setting, f"operating point, {RANGE} range, code {code}", body,
                                "\n".join(["op", *prints])))
    names = [f"@{device.name}[{value}]" for device in devices for value in ("vds", "vdsat")]
    found = printed.values(text, names=names, prefix="@m.")
    return {device.name: (abs(found[f"@{device.name}[vds]"]) * 1e3,
                          abs(found[f"@{device.name}[vdsat]"]) * 1e3) for device in devices}


def table(setting, codes, devices, points, roles):
    def columns(device, code):
        vds, vdsat = points[code][device.name]
        margin = f"{vds - vdsat:10.1f}" if device.name not in roles[code] else f"{roles[code][device.name]:>10}"
        return f"{vds:8.1f} {vdsat:7.1f} {margin}"

    def least(device):
        return min(points[code][device.name][0] - points[code][device.name][1]
                   for code in codes if device.name not in roles[code])

    head = (f"{'':28} {'':14}" + "".join(f"   {f'code {code}':^24}" for code in codes) + "\n"
            + f"{'device':28} {'model':14}" + f"   {'|V_DS|':>8} {'vdsat':>7} {'margin':>10}" * len(codes))
    counted = [device for device in devices if any(device.name not in roles[code] for code in codes)]
    apart = [device for device in devices if device not in counted]

    lines = [f"headroom, {RANGE} range, corner {setting.corner or '?'}, vdd {setting.vdd:g} V",
             f"margin is |V_DS| - |V_DSsat| in mV at code {codes[0]} (in use) and code {codes[1]}",
             "",
             f"counted, by the least margin where counted ({len(counted)})", head]
    for device in sorted(counted, key=least):
        lines.append(f"{device.instance:28} {device.model:14}"
                     + "".join(f"   {columns(device, code)}" for code in codes))
    lines += ["", f"triode by design, apart from the minimum ({len(apart)})", head]
    for device in sorted(apart, key=lambda device: device.instance):
        lines.append(f"{device.instance:28} {device.model:14}"
                     + "".join(f"   {columns(device, code)}" for code in codes))
    return "\n".join(lines) + "\n"


def measure(setting):
    code = bench.find_code(setting, RANGE)["code"]
    codes = [code, FULL_CODE]
    devices = list_devices(setting, RANGE, code)
    points = {c: operating_point(setting, devices, c) for c in codes}
    roles = {c: triode_roles(devices, c) for c in codes}

    margins = {}
    for c in codes:
        margins[c] = [vds - vdsat for name, (vds, vdsat) in points[c].items() if name not in roles[c]]
        if not margins[c]:
            raise MeasureError(f"no device counted at code {c}")

    text = table(setting, codes, devices, points, roles)
    (setting.folder / "headroom.txt").write_text(text)
    print(text, file=sys.stderr, end="")
    return {"min_margin_mv": min(margins[code]),
            "min_margin_code63_mv": min(margins[FULL_CODE]),
            "headroom_code": code,
            "under_40mv_count": sum(m < TIGHT_MV for m in margins[code]),
            "under_40mv_code63_count": sum(m < TIGHT_MV for m in margins[FULL_CODE])}


if __name__ == "__main__":
    bench.main(measure)
