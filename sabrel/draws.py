"""A mismatch draw read back from ngspice: the kit's devices under one instance, and the delvto that each
drew. Every kit MOS device puts its threshold mismatch in its delvto (a seeded AGAUSS in the kit's own
subcircuit, evaluated when the netlist is read), so two decks hold one draw of a part when every device of
that part reads the same delvto in both."""
import re

from .errors import MeasureError

DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
# the kit's subcircuit holds its device as M<model>, so the flattened name is m.<path>.m<model>
PRINTED = re.compile(r"^\s*@?(m\.[\w.]+\.m(sky130_fd_pr__[np]fet_\w+))\[delvto\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
# the printed values carry ten digits (signoff's numdgt), and one draw reads alike to the last of them
SAME_V = 1e-12


def _lines(text):
    """Card lines, continuations joined, comments and inline $ comments dropped, lower case."""
    cards = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise MeasureError(f"a continuation line with no card before it: {raw.strip()[:80]}")
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return [card.lower() for card in cards]


def subcircuits(*texts):
    """Each subcircuit's instances as (instance, subcircuit or device) in netlist order."""
    found, current = {}, None
    for text in texts:
        for card in _lines(text):
            words = card.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f".subckt {words[1]} inside .subckt {current}")
                current = words[1]
                if current in found:
                    raise MeasureError(f"subcircuit {current} defined twice")
                found[current] = []
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends with no .subckt")
                current = None
            elif words[0].startswith("x") and current is not None:
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise MeasureError(f"instance {words[0]} in {current} names no subcircuit")
                # the subcircuit is the last word before the parameters
                upto = next((k for k, word in enumerate(words) if "=" in word), len(words))
                found[current].append((words[0], words[upto - 1]))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def devices(table, top):
    """The kit MOS devices under subcircuit top, as (path below top, device) in netlist order."""
    if top not in table:
        raise MeasureError(f"no subcircuit {top} in the netlists")
    found = []

    def walk(name, path, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests more than 20 deep")
        for instance, child in table[name]:
            if DEVICE.match(child):
                found.append((f"{path}{instance}", child))
            elif child in table:
                walk(child, f"{path}{instance}.", depth + 1)
            elif child.startswith("sky130_fd_pr__"):
                # a kit part that is not a MOS device: capacitors and resistors
                continue
            else:
                raise MeasureError(f"instance {instance} in {name} calls {child}, which no netlist defines")

    walk(top, "", 0)
    if not found:
        raise MeasureError(f"no kit MOS device under {top}")
    return found


def vector(prefix, path, device):
    """The ngspice vector of one device's delvto under the instance prefix ('xtune' or 'xdut.x1.xtune')."""
    return f"@m.{prefix}.{path}.m{device}[delvto]"


def print_lines(prefix, parts):
    return [f"print {vector(prefix, path, device)}" for path, device in parts]


def read(output, prefix, parts):
    """The delvto of each device (keyed by its path below the prefix) from a run's printed lines."""
    values = {}
    for row in output.splitlines():
        match = PRINTED.match(row)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(3)))
    found = {}
    for path, device in parts:
        name = f"m.{prefix}.{path}.m{device}"
        readings = values.get(name, [])
        if len(readings) != 1:
            raise MeasureError(f"{len(readings)} readings of {name}[delvto], expected 1")
        found[path] = readings[0]
    return found


def same(reference, other, what):
    """Fail unless two readings of one part hold one draw."""
    if set(reference) != set(other):
        raise MeasureError(f"{what}: the two readings name different devices")
    worst = max(reference, key=lambda path: abs(reference[path] - other[path]))
    if abs(reference[worst] - other[worst]) > SAME_V:
        raise MeasureError(f"{what}: {worst} reads delvto {reference[worst] * 1e3:.6f} and {other[worst] * 1e3:.6f} mV, "
                           "so the two do not hold one mismatch draw")
    return len(reference)


def spread_mv(first, second):
    """The rms difference of delvto between two parts of the same devices, in mV."""
    if set(first) != set(second) or not first:
        raise MeasureError("the two parts name different devices")
    return 1e3 * (sum((first[p] - second[p]) ** 2 for p in first) / len(first)) ** 0.5
