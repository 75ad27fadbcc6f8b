# ============================================================================
# cli.py : blocksizer command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from blocksizer.cells import CELLS
from blocksizer.extracted import wiring
from blocksizer.netlist import parameters
from blocksizer.kit import KitError, kit_root


def build(out: Path) -> list:
    """Every view of the default design, into out."""
    kit_root()
    written = []
    for name, (design, _) in CELLS.items():
        cell = design()
        spice = out / "spice" / f"{name}.spice"
        sizes = out / "spice" / f"{name}.param"
        gds = out / "gds" / f"{name}.gds"
        canvas = cell.layout()
        for path in (spice, gds):
            path.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(cell.netlist())
        sizes.write_text(parameters(name, cell.groups()))
        canvas.write(gds)
        written += [spice, sizes, gds]
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocksizer", description="Sizes and draws the column converter cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every view of the default design")
    command.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    command = commands.add_parser("wiring", help="wiring capacitance of nets in an extracted netlist")
    command.add_argument("netlist", type=Path)
    command.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            for path in build(arguments.out):
                print(f"wrote {path}")
        elif arguments.command == "wiring":
            for net, value in wiring(arguments.netlist, arguments.nets).items():
                print(f"{net}.wiring_ff = {value * 1e15:.2f}")
    except (KitError, ValueError) as error:
        print(f"blocksizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
