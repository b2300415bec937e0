import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb


class CheckError(Exception):
    """A check that cannot run, which counts as a failure."""


@dataclass
class Unit:
    gate: object            # the unit's gate or capacitor, a klayout Box in database units
    device: str             # its nets, which name the device it belongs to
    dummy: bool             # every terminal on one net


def mos_unit(box, gate_net, sd_nets):
    drain_source = "/".join(net for net in sd_nets if net != gate_net) or gate_net
    return Unit(box, f"{gate_net}:{drain_source}", set(sd_nets) == {gate_net})


def mos_units(gates):
    """A Unit for each gate, given as (box, gate net, diffusion nets, those of them with no label).
    Gates on one net that are joined through diffusion nets with no label are the units of one
    device in series, named by the gate net and the labelled nets of the chain. The unlabelled net
    may be wired on tracks between two runs of the chain, or be the uncontacted diffusion between
    two gates of a stack; a stack of dummies, from the bulk to the bulk, is a dummy."""
    parent = list(range(len(gates)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i

    first = {}                  # (gate net, unlabelled net) -> the first gate on them
    for i, (_, gate_net, _, unlabelled) in enumerate(gates):
        for net in unlabelled:
            j = first.setdefault((gate_net, net), i)
            parent[root(i)] = root(j)
    chains = {}
    for i in range(len(gates)):
        chains.setdefault(root(i), []).append(i)

    units = []
    for i, (box, gate_net, nets, _) in enumerate(gates):
        chain = chains[root(i)]
        if len(chain) > 1:
            nets = tuple(sorted({net for j in chain for net in gates[j][2] if net not in gates[j][3]}))
        units.append(mos_unit(box, gate_net, nets))
    return units


def capacitor_unit(box, top_net, bottom_net):
    return Unit(box, f"{top_net}:{bottom_net}", top_net == bottom_net)


@dataclass
class Result:
    check: str
    cell: str
    passed: bool
    text: str
    ran: bool = True

    def line(self):
        text = self.text if self.ran else f"cannot run: {self.text}"
        return f"{'PASS' if self.passed else 'FAIL'} {self.check} {self.cell}: {text}"


# READING
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: needs exactly one top cell, has {len(tops)}")
    return layout, tops[0]


def _region(layout, top, kit, name):
    pair = kit.layers[name]
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def extract_units(layout, top, kit):
    """Every MOS gate of the cell with the nets on its gate and its two diffusions, and every
    capacitor with the nets on its two plates."""
    extraction = kit.extraction
    iterator = kdb.RecursiveShapeIterator(layout, top, [])
    l2n = kdb.LayoutToNetlist(iterator)
    derived = extraction.get("derived", {})
    names = {name for pair in extraction["connections"] for name in pair} - set(derived)
    names |= {part for recipe in derived.values() for part in (recipe[0], recipe[2])}
    names |= set(extraction.get("capacitor", []))
    layers = {}
    for name in names:
        pair = kit.layers[name]
        index = layout.find_layer(*pair)
        layers[name] = l2n.make_layer(index if index is not None else layout.layer(*pair), name)
    for name, (first, operation, second) in derived.items():
        layers[name] = layers[first] & layers[second] if operation == "and" else layers[first] - layers[second]
        l2n.register(layers[name], name)

    poly_name, diff_name = extraction["gate"]
    gate = layers[poly_name] & layers[diff_name]
    sd = layers[diff_name] - gate
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    dielectric, plate = extraction.get("capacitor", (None, None))
    capacitors = layers[dielectric] if dielectric else kdb.Region()
    if gate.is_empty() and capacitors.is_empty():
        empty = next((name for name in (poly_name, diff_name) if layers[name].is_empty()), poly_name)
        raise CheckError(f"no MOS gate: layer {empty} {kit.layers[empty][0]}/{kit.layers[empty][1]} is empty, "
                         f"and no capacitor")

    for name, region in layers.items():
        if name != diff_name:
            l2n.connect(region)
    l2n.connect(sd)
    for a, b in extraction["connections"]:
        l2n.connect(sd if a == diff_name else layers[a], sd if b == diff_name else layers[b])
    for metal, pair in kit.labels.items():
        index = layout.find_layer(*pair)
        if index is not None and metal in layers:
            l2n.connect(layers[metal], l2n.make_text_layer(index, f"{metal}_label"))
    l2n.extract_netlist()

    def name(net, point):
        return net.expanded_name() if net else f"open@{point}"

    gates = []
    for polygon in gate.each():
        if not polygon.is_box():
            raise CheckError(f"gate at {polygon.bbox().center()} is not a rectangle")
        box = polygon.bbox()
        gate_net = l2n.probe_net(layers[poly_name], box.center())
        sides = [polygon_box.center() for polygon_box in
                 (p.bbox() for p in sd.interacting(kdb.Region(box.enlarged(1, 1))).each())]
        if len(sides) != 2 or gate_net is None:
            raise CheckError(f"gate at {box.center()} does not have one gate net and two diffusions")
        side_nets = [l2n.probe_net(sd, point) for point in sides]
        nets = [name(net, point) for net, point in zip(side_nets, sides)]
        unlabelled = {net.expanded_name() for net in side_nets if net and not net.name}
        gates.append((box, gate_net.expanded_name(), tuple(sorted(nets)), unlabelled))
    units = mos_units(gates)
    for polygon in capacitors.each():
        if not polygon.is_box():
            raise CheckError(f"capacitor at {polygon.bbox().center()} is not a rectangle")
        box = polygon.bbox()
        centre = box.center()
        units.append(capacitor_unit(box, name(l2n.probe_net(layers[dielectric], centre), centre),
                                    name(l2n.probe_net(layers[plate], centre), centre)))
    return units


# CENTROID
def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


def check_centroid(cell, units, grid):
    active = [unit for unit in units if not unit.dummy]
    if not active:
        raise CheckError("no active unit: every gate sits on its own diffusion net")
    array_x, array_y = centroid([unit.gate for unit in active])
    offsets = {}
    for device in sorted({unit.device for unit in active}):
        x, y = centroid([unit.gate for unit in active if unit.device == device])
        offsets[device] = math.hypot(x - array_x, y - array_y)
    worst = max(offsets, key=offsets.get)
    text = (f"worst device {worst} is {offsets[worst]:.2f} nm from the array centroid "
            f"(limit {grid} nm, {len(offsets)} devices)")
    return Result("centroid", cell, offsets[worst] <= grid, text)


# EDGE DUMMIES
def _lines(units, low, high):
    """Groups units whose spans between low and high overlap: the rows or columns of the array."""
    lines = []
    for unit in sorted(units, key=low):
        if lines and low(unit) < max(high(other) for other in lines[-1]):
            lines[-1].append(unit)
        else:
            lines.append([unit])
    return lines


def check_edge_dummies(cell, units):
    if not units:
        raise CheckError("no MOS unit in the cell")
    rows = _lines(units, lambda u: u.gate.bottom, lambda u: u.gate.top)
    columns = _lines(units, lambda u: u.gate.left, lambda u: u.gate.right)
    misses = []
    for row in rows:
        ordered = sorted(row, key=lambda u: u.gate.left)
        for edge, unit in (("left", ordered[0]), ("right", ordered[-1])):
            if not unit.dummy:
                misses.append(f"{edge} edge ends in {unit.device} at y {unit.gate.center().y}")
    for column in columns:
        ordered = sorted(column, key=lambda u: u.gate.bottom)
        for edge, unit in (("bottom", ordered[0]), ("top", ordered[-1])):
            if not unit.dummy:
                misses.append(f"{edge} edge ends in {unit.device} at x {unit.gate.center().x}")
    if misses:
        return Result("edge_dummies", cell, False, f"{len(misses)} outer units are not dummies: {'; '.join(misses[:4])}")
    return Result("edge_dummies", cell, True, f"every outer unit of {len(rows)} rows and {len(columns)} columns is a dummy")


# GUARD RING
def _loop_round(region, gates):
    """The number of gates inside the best hole of any polygon of region."""
    best = 0
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            best = max(best, gates.inside(inside).count())
    return best


def check_guard_ring(cell, layout, top, kit, units):
    if not units:
        raise CheckError("no MOS unit in the cell")
    gates = kdb.Region()
    for unit in units:
        gates.insert(unit.gate)
    misses = []
    for name in kit.extraction["ring"]:
        region = _region(layout, top, kit, name)
        if region.is_empty():
            misses.append(f"no {name} shapes")
            continue
        enclosed = _loop_round(region, gates)
        if enclosed < len(units):
            misses.append(f"{name} loop holds {enclosed} of {len(units)} gates")
    if misses:
        return Result("guard_ring", cell, False, "; ".join(misses))
    return Result("guard_ring", cell, True,
                  f"{' and '.join(kit.extraction['ring'])} each close one loop round all {len(units)} gates")
