#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


def first_difference(old, new):
    old_lines, new_lines = old.splitlines(keepends=True), new.splitlines(keepends=True)
    for number, (a, b) in enumerate(zip(old_lines, new_lines), 1):
        if a != b:
            return number
    return min(len(old_lines), len(new_lines)) + 1


def differences(committed, generated):
    kept = {path.name for path in committed.glob("*.spice")}
    made = {path.name for path in generated.glob("*.spice")}
    found = [f"{committed / name}: not written by any rule of the Makefile" for name in sorted(kept - made)]
    found += [f"{committed / name}: missing, though a rule of the Makefile writes it" for name in sorted(made - kept)]
    for name in sorted(kept & made):
        old, new = (committed / name).read_bytes(), (generated / name).read_bytes()
        if old != new:
            line = first_difference(old, new)
            found.append(f"{committed / name}: differs from its generator's output from line {line}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/conveyor/reproduce.py")
    parser.add_argument("committed", type=Path, help="folder of the committed netlists")
    parser.add_argument("generated", type=Path, help="folder the rules of the Makefile wrote into")
    args = parser.parse_args(argv)
    for folder in (args.committed, args.generated):
        if not folder.is_dir():
            parser.exit(1, f"{folder}: no such folder\n")
    if not any(args.generated.glob("*.spice")):
        parser.exit(1, f"{args.generated}: the generators wrote no netlist\n")

    found = differences(args.committed, args.generated)
    for line in found:
        print(line, file=sys.stderr)
    if found:
        return 1
    print(f"{len(list(args.committed.glob('*.spice')))} study netlists in {args.committed} match their generators")
    return 0


if __name__ == "__main__":
    sys.exit(main())
