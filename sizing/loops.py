"""Figures of the output's DC control on sky130A (revision R5) beside the servo's own gain and crossover."""
import json
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from baytiler.block import instances_of, read_block  # noqa: E402
from baytiler.errors import BaytilerError  # noqa: E402
from sizing.budget import Budget, SizingError, saturation, worst  # noqa: E402
from sizing.elements import cascode_factor, read_cells, read_eta  # noqa: E402

BLOCK = ROOT / "blocks" / "qfg_ota" / "qfg_ota.toml"
CELLS = ROOT / "cells"
VIEWS = ROOT / "views"
ETA = HERE / "dc_loop" / "eta.csv"
C_LOAD = 2e-12                  # F on each output, as the benches and ugf_hz load it
F_PATH = 1e3                    # Hz, where the first stage's common-mode path is read
TAIL_STEP_V = 0.2               # the tables' VDS step above the plan's tail, to show the path's slope
HEADROOM_CORNERS = ("ss_cold", "sf_cold", "fs_cold")
STAGES = ("today's", "cascoded")

SERVO_CELLS = ("servo_pair", "servo_p", "servo_n", "servo_dm")
FAST_CELLS = ("cm_pair", "cm_n", "rep_m9")
ELEMENT_CELLS = ("pr_m1", "pr_m3", "pr_m7", "pr_m9", "pr_mc", "pr_ref_n", "pr_ref_p")


# DRAWN CELLS
def drawn_capacitors(kit, block=BLOCK, cells=CELLS):
    """F between each pair of nets, summed over the block's MIM arrays."""
    try:
        instances = instances_of(read_block(block), kit)
    except BaytilerError as error:
        raise SizingError(str(error)) from error
    found = {}
    for instance in instances:
        description = read_cells(kit, (instance.cell,), cells)[instance.cell]
        if description.device.kind != "mim":
            continue
        counts = description.unit_counts()
        for letter, terminals in description.devices.items():
            pair = frozenset((instance.nets[terminals.top], instance.nets[terminals.bottom]))
            found[pair] = found.get(pair, 0.0) + counts[letter] * description.unit_c_ff() * 1e-15
    return found


def capacitor(capacitors, a, b):
    value = capacitors.get(frozenset((a, b)))
    if not value:
        raise SizingError(f"the block draws no capacitor between {a} and {b}")
    return value


def point(sizer, description, letter, current, corner, vds):
    """One device of a drawn cell, all its units in parallel, at the corner: VGS, gm, gds, Cgg, gm/ID,
    interpolated between the tables' VDS steps."""
    process, _, temp = sizer.corners[corner]
    w = description.unit_counts()[letter] * description.w / 1000
    found = sizer.tables.at_vds(description.device.name, description.l / 1000, process, temp, vds, current / w)
    gm = found["gm_id"] * current
    return {"vgs": found["vgs"], "gm": gm, "gds": gm / found["gm_gds"], "cgg": found["cgg_w"] * w,
            "gm_id": found["gm_id"]}


def diode(sizer, description, letter, current, corner):
    """A diode-connected device: read at the tables' 0.2 V, then again at its own VGS."""
    first = point(sizer, description, letter, current, corner, 0.2)
    return point(sizer, description, letter, current, corner, first["vgs"])


# FAST COMMON-MODE LOOP
class FastLoop:
    """The fast common-mode loop as drawn: the bulk-driven pair cm_pair (A on SNP, B on SNN, C on VCM)
    on the tail C of bias_p, the copies of cm_n (C and E of the halves A and B) and of rep_m9 (A, from
    the reference half through F, G and R) onto VCMC, VCMC's diode H fed by F of bias_p, and C_X onto
    FG11, the shared gate of MC7/MC8 in out_n. Its gain is the pair's transconductance on its wells
    into VCMC's conductance, times C_X over FG11's capacitance, times MC's transconductance over the
    outputs' conductance. It acts above FG11's element corner, with no element in its path."""

    def __init__(self, sizer, servo, cells=CELLS, eta=ETA, block=BLOCK):
        self.sizer = sizer
        self.servo = servo
        found = read_eta(eta, sizer.kit, sizer.corners, ("gmbs_s", "v_source_v"))
        self.gmbs, self.v_source = found["gmbs_s"], found["v_source_v"]
        found = read_cells(sizer.kit, ("cm_pair", "cm_n", "rep_m9", "bias_p"), cells)
        self.pair, self.mirror, self.load, self.bias = (found[name] for name in ("cm_pair", "cm_n", "rep_m9", "bias_p"))
        self.c_x = capacitor(drawn_capacitors(sizer.kit, block, cells), "FG11", "VCMC")
        mirror = self.mirror.unit_counts()
        if mirror["C"] * mirror["B"] != mirror["E"] * mirror["A"]:
            raise SizingError(f"{sizer.kit} cm_n: C copies A and E copies B in unlike ratios")

    def currents(self):
        """The pair's unit current, the copies' ratios and the currents of VCMC's branches."""
        bias = self.bias.unit_counts()
        tail = bias["C"] * self.sizer.i_bias_unit
        pair = self.pair.unit_counts()
        unit = tail / sum(pair.values())
        mirror, load = self.mirror.unit_counts(), self.load.unit_counts()
        pull = mirror["C"] / mirror["A"]
        push = load["A"] / load["R"] * mirror["G"] / mirror["F"]
        return {"unit": unit, "pull": pull, "push": push, "half": pair["A"] * unit, "reference": pair["C"] * unit,
                "diode": bias["F"] * self.sizer.i_bias_unit}

    def transconductance(self, corner):
        """Current into VCMC a volt of the outputs' common mode. On a fixed tail each unit of the pair
        changes by gmbs (mean - own), own 1 on the wells of SNP and SNN and 0 on VCM; cm_n pulls the
        halves' change out of VCMC and rep_m9 pushes the reference half's into it."""
        pair = self.pair.unit_counts()
        mean = (pair["A"] + pair["B"]) / sum(pair.values())
        i = self.currents()
        return self.gmbs[corner] * (i["pull"] * (pair["A"] + pair["B"]) * (1 - mean) + i["push"] * pair["C"] * mean)

    def node(self, corner):
        """VCMC's conductance: its diode H, the copies C and E, rep_m9's A and the feed F of bias_p."""
        i = self.currents()
        h = diode(self.sizer, self.mirror, "H", i["diode"], corner)
        vcmc = h["vgs"]
        vdd = self.sizer.corners[corner][1]
        copies = sum(point(self.sizer, self.mirror, letter, i["pull"] * i["half"], corner, vcmc)["gds"]
                     for letter in ("C", "E"))
        push = point(self.sizer, self.load, "A", i["push"] * i["reference"], corner, vdd - vcmc)["gds"]
        feed = point(self.sizer, self.bias, "F", i["diode"], corner, vdd - vcmc)["gds"]
        return h["gm"] + h["gds"] + copies + push + feed

    def coupling(self, corner):
        """C_X over FG11's capacitance: C_X and the gates of MC7 and MC8."""
        mc = self.servo.output(corner)["mc"]
        return self.c_x / (self.c_x + 2 * mc[2])

    def gain(self, corner, stage="today's"):
        output = self.servo.output(corner)
        t0 = self.transconductance(corner) / self.node(corner) * self.coupling(corner) * output["mc"][0] / \
            output["g_out"]
        return t0 * (cascode_factor(self.sizer, corner) if stage == "cascoded" else 1)

    def crossover(self, corner, stage="today's"):
        """Hz, one pole at the outputs with C_L and C_C; zero where the gain never reaches one."""
        g_out = self.servo.output(corner)["g_out"]
        if stage == "cascoded":
            g_out /= cascode_factor(self.sizer, corner)
        t0 = self.gain(corner, stage)
        return t0 * g_out / (2 * math.pi * (C_LOAD + self.sizer.c["c_c"])) if t0 > 1 else 0.0


# FIRST STAGE'S COMMON-MODE PATH
def common_mode_path(sizer, roles, i3, corner, corners_hz, output, bias, tail_vds, f=F_PATH):
    """The return ratio at f of the outputs' common mode fed back to the inputs, the loops on SNP and
    SNN held: through C_G onto FG1/FG2, the pair's common-mode transconductance on the tail (B of
    bias_n, read at tail_vds), VO1's common-mode load (M5, and M3 whose gate C_F3 moves with VO1, and
    C_F1 back onto FG1), and the output stage's drive from VO1 into the outputs' admittance. output
    gives the drive and g_out at h7 and h9; corners_hz each gate's element corner. Negative where the
    loop has the positive-feedback sign. M1's body effect is not in the tables and is left out."""
    def h(gate):
        x = 1j * f / corners_hz[gate]
        return x / (1 + x)

    s = sizer.first_stage(roles, i3, corner)
    tail = point(sizer, bias, "B", 2 * sizer.i1, corner, tail_vds)
    gm1 = s["m1"]["gm"]
    pair = gm1 / (1 + 2 * gm1 / tail["gds"])
    vo1 = s["g_vo1"] + s["alpha3"] * h("FG3") * s["m3"]["gm"]
    drive, g_out = output(h("FG7"), h("FG9"))
    y_out = g_out + 2j * math.pi * f * (C_LOAD + sizer.c["c_c"])
    loop = s["att"] * h("FG1") * pair / (vo1 + pair * s["a"] * h("FG1")) * drive / y_out
    return -loop


def drawn_drive(servo, capacitors, corner):
    """Today's output stage as drawn: M9 through C_G9 and M7 through C_G5 (MC7's gate sits on FG11)."""
    output = servo.output(corner)
    c_g9, c_g5 = capacitor(capacitors, "FG9", "VO1"), capacitor(capacitors, "FG7", "VO1")
    gm9, _, cgg9 = output["m9"]
    gm7, _, cgg7 = output["m7"]

    def drive(h7, h9):
        return c_g9 / (c_g9 + cgg9) * h9 * gm9 + c_g5 / (c_g5 + cgg7) * h7 * gm7, output["g_out"]
    return drive


def sized_drive(sizer, roles, corner):
    """The sizing code's cascoded output stage, with the plan's C_G5 and C_G9."""
    o = sizer.output_stage(roles, corner)

    def drive(h7, h9):
        return sizer.output_drive(o, h7, h9), o["g_out"]
    return drive


# HEADROOM OF THE BRANCHES
def branches(servo, fast, corner):
    """Each branch of the servo and of the fast loop whose drain is not its gate: (name, |VDS|, the
    saturation of its point). The nodes come from the devices' VGS at their currents, the sources of
    the pairs from VCM less the sensing pair's VGS (its body effect left out, which puts ST high) and
    from the bulk-driven unit's source in sizing/dc_loop/eta.csv."""
    sizer = servo.sizer
    _, vdd, temp = sizer.corners[corner]
    half, reference, k, into_vm = servo.currents()
    vcm = vdd / 2
    out = []

    # SERVO
    c = point(sizer, servo.pair, "C", reference, corner, 0.2)
    a = point(sizer, servo.pair, "A", half, corner, 0.2)
    st = vcm - c["vgs"]
    bias = servo.bias.unit_counts()
    unit = point(sizer, servo.bias, "A", bias["A"] * sizer.i_bias_unit, corner, 0.2)
    out.append(("servo pair's tail T (bias_n)", st, saturation(unit, temp)))
    xp = vdd - diode(sizer, servo.load, "A", half, corner)["vgs"]
    xr = vdd - diode(sizer, servo.load, "R", reference, corner)["vgs"]
    out.append(("servo pair's half A, drain on XP", xp - st, saturation(a, temp)))
    out.append(("servo pair's reference C, drain on XR", xr - st, saturation(c, temp)))
    vb9 = vdd - point(sizer, servo.out_p, "A", sizer.i_out, corner, 0.4)["vgs"]
    copy = point(sizer, servo.load, "E", k * half, corner, vdd - vb9)
    out.append(("servo copy E into VB9P (servo_p)", vdd - vb9, saturation(copy, temp)))
    sink_current = reference * servo.sink_ratio()
    sink = point(sizer, servo.sink, "P", sink_current, corner, vb9)
    out.append(("servo sink P at VB9P (servo_n)", vb9, saturation(sink, temp)))
    load = servo.load.unit_counts()
    xrn = diode(sizer, servo.sink, "R", reference * load["G"] / load["R"], corner)["vgs"]
    g = point(sizer, servo.load, "G", reference * load["G"] / load["R"], corner, vdd - xrn)
    out.append(("servo copy G into XRN (servo_p)", vdd - xrn, saturation(g, temp)))
    vm = vb9 + diode(sizer, servo.diodes, "P", into_vm / 2, corner)["vgs"]
    feed = point(sizer, servo.load, "M", into_vm, corner, vdd - vm)
    out.append(("servo feed M of VM (servo_p)", vdd - vm, saturation(feed, temp)))

    # FAST LOOP
    i = fast.currents()
    sc = fast.v_source[corner]
    tail = point(sizer, fast.bias, "C", fast.bias.unit_counts()["C"] * sizer.i_bias_unit, corner, vdd - sc)
    out.append(("fast loop's tail C (bias_p)", vdd - sc, saturation(tail, temp)))
    xa = diode(sizer, fast.mirror, "A", i["half"], corner)["vgs"]
    xr = diode(sizer, fast.mirror, "F", i["reference"], corner)["vgs"]
    half_a = point(sizer, fast.pair, "A", i["half"], corner, 0.1)
    ref_c = point(sizer, fast.pair, "C", i["reference"], corner, 0.1)
    out.append(("cm_pair's half A, drain on XA", sc - xa, saturation(half_a, temp)))
    out.append(("cm_pair's reference C, drain on XR", sc - xr, saturation(ref_c, temp)))
    vcmc = diode(sizer, fast.mirror, "H", i["diode"], corner)["vgs"]
    pull = point(sizer, fast.mirror, "C", i["pull"] * i["half"], corner, vcmc)
    out.append(("cm_n copies C and E at VCMC", vcmc, saturation(pull, temp)))
    push = point(sizer, fast.load, "A", i["push"] * i["reference"], corner, vdd - vcmc)
    out.append(("rep_m9 copy A into VCMC", vdd - vcmc, saturation(push, temp)))
    feed = point(sizer, fast.bias, "F", i["diode"], corner, vdd - vcmc)
    out.append(("bias_p feed F of VCMC", vdd - vcmc, saturation(feed, temp)))
    mirror = fast.mirror.unit_counts()
    g_current = i["reference"] * mirror["G"] / mirror["F"]
    xrp = vdd - diode(sizer, fast.load, "R", g_current, corner)["vgs"]
    g = point(sizer, fast.mirror, "G", g_current, corner, xrp)
    out.append(("cm_n copy G into XRP", xrp, saturation(g, temp)))
    return out


def headroom_budgets(servo, fast, margin_v, corners=HEADROOM_CORNERS):
    """Each branch's |VDS| over its saturation at its worst corner, against saturation_margin_v."""
    for corner in corners:
        if corner not in servo.sizer.corners:
            raise SizingError(f"no corner {corner} for the branches' headroom")
    by_corner = {corner: branches(servo, fast, corner) for corner in corners}
    names = [name for name, _, _ in by_corner[corners[0]]]
    return [worst(f"{name} over its saturation",
                  {corner: by_corner[corner][n][1] - by_corner[corner][n][2] for corner in corners},
                  margin_v, "min", "V", "saturation_margin_v") for n, name in enumerate(names)]


# OFFSET OF THE SERVO
def sigma_vt(description, letter, avt_mv_um):
    area = description.unit_counts()[letter] * description.w * description.l / 1e6
    return avt_mv_um * 1e-3 / math.sqrt(area)


def servo_offset(servo, corner):
    """Sigma (V) of the output difference that the servo leaves, referred to its input, term by term:
    the pair's halves; each side's load and its copy, sink, and diode of servo_dm, as current errors
    at its node over k gm of a half; and the output stage's current errors over its conductance and the
    servo's gain. A_VT from the plan. The reference half and the devices it feeds move both nodes
    alike and leave the difference alone."""
    sizer = servo.sizer
    try:
        avt = {"n": sizer.kit_plan["avt_n"], "p": sizer.kit_plan["avt_p"]}
    except KeyError as error:
        raise SizingError(f"{sizer.kit}: the plan gives no A_VT {error}") from error

    def of(description, letter):
        return sigma_vt(description, letter, avt["n" if description.device.name == sizer.kit_plan["nmos"] else "p"])

    half, reference, k, into_vm = servo.currents()
    gm_s = point(sizer, servo.pair, "A", half, corner, 0.2)["gm"]
    node = k * gm_s
    loads = diode(sizer, servo.load, "A", half, corner)["gm_id"]
    sink_current = reference * servo.sink_ratio()
    sink = point(sizer, servo.sink, "P", sink_current, corner, 0.2)
    diodes = diode(sizer, servo.diodes, "P", into_vm / 2, corner)
    terms = {
        "pair A and B": math.hypot(of(servo.pair, "A"), of(servo.pair, "B")),
        "loads and copies (servo_p A/E, B/F)": math.hypot(
            *(k * half * loads * math.hypot(of(servo.load, d), of(servo.load, c)) / node
              for d, c in (("A", "E"), ("B", "F")))),
        "sinks P and N (servo_n)": math.hypot(
            *(sink_current * sink["gm_id"] * of(servo.sink, letter) / node for letter in ("P", "N"))),
        "diodes P and N (servo_dm)": math.hypot(
            *(diodes["gm"] * of(servo.diodes, letter) / node for letter in ("P", "N"))),
    }
    output = servo.output(corner)
    # a device's current error is gm times its threshold's
    side = math.hypot(output["m9"][0] * of(servo.out_p, "A"), output["m7"][0] * of(servo.out_n, "A"),
                      output["mc"][0] * of(servo.out_n, "C"))
    terms["output stage (M9, M7, MC7 against M10, M8, MC8) over the servo's gain"] = \
        math.sqrt(2) * side / output["g_out"] / servo.gain(corner)
    return terms


# AREA
def areas(kit, block=BLOCK, cells=CELLS, views=VIEWS):
    """(group, cell, instances, gate area, drawn area) in um2 for the servo's cells, the fast loop's and
    the elements'. The drawn area is the outline of the cell's pin view, which the build writes from
    the drawing's boundary."""
    try:
        placed = [i.cell for i in instances_of(read_block(block), kit)]
    except BaytilerError as error:
        raise SizingError(str(error)) from error
    rows = []
    for group, names in (("servo", SERVO_CELLS), ("fast loop", FAST_CELLS), ("elements", ELEMENT_CELLS)):
        for name, description in read_cells(kit, names, cells).items():
            count = placed.count(name)
            if not count:
                raise SizingError(f"the block places no {name} on {kit}")
            gate = sum(description.unit_counts().values()) * description.w * description.l / 1e6
            path = views / kit / f"{name}.json"
            try:
                width, height = json.loads(path.read_text())["size_um"]
                drawn = float(width) * float(height)
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise SizingError(f"{path}: no size ({error})") from error
            rows.append((group, name, count, gate, drawn))
    return rows


# REPORT AND BUDGETS
class Loops:
    """Every figure of this module on one kit, with the budgets that the plan bounds."""

    def __init__(self, sizer, roles, i3, servo, picks, cells=CELLS, eta=ETA, block=BLOCK, views=VIEWS):
        self.sizer, self.roles, self.i3, self.servo = sizer, roles, i3, servo
        self.fast = FastLoop(sizer, servo, cells, eta, block)
        by_gate = {pick.gate.name: pick for pick in picks}
        missing = [gate for gate in ("FG1", "FG3", "FG7", "FG9") if gate not in by_gate]
        if missing:
            raise SizingError(f"no element picked for {', '.join(missing)}")
        self.picks = by_gate
        self.capacitors = drawn_capacitors(sizer.kit, block, cells)
        self.areas = areas(sizer.kit, block, cells, views)

    def corners_hz(self, corner):
        return {gate: self.picks[gate].by_corner[corner].corner_hz for gate in ("FG1", "FG3", "FG7", "FG9")}

    def path(self, corner, stage, tail_vds):
        drive = drawn_drive(self.servo, self.capacitors, corner) if stage == "today's" else \
            sized_drive(self.sizer, self.roles, corner)
        return common_mode_path(self.sizer, self.roles, self.i3, corner, self.corners_hz(corner), drive,
                                self.servo.bias, tail_vds)

    def offset_mv(self, corner):
        return math.sqrt(sum(t * t for t in servo_offset(self.servo, corner).values())) * 1e3

    def budgets(self):
        """Each branch's headroom at its worst corner at the plan's saturation rule, and the servo's
        offset at tt against the offset estimate's bound."""
        limits = self.sizer.limits
        out = headroom_budgets(self.servo, self.fast, limits["saturation_margin_v"])
        out.append(Budget("servo offset sigma estimate, input-referred", self.offset_mv("tt"),
                          limits["offset_estimate_max_mv"], "max", "tt", "mV", "offset_estimate_max_mv"))
        return out

    def report(self, budgets):
        sizer, servo, fast = self.sizer, self.servo, self.fast
        corners = list(sizer.corners)
        tail = sizer.limits["vtail_min_v"]
        fg9 = self.picks["FG9"]

        def row(name, cell):
            return f"| {name} | " + " | ".join(cell(c) for c in corners) + " |"

        def db(value):
            if value <= 0:
                return f"{value:.3g} (positive feedback)"
            return f"{20 * math.log10(value):.1f}"

        head = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        lines = ["### The output's DC control (revision R5)", "",
                 f"The fast common-mode loop's pair runs {fast.currents()['unit'] * 1e9:.1f} nA a unit, with "
                 f"C_X = {fast.c_x * 1e15:.0f} fF onto FG11. Its gain is the pair's transconductance on its wells "
                 "(gmbs from sizing/dc_loop/eta.csv) into VCMC, C_X over FG11's capacitance, and MC's gm over the "
                 "outputs' conductance, and it holds above FG11's element corner only. The crossover puts one pole "
                 f"at the outputs with {C_LOAD * 1e12:g} pF and C_C.", ""] + head
        for stage in STAGES:
            lines.append(row(f"fast common-mode loop's gain, {stage} stage (dB)",
                             lambda c, s=stage: db(fast.gain(c, s))))
            lines.append(row(f"fast common-mode loop's crossover, {stage} stage (Hz)",
                             lambda c, s=stage: f"{fast.crossover(c, s):.3g}"))
        for stage in STAGES:
            lines.append(row(f"servo's common-mode gain at DC, {stage} stage (dB)",
                             lambda c, s=stage: db(servo.common_gain(c, s == "cascoded"))))
        lines.append(row("servo's common-mode crossover with FG9's pole, today's stage (Hz)",
                         lambda c: f"{servo.common_gain(c) * fg9.by_corner[c].corner_hz:.3g}"))
        for stage, vds in (("today's", tail), ("today's", TAIL_STEP_V), ("cascoded", tail)):
            lines.append(row(f"first stage's common-mode path at {F_PATH / 1e3:g} kHz, real part, tail at "
                             f"{vds:g} V, {stage} stage", lambda c, s=stage, v=vds: f"{self.path(c, s, v).real:.3f}"))
        lines += ["", "The common-mode path is the return ratio of the outputs' common mode fed back to the inputs "
                  "with SNP and SNN held, negative where it has the positive-feedback sign. Today's stage is out_n, "
                  "out_p and the drawn C_G5 and C_G9; the cascoded stage is the sizing code's with the plan's. The "
                  "tail is B of bias_n at its drain-source, the plan's vtail_min_v and the tables' next step. M1's "
                  "body effect is left out.", ""]
        terms = {c: servo_offset(servo, c) for c in corners}
        lines += ["Offset of the servo, sigma referred to its input (mV), A_VT from the plan:", ""] + \
            ["| term | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in terms["tt"]:
            lines.append(f"| {name} | " + " | ".join(f"{terms[c][name] * 1e3:.2f}" for c in corners) + " |")
        lines.append("| all | " + " | ".join(f"{self.offset_mv(c):.2f}" for c in corners) + " |")
        lines += ["", "Headroom of the servo's and the fast loop's branches, |VDS| less its saturation (V):", "",
                  "| branch | " + " | ".join(HEADROOM_CORNERS) + " |", "|---|" + "---|" * len(HEADROOM_CORNERS)]
        found = {c: branches(servo, fast, c) for c in HEADROOM_CORNERS}
        for n, (name, _, _) in enumerate(found[HEADROOM_CORNERS[0]]):
            lines.append(f"| {name} | " + " | ".join(f"{found[c][n][1]:.3f} - {found[c][n][2]:.3f} = "
                                                     f"{found[c][n][1] - found[c][n][2]:+.3f}"
                                                     for c in HEADROOM_CORNERS) + " |")
        lines += ["", "Area of the servo's cells, the fast loop's and the elements' (um2). Gate area is units "
                  "times W L from the descriptions; drawn area is the outline in the cell's pin view.", "",
                  "| group | cell | instances | gate area | drawn area |", "|---|---|---|---|---|"]
        totals = {}
        for group, name, count, gate, drawn in self.areas:
            lines.append(f"| {group} | {name} | {count} | {gate:.0f} | {drawn:.0f} |")
            total = totals.setdefault(group, [0.0, 0.0])
            total[0] += count * gate
            total[1] += count * drawn
        for group, (gate, drawn) in totals.items():
            lines.append(f"| {group} | all, as placed | | {gate:.0f} | {drawn:.0f} |")
        lines += ["", "| budget | value | limit | margin | where | |", "|---|---|---|---|---|---|"]
        for b in budgets:
            lines.append(f"| {b.name} | {b.value:.4g} {b.unit} | {b.sense} {b.limit:g} | {b.margin:.3g} | "
                         f"{b.where} | {'met' if b.passed else 'NOT MET'} |")
        return "\n".join(lines) + "\n"
