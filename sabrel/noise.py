import math

import numpy as np

from .errors import MeasureError, check_curve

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


def group_by_device(contrib):
    """Output noise per device in V^2, summing each device's generators."""
    sums, generators = {}, {}
    for name, v2 in contrib.items():
        v2 = float(v2)
        if not (math.isfinite(v2) and v2 >= 0):
            raise MeasureError(f"noise contribution {name!r} is {v2}, need finite V^2 >= 0")
        body = _body(name)
        if body is None:
            continue
        device, generator = _split(body)
        if generator is None:
            sums[device] = v2
        else:
            generators.setdefault(device, {})[generator] = v2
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
