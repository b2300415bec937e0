import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from baytiler.array import MosArray
from baytiler.description import read_description
from baytiler.gds import write_gds
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "cells"))
import make_bias_cells  # noqa: E402

# (description, kit, units in the stack, its columns in the full pattern, the stack's row)
STACKS = [(CASES / "stack_small.toml", "sky130A", 4, 2, 1),
          (CASES / "stack_small_ihp.toml", "ihp-sg13g2", 4, 2, 1),
          (ROOT / "cells" / "sky130A" / "stack_50.toml", "sky130A", 50, 2, 1),
          (ROOT / "cells" / "ihp-sg13g2" / "stack_50.toml", "ihp-sg13g2", 50, 2, 1)]
IDS = ["small-sky130A", "small-ihp-sg13g2", "50-sky130A", "50-ihp-sg13g2"]
CUT = {"sky130A": (66, 44), "ihp-sg13g2": (6, 0)}          # licon, Cont: the first contact level
DIFF = {"sky130A": (65, 20), "ihp-sg13g2": (1, 0)}
POLY = {"sky130A": (66, 20), "ihp-sg13g2": (5, 0)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each description built once by the command line, into its own folder."""
    out = tmp_path_factory.mktemp("stacks")
    done = {}

    def build(description):
        if description not in done:
            folder = out / f"{description.parent.name}_{description.stem}"
            result = subprocess.run([sys.executable, "-m", "baytiler", "build", str(description), "--out", str(folder)],
                                    cwd=ROOT, capture_output=True, text=True)
            assert result.returncode == 0, result.stderr
            done[description] = folder / read_description(description).kit.name
        return done[description]
    return build


def region(layout, pair):
    index = layout.find_layer(*pair)
    assert index is not None, f"no layer {pair}"
    return kdb.Region(layout.top_cells()[0].begin_shapes_rec(index)).merged()


def read(folder, name, kit):
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    # On ihp-sg13g2 Activ is also the tap layer; the ring's taps hold no gate, so they drop out below.
    diff, poly, cuts = region(layout, DIFF[kit]), region(layout, POLY[kit]), region(layout, CUT[kit])
    return layout, diff, poly, cuts


def diffusions(diff, poly):
    """Every diffusion with the gates on it, left to right, bottom row first."""
    gates = poly & diff
    found = []
    for polygon in diff.each():
        on = sorted((g.bbox() for g in gates.interacting(kdb.Region(polygon)).each()), key=lambda box: box.left)
        if on:
            found.append((polygon.bbox(), on))
    return sorted(found, key=lambda item: (item[0].bottom, item[0].left))


def stack(diff, poly, n):
    """The diffusions that hold n gates, bottom up, each with its box and the gates on it."""
    return [(box, gates) for box, gates in diffusions(diff, poly) if len(gates) == n]


def units(spice):
    return {line.split()[0]: line.split() for line in spice.splitlines() if line.startswith("X")}


# READ FROM THE GDS
@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_stack_unit_count_from_the_gds(built, description, kit, n, column, row):
    _, diff, poly, _ = read(built(description), description.stem, kit)
    found = diffusions(diff, poly)
    # the active row's stack, and the dummy stacks of the ring above and below it, hold n gates each
    assert [len(gates) for _, gates in found if len(gates) > 1] == [n, n, n]
    assert sum(len(gates) for _, gates in found) == 3 * (n + 4)          # n + 2 units a row, a dummy at each end
    # the gates stand at the kit's least gate pitch: the gate and gate_space between two gates
    kit_table = read_description(description).kit
    box, gates = stack(diff, poly, n)[1]
    spaces = {b.left - a.right for a, b in zip(gates, gates[1:])}
    assert spaces == {kit_table.rule("gate_space")}
    assert gates[0].left - box.left == kit_table.rule("sd_length") == box.right - gates[-1].right


@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_contacts_only_at_the_two_ends(built, description, kit, n, column, row):
    _, diff, poly, cuts = read(built(description), description.stem, kit)
    for box, gates in stack(diff, poly, n):
        on = [cut.bbox() for cut in cuts.each() if cut.bbox().inside(box)]
        left = [cut for cut in on if cut.right <= gates[0].left]
        right = [cut for cut in on if cut.left >= gates[-1].right]
        # every cut on the diffusion lies beyond the first or the last gate, as many at each end
        assert len(left) + len(right) == len(on)
        assert len(left) == len(right) >= 1
        assert not [cut for cut in on if gates[0].left < cut.center().x < gates[-1].right]


@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_inner_nets_get_no_label_pin_track_or_strap(built, description, kit, n, column, row):
    folder = built(description)
    pins = json.loads((folder / f"{description.stem}.json").read_text())
    assert pins["ports"] == ["FG", "VG", "VB"]
    assert sorted(pin["net"] for pin in pins["pins"]) == ["FG", "VB", "VG"]
    layout = kdb.Layout()
    layout.read(str(folder / f"{description.stem}.gds"))
    texts = {shape.text_string for index in layout.layer_indexes()
             for shape in layout.top_cells()[0].shapes(index).each() if shape.is_text()}
    assert texts == {"FG", "VG", "VB"}
    # tracks and straps are drawn for the ports alone; the bulk's strap is the guard ring
    drawing = MosArray(read_description(description)).build()
    assert set(drawing.tracks) == {"FG", "VG", "VB"}
    assert drawing.straps == ["FG", "VG"]


@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_netlist_chains_the_stack_in_order(built, description, kit, n, column, row):
    spice = (built(description) / f"{description.stem}.spice").read_text()
    found = units(spice)
    names = [f"XA_R{row}C{column + k}" for k in range(n)]
    nets = ["FG"] + [f"A_{k}" for k in range(1, n)] + ["VB"]
    for k, name in enumerate(names):
        assert found[name][1:5] == [nets[k], "VG", nets[k + 1], "VB"], name
    assert sum(name.startswith("XA_") for name in found) == n
    assert "m=" not in spice
    # the ring's dummy stacks run from VB to VB through nets of their own
    for ring_row in (0, 2):
        dummies = [found[f"XDUMMY_R{ring_row}C{column + k}"] for k in range(n)]
        assert dummies[0][1] == "VB" and dummies[-1][3] == "VB"
        assert [d[3] for d in dummies[:-1]] == [d[1] for d in dummies[1:]]
        assert all(d[2] == "VB" and d[4] == "VB" for d in dummies)


@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_diffusions_as_drawn(built, description, kit, n, column, row):
    spice = (built(description) / f"{description.stem}.spice").read_text()
    found = units(spice)
    kit_table = read_description(description).kit
    w = read_description(description).w / 1000
    sd, inner = kit_table.rule("sd_length") / 1000, kit_table.rule("gate_space") / 1000
    area = kit_table.spice_area_unit
    unit = kit_table.spice_length_unit
    end = (f"{w * sd:.6g}{area}", f"{2 * (w + sd):.6g}{unit}")
    shared = (f"{w * inner / 2:.6g}{area}", f"{w + inner:.6g}{unit}")

    def junctions(name):
        fields = dict(item.split("=") for item in found[name][6:] if "=" in item)
        return (fields["ad"], fields["pd"]), (fields["as"], fields["ps"])

    first, last = f"XA_R{row}C{column}", f"XA_R{row}C{column + n - 1}"
    assert junctions(first) == (end, shared)
    assert junctions(last) == (shared, end)
    assert junctions(f"XA_R{row}C{column + 1}") == (shared, shared)
    assert junctions(f"XR_R{row}C{column - 1}") == (end, end)


# THE GATE CONTACTS
def gate_contacts(built, name, kit):
    """The gates of the pattern's stack with a contact of their own on its poly, and all its gates."""
    _, diff, poly, cuts = read(built(CASES / f"{name}.toml"), name, kit)
    box, gates = stack(diff, poly, 4)[1]
    bar = [p for p in poly.each() if p.bbox().overlaps(box)]
    assert len(bar) == 1                 # the gates and the bar over the diffusion are one poly shape
    on_poly = [cut.bbox() for cut in cuts.inside(kdb.Region(bar[0])).each()]
    assert all(cut.bottom > box.top for cut in on_poly)
    return [gate for gate in gates if any(gate.left <= cut.center().x <= gate.right for cut in on_poly)], gates


@pytest.mark.parametrize("name, kit", [("stack_pitch_at", "sky130A"), ("stack_pitch_at_ihp", "ihp-sg13g2")])
def test_every_gate_has_its_contact_at_the_contact_pitch(built, name, kit):
    contacted, gates = gate_contacts(built, name, kit)
    assert contacted == gates
    description = read_description(CASES / f"{name}.toml")
    array = MosArray(description)
    assert array.gate_pitch() == array.contact_pitch()


@pytest.mark.parametrize("name, kit", [("stack_pitch_under", "sky130A"), ("stack_pitch_under_ihp", "ihp-sg13g2")])
def test_every_second_gate_has_its_contact_under_the_contact_pitch(built, name, kit):
    contacted, gates = gate_contacts(built, name, kit)
    assert contacted == [gates[0], gates[2]]
    array = MosArray(read_description(CASES / f"{name}.toml"))
    assert array.gate_pitch() == array.contact_pitch() - 5


@pytest.mark.parametrize("largest", ["landing", "stub"])
def test_contact_pitch_takes_the_largest_need_in_either_order(largest):
    description = read_description(CASES / "stack_small.toml")
    kit = description.kit
    if largest == "landing":
        kit.contacts[0] = type(kit.contacts[0])(**{**vars(kit.contacts[0]), "landing_space": 900})
        expected = 330 + 900
    else:
        kit.rules["met1_space"] = 1000
        expected = kit.stub_widths["met1"] + 1000
    assert MosArray(description).contact_pitch() == expected


# THE GATE SPACE AGAINST THE KIT'S DECKS
# The kit's KLayout decks, run as signoff runs them, on stack_small drawn at the table's gate_space and
# 5 nm under it. On ihp-sg13g2 the maximal deck, which holds Act.c, runs on the stack at gate_space too.
DECKS = {"sky130A": [("sky130A/libs.tech/klayout/drc/sky130A_mr.drc", "-rd feol=1 -rd beol=1 -rd offgrid=1")],
         "ihp-sg13g2": [("ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc",
                         "-rd run_mode=deep -rd no_recommended=false -rd no_beol=true"),
                        ("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
                         "-rd run_mode=flat -rd no_recommended=false")]}
SPACE_RULE = {"sky130A": "poly.2", "ihp-sg13g2": "Gat.b"}


def deck_categories(gds, kit, deck, options, out):
    report = out / f"{gds.stem}_{pathlib.Path(deck).stem}.lyrdb"
    command = (["klayout", "-b", "-r", os.path.join(os.environ["PDK_ROOT"], deck), "-rd", f"input={gds}",
                "-rd", f"report={report}", "-rd", f"top_cell={gds.stem}", "-rd", f"topcell={gds.stem}",
                "-rd", "thr=1", "-rd", "threads=1", "-rd", "log=/dev/null"] + options.split())
    result = subprocess.run(command, cwd=out, capture_output=True, text=True)
    assert result.returncode == 0 and report.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    text = report.read_text()
    return {category for category in re.findall(r"<category>'([^']*)'</category>", text)}


@pytest.mark.parametrize("case, kit", [("stack_small", "sky130A"), ("stack_small_ihp", "ihp-sg13g2")])
def test_gate_space_is_the_least_the_decks_take(tmp_path, case, kit):
    found = {}
    for under in (0, 5):
        description = read_description(CASES / f"{case}.toml")
        description.kit.rules["gate_space"] -= under
        description.name = f"{case}_under{under}"
        gds = tmp_path / f"{description.name}.gds"
        write_gds(MosArray(description).build(), description.kit, gds)
        decks = DECKS[kit] if under == 0 else DECKS[kit][:1]
        found[under] = set().union(*(deck_categories(gds, kit, deck, options, tmp_path) for deck, options in decks))
    assert found[0] == set()
    assert found[5] == {SPACE_RULE[kit]}


# CHECKS
def check(gds, kit):
    result = subprocess.run([sys.executable, "-m", "baytiler", "check", str(gds), "--kit", kit],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("description, kit, n, column, row", STACKS, ids=IDS)
def test_stack_counts_as_one_device_in_our_checks(built, description, kit, n, column, row):
    status, output = check(built(description) / f"{description.stem}.gds", kit)
    assert status == 0, output
    assert f"PASS centroid {description.stem}: worst device VG:" in output
    assert "(limit 5 nm, 2 devices)" in output
    assert f"PASS edge_dummies {description.stem}" in output


def test_two_stacks_of_a_chain_joined_on_a_track(built):
    folder = built(CASES / "stack_rows.toml")
    spice = (folder / "stack_rows.spice").read_text()
    found = units(spice)
    # the pattern's first row is drawn on top (row 2); A is a stack there, then one in row 1
    chain = ["XA_R2C1", "XA_R2C2", "XA_R1C3", "XA_R1C4"]
    nets = ["DA", "A_1", "A_2", "A_3", "VSS"]
    assert [found[name][1:4:2] for name in chain] == [[nets[k], nets[k + 1]] for k in range(4)]
    # the net between A's two stacks has a track in each channel and a strap, but no pin; the nets
    # inside the stacks have neither
    drawing = MosArray(read_description(CASES / "stack_rows.toml")).build()
    assert {net for _, box, net in drawing.pins} == {"DA", "G", "DB", "VSS"}
    assert sorted(drawing.straps) == ["A_2", "B_2", "DA", "DB", "G"]
    assert drawing.tracks["A_2"] == 2 and "A_1" not in drawing.tracks and "A_3" not in drawing.tracks
    layout = kdb.Layout()
    layout.read(str(folder / "stack_rows.gds"))
    texts = {shape.text_string for index in layout.layer_indexes()
             for shape in layout.top_cells()[0].shapes(index).each() if shape.is_text()}
    assert texts == {"DA", "G", "DB", "VSS"}
    status, output = check(folder / "stack_rows.gds", "sky130A")
    assert status == 0, output
    assert "(limit 5 nm, 2 devices)" in output


# REFUSED
REFUSED = [("stack_off_centre", "pattern", "device A is centred by its sites but not as drawn"),
           ("stack_dummy_net_taken", "dummy_ring", "the inner net D_R0C2 of a dummy stack is already a net"),
           ("stack_garbled", "toml", "not readable as TOML"),
           ("stack_missing", "file", "not found")]


@pytest.mark.parametrize("case, field, words", REFUSED)
def test_refused_and_nothing_written(tmp_path, case, field, words):
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, "-m", "baytiler", "build", str(CASES / f"{case}.toml"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert f"{case}.toml: {field}: " in result.stderr and words in result.stderr
    assert list(out.rglob("*")) == []


# THE GENERATOR'S PATTERNS
ELEMENTS = sorted(ROOT.glob("cells/*/pr_*.toml"))


@pytest.mark.parametrize("path", ELEMENTS, ids=lambda path: f"{path.parent.name}-{path.stem}")
def test_series_devices_of_the_bias_cells_stand_in_stacks(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    series = {letter for letter, device in table["devices"].items() if device.get("series")}
    counts = {letter: sum(row.count(letter) for row in table["pattern"]) for letter in table["devices"]}
    lengths = make_bias_cells.stacks(table["pattern"], series)
    for letter in series:
        # at most two runs a device; a run of one only where a stack cannot be centred (two units,
        # or a pair split over two rows with one unit each)
        assert len(lengths[letter]) <= 2, letter
        assert sum(lengths[letter]) == counts[letter]
        if len(lengths[letter]) == 2:
            assert lengths[letter][0] == lengths[letter][1]
    for a in series:
        for b in series:
            if counts[a] == counts[b]:
                assert lengths[a] == lengths[b], (a, b)


def test_generator_keeps_the_smaller_drawing_in_either_order(monkeypatch):
    devices = {"A": (8, "FG", "VG", "VB", True), "R": (8, "VG", "VG", "VB", False)}
    candidates = make_bias_cells.candidates({"A": 8, "R": 8}, {"A"})
    assert candidates == [["RRAAAARR", "RRAAAARR"], ["RRRRAAAAAAAARRRR"]]
    for smaller in (0, 1):
        wanted = candidates[smaller]
        monkeypatch.setattr(make_bias_cells, "drawn_area",
                            lambda text, wanted=wanted: 1 if f'"{wanted[0]}"' in text else 2)
        text = make_bias_cells.description("sky130A", "p", 0.42, 20, devices, ["comment"])
        assert "pattern = [" + ", ".join(f'"{row}"' for row in wanted) + "]" in text


def test_generator_leaves_out_a_pair_drawn_unlike():
    # one mirrored row would join the two halves of B into one stack of 4 in the middle, with A in
    # two stacks of 2: not kept for a pair
    assert make_bias_cells.stacks(["AABBBBAA"], {"A", "B"}) == {"A": [2, 2], "B": [4]}
    assert make_bias_cells.candidates({"A": 4, "B": 4}, {"A", "B"}) == [["AABB", "BBAA"]]
    # a device whose count no other shares takes the middle as one stack
    assert make_bias_cells.candidates({"A": 2, "B": 4, "R": 8}, {"A", "B"})[1] == ["RRARRBBBBRRARR"]


def test_generator_refuses_two_odd_counts():
    with pytest.raises(SystemExit, match="devices A, R all have odd counts"):
        make_bias_cells.candidates({"A": 3, "R": 1}, {"A"})
