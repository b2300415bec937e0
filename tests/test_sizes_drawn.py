import subprocess
import sys
import tomllib

import pytest

from baytiler.description import read_description
from conftest import ROOT

PLAN = ROOT / "sizing" / "plan.toml"


def roles_with_cells():
    with open(PLAN, "rb") as handle:
        plan = tomllib.load(handle)
    for kit, kit_plan in plan["kits"].items():
        for name, role in kit_plan["roles"].items():
            if "cell" in role:
                yield kit, name, role


# The first-stage load of revision R2 tracks M3 (M5 of M3's unit and length at M3's
# density), and the sizing code's first stage now has no floor current under M5, which
# moves I3/I1 to 0.45 (0.5 and 0.55 drawn). Those cells are redrawn with the rest of R2 in the next
# step; until then these cases are listed misses (signoff/pending, baytiler:test:sizes_drawn).
NOT_REDRAWN = {("sky130A", "m3"), ("sky130A", "m5"), ("ihp-sg13g2", "m5")}


def drawn_cases():
    for kit, name, role in roles_with_cells():
        marks = pytest.mark.xfail(strict=True, reason="revision R2's first stage is not drawn yet") \
            if (kit, name) in NOT_REDRAWN else ()
        yield pytest.param(kit, name, role, marks=marks, id=f"{kit}-{name}")


# The drawn primitives follow the sizing code's output: unit size always, and the
# unit count of each device where the role is a pair.
@pytest.mark.parametrize("kit, name, role", list(drawn_cases()))
def test_drawn_cell_follows_the_sizes(kit, name, role):
    with open(ROOT / "sizing" / "sizes" / f"{kit}.toml", "rb") as handle:
        sizes = tomllib.load(handle)[name]
    description = read_description(ROOT / "cells" / kit / f"{role['cell']}.toml")
    assert description.w == round(role["unit_w"] * 1000)
    assert description.l == round(sizes["l"] * 1000)
    if "step" in role:
        counts = description.unit_counts()
        assert counts["A"] == counts["B"] == sizes["units"]
        assert sizes["w"] == pytest.approx(sizes["units"] * role["unit_w"])


# The diodes that set the cascodes' gates are drawn at the sizing code's W and L (dc7, dc9), in
# units of one width.
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("role, cell", [("dc7", "diode_vc7"), ("dc9", "diode_vc9")])
def test_cascode_diodes_follow_the_sizes(kit, role, cell):
    with open(ROOT / "sizing" / "sizes" / f"{kit}.toml", "rb") as handle:
        sizes = tomllib.load(handle)[role]
    description = read_description(ROOT / "cells" / kit / f"{cell}.toml")
    assert description.device.name == sizes["device"]
    assert description.l == round(sizes["l"] * 1000)
    assert sum(description.unit_counts().values()) * description.w == round(sizes["w"] * 1000)


# The bias elements and their chain are typed out from the sizes by cells/make_bias_cells.py. The
# element of FG3/FG4 on ihp-sg13g2 is drawn for I3 = 3.3 uA, the drawn first stage's; the sizing
# code now takes I3 = 2.7 uA and a longer element (L = 20 um), which is drawn with the rest of
# revision R2's first stage in the next step (a listed miss until then).
BIAS_CELLS = sorted(ROOT.glob("cells/*/pr_*.toml"))
NOT_RETYPED = {("ihp-sg13g2", "pr_m3.toml")}


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_cells")
    subprocess.run([sys.executable, str(ROOT / "cells" / "make_bias_cells.py"), "--out", str(out)], check=True,
                   capture_output=True)
    return out


def test_the_generator_writes_every_committed_bias_cell_and_no_other(typed):
    written = sorted(path.relative_to(typed) for path in typed.glob("*/*.toml"))
    assert written == sorted(path.relative_to(ROOT / "cells") for path in BIAS_CELLS)


@pytest.mark.parametrize("committed", [
    pytest.param(path, id=f"{path.parent.name}-{path.stem}",
                 marks=pytest.mark.xfail(strict=True, reason="revision R2's first stage is not drawn yet")
                 if (path.parent.name, path.name) in NOT_RETYPED else ())
    for path in BIAS_CELLS])
def test_bias_cells_are_what_the_generator_writes(typed, committed):
    assert (typed / committed.parent.name / committed.name).read_text() == committed.read_text(), committed


# The plan's capacitors are those drawn in the block, within 1 % (the ihp-sg13g2 unit is 50.1 fF). A
# kit's own capacitors stand in for the plan's. C_G5/C_G6 and C_G9/C_G10 of revision R2 (900 and
# 1200 fF on both kits) are not drawn yet, except C_G9/C_G10 on sky130A, which the servo of revision R5
# drew at 1200 fF. The block is built for the rest in the next step, and until then those three cases
# are listed misses (signoff/pending, baytiler:test:sizes_drawn).
BETWEEN = {"c_g": ("FG1", "INP"), "c_f1": ("FG1", "VO2"), "c_f3": ("FG3", "VO2"), "c_g5": ("FG7", "VO1"),
           "c_g9": ("FG9", "VO1"), "c_c": ("VO1", "OUTP")}
NOT_DRAWN = pytest.mark.xfail(strict=True, reason="revision R2's coupling capacitors are not drawn yet")
NOT_DRAWN_YET = {("sky130A", "c_g5"), ("ihp-sg13g2", "c_g5"), ("ihp-sg13g2", "c_g9")}


def drawn_capacitors(kit):
    from baytiler.block import instances_of, read_block
    drawn = {}
    for instance in instances_of(read_block(ROOT / "blocks" / "qfg_ota" / "qfg_ota.toml"), kit):
        description = read_description(ROOT / "cells" / kit / f"{instance.cell}.toml")
        if description.device.kind != "mim":
            continue
        counts = description.unit_counts()
        for letter, terminals in description.devices.items():
            pair = frozenset((instance.nets[terminals.top], instance.nets[terminals.bottom]))
            drawn[pair] = drawn.get(pair, 0) + counts[letter] * description.unit_c_ff()
    return drawn


def test_plan_names_every_drawn_capacitor():
    with open(PLAN, "rb") as handle:
        plan = tomllib.load(handle)
    assert set(plan["capacitors"]) == set(BETWEEN)
    for kit, kit_plan in plan["kits"].items():
        assert set(kit_plan.get("capacitors", {})) <= set(BETWEEN), kit


@pytest.mark.parametrize("kit, name", [
    pytest.param(kit, name, marks=NOT_DRAWN if (kit, name) in NOT_DRAWN_YET else ())
    for kit in ("sky130A", "ihp-sg13g2") for name in BETWEEN])
def test_plan_capacitors_are_the_drawn_ones(kit, name):
    with open(PLAN, "rb") as handle:
        plan = tomllib.load(handle)
    planned = dict(plan["capacitors"], **plan["kits"][kit].get("capacitors", {}))
    assert drawn_capacitors(kit).get(frozenset(BETWEEN[name])) == pytest.approx(planned[name], rel=0.01), name
