"""The master against the filter under mismatch, broken down by part, on the nominal circuit at tt.

The loop sets the code where the master's count D meets its target, and D = K (T2 - T1) f_clk with
T2 - T1 = 2 C_M (R2 + R4) / (Gm R3) (tune_master.sp: the chopper drives the core with the voltage across R3,
the middle segment of the reference string, and the thresholds add R2 and R4 at beta2). So the filter's
cutoff error from mismatch is, to first order, the master's ln((R2 + R4) / R3) + ln C_M - ln Gm_master, less
the filter's own move, sum_k w_k ln Gm_k over its four cores.

What is simulated: one gm_core in the core bench's fixture at the loop's codes, each kit device moved by
+1 sigma of its own mismatch draw (a MOSFET's delvto; a poly resistor's body and head, as R elements) with
Gm read at 1 kHz; then the filter, with one device of each of its four cores moved alike, for the weights
w_k = d ln f_c / d ln Gm_k. What is computed from the kit's mismatch coefficients, not simulated: the
string's ratio and C_M (the equation above). The filter's own capacitors are not split here."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, devices, offset, printed, response, roles, wrdata
from sabrel.errors import MeasureError

# the codes the loop holds at tt (loop bench, .ci/run of 17218a3); each range's code is the one of its row
CODES = {"low": 16, "high": 32}
F_GM = 1e3
# the filter's four cores, as sabrel.sp places them
FILTER_CORES = ("xg1", "xg2", "xg3", "xg4")
FILTER_PREFIX = "xdut.x1"
AC_POINTS = 100
# the master's reference string, the segments of its equation
STRING = {"r2": "xrs2", "r3": "xrs3", "r4": "xrs4"}
MASTER_CAP = "xcm1"
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po_(0p35|0p69|1p41)\s+(.*)$",
                      re.IGNORECASE)
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41}
TOP = 12


def nominal(setting):
    if offset.mismatch_on(setting.header.read_text()):
        raise MeasureError("master_shares runs on the nominal circuit only; run it without --samples")


def kit_coefficients(header):
    """The kit's mismatch coefficients of the poly resistor's body and head and of the MIM capacitor."""
    global_path, _ = offset.model_files(header)
    text = Path(global_path).read_text()
    found = {}
    for key, name in (("body", "sw_mm_sky130_fd_pr__res_high_po"), ("head", "sw_mm_sky130_fd_pr__res_generic_po_head"),
                      ("cmim", "sw_mm_cmim")):
        values = re.findall(rf"(?im)^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if len(values) != 1:
            raise MeasureError(f"{len(values)} values of {name} in the kit's global parameters")
        found[key] = float(values[0])
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2.00871k), as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def settings_of(words):
    found = dict(re.findall(r"(\w+)\s*=\s*(\S+)", words.lower()))
    if "mult" in found or "m" in found:
        raise MeasureError(f"a resistor with a multiplier: {words}")
    return found


def core_resistors(netlist_text):
    """The poly resistors of gm_core as the netlist holds them: (instance, nets, width key, l)."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "gm_core"
            continue
        if words[:1] and words[0].lower() == ".ends":
            inside = False
        match = RESISTOR.match(line.strip()) if inside else None
        if match:
            found.append((match.group(1).lower(), (match.group(2), match.group(3)), match.group(4).lower(),
                          spice_number(settings_of(match.group(5))["l"])))
    if not found:
        raise MeasureError("no poly resistor inside gm_core")
    return found


def resistor_role(nets):
    plain = {roles.plain_net(net) for net in nets}
    if plain in ({"a1", "g1"}, {"a2", "g2"}):
        return "r_t"
    if plain & {"s1", "s2"}:
        return "r_s"
    return "cmfb_r"


def string_segments():
    """Model width and l of the master's string segments and the capacitor's sides, from tune_master.sp."""
    text = (bench.ROOT / "cells" / "tune_master.sp").read_text()
    segments = {}
    for key, name in STRING.items():
        line = [row for row in text.splitlines() if row.lower().startswith(name + " ")]
        match = RESISTOR.match(line[0]) if len(line) == 1 else None
        if not match:
            raise MeasureError(f"tune_master.sp: no single poly resistor {name}")
        segments[key] = (match.group(4).lower(), spice_number(settings_of(match.group(5))["l"]))
    cap = [row for row in text.splitlines() if row.lower().startswith(MASTER_CAP + " ")]
    sides = dict(re.findall(r"\b([wl])=(\S+)", cap[0].lower())) if len(cap) == 1 else {}
    if set(sides) != {"w", "l"}:
        raise MeasureError(f"tune_master.sp: no capacitor {MASTER_CAP} with w and l")
    return segments, spice_number(sides["w"]) * spice_number(sides["l"])


def elements(instance):
    # the kit's wrapper places sky130_fd_pr__res_high_po as x0, whose head and body are R elements
    return {part: f"r.{instance}.x0.r{part}" for part in ("head", "body")}


def resistor_sigma(part, w, l, coefficients):
    """One sigma of a resistor part's mismatch, relative, from the kit's expressions (mult 1)."""
    return coefficients["body"] / math.sqrt(w * l) if part == "body" else coefficients["head"] / math.sqrt(w)


def string_copies(segments):
    """A copy of each string segment, both ends grounded, whose head and body values the session reads."""
    lines = []
    for key, (width, length) in segments.items():
        lines += [f"xstr_{key} str_{key} 0 0 sky130_fd_pr__res_high_po_{width} l={length:g}", f"vstr_{key} str_{key} 0 0"]
    return lines


def read_value(session, element):
    key = f"@{element}[resistance]"
    value = printed.values(session.do([f"print {key}"]), names=[key])[key]
    if not value > 0:
        raise MeasureError(f"{element}: resistance {value:g}")
    return value


def gm(session):
    output = session.do([f"ac lin 1 {F_GM:g} {F_GM:g}", "print mag(v(od))", "destroy all"])
    return printed.values(output, names=["mag(v(od))"])["mag(v(od))"] / 2


def gm_moves(setting, code, moved, sigma, resistors, segments, coefficients):
    """ln Gm of one core, nominal and with each device and each resistor part moved by +1 sigma; the
    resistor parts' nominal values; the string copies' values."""
    body = "\n".join([bench.core_fixture(setting, code), *string_copies(segments)])
    moves, values = {}, {}
    with bench.Session(setting, f"core_moves_{code}", f"one gm_core, code {code}", body) as session:
        base = gm(session)
        for device in moved:
            session.do([f"alter @{device.name}[delvto] = {device.delvto + sigma[device.name]!r}"])
            moves[device.name] = math.log(gm(session) / base)
            session.do([f"alter @{device.name}[delvto] = {device.delvto!r}"])
        for name, _, width, length in resistors:
            for part, element in elements(f"xdut.{name}").items():
                values[element] = read_value(session, element)
                step = resistor_sigma(part, WIDTHS[width], length, coefficients)
                session.do([f"alter @{element}[resistance] = {values[element] * (1 + step)!r}"])
                moves[element] = math.log(gm(session) / base)
                session.do([f"alter @{element}[resistance] = {values[element]!r}"])
        again = gm(session)
        string = {key: {part: read_value(session, element) for part, element in elements(f"xstr_{key}").items()}
                  for key in segments}
    if not math.isclose(again, base, rel_tol=1e-6):
        raise MeasureError(f"code {code}: Gm {base:.6g} before the moves, {again:.6g} after them")
    return base, moves, values, string


def filter_weights(setting, range_name, code, probes):
    """w_k of each filter core: d ln f_c over d ln Gm of one core, from probes (the alter lines that move
    one part of the single core and put it back, and that move's d ln Gm there), each made for the core."""
    target = bench.TARGET_HZ[range_name]
    data = setting.folder / f"weights_{range_name}.txt"
    sweep = [f"ac dec {AC_POINTS} {target / 100:g} {target * 10:g}", "let gain = vdb(voutp, voutn)",
             "set wr_vecnames", "set wr_singlescale", f"wrdata {data.name} gain", "destroy all"]

    def cutoff(session):
        data.unlink(missing_ok=True)
        session.do(sweep)
        block = wrdata.read(data, ["frequency", "gain"])
        return response.cutoff(block["frequency"], block["gain"])

    weights = {}
    body = bench.fixture(setting, range_name, 0)
    with bench.Session(setting, f"weights_{range_name}", f"filter, {range_name} range", body) as session:
        session.do([bench.alter_code(code, setting.vdd)])
        base = cutoff(session)
        for core in FILTER_CORES:
            for label, (move, back, gm_move) in probes.items():
                there = [line.replace("@m.xdut.", f"@m.{FILTER_PREFIX}.{core}.")
                         .replace("@r.xdut.", f"@r.{FILTER_PREFIX}.{core}.") for line in (move, back)]
                session.do([there[0]])
                weights[(core, label)] = math.log(cutoff(session) / base) / gm_move
                session.do([there[1]])
        again = cutoff(session)
    if not math.isclose(again, base, rel_tol=1e-6):
        raise MeasureError(f"{range_name}: f_c {base:.6g} Hz before the moves, {again:.6g} after them")
    return base, weights


def group_of(device):
    role = roles.role_of(device)
    return role[0] if role else "cmfb"


def relative_sigma(parts, width, length, coefficients):
    """One sigma of a whole resistor, relative, from its head and body values and their own sigmas."""
    spread = math.hypot(*[parts[part] * resistor_sigma(part, WIDTHS[width], length, coefficients)
                          for part in ("head", "body")])
    return spread / (parts["head"] + parts["body"])


def measure(setting):
    nominal(setting)
    header = setting.header.read_text()
    coefficients = kit_coefficients(header)
    global_path, fet_path = offset.model_files(header)
    avt = offset.coefficients(Path(global_path).read_text())
    fet_text = Path(fet_path).read_text()

    # the core's kit MOSFETs from a listing of the core fixture
    listing = setting.folder / "core_devices.lst"
    listing.unlink(missing_ok=True)
    bench.run(setting, "core_devices", bench.deck(setting, "core devices", bench.core_fixture(setting, 0),
                                                   f"listing e > {listing.name}\nquit 0"))
    with listing.open() as lines:
        moved = devices.read_listing(lines)
    listing.unlink()
    sigma = {}
    for device in moved:
        for name, value in (("w", device.w), ("l", device.l), ("delvto", device.delvto)):
            if value is None:
                raise MeasureError(f"{device.name}: no {name} in the listing")
        sigma[device.name] = offset.vth_sigma(fet_text, device.model, device.w, device.l, avt)
    resistors = core_resistors(setting.netlist.read_text())
    group = {device.name: group_of(device) for device in moved}
    for name, nets, _, _ in resistors:
        for part, element in elements(f"xdut.{name}").items():
            group[element] = f"{resistor_role(nets)}_{part}"
    segments, cap_area = string_segments()

    figures = {"devices_moved": len(moved), "resistor_parts_moved": 2 * len(resistors)}
    lines = ["master against filter under mismatch, nominal circuit at tt, one sigma of each part",
             f"kit coefficients: poly body {coefficients['body']:g}/sqrt(w l), head {coefficients['head']:g}/sqrt(w), "
             f"MIM {coefficients['cmim']:g}/sqrt(area), in um"]
    for range_name, code in CODES.items():
        gm_base, moves, values, string = gm_moves(setting, code, moved, sigma, resistors, segments, coefficients)
        # probes of the filter's weights: the largest MOSFET move and the largest resistor move
        mos = max((name for name in moves if name.startswith("m.")), key=lambda name: abs(moves[name]))
        res = max((name for name in moves if name.startswith("r.")), key=lambda name: abs(moves[name]))
        device = next(d for d in moved if d.name == mos)
        instance = res.split(".")[2]
        width, length = next((w, l) for r, _, w, l in resistors if r == instance)
        step = resistor_sigma(res.rsplit(".r", 1)[1], WIDTHS[width], length, coefficients)
        probes = {"mos": (f"alter @{mos}[delvto] = {device.delvto + sigma[mos]!r}",
                          f"alter @{mos}[delvto] = {device.delvto!r}", moves[mos]),
                  "res": (f"alter @{res}[resistance] = {values[res] * (1 + step)!r}",
                          f"alter @{res}[resistance] = {values[res]!r}", moves[res])}
        fc, weights = filter_weights(setting, range_name, code, probes)
        # the resistor probe (R_S, which sets Gm alone) gives the weights; a MOSFET probe in a core whose
        # CMFB drives another node also moves that node's common mode, so it is printed beside them only
        by_core = {core: weights[(core, "res")] for core in FILTER_CORES}
        filter_sum = sum(w * w for w in by_core.values())
        # a core part draws apart in the master's core and in each filter core
        factor = math.sqrt(1 + filter_sum)
        shares = {}
        for name, value in moves.items():
            shares.setdefault(group[name], []).append(100 * value * factor)
        rss = {key: offset.root_sum_square(values_) for key, values_ in shares.items()}
        cores_pct = offset.root_sum_square([100 * value * factor for value in moves.values()])
        # the string: ln((R2 + R4) / R3), R2 and R4 of equal value
        rel = {key: relative_sigma(string[key], *segments[key], coefficients) for key in segments}
        string_pct = 100 * math.sqrt((rel["r2"] / 2) ** 2 + (rel["r4"] / 2) ** 2 + rel["r3"] ** 2)
        # two halves of C_M
        cap_pct = 100 * coefficients["cmim"] / math.sqrt(cap_area) / math.sqrt(2)
        total = math.sqrt(cores_pct ** 2 + string_pct ** 2 + cap_pct ** 2)
        lines += ["", f"{range_name} range, code {code}: one core's Gm {gm_base * 1e6:.3f} uS at {F_GM:g} Hz, "
                  f"filter f_c {fc / 1e6:.4f} MHz",
                  "filter weights d ln f_c / d ln Gm_k, resistor probe (MOSFET probe): " + ", ".join(
                      f"{core} {by_core[core]:+.3f} ({weights[(core, 'mos')]:+.3f})" for core in FILTER_CORES),
                  f"probes: {mos}, {res}",
                  f"a core part counts once in the master's core and once in each filter core: its move in one "
                  f"core times sqrt(1 + sum w_k^2) = {factor:.3f}",
                  "string segments, one sigma: " + ", ".join(
                      f"{key} {string[key]['head'] + string[key]['body']:.1f} ohm {100 * rel[key]:.3f}%"
                      for key in segments),
                  f"{'part':26} {'parts':>5} {'sigma %':>8} {'share':>6}"]
        rows = sorted(rss.items(), key=lambda item: -item[1])
        rows += [("master string (R2+R4)/R3", string_pct), ("master C_M", cap_pct)]
        for key, value in rows:
            count = len(shares.get(key, [])) or (3 if "string" in key else 2)
            lines.append(f"{key:26} {count:5d} {value:8.3f} {value ** 2 / total ** 2:6.1%}")
        lines.append(f"{'total, one sigma':26} {'':5} {total:8.3f}")
        lines.append("largest single parts, move of one core's ln Gm, %:")
        for name in sorted(moves, key=lambda name: -abs(moves[name]))[:TOP]:
            lines.append(f"  {name:48} {group[name]:22} {100 * moves[name]:+8.4f}")
        figures.update((f"{range_name}_weight_{core}", by_core[core]) for core in FILTER_CORES)
        figures.update({f"{range_name}_code": code, f"{range_name}_gm_us": gm_base * 1e6,
                        f"{range_name}_fc_mhz": fc / 1e6, f"{range_name}_filter_weight_sum_sq": filter_sum,
                        f"{range_name}_cores_pct": cores_pct, f"{range_name}_string_pct": string_pct,
                        f"{range_name}_cap_pct": cap_pct, f"{range_name}_total_pct": total})
        figures.update((f"{range_name}_{key}_pct", value) for key, value in rss.items())
    text = "\n".join(lines) + "\n"
    (setting.folder / "master_shares.txt").write_text(text)
    print(text, file=sys.stderr)
    return figures


if __name__ == "__main__":
    bench.main(measure)
