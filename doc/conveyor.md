# DXCCII conveyor

Each conveyor holds two voltage followers, Xp = Y and Xn = 2 VCM - Y, and passes each X current through its
output device and a fold into the Z terminal of the same side, so that Izp = -Ixp and Izn = -Ixn (equation (1)
of Section I of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode MOSFETs", in single-supply form, with
both Z currents inverted). The multiplier therefore joins the Zn outputs at outp and the Zp outputs at outn. No
device is copied by gate voltage, so the Z gain of one conveyor differs from that of another only by output
conductances.

The cell is rendered from gimtriode/templates/dxccii.spice.j2 with the sizes of the table [conveyor_devices] of
designs/multiplier.sizes.toml. Every size in that table is written by the design procedure of gimtriode/conveyor.py
from the bias point of the design file (section "Design procedure"), and none is typed by hand. The class-A
conveyor that this design replaced, with its 26 hand-typed sizes, is kept with its generator and its figures in
the document "Conveyor topology study".

## Ports

| Port | Kind | Use |
|---|---|---|
| y | input | follower input, near VCM |
| xp, xn | output | X terminals, Xp = Y and Xn = 2 VCM - Y, M1 across them |
| zp, zn | output | Z terminals, Izp = -Ixp and Izn = -Ixn, held near VCM by the load |
| vcm | input | core common mode, a gate input |
| ibias | input | 10 uA reference current from vdd |
| vdd, vss | supply | 1.8 V and ground |

## Circuit

Each X terminal is the source of an nfet_01v8_lvt output device inside its follower's loop. The drain of that
device is the fold node, which a PMOS source feeds with the sum of the X and Z sink currents. A PMOS common-gate
device with its gate on vss carries the rest of the fold current into Z, where a second sink takes its idle share.
The Z current is therefore the X sink current less the output device's current, which is minus the X current.

Both followers are PMOS-input folded cascodes with a cascoded PMOS mirror, and each first stage's output drives
the gate of its output device. The Xp follower has one pair on Y and Xp, in weak inversion at L = 1 um, so that its
gate loads X little. The Xn follower is a difference stage of two pairs, on Y and on Xn, each against vcm and each
on a tail of its own. Each pair sees the whole input swing against vcm, and at the top of the range its device on
vcm carries most of its tail, so that the tail's source sits at vcm plus that device's gate-source voltage. The
difference pairs are therefore short and wide, at L = 2 um and no less than gm/ID = 14 /V at balance. Every tail
mirrors a PMOS diode of its own near weak inversion, at gm/ID = 16 /V, where a tail keeps its current within 1 %
from 0.2 V under vdd, and the tails have no cascode, because a cascode would take that room. Each loop is
compensated by a MIM capacitor from the first stage's output to vss.

The X sinks are regulated cascodes. A small PMOS-input amplifier holds the drain of each X sink at vr, which is the
reference's gate less the gate of a follower at one sixteenth of the sinks' current density, so that vr tracks the
saturation voltage of the sinks over the corners. The X sink therefore keeps its current with X at 0.2 V, where a
plain cascode would leave the Z gain short. A replica branch of the same form sets the gate of the Z sink cascodes
and feeds the PMOS bias diode, whose drain sits under a copy of the fold's common-gate device, so that the fold
sources, the X sinks and the Z sinks all work at the drain voltages of their own diodes. The regulators' tails
take their gate from a PMOS diode of their own, fed by a unit sink from ibias, and the pairs' tails likewise from
the diode pn. On pb, the replica branch's
regulator would draw its tail current from the loop that it regulates, and ngspice then needed true gmin stepping
to find every operating point (a dc sweep of Y over 65 points at tt took 78 s, against 31 s with the diode).

Every mirror is drawn in equal unit fingers of a quarter of ibias, so that mirror ratios are whole numbers of
fingers of one width.

## Design procedure

`gimtriode size designs/multiplier.toml` sizes the quad, the load and the shifters ("Sizing"), and then the
conveyor from its bias point: ibias, VCM, the quad, the greatest M1 peak of the locked corners (ff_cold), and the
targets of the table [conveyor] of the design file (X bandwidth, X offset sigma and the conveyor's supply share).
Each fixed choice is a named parameter of gimtriode/conveyor.py with its reason beside it.

| Step | Rule | Parameters |
|---|---|---|
| idle current | X sink and Z sink each at 1.4 times the greatest M1 peak, in whole units of ibias / 4, the fold source at their sum | PEAK_FACTOR, UNITS |
| supply | the branch sum, ibias included, refused above the supply share, with the highest k that the share allows | the design file's supply |
| ibias mirrors | every NMOS sink, the reference and the fold sinks at gm/ID = 14 /V and L = 4 um | NMOS_GM_ID, NMOS_LENGTH |
| pb mirrors | every PMOS source at gm/ID = 10 /V and L = 2 um | PMOS_GM_ID, PMOS_LENGTH |
| tails | the pairs' tails and their diode pn, in unit fingers at gm/ID = 16 /V and L = 4 um | TAIL_GM_ID, TAIL_LENGTH |
| vr | a follower of sixteen units on the reference's gate | VR_RATIO |
| output device | nfet_01v8_lvt at L = 0.15 um and gm/ID = 22 /V carrying the sink current | OUTPUT_LENGTH, OUTPUT_GM_ID |
| pairs | gate area from the offset target, 70 % of the variance to three pairs; the Xp pair at L = 1 um, the difference pairs at L = 2 um, as wide as the area asks and no narrower than gm/ID = 14 /V at balance allows | PAIR_SHARE, PAIR_LENGTH, DIFFERENCE_LENGTH, DIFFERENCE_GM_ID |
| compensation | MIM side from the pair's gm and a crossover of 1.25 times the X bandwidth target, or an eighth of the X node's pole where that is lower | CROSSOVER_MARGIN, X_POLE_RATIO |
| load midpoint | repeated level shifters that carry six times the Z bias error of four Z outputs (3 sigma and a 1 % systematic part) | MIDPOINT_RATIO, MIDPOINT_SPREAD, Z_SYSTEMATIC in gimtriode/sizing.py |

The procedure prints, beside the sizes, the predicted conveyor supply, the X bandwidth, the X offset from the kit's
mismatch figures, the Z bias error, the gate-drive margin of the output device and the PMOS input range at every
locked corner and crossing, and the highest k that the supply share allows (0.313 /V for the design file). The
gate-drive margin is the top of the first stage's output under the PMOS cascode mirror less the output device's
gate with Y at VCM + 0.15 V, carrying its idle current and the M1 peak. It is 38 mV at ss_hot and 152 mV at ss,
-40 C, 1.71 V. The input range is the room under vdd left to each tail at the top of the range, less the tail's
2 ID/gm: the Xp tail's source sits a pair device's gate-source voltage at half the tail above Y, and each
difference pair's tail's source sits the gate-source voltage of its device on vcm at the larger share above vcm,
that share found from the tables for a gate difference of the whole swing. It is 116 mV at sf, the least of the
locked corners, and -30 mV at sf, -40 C, 1.71 V (document "Sizing", section "Margins"). A target the prediction
misses is printed, and the design file's targets are missed in X bandwidth (34.9 MHz predicted at ss_hot against
80 MHz) and offset (3.32 mV against 3 mV).

The offset target of the design file is 3 mV, not the 1.1 mV of the row conveyor_offset (section "Attempts").

## Testbenches

Three testbenches are rendered from gimtriode/templates with the levels of the design file. Each loads X with the
quad of the sizing record through current sensors and holds both Z terminals at VCM.

| Testbench | Analyses | Figures |
|---|---|---|
| benches/conveyor.sp | ac from 1 kHz to 10 GHz at Y = VCM, ac at 1 kHz at VCM - 0.15 V and VCM + 0.15 V, ac at 1 kHz of a test current into Xp, op points for the peak current, three transients of 120 ns | xgain_err_pct, zgain_err_pct, xbw_mhz, xpeak_db, supply_ua, offset_mv, xres_ohm, peak_m1_ua, peak_ratio, ringing_pct |
| benches/conveyor_supply.sp | op | supply_ua |
| benches/conveyor_offset.sp | ac at 1 kHz of a current between the X terminals | zmatch_pct, offset_mv |

The X and Z gains are the real parts of the small-signal ratios at 1 kHz, and the supply and the offset come from
the operating point of the first ac, which option keepopinfo keeps as a plot of its own. In the HSPICE
compatibility mode that the kit's models are read in, ngspice finds the operating point afresh at every point of
a dc sweep, and the conveyor needs gmin stepping to find it, so every operating point costs about 1.3 s at tt and
the testbenches solve as few as they can. The peak current at each end of the input range is found by halving the
extra load between 0 and 200 uA seven times, and the figure is read linearly between the ends of the last
bracket, which is 1.6 uA wide. The supply row is run at vdd = 1.8 V at every corner, so it has a testbench of
its own that solves one operating point.

The earlier form of benches/conveyor.sp took the gains as derivatives of a dc sweep of Y in 5 mV steps and the peak
current from dc sweeps of the extra load in 2 uA steps. Both forms were run with ngspice at tt on the netlist of a
`signoff run` (the quad as extracted). The X gain error came to 4.079 % against 4.085 %, the Z gain error to 0.6106
% against 0.6107 %, and the peak ratio to 1.88266 against 1.88265. The transients take a largest step of 0.2 ns
instead of 0.05 ns, and the ringing came to 2.19 % against 2.21 %. The run took 28 s instead of 377 s.

## Sign-off figures

The figures below come from `signoff run signoff/multiplier.toml` on the cells and benches of commit be6d713, on
the schematic, at the locked corners with their passives, with the quad as extracted as the X load and the supply
taken at 1.8 V. Offset and Z gain match are over 40 samples at tt.

| Corner | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) | Peaking (dB) | X resistance (Ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 200.8 | 1.87 | 0.61 | 44.0 | 1.88 | 1.25 | 1.76 | 1.60 |
| ss_hot | 201.9 | 1.60 | 0.64 | 36.8 | 2.52 | 1.57 | 1.04 | 1.71 |
| ff_cold | 199.3 | 3.26 | 0.70 | 54.3 | 1.26 | 1.23 | 2.69 | 1.32 |
| sf | 201.0 | 2.42 | 0.68 | 44.5 | 1.80 | 1.11 | 1.64 | 1.35 |
| fs | 200.6 | 1.48 | 0.56 | 43.5 | 1.96 | 1.40 | 1.88 | 1.88 |

| Row | Limit | Figure | Status |
|---|---|---|---|
| conveyor_supply | at most 220 uA | 199.3 uA to 201.9 uA | met |
| conveyor_xgain | at most 1 % | 1.48 % to 3.26 % | missed |
| conveyor_zgain | at most 1 %, against -1 | 0.56 % to 0.70 % | met |
| conveyor_xbw | at least 80 MHz | 36.8 MHz at ss_hot | missed |
| conveyor_peak | at least 1.25 | 1.26 at ff_cold | met |
| conveyor_offset | sigma at most 1.1 mV | 3.52 mV | missed |
| conveyor_zmatch | sigma at most 0.2 % | 0.0015 % | met |
| conveyor_settle | at most 1 % | 1.11 % to 1.57 % | missed |

conveyor_zmatch is a row of the project's own (finding 11 of the document "Review table"). Its figure is the mean
of the two Z gains at Y = VCM, at 1 kHz and from a current between the X terminals, away from -1, and its sigma is the de line
of the feedthrough budget ("gimtriode architecture", section "Budgets"). The conveyor_zgain figure at Y = 0.2 V at
ss_hot is -0.9967 for Zp and -0.9935 for Zn (tests/test_conveyor.py).

## Mismatch

The X offset over the 40 samples has a sigma of 3.52 mV against 3.28 mV predicted, 7 % over the prediction. The
prediction sums the threshold mismatch of the pairs, the fold sinks and the PMOS mirrors, each referred to the
input by its gm over the pair's. At the sizes of the record, the mirrors of L = 2 um and the fold sinks carry 52 %
of the variance of the Xp follower and 59 % of the Xn follower's, so a larger pair area lowers the offset little
(section "Attempts").

The Z gain match is 0.0015 % sigma, so the de line of the in1 feedthrough budget comes to almost nothing. On the
multiplier's schematic (40 samples at tt, `signoff run`), feedthrough_in1 is 0.0264 and feedthrough_in2 is 0.0213
at mean plus 3 sigma, against 0.01778. The class-A conveyor gave 0.23 and 0.088. The in1 feedthrough now comes
from the Xn gain, which follows the ratio of the two tails of the difference stage and the gm of its pairs, and
from dG/G of M1 and M1'. The in2 feedthrough follows the X offset, and an X offset of about 2 mV sigma a conveyor
would bring it to the limit. The output common mode stays within 26.1 mV of VCM at mean plus 3 sigma (row
multiplier_out_cm), with the load midpoint driven by three shifters, and the differential output offset has a
sigma of 1.51 mV, 5.6 % of the full-scale product.

## Attempts

The X loop, the offset and the X bandwidth were sized together. Each attempt below was a run of the conveyor
testbench at the five locked corners (tt, ss at 85 C and 1.71 V, ff at -40 C and 1.89 V, sf, fs) on the schematic,
made while the procedure was written. The offset of the attempts is the procedure's prediction, and only the last
was run over 40 samples.

| Attempt | Pairs (W/L, um) | Compensation | Offset (mV) | X bandwidth (MHz) | Peaking (dB) | Ringing (%) |
|---|---|---|---|---|---|---|
| 1 | both 114.8/1, weak inversion, mirror 11.5/4 | crossover at 1.25 x 80 MHz | not predicted | 52.9 to 65.9 | 3.7 to 5.2 | 12.5 to 28.7, slow settling |
| 2 | 30.5/4 and 21.6/8 | crossover at 1.25 x 80 MHz | not predicted | 192 to 270 | 15.9 to 21.0 | 640 to 856, oscillating |
| 3 | 30.5/4 and 18.1/4, mirror at 2.5 uA | crossover at 1.25 x 80 MHz | 3.12 | 107 to 118 | 19.9 to 43.4 | 796 to 850, oscillating |
| 4 | 30.5/4 and 18.1/4, mirror at 5 uA | crossover at 1.25 x 80 MHz | 3.76 | 57.6 to 115 | 23.2 to 30.6 | 235 to 657, oscillating |
| 5 | 32.6/1 and 18.1/4 | crossover at an eighth of the X pole | 3.69 | 36.4 to 40.6 | 1.7 to 2.5 | 0.90 to 2.45 |
| as built | 32.6/1 and 25.95/2, tails on a diode of their own, without cascode | as attempt 5 | 3.28, 3.52 measured | 36.8 to 54.3 | 1.0 to 2.7 | 1.11 to 1.57 |

AC runs at tt on attempt 5 gave a peak of 10 dB on the Xn follower with the crossover at a quarter of the X pole,
4 dB at a sixth and 2 dB at an eighth. An added 0.2 pF on the fold node of the difference stage raised the peak
from 10 dB to 23 dB, and a mirror held still by a large capacitor lowered it to 4 dB, so the fold nodes and the
mirror set the poles that the crossover has to clear, more than the X node. At the row's 1.1 mV target the
procedure gives pairs of 243 um2 each and predicts 2.32 mV, because the mirrors and the fold sinks set the floor,
with a predicted X bandwidth of 17.6 MHz at ss_hot. The offset row would need mirrors and fold sinks of
several times today's area, whose poles would then fall under the crossover. Neither conveyor_offset nor
conveyor_xbw is met, and both stand in signoff/pending with these figures.

## Where the conveyor falls short

The Xn follower loses gain at the ends of the input range, 1.5 % to 3.3 % at VCM + 0.15 V or VCM - 0.15 V, so
conveyor_xgain is missed at every corner. There each pair of the difference stage carries about 90 % of its tail
on one side, and the tables give its gm there at about 40 % of its value at balance, so the loop gain falls. The procedure's input range keeps its 100 mV spare at every locked
corner (116 mV at sf) and is negative at sf, -40 C, 1.71 V. At ss, -40 C, 1.71 V the Xp follower gave a gain of
0.982 at VCM + 0.15 V (tests/test_conveyor.py, a listed miss), while the predicted gate drive of the output device
was 152 mV and the input range 43 mV. The ringing left 50 ns after a 0.1 V step is 1.1 % to 1.6 %.

The supply, Z gain, Z gain match and peak rows are met at every locked corner. conveyor_peak is met with less than
1 % to spare at ff_cold.

## Second bias point

The same procedure sizes designs/multiplier_vcm040.toml, which differs from designs/multiplier.toml only in
VCM = 0.40 V, with no hand edit. Its record predicts a gate-drive margin of -35 mV at ss_hot, which the procedure
prints as a shortfall. The table was made by

    gimtriode size designs/multiplier_vcm040.toml
    gimtriode netlist designs/multiplier_vcm040.toml --build build/vcm040
    for corner in tt ss_hot ff_cold sf fs; do
        python3 -m gimtriode.spice build/vcm040/benches/conveyor.sp --cells build/vcm040/cells --corner $corner
    done

with the supply taken at each corner's own vdd, on the sizes of commit be6d713. At every corner one to three
operating points of the peak search found no solution by true gmin stepping and were found by source stepping,
which ngspice reports as a warning and gimtriode.spice as an error, so each command ended with that error. The
figures below were read from the ngspice logs of those runs, which hold every figure of the bench.

| Corner | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) |
|---|---|---|---|---|---|---|
| tt | 191.7 | 2.34 | 0.60 | 41.1 | 1.93 | 1.60 |
| ss_hot | 192.6 | 2.22 | 0.64 | 38.1 | 2.60 | 1.42 |
| ff_cold | 190.4 | 3.73 | 0.66 | 45.8 | 1.29 | 1.56 |
| sf | 191.9 | 3.44 | 0.67 | 41.3 | 1.85 | 1.46 |
| fs | 191.5 | 1.68 | 0.54 | 40.7 | 2.03 | 1.73 |

At VCM = 0.40 V the supply, Z gain and peak rows are met as at 0.35 V, and the X gain error is 0.2 % to 1.0 %
higher than at 0.35 V, because the pairs run with 50 mV less room under vdd.
