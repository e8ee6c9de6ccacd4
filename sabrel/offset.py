import math
import re

import numpy as np

from . import bench, printed, response
from .errors import MeasureError

RANGE = "low"
TARGET = bench.TARGET_HZ[RANGE]
SWEEP = f"20 {TARGET / 100:g} {TARGET * 10:g}"

# A_vt from the kit notes, V um
NOTED_AVT = {"nfet_01v8": 3.4e-3, "nfet_01v8_lvt": 5.5e-3, "pfet_01v8": 5.9e-3, "pfet_01v8_lvt": 10.9e-3}
NOTED_WITHIN = 0.03


def differential_mv(vp, vn):
    """Differential voltage vp - vn in mV."""
    vp, vn = float(vp), float(vn)
    if not (math.isfinite(vp) and math.isfinite(vn)):
        raise MeasureError(f"differential_mv: non-finite input vp={vp}, vn={vn}")
    return (vp - vn) * 1000


# code search

def converged(output, name):
    """Fail on an operating point that fell back to a transient one."""
    fallbacks = output.count("Transient op started")
    if fallbacks:
        raise MeasureError(f"{name}: {fallbacks} operating points did not converge "
                           f"(transient op fallback), see {name}.log")


def rising(codes, fc):
    """Fail unless f_c rises with every code swept."""
    codes = list(codes)
    if len(codes) != len(fc) or len(codes) < 2:
        raise MeasureError(f"code search: {len(codes)} codes and {len(fc)} cutoffs, need equal and at least 2")
    fall = response.first_fall(codes, fc)
    if fall is not None:
        n = codes.index(fall) - 1
        raise MeasureError(f"code search: f_c does not rise with code: {fc[n]:.6g} Hz at code {codes[n]} "
                           f"-> {fc[n + 1]:.6g} Hz at code {codes[n + 1]}")


def find_code(setting, outputs=False):
    """The low range's code nearest the target f_c, and with outputs v(voutp) and v(voutn) at its
    operating point, all in one ngspice session, so one mismatch draw.

    The search bisects over the codes on one 20-point-a-decade grid (bench.bisect), and f_c must rise
    over the codes it asks; the nearest of the two codes about the target is taken.
    """
    vdd = setting.vdd
    with bench.Session(setting, "offset", f"offset, {RANGE} range", bench.fixture(setting, RANGE, 0)) as session:
        def cutoff_of(code):
            (value, _), = bench.session_cutoffs(session, [code], vdd, SWEEP, "offset_ac.txt")
            return value

        fc = bench.bisect(cutoff_of, TARGET)
        swept = sorted(fc)
        rising(swept, [fc[code] for code in swept])
        code = response.choose_code(swept, [fc[code] for code in swept], TARGET)["code"]
        found = {"code": code, "fc": fc[code], "swept": swept}
        if outputs:
            output = session.do([bench.alter_code(code, vdd), "op", "print v(voutp) v(voutn)"])
            converged(output, "offset")
            values = printed.values(output, names=["v(voutp)", "v(voutn)"], prefix="v(")
            found["outputs"] = (values["v(voutp)"], values["v(voutn)"])
    return found


# threshold mismatch of the kit's devices

def model_files(header):
    """Paths of the kit's global parameters and FET models that a signoff header includes."""
    found = {}
    for path in re.findall(r"(?m)^\.include\s+\"?([^\"\s]+)\"?", header):
        for kind in ("models_global", "models_fet"):
            if path.endswith(f"/{kind}.spice"):
                found[kind] = path
    missing = [kind for kind in ("models_global", "models_fet") if kind not in found]
    if missing:
        raise MeasureError(f"the header includes no {', '.join(missing)}.spice")
    return found["models_global"], found["models_fet"]


def mismatch_on(header):
    """Whether the header's models draw mismatch (MC_MM_SWITCH)."""
    switch = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header)
    if len(switch) != 1:
        raise MeasureError(f"the header sets MC_MM_SWITCH {len(switch)} times, expected once")
    return float(switch[0]) != 0


def coefficients(text):
    """A_vt of each device, V um, from the kit's sw_mm_vth0_sky130_fd_pr__<device> parameters."""
    found = {model: float(value) for model, value in
             re.findall(r"(?im)^\+?\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    if not found:
        raise MeasureError("no sw_mm_vth0 parameters in the kit's global parameters")
    for model, noted in NOTED_AVT.items():
        if model in found and abs(found[model] / noted - 1) > NOTED_WITHIN:
            raise MeasureError(f"A_vt of {model} reads {found[model] * 1e3:.4g} mV um, "
                               f"the kit notes give {noted * 1e3:.4g}")
    return found


def _assignments(text, model):
    """Parameters and instance settings of the kit's subcircuit around one device, lower case."""
    block = re.search(rf"(?ims)^\.subckt\s+sky130_fd_pr__{model}\s(.*?)^\.(model|ends)\b", text)
    if not block:
        raise MeasureError(f"no subcircuit sky130_fd_pr__{model} in the kit's FET models")
    found = {}
    for line in block.group(1).lower().splitlines():
        line = line.strip()
        if line.startswith((".param", "+")):
            body = line.removeprefix(".param").removeprefix("+")
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body):
                found[name] = value.strip("{}'")
    if "delvto" not in found:
        raise MeasureError(f"sky130_fd_pr__{model} sets no delvto")
    return found


class _Scope(dict):
    """Names of a kit expression: the device's own, its subcircuit's, the mismatch switches."""

    def __init__(self, assigned, avt, w, l, draw):
        super().__init__(w=w, l=l, mult=1.0, mismatch_factor=1.0, mc_mm_switch=1.0, sqrt=math.sqrt,
                         agauss=lambda mean, spread, sigmas: mean + draw * spread / sigmas)
        self.assigned, self.avt = assigned, avt

    def __missing__(self, name):
        if name.startswith("sw_mm_vth0_sky130_fd_pr__"):
            model = name.removeprefix("sw_mm_vth0_sky130_fd_pr__")
            if model not in self.avt:
                raise MeasureError(f"no A_vt for {model}")
            value = self.avt[model]
        elif name in self.assigned:
            value = _evaluate(self.assigned[name], self)
        elif name.startswith("sw_"):
            # corner and process shifts add to the drawn term
            value = 0.0
        else:
            raise MeasureError(f"unknown name {name} in the kit's threshold expression")
        self[name] = value
        return value


def _evaluate(expression, scope):
    # arithmetic on names and numbers, no attributes
    if not re.fullmatch(r"[\w\s.+\-*/(),]*", expression) or re.search(r"(?<!\d)\.\s*[a-z_]", expression):
        raise MeasureError(f"kit expression not read: {expression}")
    try:
        return float(eval(expression, {"__builtins__": {}}, scope))
    except (SyntaxError, TypeError, ZeroDivisionError) as error:
        raise MeasureError(f"kit expression not read: {expression} ({error})")


def vth_sigma(fet_text, model, w, l, avt):
    """One sigma of the kit's threshold draw (delvto) for one device, V, with W and L in um."""
    assigned = _assignments(fet_text, model)
    drawn, plain = (_evaluate(assigned["delvto"], _Scope(assigned, avt, w, l, draw)) for draw in (1.0, 0.0))
    sigma = drawn - plain
    if not sigma > 0:
        raise MeasureError(f"{model} {w:g}/{l:g}: the kit's threshold draw does not act ({sigma:g} V)")
    return sigma


# output offset by device

def group_name(part, leaf):
    """Part of the core and the device name's letters before its first digit or underscore: gm.xmm."""
    letters = re.match(r"[^\d_]+", leaf)
    if not letters:
        raise MeasureError(f"device name {leaf} starts with a digit or underscore")
    return f"{part}.{letters.group(0)}"


def root_sum_square(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"root sum square of {values.size} values, some not finite or none")
    return float(np.sqrt(np.sum(values ** 2)))


def shares(groups, moves_mv):
    """Root-sum-square output offset of each group, mV, largest first."""
    if len(groups) != len(moves_mv):
        raise MeasureError(f"{len(groups)} groups for {len(moves_mv)} moves")
    members = {}
    for group, move in zip(groups, moves_mv):
        members.setdefault(group, []).append(move)
    found = {group: root_sum_square(moves) for group, moves in members.items()}
    return dict(sorted(found.items(), key=lambda item: -item[1]))
