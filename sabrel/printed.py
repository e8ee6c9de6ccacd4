import math
import re

from .errors import MeasureError

# ngspice 45 "print" of scalars, one line each (numdgt sets the digits):
#   "v(voutp) = 9.0000000000e-01"
#   "onoise_total.m.xdut.x1.xg1.x1.xmm1.msky130_fd_pr__nfet_01v8 = 5.8e-08"
#   "onoise_total = -nan"
# vectors longer than one print as a table instead, which is not read here.

_LINE = re.compile(r"^\s*(\S+) = (\S+)\s*$")
_NUMBER = re.compile(r"[+-]?(nan|inf|(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)$", re.IGNORECASE)


def pairs(text):
    """Every 'name = number' line of an ngspice log as (name, value), in order."""
    found = []
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and _NUMBER.match(match.group(2)):
            found.append((match.group(1), float(match.group(2))))
    return found


def values(text, names=None, prefix=""):
    """Printed scalars whose names start with prefix, keyed by name; each name once, finite."""
    found = {}
    for name, value in pairs(text):
        if not name.startswith(prefix):
            continue
        if name in found:
            raise MeasureError(f"printed value {name!r} appears twice")
        if not math.isfinite(value):
            raise MeasureError(f"printed value {name!r} is {value}")
        found[name] = value
    if not found:
        raise MeasureError(f"no printed values{f' starting {prefix!r}' if prefix else ''}")
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise MeasureError(f"printed values missing: {', '.join(missing)}")
    return found
