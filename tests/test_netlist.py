import json
import re

import pytest

from baytiler.array import MosArray, draw
from baytiler.description import read_description
from conftest import CASES, ROOT


def built(build_cell, name="good_pair"):
    result, out = build_cell(CASES / f"{name}.toml")
    assert result.returncode == 0, result.stderr
    return out / "sky130A"


def test_every_unit_is_its_own_instance(build_cell):
    spice = (built(build_cell) / "good_pair.spice").read_text()
    units = [line for line in spice.splitlines() if line.startswith("X")]
    assert len(units) == 24                     # 4 by 6 with the dummy ring
    assert len({line.split()[0] for line in units}) == 24
    assert not re.search(r"\bm\s*=", spice)
    assert sum(" DA GA S VSS " in line for line in units) == 4
    assert sum(" DB GB S VSS " in line for line in units) == 4
    assert sum(" VSS VSS VSS VSS " in line for line in units) == 16
    assert all("sky130_fd_pr__nfet_01v8_lvt w=2 l=1" in line for line in units)


def test_ports_and_pins(build_cell):
    folder = built(build_cell)
    spice = (folder / "good_pair.spice").read_text()
    assert ".subckt good_pair DA GA S DB GB VSS" in spice
    pins = json.loads((folder / "good_pair.json").read_text())
    assert pins["ports"] == ["DA", "GA", "S", "DB", "GB", "VSS"]
    assert sorted(pin["net"] for pin in pins["pins"]) == sorted(pins["ports"])
    assert pins["units"] == {"A": 4, "B": 4}
    assert pins["dummies"] == 16


def test_matched_devices_get_equal_stubs(build_cell):
    pins = json.loads((built(build_cell) / "good_pair.json").read_text())
    assert pins["stub_um"]["A"] == pins["stub_um"]["B"]


def test_drawing_places_every_unit_on_the_grid():
    drawing = MosArray(read_description(CASES / "on_grid_l.toml")).build()
    assert len(drawing.units) == 24
    for _, box in drawing.shapes:
        for value in (box.left, box.bottom, box.right, box.top):
            assert value % 5 == 0


@pytest.mark.parametrize("description", sorted((ROOT / "cells").glob("*/*.toml")), ids=lambda path: path.stem)
def test_every_cell_is_on_the_grid_and_meets_least_metal1_area(description):
    parsed = read_description(description)
    drawing = draw(parsed)
    grid = parsed.kit.grid
    for _, box in drawing.shapes:
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top))
    for box in drawing.boxes("met1"):
        assert box.width * box.height >= parsed.kit.least_area["met1"]


def test_committed_views_match_the_description(build_cell):
    result, out = build_cell(ROOT / "cells" / "sky130A" / "input_pair.toml")
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "views" / "sky130A" / "input_pair.spice").read_text()
    assert committed == (out / "sky130A" / "input_pair.spice").read_text()


def test_every_mos_unit_carries_its_diffusions(build_cell):
    spice = (built(build_cell) / "good_pair.spice").read_text()
    units = [line for line in spice.splitlines() if line.startswith("X")]
    # W = 2 um by the kit's 0.4 um source-drain length, each side its own diffusion
    assert all(line.endswith(" ad=0.8 as=0.8 pd=4.8 ps=4.8") for line in units)


def test_capacitor_units_carry_no_diffusions(build_cell):
    result, out = build_cell(CASES / "good_caps.toml")
    assert result.returncode == 0, result.stderr
    spice = (out / "sky130A" / "good_caps.spice").read_text()
    assert " ad=" not in spice and "w=5 l=5" in spice
