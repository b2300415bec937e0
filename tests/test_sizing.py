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
            again = {b.key: b for b in sizer.budgets(roles, share * sizer.i1)}[budget.key]
            assert again.passed is passes, (budget.name, past, again)


# HAND FIGURES
def test_ratio_matches_a_hand_calculation(plan, tables):
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    stage = sizer.first_stage(roles, i3, "tt", sizer.i11_floor)
    m1, m3, m5 = stage["m1"], stage["m3"], stage["m5"]
    c_t = 1000e-15 + 100e-15 + m1["cgg"]
    hand = (200e-15 / (200e-15 + m3["cgg"]) * m3["gm"] + 100e-15 / c_t * m1["gm"]) / m5["gm"]
    assert stage["ratio"] == pytest.approx(hand, rel=1e-9)
    # gm of M1 in weak to moderate inversion lies between a strong-inversion and a weak-inversion bound
    assert 5 < m1["gm"] / sizer.i1 < 1 / ota.UT_27


def test_output_stage_gain_weighs_each_gate_by_its_coupling(plan, tables):
    # M7 and M9 count by C_G over their gate's capacitance; the output conductance is theirs alone
    sizer, share, roles, _ = sized("sky130A", plan, tables)
    i3 = share * sizer.i1
    stage = sizer.first_stage(roles, i3, "tt", sizer.i11_floor)
    m7, m9 = sizer.op(roles["m7"], sizer.i_out, "tt"), sizer.op(roles["m9"], sizer.i_out, "tt")
    load = stage["m5"]["gm"] * (1 - stage["ratio"]) + stage["m1"]["gds"] + stage["m3"]["gds"] + stage["m5"]["gds"]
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
