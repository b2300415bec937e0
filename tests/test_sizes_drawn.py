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


# The drawn primitives follow the sizing code's output: unit size always, and the
# unit count of each device where the role is a pair.
@pytest.mark.parametrize("kit, name, role", list(roles_with_cells()), ids=lambda v: v if isinstance(v, str) else "")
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


# The bias elements and their chain are typed out from the sizes by cells/make_bias_cells.py.
def test_bias_cells_are_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells" / "make_bias_cells.py"), "--out", str(tmp_path)], check=True,
                   capture_output=True)
    written = sorted(tmp_path.glob("*/*.toml"))
    assert written
    for path in written:
        committed = ROOT / "cells" / path.parent.name / path.name
        assert committed.read_text() == path.read_text(), committed


# The plan's capacitors are those drawn in the block, within 1 % (the ihp-sg13g2 unit is 50.1 fF).
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_plan_capacitors_are_the_drawn_ones(kit):
    from baytiler.block import instances_of, read_block
    with open(PLAN, "rb") as handle:
        planned = tomllib.load(handle)["capacitors"]
    drawn = {}
    for instance in instances_of(read_block(ROOT / "blocks" / "qfg_ota" / "qfg_ota.toml"), kit):
        description = read_description(ROOT / "cells" / kit / f"{instance.cell}.toml")
        if description.device.kind != "mim":
            continue
        counts = description.unit_counts()
        for letter, terminals in description.devices.items():
            pair = frozenset((instance.nets[terminals.top], instance.nets[terminals.bottom]))
            drawn[pair] = drawn.get(pair, 0) + counts[letter] * description.unit_c_ff()
    between = {"c_g": ("FG1", "INP"), "c_f1": ("FG1", "VO2"), "c_f3": ("FG3", "VO2"), "c_g5": ("FG7", "VO1"),
               "c_g9": ("FG9", "VO1"), "c_c": ("VO1", "OUTP")}
    assert set(planned) == set(between)
    for name, nets in between.items():
        assert drawn.get(frozenset(nets)) == pytest.approx(planned[name], rel=0.01), name
