import copy
import functools
import math
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from sizing import elements as bias
from sizing import ota

PLAN = ROOT / "sizing" / "plan.toml"
TABLES = ROOT / "sizing" / "gmid"
PSEUDO_RES = CASES / "pseudo_res_r.csv"
STAND_IN = CASES / "bias_element"           # tables from the weak-inversion law, see make_tables.py


@pytest.fixture(scope="module")
def stand_in():
    return (bias.ElementTable(STAND_IN / "elements.csv"), bias.MirrorTable(STAND_IN / "mirrors.csv"),
            bias.GateTable(STAND_IN / "gates.csv"))


def make(kit, plan, stand_in):
    sizer = ota.Sizer(kit, plan, ota.load_tables(TABLES / f"{kit}.csv"), ota.read_pseudo_res(PSEUDO_RES))
    share, *_ = sizer.run()
    # sky130A holds its outputs with the servo, ihp-sg13g2 with the DC loop
    loop = {"servo": bias.Servo(sizer)} if plan["elements"]["kits"][kit].get("servo") else \
        {"dc_loop": bias.DcLoop(sizer)}
    return bias.Elements(sizer, share * sizer.i1, plan, *stand_in, **loop)


def figures(**changed):
    base = dict(vb=0.4, i_pr=1e-12, g=1e-11, c_t=1e-12, i_gate=0.0, i_offset=0.0, v_gate=-0.2, vdd=0.8)
    base.update(changed)
    return bias.Figures(**base)


# THE STAND-IN LAW
def test_element_reads_its_law_back(stand_in):
    elements, *_ = stand_in
    ut = bias.thermal_voltage(27)
    v, g, _ = elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 1e-11, 4)
    assert g == pytest.approx(1e-11 / (4 * ut), rel=1e-3)
    # between grid points, log-log: the law is linear in I
    _, g, _ = elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 2e-11, 4)
    assert g == pytest.approx(2e-11 / (4 * ut), rel=1e-3)


def test_nmos_kind_interpolates_between_bias_ends(stand_in):
    elements, *_ = stand_in
    low = elements.lookup("sky130A", "n", 20, "tt", 85, 0.2, 1e-11, 1)[2]
    high = elements.lookup("sky130A", "n", 20, "tt", 85, 0.3, 1e-11, 1)[2]
    middle = elements.lookup("sky130A", "n", 20, "tt", 85, 0.25, 1e-11, 1)[2]
    assert middle == pytest.approx((low + high) / 2)
    assert elements.lookup("sky130A", "n", 20, "tt", 85, 0.7, 1e-11, 1) is None      # above the table


def test_chain_is_the_product_of_its_ratios(plan, stand_in):
    # The stand-in mirror copies I_unit/N exactly
    elements = make("sky130A", plan, stand_in)
    units = elements.stage_units("tt")
    chain = plan["elements"]["kits"]["sky130A"]["chain"]
    expected = chain["input_a"]
    for stage, after in zip(chain["stages"], chain["stages"][1:] + [None]):
        expected /= stage["diode"]
        assert units[stage["name"]] == pytest.approx(expected), stage["name"]
        if after:
            expected /= stage["series"]
    assert len(units) == len(chain["stages"]) == 3


def test_floating_gates_read_from_the_block(plan, stand_in):
    gates = {g.name: g for g in make("sky130A", plan, stand_in).gates}
    # approx's own absolute tolerance of 1e-12 would take any capacitance here, so the bound is relative
    assert gates["FG1"].c_fixed == pytest.approx(1100e-15, rel=1e-9)     # C_G and C_F1 of cap_input
    assert gates["FG9"].c_fixed == pytest.approx(1200e-15, rel=1e-9)     # C_G9 of cap_output
    assert gates["FG11"].c_fixed == pytest.approx(500e-15, rel=1e-9)     # C_X of cap_output
    assert (gates["FG11"].device, gates["FG11"].w, gates["FG11"].l) == ("nfet_01v8_lvt", 8, 2)   # MC7 and MC8
    assert (gates["FG1"].device, gates["FG1"].w, gates["FG1"].l) == ("nfet_01v8_lvt", 48, 1)


# JUST PAST EACH BOUND
COMMON_KEYS = {"cold_tau_max_s", "hot_corner_max_hz", "headroom_min_v"}
LOOP_KEYS = {"sky130A": {"servo_shift_max_mv", "servo_crossover_max_hz", "servo_margin_min_deg"},
             "ihp-sg13g2": {"shift_max_mv", "dc_loop_crossover_max_hz"}}


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_each_bound_fails_just_past_it_and_passes_just_inside(kit, plan, stand_in):
    # the gate inside the kit's loop: FG9 under the servo on sky130A, under the DC loop on ihp-sg13g2
    elements = make(kit, plan, stand_in)
    gate = next(g for g in elements.gates if g.dc_loop or g.servo)
    assert gate.name == "FG9" and (gate.servo, gate.dc_loop) == ((True, False) if kit == "sky130A" else (False, True))
    units = {c: elements.stage_units(c) for c in elements.sizer.corners}
    candidate, by_corner = next((c, found) for c in elements.candidates(gate)
                                if (found := elements.evaluate(gate, c, units)) is not None)
    budgets = elements.budgets(gate, candidate, by_corner)
    assert {b.key for b in budgets} == COMMON_KEYS | LOOP_KEYS[kit]
    assert len(budgets) == len({b.name for b in budgets})
    for budget in budgets:
        scale = max(abs(budget.value), 1e-6)
        for past, passes in ((1e-6 * scale, False), (-1e-6 * scale, True)):
            changed = copy.deepcopy(plan)
            step = budget.margin + past
            changed["elements"]["limits"][budget.key] += -step if budget.sense == "max" else step
            again = bias.Elements(elements.sizer, elements.i3, changed, *stand_in, gates=elements.gates,
                                  dc_loop=elements.dc_loop, servo=elements.servo)
            found = [b for b in again.budgets(gate, candidate, by_corner) if b.name == budget.name][0]
            assert found.passed is passes, (budget.name, past, found)


# WORST CORNER, BOTH ORDERS
def judge(plan, stand_in, by_corner):
    elements = make("sky130A", plan, stand_in)
    gate = next(g for g in elements.gates if g.name == "FG1")
    return {b.name: b for b in elements.budgets(gate, bias.Candidate("p", 20, 1, 1, 1), by_corner)}


def corners(**special):
    names = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_cold", "fs_cold")
    return {name: special.get(name, figures()) for name in names}


@pytest.mark.parametrize("first", ["ss_hot", "tt"])
def test_gate_current_worst_is_the_largest_in_either_order(plan, stand_in, first):
    big, small = figures(i_gate=-5e-13), figures(i_gate=2e-13)
    order = {"ss_hot": big, "tt": small} if first == "ss_hot" else {"tt": small, "ss_hot": big}
    by_corner = dict(order, **{k: v for k, v in corners().items() if k not in order})
    budget = judge(plan, stand_in, by_corner)["gate shift by its own currents"]
    assert budget.where == "ss_hot" and budget.value == pytest.approx(50.0) and not budget.passed


def test_gate_current_and_offset_add_whatever_their_signs(plan, stand_in):
    by_corner = corners(tt=figures(i_gate=-4e-14, i_offset=5e-14))
    assert judge(plan, stand_in, by_corner)["gate shift by its own currents"].value == pytest.approx(9.0)


@pytest.mark.parametrize("first", ["ss_cold", "fs_cold"])
def test_least_conductance_at_cold_is_the_worst_in_either_order(plan, stand_in, first):
    low, high = figures(g=5e-13), figures(g=5e-12)
    order = {"ss_cold": low, "fs_cold": high} if first == "ss_cold" else {"fs_cold": high, "ss_cold": low}
    by_corner = dict(order, **{k: v for k, v in corners().items() if k not in order})
    budget = judge(plan, stand_in, by_corner)["C_T/G at -40 C"]
    assert budget.where == "ss_cold" and budget.value == pytest.approx(2.0) and not budget.passed


def test_a_low_conductance_when_hot_is_not_judged_as_cold(plan, stand_in):
    by_corner = corners(ss_hot=figures(g=1e-14))
    assert judge(plan, stand_in, by_corner)["C_T/G at -40 C"].passed


@pytest.mark.parametrize("kind, v_gate, room", [("p", -0.35, 0.05), ("n", 0.35, 0.05)])
def test_replica_headroom_by_kind(plan, stand_in, kind, v_gate, room):
    f = figures(vb=0.4, v_gate=v_gate, vdd=0.8)
    assert f.headroom(kind) == pytest.approx(room)


# THE PICK
def test_pick_meets_every_budget_where_one_can(plan, stand_in):
    elements = make("sky130A", plan, stand_in)
    gate = next(g for g in elements.gates if g.name == "FG1")
    (candidate, by_corner, budgets), tried, _ = elements.pick(gate)
    assert all(b.passed for b in budgets)
    met = [t for t in tried if all(b.passed for b in t[2])]
    lowest = min(t[1]["tt"].corner_hz for t in met)
    assert by_corner["tt"].corner_hz <= max(plan["elements"]["limits"]["thesis_corner_hz"], 1.05 * lowest)


def test_pick_takes_the_least_miss_where_none_meets(plan, stand_in):
    changed = copy.deepcopy(plan)
    changed["elements"]["limits"]["hot_corner_max_hz"] = 1e-6
    elements = make("sky130A", changed, stand_in)
    gate = next(g for g in elements.gates if g.name == "FG1")
    (candidate, by_corner, budgets), tried, _ = elements.pick(gate)
    miss = max(bias.shortfall(b) for b in budgets)
    assert miss > 0
    assert miss == min(max(bias.shortfall(b) for b in t[2]) for t in tried)


def test_i_pr_outside_its_bounds_stops_and_names_the_bound(plan, stand_in):
    changed = copy.deepcopy(plan)
    changed["elements"]["limits"]["i_pr_max_a"] = 1e-15
    elements = make("sky130A", changed, stand_in)
    with pytest.raises(ota.SizingError, match="i_pr_max_a"):
        elements.pick(elements.gates[0])


def test_main_writes_nothing_when_i_pr_is_out_of_reach(plan, tmp_path):
    changed = tmp_path / "plan.toml"
    text = PLAN.read_text().replace("i_pr_max_a = 3e-9", "i_pr_max_a = 1e-15")
    assert text != PLAN.read_text()
    changed.write_text(text)
    out = tmp_path / "sizes"
    assert ota.main(["--plan", str(changed), "--units", str(STAND_IN), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


def test_main_writes_nothing_without_the_unit_tables(tmp_path):
    out = tmp_path / "sizes"
    assert ota.main(["--units", str(tmp_path / "none"), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


# MISSING OR GARBLED TABLES
@pytest.mark.parametrize("reader", [bias.ElementTable, bias.MirrorTable, bias.GateTable])
def test_missing_table_fails(reader, tmp_path):
    with pytest.raises(ota.SizingError, match="No such file"):
        reader(tmp_path / "none.csv")


def garbled(tmp_path, name, change):
    lines = (STAND_IN / name).read_text().splitlines()
    lines = change(lines)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reader, name", [(bias.ElementTable, "elements.csv"), (bias.MirrorTable, "mirrors.csv"),
                                          (bias.GateTable, "gates.csv")])
def test_garbled_tables_fail(reader, name, tmp_path):
    def drop_column(lines):
        head = lines[1].split(",")
        keep = [i for i, column in enumerate(head) if column != "converged"]
        return lines[:1] + [",".join(line.split(",")[i] for i in keep) for line in lines[1:]]

    def cut_row(lines):
        return lines[:3] + [lines[3].rsplit(",", 2)[0]] + lines[4:]

    def word(lines):
        fields = lines[3].split(",")
        fields[-2] = "ohm"
        return lines[:3] + [",".join(fields)] + lines[4:]

    def flag(lines):
        return lines[:3] + [lines[3].rsplit(",", 1)[0] + ",yes"] + lines[4:]

    for change, message in ((drop_column, "no column converged"), (cut_row, "row 3 does not have"),
                            (word, "row 3, .* is not a number"), (flag, "converged is 'yes'"),
                            (lambda lines: lines[:2], "no rows")):
        with pytest.raises(ota.SizingError, match=message):
            reader(garbled(tmp_path, name, change))


def test_converged_row_with_nan_fails(tmp_path):
    def nan(lines):
        fields = lines[3].split(",")
        fields[11] = "nan"
        return lines[:3] + [",".join(fields)] + lines[4:]
    with pytest.raises(ota.SizingError, match="converged but holds nan"):
        bias.ElementTable(garbled(tmp_path, "elements.csv", nan))


def test_unconverged_point_is_no_figure(tmp_path):
    def unconverged(lines):
        return [line[:-1] + "0" if ",tt,27,0.5,1e-11,4," in line and line.startswith("sky130A,p,") else line
                for line in lines]
    path = garbled(tmp_path, "elements.csv", unconverged)
    elements = bias.ElementTable(path)
    assert elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 1e-11, 4) is None
    assert elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 2e-11, 4) is None
    assert elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 3e-11, 4) is not None
    assert elements.lookup("sky130A", "p", 20, "tt", 27, 0.5, 1e-10, 4) is not None


def test_table_without_a_corner_fails(plan, stand_in, tmp_path):
    path = garbled(tmp_path, "mirrors.csv", lambda lines: [line for line in lines if ",ff,85," not in line])
    elements = make("sky130A", plan, (stand_in[0], bias.MirrorTable(path), stand_in[2]))
    with pytest.raises(ota.SizingError, match="at ff, 85 C"):
        elements.stage_units("ff_hot")


def test_gate_current_outside_its_table_fails(stand_in):
    *_, gates = stand_in
    with pytest.raises(ota.SizingError, match="no converged gate current at \\|VGS\\| = 0.900"):
        gates.density("ihp-sg13g2", "sg13_lv_nmos", 1, "tt", 27, 0.9)


# THE DC LOOP
def test_dc_loop_crossover_is_its_gain_times_the_pole(plan, stand_in):
    loop = make("ihp-sg13g2", plan, stand_in).dc_loop
    gain = loop.gain("tt")
    crossover = loop.crossover("tt", 1e-12, 1e-12)
    for mode in ("common", "differential"):
        assert crossover[mode] == pytest.approx(gain[mode] / (2 * math.pi))
    assert loop.crossover("tt", 1e-12, 1e-12)["common"] > 0


def test_committed_unit_tables_are_the_stand_ins_generator_output(tmp_path):
    shutil.copy(STAND_IN / "make_tables.py", tmp_path)
    subprocess.run([sys.executable, str(tmp_path / "make_tables.py")], check=True)
    for name in ("elements.csv", "mirrors.csv", "gates.csv"):
        assert (tmp_path / name).read_text() == (STAND_IN / name).read_text(), name


def test_candidates_the_tables_cannot_judge_are_counted(plan, stand_in):
    # The stand-in's nMOS bias ends stop at 0.6 V, and VB3 reaches 0.64 V at ff_hot on sky130A. The plan
    # allows FG3 the nMOS kind alone there, so both kinds are let in here.
    changed = copy.deepcopy(plan)
    del changed["elements"]["kits"]["sky130A"]["kinds"]["FG3"]
    elements = make("sky130A", changed, stand_in)
    gate = next(g for g in elements.gates if g.name == "FG3")
    assert elements.gate_point(gate, "ff_hot")[0] > 0.6
    _, tried, untabled = elements.pick(gate)
    nmos = sum(1 for c in elements.candidates(gate) if c.kind == "n")
    assert 0 < untabled == nmos and len(tried) + untabled == len(list(elements.candidates(gate)))


def test_a_gate_that_no_candidate_can_be_judged_on_fails(plan, stand_in):
    # with the plan's nMOS kind alone, FG3 has no candidate that the stand-in holds at ff_hot
    elements = make("sky130A", plan, stand_in)
    gate = next(g for g in elements.gates if g.name == "FG3")
    with pytest.raises(ota.SizingError, match="FG3: the unit-device tables hold no candidate at every corner"):
        elements.pick(gate)


def test_least_c_t_against_a_hand_figure(plan):
    by_corner = corners(ss_hot=figures(i_gate=6e-13, i_offset=-4e-13))
    # 1 pA within 10 mV asks 1e-10 S, which a 100 Hz corner allows on 1e-10/(2 pi 100) F
    assert bias.least_c_t(plan["elements"]["limits"], by_corner) == pytest.approx(1e-10 / (2 * math.pi * 100))


@pytest.mark.parametrize("first", [True, False])
def test_least_conductance_is_the_least_in_either_order(first):
    low, high = figures(g=2e-12), figures(g=3e-12)
    gate_a, gate_b = bias.FloatingGate("FG1", "m1", "vb1", False), bias.FloatingGate("FG9", "m9", "vdd-vsg", True)
    pick_a = bias.Pick(gate_a, None, {"tt": high, "ss_cold": low if first else high}, [], "", 1, 0)
    pick_b = bias.Pick(gate_b, None, {"tt": high, "sf_cold": high if first else low}, [], "", 1, 0)
    g, gate, corner = bias.least_conductance([pick_a, pick_b])
    assert g == 2e-12
    assert (gate, corner) == (("FG1", "ss_cold") if first else ("FG9", "sf_cold"))


def test_least_conductance_of_no_pick_fails():
    with pytest.raises(bias.SizingError):
        bias.least_conductance([])


# RANKING WHERE NO CANDIDATE MEETS EVERY BUDGET
def tried(corner_tt=1.0, **misses):
    """A judged candidate whose budgets miss by the given shares of their limits (0: met)."""
    names = {"shift": bias.SHIFT, "headroom": bias.HEADROOM, "corner": "high-pass corner at ff_hot",
             "loop": "DC loop crossover, common mode"}
    budgets = [ota.Budget(names[key], 10 * (1 + share), 10, "max", "tt") for key, share in misses.items()]
    return None, {"tt": figures(g=corner_tt * 2 * math.pi * 1e-12)}, budgets


# (winner, loser) for each rule, each given in both orders
RANKED = {
    # holding the gate comes before the other budgets
    "hold first": (tried(shift=0, headroom=0, corner=50.0), tried(shift=0.5, headroom=0, corner=0)),
    # worst misses of 2.0 against 2.25, 11 % apart: the lesser wins whatever comes next
    "just past the tie": (tried(shift=0, corner=2.0, loop=1.9), tried(shift=0, corner=2.25, loop=0)),
    # worst misses of 2.2 against 2.0, 9 % apart: they miss alike and the next worst decides
    "within the tie": (tried(shift=0, corner=2.2, loop=1.0), tried(shift=0, corner=2.0, loop=1.9)),
    # alike misses go to the lower corner at tt
    "lower corner": (tried(corner_tt=0.5, shift=0, corner=2.0), tried(corner_tt=3.0, shift=0, corner=2.0)),
}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("rule", list(RANKED))
def test_ranking_where_no_candidate_meets_every_budget(rule, swap):
    winner, loser = RANKED[rule]
    pair = (loser, winner) if swap else (winner, loser)
    assert min(pair, key=functools.cmp_to_key(bias.compare_candidates)) is winner


# THE SERVO
def servo_figures(crossover=50.0, margin=80.0, **changed):
    found = figures(**changed)
    found.crossover, found.margin = {"servo": crossover}, margin
    return found


def judge_servo(plan, stand_in, by_corner):
    elements = make("sky130A", plan, stand_in)
    gate = next(g for g in elements.gates if g.servo)
    return {b.name: b for b in elements.budgets(gate, bias.Candidate("n", 10, 2, 1, 2), by_corner)}


# each bound's worst corner, ss_hot, past its limit: crossover 200 Hz, margin 60 deg, shift 50 mV
@pytest.mark.parametrize("first", ["ss_hot", "tt"])
@pytest.mark.parametrize("name, bad, good, value", [
    ("servo crossover", {"crossover": 201.0}, {"crossover": 150.0}, 201.0),
    ("servo phase margin", {"margin": 59.0}, {"margin": 75.0}, 59.0),
    (bias.SHIFT, {"i_gate": -5.1e-13}, {"i_gate": 1e-13}, 51.0)])
def test_servo_budgets_take_the_worst_corner_in_either_order(plan, stand_in, first, name, bad, good, value):
    order = {"ss_hot": servo_figures(**bad), "tt": servo_figures(**good)}
    if first == "tt":
        order = {"tt": order["tt"], "ss_hot": order["ss_hot"]}
    by_corner = dict(order, **{c: servo_figures() for c in corners() if c not in order})
    assert list(by_corner)[:2] == [first, "tt" if first == "ss_hot" else "ss_hot"]
    budget = judge_servo(plan, stand_in, by_corner)[name]
    assert budget.where == "ss_hot" and budget.value == pytest.approx(value) and not budget.passed


def test_a_gate_inside_the_servo_takes_the_servos_shift_bound(plan, stand_in):
    # 10 mV of shift passes the servo's 50 mV on FG9 and fails the 7 mV of a gate outside it (FG1)
    by_corner = {c: servo_figures(i_gate=1e-13) for c in corners()}
    inside = judge_servo(plan, stand_in, by_corner)[bias.SHIFT]
    outside = judge(plan, stand_in, by_corner)[bias.SHIFT]
    assert (inside.key, inside.passed) == ("servo_shift_max_mv", True)
    assert (outside.key, outside.passed) == ("shift_max_mv", False)
    assert inside.value == outside.value == pytest.approx(10.0)


@pytest.fixture(scope="module")
def sky130_sizer(plan):
    sizer = ota.Sizer("sky130A", plan, ota.load_tables(TABLES / "sky130A.csv"), ota.read_pseudo_res(PSEUDO_RES))
    sizer.run()
    return sizer


def at(sizer, device, l, vds, current, w, corner="tt"):
    """gm, gds and Cgg of a device of width w (um) at the corner, from the gm/ID table."""
    process, _, temp = sizer.corners[corner]
    found = sizer.tables.at_density(device, l, process, temp, vds, current / w)
    gm = found["gm_id"] * current
    return gm, gm / found["gm_gds"], found["cgg_w"] * w


def hand_servo(sizer):
    """The servo's figures at tt by hand from the drawn counts: the tail T is four bias units in series
    on the 0.75 uA diode, so about 0.19 uA; servo_pair has 40 units of 4/2, A ten and C twenty."""
    tail = 0.75e-6 / 4
    half, reference = tail * 10 / 40, tail * 20 / 40
    gm_a, _, _ = at(sizer, "nfet_01v8_lvt", 2.0, 0.2, half, 10 * 4.0)
    # VB9P: E (eight units of 4/4 against A's four) copies twice A's current; a diode of servo_dm (16
    # units of 4/4) carries half of M's four times the reference; P of servo_n (24 of 4/2) sinks three times it
    gm_d, gds_d, _ = at(sizer, "pfet_01v8_lvt", 4.0, 0.2, 4 * reference / 2, 16 * 4.0)
    _, g_e, _ = at(sizer, "pfet_01v8_lvt", 4.0, 0.4, 2 * half, 8 * 4.0)
    _, g_p, _ = at(sizer, "nfet_01v8_lvt", 2.0, 0.1, 3 * reference, 24 * 4.0)
    _, g_m, _ = at(sizer, "pfet_01v8_lvt", 4.0, 0.2, 4 * reference, 32 * 4.0)
    # out_p A: sixteen units of 4/1 at 12 uA; out_n A (six units of 2/2) at 9 uA and C (two) at 3 uA
    gm9, gds9, _ = at(sizer, "pfet_01v8_lvt", 1.0, 0.4, 12e-6, 64.0)
    _, gds7, _ = at(sizer, "nfet_01v8_lvt", 2.0, 0.4, 9e-6, 12.0)
    _, gds_c, _ = at(sizer, "nfet_01v8_lvt", 2.0, 0.4, 3e-6, 4.0)
    a_out = gm9 / (gds9 + gds7 + gds_c)
    differential = 2 * gm_a / (gm_d + gds_d + g_e + g_p) * a_out
    # a common move: A and B each change by gm_a/2, C by -gm_a; VB9P takes 2 gm_a/2 from E, 3 gm_a from the
    # sink and -2 gm_a from the feed of VM, 2 gm_a in all, on E, P and half of M
    common = 2 * gm_a / (g_e + g_p + g_m / 2) * a_out
    return differential, common


def test_servo_gain_matches_a_hand_calculation(sky130_sizer):
    differential, common = hand_servo(sky130_sizer)
    servo = bias.Servo(sky130_sizer)
    assert servo.gain("tt") == pytest.approx(differential, rel=1e-6)
    assert servo.common_gain("tt") == pytest.approx(common, rel=1e-6)
    # the common mode's node is not loaded by the diodes of servo_dm, so its gain is far higher
    assert servo.common_gain("tt") > 10 * servo.gain("tt")


def test_servo_crossover_is_its_gain_times_the_pole(sky130_sizer):
    servo = bias.Servo(sky130_sizer)
    assert servo.crossover("tt", 1e-12, 1e-12) == pytest.approx(servo.gain("tt") / (2 * math.pi))
    assert servo.crossover("tt", 1e-12, 1e-12, cascoded=True) == \
        pytest.approx(servo.gain("tt", True) / (2 * math.pi))
    assert servo.gain("tt", True) > servo.gain("tt")


def copied_cells(tmp_path, change=None):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "sky130A", cells / "sky130A")
    if change:
        change(cells / "sky130A")
    return cells


def test_servo_without_a_cell_fails(sky130_sizer, tmp_path):
    cells = copied_cells(tmp_path, lambda folder: (folder / "servo_p.toml").unlink())
    with pytest.raises(ota.SizingError, match="servo_p"):
        bias.Servo(sky130_sizer, cells=cells)


def test_servo_on_a_bias_n_without_its_series_tail_fails(sky130_sizer, tmp_path):
    def plain_tail(folder):
        path = folder / "bias_n.toml"
        text = path.read_text()
        assert text.count("series = true") == 1
        path.write_text(text.replace("series = true\n", ""))
    with pytest.raises(ota.SizingError, match="bias_n: no series tail T"):
        bias.Servo(sky130_sizer, cells=copied_cells(tmp_path, plain_tail))


@pytest.mark.parametrize("drop, message", [
    (lambda row: ",pfet_01v8_lvt,4," in row, "no table for pfet_01v8_lvt L = 4.0 um at tt, 27 C"),
    (lambda row: ",nfet_01v8_lvt,2," in row and ",tt,27,0.2," in row, "no table for nfet_01v8_lvt L = 2.0 um at tt"),
])
def test_servo_without_its_table_points_fails(plan, tmp_path, drop, message):
    lines = (TABLES / "sky130A.csv").read_text().splitlines()
    path = tmp_path / "sky130A.csv"
    path.write_text("\n".join(line for line in lines if not drop(line)) + "\n")
    assert len(path.read_text().splitlines()) < len(lines)
    sizer = ota.Sizer("sky130A", plan, ota.load_tables(path), ota.read_pseudo_res(PSEUDO_RES))
    with pytest.raises(ota.SizingError, match=message):
        bias.Servo(sizer).gain("tt")


def test_servo_on_the_cascoded_stage_needs_the_cascodes(plan):
    sizer = ota.Sizer("sky130A", plan, ota.load_tables(TABLES / "sky130A.csv"), ota.read_pseudo_res(PSEUDO_RES))
    with pytest.raises(ota.SizingError, match="needs the sized cascodes"):
        bias.Servo(sizer).gain("tt", cascoded=True)
