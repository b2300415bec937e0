import argparse
import sys
from pathlib import Path

from .array import MosArray
from .checks import CHECKS, CheckError, run_checks
from .description import read_description
from .errors import BaytilerError
from .gds import write_gds
from .kit import load_kit
from .netlist import write_pins, write_spice


def build(description_path, out):
    description = read_description(description_path)
    drawing = MosArray(description).build()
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
    args = parser.parse_args(argv)
    if args.command == "check":
        return check(args.gds, args.kit, args.only or CHECKS)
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
        try:
            results = run_checks(path, kit, only)
        except CheckError as error:
            print(f"FAIL {' '.join(only)} {Path(path).stem}: cannot run: {error}")
            status = max(status, 2)
            continue
        for result in results:
            print(result.line())
            if not result.passed:
                status = max(status, 1)
    return status
