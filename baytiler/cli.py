import argparse
import sys
from pathlib import Path

from .array import draw
from .block import build_block
from .checks import (CheckError, Result, check_centroid, check_edge_dummies, check_guard_ring, extract_units,
                     read_layout)
from .description import read_description
from .errors import BaytilerError
from .gds import write_gds
from .kit import load_kit
from .netlist import write_pins, write_spice
from .rules import check_latchup, check_wide_metal


CHECKS = ("centroid", "edge_dummies", "guard_ring", "latchup", "wide_metal")


def run_checks(path, kit, only=None):
    """Runs the named checks, or every check that the kit's table lists; one that cannot run fails alone."""
    names = only or kit.checks
    try:
        layout, top = read_layout(path)
    except CheckError as error:
        return [Result(name, Path(path).stem, False, str(error), ran=False) for name in names]
    cell = top.name
    units = []
    results = []
    for name in names:
        try:
            if name in ("centroid", "edge_dummies", "guard_ring") and not units:
                units = extract_units(layout, top, kit)
            if name == "centroid":
                results.append(check_centroid(cell, units, kit.grid))
            elif name == "edge_dummies":
                results.append(check_edge_dummies(cell, units))
            elif name == "guard_ring":
                results.append(check_guard_ring(cell, layout, top, kit, units))
            elif name == "latchup":
                results.append(check_latchup(cell, layout, top, kit))
            elif name == "wide_metal":
                results.append(check_wide_metal(cell, layout, top, kit))
        except CheckError as error:
            results.append(Result(name, cell, False, str(error), ran=False))
    return results


def build(description_path, out):
    description = read_description(description_path)
    drawing = draw(description)
    folder = Path(out) / description.kit.name
    folder.mkdir(parents=True, exist_ok=True)
    write_gds(drawing, description.kit, folder / f"{description.name}.gds")
    write_spice(description, drawing, folder / f"{description.name}.spice")
    write_pins(description, drawing, folder / f"{description.name}.json")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="baytiler")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="build one cell from its description")
    build_command.add_argument("description")
    build_command.add_argument("--out", default="build")
    check_command = commands.add_parser("check", help="run our layout checks on GDS files")
    check_command.add_argument("gds", nargs="+")
    check_command.add_argument("--kit", required=True)
    check_command.add_argument("--only", action="append", choices=CHECKS)
    block_command = commands.add_parser("block", help="netlist a block from its description and built cells")
    block_command.add_argument("description")
    block_command.add_argument("--kit", required=True)
    block_command.add_argument("--cells", default="build", help="folder of the built cells")
    block_command.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "check":
        return check(args.gds, args.kit, args.only)
    if args.command == "block":
        try:
            written = build_block(args.description, args.kit, args.cells, args.out)
        except BaytilerError as error:
            print(f"baytiler: {error}", file=sys.stderr)
            return 2
        print(f"baytiler: wrote {written}")
        return 0
    try:
        folder = build(args.description, args.out)
    except BaytilerError as error:
        print(f"baytiler: {error}", file=sys.stderr)
        return 2
    print(f"baytiler: built {Path(args.description).stem} in {folder}")
    return 0


def check(paths, kit_name, only):
    try:
        kit = load_kit(kit_name, "--kit")
    except BaytilerError as error:
        print(f"baytiler: {error}", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        for result in run_checks(path, kit, only):
            print(result.line())
            if not result.ran:
                status = 2
            elif not result.passed:
                status = max(status, 1)
    return status
