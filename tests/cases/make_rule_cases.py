"""Writes the GDS cases of the ihp-sg13g2 rule checks into a folder: python3 make_rule_cases.py OUT.

Each case is a top cell of a few rectangles in nanometres. RULE_CASES lists every
case with the check it is for and whether that check must pass.
"""
import sys
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from baytiler.kit import load_kit  # noqa: E402

KIT = load_kit("ihp-sg13g2")


def write(out, name, shapes):
    layout = kdb.Layout()
    layout.dbu = KIT.dbu_um
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*KIT.layers[layer])).insert(kdb.Box(left, bottom, right, top_edge))
    layout.write(str(out / f"{name}.gds"))


# LATCH-UP
def latchup(far_edge):
    """A 1 um tie at the origin and an N+ strip on its right whose far end lies far_edge nm from the tie."""
    return [("tap", (0, 0, 1000, 1000)), ("psdm", (-300, -300, 1300, 1300)),
            ("diff", (5000, 0, 1000 + far_edge, 1000))]


# WIDE METAL
def pair(layer, wide, narrow, gap, run, wide_first):
    """A wide line 60 um long and a second line of the given run beside it, at the given gap."""
    first = (0, 0, wide, 60000)
    second = (wide + gap, 0, wide + gap + narrow, run)
    if not wide_first:
        first = (0, 0, narrow, run)
        second = (narrow + gap, 0, narrow + gap + wide, 60000)
    return [(layer, first), (layer, second)]


RULE_CASES = {}


def case(name, check, passes, shapes):
    RULE_CASES[name] = (check, passes, shapes)


case("lu_within", "latchup", True, latchup(19995))
case("lu_beyond", "latchup", False, latchup(20005))
case("lu_all_beyond", "latchup", False, [("tap", (0, 0, 1000, 1000)), ("psdm", (-300, -300, 1300, 1300)),
                                         ("diff", (21005, 0, 22005, 1000))])
case("lu_in_well", "latchup", True, latchup(40000) + [("nwell", (4000, -1000, 42000, 2000))])

for order, wide_first in (("wide_first", True), ("wide_last", False)):
    case(f"m1e_space_under_{order}", "wide_metal", False, pair("met1", 305, 200, 215, 1005, wide_first))
    case(f"m1e_space_at_{order}", "wide_metal", True, pair("met1", 305, 200, 220, 1005, wide_first))
    case(f"m1e_width_at_{order}", "wide_metal", True, pair("met1", 300, 200, 215, 1005, wide_first))
    case(f"m1e_run_at_{order}", "wide_metal", True, pair("met1", 305, 200, 215, 1000, wide_first))
    case(f"mne_space_under_{order}", "wide_metal", False, pair("met2", 395, 200, 235, 1005, wide_first))
    case(f"mne_space_at_{order}", "wide_metal", True, pair("met2", 395, 200, 240, 1005, wide_first))
    case(f"mne_width_at_{order}", "wide_metal", True, pair("met4", 390, 200, 235, 1005, wide_first))
    case(f"mne_run_at_{order}", "wide_metal", True, pair("met5", 395, 200, 235, 1000, wide_first))
    case(f"m1f_space_under_{order}", "wide_metal", False, pair("met1", 10005, 200, 595, 10005, wide_first))
    case(f"m1f_space_at_{order}", "wide_metal", True, pair("met1", 10005, 200, 600, 10005, wide_first))
    case(f"m1f_width_at_{order}", "wide_metal", True, pair("met1", 10000, 200, 595, 10005, wide_first))
    case(f"m1f_run_at_{order}", "wide_metal", True, pair("met1", 10005, 200, 595, 10000, wide_first))
    case(f"mnf_space_under_{order}", "wide_metal", False, pair("met3", 10005, 200, 595, 10005, wide_first))
    case(f"tm2_space_under_{order}", "wide_metal", False, pair("topmetal2", 5005, 2000, 4995, 50005, wide_first))
    case(f"tm2_space_at_{order}", "wide_metal", True, pair("topmetal2", 5005, 2000, 5000, 50005, wide_first))
    case(f"tm2_width_at_{order}", "wide_metal", True, pair("topmetal2", 5000, 2000, 4995, 50005, wide_first))
    case(f"tm2_run_at_{order}", "wide_metal", True, pair("topmetal2", 5005, 2000, 4995, 50000, wide_first))


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (_, _, shapes) in RULE_CASES.items():
        write(out, name, shapes)
    write(out, "no_diffusion", [("met1", (0, 0, 1000, 1000))])
    write(out, "no_metal", [("diff", (0, 0, 1000, 1000))])
    (out / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")


if __name__ == "__main__":
    main(sys.argv[1])
