import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, devices, distortion, printed, wrdata
from sabrel.roles import ROLES, plain_net, role_of
from sabrel.errors import MeasureError

import core as core_bench

CODES = (0, 6, 16, 28, 40, 63)
# G1 and G2 see the hd3 bench's full scale, 150 mV peak differential
PEAK = 0.15
SWEEP = 0.2
STEP = 0.002
# the cubic a3/a1 is fitted over the full scale with an odd quintic
FIT_ORDERS = (1, 3, 5)

# the signal path, each tap the difference of its two sides' currents
TAPS = ("pair", "master", "slave_a", "slave_b", "cross_diode", "cross_output")

# delvto moves for the sensitivity runs: a slave threshold lower by 10 or 30 mV lifts its gate drive
# as a larger tune drop does, with no more tune current; the pfet tails' delvto up by 20 mV lowers
# their threshold and raises I_B, and I_B R_S with it
MOVES = {"slaves_minus_10mv": (("slave_a", "slave_b"), -0.010),
         "slaves_minus_30mv": (("slave_a", "slave_b"), -0.030),
         "tails_plus_20mv": (("tail",), 0.020)}

# resistor moves, each resistor found by the nets it joins: R_S 20% longer lowers the pair's signal
# current against I_B; the CMFB's split resistors twice as long halve their differential shunt across
# the cross-mirror inputs (design notes F12)
RESISTOR_MOVES = {"rs_times_1p2": ((("s1", "s2"),), 1.2),
                  "cmfb_split_times_2": ((("xp", "xn"), ("k", "b")), 2.0)}
# the kit's res_high_po is a head and a body resistor inside two levels of subcircuit
RESISTOR_PARTS = ("x0.rhead", "x0.rbody")
# flattened paths of the cells that hold resistors: the fixture places gm_core as xdut, which places
# gm and cmfb as x1 and x2 in the schematic netlist
PLACED = {"gm_core": "xdut", "gm": "xdut.x1", "cmfb": "xdut.x2"}


def core_devices(setting):
    """The gm devices of the one core, grouped by (role, side), every finger of each."""
    listing = setting.folder / "devices.lst"
    listing.unlink(missing_ok=True)
    bench.run(setting, "devices", deck(setting, 0, f"listing e > {listing.name}\nquit 0"))
    if not listing.is_file():
        raise MeasureError(f"ngspice wrote no {listing}")
    with listing.open() as lines:
        listed = devices.read_listing(lines)
    listing.unlink()

    groups = {}
    for device in listed:
        found = role_of(device)
        if found:
            groups.setdefault(found, []).append(device)
    missing = [f"{role} {side}" for role in ROLES for side in (1, 2) if (role, side) not in groups]
    if missing:
        raise MeasureError(f"no device found for {', '.join(missing)}")
    return groups


def resistors(setting, nets):
    """Flattened names of the res_high_po parts that join one net of each group in nets."""
    found, inside = [], None
    for line in setting.netlist.read_text().lower().splitlines():
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif words[0].startswith("x") and inside in PLACED:
            plain = [word for word in words if "=" not in word]
            if not plain[-1].startswith("sky130_fd_pr__res_high_po"):
                continue
            ends = {plain_net(net) for net in plain[1:3]}
            if all(ends & set(group) for group in nets):
                found += [f"r.{PLACED[inside]}.{words[0]}.{part}" for part in RESISTOR_PARTS]
    if not found:
        raise MeasureError(f"no res_high_po joins {nets} in {setting.netlist}")
    return found


def resistances(setting, names):
    output = bench.run(setting, "resistances",
                       deck(setting, 0, "\n".join(["op"] + [f"print @{name}[resistance]" for name in names])))
    values = printed.values(output, names=[f"@{name}[resistance]" for name in names], prefix="@r.")
    return {name: values[f"@{name}[resistance]"] for name in names}


deck = core_bench.deck


def raw_net(groups, role, side, net):
    """The flattened name of one of a role's nets, for v() probes."""
    device = groups[(role, side)][0]
    for name in [device.gate, *device.ends]:
        if plain_net(name) == net:
            return name
    raise MeasureError(f"{role} {side} has no net {net}")


def op_lines(groups):
    keys = ("id", "vgs", "vth", "vds", "vdsat", "gm", "gds")
    return ["print " + " ".join(f"@{device.name}[{key}]" for key in keys)
            for members in groups.values() for device in members], keys


def op_table(found, groups, keys):
    """Per role and side: currents and g's summed over fingers, voltages of the first finger.

    ngspice gives a BSIM4 device's vgs, vds and vth signed for its type, positive in normal use. The
    extraction names some fingers' drain and source the other way round; such a finger shows a
    negative vds and a vgs taken from its drain, so its gate drive is vgs - vds."""
    table = {}
    for (role, side), members in groups.items():
        values = {key: [found[f"@{device.name}[{key}]"] for device in members] for key in keys}
        vgs, vds = values["vgs"][0], values["vds"][0]
        if vds < 0:
            vgs -= vds
        table[(role, side)] = {
            "id": abs(sum(values["id"])), "gm": sum(values["gm"]), "gds": sum(values["gds"]),
            "vov": vgs - values["vth"][0],
            "margin": abs(vds) - abs(values["vdsat"][0]),
            "vds": abs(vds), "vdsat": abs(values["vdsat"][0]), "fingers": len(members)}
    return table


def sweep_block(groups, probes, data):
    tapped = [device for role in TAPS for side in (1, 2) for device in groups[(role, side)]]
    vectors = ["v(od)"] + [f"@{device.name}[id]" for device in tapped] + probes
    return ["save " + " ".join(vectors),
            f"dc vd {-SWEEP} {SWEEP} {STEP}",
            f"wrdata {data} " + " ".join(vectors),
            "destroy all"], vectors


def taps(block, groups):
    """Half the difference of the two sides' currents of each tap, and the output's."""
    current = {}
    for role in TAPS:
        sides = [sum(block[f"@{device.name}[id]"] for device in groups[(role, side)]) for side in (1, 2)]
        current[role] = (sides[0] - sides[1]) / 2
    current["out"] = block["v(od)"] / 2
    return current


def odd_fit(v, y, span):
    inside = np.abs(v) <= span + 1e-12
    basis = np.stack([v[inside] ** order for order in FIT_ORDERS], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, y[inside] - np.mean(y[inside]), rcond=None)
    return dict(zip(FIT_ORDERS, coefficients))


def measure(setting):
    forced = bench.forced_code()
    codes = [forced] if forced is not None else list(CODES)
    groups = core_devices(setting)
    s1, s2 = raw_net(groups, "pair", 1, "s1"), raw_net(groups, "pair", 2, "s2")
    a1, g1 = raw_net(groups, "master", 1, "a1"), raw_net(groups, "slave_a", 1, "g1")
    probes = [f"v({s1})", f"v({s2})"]
    prints, keys = op_lines(groups)
    moved_r = {}
    for move, (nets, scale) in RESISTOR_MOVES.items():
        names = resistors(setting, nets)
        moved_r[move] = resistances(setting, names)

    data = "hd3_core.txt"
    (setting.folder / data).unlink(missing_ok=True)
    control = ["set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    runs = []
    for code in codes:
        control += [bench.alter_code(code, setting.vdd), "save all", "op", f"print v({g1})-v({a1})", *prints]
        block, vectors = sweep_block(groups, probes, data)
        control += block
        runs.append((code, None))
        for move, (roles, shift) in MOVES.items():
            moved = [device for role in roles for side in (1, 2) for device in groups[(role, side)]]
            control += [f"alter @{device.name}[delvto] = {(device.delvto or 0) + shift!r}" for device in moved]
            control += block
            control += [f"alter @{device.name}[delvto] = {(device.delvto or 0)!r}" for device in moved]
            runs.append((code, move))
        for move, (nets, scale) in RESISTOR_MOVES.items():
            control += [f"alter @{name}[resistance] = {value * scale!r}" for name, value in moved_r[move].items()]
            control += block
            control += [f"alter @{name}[resistance] = {value!r}" for name, value in moved_r[move].items()]
            runs.append((code, move))
    output = bench.run(setting, "hd3_core", deck(setting, codes[0], "\n".join(control)))

    blocks = wrdata.read_many(setting.folder / data)
    if len(blocks) != len(runs):
        raise MeasureError(f"hd3_core: {len(blocks)} sweeps written, expected {len(runs)}")
    found = printed.pairs(output)
    drops = [value for name, value in found if name == f"v({g1})-v({a1})"]
    if len(drops) != len(codes):
        raise MeasureError(f"hd3_core: {len(drops)} tune drops printed, expected {len(codes)}")
    at = [(name, value) for name, value in found if name.startswith("@")]
    per_code = sum(len(members) for members in groups.values()) * len(keys)
    if len(at) != per_code * len(codes):
        raise MeasureError(f"hd3_core: {len(at)} operating-point values printed, expected {per_code} "
                           f"for each of {len(codes)} codes")

    figures, lines = {}, []
    for index, code in enumerate(codes):
        point = dict(at[index * per_code:(index + 1) * per_code])
        if len(point) != per_code:
            raise MeasureError(f"hd3_core: code {code} printed a device value twice")
        table = op_table(point, groups, keys)
        lines += op_report(setting, code, drops[index], table)
        pair = table[("pair", 1)]
        figures[f"ib_ua_c{code}"] = pair["id"] * 1e6
        figures[f"it_ua_c{code}"] = table[("tune_sink", 1)]["id"] * 1e6
        figures[f"vt_mv_c{code}"] = drops[index] * 1e3
        figures[f"slave_a_ua_c{code}"] = table[("slave_a", 1)]["id"] * 1e6
        figures[f"pair_gm_over_id_c{code}"] = pair["gm"] / pair["id"]
        figures[f"pair_vov_mv_c{code}"] = pair["vov"] * 1e3
        figures[f"master_vov_mv_c{code}"] = table[("master", 1)]["vov"] * 1e3
        figures[f"slave_vov_mv_c{code}"] = table[("slave_a", 1)]["vov"] * 1e3
        figures[f"least_margin_mv_c{code}"] = min(entry["margin"] for entry in table.values()) * 1e3

    for (code, move), block in zip(runs, blocks):
        v = block[next(iter(block))]
        current = taps(block, groups)
        suffix = f"c{code}" if move is None else f"c{code}_{move}"
        out = distortion.h3(v, current["out"], PEAK)
        figures[f"h3_out_dbc_{suffix}"] = distortion.dbc(out)
        figures[f"h3_out_pct_{suffix}"] = out * 100
        fit = odd_fit(v, current["out"], PEAK)
        figures[f"gm_us_{suffix}"] = fit[1] * 1e6
        if move is not None:
            figures[f"ib_ua_{suffix}"] = float(np.interp(0, v, np.abs(
                sum(block[f"@{device.name}[id]"] for device in groups[("pair", 1)])))) * 1e6
            continue
        for tap in TAPS:
            figures[f"h3_{tap}_pct_{suffix}"] = distortion.h3(v, current[tap], PEAK) * 100
        figures[f"a3_over_a1_per_v2_{suffix}"] = fit[3] / fit[1]

        # R_S from the pair's source difference, 1/g_m from the rest of the input
        pair = current["pair"]
        small = np.abs(v) <= 0.02
        small_v = v[small]
        slope = np.polyfit(pair[small], (block[probes[0]] - block[probes[1]])[small], 1)[0]
        figures[f"rs_kohm_{suffix}"] = abs(slope) / 2 / 1e3
        figures[f"reff_kohm_{suffix}"] = abs(1 / np.polyfit(small_v, pair[small], 1)[0]) / 2 / 1e3
        figures[f"peak_over_ib_{suffix}"] = abs(distortion.harmonics(v, pair, PEAK)[1]) / (figures[f"ib_ua_c{code}"] * 1e-6)

    text = "\n".join(lines) + "\n"
    (setting.folder / "hd3_core_op.txt").write_text(text)
    print(text, file=sys.stderr, end="")
    return figures


def op_report(setting, code, drop, table):
    lines = [f"operating point, one core, code {code}, corner {setting.corner or '?'}, vdd {setting.vdd:g} V, "
             f"tune drop {drop * 1e3:.2f} mV",
             f"{'role':22} {'side':>4} {'fingers':>7} {'I_D uA':>8} {'Vov mV':>8} {'V_DS mV':>8} {'Vdsat mV':>8} "
             f"{'margin mV':>9} {'gm/I_D':>7} {'gds uS':>8}"]
    for (role, side), entry in sorted(table.items(), key=lambda item: (list(ROLES).index(item[0][0]), item[0][1])):
        lines.append(f"{role:22} {side:4d} {entry['fingers']:7d} {entry['id'] * 1e6:8.3f} {entry['vov'] * 1e3:8.1f} "
                     f"{entry['vds'] * 1e3:8.1f} {entry['vdsat'] * 1e3:8.1f} {entry['margin'] * 1e3:9.1f} "
                     f"{entry['gm'] / entry['id'] if entry['id'] else float('nan'):7.2f} {entry['gds'] * 1e6:8.3f}")
    return lines + [""]


if __name__ == "__main__":
    bench.main(measure)
