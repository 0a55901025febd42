#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gimtriode import kit  # noqa: E402

HEADROOM = """pmos input device headroom at the top of the input range
{lib}
.temp {temp}
vdd vdd 0 {vdd}
vg g 0 0.50
isrc vdd s 10u
xp d g s vdd sky130_fd_pr__pfet_01v8 w=10 l=1
vd d 0 0
.control
op
let vsg = v(s) - v(g)
let headroom_mv = ({vdd} - v(s)) * 1000
print vsg headroom_mv
.endc
.end
"""

# Conveyors, shifters and load are ideal here, so that only the offset of the vref path is seen.
OFFSET = """multiplier with ideal conveyors and kit triode devices, vref path offset by {offset} V
{lib}
.param vcm=0.35 vc1=1.45 offset={offset}
vin1 d1 0 0
vin2 d2 0 0
ecm vcm 0 vol='vcm + offset'
eyp yp 0 vol='vcm + v(d1)/2'
eyn yn 0 vol='vcm - v(d1)/2'
eg1 g1 0 vol='vc1 + v(d2)/2'
eg1p g1p 0 vol='vc1 - v(d2)/2'
expa xpa sa yp 0 1
vsa sa 0 0
exna xna sb vol='2*v(vcm) - v(yp)'
vsb sb 0 0
xm1a xpa g1 xna 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=10
expb xpb sc yn 0 1
vsc sc 0 0
exnb xnb sd vol='2*v(vcm) - v(yn)'
vsd sd 0 0
xm1b xpb g1p xnb 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=10
fzpa outp vcm vsa 1
fzpb outp vcm vsc 1
fzna outn vcm vsb 1
fznb outn vcm vsd 1
r2a outp vcm 2.5k
r2b outn vcm 2.5k
.control
dc vin1 -0.3 0.3 0.05 vin2 -0.3 0.3 0.1
let vout = v(outp) - v(outn)
wrdata out.txt vout
.endc
.end
"""


def ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"ngspice failed in {folder}:\n{done.stdout}{done.stderr}")
    return done.stdout


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    sys.exit(f"no figure {name} in the output")


def main():
    found = kit.find()
    work = Path(tempfile.mkdtemp(prefix="second_review."))

    print("| corner | Vsg at 10 uA, Y = 0.50 V | left for the tail |")
    print("|---|---|---|")
    for process, temp, vdd in (("tt", 27, 1.8), ("ss", -40, 1.71), ("ss", 85, 1.71), ("fs", -40, 1.71), ("sf", -40, 1.71)):
        output = ngspice(HEADROOM.format(lib=found.lib_line(process), temp=temp, vdd=vdd), work / f"headroom_{process}_{temp}")
        print(f"| {process}, {temp} C, {vdd} V | {figure(output, 'vsg'):.3f} V | {figure(output, 'headroom_mv'):.0f} mV |")

    print("\n| vref path offset | k | DC error |")
    print("|---|---|---|")
    for offset in (0.0, 0.001):
        folder = work / f"offset_{offset}"
        ngspice(OFFSET.format(lib=found.lib_line("tt"), offset=offset), folder)
        data = np.loadtxt(folder / "out.txt")
        x, v = data[:, 0], data[:, 1]
        y = np.repeat(np.arange(-3, 4) * 0.1, len(x) // 7)
        k = np.sum(v * x * y) / np.sum((x * y) ** 2)
        error = np.max(np.abs(v - k * x * y)) / abs(k * 0.09) * 100
        print(f"| {offset * 1000:.0f} mV | {k:.3f} /V | {error:.2f} % |")


if __name__ == "__main__":
    main()
