import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

BLOCKS = CASES / "blocks"


def netlist(tmp_path, case, kit="sky130A"):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "baytiler", "block", str(BLOCKS / f"{case}.toml"), "--kit", kit,
                             "--cells", str(ROOT / "build"), "--out", str(out)], cwd=ROOT, capture_output=True,
                            text=True)
    return result, out / kit / f"{case}.spice"


def test_good_block_instantiates_its_cells_in_port_order(tmp_path):
    result, path = netlist(tmp_path, "good")
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert ".subckt good INA INB TAIL VDD VSS" in text
    assert "\nXin OA INA TAIL OB INB VSS input_pair\n" in text
    assert "\nXld OA OB VDD load_pair\n" in text
    # each cell's own subcircuit comes along once, and no instance carries m=
    assert text.count(".subckt input_pair ") == 1 and text.count(".subckt load_pair ") == 1
    assert not re.search(r"\bm\s*=", text)


@pytest.mark.parametrize("case, field, words", [
    ("unknown_cell", "instance ld.cell", "'nocell' is not a built cell of sky130A"),
    ("unwired_port", "instance in.nets", "port VSS of input_pair is not wired"),
    ("unknown_port", "instance ld.nets.VBB", "load_pair has no such port"),
    ("unused_port", "ports", "port SPARE reaches no instance"),
    ("one_pin_net", "instance", "net OB reaches one pin only"),
    ("twice_named", "instance[1].name", "'in' names two instances"),
    ("bad_net", "instance[1].nets.VO1", "'O A' is not a net name"),
    ("no_instances", "instance", "needs at least one instance"),
    ("garbled", "toml", "not readable as TOML"),
    ("kits_nokit", "instance[1].kits", "'nokit' is not a kit"),
    ("kits_empty", "instance[1].kits", "give the kits as a list of kit names"),
    ("kits_twice", "instance[1].kits", "a kit is listed twice"),
    ("kits_name_twice", "instance[1].name", "'in' names two instances"),
    ("no_such_block", "file", "not found"),
])
def test_refused_block_names_the_field_and_writes_nothing(tmp_path, case, field, words):
    result, path = netlist(tmp_path, case)
    assert result.returncode == 2
    assert f": {field}: " in result.stderr and words in result.stderr, result.stderr
    assert not path.exists()


@pytest.mark.parametrize("kit, outputs", [("sky130A", "OA OB"), ("ihp-sg13g2", "OB OA")])
def test_an_instance_of_one_kit_is_built_for_that_kit_only(tmp_path, kit, outputs):
    result, path = netlist(tmp_path, "good_kits", kit=kit)
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert f"\nXld {outputs} VDD load_pair\n" in text
    assert text.count("\nXld ") == 1


def test_unknown_kit_is_refused(tmp_path):
    result, path = netlist(tmp_path, "good", kit="nokit")
    assert result.returncode == 2 and "'nokit' is not a kit" in result.stderr


def test_committed_block_view_is_what_the_netlister_writes(tmp_path):
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-m", "baytiler", "block", str(ROOT / "blocks" / "qfg_ota" / "qfg_ota.toml"),
                    "--kit", "sky130A", "--cells", str(ROOT / "build"), "--out", str(out)], cwd=ROOT, check=True,
                   capture_output=True)
    assert (out / "sky130A" / "qfg_ota.spice").read_text() == (ROOT / "views" / "sky130A" / "qfg_ota.spice").read_text()
