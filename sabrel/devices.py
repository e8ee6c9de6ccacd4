"""The filter's MOSFETs as ngspice flattens them, and where each sits in the cell hierarchy."""
import re

from . import bench
from .errors import MeasureError

DC = ("dc 0", "dc 0")

# "listing e" lines: "  2484 : m.xdut.x1.xg1.x1.xmm1.msky130_fd_pr__nfet_01v8 d g s b model w=..."
ELEMENT = re.compile(r"^\s*\d+ : (m\.xdut\.\S+) (\S+) (\S+) (\S+) (\S+) (\S+)")
MODEL = re.compile(r"^\s*\d+ : \.model (\S+?)(\.\d+)? ([np]mos)\b")
SETTING = re.compile(r"\b(w|l|delvto)=\s*(\S+)")


class Device:
    def __init__(self, name, drain, gate, source, polarity, w=None, l=None, delvto=None):
        self.name = name
        self.gate = gate
        self.ends = {drain, source}
        self.polarity = polarity
        self.instance, leaf = name[2:].rsplit(".", 1)
        self.model = leaf[1:].removeprefix("sky130_fd_pr__")
        # as written, in um; ngspice scales them
        self.w = w
        self.l = l
        self.delvto = delvto


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_listing(lines):
    """Devices of a 'listing e' output, with polarity from its model cards and W, L, delvto as listed."""
    elements, polarity = [], {}
    for line in lines:
        element = ELEMENT.match(line)
        if element:
            elements.append((element.groups(), dict(SETTING.findall(line[element.end():]))))
            continue
        model = MODEL.match(line)
        if model:
            polarity[model.group(1)] = model.group(3)

    devices = []
    for (name, drain, gate, source, _, model), settings in elements:
        if model not in polarity:
            raise MeasureError(f"no nmos or pmos model {model} for {name}")
        devices.append(Device(name, drain, gate, source, polarity[model],
                              **{key: number(value) for key, value in settings.items()}))
    if not devices:
        raise MeasureError("ngspice lists no MOSFETs in the filter")
    return devices


def list_devices(setting, range_name, code):
    """Every MOSFET of the filter as ngspice flattens it, with its nets and polarity, less the master's."""
    listing = setting.folder / "devices.lst"
    listing.unlink(missing_ok=True)
    body = bench.fixture(setting, range_name, code, source=DC)
    bench.run(setting, "devices", bench.deck(setting, "devices", body, f"listing e > {listing.name}\nquit 0"))
    if not listing.is_file():
        raise MeasureError(f"ngspice wrote no {listing}")
    with listing.open() as lines:
        devices = read_listing(lines)
    # megabytes of model cards
    listing.unlink()
    # the loop's master is off in manual mode; its own benches hold it
    return [device for device in devices if ".xmaster." not in device.name]


def subcircuits(text):
    """{subcircuit: {instance: subcircuit it places}} of a SPICE netlist, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {inside}")
            inside = words[1]
            found[inside] = {}
        elif words[0] == ".ends":
            inside = None
        elif inside is not None and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"instance line without its subcircuit: {line.strip()}")
            found[inside][words[0]] = plain[-1]
    return found


def kinds(path, top, cells):
    """The subcircuit that each instance of a dotted path places, starting inside the top cell."""
    found = [top]
    for name in path.split("."):
        placed = cells.get(found[-1], {})
        if name not in placed:
            raise MeasureError(f"{path}: no instance {name} in subcircuit {found[-1]}")
        found.append(placed[name])
    return found[1:]
