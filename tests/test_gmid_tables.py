import math
from collections import defaultdict
from pathlib import Path

import pytest

from sizing.gmid.table import COLUMNS, TEXT, read_table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "gmid"

DEVICES = {
    "sky130A": {"nfet_01v8_lvt": (0.5, 1, 2, 4), "pfet_01v8_lvt": (0.35, 0.5, 1, 2, 4)},
    "ihp-sg13g2": {"sg13_lv_nmos": (0.5, 1, 2, 4), "sg13_lv_pmos": (0.5, 1, 2)},
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
DRAINS = (0.1, 0.2, 0.4)
GATES = [round(0.05 * k, 2) for k in range(17)]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module", params=list(DEVICES))
def curves(request):
    kit = request.param
    grouped = defaultdict(list)
    for row in read_table(TABLES / f"{kit}.csv"):
        grouped[(row["kit"], row["device"], row["l_um"], row["corner"], row["temp"], row["vds"])].append(row)
    for rows in grouped.values():
        rows.sort(key=lambda row: row["vgs"])
    return kit, grouped


# TABLE CONTENTS
def test_every_combination_has_the_whole_sweep(curves):
    kit, grouped = curves
    expected = {(kit, device, length, corner, temp, drain)
                for device, lengths in DEVICES[kit].items() for length in lengths
                for corner in CORNERS for temp in TEMPS for drain in DRAINS}
    assert set(grouped) == expected
    for key, rows in grouped.items():
        assert [row["vgs"] for row in rows] == pytest.approx(GATES), key


def test_no_empty_or_nan_value(curves):
    _, grouped = curves
    for rows in grouped.values():
        for row in rows:
            for name in COLUMNS:
                if name in TEXT:
                    assert row[name].strip(), (name, row)
                else:
                    assert math.isfinite(row[name]), (name, row)


# 15 to 40 /V holds at 27 C only. At -40 C long devices reach 41 /V (n near
# 1.2), and the sky130A pfet_01v8_lvt at L = 0.35 um is in moderate inversion
# at VGS = 0 in the hot fast-pMOS sections (12.6 /V), so every temperature is
# held to the band from 10 /V to the thermal limit 1/UT.
def test_gm_id_at_the_lowest_vgs(curves):
    _, grouped = curves
    for key, rows in grouped.items():
        temp = key[4]
        gm_id = rows[0]["gm_id"]
        thermal = BOLTZMANN * (temp + 273.15) / CHARGE
        assert 10 < gm_id < 1 / thermal, key
        if temp == 27:
            assert 15 <= gm_id <= 40, key


def test_current_rises_with_vgs(curves):
    _, grouped = curves
    for key, rows in grouped.items():
        currents = [row["id"] for row in rows]
        assert all(b > a for a, b in zip(currents, currents[1:])), key


# READER
HEADER = ",".join(COLUMNS)
GOOD = "sky130A,nfet_01v8_lvt,1,1,tt,27,0.2,0,2.974e-13,8.805e-12,1.811e-13,2.377e-15,29.6,2.974e-13,48.61,589.6"


def test_reader_takes_a_good_row(tmp_path):
    path = tmp_path / "good.csv"
    path.write_text(f"{HEADER}\n{GOOD}\n")
    rows = read_table(path)
    assert len(rows) == 1
    assert rows[0]["device"] == "nfet_01v8_lvt"
    assert rows[0]["gm_id"] == pytest.approx(29.6)


@pytest.mark.parametrize("text, where", [
    (f"{HEADER}\n{GOOD}\n{GOOD.rsplit(',', 1)[0]}\n", ":3:"),
    (f"{HEADER}\n{GOOD.replace('29.6', 'abc')}\n", ":2:"),
    (f"{HEADER}\n{GOOD.replace('29.6', 'nan')}\n", ":2:"),
    (f"{HEADER}\n{GOOD.replace(',tt,', ',,')}\n", ":2:"),
    (f"{HEADER}\n{GOOD}\n\n{GOOD}\n", ":3:"),
    (f"{HEADER.replace(',ft', '')}\n{GOOD.rsplit(',', 1)[0]}\n", ":1:"),
    (f"{HEADER}\n", ":2:"),
    ("", ":1:"),
])
def test_reader_rejects_a_garbled_table(tmp_path, text, where):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=where):
        read_table(path)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing.csv"):
        read_table(tmp_path / "missing.csv")
