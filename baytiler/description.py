from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .errors import BaytilerError, read_toml
from .kit import load_kit

TOP_FIELDS = {"kit", "device", "unit", "pattern", "dummy_ring", "guard_ring", "bulk", "matched", "devices", "wells"}
TERMINALS = {"nmos": ("d", "g", "s"), "pmos": ("d", "g", "s"), "mim": ("top", "bottom")}
WELLS = ("shared", "per_device")
RINGS = {"nmos": ("ptap", "none"), "pmos": ("ntap", "none"), "mim": ("ptap", "none")}
DUMMY = "D"


@dataclass
class Terminals:
    d: str
    g: str
    s: str
    b: str                      # the device's own well, or the array's bulk

    def nets(self):
        """In the order of the kit device's terminals."""
        return self.d, self.g, self.s, self.b

    def by_kinship(self):
        """Drain and well first, so that a pair's own nets stand apart from its shared ones."""
        return self.d, self.b, self.g, self.s


@dataclass
class PlateTerminals:
    top: str
    bottom: str                 # the low-impedance side, with its larger capacitance to the substrate

    def nets(self):
        """Top plate first, as the kit's capacitor takes them."""
        return self.top, self.bottom

    def by_kinship(self):
        return self.bottom, self.top


@dataclass
class Description:
    name: str
    source: str
    kit: object
    device: object
    w: int                      # nm
    l: int                      # nm
    pattern: list
    dummy_ring: int
    guard_ring: str
    bulk: str
    matched: bool
    devices: dict               # letter -> Terminals
    wells: str = "shared"
    series: frozenset = frozenset()     # letters of the devices whose units are in series

    def full_pattern(self):
        """The pattern with the dummy ring added, bottom row first."""
        ring = self.dummy_ring
        width = len(self.pattern[0]) + 2 * ring
        rows = [DUMMY * width for _ in range(ring)]
        rows += [DUMMY * ring + row + DUMMY * ring for row in reversed(self.pattern)]
        rows += [DUMMY * width for _ in range(ring)]
        return rows

    def unit_counts(self):
        return Counter(letter for row in self.pattern for letter in row if letter != DUMMY)

    def ports(self):
        order = []
        for letter in sorted(self.devices):
            terminals = self.devices[letter]
            for net in terminals.nets():
                if net not in order and net != self.bulk:
                    order.append(net)
        if self.bulk not in order:
            order.append(self.bulk)
        return order

    def terminals(self, letter):
        """The nets of a device; a dummy has every terminal on the bulk."""
        if letter != DUMMY:
            return self.devices[letter]
        if self.device.kind == "mim":
            return PlateTerminals(self.bulk, self.bulk)
        return Terminals(self.bulk, self.bulk, self.bulk, self.bulk)

    def chain(self, letter):
        """A device's sites (row as written, column) in the order in which a series device chains its
        units from drain to source: the pattern's rows from the first as written, each left to right."""
        return [(y, x) for y, row in enumerate(self.pattern) for x, name in enumerate(row) if name == letter]

    def inner_nets(self, letter):
        """The nets between the units of a series device, from its drain end."""
        if letter not in self.series:
            return []
        return [f"{letter}_{k}" for k in range(1, self.unit_counts()[letter])]

    def runs(self):
        """For each row of the full pattern (bottom row first), its runs as (column, count) from the left.
        Units of a series device that stand side by side in a row are consecutive in its chain and form
        one run, a stack; every other unit is a run of one. A row of the dummy ring takes the runs of the
        row of the pattern beside it, so that a dummy stands over each gate of a stack."""
        key = (tuple(self.pattern), self.dummy_ring, self.series)
        if getattr(self, "_runs", (None,))[0] == key:
            return self._runs[1]
        rows = self.full_pattern()
        runs = []
        for row in rows:
            found = []
            for column, letter in enumerate(row):
                if found and letter in self.series and row[found[-1][0]] == letter:
                    found[-1][1] += 1
                else:
                    found.append([column, 1])
            runs.append([tuple(run) for run in found])
        ring, height = self.dummy_ring, len(self.pattern)
        for k in range(ring):
            runs[k] = runs[ring]
            runs[ring + height + k] = runs[ring + height - 1]
        self._runs = (key, runs)
        return runs

    def stack_of(self, row, column):
        """The run (first column, count) that holds the unit at row and column of the full pattern."""
        for start, count in self.runs()[row]:
            if start <= column < start + count:
                return start, count
        raise IndexError(f"no unit at row {row}, column {column}")

    def dummy_inner_nets(self):
        """The nets inside the dummy stacks of the ring, one between two neighbouring dummies."""
        nets = []
        for row, runs in enumerate(self.runs()):
            if self.dummy_ring <= row < self.dummy_ring + len(self.pattern):
                continue
            nets += [self.dummy_net(row, column) for start, count in runs for column in range(start, start + count - 1)]
        return nets

    @staticmethod
    def dummy_net(row, column):
        """The diffusion between the dummy at row and column and the one to its right, in a stack."""
        return f"{DUMMY}_R{row}C{column}"

    def unit_terminals(self, letter, row, column):
        """The nets of the unit at row and column of the full pattern (bottom row first, with the ring)."""
        terminals = self.terminals(letter)
        if letter == DUMMY:
            start, count = self.stack_of(row, column)
            if count == 1:
                return terminals
            d = self.bulk if column == start else self.dummy_net(row, column - 1)
            s = self.bulk if column == start + count - 1 else self.dummy_net(row, column)
            return Terminals(d, self.bulk, s, self.bulk)
        if letter not in self.series:
            return terminals
        site = (len(self.pattern) - 1 - (row - self.dummy_ring), column - self.dummy_ring)
        k = self.chain(letter).index(site)
        nets = [terminals.d] + self.inner_nets(letter) + [terminals.s]
        return Terminals(nets[k], terminals.g, nets[k + 1], terminals.b)

    def unit_c_ff(self):
        """One unit's capacitance from the kit's area density, for a capacitor array."""
        return self.device.c_area * (self.w / 1000) * (self.l / 1000)


def _fail(source, field, message):
    raise BaytilerError(source, field, message)


def _length(source, field, value, kit):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        _fail(source, field, f"{value!r} is not a length; give a positive number in um")
    nm = value * 1000
    grid = kit.grid
    if abs(nm - round(nm / grid) * grid) > 1e-6:
        _fail(source, field, f"{value} um is off the {grid} nm grid of {kit.name}")
    return round(nm)


def _require(source, table, field, prefix=""):
    if field not in table:
        _fail(source, prefix + field, "missing")
    return table[field]


def _check_centred(source, pattern, counts):
    """Every device's units must average to the centre of all active units, so a ratio is common-centroid too."""
    rows, columns = len(pattern), len(pattern[0])
    active = [(x, y) for y, row in enumerate(pattern) for x, name in enumerate(row) if name != DUMMY]
    centre = (sum(x for x, _ in active) / len(active), sum(y for _, y in active) / len(active))
    for letter in sorted(counts):
        places = [(x, y) for y, row in enumerate(pattern) for x, name in enumerate(row) if name == letter]
        n = len(places)
        mean = (sum(x for x, _ in places) / n, sum(y for _, y in places) / n)
        if mean == centre:
            continue
        if len(active) == rows * columns and ((n * centre[0]) % 1 or (n * centre[1]) % 1):
            _fail(source, "pattern", f"no pattern of {rows} rows by {columns} can centre the {n} units of device "
                                     f"{letter}; give it an even count or the array an odd size")
        _fail(source, "pattern", f"device {letter} is not centred: its units average column {mean[0]:g}, "
                                 f"row {mean[1]:g} against the centre {centre[0]:g}, {centre[1]:g}")


def read_description(path):
    path = Path(path)
    return parse_description(read_toml(path), path.stem, path.name)


def parse_description(table, name, source):
    unknown = sorted(set(table) - TOP_FIELDS)
    if unknown:
        _fail(source, unknown[0], f"unknown field; accepted: {', '.join(sorted(TOP_FIELDS))}")

    kit = load_kit(_require(source, table, "kit"), source)

    device_name = _require(source, table, "device")
    if device_name not in kit.devices or kit.devices[device_name].kind not in RINGS:
        accepted = [n for n, d in kit.devices.items() if d.kind in RINGS]
        _fail(source, "device", f"'{device_name}' is not a device of {kit.name}; accepted: {', '.join(accepted)}")
    device = kit.devices[device_name]

    unit = _require(source, table, "unit")
    if not isinstance(unit, dict):
        _fail(source, "unit", "must be a table with w and l in um")
    w = _length(source, "unit.w", _require(source, unit, "w", "unit."), kit)
    l = _length(source, "unit.l", _require(source, unit, "l", "unit."), kit)
    if w < device.min_w:
        _fail(source, "unit.w", f"{w / 1000} um is below the least {device.min_w / 1000} um of {device_name}")
    if l < device.min_l:
        _fail(source, "unit.l", f"{l / 1000} um is below the least {device.min_l / 1000} um of {device_name}")

    bulk = _require(source, table, "bulk")
    if not isinstance(bulk, str) or not bulk.isidentifier():
        _fail(source, "bulk", f"{bulk!r} is not a net name")

    wells = table.get("wells", "shared")
    if wells not in WELLS:
        _fail(source, "wells", f"'{wells}' is not a well plan; accepted: {', '.join(WELLS)}")
    if wells == "per_device" and not device.well:
        _fail(source, "wells", f"'per_device' needs a device in a well, and {device_name} has none; accepted: shared")

    devices_table = _require(source, table, "devices")
    if not isinstance(devices_table, dict) or not devices_table:
        _fail(source, "devices", "must name at least one device, each with d, g and s nets")
    terminals_accepted = TERMINALS[device.kind] + (("b",) if wells == "per_device" else ())
    devices, values, series = {}, {}, set()
    for letter, terminals in devices_table.items():
        if len(letter) != 1 or not letter.isalpha() or letter == DUMMY:
            _fail(source, f"devices.{letter}", f"a device is one letter other than '{DUMMY}'")
        if not isinstance(terminals, dict):
            _fail(source, f"devices.{letter}", "must be a table of d, g and s nets")
        if "series" in terminals:
            _check_series(source, letter, terminals["series"], device, wells)
            if terminals["series"]:
                series.add(letter)
        extra = sorted(set(terminals) - set(terminals_accepted) - {"c_ff", "series"})
        if extra:
            _fail(source, f"devices.{letter}.{extra[0]}", f"unknown terminal; accepted: {', '.join(terminals_accepted)}")
        nets = [_require(source, terminals, t, f"devices.{letter}.") for t in terminals_accepted]
        if "c_ff" in terminals:
            values[letter] = terminals["c_ff"]
        for terminal, net in zip(terminals_accepted, nets):
            if not isinstance(net, str) or not net.isidentifier():
                _fail(source, f"devices.{letter}.{terminal}", f"{net!r} is not a net name")
        if device.kind == "mim":
            devices[letter] = PlateTerminals(*nets)
        elif wells == "per_device":
            devices[letter] = Terminals(*nets)
        else:
            devices[letter] = Terminals(*nets, bulk)

    pattern = _require(source, table, "pattern")
    if not isinstance(pattern, list) or not pattern or not all(isinstance(row, str) and row for row in pattern):
        _fail(source, "pattern", "must be a list of rows of letters, such as [\"ABBA\", \"BAAB\"]")
    if len({len(row) for row in pattern}) != 1:
        _fail(source, "pattern", f"rows have unequal lengths {[len(row) for row in pattern]}; every row must be as long")
    for row in pattern:
        for letter in row:
            if letter != DUMMY and letter not in devices:
                _fail(source, "pattern", f"'{letter}' names no device; accepted: {', '.join(sorted(devices))} and {DUMMY}")
    counts = Counter(letter for row in pattern for letter in row if letter != DUMMY)
    for letter in devices:
        if counts[letter] == 0:
            _fail(source, "pattern", f"device {letter} has no unit in the pattern")
    for letter in sorted(series):
        if counts[letter] < 2:
            _fail(source, f"devices.{letter}.series", f"a series device needs two units or more, "
                                                      f"device {letter} has {counts[letter]}")

    matched = _require(source, table, "matched")
    if not isinstance(matched, bool):
        _fail(source, "matched", "must be true or false")
    if matched and len(set(counts.values())) != 1:
        listed = ", ".join(f"{letter}: {counts[letter]}" for letter in sorted(counts))
        _fail(source, "pattern", f"a matched array needs equal unit counts per device, this one has {listed}")
    _check_centred(source, pattern, counts)

    ring = _require(source, table, "dummy_ring")
    if not isinstance(ring, int) or isinstance(ring, bool) or ring < 0:
        _fail(source, "dummy_ring", f"{ring!r} is not a count of units; give 0, 1, 2 ...")

    guard = _require(source, table, "guard_ring")
    accepted = RINGS[device.kind] if wells == "shared" else RINGS["nmos"]
    if guard not in accepted:
        _fail(source, "guard_ring", f"'{guard}' does not fit a {device.kind} array; accepted: {', '.join(accepted)}")

    description = Description(name=name, source=source, kit=kit, device=device, w=w, l=l, pattern=list(pattern),
                              dummy_ring=ring, guard_ring=guard, bulk=bulk, matched=matched, devices=devices,
                              wells=wells, series=frozenset(series))
    _check_inner_nets(source, description)
    _check_values(source, description, values, counts)
    return description


def _check_series(source, letter, value, device, wells):
    field = f"devices.{letter}.series"
    if device.kind == "mim":
        _fail(source, field, f"series is for a MOS device; {device.name} is a {device.kind}")
    if not isinstance(value, bool):
        _fail(source, field, f"{value!r} must be true or false")
    if value and wells == "per_device":
        _fail(source, field, "a series device needs wells = \"shared\", this description has \"per_device\"")


def _check_inner_nets(source, description):
    """The nets inside a series device and inside the dummy stacks of the ring must not be nets that the
    description names."""
    named = {description.bulk}
    for terminals in description.devices.values():
        named.update(terminals.nets())
    for letter in sorted(description.series):
        taken = [net for net in description.inner_nets(letter) if net in named]
        if taken:
            _fail(source, f"devices.{letter}.series", f"its inner net {taken[0]} is already a net of the "
                                                      f"description; rename that net")
    taken = [net for net in description.dummy_inner_nets() if net in named]
    if taken:
        _fail(source, "dummy_ring", f"the inner net {taken[0]} of a dummy stack is already a net of the "
                                    f"description; rename that net")


def _check_values(source, description, values, counts):
    """A capacitor that states its value must be a whole number of units, and that many in the pattern."""
    if values and description.device.kind != "mim":
        _fail(source, "devices", f"c_ff is for a capacitor; {description.device.name} is a {description.device.kind}")
    unit = description.unit_c_ff() if values else 0
    for letter, value in sorted(values.items()):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            _fail(source, f"devices.{letter}.c_ff", f"{value!r} is not a capacitance in fF")
        units = value / unit
        if abs(units - round(units)) > 1e-6 * max(1.0, units):
            _fail(source, f"devices.{letter}.c_ff", f"{value:g} fF is {units:.3f} units of {unit:g} fF; "
                                                     f"give a whole number of units")
        if round(units) != counts[letter]:
            _fail(source, f"devices.{letter}.c_ff", f"{value:g} fF is {round(units)} units, the pattern has "
                                                     f"{counts[letter]}")
