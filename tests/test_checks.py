import subprocess
import sys

import pytest

from conftest import CASES, ROOT


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([sys.executable, str(CASES / "make_layout_cases.py"), str(out)], check=True)
    return out


def check(path, *only):
    options = [item for name in only for item in ("--only", name)]
    result = subprocess.run([sys.executable, "-m", "baytiler", "check", str(path), "--kit", "sky130A", *options],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_clean_pair_passes_every_check(layouts):
    status, output = check(layouts / "clean_pair.gds")
    assert status == 0, output
    assert output.count("PASS") == 3


# CENTROID
def test_centroid_one_grid_step_off_passes(layouts):
    status, output = check(layouts / "centroid_one_step.gds", "centroid")
    assert status == 0, output
    assert "5.00 nm" in output


def test_centroid_one_step_and_five_nm_fails(layouts):
    status, output = check(layouts / "centroid_past_step.gds", "centroid")
    assert status == 1
    assert "FAIL centroid" in output and "10.00 nm" in output


@pytest.mark.parametrize("case, worst", [("worst_first", "GA:DA/S"), ("worst_last", "GC:DC/S")])
def test_centroid_names_the_worst_device_in_either_order(layouts, case, worst):
    status, output = check(layouts / f"{case}.gds", "centroid")
    assert status == 1
    assert f"worst device {worst} is 20.00 nm" in output


@pytest.mark.parametrize("case, passes, words", [
    ("ratio_clean", True, "0.00 nm"),
    ("ratio_shifted", False, "6.67 nm"),
    ("wells_clean", True, "0.00 nm"),
    ("wells_shifted", False, "10.00 nm"),
    ("caps_clean", True, "0.00 nm"),
    ("caps_shifted", False, "worst device FGA:INP is 10.00 nm"),
    ("caps_uneven", True, "0.00 nm"),
])
def test_centroid_of_ratio_and_per_device_wells(layouts, case, passes, words):
    status, output = check(layouts / f"{case}.gds", "centroid")
    assert status == (0 if passes else 1), output
    assert words in output


@pytest.mark.parametrize("case", ["ratio_clean", "wells_clean", "caps_clean", "caps_uneven"])
def test_ratio_and_per_device_wells_pass_every_check(layouts, case):
    status, output = check(layouts / f"{case}.gds")
    assert status == 0, output
    assert output.count("PASS") == 3


# SERIES
# The units of a chain are one device, joined through their unlabelled diffusion nets, routed on
# tracks or the uncontacted diffusion between two gates of a stack.
@pytest.mark.parametrize("case, devices", [("series_clean", 3), ("chain_clean", 2), ("stack_clean", 2)])
def test_chained_units_count_as_one_device(layouts, case, devices):
    status, output = check(layouts / f"{case}.gds")
    assert status == 0, output
    assert output.count("PASS") == 3
    assert f"0.00 nm from the array centroid (limit 5 nm, {devices} devices)" in output


@pytest.mark.parametrize("case", ["series_first_shifted", "series_last_shifted"])
def test_chain_unit_off_centre_fails(layouts, case):
    # one unit of two moved 80 nm moves A 40 nm and the six active units 13.33 nm
    status, output = check(layouts / f"{case}.gds", "centroid")
    assert status == 1, output
    assert "worst device IREF:OUTA/VSS is 26.67 nm" in output and "3 devices" in output


def test_stack_off_centre_fails(layouts):
    # A's lower stack, two units of its four, moved 80 nm moves A 40 nm and the eight active units 20 nm
    status, output = check(layouts / "stack_shifted.gds", "centroid")
    assert status == 1, output
    assert "is 20.00 nm from the array centroid" in output and "2 devices" in output


# EDGE DUMMIES
def test_dummies_on_three_edges_fail(layouts):
    status, output = check(layouts / "three_edge_dummies.gds", "edge_dummies")
    assert status == 1
    assert "bottom edge ends in" in output
    assert "left edge" not in output and "top edge" not in output


def test_moved_unit_keeps_its_column(layouts):
    status, output = check(layouts / "centroid_past_step.gds", "edge_dummies")
    assert status == 0, output


# GUARD RING
def test_ring_with_five_nm_gap_fails(layouts):
    status, output = check(layouts / "ring_gap.gds", "guard_ring")
    assert status == 1
    assert "tap loop holds 0 of 24 gates" in output


@pytest.mark.parametrize("case", ["empty_loop_first", "empty_loop_last"])
def test_ring_found_beside_an_empty_loop_in_either_order(layouts, case):
    status, output = check(layouts / f"{case}.gds", "guard_ring")
    assert status == 0, output


def test_empty_loop_does_not_close_an_open_ring(layouts):
    status, output = check(layouts / "ring_gap_empty_loop.gds", "guard_ring")
    assert status == 1
    assert "tap loop holds 0 of 24 gates" in output


def test_ring_gap_leaves_other_checks(layouts):
    status, output = check(layouts / "ring_gap.gds", "centroid", "edge_dummies")
    assert status == 0, output


# INPUTS THAT CANNOT BE CHECKED
@pytest.mark.parametrize("name, words", [
    ("missing.gds", "no such GDS"),
    ("garbled.gds", "not readable as GDS"),
    ("no_mos_layers.gds", "no MOS gate: layer poly 66/20 is empty, and no capacitor"),
])
def test_unreadable_input_fails(layouts, name, words):
    status, output = check(layouts / name)
    assert status == 2
    assert "FAIL" in output and words in output


def test_unknown_kit_fails(layouts):
    result = subprocess.run([sys.executable, "-m", "baytiler", "check", str(layouts / "clean_pair.gds"), "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "accepted: ihp-sg13g2, sky130A" in result.stderr
