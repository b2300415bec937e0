import pytest

from baytiler.description import read_description
from baytiler.errors import BaytilerError
from conftest import CASES

# BAD INPUT
# Each case exits non-zero, names the field and what it accepts, and writes nothing.
REFUSED = [
    ("bad_kit", "kit", "accepted: ihp-sg13g2, sky130A"),
    ("ihp_device_on_sky130", "device", "'sg13_lv_nmos' is not a device of sky130A; accepted: nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1"),
    ("sky130_device_on_ihp", "device", "'nfet_01v8_lvt' is not a device of ihp-sg13g2; accepted: sg13_lv_nmos, sg13_lv_pmos, cap_cmim"),
    ("garbled", "toml", "not readable as TOML"),
    ("missing_l", "unit.l", "missing"),
    ("unknown_device", "device", "accepted: nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1"),
    ("pfet_short", "unit.l", "0.34 um is below the least 0.35 um of pfet_01v8_lvt"),
    ("unequal_rows", "pattern", "unequal lengths [4, 3]"),
    ("unequal_counts", "pattern", "equal unit counts per device, this one has A: 5, B: 3"),
    ("ratio_uncentrable", "pattern", "no pattern of 2 rows by 4 can centre the 1 units of device A"),
    ("off_centre", "pattern", "device A is not centred: its units average column 0.5, row 0.5 against the centre 1.5, 0.5"),
    ("nmos_per_device_well", "wells", "'per_device' needs a device in a well, and nfet_01v8_lvt has none; accepted: shared"),
    ("cap_fraction", "devices.A.c_ff", "210 fF is 4.200 units of 50 fF; give a whole number of units"),
    ("cap_count", "devices.A.c_ff", "150 fF is 3 units, the pattern has 4"),
    ("cap_on_ihp", "device", "'cap_mim_m3_1' is not a device of ihp-sg13g2; accepted: sg13_lv_nmos, sg13_lv_pmos, cap_cmim"),
    ("cmim_on_sky130", "device", "'cap_cmim' is not a device of sky130A; accepted: nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1"),
    ("value_on_mos", "devices", "c_ff is for a capacitor; nfet_01v8_lvt is a nmos"),
    ("off_grid_w", "unit.w", "2.003 um is off the 5 nm grid"),
    ("off_grid_l", "unit.l", "1.002 um is off the 5 nm grid"),
    ("unknown_letter", "pattern", "'C' names no device; accepted: A, B and D"),
    ("wrong_ring", "guard_ring", "accepted: ptap, none"),
    ("unknown_field", "rotation", "unknown field; accepted:"),
]


@pytest.mark.parametrize("case, field, words", REFUSED)
def test_refused(build_cell, case, field, words):
    result, out = build_cell(CASES / f"{case}.toml")
    assert result.returncode != 0
    assert f": {field}: " in result.stderr
    assert words in result.stderr
    assert not out.exists() or not any(out.rglob("*"))


def test_missing_file(build_cell):
    result, out = build_cell(CASES / "no_such_cell.toml")
    assert result.returncode != 0
    assert ": file: not found" in result.stderr
    assert not out.exists()


# JUST INSIDE THE LIMITS
def test_least_pfet_length_accepted():
    assert read_description(CASES / "pfet_least.toml").l == 350


def test_on_grid_length_accepted():
    assert read_description(CASES / "on_grid_l.toml").l == 1005


def test_unmatched_ratio_accepted():
    description = read_description(CASES / "ratio_unmatched.toml")
    assert description.unit_counts() == {"A": 2, "B": 8}


def test_error_carries_field():
    with pytest.raises(BaytilerError) as error:
        read_description(CASES / "bad_kit.toml")
    assert error.value.field == "kit"


def test_whole_capacitor_units_accepted():
    description = read_description(CASES / "good_caps.toml")
    assert description.unit_c_ff() == 50.0
    assert description.unit_counts() == {"A": 4, "B": 4}
