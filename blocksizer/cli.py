# ============================================================================
# cli.py : blocksizer command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from blocksizer import design as designs
from blocksizer.cells import CELLS
from blocksizer.extracted import wiring
from blocksizer.kit import KitError, kit_root
from blocksizer.netlist import bias, parameters


def build(out: Path, source: Path = designs.DESIGN) -> list:
    """Every view of the design in source, into out."""
    kit_root()
    design = designs.load(source)
    written = []
    for name, entry in CELLS.items():
        cell = designs.cell(design, name)
        spice = out / "spice" / f"{name}.spice"
        sizes = out / "spice" / f"{name}.param"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(cell.netlist())
        sizes.write_text(parameters(name, cell.groups()))
        written += [spice, sizes]
        if entry.drawn:
            gds = out / "gds" / f"{name}.gds"
            gds.parent.mkdir(parents=True, exist_ok=True)
            cell.layout().write(gds)
            written.append(gds)
    levels = out / "spice" / "adc_bias.param"
    levels.write_text(bias(design.vcm))
    return written + [levels]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocksizer", description="Sizes and draws the column converter cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every view of the design")
    command.add_argument("--out", type=Path, default=Path("build"), help="build folder (default build)")
    command.add_argument("--design", type=Path, default=designs.DESIGN, help="design file (default design/adc.toml)")
    command = commands.add_parser("size", help="choose the design point and write the design file")
    command.add_argument("--design", type=Path, default=designs.DESIGN, help="design file (default design/adc.toml)")
    command.add_argument("--trials", type=int, default=None, help="trials of the study (default the study's own)")
    command.add_argument("--seed", type=int, default=None, help="seed of the study (default the study's own)")
    command = commands.add_parser("wiring", help="wiring capacitance of nets in an extracted netlist")
    command.add_argument("netlist", type=Path)
    command.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            for path in build(arguments.out, arguments.design):
                print(f"wrote {path}")
        elif arguments.command == "size":
            from blocksizer import optimise
            result = optimise.size(arguments.design, trials=arguments.trials, seed=arguments.seed)
            print(result.report())
            print(f"wrote {arguments.design}")
        elif arguments.command == "wiring":
            for net, value in wiring(arguments.netlist, arguments.nets).items():
                print(f"{net}.wiring_ff = {value * 1e15:.2f}")
    except (KitError, ValueError) as error:
        print(f"blocksizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
