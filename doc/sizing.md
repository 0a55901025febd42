# Sizing

`gimtriode size designs/multiplier.toml` turns the specification of the multiplier into device sizes and levels,
checks conditions (11) and (12) of Section III of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode
MOSFETs" at every corner, and predicts the block's figures. It reads the kit's devices only through the gm/ID
tables in build/gmid (`gimtriode tables`) and the kit's matching figures, and it writes the sizing record
designs/multiplier.sizes.toml beside the specification. The record is generated and committed, so a change of the
tool or the tables that moves a size shows in git, and `make check` stops on it. `gimtriode netlist` and
`gimtriode layout` take every size from the record.

The sizes of the triode quad, the load, the level shifters and the bias mirrors come from the procedure below. The
conveyor's sizes come from its own design procedure ("DXCCII conveyor", section "Design procedure"), which the
same command runs after step 4, and the record lists them under [conveyor_devices].

## Specification

| Key | Unit | Meaning |
|---|---|---|
| target.k | 1/V | scale factor at tt, at the block's pins, at nominal VC2 |
| target.vdd | V | nominal supply |
| target.vcm | V | core common mode at tt |
| target.vc1 | V | DC level of the gates of M1 and M1' (in2 rides on it) |
| target.vc2 | V | nominal gate voltage of the load M2 |
| target.load | Ohm | R_M2 across the outputs at tt and nominal VC2 |
| target.cout | F | capacitance across the outputs |
| target.ibias | A | reference current at the ibias pin |
| triode.device | | device of M1, M1' and M2 |
| conveyor.xbw | Hz | X bandwidth target of the conveyor, M1 as load |
| conveyor.offset | V | sigma of the conveyor's X differential offset |
| conveyor.supply | A | the conveyor's share of the supply, ibias included |

`block` names the block to size. The tool builds only the multiplier, so a specification of any other block is
refused with the list of the blocks it builds. `kit` names the process kit, which must lie under $PDK_ROOT.

## Refusals

A refusal prints one line that starts with `gimtriode:` and names the file, the key, the value and what the tool
accepts. `gimtriode size` writes no sizing record when it refuses, and `netlist`, `layout` and `sim` write no view.

| Refusal | Reason |
|---|---|
| no such specification file, a folder, not UTF-8 text, not valid TOML | the file cannot be read as a specification |
| unknown key, or a table that lacks a key | every key of the table above is needed, and a misspelt key would be silently ignored |
| the specification lacks block or kit | the tool cannot tell what it sizes, or in which kit |
| a block that the tool does not build | only the multiplier is built (the message lists the blocks) |
| a number that is not finite | inf and nan cannot be sized or written into the record |
| k, the load, cout, ibias or a conveyor target not positive | each enters a ratio or a square root |
| vdd outside 1.71 V to 1.89 V | the 1.8 V devices are specified over this supply range, which the corners and crossings span |
| cout outside 1 fF to 1 nF | a capacitance outside this range is not one that a block on the chip drives, and the record, which holds cout in pF, cannot hold 1e300 F |
| VC1 or VC2 above vdd, or vcm not between 0 and VC1 | the triode devices must have their gates inside the supply and above the core |
| a triode device that is unknown or not NMOS | M1, M1' and M2 are NMOS devices of the kit |
| a gm/ID table is missing or garbled | the sizing reads the kit only through the tables (`gimtriode tables` builds them) |
| the level shifter cannot carry its current, or no length gives its area | the follower and sink must reach the kit's matching figures at 7.5 uA |
| k with the load asks for a beta1 under what M1 of 50 um2 reaches at the longest table length | the message gives the least k and the greatest load that M1 can reach, so that k is raised or the load lowered |
| the conveyor's supply over its share for k | the message names the M1 peak at ff_cold, the peak that the share allows and the highest k that it allows, so that k is lowered or the load raised |
| the conveyor's bias branches alone over the share for ibias | the message gives the greatest ibias that the share allows |
| condition (11) or (12) keeps less than 100 mV at a locked corner | the triode devices would leave triode somewhere in the range |
| the compensation capacitor or a conveyor diode cannot be drawn | the conveyor's design procedure found no MIM side or length ("DXCCII conveyor", section "Design procedure") |
| a sizing record that is missing, garbled or stale | see section "The sizing record" |

## The sizing record

The record holds the devices, the levels, the predictions at each locked corner, the margins at every corner and
crossing, the budgets and, under [digest], two SHA-256 digests: one of the specification's content (its comments and
layout do not count) and one of every gm/ID table it read. `gimtriode netlist`, `layout` and `sim` read the sizes
from the record and refuse it, naming `gimtriode size`, when it carries no digest, when the specification no longer
has the content it was sized from, or when the tables in the folder that `--tables` names (build/gmid by default)
differ from those it read.

The [budget] table holds the three coupled budgets of the architecture at their worst corners: the supply at
ff_cold against the 500 uA row, each feedthrough at tt against its budget bound of 80 % of the 0.01778 row, and the
bandwidth at ss_hot against the 20 MHz row. Each line gives the predicted figure, the bound, the sense (max or min)
and the margin, which is negative where the budget is missed.

The [miss] table holds every locked row that the prediction misses, at its worst locked corner, with the row's limit
and the predicted figure. `gimtriode size` prints these lines first, before the sizes. The feedthrough rows are
predicted at tt alone, where the mismatch samples run. For the design file, the record predicts 18.74 MHz of
bandwidth at ss_hot against 20 MHz and a feedthrough of in2 of 0.02734 against 0.01778, so both rows are printed as
predicted misses. The sign-off, not the prediction, judges the rows.

## Exit codes

| Code | Meaning |
|---|---|
| 0 | done; for `size`, the record is written, whether or not the prediction misses a row |
| 2 | refused (the message names the reason), or a command line that cannot be parsed |
| 3 | `size --strict` only: the record is written, and the prediction misses at least one locked row |
| 130 | stopped by Ctrl-C (SIGINT); the ngspice runs under way are ended and their run folders removed |

A predicted miss fails only under `--strict`, because `make check` sizes the design file before the sign-off judges
it, and its record already predicts two misses. A stopped `gimtriode tables` keeps every table that it finished, and
a rerun keeps each table whose inputs (the deck, the kit's model files it reads, the corner, the temperature and the
conversion code) have not changed, printing that it kept it.

## Build folders

The views of designs/multiplier.toml, which the sign-off reads, go to build/ (build/cells, build/benches,
build/layout, build/mag, build/gds). The views of every other design go to build/designs/NAME/, with NAME the stem of
its file, so designs/multiplier_vcm040.toml writes into build/designs/multiplier_vcm040/. `--build FOLDER` names
another folder. Every command prints the design that it worked on and the folder of its views.

## Procedure

1. Four level shifters (in1p, in1n, vref and one for the load midpoint) share the 30 uA row of the supply budget,
   so each carries 7.5 uA. The load midpoint is driven by as many repeated shifters as carry six times the Z bias
   error of the conveyors ("DXCCII conveyor", section "Design procedure"), three for the design file. The follower takes three quarters of the variance of the ya - yb line (sigma 0.6 mV for the
   pair) and its sink the rest. The follower's gate area follows from the kit's threshold mismatch of
   nfet_01v8_lvt, and of the table lengths from 0.5 um up, the one that puts vref = VCM + Vgs nearest mid-supply is
   taken. The sink runs at gm/ID = 12 /V, so that its saturation voltage stays under the bottom of the shifter's
   output range, and is as long as its share of the offset needs.
2. The reference diode at ibias and the sink of the conveyors' PMOS feed have the sinks' length and a width in
   ratio to their current. The feed is a pfet_01v8 mirror at gm/ID = 12 /V, L = 2 um, with one output for the
   reference of each conveyor.
3. beta1 = k / (gs R_M2), with the shifter gain gs from the tables at the shifter's bias. The triode line of M1 is
   read from the tables between VC1 - 0.15 V and VC1 + 0.15 V with the channel at VCM, and the shortest table length
   at which a side reaches 50 um2 of gate is taken. Each side is drawn as two halves.
4. Each load half is R_M2 / 2 at VC2 with its channel at the midpoint, at L = 1 um, because its capacitance sits on
   the outputs.
5. At each locked corner and each crossing (ss, sf and fs at -40 C and 1.71 V, ff at 85 C and 1.71 V) the tool
   solves VCM from vref through the shifter, and computes gs, beta1, G1, R_M2, k, the noise, the supply and the
   margins below.

| Margin | Definition | Held |
|---|---|---|
| condition_11 | VC1 - 0.15 V - (VCM + 0.15 V + VTn), VTn of M1 at the drain end (body on vss) | 100 mV at every locked corner, else refused |
| condition_12 | VC2 - (VCM + k x 0.045 V2 + VTn), VTn of M2 at the drain end | 100 mV at every locked corner, else refused |
| input_range | vdd less each follower's tail source less 2 ID/gm of its tail, the least of the two followers; the Xp tail's source at VCM + gs x 0.15 V plus Vsg of a pair device at half the tail, each difference pair's tail's source at VCM plus Vsg of its device on vcm at the larger share of the tail, for gates gs x 0.15 V apart | printed, with the corners short of 100 mV |
| shifter_sink | VCM - gs x 0.15 V - 2 ID/gm of the shifter's sink | printed, with the corners where it is negative |
| gate_drive | top of the conveyor's first-stage output less the output device's gate at Y = VCM + 0.15 V, carrying its idle current and the M1 peak | printed, with the corners where it is negative |

VTn is the threshold extrapolated from the steepest slope of the triode conductance, as in the document "Triode
quad" (section "Triode parameters").

## Margins

The record holds each margin at the locked corners and at the crossings. The table below is the record written by
`gimtriode size designs/multiplier.toml`, in V.

| Corner | condition_11 | condition_12 | input_range | shifter_sink | gate_drive |
|---|---|---|---|---|---|
| tt | 0.2668 | 0.3814 | 0.1828 | 0.05598 | 0.2124 |
| ss_hot | 0.2801 | 0.3909 | 0.1459 | 0.04366 | 0.0382 |
| ff_cold | 0.2521 | 0.3691 | 0.2131 | 0.06411 | 0.4031 |
| sf | 0.2659 | 0.3846 | 0.1164 | 0.07916 | 0.2519 |
| fs | 0.2677 | 0.3785 | 0.2525 | 0.03237 | 0.1728 |
| ss_cold (ss, -40 C, 1.71 V) | 0.2567 | 0.3689 | 0.04288 | 0.02712 | 0.1516 |
| sf_cold (sf, -40 C, 1.71 V) | 0.2536 | 0.3721 | -0.02987 | 0.06913 | 0.2244 |
| fs_cold (fs, -40 C, 1.71 V) | 0.2565 | 0.3673 | 0.1071 | 0.02129 | 0.1452 |
| ff_hot (ff, 85 C, 1.71 V) | 0.2779 | 0.394 | 0.1369 | 0.07972 | 0.1107 |
| sf_low_supply (sf, 27 C, 1.71 V) | 0.2664 | 0.3852 | 0.02685 | 0.07871 | 0.1625 |
| sf_hot (sf, 85 C, 1.71 V) | 0.2785 | 0.3963 | 0.07696 | 0.08493 | 0.1109 |

Conditions (11) and (12) keep more than 100 mV at every corner. The input range keeps its 100 mV spare at every
locked corner and is least at sf, and it is negative at sf, -40 C, 1.71 V, where the multiplier misses its DC error
row ("Fully balanced multiplier", section "Crossings"). tests/test_conveyor.py holds both tail sources of the
input range within 20 mV of an operating point of the conveyor bench at tt at Y = VCM + 0.15 V; the tables read
them 13 mV low. The shifter sink and the gate drive keep a positive margin everywhere.

## Predictions

k is gs R_M2 beta1. The supply is the sum of ibias, the conveyors' feed branch, the shifters and twice the
conveyor's branch sum. The output pole is 1 / (2 pi R_M2 cout), and the X pole is the conveyor loop's crossover,
the gm of its input pair over the compensation capacitor and the first stage's output node. The bandwidth is the
two poles taken together.

The differential output noise density is the sum of these terms. The drain noise of each transistor at 1 MHz,
thermal and flicker, is read from the gm/ID tables at its current.

| Term | Density at the output |
|---|---|
| load M2 | 4kT R_M2 |
| M1 and M1' | 2 x 4kT G1 R_M2^2 |
| level shifters | (2 G1 R_M2)^2 x 6 S, with S the output noise of one shifter (the vref shifter counts four times, since it moves VCM under both conveyors) |
| X followers | 2 (G1 R_M2)^2 (Sxp + Sxn), the input-referred noise of each follower of each conveyor |
| Z outputs | 4 x (R_M2 / 2)^2 x the drain noise reaching one Z output |

## Agreement with ngspice

`gimtriode sim designs/multiplier.toml --corner tt,ff,ss,sf,fs` renders the multiplier, runs the dc and noise
testbenches that the sign-off runs (benches/dc.sp and benches/noise.sp, document "Fully balanced multiplier") at
each corner, fits k and the DC error with numpy to the sweep that the dc testbench wrote, and prints each figure
beside the record's prediction. It judges
nothing against the specification. The table below is that run at the sizes of the record. Each cell is ngspice
over the prediction, with the miss of the prediction.

| Figure | tt | ff_cold | ss_hot | sf | fs |
|---|---|---|---|---|---|
| k (1/V) | 0.2852 / 0.3007 (+5.4 %) | 0.2928 / 0.3119 (+6.5 %) | 0.2749 / 0.2888 (+5.1 %) | 0.2854 / 0.3018 (+5.7 %) | 0.2851 / 0.2995 (+5.1 %) |
| noise at 1 MHz (nV/rtHz) | 49.4 / 59.9 (+21.0 %) | 33.5 / 41.0 (+22.2 %) | 65.9 / 79.5 (+20.6 %) | 48.8 / 59.0 (+20.8 %) | 50.1 / 60.7 (+21.2 %) |
| supply (uA) | 464.9 / 495.0 (+6.5 %) | 461.7 / 495.0 (+7.2 %) | 466.6 / 495.0 (+6.1 %) | 465.3 / 495.0 (+6.4 %) | 464.4 / 495.0 (+6.6 %) |
| G1 (uS) | 43.58 / 46.10 (+5.8 %) | 67.22 / 71.45 (+6.3 %) | 31.96 / 33.85 (+5.9 %) | 44.07 / 46.54 (+5.6 %) | 43.08 / 45.65 (+6.0 %) |
| R_M2 (Ohm) | 5053 / 5006 (-0.9 %) | 3285 / 3311 (+0.8 %) | 6859 / 6724 (-2.0 %) | 4953 / 4919 (-0.7 %) | 5160 / 5096 (-1.2 %) |
| VCM (V) | 0.3528 / 0.3498 (-0.8 %) | 0.3335 / 0.3324 (-0.3 %) | 0.3636 / 0.3590 (-1.3 %) | 0.3758 / 0.3730 (-0.8 %) | 0.3297 / 0.3264 (-1.0 %) |

The same run gave a DC error of 1.99 % to 3.34 % (2.72 % at tt, 3.34 % at fs), and supplies of 461.7 uA to
466.6 uA at each corner's own supply. The locked rows are judged by the sign-off, not here.

The test tests/test_prediction.py sizes the design afresh and holds its prediction at tt against the dc and noise
runs at tt of the sign-off (`signoff run signoff/multiplier.toml`, which `make check` runs before the unit tests):
k and the noise within 25 %, G1, R_M2 and the supply within 10 %, and the dc testbench's own fit within 0.5 % of
numpy's fit to its sweep. A sign-off run that is missing, older than the committed benches or cells, or that lacks
a figure fails the test. The same test runs the dc testbench narrowed to the four corners of the input range, and
holds the predicted k within 25 % of that run's k, which lies within 2 % of the fit over the whole grid (0.2832 /V
against 0.2852 /V at tt). The planted fault beta_factor_two doubles beta1 of M1 alone in the k prediction, which a
common beta error would not show because it cancels in k. The sign-off runs the four-point test on a copy of the
project with the fault applied, where no sign-off run lies, and the test fails on it.

## Known limits of the prediction

- The tables are taken at W = 4 um, and the kit bins its models by width. A 2 um half of M1 has a lower KP than a
  4 um device ("Triode quad", section "Sizes and bias"), so G1 and k are predicted 5 % to 7 % high.
- The supply by branch sums is above ngspice (section "Agreement with ngspice"), because the mirrors carry less than
  their ratios at their drain voltages.
- The noise at 1 MHz is predicted 21 % to 22 % high at every locked corner (section "Agreement with ngspice").
- The input range judges only the room of the tails. The conveyor's Xn follower still misses its X gain row at
  the ends of the input range, where its pairs carry most of their tails on one side ("DXCCII conveyor", section
  "Where the conveyor falls short").
- The X pole is predicted as the loop's crossover, and the conveyor's X bandwidth on its own bench is a little
  higher, because the loop peaks by about 2 dB ("DXCCII conveyor", section "Sign-off figures").
