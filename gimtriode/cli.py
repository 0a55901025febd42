import argparse
import math
import sys
from pathlib import Path

from . import design as design_file
from . import gmid, kit, render, sim, sizing, spice


# exit codes besides 0: a refusal or a usage error, a predicted miss under size --strict, and a stop by SIGINT
REFUSED = 2
MISSED = 3
STOPPED = 130

# the design that the sign-off reads keeps build/; every other design has a build folder named after it
DEFAULT_DESIGN = Path("designs/multiplier.toml")
BUILD = Path("build")


def build_folder(args):
    if args.build is not None:
        return Path(args.build)
    design = Path(args.design)
    if design.resolve() == DEFAULT_DESIGN.resolve():
        return BUILD
    return BUILD / "designs" / design.stem


def size(args):
    design = design_file.load(args.design)
    try:
        record = sizing.size(design, args.tables)
    except design_file.DesignError as error:
        raise type(error)(f"{args.design}: {error}") from None
    print(f"design {args.design}")
    print(sizing.report(record))
    print(f"wrote {sizing.write(record, design.record_path)}")
    if record.misses and args.strict:
        print(f"gimtriode: the prediction misses {', '.join(record.misses)}, and --strict is given", file=sys.stderr)
        return MISSED
    return 0


def sized(args):
    """The design and its sizing record, refused unless the record matches the specification and the tables."""
    design = design_file.load(args.design)
    kit.find(design.kit)
    record = sizing.read(design.record_path)
    sizing.current(design, record, args.tables)
    folder = build_folder(args)
    print(f"design {args.design}, views in {folder}")
    return design, record, folder


def netlist(args):
    for path in render.netlists(*sized(args)):
        print(f"wrote {path}")


def layout(args):
    from .layout import magic
    for path in magic.build(*sized(args)):
        print(f"wrote {path}")


def simulate(args):
    design, record, folder = sized(args)
    results = sim.run(design, record, sim.corners(args.corner), folder, args.workers)
    print(sim.table(results, record))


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


def listed(convert, what=None):
    def split(text):
        items = [item.strip() for item in text.split(",")]
        if not all(items):
            raise argparse.ArgumentTypeError(f"not a comma-separated list: {text!r}")
        values = []
        for item in items:
            try:
                value = convert(item)
            except ValueError:
                raise argparse.ArgumentTypeError(f"{what} {item!r} is not a number") from None
            if isinstance(value, float) and not math.isfinite(value):
                raise argparse.ArgumentTypeError(f"{what} {item!r} is not a finite number") from None
            values.append(value)
        return tuple(dict.fromkeys(values))
    return split


def main(argv=None):
    from .layout.magic import MagicError

    parser = argparse.ArgumentParser(prog="gimtriode")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="size the design from its specification and the gm/ID tables")
    command.add_argument("design", nargs="?", default=str(DEFAULT_DESIGN))
    command.add_argument("--tables", default=str(gmid.FOLDER))
    command.add_argument("--strict", action="store_true", help="exit with 3 when the prediction misses a locked row")
    command.set_defaults(action=size)
    for name, action, text in (("netlist", netlist, "render cells and benches into the design's build folder"),
                               ("layout", layout, "write Magic Tcl and build the .mag and GDS views"),
                               ("sim", simulate, "run the dc and noise decks of the multiplier at the corners")):
        command = commands.add_parser(name, help=text)
        command.add_argument("design", nargs="?", default=str(DEFAULT_DESIGN))
        command.add_argument("--build", help="default: build/ for designs/multiplier.toml, else build/designs/<name>")
        command.add_argument("--tables", default=str(gmid.FOLDER), help="the gm/ID tables that the record was sized from")
        if name == "sim":
            command.add_argument("--corner", type=listed(str), default=("tt",))
            command.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core found)")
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
    command.add_argument("--temps", type=listed(float, "the temperature"), default=gmid.TEMPERATURES)
    command.set_defaults(action=tables)
    args = parser.parse_args(argv)
    try:
        return args.action(args) or 0
    except KeyboardInterrupt:
        print(f"gimtriode: {args.command} stopped", file=sys.stderr)
        return STOPPED
    except (design_file.DesignError, kit.KitError, MagicError, gmid.GmidError, spice.SpiceError) as error:
        print(f"gimtriode: {error}", file=sys.stderr)
        return REFUSED
    except OSError as error:
        where = error.filename if error.filename is not None else args.command
        print(f"gimtriode: {where}: {error.strerror or error}", file=sys.stderr)
        return REFUSED


if __name__ == "__main__":
    sys.exit(main())
