import json
import subprocess
import sys
from itertools import permutations

import klayout.db as kdb
import pytest

from baytiler.checks import mos_units
from baytiler.description import read_description
from conftest import CASES, ROOT

GOOD = [("series_mirror", "sky130A"), ("series_mirror_ihp", "ihp-sg13g2")]


def built(build_cell, name, kit):
    result, out = build_cell(CASES / f"{name}.toml")
    assert result.returncode == 0, result.stderr
    return out / kit


def units(spice):
    """Unit name -> its nets (d, g, s, b) from a written subcircuit."""
    return {line.split()[0]: line.split()[1:5] for line in spice.splitlines() if line.startswith("X")}


def chain(spice, drain, gate, source):
    """The units from drain to source, each one's source the next one's drain."""
    found, net = [], drain
    while net != source:
        step = [(name, nets[2]) for name, nets in units(spice).items() if nets[0] == net and nets[1] == gate]
        assert len(step) == 1, f"{len(step)} units on {gate} with their drain on {net}"
        found.append(step[0][0])
        net = step[0][1]
    return found


# DESCRIPTION
def test_chain_follows_the_rows_as_written():
    description = read_description(CASES / "series_chain.toml")
    assert description.chain("A") == [(0, 0), (0, 3), (1, 1), (1, 2)]
    assert description.inner_nets("A") == ["A_1", "A_2", "A_3"]
    assert description.inner_nets("B") == []
    assert description.ports() == ["DA", "GA", "S", "DB", "GB", "VSS"]


# NETLIST AND PINS
@pytest.mark.parametrize("name, kit", GOOD)
def test_series_outputs_are_chained_in_pattern_order(build_cell, name, kit):
    spice = (built(build_cell, name, kit) / f"{name}.spice").read_text()
    # the first row as written is drawn on top, row 2 of the full pattern
    assert chain(spice, "OUTA", "IREF", "VSS") == ["XA_R2C1", "XA_R1C3"]
    assert chain(spice, "OUTB", "IREF", "VSS") == ["XB_R2C3", "XB_R1C1"]
    assert units(spice)["XA_R2C1"][2] == "A_1" and units(spice)["XB_R2C3"][2] == "B_1"
    diodes = [nets for unit, nets in units(spice).items() if unit.startswith("XR_")]
    assert diodes == [["IREF", "IREF", "VSS", "VSS"]] * 2


def test_four_units_chain_row_by_row_left_to_right(build_cell):
    spice = (built(build_cell, "series_chain", "sky130A") / "series_chain.spice").read_text()
    assert chain(spice, "DA", "GA", "S") == ["XA_R2C1", "XA_R2C4", "XA_R1C2", "XA_R1C3"]
    assert [units(spice)[unit][2] for unit in ("XA_R2C1", "XA_R2C4", "XA_R1C2")] == ["A_1", "A_2", "A_3"]
    assert sum(nets == ["DB", "GB", "S", "VSS"] for nets in units(spice).values()) == 4


@pytest.mark.parametrize("name, kit", GOOD)
def test_inner_nets_are_not_ports(build_cell, name, kit):
    folder = built(build_cell, name, kit)
    spice = (folder / f"{name}.spice").read_text()
    assert f".subckt {name} OUTA IREF OUTB VSS\n" in spice
    pins = json.loads((folder / f"{name}.json").read_text())
    assert pins["ports"] == ["OUTA", "IREF", "OUTB", "VSS"]
    assert sorted(pin["net"] for pin in pins["pins"]) == sorted(pins["ports"])
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    texts = {shape.text_string for cell in layout.each_cell() for index in layout.layer_indexes()
             for shape in cell.shapes(index).each() if shape.is_text()}
    assert texts == set(pins["ports"])


# LAYOUT CHECKS
@pytest.mark.parametrize("name, kit", GOOD)
def test_series_mirror_passes_our_checks(build_cell, name, kit):
    gds = built(build_cell, name, kit) / f"{name}.gds"
    result = subprocess.run([sys.executable, "-m", "baytiler", "check", str(gds), "--kit", kit],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for check in ("centroid", "edge_dummies", "guard_ring"):
        assert f"PASS {check} {name}" in result.stdout
    assert "0.00 nm from the array centroid (limit 5 nm, 3 devices)" in result.stdout


def box(k):
    return kdb.Box(1000 * k, 0, 1000 * k + 500, 500)


# A chain of three units on G from D to S, a unit on H, and one on K with an unlabelled drain of its own.
GATES = [(box(0), "G", ("$1", "D"), {"$1"}),
         (box(1), "G", ("$1", "$2"), {"$1", "$2"}),
         (box(2), "G", ("$2", "S"), {"$2"}),
         (box(3), "H", ("D", "S"), set()),
         (box(4), "K", ("$3", "S"), {"$3"})]
NAMES = ["G:D/S", "G:D/S", "G:D/S", "H:D/S", "K:$3/S"]


def test_centroid_merge_in_any_order():
    # forward, reversed, and the middle unit of the chain last
    for order in permutations(range(len(GATES))):
        named = {unit.gate.left // 1000: unit.device for unit in mos_units([GATES[k] for k in order])}
        assert [named[k] for k in range(len(GATES))] == NAMES, order


def test_dummy_stack_is_a_dummy_in_any_order():
    # three dummies on one diffusion from VB to VB, their inner diffusions unconnected, beside an active unit
    gates = [(box(0), "VB", ("$5", "VB"), {"$5"}), (box(1), "VB", ("$5", "$6"), {"$5", "$6"}),
             (box(2), "VB", ("$6", "VB"), {"$6"}), (box(3), "G", ("D", "VB"), set())]
    for order in permutations(range(len(gates))):
        found = {unit.gate.left // 1000: (unit.device, unit.dummy) for unit in mos_units([gates[k] for k in order])}
        assert [found[k] for k in range(4)] == [("VB:VB", True)] * 3 + [("G:D/VB", False)], order


def test_chain_needs_one_gate_net():
    gates = [(box(0), "G", ("$1", "D"), {"$1"}), (box(1), "H", ("$1", "S"), {"$1"})]
    assert [unit.device for unit in mos_units(gates)] == ["G:$1/D", "H:$1/S"]


# BAD INPUT
REFUSED = [
    ("series_on_cap", "devices.A.series", "series is for a MOS device; cap_mim_m3_1 is a mim"),
    ("series_not_bool", "devices.A.series", "'yes' must be true or false"),
    ("series_one_unit", "devices.A.series", "a series device needs two units or more, device A has 1"),
    ("series_per_device", "devices.A.series", 'a series device needs wells = "shared"'),
    ("series_net_taken", "devices.A.series", "its inner net A_1 is already a net of the description"),
    ("series_uncentrable", "pattern", "no pattern of 2 rows by 3 can centre the 3 units of device A"),
    ("replica_uncentrable", "pattern", "no pattern of 2 rows by 5 can centre the 3 units of device A"),
    ("chain_uncentrable", "pattern", "device A is not centred"),
]


@pytest.mark.parametrize("case, field, words", REFUSED)
def test_refused(build_cell, case, field, words):
    result, _ = build_cell(CASES / f"{case}.toml")
    assert result.returncode == 2
    assert f"{case}.toml: {field}: " in result.stderr
    assert words in result.stderr


@pytest.mark.parametrize("case", [case for case, *_ in REFUSED])
def test_refused_description_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, "-m", "baytiler", "build", str(CASES / f"{case}.toml"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert list(out.rglob("*")) == []
