import argparse
import sys

from . import design as design_file
from . import kit, render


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
    args = parser.parse_args(argv)
    try:
        return args.action(args) or 0
    except (design_file.DesignError, kit.KitError, MagicError) as error:
        print(f"gimtriode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
