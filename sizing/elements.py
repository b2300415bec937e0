"""Picks the bias element of every floating gate of the OTA from the unit-device tables, and budgets
the loop that acts through the gates of M9/M10: the DC loop of ihp-sg13g2, the differential servo of
sky130A."""
import csv
import functools
import itertools
import math
import pathlib
import sys
from dataclasses import dataclass, field

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from baytiler.block import instances_of, read_block  # noqa: E402
from baytiler.description import read_description  # noqa: E402
from baytiler.errors import BaytilerError  # noqa: E402
from sizing.budget import Budget, SizingError, thermal_voltage, worst  # noqa: E402

KINDS = ("p", "n")
MISS_TIE = 0.1                  # shortfalls within this share of each other miss alike
SHIFT = "gate shift by its own currents"
HEADROOM = "replica headroom"
HOLD = (SHIFT, HEADROOM)        # the budgets that hold a gate on its bias end


# TABLES
def _rows(path, columns):
    """The rows of a generated table, its comment lines left out; every listed column must be there."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise SizingError(f"{path}: {error}") from error
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise SizingError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise SizingError(f"{path}: row {number} does not have the header's fields")
        rows.append((number, row))
    if not rows:
        raise SizingError(f"{path}: no rows")
    return rows


def _number(path, number, row, name):
    try:
        value = float(row[name])
    except ValueError as error:
        raise SizingError(f"{path}: row {number}, {name} is not a number ({row[name]!r})") from error
    return value


def _flag(path, number, row):
    if row["converged"] not in ("0", "1"):
        raise SizingError(f"{path}: row {number}, converged is {row['converged']!r}, not 0 or 1")
    return row["converged"] == "1"


def _between(points, x, log_y=False):
    """Interpolates y at x in log(x) over points sorted by x; None outside their span."""
    if not points or x < points[0][0] * (1 - 1e-9) or x > points[-1][0] * (1 + 1e-9):
        return None
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[-1:]):
        if x0 * (1 - 1e-9) <= x <= x1 * (1 + 1e-9):
            if x1 == x0:
                return y0
            t = (math.log(x) - math.log(x0)) / (math.log(x1) - math.log(x0))
            if log_y:
                if y0 <= 0 or y1 <= 0:
                    return None
                return math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))
            return y0 + t * (y1 - y0)
    return None


class ElementTable:
    """elements.csv: a replica unit at I_unit and an element of N units in series on its gate."""

    COLUMNS = ("kit", "kind", "l_um", "process", "temp_c", "vb_v", "i_unit_a", "n_series", "v_gate_v", "g_s",
               "i_offset_a", "converged")

    def __init__(self, path):
        self.path = path
        self.points = {}        # (kit, kind, l, process, temp, vb, n) -> [(i_unit, (v_gate, g, i_offset) or None)]
        for number, row in _rows(path, self.COLUMNS):
            if row["kind"] not in KINDS:
                raise SizingError(f"{path}: row {number}, kind is {row['kind']!r}, not p or n")
            key = (row["kit"], row["kind"], _number(path, number, row, "l_um"), row["process"],
                   int(_number(path, number, row, "temp_c")), round(_number(path, number, row, "vb_v"), 4),
                   int(_number(path, number, row, "n_series")))
            i_unit = _number(path, number, row, "i_unit_a")
            value = None
            if _flag(path, number, row):
                value = tuple(_number(path, number, row, name) for name in ("v_gate_v", "g_s", "i_offset_a"))
                if any(math.isnan(v) for v in value):
                    raise SizingError(f"{path}: row {number} is converged but holds nan")
            self.points.setdefault(key, []).append((i_unit, value))
        for points in self.points.values():
            points.sort(key=lambda p: p[0])

    def bias_ends(self, kit, kind, l, process, temp, n):
        return sorted(vb for (k, d, ll, p, t, vb, nn) in self.points
                      if (k, d, ll, p, t, nn) == (kit, kind, l, process, temp, n))

    def _at_vb(self, key, i_unit):
        if key not in self.points:
            raise SizingError(f"{self.path}: no rows for {key}")
        points = self.points[key]
        span = [p for p in points if p[0] <= i_unit * (1 + 1e-9)][-1:] + [p for p in points if p[0] >= i_unit * (1 - 1e-9)][:1]
        if len(span) < 2 or any(value is None for _, value in span):
            return None
        v = _between([(x, value[0]) for x, value in span], i_unit)
        g = _between([(x, value[1]) for x, value in span], i_unit, log_y=True)
        offset = _between([(x, value[2]) for x, value in span], i_unit)
        if v is None or g is None or offset is None:
            return None
        return v, g, offset

    def lookup(self, kit, kind, l, process, temp, vb, i_unit, n):
        """(v_gate, g, i_offset) at the bias end vb, or None where the table has no converged point.
        The pMOS kind was run at one bias end only: its source and well sit on it, so only
        differences to it count."""
        ends = self.bias_ends(kit, kind, l, process, temp, n)
        if not ends:
            raise SizingError(f"{self.path}: no rows for {kit} {kind} L = {l} um at {process}, {temp} C, N = {n}")
        if len(ends) == 1:
            return self._at_vb((kit, kind, l, process, temp, ends[0], n), i_unit)
        if vb < ends[0] or vb > ends[-1]:
            return None
        low = max(e for e in ends if e <= vb)
        high = min(e for e in ends if e >= vb)
        a = self._at_vb((kit, kind, l, process, temp, low, n), i_unit)
        b = self._at_vb((kit, kind, l, process, temp, high, n), i_unit)
        if a is None or b is None:
            return None
        if high == low:
            return a
        t = (vb - low) / (high - low)
        g = math.exp(math.log(a[1]) + t * (math.log(b[1]) - math.log(a[1])))
        return a[0] + t * (b[0] - a[0]), g, a[2] + t * (b[2] - a[2])


class MirrorTable:
    """mirrors.csv: the output current of N units in series on the gate of a one-unit diode at I_unit."""

    COLUMNS = ("kit", "kind", "l_um", "process", "temp_c", "i_unit_a", "n_series", "v_drain_v", "i_out_a", "converged")

    def __init__(self, path):
        self.path = path
        self.points = {}        # (kit, kind, l, process, temp, n, v_out) -> [(i_unit, i_out or None)]
        for number, row in _rows(path, self.COLUMNS):
            key = (row["kit"], row["kind"], _number(path, number, row, "l_um"), row["process"],
                   int(_number(path, number, row, "temp_c")), int(_number(path, number, row, "n_series")),
                   round(_number(path, number, row, "v_drain_v"), 4))
            value = abs(_number(path, number, row, "i_out_a")) if _flag(path, number, row) else None
            self.points.setdefault(key, []).append((_number(path, number, row, "i_unit_a"), value))
        for points in self.points.values():
            points.sort(key=lambda p: p[0])

    def output(self, kit, kind, l, process, temp, i_unit, n, v_out):
        """The output current with its drain v_out from its rail, held within the table's drain
        voltages; None where the table cannot say."""
        outs = sorted(v for (k, d, ll, p, t, nn, v) in self.points if (k, d, ll, p, t, nn) == (kit, kind, l, process, temp, n))
        if not outs:
            raise SizingError(f"{self.path}: no rows for {kit} {kind} L = {l} um at {process}, {temp} C, N = {n}")
        v_out = min(max(v_out, outs[0]), outs[-1])
        low = max(v for v in outs if v <= v_out)
        high = min(v for v in outs if v >= v_out)
        found = []
        for v in (low, high):
            points = [(x, y) for x, y in self.points[(kit, kind, l, process, temp, n, v)]]
            span = [p for p in points if p[0] <= i_unit * (1 + 1e-9)][-1:] + \
                [p for p in points if p[0] >= i_unit * (1 - 1e-9)][:1]
            if len(span) < 2 or any(y is None for _, y in span):
                return None
            found.append(_between(span, i_unit, log_y=True))
        if None in found:
            return None
        if high == low:
            return found[0]
        t = (v_out - low) / (high - low)
        return math.exp(math.log(found[0]) + t * (math.log(found[1]) - math.log(found[0])))


class GateTable:
    """gates.csv: gate current per um2 of a QFG device against |VGS|, signed out of the gate node."""

    COLUMNS = ("kit", "device", "l_um", "process", "temp_c", "vgs_v", "i_gate_a_um2", "converged")

    def __init__(self, path):
        self.path = path
        self.points = {}
        for number, row in _rows(path, self.COLUMNS):
            key = (row["kit"], row["device"], _number(path, number, row, "l_um"), row["process"],
                   int(_number(path, number, row, "temp_c")))
            value = _number(path, number, row, "i_gate_a_um2") if _flag(path, number, row) else None
            self.points.setdefault(key, []).append((_number(path, number, row, "vgs_v"), value))
        for points in self.points.values():
            points.sort(key=lambda p: p[0])

    def density(self, kit, device, l, process, temp, vgs):
        lengths = sorted({key[2] for key in self.points if key[:2] == (kit, device)})
        if not lengths:
            raise SizingError(f"{self.path}: no rows for {device} of {kit}")
        nearest = min(lengths, key=lambda x: abs(math.log(x / l)))
        key = (kit, device, nearest, process, temp)
        if key not in self.points:
            raise SizingError(f"{self.path}: no rows for {device} of {kit} L = {nearest} um at {process}, {temp} C")
        points = self.points[key]
        vgs = abs(vgs)
        below = [p for p in points if p[0] <= vgs + 1e-9][-1:]
        above = [p for p in points if p[0] >= vgs - 1e-9][:1]
        if not below or not above or below[0][1] is None or above[0][1] is None:
            raise SizingError(f"{self.path}: {device} of {kit} at {process}, {temp} C has no converged gate current "
                              f"at |VGS| = {vgs:.3f} V")
        (x0, y0), (x1, y1) = below[0], above[0]
        return y0 if x1 == x0 else y0 + (vgs - x0) / (x1 - x0) * (y1 - y0)


# THE FLOATING GATES OF THE BLOCK
@dataclass
class FloatingGate:
    name: str                   # the block's net
    role: str                   # the sizing role whose current the QFG device carries
    bias: str                   # how its bias end is set: "vb1", "vdd-vsg" or "vgs"
    dc_loop: bool
    alone: bool = False         # an element array of its own, not one of a pair
    servo: bool = False         # inside the differential servo, which takes up the gate's shift
    device: str = ""            # kit device of the QFG device
    kind: str = ""
    w: float = 0.0              # um, the QFG device's width on this gate
    l: float = 0.0
    c_fixed: float = 0.0        # F, the capacitors on the gate


def kit_gates(plan, kit):
    """The plan's floating gates for one kit: those of every kit, then the kit's own, which may replace
    one of the same name."""
    gates = dict(plan["elements"]["gates"])
    gates.update(plan["elements"]["kits"][kit].get("gates", {}))
    return gates


def read_gates(kit, plan, block_path=ROOT / "blocks" / "qfg_ota" / "qfg_ota.toml", cells=ROOT / "cells"):
    """Each floating gate of the plan, with the capacitors and the QFG device that the block puts on it."""
    try:
        instances = instances_of(read_block(block_path), kit)
        descriptions = {i.cell: read_description(cells / kit / f"{i.cell}.toml") for i in instances}
    except BaytilerError as error:
        raise SizingError(str(error)) from error
    gates = []
    for name, spec in kit_gates(plan, kit).items():
        gate = FloatingGate(name, spec["role"], spec["bias"], spec.get("dc_loop", False), "alone" in spec,
                            spec.get("servo", False))
        for instance in instances:
            description = descriptions[instance.cell]
            counts = description.unit_counts()
            for letter, terminals in description.devices.items():
                if description.device.kind == "mim":
                    if name in (instance.nets.get(terminals.top), instance.nets.get(terminals.bottom)):
                        gate.c_fixed += counts[letter] * description.unit_c_ff() * 1e-15
                elif instance.nets.get(terminals.g) == name:
                    if gate.device and (gate.device, gate.l) != (description.device.name, description.l / 1000):
                        raise SizingError(f"{name}: QFG devices of unlike sizes on one gate")
                    gate.device, gate.kind = description.device.name, description.device.kind
                    gate.l = description.l / 1000
                    gate.w += counts[letter] * description.w / 1000
        if not gate.device:
            raise SizingError(f"{name}: the block puts no MOS gate on it")
        gates.append(gate)
    return gates


# REFERENCE CHAIN
@dataclass
class Stage:
    name: str
    kind: str
    diode: int                  # units in parallel
    feeds: str = ""             # the stage that its output of `series` units feeds
    series: int = 0


def read_chain(kit_plan):
    chain = kit_plan["chain"]
    stages = [Stage(s["name"], s["kind"], s["diode"], s.get("feeds", ""), s.get("series", 0)) for s in chain["stages"]]
    names = [s.name for s in stages]
    for s in stages:
        if s.kind not in KINDS or s.diode < 1:
            raise SizingError(f"chain stage {s.name}: kind must be p or n and the diode one unit or more")
        if s.feeds and (s.feeds not in names or s.series < 1):
            raise SizingError(f"chain stage {s.name}: feeds {s.feeds!r} with {s.series} units in series")
    return chain["input_a"], stages


# CORNER FIGURES
@dataclass
class Candidate:
    kind: str
    l: float
    series: int                 # N, units of the element in series
    replicas: int               # k, replica units in parallel
    output: int                 # units in series of the chain output that feeds the replica

    def label(self):
        return f"{self.kind}MOS, L = {self.l:g} um, N = {self.series}, k = {self.replicas}, output of {self.output}"


@dataclass
class Figures:
    vb: float
    i_pr: float
    g: float
    c_t: float
    i_gate: float
    i_offset: float
    v_gate: float
    vdd: float
    crossover: dict = field(default_factory=dict)      # mode -> Hz, DC-loop and servo gates only
    margin: float = 0.0                                 # deg, the servo's phase margin at its crossover

    @property
    def tau(self):
        return self.c_t / self.g

    @property
    def shift_mv(self):
        """The gate's own current and the element's offset current, taken to add, over G."""
        return (abs(self.i_gate) + abs(self.i_offset)) / self.g * 1e3

    @property
    def corner_hz(self):
        return self.g / (2 * math.pi * self.c_t)

    def headroom(self, kind):
        """Room of the current sink (pMOS kind) or source (nMOS kind) that feeds the replica."""
        gate = self.vb + self.v_gate
        return gate if kind == "p" else self.vdd - gate


class Elements:
    """The element of every floating gate on one kit, against the limits of the plan's [elements]."""

    def __init__(self, sizer, i3, plan, elements, mirrors, gates_table, gates=None, dc_loop=None, servo=None):
        self.sizer = sizer
        self.i3 = i3
        self.kit = sizer.kit
        self.limits = plan["elements"]["limits"]
        self.kit_plan = plan["elements"]["kits"][self.kit]
        self.elements = elements
        self.mirrors = mirrors
        self.gates_table = gates_table
        self.gates = gates if gates is not None else read_gates(self.kit, plan)
        self.input_a, self.stages = read_chain(self.kit_plan)
        self.dc_loop = dc_loop
        self.servo = servo

    # OPERATING POINT OF A GATE
    def role_current(self, gate):
        currents = {"m1": self.sizer.i1, "m3": self.i3, "m7": self.sizer.i_out, "m9": self.sizer.i_out}
        return currents[gate.role]

    def gate_point(self, gate, corner):
        process, vdd, temp = self.sizer.corners[corner]
        spec = self.sizer.kit_plan["roles"][gate.role]
        point = self.sizer.tables.at_density(gate.device, gate.l, process, temp, spec["vds"],
                                             self.role_current(gate) / gate.w)
        if gate.bias == "vb1":
            vb = point["vgs"] + self.sizer.limits["vtail_min_v"]
        elif gate.bias == "vdd-vsg":
            vb = vdd - point["vgs"]
        elif gate.bias == "vgs":
            vb = point["vgs"]
        else:
            raise SizingError(f"{gate.name}: bias {gate.bias!r} is not vb1, vdd-vsg or vgs")
        c_t = gate.c_fixed + point["cgg_w"] * gate.w
        density = self.gates_table.density(self.kit, gate.device, gate.l, process, temp, point["vgs"])
        return vb, c_t, density * gate.w * gate.l, vdd

    # REFERENCE CHAIN
    def stage_units(self, corner, v_outs=None):
        """The current of one diode unit of every stage at the corner."""
        process, vdd, temp = self.sizer.corners[corner]
        by_name = {s.name: s for s in self.stages}
        fed = {s.feeds for s in self.stages if s.feeds}
        heads = [s for s in self.stages if s.name not in fed]
        if len(heads) != 1:
            raise SizingError(f"the chain needs one first stage, it has {', '.join(s.name for s in heads) or 'none'}")
        per_unit = {heads[0].name: self.input_a / heads[0].diode}
        stage = heads[0]
        while stage.feeds:
            target = by_name[stage.feeds]
            out = self.mirrors.output(self.kit, stage.kind, self.kit_plan["chain_l"], process, temp,
                                      per_unit[stage.name], stage.series, self.limits["chain_drain_v"])
            if out is None:
                raise SizingError(f"chain stage {stage.name} at {corner}: the mirror table has no point for "
                                  f"{per_unit[stage.name]:.3g} A a unit")
            per_unit[target.name] = out / target.diode
            stage = target
        return per_unit

    def last_stage(self, kind):
        """The replicas of the pMOS kind hang on a sink, of the nMOS kind on a source: the last stage of
        the other kind."""
        wanted = "n" if kind == "p" else "p"
        chained = [s for s in self.stages if s.kind == wanted]
        if not chained:
            raise SizingError(f"the chain has no {wanted}MOS stage for the replicas of the {kind}MOS kind")
        return chained[-1]

    def figures(self, gate, candidate, corner, units=None):
        process, _, temp = self.sizer.corners[corner]
        vb, c_t, i_gate, vdd = self.gate_point(gate, corner)
        stage = self.last_stage(candidate.kind)
        units = units or self.stage_units(corner)
        v_gate, v_out = 0.0, self.limits["chain_drain_v"]
        for _ in range(3):
            i_pr = self.mirrors.output(self.kit, stage.kind, self.kit_plan["chain_l"], process, temp,
                                       units[stage.name], candidate.output, v_out)
            if i_pr is None:
                return None
            found = self.elements.lookup(self.kit, candidate.kind, candidate.l, process, temp, vb,
                                         i_pr / candidate.replicas, candidate.series)
            if found is None:
                return None
            v_gate, g, offset = found
            gate_v = vb + v_gate
            v_out = gate_v if candidate.kind == "p" else vdd - gate_v
        figures = Figures(vb, i_pr, g, c_t, i_gate, offset, v_gate, vdd)
        if gate.dc_loop and self.dc_loop is not None:
            figures.crossover = self.dc_loop.crossover(corner, g, c_t)
        if gate.servo and self.servo is not None:
            figures.crossover = {"servo": self.servo.crossover(corner, g, c_t)}
            figures.margin = self.servo.margin(corner, figures.crossover["servo"])
        return figures

    # BUDGETS
    def budgets(self, gate, candidate, by_corner):
        """Each bound at its worst corner."""
        limits = self.limits
        cold = {c: f.tau for c, f in by_corner.items() if self.sizer.corners[c][2] == -40}
        # A gate inside the servo is held where the servo puts it, so its shift is bounded by the
        # servo's range, not by the bound of the gates outside it.
        shift_key = "servo_shift_max_mv" if gate.servo and self.servo is not None else "shift_max_mv"
        out = [worst("C_T/G at -40 C", cold, limits["cold_tau_max_s"], "max", "s", "cold_tau_max_s"),
               worst(SHIFT, {c: f.shift_mv for c, f in by_corner.items()},
                     limits[shift_key], "max", "mV", shift_key),
               Budget("high-pass corner at ff_hot", by_corner["ff_hot"].corner_hz, limits["hot_corner_max_hz"], "max",
                      "ff_hot", "Hz", "hot_corner_max_hz"),
               worst(HEADROOM, {c: f.headroom(candidate.kind) for c, f in by_corner.items()},
                     limits["headroom_min_v"], "min", "V", "headroom_min_v")]
        if gate.dc_loop and self.dc_loop is not None:
            for mode in ("common", "differential"):
                out.append(worst(f"DC loop crossover, {mode} mode",
                                 {c: f.crossover[mode] for c, f in by_corner.items()},
                                 limits["dc_loop_crossover_max_hz"], "max", "Hz", "dc_loop_crossover_max_hz"))
        if gate.servo and self.servo is not None:
            out.append(worst("servo crossover", {c: f.crossover["servo"] for c, f in by_corner.items()},
                             limits["servo_crossover_max_hz"], "max", "Hz", "servo_crossover_max_hz"))
            out.append(worst("servo phase margin", {c: f.margin for c, f in by_corner.items()},
                             limits["servo_margin_min_deg"], "min", "deg", "servo_margin_min_deg"))
        return out

    def candidates(self, gate):
        plan = self.kit_plan
        kinds = plan.get("kinds", {}).get(gate.name, list(KINDS))
        lists = [plan.get(name, self.limits[name]) for name in ("series", "replicas", "outputs")]
        for kind, l, n, k, q in itertools.product(kinds, plan["lengths"], *lists):
            yield Candidate(kind, l, n, k, q)

    def gate_length(self, gate, candidate):
        """um of gate length that the candidate draws for this gate: the element's units, its replica
        and its chain output, which area follows at one unit width."""
        elements = 1 if gate.alone else 2
        return (elements * candidate.series + candidate.replicas) * candidate.l + \
            candidate.output * self.kit_plan["chain_l"]

    def evaluate(self, gate, candidate, units):
        by_corner = {}
        for corner in self.sizer.corners:
            found = self.figures(gate, candidate, corner, units[corner])
            if found is None:
                return None
            by_corner[corner] = found
        return by_corner

    def pick(self, gate):
        """Of the candidates whose figures the tables hold at every corner, and whose I_PR at tt lies in
        the plan's bounds, the one that meets every budget with the lowest high-pass corner at tt;
        where none meets them all, the one that compare_candidates puts first. Also gives the candidates
        judged and the count that the tables cannot judge at some corner."""
        units = {corner: self.stage_units(corner) for corner in self.sizer.corners}
        low, high = self.limits["i_pr_min_a"], self.limits["i_pr_max_a"]
        tried, outside, untabled = [], 0, 0
        for candidate in self.candidates(gate):
            by_corner = self.evaluate(gate, candidate, units)
            if by_corner is None:
                untabled += 1
                continue
            if not low <= by_corner["tt"].i_pr <= high:
                outside += 1
                continue
            budgets = self.budgets(gate, candidate, by_corner)
            tried.append((candidate, by_corner, budgets))
        if not tried:
            if outside:
                raise SizingError(f"{gate.name}: every candidate's I_PR at tt lies outside the bounds "
                                  f"i_pr_min_a = {low:g} and i_pr_max_a = {high:g}")
            raise SizingError(f"{gate.name}: the unit-device tables hold no candidate at every corner")
        met = [t for t in tried if all(b.passed for b in t[2])]
        if met:
            # Below the thesis's corner a lower one buys nothing, so the least gate length wins there;
            # above it, the lowest corner, and of those within 5 % of it the least gate length.
            bound = self.limits["thesis_corner_hz"]
            lowest = min(t[1]["tt"].corner_hz for t in met)
            near = [t for t in met if t[1]["tt"].corner_hz <= max(bound, 1.05 * lowest)]
            best = min(near, key=lambda t: (self.gate_length(gate, t[0]), t[1]["tt"].corner_hz))
        else:
            best = min(tried, key=functools.cmp_to_key(compare_candidates))
        return best, tried, untabled


def shortfall(budget):
    """How far a budget misses, as a share of its limit (0 when met)."""
    if budget.passed:
        return 0.0
    return abs(budget.margin) / abs(budget.limit) if budget.limit else math.inf


def compare_candidates(first, second):
    """Where no candidate meets every budget: the lesser miss of the gate's shift, then the lesser miss
    of its replica's room, then the lesser misses of the others (compare_misses), then the lower
    high-pass corner at tt. Holding comes first because a gate far off its bias end leaves the OTA
    without its operating point, where a high corner or a fast DC loop costs gain at low frequencies.
    The shift comes before the room: a shift moves the gate where its own currents flow, while a
    replica short of room weakens an element that may have nothing to hold against there (on sky130A
    the QFG devices draw no gate current and the junctions leak almost nothing at -40 C)."""
    for name in HOLD:
        held = [[b for b in candidate[2] if b.name == name] for candidate in (first, second)]
        order = compare_misses(*held)
        if order:
            return order
    rest = [[b for b in candidate[2] if b.name not in HOLD] for candidate in (first, second)]
    order = compare_misses(*rest)
    if order:
        return order
    a, b = first[1]["tt"].corner_hz, second[1]["tt"].corner_hz
    return (a > b) - (a < b)


def compare_misses(first, second):
    """Orders two candidates' budgets by their shortfalls, worst first. Where the worst miss alike
    (a bias end without room at a cold corner misses about as much for every candidate of one
    kind), the next worst decides, and so on."""
    for a, b in zip(sorted(map(shortfall, first), reverse=True), sorted(map(shortfall, second), reverse=True)):
        if abs(a - b) > MISS_TIE * max(a, b):
            return -1 if a < b else 1
    return 0


def tt_reason(best, tried, bound):
    """Why the high-pass corner at tt stays above the bound: the budgets that the candidates with a
    lower corner miss, with their counts."""
    corner = best[1]["tt"].corner_hz
    if corner <= bound:
        return ""
    lower = [t for t in tried if t[1]["tt"].corner_hz < corner]
    if not lower:
        return "no candidate has a lower corner at tt"
    counts = {}
    for _, _, budgets in lower:
        for b in budgets:
            if not b.passed:
                counts[b.name] = counts.get(b.name, 0) + 1
    named = ", ".join(f"{name} ({n} of {len(lower)})" for name, n in sorted(counts.items(), key=lambda i: -i[1]))
    return f"every candidate with a lower corner misses: {named}"


def device_op(sizer, description, letter, current, corner, vds):
    """gm, gds and gate capacitance of one device of a described cell at a current and |VDS|, from the
    gm/ID tables at the corner, at a VDS that the tables hold (no step is made up between two)."""
    process, _, temp = sizer.corners[corner]
    w = description.unit_counts()[letter] * description.w / 1000
    point = sizer.tables.at_density(description.device.name, description.l / 1000, process, temp, vds, current / w)
    gm = point["gm_id"] * current
    return gm, gm / point["gm_gds"], point["cgg_w"] * w


def read_cells(kit, names, cells=ROOT / "cells"):
    """The descriptions of the named cells of one kit."""
    try:
        return {name: read_description(cells / kit / f"{name}.toml") for name in names}
    except BaytilerError as error:
        raise SizingError(str(error)) from error


def read_eta(eta, kit, corners, columns):
    """Each column of sizing/dc_loop/eta.csv for one kit, by corner; every corner must be there."""
    found = {column: {} for column in columns}
    for number, row in _rows(eta, ("kit", "corner") + tuple(columns)):
        if row["kit"] == kit:
            for column in columns:
                found[column][row["corner"]] = _number(eta, number, row, column)
    missing = [c for c in corners if c not in found[columns[0]]]
    if missing:
        raise SizingError(f"{eta}: no row for {kit} at {', '.join(missing)}")
    return found


# THE DC LOOP OF TODAY'S BLOCK
class DcLoop:
    """The DC loop that holds the outputs through the gates of M9/M10, as drawn: the bulk-driven pair
    cm_pair, its mirrors cm_n and its active load rep_m9. Its gain from one output to that output is
    the pair's transconductance into the node VB9P (or VB9N), the node's resistance, and M9 against
    the output conductance; the element of FG9 and the gate's capacitance make its one slow pole, so
    the crossover is that gain times the pole. The pair senses on its wells, so its transconductance
    is the unit's gmbs, read from sizing/dc_loop/eta.csv."""

    def __init__(self, sizer, cells=ROOT / "cells", eta=HERE / "dc_loop" / "eta.csv"):
        self.sizer = sizer
        self.gmbs = read_eta(eta, sizer.kit, sizer.corners, ("gmbs_s",))["gmbs_s"]
        found = read_cells(sizer.kit, ("cm_pair", "cm_n", "rep_m9", "out_p", "out_n"), cells)
        self.pair, self.mirror, self.load, self.out_p, self.out_n = found.values()
        self.tail = sizer.kit_plan.get("dc_loop_tail_ua", 3.0) * 1e-6

    def _op(self, description, letter, current, corner, vds):
        return device_op(self.sizer, description, letter, current, corner, vds)

    def gain(self, corner):
        """Loop gain at DC in each mode, from one output to itself."""
        pair = self.pair.unit_counts()
        total = sum(pair.values())
        unit = self.tail / total
        gmbs = self.gmbs[corner]
        mirror = self.mirror.unit_counts()
        load = self.load.unit_counts()
        pull = mirror["C"] / mirror["A"]
        push = load["A"] / load["R"] * mirror["G"] / mirror["F"]
        i_node = pull * pair["A"] * unit
        _, g_pull, _ = self._op(self.mirror, "C", i_node, corner, 0.4)
        _, g_push, _ = self._op(self.load, "A", i_node, corner, 0.4)
        r_node = 1 / (g_pull + g_push)
        gm9, gds9, _ = self._op(self.out_p, "A", self.sizer.i_out, corner, 0.4)
        _, gds7, _ = self._op(self.out_n, "A", self.sizer.i_out, corner, 0.4)
        a_out = gm9 / (gds7 + gds9)
        # A cascode raises the output's resistance for the loop as for the signal (review V2): the
        # drawn stage's gain is taken up by the ratio of the plain to the cascoded output conductance
        # of the sizing code's roles.
        roles = getattr(self.sizer, "roles", {})
        if "mc7" in roles or "mc9" in roles:
            plain = sum(self.sizer.op(roles[name], self.sizer.i_out, corner)["gds"] for name in ("m7", "m9"))
            a_out *= plain / self.sizer.output_stage(roles, corner)["g_out"]
        mean = (pair["A"] + pair["B"]) / total
        modes = {"common": pull * pair["A"] * gmbs * (1 - mean) + push * pair["C"] * gmbs * mean,
                 "differential": pull * pair["A"] * gmbs}
        return {mode: i * r_node * a_out for mode, i in modes.items()}

    def crossover(self, corner, g, c_t):
        """Hz; zero where the loop gain never reaches one."""
        pole = g / (2 * math.pi * c_t)
        return {mode: (t0 * pole if t0 > 1 else 0.0) for mode, t0 in self.gain(corner).items()}


# THE DIFFERENTIAL SERVO OF SKY130A
def cascode_factor(sizer, corner):
    """How many times the sizing code's cascoded output stage raises the output's resistance over its
    plain M7 and M9 (review V2)."""
    roles = getattr(sizer, "roles", {})
    if "mc7" not in roles and "mc9" not in roles:
        raise SizingError(f"{sizer.kit}: the cascoded stage needs the sized cascodes")
    plain = sum(sizer.op(roles[name], sizer.i_out, corner)["gds"] for name in ("m7", "m9"))
    return plain / sizer.output_stage(roles, corner)["g_out"]


class Servo:
    """The servo that holds the output difference through the gates of M9/M10, as drawn: the pair
    servo_pair in weak inversion on the tail T of bias_n, its loads and their copies servo_p, the sinks
    servo_n and the differential load servo_dm. Its gain at DC is the pair's transconductance, copied k
    times into the node VB9P, over the node's conductance (the diode of servo_dm and the output
    conductance of the copy and the sink), times the output stage's gain from M9's gate. The element
    of FG9 and the gate's capacitance make its one slow pole, so the crossover is that gain times the
    pole, and the margin is what the node's own pole leaves of 90 degrees."""

    def __init__(self, sizer, cells=ROOT / "cells"):
        self.sizer = sizer
        found = read_cells(sizer.kit, ("servo_pair", "servo_p", "servo_n", "servo_dm", "bias_n", "out_p", "out_n"),
                           cells)
        self.pair, self.load, self.sink, self.diodes, self.bias, self.out_p, self.out_n = found.values()
        if "T" not in self.bias.series:
            raise SizingError(f"{sizer.kit} bias_n: no series tail T for the servo's pair")

    def _op(self, description, letter, current, corner, vds):
        return device_op(self.sizer, description, letter, current, corner, vds)

    def currents(self):
        """A, the current of one sensing half; the reference half's; k; and the current into VM."""
        # T is a chain of bias units in series on the bias diode, which copies about one unit's
        # current over their count.
        tail = self.sizer.i_bias_unit / self.bias.unit_counts()["T"]
        pair = self.pair.unit_counts()
        half = tail * pair["A"] / sum(pair.values())
        reference = tail * pair["C"] / sum(pair.values())
        load = self.load.unit_counts()
        return half, reference, load["E"] / load["A"], load["M"] * reference / load["R"]

    def node(self, corner):
        """The node VB9P: its conductance and its capacitance."""
        half, reference, k, into_vm = self.currents()
        gm_d, gds_d, c_d = self._op(self.diodes, "P", into_vm / 2, corner, 0.2)
        _, g_copy, c_copy = self._op(self.load, "E", k * half, corner, 0.4)
        sinks = self.sink.unit_counts()
        _, g_sink, c_sink = self._op(self.sink, "P", reference * sinks["P"] / sinks["R"], corner, 0.1)
        return gm_d + gds_d + g_copy + g_sink, c_d

    def output(self, corner):
        """Today's output stage as drawn: M9 (out_p A), and M7 and MC7 (out_n A and C) sharing the
        output current in their unit counts; each as (gm, gds, Cgg), and the output's conductance."""
        i_out = self.sizer.i_out
        counts = self.out_n.unit_counts()
        m9 = self._op(self.out_p, "A", i_out, corner, 0.4)
        m7, mc = (self._op(self.out_n, letter, i_out * counts[letter] / (counts["A"] + counts["C"]), corner, 0.4)
                  for letter in ("A", "C"))
        return {"m9": m9, "m7": m7, "mc": mc, "g_out": m7[1] + mc[1] + m9[1]}

    def gain(self, corner, cascoded=False):
        """Loop gain at DC from the output difference to itself, on today's output stage, or on the
        sizing code's cascoded stage, whose output resistance it multiplies by the cascodes' factor."""
        half, _, k, _ = self.currents()
        gm_s, _, _ = self._op(self.pair, "A", half, corner, 0.2)
        g_node, _ = self.node(corner)
        return gm_s * k / g_node * self.output_gain(corner, cascoded)

    def output_gain(self, corner, cascoded=False):
        """The output's gain from M9's gate, on today's stage or on the sizing code's cascoded one,
        whose output resistance the cascodes' factor multiplies."""
        output = self.output(corner)
        a_out = output["m9"][0] / output["g_out"]
        return a_out * cascode_factor(self.sizer, corner) if cascoded else a_out

    def sink_ratio(self):
        """The sinks' current in servo_n over the reference half's: G of servo_p into the diode R of
        servo_n, copied by P (and N)."""
        load, sinks = self.load.unit_counts(), self.sink.unit_counts()
        return load["G"] / load["R"] * sinks["P"] / sinks["R"]

    def common_node(self, corner):
        """VB9P's conductance to a common move of both nodes: the copy E and the sink P, and half of the
        feed M of VM. The diodes of servo_dm carry M's current whatever the common mode, so they do not
        load it."""
        half, reference, k, into_vm = self.currents()
        _, g_copy, _ = self._op(self.load, "E", k * half, corner, 0.4)
        _, g_sink, _ = self._op(self.sink, "P", reference * self.sink_ratio(), corner, 0.1)
        _, g_feed, _ = self._op(self.load, "M", into_vm, corner, 0.2)
        return g_copy + g_sink + g_feed / 2

    def common_gain(self, corner, cascoded=False):
        """Loop gain at DC of the outputs' common mode through the servo, positive for negative feedback.
        On a fixed tail a common move v of SNP and SNN against VCM changes each unit of the pair by
        gm (own - mean) v, with own 1 for the sensing halves A and B and 0 for the reference half C.
        VB9P takes k times A's change, less the sinks' copy of C's change, plus the half of the feed of
        VM that reaches it. The tail's own conductance is left out."""
        half, _, k, _ = self.currents()
        pair = self.pair.unit_counts()
        total = sum(pair.values())
        mean = (pair["A"] + pair["B"]) / total
        gm_s, _, _ = self._op(self.pair, "A", half, corner, 0.2)
        unit = gm_s / pair["A"]
        load = self.load.unit_counts()
        feed = load["M"] / load["R"]
        into = unit * (k * pair["A"] * (1 - mean) + (self.sink_ratio() - feed / 2) * pair["C"] * mean)
        return into / self.common_node(corner) * self.output_gain(corner, cascoded)

    def crossover(self, corner, g, c_t, cascoded=False):
        """Hz; zero where the loop gain never reaches one."""
        gain = self.gain(corner, cascoded)
        return gain * g / (2 * math.pi * c_t) if gain > 1 else 0.0

    def margin(self, corner, crossover):
        g_node, c_node = self.node(corner)
        return 90 - math.degrees(math.atan(crossover / (g_node / (2 * math.pi * c_node))))


# SIZING AND REPORT
@dataclass
class Pick:
    gate: FloatingGate
    candidate: Candidate
    by_corner: dict
    budgets: list
    reason: str
    tried: int
    untabled: int               # candidates that the tables cannot judge at some corner


def size_elements(elements):
    picks = []
    for gate in elements.gates:
        (candidate, by_corner, budgets), tried, untabled = elements.pick(gate)
        reason = tt_reason((candidate, by_corner, budgets), tried, elements.limits["thesis_corner_hz"])
        picks.append(Pick(gate, candidate, by_corner, budgets, reason, len(tried), untabled))
    return picks


def least_c_t(limits, by_corner):
    """F: the least C_T at which a conductance can hold the gate's own current within the shift bound
    and still keep the high-pass corner at ff_hot within its bound, with the largest current of any
    corner."""
    current = max(abs(f.i_gate) + abs(f.i_offset) for f in by_corner.values())
    return current / (limits["shift_max_mv"] * 1e-3 * 2 * math.pi * limits["hot_corner_max_hz"])


def least_conductance(picks):
    """(G, gate, corner): the least conductance of any picked element at any corner. The benches'
    gmin must stay a hundred times below it."""
    if not picks:
        raise SizingError("no element was picked, so no least conductance")
    return min(((f.g, p.gate.name, corner) for p in picks for corner, f in p.by_corner.items()),
               key=lambda entry: entry[0])


def _sci(x):
    return f"{x:.3g}"


def report(elements, picks):
    sizer = elements.sizer
    lines = ["### QFG bias elements", "",
             f"Reference chain: {elements.input_a * 1e6:g} uA into the first stage; "
             + "; ".join(f"stage {s.name} {s.kind}MOS, diode of {s.diode}"
                         + (f", {s.series} in series into {s.feeds}" if s.feeds else "") for s in elements.stages)
             + f"; units {elements.kit_plan['chain_l']:g} um long.", "",
             "| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) "
             "| high-pass corner at tt (Hz) | candidates judged | not in the tables |",
             "|---|---|---|---|---|---|---|---|---|"]
    for p in picks:
        tt = p.by_corner["tt"]
        lines.append(f"| {p.gate.name} | {p.gate.device} {p.gate.w:g}/{p.gate.l:g} | {p.candidate.label()} | "
                     f"{_sci(tt.i_pr)} | {tt.c_t * 1e15:.0f} | {least_c_t(elements.limits, p.by_corner) * 1e15:.0f} | "
                     f"{_sci(tt.corner_hz)} | {p.tried} | {p.untabled} |")
    g, gate, corner = least_conductance(picks)
    lines += ["", f"The least conductance of these elements is {_sci(g)} S ({gate} at {corner}). "
                  f"Every bench of the OTA keeps gmin at or below {_sci(g / 100)} S, a hundred times less."]
    units = {corner: elements.stage_units(corner) for corner in sizer.corners}
    lines += ["", "| chain, current a diode unit (A) | " + " | ".join(sizer.corners) + " |",
              "|---|" + "---|" * len(sizer.corners)]
    for s in elements.stages:
        lines.append(f"| stage {s.name} | " + " | ".join(_sci(units[c][s.name]) for c in sizer.corners) + " |")
    for p in picks:
        loop = p.gate.dc_loop and elements.dc_loop is not None
        lines += ["", f"#### {p.gate.name}: {p.candidate.label()}", "",
                  "| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |"
                  + (" DC loop crossover, common / differential (Hz) |" if loop else ""),
                  "|---|---|---|---|---|---|---|---|---|" + ("---|" if loop else "")]
        for corner, f in p.by_corner.items():
            row = (f"| {corner} | {f.vb:.3f} | {_sci(f.i_pr)} | {_sci(f.g)} | {f.c_t * 1e15:.0f} | {_sci(f.tau)} | "
                   f"{f.shift_mv:.3f} | {_sci(f.corner_hz)} | {f.headroom(p.candidate.kind):.3f} |")
            if loop:
                row += f" {_sci(f.crossover['common'])} / {_sci(f.crossover['differential'])} |"
            lines.append(row)
        lines += ["", "| budget | value | limit | margin | where | |", "|---|---|---|---|---|---|"]
        for b in p.budgets:
            value = f"{b.value:.4g}" if abs(b.value) >= 1e-9 else "0"
            lines.append(f"| {b.name} | {value} {b.unit} | {b.sense} {b.limit:g} | {b.margin:.3g} | {b.where} | "
                         f"{'met' if b.passed else 'NOT MET'} |")
        if p.reason:
            lines += ["", f"The corner at tt stays above {elements.limits['thesis_corner_hz']:g} Hz: {p.reason}."]
    if elements.servo is not None:
        servo = elements.servo
        pick = next(p for p in picks if p.gate.servo)
        half, reference, k, into_vm = servo.currents()
        lines += ["", f"The servo's pair runs {_sci(half)} A a half and {_sci(reference)} A in its reference half, "
                  f"copies k = {k:g} into each node and feeds {_sci(into_vm)} A into VM.", "",
                  "| servo | " + " | ".join(sizer.corners) + " |", "|---|" + "---|" * len(sizer.corners)]
        cascoded = "mc7" in getattr(sizer, "roles", {}) or "mc9" in getattr(sizer, "roles", {})
        rows = [("gain at DC, today's stage (dB)", lambda c: f"{20 * math.log10(servo.gain(c)):.1f}"),
                ("crossover, today's stage (Hz)", lambda c: _sci(pick.by_corner[c].crossover["servo"])),
                ("phase margin, today's stage (deg)", lambda c: f"{pick.by_corner[c].margin:.1f}")]
        if cascoded:
            rows += [("gain at DC, cascoded stage (dB)", lambda c: f"{20 * math.log10(servo.gain(c, True)):.1f}"),
                     ("crossover, cascoded stage (Hz)",
                      lambda c: _sci(servo.crossover(c, pick.by_corner[c].g, pick.by_corner[c].c_t, True)))]
        for name, cell in rows:
            lines.append(f"| {name} | " + " | ".join(cell(c) for c in sizer.corners) + " |")
    if elements.dc_loop is not None:
        gains = {corner: elements.dc_loop.gain(corner) for corner in sizer.corners}
        lines += ["", "| DC loop gain at DC (dB) | " + " | ".join(sizer.corners) + " |",
                  "|---|" + "---|" * len(sizer.corners)]
        for mode in ("common", "differential"):
            lines.append(f"| {mode} mode | " + " | ".join(f"{20 * math.log10(gains[c][mode]):.1f}"
                                                         for c in sizer.corners) + " |")
    return "\n".join(lines) + "\n"


def sizes_lines(elements, picks):
    g, gate, corner = least_conductance(picks)
    lines = ["[elements]", f"least_g_s = {g:.3g}", f'least_g_at = "{gate} {corner}"', "",
             "[chain]", f"input_a = {elements.input_a:g}", f"w = {elements.kit_plan['unit_w']:g}",
             f"l = {elements.kit_plan['chain_l']:g}", ""]
    for s in elements.stages:
        lines += [f"[chain.{s.name}]", f'kind = "{s.kind}"', f"diode = {s.diode}"]
        if s.feeds:
            lines += [f'feeds = "{s.feeds}"', f"series = {s.series}"]
        lines.append("")
    for p in picks:
        c = p.candidate
        lines += [f"[element.{p.gate.name}]", f'kind = "{c.kind}"', f"w = {elements.kit_plan['unit_w']:g}",
                  f"l = {c.l:g}", f"series = {c.series}",
                  f"replicas = {c.replicas}", f'output_stage = "{elements.last_stage(c.kind).name}"',
                  f"output_series = {c.output}", f"i_pr_tt_a = {p.by_corner['tt'].i_pr:.3g}",
                  f"met = {'true' if all(b.passed for b in p.budgets) else 'false'}", ""]
    return lines
