# npn13G2 terminal wires

import argparse
import heapq
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

conductors = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
terminals = ["C", "B", "E"]
others = ["Activ", "GatPoly", "Cont", "MIM", "Vmim", "TEXT"]

# Cuts closer than twice this (um) count as one array
cluster_gap = 0.3

# Bucket size of the point index (um)
bucket_size = 2.0


class Failure(Exception):
    pass


def progress(message):
    print(f"hbt_wires: {message}", flush=True)


# Read the kit's layer table
def read_layers(path):
    if not os.path.isfile(path):
        raise Failure(f"no layer table at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise Failure(f"cannot read the layer table {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        match = re.match(r"^(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


# Read the sheet and via resistances of the kit's ITF
def read_itf(path):
    if not os.path.isfile(path):
        raise Failure(f"no ITF at {path}")
    with open(path, errors="replace") as channel:
        text = channel.read()
    sheets = {}
    vias = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}", line)
        if not match:
            continue
        kind, name, body = match.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        if kind == "CONDUCTOR" and "RPSQ" in fields:
            sheets[name] = number(fields["RPSQ"], f"RPSQ of {name} in {path}")
        elif kind == "VIA" and "RPV" in fields:
            if "FROM" not in fields or "TO" not in fields:
                raise Failure(f"via {name} in {path} has no FROM or TO")
            vias[name] = (fields["FROM"], fields["TO"], number(fields["RPV"], f"RPV of {name} in {path}"))
    for name in conductors:
        if name not in sheets:
            raise Failure(f"{path} gives no sheet resistance (RPSQ) for {name}")

    # Keep one via between each pair of neighbouring conductors
    chain = []
    for low, high in zip(conductors, conductors[1:]):
        found = [name for name, (start, stop, ohms) in vias.items() if {start, stop} == {low, high}]
        if len(found) != 1:
            raise Failure(f"{path} gives {len(found)} vias from {low} to {high}, not one")
        chain.append((found[0], low, high, vias[found[0]][2]))
    return sheets, chain


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{what} is not a number: {text}")
    if not math.isfinite(value) or value <= 0:
        raise Failure(f"{what} is not positive: {text}")
    return value


# Read the GDS and find its top cell
def read_gds(path, top_name):
    if not os.path.isfile(path):
        raise Failure(f"no GDS at {path}")
    with open(path, "rb") as channel:
        header = channel.read(4)
    if header != b"\x00\x06\x00\x02":
        raise Failure(f"{path} does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise Failure(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


class Layers:
    def __init__(self, layout, table, chain):
        self.layout = layout
        self.table = table
        self.chain = chain

    def index(self, name):
        if name not in self.table:
            raise Failure(f"the kit's layer table has no {name}")
        return self.layout.find_layer(*self.table[name])

    def flat(self, cell, name, skipped=()):
        index = self.index(name)
        if index is None:
            return db.Region()
        iterator = cell.begin_shapes_rec(index)
        if skipped:
            iterator.unselect_cells(list(skipped))
        return db.Region(iterator)


# Find every npn instance with its name and transformation
def find_devices(layout, top, cell_name):
    pattern = re.compile(re.escape(cell_name) + r"(\$\d+)?", re.IGNORECASE)
    cells = [cell.cell_index() for cell in layout.each_cell() if pattern.fullmatch(cell.name)]
    if not cells:
        raise Failure(f"the layout has no {cell_name} cell")
    devices = []
    iterator = top.begin_instances_rec()
    iterator.targets = cells
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() in cells:
            transformation = iterator.trans() * iterator.inst_trans()
            name = iterator.current_inst_element().inst().property(61)
            if name is None:
                point = transformation.disp
                name = f"{cell_name}@{point.x * layout.dbu:.3f},{point.y * layout.dbu:.3f}"
            devices.append((str(name), iterator.inst_cell().cell_index(), transformation))
        iterator.next()
    if not devices:
        raise Failure(f"{top.name} holds no instance of {cell_name}")
    return cells, devices


# Return each terminal's metal in the device cell, per layer
def cell_terminals(layers, cell):
    labels = {}
    text_layer = layers.index("TEXT.drawing")
    if text_layer is not None:
        iterator = cell.begin_shapes_rec(text_layer)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string in terminals:
                labels.setdefault(shape.text_string, iterator.trans() * shape.text.trans.disp)
            iterator.next()
    drawn = {name: layers.flat(cell, f"{name}.drawing").merged() for name in conductors}
    cuts = {via: layers.flat(cell, f"{via}.drawing") for via, low, high, ohms in layers.chain}
    found = {}
    for terminal in terminals:
        if terminal not in labels:
            raise Failure(f"cell {cell.name} has no label {terminal}")
        point = labels[terminal]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))

        # Start from the pin under the label
        metal = {}
        for name in conductors:
            pins = layers.flat(cell, f"{name}.pin").interacting(probe)
            if not pins.is_empty():
                metal[name] = drawn[name].interacting(pins)
                if metal[name].is_empty():
                    raise Failure(f"cell {cell.name} has no {name} under the pin of {terminal}")
                break
        if not metal:
            raise Failure(f"cell {cell.name} has no pin under its label {terminal}")

        # Follow the cell's own vias
        grown = True
        while grown:
            grown = False
            for via, low, high, ohms in layers.chain:
                for near, far in ((low, high), (high, low)):
                    if near not in metal:
                        continue
                    landed = cuts[via].interacting(metal[near])
                    reached = drawn[far].interacting(landed)
                    before = metal.get(far, db.Region())
                    joined = (before + reached).merged()
                    if joined.area() > before.area():
                        metal[far] = joined
                        grown = True
        found[terminal] = metal
    return found


class Slab:
    def __init__(self, layer, box, polygon, square):
        self.layer = layer
        self.box = box
        self.polygon = polygon
        self.square = square
        self.ports = []


class Graph:
    def __init__(self):
        self.links = []
        self.ends = {}

    def node(self):
        self.links.append([])
        return len(self.links) - 1

    def link(self, first, second, ohms, step):
        self.links[first].append((second, ohms, step))
        self.links[second].append((first, ohms, step))


# Resistive graph of every wire, with the terminals and ends as nodes
class Board:
    def __init__(self, layout, top, layers, sheets, skipped, pads):
        self.layout = layout
        self.dbu = layout.dbu
        self.graph = Graph()
        self.slabs = []
        self.zones = {name: [] for name in conductors}
        self.index = {name: {} for name in conductors}
        self.bucket = int(round(bucket_size / self.dbu))
        self.sheets = sheets

        # Give each terminal the node of its own number
        for node, metal in enumerate(pads):
            self.graph.node()
            for name, region in metal.items():
                for polygon in region.each():
                    self.add_zone(name, node, polygon)
        plates = (layers.flat(top, "Metal5.drawing", skipped) & layers.flat(top, "MIM.drawing", skipped)).merged()
        for polygon in plates.each():
            node = self.end(f"MIM bottom plate at {self.where(polygon.bbox().center())}")
            self.add_zone("Metal5", node, polygon)

        # Cut each wire into slabs
        for name in conductors:
            wire = layers.flat(top, f"{name}.drawing", skipped).merged()
            for node, polygon, box in self.zones[name]:
                wire -= db.Region(polygon)
            for number, polygon in enumerate(wire.each()):
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    slab = Slab(name, piece.bbox(), number, piece.is_box())
                    self.slabs.append(slab)
                    self.file(name, ("slab", len(self.slabs) - 1), slab.box)
            self.join_edges(name)

        # Join the layers through the vias
        for via, low, high, ohms in layers.chain:
            self.add_vias(via, low, high, ohms, layers.flat(top, f"{via}.drawing", skipped))

        # Mark the device contacts and the MIM top plates
        poly = layers.flat(top, "GatPoly.drawing", skipped)
        devices = poly + layers.flat(top, "Activ.drawing", skipped).interacting(poly)
        for cut in layers.flat(top, "Cont.drawing", skipped).interacting(devices).each():
            center = cut.bbox().center()
            self.add_point("Metal1", center, self.end(f"device contact at {self.where(center)}"))
        for cut in layers.flat(top, "Vmim.drawing", skipped).each():
            center = cut.bbox().center()
            self.add_point("TopMetal1", center, self.end(f"MIM top plate at {self.where(center)}"))

        # Mark the port labels
        for name in conductors:
            index = layers.index(f"{name}.text")
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    position = shape.text.trans.disp
                    self.add_point(name, position, self.end(f"port {shape.text_string} on {name}"))

        # Join the ports inside each slab
        for number, slab in enumerate(self.slabs):
            width = slab.box.width()
            height = slab.box.height()
            sheet = self.sheets[slab.layer]
            for first in range(len(slab.ports)):
                x1, y1, node1 = slab.ports[first]
                for second in range(first + 1, len(slab.ports)):
                    x2, y2, node2 = slab.ports[second]
                    if node1 == node2:
                        continue
                    squares = abs(x2 - x1) / height + abs(y2 - y1) / width
                    self.graph.link(node1, node2, sheet * squares, ("metal", number, squares))

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def end(self, description):
        node = self.graph.node()
        self.graph.ends[node] = description
        return node

    def add_zone(self, name, node, polygon):
        self.zones[name].append((node, polygon, polygon.bbox()))
        self.file(name, ("zone", len(self.zones[name]) - 1), polygon.bbox())

    # File a piece in the buckets that its box covers
    def file(self, name, owner, box):
        for column in range(box.left // self.bucket, box.right // self.bucket + 1):
            for row in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                self.index[name].setdefault((column, row), []).append(owner)

    # Return the piece under a point, a zone ahead of a slab
    def locate(self, name, point):
        owners = self.index[name].get((point.x // self.bucket, point.y // self.bucket), [])
        for kind, number in owners:
            if kind == "zone":
                node, polygon, box = self.zones[name][number]
                if box.contains(point) and polygon.inside(point):
                    return ("zone", node)
        for kind, number in owners:
            if kind == "slab" and self.slabs[number].box.contains(point):
                return ("slab", number)
        return None

    def add_point(self, name, point, node):
        piece = self.locate(name, point)
        if piece is None:
            return
        kind, number = piece
        if kind == "zone":
            self.graph.link(number, node, 0.0, None)
        else:
            self.slabs[number].ports.append((point.x, point.y, node))

    # Join pieces of one layer that share part of an edge
    def join_edges(self, name):
        lines = {}
        for number, slab in enumerate(self.slabs):
            if slab.layer != name:
                continue
            box = slab.box
            owner = ("slab", number)
            lines.setdefault(("y", box.bottom), []).append((box.left, box.right, owner))
            lines.setdefault(("y", box.top), []).append((box.left, box.right, owner))
            lines.setdefault(("x", box.left), []).append((box.bottom, box.top, owner))
            lines.setdefault(("x", box.right), []).append((box.bottom, box.top, owner))
        for node, polygon, box in self.zones[name]:
            for edge in polygon.each_edge():
                if edge.dy() == 0 and edge.dx() != 0:
                    key = ("y", edge.y1)
                    span = sorted((edge.x1, edge.x2))
                elif edge.dx() == 0 and edge.dy() != 0:
                    key = ("x", edge.x1)
                    span = sorted((edge.y1, edge.y2))
                else:
                    continue
                lines.setdefault(key, []).append((span[0], span[1], ("zone", node)))
        for (axis, place), spans in lines.items():
            spans.sort(key=lambda span: span[0])
            for first in range(len(spans)):
                start1, stop1, owner1 = spans[first]
                for second in range(first + 1, len(spans)):
                    start2, stop2, owner2 = spans[second]
                    if start2 >= stop1:
                        break
                    if owner1 == owner2:
                        continue
                    middle = (start2 + min(stop1, stop2)) // 2
                    point = (middle, place) if axis == "y" else (place, middle)
                    self.join(owner1, owner2, point)

    def join(self, first, second, point):
        nodes = [owner[1] for owner in (first, second) if owner[0] == "zone"]
        node = nodes[0] if nodes else self.graph.node()
        for kind, number in (first, second):
            if kind == "slab":
                self.slabs[number].ports.append((point[0], point[1], node))
            elif number != node:
                self.graph.link(number, node, 0.0, None)

    # Add the cuts of one via layer, an array at a time
    def add_vias(self, via, low, high, ohms, cuts):
        size = int(round(cluster_gap / self.dbu))
        clusters = list(cuts.sized(size).merged().each())
        buckets = {}
        for number, polygon in enumerate(clusters):
            box = polygon.bbox()
            for column in range(box.left // self.bucket, box.right // self.bucket + 1):
                for row in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                    buckets.setdefault((column, row), []).append(number)
        groups = {}
        for cut in cuts.each():
            center = cut.bbox().center()
            cluster = None
            for number in buckets.get((center.x // self.bucket, center.y // self.bucket), []):
                if clusters[number].inside(center):
                    cluster = number
                    break
            below = self.locate(low, center)
            above = self.locate(high, center)
            if cluster is None or below is None or above is None:
                continue
            key = (cluster, self.polygon_key(low, below), self.polygon_key(high, above))
            groups.setdefault(key, []).append((center, below, above))
        for members in groups.values():
            count = len(members)
            nodes = (self.graph.node(), self.graph.node())
            self.graph.link(nodes[0], nodes[1], ohms / count, ("via", via, count))
            for side, node in enumerate(nodes):
                centers = {}
                for member in members:
                    kind, number = member[1 + side]
                    if kind == "zone":
                        if number != node:
                            self.graph.link(number, node, 0.0, None)
                    else:
                        centers.setdefault(number, []).append(member[0])
                for number, points in centers.items():
                    x = sum(point.x for point in points) // len(points)
                    y = sum(point.y for point in points) // len(points)
                    self.slabs[number].ports.append((x, y, node))

    def polygon_key(self, name, piece):
        kind, number = piece
        if kind == "zone":
            return ("zone", number)
        return ("wire", name, self.slabs[number].polygon)

    # Find the least resistance from a terminal to the nearest end
    # The terminals of other transistors end a path too, unless past is set.
    def trace(self, start, owners, past):
        ends = dict(self.graph.ends)
        if not past:
            for node, (name, terminal) in enumerate(owners):
                if name != owners[start][0]:
                    ends[node] = f"{name} {terminal}"
        best = {start: 0.0}
        back = {}
        queue = [(0.0, start)]
        while queue:
            ohms, node = heapq.heappop(queue)
            if ohms > best[node]:
                continue
            if node in ends:
                return ohms, ends[node], self.steps(back, node)
            for other, cost, step in self.graph.links[node]:
                total = ohms + cost
                if total < best.get(other, math.inf):
                    best[other] = total
                    back[other] = (node, step)
                    heapq.heappush(queue, (total, other))
        return None

    def steps(self, back, node):
        steps = []
        while node in back:
            node, step = back[node]
            if step is not None:
                steps.append(step)
        steps.reverse()
        return steps

    # Describe a path as layers with squares and vias with cuts
    def describe(self, steps):
        parts = []
        for step in steps:
            if step[0] == "metal":
                slab = self.slabs[step[1]]
                if not slab.square:
                    centre = slab.box.center()
                    raise Failure(f"the path runs through a slanted wire on {slab.layer} at {self.where(centre)}")
                if parts and parts[-1][0] == slab.layer:
                    parts[-1][1] += step[2]
                else:
                    parts.append([slab.layer, step[2]])
            else:
                parts.append([step[1], step[2]])
        words = []
        for name, amount in parts:
            if name in conductors:
                words.append(f"{name} {amount:.2f} sq")
            else:
                words.append(f"{name} x{amount}")
        return ", ".join(words) if words else "no wire"


def main():
    parser = argparse.ArgumentParser(description="Series resistance of the wire at each npn13G2 terminal")
    parser.add_argument("gds")
    parser.add_argument("--top", default="", help="top cell, if the GDS has several")
    parser.add_argument("--cell", default="npn13G2", help="name of the transistor cell")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--itf", default="", help="ITF with the sheet and via resistances")
    parser.add_argument("--layers", default="", help="KLayout layer table of the kit")
    parser.add_argument("--past-hbt", action="store_true",
                        help="trace past other transistors to the nearest other device or port")
    arguments = parser.parse_args()

    # Read the kit's layer table and resistances
    kit = os.path.join(arguments.pdk_root, arguments.kit)
    if not os.path.isdir(kit):
        raise Failure(f"no kit {arguments.kit} under {arguments.pdk_root}")
    itf = arguments.itf or os.path.join(kit, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
    table = arguments.layers or os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    sheets, chain = read_itf(itf)
    progress(f"sheet resistance from {itf}: "
             + ", ".join(f"{name} {sheets[name] * 1e3:g} mOhm" for name in conductors))
    progress("via resistance: " + ", ".join(f"{via} {ohms:g} Ohm" for via, low, high, ohms in chain))
    layer_table = read_layers(table)

    # Read the layout and find the transistors
    progress(f"reading {arguments.gds}")
    layout, top = read_gds(arguments.gds, arguments.top)
    layers = Layers(layout, layer_table, chain)
    for name in [f"{name}.{purpose}" for name in conductors for purpose in ("drawing", "pin", "text")] \
            + [f"{name}.drawing" for name in others] + [f"{via}.drawing" for via, low, high, ohms in chain]:
        layers.index(name)
    cells, devices = find_devices(layout, top, arguments.cell)
    progress(f"{len(devices)} {arguments.cell} instances in {top.name}")

    # Place every terminal's metal
    shapes = {}
    starts = []
    for name, cell_index, transformation in devices:
        if cell_index not in shapes:
            shapes[cell_index] = cell_terminals(layers, layout.cell(cell_index))
        for terminal in terminals:
            metal = {layer: region.transformed(transformation)
                     for layer, region in shapes[cell_index][terminal].items()}
            starts.append((name, terminal, metal))

    # Build the graph, with each terminal as the node of its number
    board = Board(layout, top, layers, sheets, cells, [metal for name, terminal, metal in starts])
    progress(f"{len(board.slabs)} wire slabs, {len(board.graph.ends)} device contacts, plates and ports")

    # Trace each terminal
    owners = [(name, terminal) for name, terminal, metal in starts]
    for number, (name, terminal) in enumerate(owners):
        found = board.trace(number, owners, arguments.past_hbt)
        if found is None:
            raise Failure(f"cannot trace {name} {terminal}: its wire reaches no device or port")
        ohms, end, steps = found
        try:
            path = board.describe(steps)
        except Failure as error:
            raise Failure(f"cannot trace {name} {terminal}: {error}")
        print(f"{name} {terminal} {ohms:.3f} Ohm: {path}, to {end}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        print(f"hbt_wires: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
