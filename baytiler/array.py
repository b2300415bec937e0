import math
from dataclasses import dataclass, field

from .description import DUMMY
from .geometry import Box, bounding, cut_positions, snap


@dataclass
class Drawing:
    name: str
    shapes: list = field(default_factory=list)      # (layer, Box)
    labels: list = field(default_factory=list)      # (layer, x, y, text)
    pins: list = field(default_factory=list)        # (layer, Box, net)
    units: list = field(default_factory=list)       # (letter, row, column, gate Box)
    stubs: dict = field(default_factory=dict)       # letter -> summed stub length

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def boxes(self, layer):
        return [box for name, box in self.shapes if name == layer]


@dataclass
class Terminal:
    """A unit's connection: a stub on layer from y down (or up) to a track of net."""
    net: str
    x: int
    y: int
    group: str                  # "down" to the channel below the row, "up" to the one above
    layer: str


class Array:
    """Places units by pattern with their dummies, routes each net on tracks and closes the guard ring.

    A subclass draws one kind of unit and says how much room a row needs."""

    def __init__(self, description):
        self.desc = description
        self.kit = description.kit
        self.rule = self.kit.rule
        self.grid = self.kit.grid
        self.drawing = Drawing(description.name)
        self.rows = description.full_pattern()
        self.nets = description.ports()
        self.track_order = self.balanced_order()

    # ARRAY
    def track_pitch(self):
        return self.rule("track_width") + self.rule("track_space")

    def balanced_order(self):
        """Bulk first, then for a pair the first device's own nets, the shared nets and the second's own
        nets mirrored, so that each device's nets have neighbours of the same kind."""
        letters = sorted(self.desc.devices)
        inner = {letter: self.desc.inner_nets(letter) for letter in letters}
        order = [self.desc.bulk]
        if len(letters) == 2:
            own = []
            for letter in letters:
                nets = list(self.desc.devices[letter].by_kinship()) + inner[letter]
                own.append([net for net in nets if net != self.desc.bulk])
            first = [net for net in own[0] if net not in own[1]]
            second = [net for net in own[1] if net not in own[0]]
            shared = [net for net in own[0] if net in own[1]]
            order += first + shared + second[::-1]
        return list(dict.fromkeys(order + self.nets + [net for letter in letters for net in inner[letter]]))

    def ordered(self, nets, row):
        """Track order of a row's nets, mirrored on odd rows so that mirrored units get equal stubs."""
        order = [net for net in self.track_order if net in nets]
        return order[::-1] if row % 2 else order

    def build(self):
        r = self.rule
        rows = self.rows
        pitch_x = self.pitch_x()
        pitch = self.track_pitch()
        half_track = r("track_width") // 2

        groups = [[self.terminal_groups(self.desc.unit_terminals(letter, k, column)) for column, letter in enumerate(row)]
                  for k, row in enumerate(rows)]
        up_nets = [self.ordered({net for unit in groups[k] for net, group in unit if group == "up"}, k)
                   for k in range(len(rows))]
        down_nets = [self.ordered({net for unit in groups[k] for net, group in unit if group == "down"}, k)
                     for k in range(len(rows))]

        # rows and channels, bottom up; channel k lies below row k
        # Channels between two rows of active units all take the room of the fullest, so that those
        # rows lie on one pitch and a pattern centred by its sites is centred on the drawing too.
        channels = [([(net, "up") for net in up_nets[k - 1]] if k > 0 else []) +
                    ([(net, "down") for net in down_nets[k]] if k < len(rows) else [])
                    for k in range(len(rows) + 1)]
        active = [any(letter != DUMMY for letter in row) for row in rows]
        between = [k for k in range(1, len(rows)) if active[k - 1] and active[k]]
        inner = max((len(channels[k]) for k in between), default=0)
        tracks = {}                                   # (channel, net, kind) -> y
        row_y = []
        y = 0
        for k, channel in enumerate(channels):
            y += r("track_space")
            start = y
            for net, kind in channel:
                tracks[(k, net, kind)] = y + half_track
                y += pitch
            if k in between:
                y = start + inner * pitch
            if k < len(rows):
                y = self.place_row(y + self.margin_below(), row_y)
                row_y.append(y)
                y += self.row_height()
        # units and their stubs
        # draw_unit gets only the letter, so a unit of a series device takes its nets from the next site
        # of its letter. That holds because the loop below draws each site once, in this order.
        sites = {}
        for k, row in enumerate(rows):
            for column, letter in enumerate(row):
                sites.setdefault(letter, []).append((k, column))
        self.next_site = {letter: iter(places) for letter, places in sites.items()}
        vias = {}                                     # (channel, net, group) -> left ends the track must reach
        for k, row in enumerate(rows):
            for column, letter in enumerate(row):
                record, terminals = self.draw_unit(letter, column * pitch_x, row_y[k])
                self.drawing.units.append((letter, k, column, record))
                for t in terminals:
                    channel = k if t.group == "down" else k + 1
                    track_y = tracks[(channel, t.net, t.group)]
                    reach = self.stub_reach(t.layer)
                    half = self.kit.stub_widths[t.layer] // 2
                    if t.group == "down":
                        box = Box(t.x - half, track_y - reach, t.x + half, t.y)
                    else:
                        box = Box(t.x - half, t.y, t.x + half, track_y + reach)
                    self.drawing.add(t.layer, box)
                    self.drop(t.x, track_y, t.layer)
                    vias.setdefault((channel, t.net, t.group), []).append(t.x - self.track_reach(t.layer))
                    self.drawing.stubs[letter] = self.drawing.stubs.get(letter, 0) + box.height

        array_right = (len(rows[0]) - 1) * pitch_x + self.unit_width()
        ringed = self.desc.guard_ring != "none"
        strap_nets = [net for net in self.track_order if net != self.desc.bulk or not ringed]
        first_strap = array_right + r("unit_gap") + pitch
        strap_x = {net: first_strap + i * pitch for i, net in enumerate(strap_nets)}

        # guard ring, placed round everything drawn so far and the straps
        ends = dict(strap_x)
        if ringed:
            inner = bounding([box for _, box in self.drawing.shapes])
            inner = inner.union(Box(inner.left, inner.bottom, strap_x[strap_nets[-1]] + half_track, inner.top))
            ring_sides = self.ring(inner.grown(r("ring_gap")))
            ends[self.desc.bulk] = ring_sides[1].left + r("tap_width") // 2
            self.drawing.pins.append(("met1", ring_sides[3], self.desc.bulk))

        # tracks and straps
        for (k, net, kind), track_y in tracks.items():
            xs = vias.get((k, net, kind))
            if not xs:
                continue
            self.drawing.add("met2", Box(min(xs), track_y - half_track, ends[net] + self.track_reach("met1"),
                                         track_y + half_track))
            self.drop(ends[net], track_y, "met1")
        for net in strap_nets:
            ys = [track_y for (k, n, kind), track_y in tracks.items() if n == net and vias.get((k, n, kind))]
            # a net on one track gets a strap long enough for the least Metal1 area
            length = max(ys) - min(ys) + 2 * half_track
            bottom = min(ys) - half_track
            stub = self.kit.stub_widths["met1"]
            least = -(-self.kit.least_area["met1"] // stub)
            if length < least:
                grown = least + (-least) % (2 * self.grid)
                bottom -= snap((grown - length) // 2, self.grid)
                length = grown
            box = Box(strap_x[net] - stub // 2, bottom, strap_x[net] + stub // 2, bottom + length)
            self.drawing.add("met1", box)
            # the inner nets of a series device get no label, so that extraction leaves them unnamed
            if net in self.nets:
                self.drawing.pins.append(("met1", box, net))

        self.finish()
        self.drawing.add("boundary", bounding(box for _, box in self.drawing.shapes))
        return self.drawing

    def stub_reach(self, layer):
        """How far a stub runs past its track's centre, to hold the track and the vias on it."""
        reach = self.rule("track_width") // 2
        for via in self.kit.vias_between(layer, self.kit.track_layer):
            reach = max(reach, via.size // 2 + via.enclosure)
        return reach

    def track_reach(self, layer):
        """How far a track runs past the centre of a stack from layer that lands on it."""
        reach = self.rule("track_width") // 2
        vias = self.kit.vias_between(layer, self.kit.track_layer)
        if vias:
            reach = max(reach, vias[-1].size // 2 + vias[-1].enclosure)
        return reach

    def drop(self, x, y, layer):
        """Vias from a stub on layer to the track layer at (x, y), with pads on the metals between."""
        vias = self.kit.vias_between(layer, self.kit.track_layer)
        for i, via in enumerate(vias):
            self.drawing.add(via.cut, Box.centred(x, y, via.size, via.size))
            if i + 1 < len(vias):
                pad = ({via.lower, via.upper} & {vias[i + 1].lower, vias[i + 1].upper}).pop()
                side = max(via.size + 2 * via.enclosure, math.isqrt(self.kit.least_area[pad]) + 1)
                side += (-side) % (2 * self.grid)
                self.drawing.add(pad, Box.centred(x, y, side, side))

    # GUARD RING
    def ring(self, inner):
        r = self.rule
        width = r("tap_width")
        outer = inner.grown(width)
        bottom = Box(outer.left, outer.bottom, outer.right, inner.bottom)
        top = Box(outer.left, inner.top, outer.right, outer.top)
        left = Box(outer.left, inner.bottom, inner.left, inner.top)
        right = Box(inner.right, inner.bottom, outer.right, inner.top)
        implant = self.kit.tap_implants[self.desc.guard_ring]
        for side in (bottom, top, left, right):
            for layer in ["tap"] + [level.landing for level in self.kit.contacts]:
                self.drawing.add(layer, side)
            if implant:
                self.drawing.add(implant, side.grown(r("implant_enclosure")))
        for level in self.kit.contacts:
            size, gap = level.size, level.space
            end_room = (width - size) // 2
            for side, along in ((bottom, "x"), (top, "x"), (left, "y"), (right, "y")):
                if along == "x":
                    middle = side.bottom + width // 2
                    for start in cut_positions(side.left + end_room, side.right - end_room, size, gap, self.grid):
                        self.drawing.add(level.cut, Box(start, middle - size // 2, start + size, middle + size // 2))
                else:
                    middle = side.left + width // 2
                    for start in cut_positions(side.bottom + gap, side.top - gap, size, gap, self.grid):
                        self.drawing.add(level.cut, Box(middle - size // 2, start, middle + size // 2, start + size))
        return bottom, right, top, left


class MosArray(Array):
    """MOS units: one finger each, source and drain stubs down, gate stub up."""

    # UNIT
    def terminal_groups(self, terminals):
        groups = [(terminals.s, "down"), (terminals.d, "down"), (terminals.g, "up")]
        if self.own_wells():
            groups.append((terminals.b, "down"))
        return groups

    def own_wells(self):
        return self.desc.wells == "per_device"

    def well_tap_offset(self):
        """From a unit's diffusion back to the left edge of its own well tap."""
        return self.rule("well_tap_gap") + self.rule("tap_width")

    def unit_width(self):
        return 2 * self.rule("sd_length") + self.desc.l

    def gate_top(self):
        r = self.rule
        return self.desc.w + r("poly_contact_to_diff") + self.kit.contacts[0].size + r("poly_contact_enclosure")

    def contact_stack(self, x, y):
        """Cuts of every level centred on (x, y), with the landing pads below met1."""
        levels = self.kit.contacts
        cuts = [Box.centred(x, y, level.size, level.size) for level in levels]
        for i, level in enumerate(levels):
            self.drawing.add(level.cut, cuts[i])
            if i + 1 < len(levels):
                pad = cuts[i].grown(level.enclosure).union(cuts[i + 1].grown(level.enclosure))
                self.drawing.add(level.landing, pad)
        return cuts

    def contact_column(self, x, bottom, top):
        """Cuts of every level in a column over [bottom, top], landing strips below met1; returns the top cut."""
        levels = self.kit.contacts
        enclosure = self.rule("diff_contact_enclosure")
        last = None
        for i, level in enumerate(levels):
            cuts = cut_positions(bottom + enclosure, top - enclosure, level.size, level.space, self.grid)
            for start in cuts:
                self.drawing.add(level.cut, Box(x - level.size // 2, start, x + level.size // 2, start + level.size))
            if i + 1 < len(levels):
                half = level.size // 2 + level.enclosure
                self.drawing.add(level.landing, Box(x - half, bottom, x + half, top))
            last = cuts[-1] + level.size
        return last

    def draw_unit(self, letter, x, y):
        r = self.rule
        add = self.drawing.add
        w, l, sd = self.desc.w, self.desc.l, r("sd_length")
        first, last = self.kit.contacts[0], self.kit.contacts[-1]

        add("diff", Box(x, y, x + self.unit_width(), y + w))

        # gate and its contact above the diffusion
        gate_left = x + sd
        pad_width = max(l, first.size + 2 * r("poly_contact_enclosure"))
        pad_left = gate_left + snap((l - pad_width) // 2, self.grid)
        contact_bottom = y + w + r("poly_contact_to_diff")
        add("poly", Box(gate_left, y - r("poly_endcap"), gate_left + l, contact_bottom))
        add("poly", Box(pad_left, contact_bottom - r("poly_contact_enclosure"), pad_left + pad_width, y + self.gate_top()))
        gate_x = pad_left + snap((pad_width - first.size) // 2, self.grid) + first.size // 2
        gate_y = contact_bottom + first.size // 2
        cuts = self.contact_stack(gate_x, gate_y)
        if self.kit.poly_contact_marker:
            add(self.kit.poly_contact_marker, cuts[0].grown(r("marker_contact_enclosure")))

        # source and drain columns
        column_offset = sd // 2
        source_x, drain_x = x + column_offset, x + self.unit_width() - column_offset
        for column_x in (source_x, drain_x):
            stub_top = self.contact_column(column_x, y, y + w) + last.enclosure

        # a well of its own, with its tap on the left
        drain, gate, source, bulk = self.desc.unit_terminals(letter, *next(self.next_site[letter])).nets()
        terminals = [Terminal(source, source_x, stub_top, "down", "met1"),
                     Terminal(drain, drain_x, stub_top, "down", "met1")]
        if self.own_wells():
            diff = Box(x, y, x + self.unit_width(), y + w)
            tap = Box(x - self.well_tap_offset(), y, x - r("well_tap_gap"), y + w)
            add("tap", tap)
            bulk_x = (tap.left + tap.right) // 2
            self.contact_column(bulk_x, y, y + w)
            terminals.append(Terminal(bulk, bulk_x, stub_top, "down", "met1"))
            implant = self.kit.tap_implants[self.kit.well_tap]
            if implant:
                add(implant, tap.grown(r("implant_enclosure")))
            self.unit_layers(diff)
            add(self.desc.device.well, tap.union(diff).grown(r("well_enclosure")))

        terminals.append(Terminal(gate, gate_x, cuts[-1].bottom - last.enclosure, "up", "met1"))
        return Box(gate_left, y, gate_left + l, y + w), terminals

    def unit_layers(self, diffs):
        """Implant and threshold layers over a box of diffusion."""
        device = self.desc.device
        if device.implant:
            self.drawing.add(device.implant, diffs.grown(self.rule("implant_enclosure")))
        if device.threshold:
            self.drawing.add(device.threshold, diffs.grown(self.rule("threshold_enclosure")))

    def pitch_x(self):
        r = self.rule
        if self.own_wells():
            return self.unit_width() + self.well_tap_offset() + 2 * r("well_enclosure") + r("well_space")
        return self.unit_width() + r("unit_gap")

    def margin_below(self):
        return self.rule("poly_endcap")

    def row_height(self):
        return self.gate_top()

    def place_row(self, y, row_y):
        if self.own_wells() and row_y:
            # wells of two rows keep the well space
            r = self.rule
            y = max(y, row_y[-1] + self.desc.w + 2 * r("well_enclosure") + r("well_space"))
            y = snap(y + self.grid - 1, self.grid)
        return y

    def finish(self):
        """Implants and the shared well over the units."""
        if not self.own_wells():
            self.unit_layers(bounding(self.drawing.boxes("diff")))
            if self.desc.device.well:
                covered = bounding(self.drawing.boxes("tap") or self.drawing.boxes("diff"))
                self.drawing.add(self.desc.device.well, covered.grown(self.rule("well_enclosure")))


class CapArray(Array):
    """Capacitor units: a bottom plate with the dielectric and its cuts on it, both plates dropped to
    the channel below the row. Unrelated plate metal keeps the dielectric clearance, so the channels
    leave that room on both sides of their tracks."""

    def unit_width(self):
        return self.desc.w + 2 * self.rule("plate_enclosure")

    def unit_height(self):
        return self.desc.l + 2 * self.rule("plate_enclosure")

    def terminal_groups(self, terminals):
        return [(terminals.bottom, "down"), (terminals.top, "down")]

    def clear(self):
        """From a plate edge to the centre of the nearest track, for a pad on it to clear the dielectric."""
        r = self.rule
        pad = max(v.size + 2 * v.enclosure for v in self.kit.vias)
        pad = max(pad, math.isqrt(max(self.kit.least_area.values())) + 1)
        return r("dielectric_clearance") - r("plate_enclosure") + pad // 2

    def draw_unit(self, letter, x, y):
        r = self.rule
        device = self.desc.device
        t = self.desc.terminals(letter)
        plate = Box(x, y, x + self.unit_width(), y + self.unit_height())
        dielectric = plate.grown(-r("plate_enclosure"))
        self.drawing.add(device.plate, plate)
        self.drawing.add(device.dielectric, dielectric)
        size = r("top_cut_size")
        inner = dielectric.grown(-r("top_cut_enclosure"))
        xs = cut_positions(inner.left, inner.right, size, r("top_cut_space"), self.grid)
        ys = cut_positions(inner.bottom, inner.top, size, r("top_cut_space"), self.grid)
        for cx in xs:
            for cy in ys:
                self.drawing.add(device.top_cut, Box(cx, cy, cx + size, cy + size))
        top = Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size).grown(r("top_metal_enclosure"))
        self.drawing.add(device.top_metal, top)
        quarter = snap(self.unit_width() // 4, self.grid)
        reach = self.kit.stub_widths[device.top_metal]
        terminals = [Terminal(t.bottom, x + quarter, y + reach, "down", device.plate),
                     Terminal(t.top, plate.right - quarter, top.bottom + reach, "down", device.top_metal)]
        return dielectric, terminals

    def pitch_x(self):
        return self.unit_width() + self.rule("plate_space")

    def margin_below(self):
        r = self.rule
        return self.clear() - r("track_space") - r("track_width") // 2

    def row_height(self):
        r = self.rule
        return self.unit_height() + self.clear() - r("track_space") - r("track_width") // 2

    def place_row(self, y, row_y):
        return y

    def finish(self):
        pass


def draw(description):
    """The drawing of a described cell, by the compiler of its device's kind."""
    compiler = CapArray if description.device.kind == "mim" else MosArray
    return compiler(description).build()
