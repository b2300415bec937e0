import subprocess
import sys

import pytest

from baytiler.checks import CheckError, read_layout
from baytiler.kit import load_kit
from baytiler.rules import check_latchup, check_wide_metal
from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
from make_rule_cases import RULE_CASES  # noqa: E402


@pytest.fixture(scope="session")
def rule_cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(CASES / "make_rule_cases.py"), str(out)], check=True)
    return out


def check(path, name, kit="ihp-sg13g2"):
    result = subprocess.run([sys.executable, "-m", "baytiler", "check", str(path), "--kit", kit, "--only", name],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# Each case lies just inside or just past one width, run, space or distance,
# with the wide line first and last.
@pytest.mark.parametrize("case", sorted(RULE_CASES))
def test_rule_case(rule_cases, case):
    name, passes, _ = RULE_CASES[case]
    status, output = check(rule_cases / f"{case}.gds", name)
    assert status == (0 if passes else 1), output


def test_latchup_names_the_far_part(rule_cases):
    _, output = check(rule_cases / "lu_beyond.gds", "latchup")
    assert "within (21, 0) to (21.005, 1) um" in output


@pytest.mark.parametrize("case, rule", [("m1e_space_under_wide_first", "M1.e on met1"),
                                        ("mne_space_under_wide_last", "Mn.e on met2"),
                                        ("m1f_space_under_wide_last", "M1.f on met1"),
                                        ("tm2_space_under_wide_first", "TM2.bR on topmetal2")])
def test_wide_metal_names_the_rule(rule_cases, case, rule):
    _, output = check(rule_cases / f"{case}.gds", "wide_metal")
    assert rule in output


# INPUTS THAT CANNOT BE CHECKED
@pytest.mark.parametrize("name", ["latchup", "wide_metal"])
def test_missing_and_garbled_gds_fail(rule_cases, name):
    for gds, words in (("missing.gds", "no such GDS"), ("garbled.gds", "not readable as GDS")):
        status, output = check(rule_cases / gds, name)
        assert status == 2 and words in output


def test_nothing_to_judge_fails(rule_cases):
    status, output = check(rule_cases / "no_diffusion.gds", "latchup")
    assert status == 2 and "no diffusion in the cell" in output
    status, output = check(rule_cases / "no_metal.gds", "wide_metal")
    assert status == 2 and "no metal of any rule" in output


def test_kit_without_the_rule_fails(rule_cases):
    status, output = check(rule_cases / "lu_within.gds", "latchup", kit="sky130A")
    assert status == 2 and "has no latch-up rule" in output


@pytest.mark.parametrize("checker, layer", [(check_latchup, "psdm"), (check_wide_metal, "met3")])
def test_layer_missing_from_the_table_fails(rule_cases, checker, layer):
    kit = load_kit("ihp-sg13g2")
    del kit.layers[layer]
    layout, top = read_layout(rule_cases / "lu_within.gds")
    with pytest.raises(CheckError, match=f"has no layer {layer}"):
        checker("lu_within", layout, top, kit)
