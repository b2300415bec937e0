"""Writes the GDS cases of our layout checks into a folder: python3 make_layout_cases.py OUT."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from baytiler.array import CapArray, MosArray  # noqa: E402
from baytiler.description import read_description  # noqa: E402
from baytiler.gds import write_gds  # noqa: E402
from baytiler.geometry import Box  # noqa: E402


class Shifted:
    """Draws one unit (counted bottom row first) dx nm off its place, with all its shapes; a unit in a
    stack moves with its stack."""

    def __init__(self, description, index, dx):
        super().__init__(description)
        self.index, self.dx, self.units = index, dx, 0

    def draw_unit(self, letter, x, y, row, column, count=1):
        first, self.units = self.units, self.units + count
        moved = first <= self.index < self.units
        return super().draw_unit(letter, x + (self.dx if moved else 0), y, row, column, count)


class ShiftedUnit(Shifted, MosArray):
    pass


class ShiftedCapacitor(Shifted, CapArray):
    pass


def unit_index(description, letter, nth=0):
    """Index in drawing order of the nth unit of a device."""
    found = [i for i, letter_at in enumerate(c for row in description.full_pattern() for c in row) if letter_at == letter]
    return found[nth]


def cut_ring(drawing, gap):
    """Opens the top side of the guard ring with a gap of this many nm on every ring layer."""
    top = max(drawing.boxes("tap"), key=lambda box: box.top)
    middle = (top.left + top.right) // 2
    left, right = middle - gap // 2, middle + gap - gap // 2
    kept = []
    for layer, box in drawing.shapes:
        if box == top:
            kept.append((layer, Box(box.left, box.bottom, left, box.top)))
            kept.append((layer, Box(right, box.bottom, box.right, box.top)))
        elif layer in ("licon", "mcon") and box.bottom >= top.bottom and box.right > left and box.left < right:
            continue
        else:
            kept.append((layer, box))
    drawing.shapes = kept
    return drawing


def add_loop(drawing, x, y):
    """A small closed tap and met1 loop, 3 um square, with its lower left corner at (x, y)."""
    for layer in ("tap", "met1"):
        drawing.add(layer, Box(x, y, x + 3000, y + 500))
        drawing.add(layer, Box(x, y + 2500, x + 3000, y + 3000))
        drawing.add(layer, Box(x, y, x + 500, y + 3000))
        drawing.add(layer, Box(x + 2500, y, x + 3000, y + 3000))
    return drawing


def write(drawing, description, out, name):
    drawing.name = name
    write_gds(drawing, description.kit, out / f"{name}.gds")


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pair = read_description(HERE / "good_pair.toml")
    triple = read_description(HERE / "good_triple.toml")

    write(MosArray(pair).build(), pair, out, "clean_pair")

    # centroid: moving one A unit of 8 by d moves A and B each d/8 from the array centroid
    write(ShiftedUnit(pair, unit_index(pair, "A"), 40).build(), pair, out, "centroid_one_step")
    write(ShiftedUnit(pair, unit_index(pair, "A"), 80).build(), pair, out, "centroid_past_step")

    # three devices of four units: moving one unit by 120 nm puts its device 20 nm and the others 10 nm off
    write(ShiftedUnit(triple, unit_index(triple, "A"), 120).build(), triple, out, "worst_first")
    write(ShiftedUnit(triple, unit_index(triple, "C"), 120).build(), triple, out, "worst_last")

    write(cut_ring(MosArray(pair).build(), 5), pair, out, "ring_gap")

    # a 1:1:4 ratio with a diode, clean and with one unit of the 1:4 device 80 nm off
    ratio = read_description(HERE / "good_ratio.toml")
    write(MosArray(ratio).build(), ratio, out, "ratio_clean")
    write(ShiftedUnit(ratio, unit_index(ratio, "C"), 80).build(), ratio, out, "ratio_shifted")

    # a well per device, clean and with one A unit 80 nm off
    wells = read_description(HERE / "good_wells.toml")
    write(MosArray(wells).build(), wells, out, "wells_clean")
    write(ShiftedUnit(wells, unit_index(wells, "A"), 80).build(), wells, out, "wells_shifted")

    # a second, empty loop before or after the ring in reading order, and beside an open ring
    write(add_loop(MosArray(pair).build(), -10000, -10000), pair, out, "empty_loop_first")
    write(add_loop(MosArray(pair).build(), 40000, 40000), pair, out, "empty_loop_last")
    write(add_loop(cut_ring(MosArray(pair).build(), 5), 40000, 40000), pair, out, "ring_gap_empty_loop")

    three_edges = read_description(HERE / "three_edge_dummies.toml")
    write(MosArray(three_edges).build(), three_edges, out, "three_edge_dummies")

    # a MIM pair, clean and with one A unit 80 nm off
    caps = read_description(HERE / "good_caps.toml")
    write(CapArray(caps).build(), caps, out, "caps_clean")
    write(ShiftedCapacitor(caps, unit_index(caps, "A"), 80).build(), caps, out, "caps_shifted")
    uneven = read_description(HERE / "good_uneven_caps.toml")
    write(CapArray(uneven).build(), uneven, out, "caps_uneven")

    # outputs of two units in series beside a diode, clean and with the first or the last unit of
    # A's chain 80 nm off; a chain of four units beside a parallel device
    series = read_description(HERE / "series_mirror.toml")
    write(MosArray(series).build(), series, out, "series_clean")
    write(ShiftedUnit(series, unit_index(series, "A", 1), 80).build(), series, out, "series_first_shifted")
    write(ShiftedUnit(series, unit_index(series, "A", 0), 80).build(), series, out, "series_last_shifted")
    chain = read_description(HERE / "series_chain.toml")
    write(MosArray(chain).build(), chain, out, "chain_clean")

    # two chains of four units, each a stack of two in each row, clean and with A's lower stack 80 nm off
    stacks = read_description(HERE / "stack_rows.toml")
    write(MosArray(stacks).build(), stacks, out, "stack_clean")
    write(ShiftedUnit(stacks, unit_index(stacks, "A"), 80).build(), stacks, out, "stack_shifted")

    # metal only, no MOS layers
    only_metal = MosArray(pair).build()
    only_metal.shapes = [(layer, box) for layer, box in only_metal.shapes if layer in ("met1", "met2")]
    write(only_metal, pair, out, "no_mos_layers")

    (out / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")


if __name__ == "__main__":
    main(sys.argv[1])
