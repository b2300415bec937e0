import dataclasses
import subprocess
import tomllib
import sys

import pytest

from conftest import CASES, ROOT
from sizing.floating_gates import run as floating

# The hand-written logs under LOGS carry fg11 and vg11 since the element of FG11 joined the sky130A block
# (revision R5). That is the only change to them.
LOGS = CASES / "floating_gates"
SCRIPT = ROOT / "sizing" / "floating_gates" / "run.py"


@pytest.fixture(scope="module")
def found():
    return floating.elements("sky130A")


def log(name):
    return (LOGS / name).read_text()


def corner(name, found, plain="good.txt", probed="probed.txt"):
    return floating.read_corner(name, log(plain), log(probed), found)


# ELEMENTS FROM THE VIEWS
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_kinds_come_from_the_cell_views(kit):
    # the drawn kind of each element is the sizing code's pick
    with open(ROOT / "sizing" / "sizes" / f"{kit}.toml", "rb") as handle:
        picks = tomllib.load(handle)["element"]
    gate_of = {"Xpr1": "FG1", "Xpr3": "FG3", "Xpr7": "FG7", "Xpr9p": "FG9", "Xpr9n": "FG9"}
    if kit == "sky130A":
        gate_of["Xprc"] = "FG11"
    assert {e.instance: e.kind for e in floating.elements(kit)} == {i: picks[g]["kind"] for i, g in gate_of.items()}


def test_sky130A_elements_are_the_plans_gates(plan, found):
    # FG11 on VB7, FG3/FG4 and FG9/FG10 of the nMOS kind, as sizing/plan.toml gives them
    from sizing.elements import kit_gates
    by_instance = {e.instance: e for e in found}
    held = {gate for e in found for gate in e.gates}
    assert set(kit_gates(plan, "sky130A")) <= held
    assert held == {"FG1", "FG2", "FG3", "FG4", "FG7", "FG8", "FG9", "FG10", "FG11"}
    assert (by_instance["Xprc"].gates, by_instance["Xprc"].vb) == (("FG11",), "VB7")
    kinds = plan["elements"]["kits"]["sky130A"]["kinds"]
    for instance, gate in (("Xpr3", "FG3"), ("Xpr9p", "FG9"), ("Xpr9n", "FG9"), ("Xprc", "FG11")):
        assert [by_instance[instance].kind] == kinds[gate], instance
    assert kinds["FG3"] == kinds["FG9"] == ["n"]


def test_ihp_elements_hold_no_fg11():
    assert [e.instance for e in floating.elements("ihp-sg13g2")] == ["Xpr1", "Xpr3", "Xpr7", "Xpr9p", "Xpr9n"]


def test_an_nmos_view_reads_as_the_nmos_kind():
    assert floating.kind_of(ROOT / "views" / "sky130A" / "pr_ref_n.spice") == "n"
    assert floating.kind_of(ROOT / "views" / "sky130A" / "pr_ref_p.spice") == "p"


def test_ports_are_read_by_name_not_by_place(found):
    # pr_m9 holds one gate, on the port FG
    xpr9p = next(e for e in found if e.instance == "Xpr9p")
    assert (xpr9p.gates, xpr9p.vg, xpr9p.vb) == (("FG9",), "VG9", "VB9P")


# LOG PARSER
def test_good_log_gives_every_value(found):
    good = corner("tt", found)
    assert good.path == "direct"
    assert good.values["fg1"] == pytest.approx(0.6012)
    assert good.values["i_outn_vss"] == pytest.approx(-2.1e-5)
    assert good.currents == {"i_gate1": pytest.approx(1.5e-13), "i_gate9": pytest.approx(-2.5e-12)}


def test_missing_value_fails(found):
    with pytest.raises(floating.MeasureError, match="no value of fg7"):
        corner("tt", found, plain="missing_value.txt")


def test_garbled_value_fails(found):
    with pytest.raises(floating.MeasureError, match="garbled value line 'value fg3 0.34.97'"):
        corner("tt", found, plain="garbled_value.txt")


def test_probed_run_without_gate_currents_fails(found):
    with pytest.raises(floating.MeasureError, match="probed run: no value of i_gate1, i_gate9"):
        corner("tt", found, probed="good.txt")


@pytest.mark.parametrize("text, path", [
    ("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", "gmin stepping"),
    ("Warning: True gmin stepping failed\nNote: Source stepping completed\n", "source stepping"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "transient fallback"),
])
def test_path_to_the_operating_point(text, path):
    assert floating.op_path(text, "tt") == path


def test_transient_op_that_does_not_finish_fails():
    with pytest.raises(floating.MeasureError, match="did not finish"):
        floating.op_path("Note: Transient op started\nError: Transient op failed, timestep too small\n", "tt")


# TABLES
def test_transient_fallback_is_marked(found):
    fallback = corner("ss_cold", found, plain="transient_op.txt", probed="transient_op.txt")
    assert fallback.path == "transient fallback" and fallback.currents is None
    text = floating.report("sky130A", "gmin=1e-14", [corner("tt", found), fallback], found)
    rows = [line for line in text.splitlines() if line.startswith("| ss_cold |")]
    assert len(rows) == 3 and all(row.startswith("| ss_cold | transient fallback |") for row in rows)
    assert rows[2].endswith("| fallback | fallback |")
    assert "at FG9 - VB9P at ss_cold (transient fallback)" in text


def test_good_table(found):
    text = floating.report("sky130A", "gmin=1e-14 abstol=1e-15", [corner("tt", found)], found)
    assert "| tt | direct | +1.2 | -0.3 | -0.3 | -0.3 | +0.3 | +0.2 | +0.4 | -0.1 | +0.1 |" in text
    # rooms: VG for Xpr1, Xpr7 and Xprc, VDD - VG for Xpr3, Xpr9p and Xpr9n (their kinds as drawn)
    assert "| tt | direct | 0.600 | 0.350 | 0.550 | 0.300 | 0.300 | 0.600 | 0.220 | 0.500 | 0.550 | 0.550 | 0.510 |" \
        in text
    assert "VG - VSS for the pMOS kind (Xpr1, Xpr7, Xprc) and VDD - VG for the nMOS kind (Xpr3, Xpr9p, Xpr9n)" in text
    assert "| M9 and M10 (uA) | M7, M8, MC7 and MC8 (uA) |" in text
    assert "| tt | direct | 0.386 | 0.384 | 22.00 | 21.00 | 0.15 | 2.5 |" in text
    assert "Every gate is within 10 mV." in text


@pytest.mark.parametrize("plain, gate", [("fg1_off_12mv.txt", "FG1 - VB1"), ("fg9_off_12mv.txt", "FG9 - VB9P")])
def test_largest_offset_within_a_corner(found, plain, gate):
    assert floating.largest([corner("tt", found, plain=plain)], found) == (pytest.approx(12.0), gate, "tt")


@pytest.mark.parametrize("first", ["good", "off"])
def test_largest_offset_across_corners_in_either_order(found, first):
    good, off = corner("tt", found), corner("ss_hot", found, plain="fg1_off_12mv.txt")
    corners = [good, off] if first == "good" else [off, good]
    assert floating.largest(corners, found) == (pytest.approx(12.0), "FG1 - VB1", "ss_hot")


@pytest.mark.parametrize("plain, passes", [("past_limit.txt", False), ("inside_limit.txt", True)])
def test_ten_millivolt_limit(found, plain, passes):
    corners = [corner("tt", found), corner("ff_hot", found, plain=plain)]
    assert floating.within(corners, found) is passes
    text = floating.report("sky130A", "gmin=1e-14", corners, found)
    assert ("Every gate is within 10 mV." in text) is passes


# RESULTS FILE
def test_only_this_kits_section_is_replaced():
    text = "# Title\n\nNotes.\n\n## sky130A\n\nold sky130A\n\n## ihp-sg13g2\n\nold ihp\n"
    again = floating.replace_section(text, "sky130A", "## sky130A\n\nnew sky130A\n")
    assert again == "# Title\n\nNotes.\n\n## sky130A\n\nnew sky130A\n\n## ihp-sg13g2\n\nold ihp\n"
    again = floating.replace_section(again, "ihp-sg13g2", "## ihp-sg13g2\n\nnew ihp\n")
    assert again.endswith("new sky130A\n\n## ihp-sg13g2\n\nnew ihp\n")


# COMMAND LINE
def test_unknown_kit_exits_2():
    result = subprocess.run([sys.executable, str(SCRIPT), "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "KIT one of sky130A, ihp-sg13g2" in result.stderr


@pytest.mark.parametrize("kind, room", [("p", "0.580"), ("n", "0.220")])
def test_room_follows_the_kind(found, kind, room):
    # VG3 is 0.58 V in the canned log, on a supply of 0.8 V: VG for the pMOS kind, VDD - VG for the nMOS kind
    as_kind = [dataclasses.replace(e, kind=kind) if e.instance == "Xpr3" else e for e in found]
    text = floating.report("sky130A", "gmin=1e-14 abstol=1e-15", [corner("tt", as_kind)], as_kind)
    assert f"| tt | direct | 0.600 | 0.350 | 0.550 | 0.300 | 0.300 | 0.600 | {room} | 0.500 | 0.550 | 0.550 | 0.510 |" \
        in text
