import argparse
import sys
from pathlib import Path

from .array import MosArray
from .description import read_description
from .errors import BaytilerError
from .gds import write_gds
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
    args = parser.parse_args(argv)
    try:
        folder = build(args.description, args.out)
    except BaytilerError as error:
        print(f"baytiler: {error}", file=sys.stderr)
        return 2
    print(f"baytiler: built {Path(args.description).stem} in {folder}")
    return 0
