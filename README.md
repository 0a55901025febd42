# gimtriode

gimtriode turns a specification into device sizes, SPICE netlists, ngspice testbenches and Magic layouts for
DXCCII circuits with triode-MOSFET loads on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and nfet_01v8_lvt).
The proving block is the fully balanced two-DXCCII multiplier of Section III of "DXCCII-Based Four-Quadrant
Analog Multipliers Using Triode MOSFETs". The cells built so far are the triode quad, the common-centroid row of M1
and M1' that carries the product, drawn through layout, and at schematic level the DXCCII conveyor, the level
shifters, the triode load and the multiplier that joins them.

## Set-up and use

On a fresh machine, two commands do all the set-up:

    make          # installs the package, builds the gm/ID tables, sizes designs/multiplier.toml, renders and lays it out
    make check    # renders every view from source, runs the sign-off and the unit tests, prints the open items

`make` makes the project's own virtual environment in build/venv with the Python that `PYTHON` names (python3 by
default) and installs the package and its test extra there, never into that Python itself. It then prints the sizing
table with its predictions and margins and lists what it built under build/. `make check` is what CI runs (.ci/run).
It runs the sign-off before the unit tests, because several tests compare with the figures and runs of the
sign-off (build/signoff/multiplier) instead of simulating them again, and fail when that run is missing or
older than the committed benches and cells. `make test` alone therefore follows `make signoff`.
`make sim` runs the multiplier's own dc and noise decks at the five locked corners and prints each figure beside the
prediction of the sizing record.

Python 3.11 or newer serves, because the package reads TOML with the standard library. The project is run on
Python 3.11.7. On Debian, `python3 -m venv` needs the package python3-venv, which .ci/run installs where it is
missing. Every command below runs in the environment, as `build/venv/bin/python -m gimtriode.cli ...`, or as
`gimtriode ...` once build/venv/bin is on the PATH.

| Command | Result |
|---|---|
| `gimtriode tables` | gm/ID tables of nfet_01v8, pfet_01v8 and nfet_01v8_lvt at five processes and three temperatures in build/gmid |
| `gimtriode size designs/multiplier.toml` | the sizing record designs/multiplier.sizes.toml, with the printed sizes, predictions, margins and budgets |
| `gimtriode netlist designs/multiplier.toml` | build/cells/*.spice and build/benches/*.sp from the templates and the sizing record |
| `gimtriode layout designs/multiplier.toml` | build/layout/*.tcl, then build/mag and build/gds through Magic |
| `gimtriode sim designs/multiplier.toml --corner tt,ff,ss,sf,fs` | k, DC error, supply and 1 MHz noise of the multiplier by ngspice at each corner, beside the predictions |
| `gimtriode guard-ring build/gds/triode_quad.gds` | the guard-ring check of the quad's GDS |
| `make views` | copies build/cells, build/benches and build/layout to the committed cells/, benches/ and layout/ |

Generators write only into build/, except the sizing record, which `gimtriode size` writes beside its specification.
The views of designs/multiplier.toml, which the sign-off reads, go to build/, and those of any other design to
build/designs/NAME/, named after its file (`--build` names another folder). Every command prints the design that it
worked on. `netlist`, `layout` and `sim` refuse a sizing record that no longer matches its specification or the
gm/ID tables, and name `gimtriode size`.

A command exits 0 when it is done, 2 when it refuses an input (the message names the key, the value and the accepted
range), and 130 when Ctrl-C stops it. `gimtriode size` writes the record and prints the locked rows that its own
prediction misses first; it exits 3 on such a miss only under `--strict`, because `make check` sizes the design file
before the sign-off judges it. "Sizing" (sections "Refusals" and "Exit codes") lists every refusal.
The committed views in cells/, benches/ and layout/ change only through `make views`, and the sign-off holds each of
them equal to a fresh build. `make check` stops when a build changes a committed file, the sizing record included.

The tables take the longest of these steps. Timed as a whole process over 2 runs
on this machine of 8 cores, `python3 -m gimtriode.cli tables --workers 2` took a median of 182 s of wall time
(174 s to 191 s).

## Tools the project needs

The machine must carry ngspice, Magic, Netgen, KLayout (with its Python module), the sky130A kit under
$PDK_ROOT, and `signoff`, the sign-off command. `signoff run signoff/multiplier.toml` runs the kit's DRC and LVS,
the extraction and the project's benches on the extracted netlists, and holds every figure against the locked
specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed is an open item of signoff/pending, which `make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| gimtriode/ | the package: kit paths, the gm/ID tables, the design equations, sizing, noise prediction, templates, the batch runs, the Magic writers and the guard-ring check |
| designs/ | specification files and the sizing records generated from them |
| cells/, benches/, layout/ | committed views, copied from build/ by `make views` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |
| tests/ | unit tests, test inputs (tests/cases) and deliberate-fault patches (tests/faults) |
