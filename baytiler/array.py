import math
from dataclasses import dataclass, field

from .description import DUMMY
from .errors import BaytilerError
from .geometry import Box, bounding, cut_positions, snap


@dataclass
class Drawing:
    name: str
    shapes: list = field(default_factory=list)      # (layer, Box)
    labels: list = field(default_factory=list)      # (layer, x, y, text)
    pins: list = field(default_factory=list)        # (layer, Box, net)
    units: list = field(default_factory=list)       # (letter, row, column, gate Box)
    stubs: dict = field(default_factory=dict)       # letter -> summed stub length
    tracks: dict = field(default_factory=dict)      # net -> the tracks drawn for it
    straps: list = field(default_factory=list)      # the nets that have a strap, left to right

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

    def run_width(self, count):
        """The width of a run of units, which only MOS stacks make longer than one."""
        return self.unit_width()

    def run_positions(self, runs):
        """The x of each run's left edge, row by row, as {column: x}: runs stand the array's gap apart,
        so that a row of single units lies on the pitch."""
        gap = self.pitch_x() - self.unit_width()
        positions = []
        for row in runs:
            x, found = 0, {}
            for column, count in row:
                found[column] = x
                x += self.run_width(count) + gap
            positions.append(found)
        return positions

    def check_drawn_centre(self, runs):
        """A subclass whose runs can be longer than one unit refuses a pattern off centre as drawn."""

    def run_groups(self, k, column, count):
        """The nets of a run's terminals with the channel each goes to."""
        return self.terminal_groups(self.desc.unit_terminals(self.rows[k][column], k, column))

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
        pitch = self.track_pitch()
        half_track = r("track_width") // 2
        runs = self.desc.runs()
        self.run_x = self.run_positions(runs)
        self.check_drawn_centre(runs)

        groups = [[self.run_groups(k, column, count) for column, count in runs[k]] for k in range(len(rows))]
        up_nets = [self.ordered({net for run in groups[k] for net, group in run if group == "up"}, k)
                   for k in range(len(rows))]
        down_nets = [self.ordered({net for run in groups[k] for net, group in run if group == "down"}, k)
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
        # units and their stubs, a run of units at a time
        vias = {}                                     # (channel, net, group) -> left ends the track must reach
        for k, row in enumerate(rows):
            for column, count in runs[k]:
                letter = row[column]
                records, terminals = self.draw_unit(letter, self.run_x[k][column], row_y[k], k, column, count)
                for i, record in enumerate(records):
                    self.drawing.units.append((letter, k, column + i, record))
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

        array_right = max(self.run_x[k][column] + self.run_width(count)
                          for k in range(len(rows)) for column, count in runs[k])
        ringed = self.desc.guard_ring != "none"
        # a net inside a stack has no track and so no strap
        used = {net for _, net, _ in vias} | set(self.nets)
        strap_nets = [net for net in self.track_order if net in used and (net != self.desc.bulk or not ringed)]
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
            self.drawing.tracks[net] = self.drawing.tracks.get(net, 0) + 1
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
            self.drawing.straps.append(net)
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
    """MOS units: one finger each, source and drain stubs down, gate stub up. The units of a series
    device that stand side by side in a row are drawn as one stack, gates on one diffusion."""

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

    # STACK
    def gate_pitch(self):
        """From one gate of a stack to the next: the gate and the least diffusion between two gates."""
        return self.desc.l + self.rule("gate_space")

    def run_width(self, count):
        return self.unit_width() + (count - 1) * self.gate_pitch()

    def contact_pitch(self):
        """The least distance between the centres of two gate contacts side by side: their cuts, the
        landing pads below met1, and the met1 stubs with the vias where the stubs reach their track."""
        levels = self.kit.contacts
        need = [level.size + level.space for level in levels]
        for i, level in enumerate(levels[:-1]):
            pad = max(level.size, levels[i + 1].size) + 2 * level.enclosure
            need.append(pad + level.landing_space)
        need.append(self.kit.stub_widths["met1"] + self.rule("met1_space"))
        via = self.kit.vias_between("met1", self.kit.track_layer)[0]
        need.append(via.size + self.rule("via1_space"))
        return max(need)

    def contacted_gates(self, count):
        """The gates of a stack that get a contact of their own: every gate where the contacts fit side by
        side, or else every second, third ... gate from the left; the poly bar joins the others."""
        step = -(-self.contact_pitch() // self.gate_pitch())
        return list(range(0, count, step))

    def run_groups(self, k, column, count):
        if count == 1:
            return super().run_groups(k, column, count)
        letter = self.rows[k][column]
        first = self.desc.unit_terminals(letter, k, column)
        last = self.desc.unit_terminals(letter, k, column + count - 1)
        return [(first.d, "down"), (last.s, "down"), (first.g, "up")]

    def check_drawn_centre(self, runs):
        """Refuses a pattern whose devices are centred by their sites but not as drawn, where stacks
        make a row shorter than the pitch of its sites. Gate centres are counted in half nm."""
        centres = {}
        for k, row in enumerate(self.rows):
            for column, count in runs[k]:
                for i in range(count):
                    if row[column] != DUMMY:
                        left = self.run_x[k][column] + self.rule("sd_length") + i * self.gate_pitch()
                        centres.setdefault(row[column], []).append(2 * left + self.desc.l)
        every = [x for xs in centres.values() for x in xs]
        for letter in sorted(centres):
            xs = centres[letter]
            # sum(xs) / len(xs) against sum(every) / len(every), in whole numbers
            offset = sum(xs) * len(every) - sum(every) * len(xs)
            if offset:
                off_nm = abs(offset) / (2 * len(xs) * len(every))
                raise BaytilerError(self.desc.source, "pattern",
                                    f"device {letter} is centred by its sites but not as drawn: its stacks put its "
                                    f"gates {off_nm:g} nm from the centre of the array; mirror each row of stacks "
                                    f"or turn the second row through half a turn")

    def draw_unit(self, letter, x, y, row, column, count=1):
        """A run of count units from (x, y): one diffusion, the gates side by side with no contact between
        them, a poly bar over their contacts, and source and drain contacts at the two ends. A run of one
        has its source on the left; in a stack each unit has its drain on the left, as the chain goes."""
        r = self.rule
        add = self.drawing.add
        w, l, sd = self.desc.w, self.desc.l, r("sd_length")
        first, last = self.kit.contacts[0], self.kit.contacts[-1]
        width = self.run_width(count)
        if count > 1 and self.own_wells():
            raise ValueError("a stack needs a shared well")

        add("diff", Box(x, y, x + width, y + w))

        # gates and their contacts above the diffusion, on one poly bar
        gate_lefts = [x + sd + i * self.gate_pitch() for i in range(count)]
        pad_width = max(l, first.size + 2 * r("poly_contact_enclosure"))
        pad_offset = snap((l - pad_width) // 2, self.grid)
        contact_bottom = y + w + r("poly_contact_to_diff")
        for gate_left in gate_lefts:
            add("poly", Box(gate_left, y - r("poly_endcap"), gate_left + l, contact_bottom))
        add("poly", Box(gate_lefts[0] + pad_offset, contact_bottom - r("poly_contact_enclosure"),
                        gate_lefts[-1] + pad_offset + pad_width, y + self.gate_top()))
        gate_y = contact_bottom + first.size // 2
        gate_xs, marked = [], []
        for i in self.contacted_gates(count):
            gate_x = gate_lefts[i] + pad_offset + snap((pad_width - first.size) // 2, self.grid) + first.size // 2
            cuts = self.contact_stack(gate_x, gate_y)
            gate_xs.append(gate_x)
            marked.append(cuts[0])
        if self.kit.poly_contact_marker:
            add(self.kit.poly_contact_marker, bounding(marked).grown(r("marker_contact_enclosure")))

        # source and drain columns at the two ends
        column_offset = sd // 2
        left_x, right_x = x + column_offset, x + width - column_offset
        for column_x in (left_x, right_x):
            stub_top = self.contact_column(column_x, y, y + w) + last.enclosure

        units = [self.desc.unit_terminals(letter, row, column + i) for i in range(count)]
        drain, gate, source, bulk = units[0].nets()
        if count == 1:
            left, right = source, drain
        else:
            left, right = drain, units[-1].s
        terminals = [Terminal(left, left_x, stub_top, "down", "met1"),
                     Terminal(right, right_x, stub_top, "down", "met1")]
        # a well of its own, with its tap on the left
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

        stub_bottom = cuts[-1].bottom - last.enclosure
        terminals += [Terminal(gate, gate_x, stub_bottom, "up", "met1") for gate_x in gate_xs]
        return [Box(gate_left, y, gate_left + l, y + w) for gate_left in gate_lefts], terminals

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

    def draw_unit(self, letter, x, y, row=None, column=None, count=1):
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
        return [dielectric], terminals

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
