import copy
import json
import math
import shutil
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from sizing import elements as bias
from sizing import loops
from sizing import ota

TABLES = ROOT / "sizing" / "gmid"
PSEUDO_RES = CASES / "pseudo_res_r.csv"
ETA = ROOT / "sizing" / "dc_loop" / "eta.csv"
GATES = ("FG1", "FG3", "FG7", "FG9")


@pytest.fixture(scope="module")
def sizer(plan):
    sizer = ota.Sizer("sky130A", plan, ota.load_tables(TABLES / "sky130A.csv"), ota.read_pseudo_res(PSEUDO_RES))
    sizer.run()
    return sizer


@pytest.fixture(scope="module")
def servo(sizer):
    return bias.Servo(sizer)


def picks(sizer, corner_hz=1e-6, gates=GATES):
    """Elements with one corner at every corner, far below 1 kHz unless given."""
    return [SimpleNamespace(gate=SimpleNamespace(name=name),
                            by_corner={c: SimpleNamespace(corner_hz=corner_hz) for c in sizer.corners})
            for name in gates]


@pytest.fixture(scope="module")
def control(sizer, servo):
    return loops.Loops(sizer, sizer.roles, sizer.i1 * 0.45, servo, picks(sizer))


def at(sizer, device, l, vds, current, w, corner="tt"):
    """VGS, gm, gds and Cgg of a device of width w (um) from the gm/ID table, between its VDS steps."""
    process, _, temp = sizer.corners[corner]
    found = sizer.tables.at_vds(device, l, process, temp, vds, current / w)
    gm = found["gm_id"] * current
    return found["vgs"], gm, gm / found["gm_gds"], found["cgg_w"] * w


def eta(corner):
    rows = [line.split(",") for line in ETA.read_text().splitlines() if line.startswith(f"sky130A,{corner},")]
    assert len(rows) == 1
    return float(rows[0][3]), float(rows[0][5])


# THE FAST COMMON-MODE LOOP
def test_fast_loop_gain_matches_a_hand_calculation(sizer, control):
    # cm_pair: sixteen units of 1.25/2 on the 3 uA of four bias_p units; A and B four units each, C eight
    gmbs, _ = eta("tt")
    # a common move: A and B change by -gmbs/2 a unit, C by +gmbs/2; cm_n pulls twice the halves' change out
    # of VCMC (C/A = E/B = 16/8) and rep_m9 pushes four times G's half of C's change into it
    into = 2 * 8 * gmbs / 2 + 4 * 0.5 * 8 * gmbs / 2
    assert control.fast.transconductance("tt") == pytest.approx(into, rel=1e-9)
    # VCMC: the diode H (two units of 4/1 nfet) carries the 1.5 uA of two bias_p units
    vgs, gm_h, gds_h, _ = at(sizer, "nfet_01v8_lvt", 1.0, 0.2, 1.5e-6, 8.0)
    vcmc, gm_h, gds_h, _ = at(sizer, "nfet_01v8_lvt", 1.0, vgs, 1.5e-6, 8.0)
    copies = 2 * at(sizer, "nfet_01v8_lvt", 1.0, vcmc, 1.5e-6, 64.0)[2]          # C and E, sixteen units each
    push = at(sizer, "pfet_01v8_lvt", 1.0, 0.8 - vcmc, 3e-6, 32.0)[2]             # rep_m9 A, eight units of 4/1
    feed = at(sizer, "pfet_01v8_lvt", 1.0, 0.8 - vcmc, 1.5e-6, 8.0)[2]            # bias_p F, two units of 4/1
    node = gm_h + gds_h + copies + push + feed
    assert control.fast.node("tt") == pytest.approx(node, rel=1e-9)
    # MC7 and MC8: two units of 2/2 each at 3 uA, read at 0.4 V as the servo reads the output stage
    process_point = sizer.tables.at_density("nfet_01v8_lvt", 2.0, "tt", 27, 0.4, 3e-6 / 4)
    gm_mc, cgg_mc = process_point["gm_id"] * 3e-6, process_point["cgg_w"] * 4
    coupling = 500e-15 / (500e-15 + 2 * cgg_mc)
    g_out = bias.Servo(sizer).output("tt")["g_out"]
    assert control.fast.gain("tt") == pytest.approx(into / node * coupling * gm_mc / g_out, rel=1e-9)
    assert 1 < control.fast.gain("tt") < 10


def test_fast_loop_crossover_is_one_pole_at_the_outputs(sizer, control):
    g_out = bias.Servo(sizer).output("tt")["g_out"]
    crossover = control.fast.gain("tt") * g_out / (2 * math.pi * (2e-12 + 1.6e-12))
    assert control.fast.crossover("tt") == pytest.approx(crossover, rel=1e-9)
    # one pole: the cascodes raise the gain and lower the pole alike
    assert control.fast.gain("tt", "cascoded") > 5 * control.fast.gain("tt")
    assert control.fast.crossover("tt", "cascoded") == pytest.approx(crossover, rel=1e-9)


def test_fast_loop_below_one_has_no_crossover(sizer, servo):
    fast = loops.FastLoop(sizer, servo)
    fast.gmbs = {corner: value * 1e-3 for corner, value in fast.gmbs.items()}
    assert 0 < fast.gain("tt") < 1 and fast.crossover("tt") == 0.0


def garbled_eta(tmp_path, change):
    path = tmp_path / "eta.csv"
    path.write_text("\n".join(change(ETA.read_text().splitlines())) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("sky130A,sf_cold,")], "for sky130A at sf_cold"),
    (lambda lines: [line.replace(",0.6896", ",volt") for line in lines], "v_source_v is not a number"),
    (lambda lines: [lines[0], lines[1].replace("gmbs_s", "gmb")] + lines[2:], "no column gmbs_s"),
])
def test_fast_loop_without_its_gmbs_fails(sizer, servo, tmp_path, change, message):
    with pytest.raises(ota.SizingError, match=message):
        loops.FastLoop(sizer, servo, eta=garbled_eta(tmp_path, change))


def copied_cells(tmp_path, change):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "sky130A", cells / "sky130A")
    change(cells / "sky130A")
    return cells


def test_fast_loop_without_its_cell_fails(sizer, servo, tmp_path):
    cells = copied_cells(tmp_path, lambda folder: (folder / "rep_m9.toml").unlink())
    with pytest.raises(ota.SizingError, match="rep_m9"):
        loops.FastLoop(sizer, servo, cells=cells)


def test_fast_loop_with_unlike_copies_fails(sizer, servo, tmp_path):
    # cm_n's row reads the same both ways; its first and last E become F, so that E copies B fewer times
    # than C copies A
    def unlike(folder):
        path = folder / "cm_n.toml"
        text = path.read_text()
        pattern = [line for line in text.splitlines() if line.startswith("pattern")][0]
        row = pattern.split('"')[1]
        assert row == row[::-1]
        first, last = row.index("E"), row.rindex("E")
        changed = row[:first] + "F" + row[first + 1:last] + "F" + row[last + 1:]
        path.write_text(text.replace(row, changed))
    with pytest.raises(ota.SizingError, match="C copies A and E copies B in unlike ratios"):
        loops.FastLoop(sizer, servo, cells=copied_cells(tmp_path, unlike))


def test_a_missing_capacitor_fails():
    with pytest.raises(ota.SizingError, match="no capacitor between FG11 and VCMC"):
        loops.capacitor({frozenset(("FG9", "VO1")): 1.2e-12}, "FG11", "VCMC")


def test_drawn_capacitors_are_the_blocks():
    drawn = loops.drawn_capacitors("sky130A")
    for (a, b), c_ff in ((("FG11", "VCMC"), 500), (("FG9", "VO1"), 1200), (("FG7", "VO1"), 300),
                         (("FG1", "INP"), 1000)):
        assert drawn[frozenset((a, b))] == pytest.approx(c_ff * 1e-15, rel=1e-9)


# THE FIRST STAGE'S COMMON-MODE PATH
def test_common_mode_path_matches_a_hand_calculation(sizer, servo, control):
    i3 = sizer.i1 * 0.45
    s = sizer.first_stage(sizer.roles, i3, "tt")
    # the tail: B of bias_n, sixteen units of 2/2 at 12 uA
    _, _, g_tail, _ = at(sizer, "nfet_01v8_lvt", 2.0, 0.1, 12e-6, 32.0)
    gm1 = s["m1"]["gm"]
    pair = gm1 / (1 + 2 * gm1 / g_tail)
    vo1 = s["m5"]["gm"] + s["m5"]["gds"] + s["m3"]["gds"] + s["m1"]["gds"] + s["alpha3"] * s["m3"]["gm"]
    output = servo.output("tt")
    (gm9, _, cgg9), (gm7, _, cgg7) = output["m9"], output["m7"]
    drive = 1200e-15 / (1200e-15 + cgg9) * gm9 + 300e-15 / (300e-15 + cgg7) * gm7
    y_out = output["g_out"] + 2j * math.pi * 1e3 * 3.6e-12
    hand = -(s["att"] * pair / (vo1 + pair * s["a"]) * drive / y_out)
    path = control.path("tt", "today's", 0.1)
    assert path == pytest.approx(hand, rel=1e-4)                # the elements' corners at 1 uHz
    assert path.real < -1                                       # positive feedback, over one with the tail at 0.1 V


def test_common_mode_path_falls_with_the_tails_conductance(control):
    assert control.path("tt", "today's", 0.1).real < control.path("tt", "today's", 0.2).real < 0


def test_common_mode_path_counts_the_elements_corners(sizer, servo):
    # every element's corner at 1 kHz takes |j/(1 + j)| at each gate on the path, and turns its phase
    near = loops.Loops(sizer, sizer.roles, sizer.i1 * 0.45, servo, picks(sizer, corner_hz=1e3))
    far = loops.Loops(sizer, sizer.roles, sizer.i1 * 0.45, servo, picks(sizer))
    assert abs(near.path("tt", "today's", 0.1)) < abs(far.path("tt", "today's", 0.1))


def test_loops_need_an_element_on_every_gate_of_the_path(sizer, servo):
    with pytest.raises(ota.SizingError, match="no element picked for FG7"):
        loops.Loops(sizer, sizer.roles, sizer.i1 * 0.45, servo, picks(sizer, gates=("FG1", "FG3", "FG9")))


# HEADROOM OF THE BRANCHES
def test_sink_at_vb9p_against_a_hand_calculation(sizer, servo, control):
    # VB9P is VDD less M9's VSG (sixteen units of 4/1 at 12 uA); the sink P (twelve units of 8/2) carries
    # three times the reference half's 94 nA, in weak inversion, so its saturation is 4 UT at -40 C
    found = {name: (vds, sat) for name, vds, sat in loops.branches(servo, control.fast, "ss_cold")}
    vsg9 = sizer.tables.at_density("pfet_01v8_lvt", 1.0, "ss", -40, 0.4, 12e-6 / 64)["vgs"]
    vds, sat = found["servo sink P at VB9P (servo_n)"]
    assert vds == pytest.approx(0.76 - vsg9, rel=1e-9)
    assert sat == pytest.approx(4 * bias.thermal_voltage(-40), rel=1e-9)
    # the copy E into VB9P has M9's VSG across it
    assert found["servo copy E into VB9P (servo_p)"][0] == pytest.approx(vsg9, rel=1e-9)


def test_each_branch_is_judged(servo, control):
    budgets = loops.headroom_budgets(servo, control.fast, 0.0)
    names = [name for name, _, _ in loops.branches(servo, control.fast, "tt")]
    assert len(names) == 14 and [b.name for b in budgets] == [f"{name} over its saturation" for name in names]
    assert {b.key for b in budgets} == {"saturation_margin_v"}
    assert {b.where for b in budgets} <= set(loops.HEADROOM_CORNERS)


@pytest.mark.parametrize("past, passes", [(1e-6, False), (-1e-6, True)])
def test_each_headroom_budget_fails_just_past_its_limit(servo, control, past, passes):
    for budget in loops.headroom_budgets(servo, control.fast, 0.0):
        again = {b.name: b for b in loops.headroom_budgets(servo, control.fast, budget.value + past)}
        assert again[budget.name].passed is passes, budget.name


@pytest.mark.parametrize("order", [("ss_cold", "sf_cold"), ("sf_cold", "ss_cold")])
def test_headroom_takes_the_least_corner_in_either_order(servo, control, order):
    # the sink at VB9P has 7 mV at ss_cold and -49 mV at sf_cold
    name = "servo sink P at VB9P (servo_n) over its saturation"
    budget = {b.name: b for b in loops.headroom_budgets(servo, control.fast, 0.0, order)}[name]
    branch = name.removesuffix(" over its saturation")
    each = {c: {n: vds - sat for n, vds, sat in loops.branches(servo, control.fast, c)}[branch] for c in order}
    assert each["ss_cold"] > 0 > each["sf_cold"]
    assert (budget.where, budget.value) == ("sf_cold", pytest.approx(each["sf_cold"])) and not budget.passed


def test_headroom_at_a_corner_the_plan_lacks_fails(servo, control):
    with pytest.raises(ota.SizingError, match="no corner nocorner"):
        loops.headroom_budgets(servo, control.fast, 0.0, ("ss_cold", "nocorner"))


# THE SERVO'S OFFSET
def test_servo_offset_terms(sizer, servo):
    terms = loops.servo_offset(servo, "tt")
    # A and B are four units of 10/2 each: sqrt(2) 5.7 mV um over sqrt(80 um2)
    assert terms["pair A and B"] == pytest.approx(math.sqrt(2) * 5.7e-3 / math.sqrt(80), rel=1e-9)
    # the output stage's term is its current error over its conductance, divided by the servo's gain
    output = servo.output("tt")
    side = math.hypot(output["m9"][0] * 8.5e-3 / 8, output["m7"][0] * 5.7e-3 / math.sqrt(24),
                      output["mc"][0] * 5.7e-3 / math.sqrt(8))
    name = "output stage (M9, M7, MC7 against M10, M8, MC8) over the servo's gain"
    assert terms[name] == pytest.approx(math.sqrt(2) * side / output["g_out"] / servo.gain("tt"), rel=1e-9)
    assert len(terms) == 5 and all(0 < t < 5e-3 for t in terms.values())


@pytest.mark.parametrize("past, passes", [(1e-6, False), (-1e-6, True)])
def test_servo_offset_budget_fails_just_past_its_limit(sizer, control, past, passes):
    name = "servo offset sigma estimate, input-referred"
    value = {b.name: b for b in control.budgets()}[name].value
    limits = sizer.limits
    try:
        sizer.limits = dict(limits, offset_estimate_max_mv=value - past * value)
        assert {b.name: b for b in control.budgets()}[name].passed is passes
    finally:
        sizer.limits = limits


def test_servo_offset_without_a_mismatch_coefficient_fails(plan, sizer):
    changed = copy.deepcopy(plan)
    del changed["kits"]["sky130A"]["avt_p"]
    other = ota.Sizer("sky130A", changed, sizer.tables, ota.read_pseudo_res(PSEUDO_RES))
    with pytest.raises(ota.SizingError, match="no A_VT 'avt_p'"):
        loops.servo_offset(bias.Servo(other), "tt")


# AREA
def test_areas_against_the_descriptions_and_views(control):
    rows = {name: (group, count, gate, drawn) for group, name, count, gate, drawn in control.areas}
    assert rows["servo_pair"][:3] == ("servo", 1, pytest.approx(16 * 10 * 2))
    assert rows["pr_m9"][:2] == ("elements", 2)
    width, height = json.loads((ROOT / "views" / "sky130A" / "servo_p.json").read_text())["size_um"]
    assert rows["servo_p"][3] == pytest.approx(width * height)
    assert set(rows) == set(loops.SERVO_CELLS + loops.FAST_CELLS + loops.ELEMENT_CELLS)


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "No such file"),
    (lambda path: path.write_text(json.dumps({"cell": "servo_n"})), "no size"),
    (lambda path: path.write_text("{"), "no size"),
])
def test_areas_without_a_readable_view_fail(tmp_path, change, message):
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views" / "sky130A", views / "sky130A")
    change(views / "sky130A" / "servo_n.json")
    with pytest.raises(ota.SizingError, match=message):
        loops.areas("sky130A", views=views)


# REPORT
def test_report_gives_every_figure_and_budget(control):
    budgets = control.budgets()
    text = control.report(budgets)
    for row in ("fast common-mode loop's gain, today's stage", "fast common-mode loop's crossover, cascoded stage",
                "servo's common-mode gain at DC, cascoded stage", "tail at 0.1 V, today's stage",
                "tail at 0.2 V, today's stage", "tail at 0.1 V, cascoded stage", "| all |",
                "| elements | all, as placed |"):
        assert row in text, row
    for budget in budgets:
        assert f"| {budget.name} |" in text
    assert len(budgets) == 15 and len({b.name for b in budgets}) == 15
