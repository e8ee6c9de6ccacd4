"""Device generation, placement, landing and routing for a drawn cell of this project."""
import heapq
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")

GRID = 0.8
WIRE = 0.4
ROUTE_TRIES = 8

L_DIFF = (65, 20)
L_LI = (67, 20)
L_MCON = (67, 44)
L_M1 = (68, 20)
L_VIA1 = (68, 44)
L_M2 = (69, 20)
L_VIA2 = (69, 44)
L_M3 = (70, 20)
L_VIA3 = (70, 44)
L_M4 = (71, 20)
L_M3_LABEL = (70, 5)

ROUTE_LAYERS = [L_M2, L_M3, L_M4]
SPACING = [0.14, 0.3, 0.3]
HORIZONTAL = [True, False, True]
VIAS = [L_VIA2, L_VIA3]


# netlist

def read_subckts(*paths):
    subckts = {}
    for path in paths:
        name = None
        for line in open(path):
            line = line.split("$")[0].strip()
            if not line or line.startswith("*") or line.startswith(".include"):
                continue
            words = line.lower().split()
            if line.startswith("+"):
                raise ValueError(f"{path}: continuation lines are not read: {line}")
            if words[0] == ".subckt":
                name = words[1]
                subckts[name] = (words[2:], [])
            elif words[0] == ".ends":
                name = None
            elif name:
                subckts[name][1].append(words)
    return subckts


def flatten(subckts, top):
    """devices of top, two levels deep, with nets in the top's names"""
    ports, lines = subckts[top]
    devices = []
    for words in lines:
        cell = next(w for w in words[1:] if "=" not in w and w in subckts)
        inner_ports, inner_lines = subckts[cell]
        nets = words[1:1 + len(inner_ports)]
        rename = dict(zip(inner_ports, nets))
        for inner in inner_lines:
            model = next(w for w in inner[1:] if w.startswith("sky130_fd_pr__"))
            at = inner.index(model)
            params = dict(w.split("=") for w in inner[at + 1:])
            pins = [rename.get(n, f"{words[0]}_{n}") for n in inner[1:at]]
            devices.append(dict(name=f"{words[0]}.{inner[0]}", model=model[14:],
                                pins=pins, params={k: float(v) for k, v in params.items()}))
    return ports, devices


def fmt(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def units(device, plan):
    """(cell name, generator, parameters) of each unit of a device"""
    model, params = device["model"], device["params"]
    if model.startswith(("nfet", "pfet")):
        nf, count = plan.SPLIT.get(device["name"], (1, 1))
        width = params["w"] / (nf * count)
        cell = f"{model}_w{fmt(width)}_l{fmt(params['l'])}_nf{nf}"
        gen = dict(w=width, l=params["l"], nf=nf, botc=0)
        return [(cell, model, gen)] * count
    if model.startswith("res_high_po"):
        nx = plan.SNAKE.get(device["name"], 1)
        length = params["l"]
        if nx > 1:
            length = (length - (nx - 1) * BEND_LENGTH[model]) / nx
        length = snap(length, 0.01)
        cell = f"{model}_l{fmt(length)}_nx{nx}"
        return [(cell, model, dict(l=length, nx=nx, snake=1 if nx > 1 else 0))]
    if model.startswith("cap_mim"):
        cell = f"{model}_w{fmt(params['w'])}_l{fmt(params['l'])}"
        return [(cell, model, dict(w=params["w"], l=params["l"]))]
    raise ValueError(f"no layout for {model}")


# length that the extraction adds for each bend of a generated serpentine, from one extraction of
# 30 segments of 68.215 um (2048.7 um against 2046.45 drawn); LVS checks the total on every build
BEND_LENGTH = {"res_high_po_0p35": 0.0776}


def generate(cells, folder):
    """runs Magic's generators, one GDS a cell"""
    script = ["proc mk {name gen params} {",
              "  load $name -silent", "  box 0 0 0 0",
              "  set p [sky130::sky130_fd_pr__${gen}_defaults]",
              "  foreach {k v} $params { dict set p $k $v }",
              "  sky130::sky130_fd_pr__${gen}_draw $p",
              "  gds write $name.gds", "}"]
    for cell, (gen, params) in sorted(cells.items()):
        values = " ".join(f"{k} {v}" for k, v in params.items())
        script.append(f"mk {cell} {gen} {{{values}}}")
    script.append("quit -noprompt")
    path = os.path.join(folder, "devices.tcl")
    with open(path, "w") as file:
        file.write("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          os.path.join(PDK, "libs.tech/magic/sky130A.magicrc"), "devices.tcl"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    missing = [c for c in cells if not os.path.exists(os.path.join(folder, c + ".gds"))]
    if run.returncode or missing:
        sys.exit(f"magic failed ({run.returncode}), no GDS for {missing}\n{run.stdout[-2000:]}")


# device geometry

def snap(value, step=0.005):
    return round(round(value / step) * step, 3)


def box_um(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


class Unit:
    """one generated cell: its terminals as places where a via can land"""

    def __init__(self, layout, cell, kind, pins):
        self.cell = cell
        self.kind = kind
        dbu = layout.dbu

        def shapes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            return [(p, box_um(p.bbox(), dbu)) for p in region.each()]

        self.bbox = box_um(cell.bbox(), dbu)
        self.m1 = []          # (box, terminal) of the cell's own first metal
        self.terminals = {}   # terminal -> list of (kind, box) landing strips
        if kind == "mos":
            diff = shapes(L_DIFF)[0][1]
            stripes, pads = [], []
            for _, box in shapes(L_M1):
                if box.top > diff.top + 0.1:
                    pads.append(box)
                else:
                    stripes.append(box)
            stripes.sort(key=lambda b: b.left)
            drain, gate, source, body = pins
            for index, box in enumerate(stripes):
                terminal = "d" if index % 2 else "s"
                self.terminals.setdefault(terminal, []).append(("m1", box))
                self.m1.append((box, terminal))
            # gate pads joined by a bar tall enough for a via
            bar = db.DBox(min(b.left for b in pads), min(b.bottom for b in pads),
                          max(b.right for b in pads), min(b.bottom for b in pads) + 0.32)
            self.bar = bar
            self.terminals["g"] = [("m1", bar)]
            self.m1.append((bar, "g"))
            self.ring = max((b for _, b in shapes(L_LI)), key=lambda b: b.area())
            self.terminals["b"] = [("li", edge) for edge in ring_edges(self.ring)]
            self.nets = dict(d=drain, g=gate, s=source, b=body)
        elif kind == "res":
            lis = sorted((b for _, b in shapes(L_LI)), key=lambda b: b.area())
            ring = lis[-1]
            # heads on first metal where the generator covered them, else on li
            metal = [b for _, b in shapes(L_M1)]
            kind = "m1" if metal else "li"
            heads = sorted(metal or lis[:-1], key=lambda b: (b.bottom, b.left))
            ends = [heads[0], heads[-1]]
            self.terminals = {"p": [(kind, ends[0])], "n": [(kind, ends[1])],
                              "b": [("li", edge) for edge in ring_edges(ring)]}
            if metal:
                self.m1 = [(ends[0], "p"), (ends[1], "n")]
            self.nets = dict(p=pins[0], n=pins[1], b=pins[2])
        elif kind == "cap":
            plates = sorted((b for _, b in shapes(L_M4)), key=lambda b: b.area())
            self.terminals = {"top": [("m4", plates[-1])], "bottom": [("m4", plates[0])]}
            self.nets = dict(top=pins[0], bottom=pins[1])
            self.m3 = shapes(L_M3)[0][1]


def ring_edges(ring):
    width = 0.17
    return [db.DBox(ring.left + width, ring.top - width, ring.right - width, ring.top),
            db.DBox(ring.left + width, ring.bottom, ring.right - width, ring.bottom + width),
            db.DBox(ring.left, ring.bottom + width, ring.left + width, ring.top - width),
            db.DBox(ring.right - width, ring.bottom + width, ring.right, ring.top - width)]


# placement

def row(*items, gap=2.4):
    return ("row", items, gap)


def column(*items, gap=2.4):
    return ("column", items, gap)


def size(item, units):
    if item[0] not in ("row", "column"):
        box = units[item].bbox
        return box.width(), box.height()
    sizes = [size(i, units) for i in item[1]]
    gaps = item[2] * (len(sizes) - 1)
    if item[0] == "row":
        return sum(w for w, _ in sizes) + gaps, max(h for _, h in sizes)
    return max(w for w, _ in sizes), sum(h for _, h in sizes) + gaps


def arrange(item, units, x=0.0, y=0.0, place=None):
    """offsets of every unit: a row from the left on a common bottom, a column from the
    bottom, centred on a common axis"""
    place = {} if place is None else place
    if item[0] not in ("row", "column"):
        box = units[item].bbox
        place[item] = (snap(x - box.left, 0.01), snap(y - box.bottom, 0.01))
        return place
    width, _ = size(item, units)
    for inner in item[1]:
        w, h = size(inner, units)
        if item[0] == "row":
            arrange(inner, units, x, y, place)
            x += w + item[2]
        else:
            arrange(inner, units, x + (width - w) / 2, y, place)
            y += h + item[2]
    return place


def leaves(item):
    if item[0] not in ("row", "column"):
        return [item]
    return [key for inner in item[1] for key in leaves(inner)]


# landing a terminal on metal 2

def landing(kind, x, y):
    """layer -> boxes of a via stack from the terminal's layer up to metal 2 at (x, y)"""
    stack = {L_VIA1: [db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075)],
             L_M2: [db.DBox(x - 0.13, y - 0.16, x + 0.13, y + 0.16)]}
    if kind == "m1":
        stack[L_M1] = [db.DBox(x - 0.13, y - 0.16, x + 0.13, y + 0.16)]
    else:
        stack[L_MCON] = [db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085)]
        stack[L_M1] = [db.DBox(x - 0.16, y - 0.16, x + 0.16, y + 0.16)]
    return stack


def points(kind, strip, order):
    """landing points along a strip, in the order they are tried"""
    if strip.height() >= strip.width():
        x = strip.center().x
        margin = 0.16 if kind == "m1" else 0.085
        low, high = strip.bottom + margin, strip.top - margin
        count = max(1, int((high - low) / 0.1))
        ys = [low + (high - low) * k / count for k in range(count + 1)]
        if order == "high":
            ys.reverse()
        elif order == "middle":
            ys.sort(key=lambda v: abs(v - strip.center().y))
        return [(snap(x), snap(y)) for y in ys]
    y = strip.center().y
    margin = 0.13 if kind == "m1" else 0.085
    low, high = strip.left + margin, strip.right - margin
    count = max(1, int((high - low) / 0.1))
    xs = sorted((low + (high - low) * k / count for k in range(count + 1)),
                key=lambda v: abs(v - strip.center().x))
    return [(snap(x), snap(y)) for x in xs]


def node_box(i, j):
    return db.DBox(i * GRID - WIRE / 2, j * GRID - WIRE / 2, i * GRID + WIRE / 2, j * GRID + WIRE / 2)


def apart(box, others, space):
    probe = box.enlarged(space - 1e-4, space - 1e-4)
    return not any(probe.overlaps(o) for o in others)


class Drawing:
    def __init__(self):
        self.shapes = {}        # layer -> list of boxes
        self.m1 = []            # (box, owner) of every first-metal piece
        self.pads = []          # (box, net) on metal 2
        self.pins = {}          # net -> list of (layer index, i, j)

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def land(self, net, kind, strip, order, owner):
        """lands one terminal strip; returns False when no place fits"""
        for x, y in points(kind, strip, order):
            stack = landing(kind, x, y)
            patch = stack[L_M1][0]
            others = [b for b, o in self.m1 if o != owner]
            if not apart(patch, others, 0.14):
                continue
            pad_in = stack[L_M2][0]
            i0, j0 = round(x / GRID), round(y / GRID)
            options = sorted(((i, j) for i in range(i0 - 1, i0 + 2) for j in range(j0 - 1, j0 + 2)),
                             key=lambda n: (n[0] * GRID - x) ** 2 + (n[1] * GRID - y) ** 2)
            for i, j in options:
                pad = pad_in + node_box(i, j)
                if not apart(pad, [b for b, _ in self.pads], 0.14):
                    continue
                for layer, boxes in stack.items():
                    for box in boxes:
                        self.add(layer, box)
                self.m1.append((patch, owner))
                self.pads.append((pad, net))
                self.add(L_M2, pad)
                self.pins.setdefault(net, []).append([(0, i, j)])
                return True
        return False


# routing

class Router:
    """grid maze router over metal 2 to 4, nets one at a time"""

    def __init__(self, area, fixed):
        self.i0, self.j0 = int(area.left / GRID) + 1, int(area.bottom / GRID) + 1
        self.i1, self.j1 = int(area.right / GRID) - 1, int(area.top / GRID) - 1
        self.owner = {}      # (layer, i, j) -> net, or None where nothing may go
        self.edges = {}      # ((layer, i, j), (layer, i, j)) -> net or None
        for layer, shapes in enumerate(fixed):
            for box, net in shapes:
                self.mark(layer, box, net)
        self.wires = {}      # net -> list of (node, node)

    def mark(self, layer, box, net):
        space = SPACING[layer]
        if layer > 0 and min(box.width(), box.height()) > 3:
            space = 0.4
        reach = space + WIRE / 2 + GRID
        for i in range(int((box.left - reach) / GRID), int((box.right + reach) / GRID) + 2):
            for j in range(int((box.bottom - reach) / GRID), int((box.top + reach) / GRID) + 2):
                node = (layer, i, j)
                self.judge(node, node_box(i, j), box, net, space)
                for right in ((layer, i + 1, j), (layer, i, j + 1)):
                    middle = (db.DBox(i * GRID + WIRE / 2, j * GRID - WIRE / 2,
                                      (i + 1) * GRID - WIRE / 2, j * GRID + WIRE / 2)
                              if right[1] == i + 1 else
                              db.DBox(i * GRID - WIRE / 2, j * GRID + WIRE / 2,
                                      i * GRID + WIRE / 2, (j + 1) * GRID - WIRE / 2))
                    ends = (node_box(i, j), node_box(right[1], right[2]))
                    self.judge((node, right), middle, box, net, space, self.edges, ends)

    def judge(self, key, piece, box, net, space, table=None, ends=()):
        table = self.owner if table is None else table
        # a wire's middle beside its own net's shape is joined to it where an end overlaps it
        if piece.overlaps(box) or piece.touches(box) or any(end.overlaps(box) for end in ends):
            verdict = net
        elif piece.enlarged(space - 1e-4, space - 1e-4).overlaps(box):
            verdict = None
        else:
            return
        if key in table and table[key] != verdict:
            verdict = None
        table[key] = verdict

    def free(self, node, net):
        layer, i, j = node
        if not (self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1):
            return False
        return self.owner.get(node, net) == net

    def step_free(self, a, b, net):
        key = (a, b) if a < b else (b, a)
        return self.edges.get(key, net) == net

    def neighbours(self, node):
        layer, i, j = node
        preferred = HORIZONTAL[layer]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            cost = 1.0 if (di != 0) == preferred else 2.5
            yield (layer, i + di, j + dj), cost, True
        for other in (layer - 1, layer + 1):
            if 0 <= other < len(ROUTE_LAYERS):
                yield (other, i, j), 3.0, False

    def route(self, net, pins):
        tree = set(pins[0])
        for node in tree:
            self.owner[node] = net
        rest = list(pins[1:])
        while rest:
            # nearest pin first
            rest.sort(key=lambda pin: min(abs(p[1] - t[1]) + abs(p[2] - t[2])
                                          for p in pin for t in tree))
            pin = rest.pop(0)
            path = self.search(net, tree, set(pin))
            if path is None:
                return False
            for node in path:
                self.owner[node] = net
                tree.add(node)
            self.wires.setdefault(net, []).extend(zip(path, path[1:]))
        return True

    def search(self, net, sources, targets):
        goal = list(targets)

        def guess(node):
            return min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in goal)

        best = {node: 0.0 for node in sources}
        came = {}
        queue = [(guess(n), 0.0, n) for n in sources]
        heapq.heapify(queue)
        while queue:
            _, cost, node = heapq.heappop(queue)
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            if cost > best.get(node, 1e18):
                continue
            for nxt, step, planar in self.neighbours(node):
                if not self.free(nxt, net):
                    continue
                if planar and not self.step_free(min(node, nxt), max(node, nxt), net):
                    continue
                total = cost + step
                if total < best.get(nxt, 1e18):
                    best[nxt] = total
                    came[nxt] = node
                    heapq.heappush(queue, (total + guess(nxt), total, nxt))
        return None

    def draw(self, drawing):
        for net, segments in self.wires.items():
            for a, b in segments:
                if a[0] == b[0]:
                    layer = ROUTE_LAYERS[a[0]]
                    drawing.add(layer, node_box(a[1], a[2]) + node_box(b[1], b[2]))
                else:
                    low = min(a[0], b[0])
                    x, y = a[1] * GRID, a[2] * GRID
                    drawing.add(VIAS[low], db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
                    for node in (a, b):
                        grow = 0.05 if node[0] > 0 else 0
                        drawing.add(ROUTE_LAYERS[node[0]], node_box(node[1], node[2]).enlarged(grow, grow))


def build(plan, out, png=None):
    subckts = read_subckts(*(os.path.join(ROOT, "cells", f) for f in plan.SCHEMATICS))
    ports, devices = flatten(subckts, plan.TOP)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(plan.TOP)
    placed = place(layout, top, devices, plan)
    drawing, fixed = land_all(placed)
    area = top.dbbox().enlarged(4, 4)
    port_nodes = add_ports(drawing, fixed, area, ports, plan.PORTS)
    router, failed = route_all(drawing, fixed, area)
    router.draw(drawing)

    for layer, boxes in drawing.shapes.items():
        region = db.Region()
        for box in boxes:
            region.insert(box.to_itype(layout.dbu))
        top.shapes(layout.layer(*layer)).insert(region.merged())
    for name, (_, i, j) in port_nodes.items():
        top.shapes(layout.layer(*L_M3_LABEL)).insert(db.DText(name, db.DTrans(i * GRID, j * GRID)))
    layout.write(out)
    print(f"{out}: {len(placed)} units, {len(drawing.pins)} nets, "
          f"{area.width():.1f} x {area.height():.1f} um")
    if failed:
        sys.exit(f"unrouted nets: {failed}")
    if png:
        picture(out, png)


def place(layout, top, devices, plan):
    """generated cells of every unit, placed by the floorplan: (device, unit) -> Unit"""
    cells = {}
    for device in devices:
        for cell, gen, params in units(device, plan):
            cells[cell] = (gen, params)
    library = {}
    with tempfile.TemporaryDirectory() as folder:
        generate(cells, folder)
        for cell in cells:
            source = db.Layout()
            source.read(os.path.join(folder, cell + ".gds"))
            library[cell] = layout.create_cell(cell)
            library[cell].copy_tree(source.cell(cell))

    placed = {}
    for device in devices:
        kind = ("mos" if device["model"].startswith(("nfet", "pfet"))
                else "res" if device["model"].startswith("res") else "cap")
        for index, (cell, _, _) in enumerate(units(device, plan)):
            placed[(device["name"], index)] = Unit(layout, library[cell], kind, device["pins"])
    listed = leaves(plan.FLOORPLAN)
    missing = set(placed) - set(listed)
    if missing or len(listed) != len(set(listed)) or set(listed) - set(placed):
        sys.exit(f"floorplan misses {sorted(missing)}, names a unit twice or one that is not there")

    for key, (dx, dy) in arrange(plan.FLOORPLAN, placed).items():
        if placed[key].kind == "cap":
            # the bottom plate's narrow strip centred on a grid column
            middle = placed[key].terminals["bottom"][0][1].center().x + dx
            dx = snap(dx + round(middle / GRID) * GRID - middle)
        placed[key].shift = db.DTrans(dx, dy)
        top.insert(db.DCellInstArray(placed[key].cell.cell_index(), placed[key].shift))
    return placed


def land_all(placed):
    """every terminal on metal 2, or a metal-4 plate; the fixed shapes the router must respect"""
    drawing = Drawing()
    for key, unit in placed.items():
        for box, terminal in unit.m1:
            drawing.m1.append((box.transformed(unit.shift), (key, terminal, box.left)))
        if unit.kind == "mos":
            drawing.add(L_M1, unit.bar.transformed(unit.shift))

    fixed = [[], [], []]
    for key, unit in sorted(placed.items()):
        # the gate first: its bar is the one place it can land
        for terminal, strips in sorted(unit.terminals.items(), key=lambda t: t[0] != "g"):
            net = unit.nets[terminal]
            if unit.kind == "cap":
                plate = strips[0][1].transformed(unit.shift)
                nodes = [(2, i, j) for i in range(int(plate.left / GRID), int(plate.right / GRID) + 1)
                         for j in range(int(plate.bottom / GRID), int(plate.top / GRID) + 1)
                         if plate.contains(node_box(i, j).p1) and plate.contains(node_box(i, j).p2)]
                drawing.pins.setdefault(net, []).append(nodes)
                fixed[2].append((plate, net))
                continue
            if unit.kind == "mos" and terminal in "sd":
                order = "low" if terminal == "s" else "high"
                for _, strip in strips:
                    box = strip.transformed(unit.shift)
                    if not drawing.land(net, "m1", box, order, (key, terminal, strip.left)):
                        sys.exit(f"no landing for {key} {terminal}")
                continue
            owner = (key, terminal, strips[0][1].left)
            if not any(drawing.land(net, kind, strip.transformed(unit.shift), "middle", owner)
                       for kind, strip in strips):
                sys.exit(f"no landing for {key} {terminal}")
        if unit.kind == "cap":
            # other third metal keeps 1.34 um from the plates
            fixed[1].append((unit.m3.transformed(unit.shift).enlarged(1.4, 1.4), None))
    fixed[0] = list(drawing.pads)
    return drawing, fixed


def add_ports(drawing, fixed, area, ports, places):
    """a metal-3 pad for each port at its edge: port -> node"""
    i_left, i_right = int(area.left / GRID) + 2, int(area.right / GRID) - 2
    j_low, j_high = int(area.bottom / GRID) + 2, int(area.top / GRID) - 2
    nodes = {}
    for name, (edge, along) in places.items():
        if edge in ("left", "right"):
            nodes[name] = (1, i_left if edge == "left" else i_right, j_low + round(along * (j_high - j_low)))
        else:
            nodes[name] = (1, i_left + round(along * (i_right - i_left)), j_low if edge == "bottom" else j_high)
    if sorted(nodes) != sorted(ports):
        sys.exit(f"ports drawn {sorted(nodes)} differ from the schematic's {sorted(ports)}")
    for name, node in nodes.items():
        drawing.pins.setdefault(name, []).append([node])
        pad = node_box(node[1], node[2]).enlarged(0.05, 0.05)
        fixed[1].append((pad, name))
        drawing.add(L_M3, pad)
    return nodes


def route_all(drawing, fixed, area):
    """routes every net, supplies first; nets that fail go first on the next try"""
    order = sorted(drawing.pins, key=lambda n: (n not in ("vdd", "vss"), n))
    empty = [net for net in order if not all(drawing.pins[net])]
    if empty:
        sys.exit(f"a pin of {empty} has no grid node")
    for attempt in range(ROUTE_TRIES):
        router = Router(area, fixed)
        # the node above each landing stays its net's, so no other net's wire can cover it
        for net, pins in drawing.pins.items():
            for pin in pins:
                for layer, i, j in pin:
                    if layer == 0 and router.owner.get((1, i, j), net) == net:
                        router.owner[(1, i, j)] = net
        failed = [net for net in order if not router.route(net, drawing.pins[net])]
        print(f"routing, try {attempt + 1}: {len(failed)} nets left {' '.join(failed)}")
        if not failed:
            break
        order = failed + [net for net in order if net not in failed]
    return router, failed


def picture(gds, png):
    """a small picture of the layout, in the kit's colours"""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sky130A.lyp"))
    view.zoom_fit()
    view.save_image(png, 900, 700)
