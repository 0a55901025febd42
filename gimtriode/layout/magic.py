import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from . import quad

TIMEOUT = 600

# Magic exits with 0 after these, so its log is read as well as its exit code
FAULTS = ("Error parsing", "Unrecognized layer")


class MagicError(Exception):
    pass


def run(script, outputs, log, kit_name="sky130A"):
    script, log = Path(script), Path(log)
    outputs = [Path(path) for path in outputs]
    magicrc = kit.find(kit_name).magicrc
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name]
    where = f"{script} (log {log})"
    try:
        result = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MagicError(f"magic is not on the PATH, so {script} was not run") from None
    except subprocess.TimeoutExpired as error:
        output = error.stdout or b""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise MagicError(f"Magic ran over {TIMEOUT} s on {where}") from None
    log.write_text(result.stdout)
    if result.returncode:
        raise MagicError(f"Magic exited with {result.returncode} on {where}")
    faults = [line.strip() for line in result.stdout.splitlines() if any(mark in line for mark in FAULTS)]
    if faults:
        raise MagicError(f"Magic reported '{faults[0]}' on {where}")
    missing = [str(path) for path in outputs if not path.is_file() or not path.stat().st_size]
    if missing:
        raise MagicError(f"Magic wrote no {', '.join(missing)} from {where}")
    return outputs


def build(design, record, build="build"):
    """Write and run the Magic script in a scratch folder, and move its views into build/ only when all are made."""
    kit.find(design.kit)
    build = Path(build)
    try:
        build.mkdir(parents=True, exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix=".layout-", dir=build))
    except OSError as error:
        raise MagicError(f"cannot write the layout into the build folder {build}: {error.strerror or error}") from None
    try:
        script = scratch / "layout" / f"{quad.CELL}.tcl"
        script.parent.mkdir()
        script.write_text(quad.tcl(design, record))
        outputs = [scratch / "mag" / f"{quad.CELL}.mag", scratch / "gds" / f"{quad.CELL}.gds"]
        log = script.parent / f"{quad.CELL}.magic.log"
        try:
            run(script, outputs, log, design.kit)
        except MagicError as error:
            kept = build / "layout" / f"{quad.CELL}.failed.log"
            if log.is_file():
                kept.parent.mkdir(parents=True, exist_ok=True)
                os.replace(log, kept)
            raise MagicError(str(error).replace(str(log), str(kept))) from None
        placed = []
        for path in (script, *outputs, log):
            target = build / path.relative_to(scratch)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            placed.append(target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return placed[:3]
