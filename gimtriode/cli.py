import argparse
import sys

from . import design as design_file
from . import gmid, kit, render, spice


def netlist(args):
    design = design_file.load(args.design)
    for path in render.netlists(design, args.build):
        print(f"wrote {path}")


def layout(args):
    from .layout import magic
    design = design_file.load(args.design)
    for path in magic.build(design, args.build):
        print(f"wrote {path}")


def guard_ring(args):
    from .checks import guard_ring as check
    return check.run(args.gds, args.cell)


def tables(args):
    gmid.build(args.folder, args.devices, args.processes, args.temps, args.workers,
               progress=lambda line: print(line, flush=True))
    built = [gmid.load(device, process, temp, args.folder)
             for device in args.devices for process in args.processes for temp in args.temps]
    print()
    print(gmid.summary(built))


def listed(convert):
    def split(text):
        try:
            return tuple(dict.fromkeys(convert(item) for item in text.split(",")))
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a comma-separated list: {text!r}") from None
    return split


def main(argv=None):
    from .layout.magic import MagicError

    parser = argparse.ArgumentParser(prog="gimtriode")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("netlist", netlist, "render cells and benches into build/"),
                               ("layout", layout, "write Magic Tcl and build the .mag and GDS views")):
        command = commands.add_parser(name, help=text)
        command.add_argument("design", nargs="?", default="designs/multiplier.toml")
        command.add_argument("--build", default="build")
        command.set_defaults(action=action)
    command = commands.add_parser("guard-ring", help="check the p-tap ring around every lvt diffusion of a GDS cell")
    command.add_argument("gds")
    command.add_argument("--cell", default="triode_quad")
    command.set_defaults(action=guard_ring)
    command = commands.add_parser("tables", help="sweep the kit devices in ngspice and write the gm/ID tables")
    command.add_argument("--folder", default=str(gmid.FOLDER))
    command.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core found)")
    command.add_argument("--devices", type=listed(str), default=gmid.DEVICES)
    command.add_argument("--processes", type=listed(str), default=kit.PROCESSES)
    command.add_argument("--temps", type=listed(int), default=gmid.TEMPERATURES)
    command.set_defaults(action=tables)
    args = parser.parse_args(argv)
    try:
        return args.action(args) or 0
    except (design_file.DesignError, kit.KitError, MagicError, gmid.GmidError, spice.SpiceError) as error:
        print(f"gimtriode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
