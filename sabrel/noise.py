import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError, check_curve
from .wrdata import numbered_lines

# ngspice 45 .noise names (noise1 spectra / noise2 integrals):
#   onoise_spectrum / onoise_total                      whole output
#   onoise.m.xm1.msky130_fd_pr__nfet_01v8               one mosfet, all generators
#   onoise.m.xm1.msky130_fd_pr__nfet_01v8.id            one generator (noise2: onoise_total.m...)
#   onoise_r.xr1.x0.rbody, onoise_r.xr1.x0.rbody_thermal  res_high_po body (also rhead)
#   onoise_rl, onoise_rl_thermal, onoise_rl_1overf      plain resistor rl
# noise2 holds V rms unless "set sqrnoise", which makes it V^2.

_MOS_GENERATORS = {"id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb",
                   "rbsb", "rbdb", "igs", "igd", "igb"}
_GENERATORS = {"thermal", "1overf", "rs", "id", "rc", "rb", "re", "ic", "ib"}
_POLY_NAMES = ("res_high_po", "res_xhigh_po", "res_generic_po")
_POLY_LEAVES = {"rbody", "rhead", "rend1", "rend2"}


def integrate_vrms(f, density, f_lo, f_hi):
    """Rms volts of a V/sqrt(Hz) density over [f_lo, f_hi], power law between points."""
    f, density = check_curve(f, density, "integrate_vrms", "density")
    if np.any(density < 0):
        raise MeasureError("integrate_vrms: negative noise density")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"integrate_vrms: need 0 < f_lo < f_hi, got {f_lo:g}, {f_hi:g}")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9):
        raise MeasureError(f"integrate_vrms: grid {f[0]:g}..{f[-1]:g} Hz does not cover "
                           f"{f_lo:g}..{f_hi:g} Hz")

    s = density**2
    total = 0.0
    for n in range(len(f) - 1):
        f1, f2, s1, s2 = f[n], f[n + 1], s[n], s[n + 1]
        fa, fb = max(f1, f_lo), min(f2, f_hi)
        if fa >= fb:
            continue
        if s1 > 0 and s2 > 0:
            # s = s1 (f/f1)^a
            a = math.log(s2 / s1) / math.log(f2 / f1)
            sa = s1 * (fa / f1) ** a
            z = (a + 1) * math.log(fb / fa)
            phi = math.expm1(z) / z if z != 0 else 1.0
            total += sa * fa * math.log(fb / fa) * phi
        else:
            # trapezoid
            sa = s1 + (s2 - s1) * (fa - f1) / (f2 - f1)
            sb = s1 + (s2 - s1) * (fb - f1) / (f2 - f1)
            total += 0.5 * (sa + sb) * (fb - fa)
    return math.sqrt(total)


def _body(name):
    # device part of a vector name; None for totals and input-referred noise
    lower = name.lower()
    if lower.startswith("inoise") or lower in ("onoise_total", "onoise_spectrum"):
        return None
    for prefix in ("onoise_total", "onoise"):
        if lower.startswith(prefix) and lower[len(prefix):len(prefix) + 1] in (".", "_"):
            return name[len(prefix) + 1:] or None
    return None if "total" in lower else name


def _split(body):
    # device name and generator (None for the device's own sum)
    if body[:1].lower() == "m":
        head, _, tail = body.rpartition(".")
        if head and tail.lower() in _MOS_GENERATORS:
            return head, tail
        return body, None
    head, _, tail = body.rpartition("_")
    if head and tail.lower() in _GENERATORS:
        return head, tail
    return body, None


def _by_device(items):
    """Each device's own sum and its generators from (name, value) pairs of a noise plot."""
    sums, generators = {}, {}
    for name, value in items:
        body = _body(name)
        if body is None:
            continue
        device, generator = _split(body)
        if generator is None:
            sums[device] = value
        else:
            generators.setdefault(device, {})[generator] = value
    return sums, generators


def group_by_device(contrib):
    """Output noise per device in V^2, summing each device's generators."""
    values = {}
    for name, v2 in contrib.items():
        v2 = float(v2)
        if not (math.isfinite(v2) and v2 >= 0):
            raise MeasureError(f"noise contribution {name!r} is {v2}, need finite V^2 >= 0")
        values[name] = v2
    sums, generators = _by_device(values.items())
    if not sums and not generators:
        raise MeasureError(f"no output noise contributions among {len(contrib)} names")

    grouped = {}
    for device in sorted(set(sums) | set(generators), key=str.lower):
        if device not in generators:
            grouped[device] = sums[device]
            continue
        total = sum(generators[device].values())
        if device in sums and not math.isclose(total, sums[device], rel_tol=1e-3, abs_tol=1e-30):
            raise MeasureError(f"noise of {device}: generators sum to {total:.6g} but the device "
                               f"total is {sums[device]:.6g}; values must be V^2 "
                               "(noise2 is V rms unless 'set sqrnoise')")
        grouped[device] = total
    return grouped


def top_contributions(contrib, n=5):
    """The n largest output noise devices as (device, vrms), largest first."""
    if int(n) != n or n < 1:
        raise MeasureError(f"top_contributions: n must be a positive integer, got {n}")
    grouped = group_by_device(contrib)
    ranked = sorted(grouped.items(), key=lambda item: item[1], reverse=True)
    return [(device, math.sqrt(v2)) for device, v2 in ranked[:int(n)]]


def _is_poly_res(device):
    lower = device.lower()
    if any(p in lower for p in _POLY_NAMES):
        return True
    return lower.startswith("r.") and lower.rpartition(".")[2] in _POLY_LEAVES


def thermal_check(contrib, kind="res"):
    """Summed V^2 of the poly resistors; raises unless they make noise."""
    if kind != "res":
        raise MeasureError(f"thermal_check: unknown kind {kind!r}, only 'res'")
    grouped = group_by_device(contrib)
    poly = {d: v2 for d, v2 in grouped.items() if _is_poly_res(d)}
    if not poly:
        raise MeasureError(f"thermal_check: no poly resistor among {', '.join(grouped)}")
    total = sum(poly.values())
    if not total > 0:
        raise MeasureError(f"thermal_check: poly resistors {', '.join(poly)} give no noise")
    return total


# ngspice 45 "wrdata FILE all" in the noise1 plot, with wr_vecnames and wr_singlescale:
#   " frequency       frequency       inoise_spectrum onoise.m.xdut.x1.xbias.xmn1_0.msky130_fd_pr__nfet_01v8 ..."
# the scale comes twice (once as the scale, once as a vector of the plot); every vector is real.

_FIELD = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_parts(path):
    """Frequency and every noise1 vector of a 'wrdata FILE all' file, keyed by name."""
    path = Path(path)
    lines = numbered_lines(path)
    _, header = lines[0]
    if header[0] != "frequency":
        raise MeasureError(f"{path} line 1: first column is {header[0]!r}, not frequency "
                           "(wr_vecnames not set, or not a noise1 plot?)")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.empty((len(rows), len(header)))
    for r, (line, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {line}: {len(fields)} fields, header has {len(header)}")
        for c, field in enumerate(fields):
            if not _FIELD.match(field):
                raise MeasureError(f"{path} line {line}: non-numeric field {field!r} in column "
                                   f"{header[c]!r}")
        data[r] = [float(x) for x in fields]
    columns = list(range(1, len(header)))
    if len(header) > 1 and header[1] == "frequency":
        if not np.array_equal(data[:, 0], data[:, 1]):
            raise MeasureError(f"{path}: the two frequency columns differ")
        columns = columns[1:]
    parts = {}
    for c in columns:
        if header[c] in parts or header[c] == "frequency":
            raise MeasureError(f"{path}: vector {header[c]!r} appears twice in the header")
        parts[header[c]] = data[:, c]
    return data[:, 0], parts


def cell_map(texts):
    """Instance name to subcircuit name, per subcircuit (None for the top level), from netlists."""
    cells = {None: {}}
    current = None
    for text in texts:
        joined = []
        for line in text.splitlines():
            line = line.split("$", 1)[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line)
        for line in joined:
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                current = tokens[1]
                cells[current] = {}
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0].startswith("x"):
                plain = [t for t in tokens if "=" not in t and t != "params:"]
                if len(plain) < 2:
                    raise MeasureError(f"instance line without a subcircuit: {line!r}")
                cells[current][tokens[0]] = plain[-1]
    return cells


def _stem(name):
    return re.sub(r"[0-9_]+", "", name)


def device_group(device, cells):
    """Group of a flattened device name: its project cell and its name without digits.

    'm.xdut.x1.xg3.x1.xmm2.msky130_fd_pr__nfet_01v8' is 'gm.xmm', so the halves and the copies of
    a device in every instance of its cell share one group."""
    parts = device.lower().split(".")
    if len(parts) == 1:
        return "top." + _stem(parts[0])
    cell = None
    for instance in parts[1:]:
        if instance not in cells.get(cell, {}):
            raise MeasureError(f"noise part {device!r}: no instance {instance!r} in "
                               f"{cell or 'the top level'}")
        inner = cells[cell][instance]
        if inner not in cells:
            return f"{cell or 'top'}.{_stem(instance)}"
        cell = inner
    raise MeasureError(f"noise part {device!r} ends inside project cell {cell}")


def split_noise(f, parts, f_lo, f_hi, group=lambda device: device, total="onoise_spectrum",
                rel_tol=0.02):
    """Flicker and white output noise in V rms over [f_lo, f_hi], whole and per device group.

    parts holds noise1 spectra in V^2/Hz (set sqrnoise): the total, device sums and their
    generators. 1overf generators are flicker, all others (id, thermal, rs, rd, ig*, ...)
    white. Raises unless flicker^2 + white^2 is the total^2 within rel_tol."""
    if total not in parts:
        raise MeasureError(f"split_noise: no {total} among {len(parts)} vectors")
    spectra = {}
    for name, spectrum in parts.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != np.shape(f):
            raise MeasureError(f"split_noise: {name} has {spectrum.shape} points, frequency {np.shape(f)}")
        spectra[name] = spectrum
    sums, generators = _by_device(spectra.items())
    if not generators:
        raise MeasureError(f"split_noise: no noise generators among {len(parts)} vectors")
    for device, spectrum in sums.items():
        if device not in generators:
            if np.any(spectrum != 0):
                raise MeasureError(f"split_noise: {device} has noise but no generators to split it into")
            continue
        added = sum(generators[device].values())
        if np.max(np.abs(added - spectrum)) > 1e-3 * np.max(np.abs(spectrum)) + 1e-300:
            raise MeasureError(f"split_noise: generators of {device} do not add up to its spectrum")

    zero = np.zeros(len(f))
    flicker, white, groups = zero.copy(), zero.copy(), {}
    for device, named in generators.items():
        entry = groups.setdefault(group(device), {"flicker": zero.copy(), "white": zero.copy(), "devices": 0})
        entry["devices"] += 1
        for generator, spectrum in named.items():
            kind = "flicker" if generator.lower() == "1overf" else "white"
            entry[kind] = entry[kind] + spectrum
    for entry in groups.values():
        flicker = flicker + entry["flicker"]
        white = white + entry["white"]

    def rms(spectrum, what):
        if np.any(spectrum < 0):
            raise MeasureError(f"split_noise: negative noise density in {what}")
        return integrate_vrms(f, np.sqrt(spectrum), f_lo, f_hi)

    whole = rms(np.asarray(parts[total], dtype=float), total)
    result = {"total": whole, "flicker": rms(flicker, "flicker"), "white": rms(white, "white")}
    added = result["flicker"] ** 2 + result["white"] ** 2
    if not whole > 0 or abs(added - whole**2) > rel_tol * whole**2:
        raise MeasureError(f"split_noise: flicker^2 + white^2 = {added:.4g} V^2 but the total is "
                           f"{whole**2:.4g} V^2 (more than {rel_tol:.0%} apart)")
    ranked = []
    for key, entry in groups.items():
        fl, wh = rms(entry["flicker"], key), rms(entry["white"], key)
        ranked.append({"group": key, "devices": entry["devices"], "flicker": fl, "white": wh,
                       "vrms": math.hypot(fl, wh)})
    ranked.sort(key=lambda item: item["vrms"], reverse=True)
    result["groups"] = ranked
    return result


def split_table(split):
    """The split as a text table, largest group first."""
    total2 = split["total"] ** 2
    lines = [f"{'group':<20} {'elements':>8} {'uVrms':>9} {'share':>7} {'flicker':>9} {'white':>9} {'1/f part':>8}"]
    rows = [{"group": "all", "devices": sum(g["devices"] for g in split["groups"]), "vrms": split["total"],
             "flicker": split["flicker"], "white": split["white"]}] + split["groups"]
    for row in rows:
        power = row["flicker"] ** 2 + row["white"] ** 2
        lines.append(f"{row['group']:<20} {row['devices']:>8d} {row['vrms'] * 1e6:>9.2f} "
                     f"{100 * row['vrms'] ** 2 / total2:>6.1f}% {row['flicker'] * 1e6:>9.2f} "
                     f"{row['white'] * 1e6:>9.2f} {100 * row['flicker'] ** 2 / power if power else 0:>7.1f}%")
    return "\n".join(lines)
