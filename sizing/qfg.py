#!/usr/bin/env python3
"""The QFG attenuation C_G/C_T and high-pass corner of M1's floating gate, from the floating-gate
equation, for the set-up of benches/qfg/fg_ac.sp."""
import argparse
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from baytiler.description import read_description  # noqa: E402
from sizing import ota  # noqa: E402

# THE BENCH
# cap_input's schematic C per unit at the typical section (doc/capacitors.md), and M1 as drawn.
UNIT_C = {"sky130A": 1060.9e-15 / 20, "ihp-sg13g2": 1020.75e-15 / 20}
I1 = 6e-6
C_G_UNITS, C_F1_UNITS = 20, 2


def attenuation(kit, tables, temp):
    """C_G/C_T and C_T, with M1's gate capacitance at its bias from the tables (VDS = 0.4 V, the
    nearest to the bench's 0.3 V)."""
    pair = read_description(HERE.parent / "cells" / kit / "input_pair.toml")
    w = pair.unit_counts()["A"] * pair.w / 1000
    point = tables.at_density(pair.device.name, pair.l / 1000, "tt", temp, 0.4, I1 / w)
    c_g = C_G_UNITS * UNIT_C[kit]
    c_t = c_g + C_F1_UNITS * UNIT_C[kit] + point["cgg_w"] * w
    return c_g / c_t, c_t


def corner(kit, rows, c_t, temp, process="tt"):
    picked = [row for row in rows if row["kit"] == kit and row["corner"] == process and row["temp"] == temp
              and abs(row["v"]) < 1e-9]
    if not picked:
        raise ota.SizingError(f"no pseudo-resistor r at 0 V for {kit}, {process}, {temp} C")
    r = picked[0]["r"]
    return 1 / (2 * math.pi * r * c_t), r


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=HERE / "gmid", type=pathlib.Path)
    parser.add_argument("--pseudo-res", default=HERE / "pseudo_res" / "pseudo_res.csv", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        rows = ota.read_pseudo_res(args.pseudo_res)
        for kit in ("sky130A", "ihp-sg13g2"):
            tables = ota.load_tables(args.tables / f"{kit}.csv")
            for temp in (27, 85):
                att, c_t = attenuation(kit, tables, temp)
                f_hp, r = corner(kit, rows, c_t, temp)
                print(f"{kit} {temp} C att = {att:.4f} c_t_ff = {c_t * 1e15:.1f} r_ohm = {r:.4g} f_hp_hz = {f_hp:.4g}")
    except (ota.SizingError, OSError) as error:
        print(f"qfg: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
