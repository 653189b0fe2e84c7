import argparse
import sys
from pathlib import Path

from .kit import Kit, KitError, SizeError
from .sim import SimError, run

# Arguments of the block that the command line takes as options of the same name
OPTIONS = ("elements", "unit_w", "unit_l", "dummies")


class ArgumentError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError(message)


def parser():
    top = Parser(prog="mudbrick", description="Layout and netlist compiler for data-converter front ends")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    compile_ = commands.add_parser("compile", help="write GDS, SPICE and the placement of a block")
    compile_.add_argument("block", choices=["dac3"])
    compile_.add_argument("--kit", required=True)
    compile_.add_argument("--elements", type=int, default=7)
    compile_.add_argument("--unit-w", type=float, default=4.0)
    compile_.add_argument("--unit-l", type=float, default=2.0)
    compile_.add_argument("--dummies", type=int, default=1)
    compile_.add_argument("--ring", default="deep")
    compile_.add_argument("--out", default="build")
    sim = commands.add_parser("sim", help="run a block's benches with signoff sim and draw the datasheet plots")
    sim.add_argument("block", choices=["dac3"])
    sim.add_argument("--kit", required=True)
    sim.add_argument("--corners", default="tt,ss,ff")
    sim.add_argument("--mc", type=int, default=40, help="Monte Carlo samples of the rows that have any")
    sim.add_argument("--seed", type=int, default=11)
    sim.add_argument("--out", default="build/sim")
    sim.add_argument("--plots", default="doc/dac3/plots")
    check = commands.add_parser("check", help="check that every array of a build sits in its own closed ring")
    check.add_argument("build", help="a build folder, such as build/sky130/dac3")
    return top


def compile_dac3(args):
    from .benches import write_bias_benches, write_dac3_benches
    from .blocks.dac3 import Dac3, Dac3Bias, Dac3Core, Dac3Latches
    from .blocks.dac3.latches import least_width
    from .draw import write_gds
    from .netlist import write_spice

    kit = Kit.load(args.kit)
    try:
        # The core is at least as wide as the latch strip's logic row, which sits under it
        core = Dac3Core(kit, args.elements, args.unit_w, args.unit_l, args.dummies, args.ring,
                        lambda elements: least_width(kit, elements))
        bias = Dac3Bias(kit, args.unit_w, args.unit_l, args.dummies, args.ring)
        top = Dac3(kit, args.elements, args.unit_w, args.unit_l, args.dummies, args.ring)
        cells = {"dac3_core": core.cell(), "dac3_bias": bias.cell()}
        strip = Dac3Latches(kit, args.elements, [(net, x) for net, x, _ in core.controls], core.content_width(args.elements))
        cells["dac3_latches"] = strip.cell()
        cells["dac3"] = top.cell()
    except SizeError as error:
        if error.argument in OPTIONS:
            raise ArgumentError(f"--{error.argument.replace('_', '-')} {error.problem}") from None
        raise ArgumentError(str(error)) from None
    except ValueError as error:
        raise ArgumentError(str(error)) from None
    folder = Path(args.out) / kit.name / "dac3"
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        write_gds(kit, cell, folder / f"{name}.gds")
        write_spice(kit, cell, folder / f"{name}.spice")
        cell.write_record(kit, folder / f"{name}.placement.json")
    write_bias_benches(core, folder)
    write_dac3_benches(kit, args.elements, folder)
    print(f"{folder}: dac3 {top.width / 1000:.2f} x {top.height / 1000:.2f} um, "
          f"dac3_core {core.width / 1000:.2f} x {core.height / 1000:.2f} um, "
          f"dac3_bias {bias.width / 1000:.2f} x {bias.height / 1000:.2f} um, "
          f"dac3_latches {strip.size[0] / 1000:.2f} x {strip.size[1] / 1000:.2f} um")
    return 0


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        if args.command == "compile":
            return compile_dac3(args)
        if args.command == "check":
            from .rules import main as check
            return check(args.build)
        if args.command == "sim":
            corners = [corner for corner in args.corners.split(",") if corner]
            if not corners:
                raise ArgumentError("--corners names no corner")
            if args.mc < 0:
                raise ArgumentError(f"--mc {args.mc} is under 0")
            run(args.block, args.kit, corners, args.mc, args.seed, args.out, args.plots)
            return 0
    except SimError as error:
        print(f"mudbrick sim: {error}", file=sys.stderr)
        return 1
    except (ArgumentError, KitError) as error:
        print(f"mudbrick: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
