import copy
import math

import pytest

from conftest import CASES, ROOT
from sizing import ota

TABLES = ROOT / "sizing" / "gmid"
PSEUDO_RES = CASES / "pseudo_res_r.csv"


@pytest.fixture(scope="module")
def tables():
    return {kit: ota.load_tables(TABLES / f"{kit}.csv") for kit in ("sky130A", "ihp-sg13g2")}


def sized(kit, plan, tables):
    sizer = ota.Sizer(kit, plan, tables[kit], ota.read_pseudo_res(PSEUDO_RES))
    share, roles, budgets, _ = sizer.run()
    return sizer, share, roles, budgets


# WORST CORNER
@pytest.mark.parametrize("values", [{"tt": 0.5, "ss_cold": 0.9}, {"ss_cold": 0.9, "tt": 0.5}])
def test_worst_of_a_maximum_is_the_largest_in_either_order(values):
    budget = ota.worst("ratio", values, 0.7, "max")
    assert budget.where == "ss_cold" and budget.value == 0.9 and not budget.passed


@pytest.mark.parametrize("values", [{"tt": 0.5, "ss_cold": 0.9}, {"ss_cold": 0.9, "tt": 0.5}])
def test_worst_of_a_minimum_is_the_least_in_either_order(values):
    budget = ota.worst("share", values, 0.15, "min")
    assert budget.where == "tt" and budget.value == 0.5 and budget.passed


def test_worst_refuses_a_missing_figure():
    with pytest.raises(ota.SizingError, match="no figure at ss_cold"):
        ota.worst("ratio", {"tt": 0.5, "ss_cold": float("nan")}, 0.7, "max")
    with pytest.raises(ota.SizingError, match="no corner"):
        ota.worst("ratio", {}, 0.7, "max")


# JUST PAST EACH LIMIT
def moved(plan, key, budget, past):
    """The plan with one limit moved so that the budget's margin becomes -past (or +past)."""
    changed = copy.deepcopy(plan)
    step = budget.margin + past
    if key == "vsg5_headroom_v":
        changed["limits"][key] += step          # the headroom adds to the figure
    elif budget.sense == "max":
        changed["limits"][key] -= step
    else:
        changed["limits"][key] += step
    return changed


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_each_budget_fails_just_past_its_limit_and_passes_just_inside(kit, plan, tables):
    _, share, roles, budgets = sized(kit, plan, tables)
    assert {b.key for b in budgets} == set(plan["limits"]) - {"vtail_min_v"}
    for budget in budgets:
        scale = max(abs(budget.limit), abs(budget.value), 1e-3)
        for past, passes in ((1e-6 * scale, False), (-1e-6 * scale, True)):
            sizer = ota.Sizer(kit, moved(plan, budget.key, budget, past), tables[kit],
                              ota.read_pseudo_res(PSEUDO_RES))
            again = {b.name: b for b in sizer.budgets(roles, share * sizer.i1)}[budget.name]
            assert again.passed is passes, (budget.name, past, again)


def test_every_budget_has_a_name_of_its_own(plan, tables):
    for kit in ("sky130A", "ihp-sg13g2"):
        names = [b.name for b in sized(kit, plan, tables)[3]]
        assert len(names) == len(set(names)), names


# HAND FIGURES
def test_ratio_matches_a_hand_calculation(plan, tables):
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    stage = sizer.first_stage(roles, i3, "tt")
    # each device at its own drain-source: M5 a diode, M3 beside it on VO1, M1 down to the tail's 0.1 V
    vsg5 = sizer.op(roles["m5"], sizer.i1 - i3, "tt")["vgs"]
    m5 = sizer.op(roles["m5"], sizer.i1 - i3, "tt", vds=vsg5)
    m3 = sizer.op(roles["m3"], i3, "tt", vds=vsg5)
    m1 = sizer.op(roles["m1"], sizer.i1, "tt", vds=0.8 - vsg5 - 0.1)
    c_t = 1000e-15 + 100e-15 + m1["cgg"]
    hand = (200e-15 / (200e-15 + m3["cgg"]) * m3["gm"] + 100e-15 / c_t * m1["gm"]) / \
        (m5["gm"] + m5["gds"] + m3["gds"] + m1["gds"])
    assert stage["ratio"] == pytest.approx(hand, rel=1e-9)
    assert stage["i5"] == pytest.approx(sizer.i1 - i3)
    # gm of M1 in weak to moderate inversion lies between a strong-inversion and a weak-inversion bound
    assert 5 < m1["gm"] / sizer.i1 < 1 / ota.UT_27


def test_i3_that_leaves_m5_no_current_fails(plan, tables):
    sizer, _, roles, _ = sized("sky130A", plan, tables)
    with pytest.raises(ota.SizingError, match="leaves M5 no current"):
        sizer.first_stage(roles, sizer.i1, "tt")


def plain(plan, kit="sky130A"):
    """The plan with the kit's cascodes and its own capacitors taken out: the first cut's output stage."""
    changed = copy.deepcopy(plan)
    changed["kits"][kit].pop("topology", None)
    changed["kits"][kit].pop("capacitors", None)
    return changed


def test_output_stage_gain_weighs_each_gate_by_its_coupling(plan, tables):
    # M7 and M9 count by C_G over their gate's capacitance; the output conductance is theirs alone
    plan = plain(plan)
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    stage = sizer.first_stage(roles, i3, "tt")
    m7, m9 = sizer.op(roles["m7"], sizer.i_out, "tt"), sizer.op(roles["m9"], sizer.i_out, "tt")
    load = (stage["m5"]["gm"] + stage["m5"]["gds"] + stage["m3"]["gds"] + stage["m1"]["gds"]) * (1 - stage["ratio"])
    a1 = stage["att"] * stage["m1"]["gm"] / load
    a2 = (600e-15 / (600e-15 + m9["cgg"]) * m9["gm"] + 300e-15 / (300e-15 + m7["cgg"]) * m7["gm"]) / \
        (m7["gds"] + m9["gds"])
    assert sizer.gain_db(roles, i3, "tt") == pytest.approx(20 * math.log10(a1 * a2), rel=1e-9)
    # a larger C_G9 raises the gain, towards M9 at full weight
    more = copy.deepcopy(plan)
    more["capacitors"]["c_g9"] = 1e9
    wide = ota.Sizer("sky130A", more, tables["sky130A"], ota.read_pseudo_res(PSEUDO_RES))
    full = (m9["gm"] + 300e-15 / (300e-15 + m7["cgg"]) * m7["gm"]) / (m7["gds"] + m9["gds"])
    assert wide.gain_db(roles, i3, "tt") == pytest.approx(20 * math.log10(a1 * full), rel=1e-6)


def test_qfg_corner_takes_the_least_r(plan, tables):
    sizer, *_ = sized("sky130A", plan, tables)
    corner, where = sizer.qfg_corner(1e-12, 27)
    assert where.startswith("ff,")
    assert corner == pytest.approx(1 / (2 * math.pi * 1e11 * 1e-12))


# BAD INPUT
def test_missing_table_fails(tmp_path):
    with pytest.raises(ota.SizingError, match="cannot open"):
        ota.load_tables(tmp_path / "none.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    header = [line for line in (TABLES / "sky130A.csv").read_text().splitlines() if not line.startswith("#")][0]
    path.write_text(header + "\nsky130A,nfet_01v8_lvt,0.5\n")
    with pytest.raises(ota.SizingError, match="fields where the header has"):
        ota.load_tables(path)


def test_table_without_a_corner_fails(plan, tmp_path):
    lines = (TABLES / "sky130A.csv").read_text().splitlines()
    path = tmp_path / "no_ff.csv"
    path.write_text("\n".join(line for line in lines if ",ff," not in line) + "\n")
    sizer = ota.Sizer("sky130A", plan, ota.load_tables(path), ota.read_pseudo_res(PSEUDO_RES))
    with pytest.raises(ota.SizingError, match="at ff, "):
        sizer.run()


def test_garbled_pseudo_resistor_rows_fail(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("kit,corner,temp_c,v_across,r_ohm,r_small_ohm\nsky130A,tt,27,0.00,1e12\n")
    with pytest.raises(ota.SizingError, match="row 2"):
        ota.read_pseudo_res(path)
    with pytest.raises(ota.SizingError):
        ota.read_pseudo_res(tmp_path / "none.csv")


def test_no_r_at_the_temperature_fails(plan, tables, tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("kit,corner,temp_c,v_across,r_ohm,r_small_ohm\nsky130A,tt,85,0.00,1e12,1e12\n")
    sizer = ota.Sizer("sky130A", plan, tables["sky130A"], ota.read_pseudo_res(path))
    with pytest.raises(ota.SizingError, match="no pseudo-resistor r at 0 V for sky130A at 27 C"):
        sizer.run()


def test_unresolved_r_at_the_corner_fails(plan, tables, tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("kit,corner,temp_c,v_across,r_ohm,r_small_ohm,netlist\n"
                    "sky130A,tt,27,0.00,1e12,1e12,extracted\nsky130A,ss,27,0.00,nan,nan,extracted\n")
    sizer = ota.Sizer("sky130A", plan, tables["sky130A"], ota.read_pseudo_res(path))
    with pytest.raises(ota.SizingError, match="not resolved at ss"):
        sizer.run()


def test_schematic_rows_are_left_out(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("kit,corner,temp_c,v_across,r_ohm,r_small_ohm,netlist\n"
                    "sky130A,tt,27,0.00,1e12,1e12,extracted\nsky130A,tt,27,0.00,1e9,1e9,schematic\n")
    assert [row["r"] for row in ota.read_pseudo_res(path)] == [1e12]


def test_committed_sizes_are_what_the_code_writes(tmp_path):
    status = ota.main(["--out", str(tmp_path)])
    assert status in (0, 1)                     # 1: some budget is not met, which the report says
    for name in ("sky130A.toml", "ihp-sg13g2.toml", "budgets.md"):
        assert (tmp_path / name).read_text() == (ROOT / "sizing" / "sizes" / name).read_text(), name


# REVISION R2: CASCODES, SATURATION, THE TRACKING LOAD
@pytest.mark.parametrize("gm_id, temp, expected", [(40.0, 27, 4 * 0.025865), (10.0, 27, 0.2), (40.0, -40, 4 * 0.020092)])
def test_saturation_is_4_ut_or_2_over_gm_id_whichever_is_larger(gm_id, temp, expected):
    assert ota.saturation({"gm_id": gm_id}, temp) == pytest.approx(expected, rel=1e-4)


def test_at_vds_lies_between_the_steps_and_holds_outside_them(tables):
    t = tables["sky130A"]
    args = ("nfet_01v8_lvt", 2.0, "tt", 27)
    low, high = t.at_density(*args, 0.2, 1e-7), t.at_density(*args, 0.4, 1e-7)
    assert t.at_vds(*args, 0.2, 1e-7)["gm_gds"] == pytest.approx(low["gm_gds"])
    middle = t.at_vds(*args, 0.3, 1e-7)
    assert middle["gm_gds"] == pytest.approx(math.sqrt(low["gm_gds"] * high["gm_gds"]), rel=1e-9)
    assert middle["vgs"] == pytest.approx((low["vgs"] + high["vgs"]) / 2, rel=1e-9)
    assert t.at_vds(*args, 0.8, 1e-7)["gm_gds"] == pytest.approx(high["gm_gds"])
    assert t.at_vds(*args, 0.05, 1e-7)["gm_gds"] == pytest.approx(t.at_density(*args, 0.1, 1e-7)["gm_gds"])
    with pytest.raises(ota.SizingError, match="no table"):
        t.at_vds("nfet_01v8_lvt", 3.0, "tt", 27, 0.3, 1e-7)


def test_cascode_conductance_matches_a_hand_calculation(plan, tables):
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    o = sizer.output_stage(roles, "tt")
    vdd = 0.8
    diode = sizer.op(roles["dc7"], roles["dc7"].current, "tt")
    assert o["vc7"] == pytest.approx(diode["vgs"])
    assert o["vds_m7"] == pytest.approx(diode["vgs"] - o["mc7"]["vgs"])
    m7 = sizer.op(roles["m7"], sizer.i_out, "tt", vds=o["vds_m7"])
    c = o["mc7"]
    assert o["g7"] == pytest.approx(m7["gds"] * c["gds"] / (m7["gds"] + c["gds"] + c["gm"]), rel=1e-9)
    # the cascode sits at the output's VCM less M7's drain
    again = sizer.op(roles["mc7"], sizer.i_out, "tt", vds=vdd / 2 - o["vds_m7"])
    assert again["vgs"] == pytest.approx(c["vgs"], abs=2e-3)
    # a cascode divides the device's conductance by about its own gm/gds
    assert o["g7"] < m7["gds"] / 10
    assert o["vc9"] == pytest.approx(vdd - sizer.op(roles["dc9"], roles["dc9"].current, "tt")["vgs"])


def test_cascodes_raise_the_gain_and_narrow_the_output_range(plan, tables):
    with_, share, roles, _ = sized("sky130A", plan, tables)
    without = ota.Sizer("sky130A", plain(plan), tables["sky130A"], ota.read_pseudo_res(PSEUDO_RES))
    bare = {name: role for name, role in roles.items() if name not in ("mc7", "dc7", "mc9", "dc9")}
    i3 = share * with_.i1
    assert with_.output_stage(roles, "tt")["g_out"] < without.output_stage(bare, "tt")["g_out"] / 5
    assert with_.output_stage(roles, "tt")["low"] > without.output_stage(bare, "tt")["low"]
    assert with_.output_stage(roles, "tt")["high"] < without.output_stage(bare, "tt")["high"]
    assert with_.gain_db(roles, i3, "tt") > without.gain_db(bare, i3, "tt") + 10


def test_a_larger_k_gives_the_device_under_the_cascode_more_room(plan, tables):
    def vds(k):
        changed = copy.deepcopy(plan)
        changed["kits"]["sky130A"]["topology"]["cascode_n"]["k"] = k
        sizer, _, roles, _ = sized("sky130A", changed, tables)
        return sizer.output_stage(roles, "tt")["vds_m7"]
    assert 0 < vds(4) < vds(8) < vds(16)


def test_m9_takes_the_first_step_whose_gate_node_has_room(plan, tables):
    sizer, _, roles, _ = sized("sky130A", plan, tables)
    rooms = [(gm_id, ok) for gm_id, _, _, _, ok in sizer.m9_tried]
    assert rooms[-1][1] and not any(ok for _, ok in rooms[:-1])
    assert roles["m9"].gm_id == rooms[-1][0]
    # with no step that gives room, the last is taken and the budget fails
    tight = copy.deepcopy(plan)
    tight["limits"]["vb9_room_min_v"] = 0.9
    sizer, _, roles, budgets = sized("sky130A", tight, tables)
    assert roles["m9"].gm_id == plan["kits"]["sky130A"]["roles"]["m9"]["gm_id_steps"][-1]
    assert not {b.name: b for b in budgets}["room of M9's gate node"].passed


def test_tracking_load_puts_m5_at_m3s_density(plan, tables):
    changed = plain(plan)
    changed["kits"]["sky130A"]["topology"] = {"load": "tracking"}
    sizer, share, roles, _ = sized("sky130A", changed, tables)
    i3 = share * sizer.i1
    i5 = sizer.i1 - i3
    assert (roles["m5"].device, roles["m5"].l) == (roles["m3"].device, roles["m3"].l)
    assert i5 / roles["m5"].w == pytest.approx(i3 / roles["m3"].w, rel=0.15)
    for corner in ("tt", "ff_hot", "sf_cold"):
        stage = sizer.first_stage(roles, i3, corner)
        assert stage["m3"]["gm"] / stage["m5"]["gm"] == pytest.approx(i3 / i5 * (stage["m3"]["gm_id"] / stage["m5"]["gm_id"]))
        assert stage["m3"]["gm_id"] == pytest.approx(stage["m5"]["gm_id"], rel=0.05)


def test_m5_saturation_budget_finds_the_leaking_diode_at_ff_hot(plan, tables):
    _, _, _, budgets = sized("sky130A", plan, tables)
    budget = {b.name: b for b in budgets}["M5 diode's VSG over its saturation"]
    assert budget.where == "ff_hot" and not budget.passed


@pytest.mark.parametrize("topology, message", [
    ({"cascade_n": {"k": 8, "feed_units": 1}}, "unknown topology key"),
    ({"load": "folded"}, "'diode' or 'tracking'"),
    ({"cascode_n": {"feed_units": 1}}, "k"),
])
def test_a_garbled_topology_fails(plan, tables, topology, message):
    changed = copy.deepcopy(plan)
    changed["kits"]["sky130A"]["topology"] = topology
    with pytest.raises(ota.SizingError, match=message):
        sized("sky130A", changed, tables)


def test_a_cascode_without_its_role_fails(plan, tables):
    changed = copy.deepcopy(plan)
    del changed["kits"]["sky130A"]["roles"]["mc9"]
    with pytest.raises(ota.SizingError, match="mc9"):
        sized("sky130A", changed, tables)


# THE GAIN AT 1 KHZ WITH THE ELEMENTS' CORNERS
def test_gain_at_1khz_with_far_corners_is_the_plain_gain(plan, tables):
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    far = {gate: 1e-6 for gate in ("FG1", "FG3", "FG7", "FG9")}
    gain, ratio = sizer.gain_at(roles, i3, "tt", 1e3, far)
    assert gain == pytest.approx(sizer.gain_db(roles, i3, "tt"), abs=1e-6)
    assert ratio == pytest.approx(sizer.first_stage(roles, i3, "tt")["ratio"], rel=1e-6)


def test_an_output_gate_with_its_corner_at_1khz_loses_its_share(plan, tables):
    # FG7 and FG9 both at 1 kHz: the output stage's drive falls by |j/(1 + j)| = 1/sqrt(2), 3.01 dB
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    corners = {"FG1": 1e-6, "FG3": 1e-6, "FG7": 1e3, "FG9": 1e3}
    gain, _ = sizer.gain_at(roles, i3, "tt", 1e3, corners)
    assert sizer.gain_db(roles, i3, "tt") - gain == pytest.approx(20 * math.log10(math.sqrt(2)), abs=1e-6)
    # FG9 alone at 1 kHz costs less than both
    alone, _ = sizer.gain_at(roles, i3, "tt", 1e3, dict(corners, FG7=1e-6))
    assert gain < alone < sizer.gain_db(roles, i3, "tt")


def test_gain_at_1khz_needs_an_element_on_every_gate(plan, tables):
    from types import SimpleNamespace
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    picks = [SimpleNamespace(gate=SimpleNamespace(name=name), by_corner={}) for name in ("FG1", "FG3", "FG9")]
    with pytest.raises(ota.SizingError, match="FG7"):
        ota.gain_at_1khz(sizer, roles, share * sizer.i1, picks)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_gain_at_1khz_budget_takes_the_least_corner_in_either_order(plan, tables, order):
    from types import SimpleNamespace
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    sizer.corners = {c: sizer.corners[c] for c in order}
    low = SimpleNamespace(corner_hz=1e-6)
    high = SimpleNamespace(corner_hz=5e3)             # FG7 at ff_hot: 5 kHz takes gain at 1 kHz
    picks = [SimpleNamespace(gate=SimpleNamespace(name=name),
                             by_corner={c: (high if (name, c) == ("FG7", "ff_hot") else low) for c in order})
             for name in ("FG1", "FG3", "FG7", "FG9")]
    budget, lines = ota.gain_at_1khz(sizer, roles, share * sizer.i1, picks)
    assert budget.where == "ff_hot"
    assert budget.value < sizer.gain_db(roles, share * sizer.i1, "ff_hot")
    assert len(lines) == 4 + len(order)


@pytest.mark.parametrize("past, passes", [(1e-6, False), (-1e-6, True)])
def test_gain_at_1khz_budget_fails_just_past_its_limit(plan, tables, past, passes):
    from types import SimpleNamespace
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    corner = SimpleNamespace(corner_hz=1.0)
    picks = [SimpleNamespace(gate=SimpleNamespace(name=name), by_corner={c: corner for c in sizer.corners})
             for name in ("FG1", "FG3", "FG7", "FG9")]
    first, _ = ota.gain_at_1khz(sizer, roles, share * sizer.i1, picks)
    sizer.limits = dict(sizer.limits, gain_min_db=first.value + past)
    again, _ = ota.gain_at_1khz(sizer, roles, share * sizer.i1, picks)
    assert again.passed is passes
