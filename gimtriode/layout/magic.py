import subprocess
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
    build = Path(build)
    folder = build / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{quad.CELL}.tcl"
    script.write_text(quad.tcl(design, record))
    outputs = [build / "mag" / f"{quad.CELL}.mag", build / "gds" / f"{quad.CELL}.gds"]
    run(script, outputs, folder / f"{quad.CELL}.magic.log", design.kit)
    return [script, *outputs]
