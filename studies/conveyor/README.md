# Conveyor topology study

Two candidate conveyors, a class-AB and a class-A design, were drawn, sized and run on the conveyor testbench at
every locked corner and at the crossings. The class-A candidate was chosen. A second class-A design then reworked
its first stages, and the class-A conveyor as first built took those first stages with a stable loop. That
conveyor was later replaced in the product by the pass-through conveyor of the document "DXCCII conveyor", which
is the conveyor as built. Both round-1 candidates, the second design and the class-A conveyor as first built are
kept here with the generators that wrote them.

| File | Contents |
|---|---|
| class_ab_round1.spice | class-AB candidate, written by class_ab.py from class_ab.json |
| class_a_round1.spice | class-A candidate, written by class_a.py with the parameters of the Makefile |
| class_a_second.spice | second class-A design, written by class_a_second.py with the parameters of the Makefile |
| class_a_built.spice | class-A conveyor as first built, written by class_a_built.py from the product's old template, kept as class_a_built.spice.j2, and the sizes typed for it, kept as class_a_built.toml |
| bench.py | runs the conveyor testbenches of gimtriode/templates on a candidate at each case |
| input_range.py | sweeps Y upward from VCM and reports where each follower's gain leaves 1 % |

`make -C studies/conveyor candidates` writes the four netlists from their generators, and `make -C studies/conveyor
check` compares them with the committed ones. Unless a section names another run, every figure of the tables below
was made by `python3 studies/conveyor/bench.py CANDIDATE [--quad-w W --quad-l L] [--crossings]
[--seeds 40 --offset-only]`, with the kit's tt_mm section and seeds 1 to 40 for the offset. The crossing cases are
run outside CI. Every conveyor kept here copies the X current to Z without inversion, so bench.py renders the
testbenches with z_sign "1", the expected sign of Izp/Ixp.

## Class-AB candidate

The class-AB candidate (class_ab_round1.spice) runs at the quad of W = 8 um, L = 10 um a side, for k near
0.84 /V. Each follower is a PMOS input stage folded into NMOS cascodes, with a floating class-AB control between
the gates of a cascoded PMOS source and an nfet_01v8_lvt sink at X. The Z stage repeats both. Miller capacitors of
about 50 fF run from X to both output gates. Each output stage idles at 12 uA.

| Case | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 154.2 | 2.95 | 15.9 | 32.7 | 6.94 | 0.13 |
| ss, 85 C, 1.71 V | 161.3 | 4.18 | 16.5 | 33.9 | 9.14 | 0.17 |
| ss, 85 C, 1.8 V | 165.7 | 0.79 | 16.9 | 35.6 | 9.38 | 0.16 |
| ff, -40 C, 1.89 V | 144.4 | 3.46 | 15.9 | 29.9 | 4.58 | 0.08 |
| ff, -40 C, 1.8 V | 140.9 | 13.2 | 15.6 | 27.9 | 4.52 | 0.06 |
| sf, 27 C, 1.8 V | 151.4 | 5.64 | 15.7 | 30.4 | 6.50 | 0.13 |
| fs, 27 C, 1.8 V | 157.5 | 1.69 | 16.2 | 35.2 | 7.40 | 0.12 |
| ss, -40 C, 1.71 V | 128.5 | 111 | 38.1 | 24.4 | 2.50 | 0.02 |
| sf, -40 C, 1.71 V | 127.5 | 117 | 73.6 | 20.1 | 2.68 | 0.02 |
| fs, -40 C, 1.71 V | 136.3 | 90.4 | 14.1 | 27.9 | 4.78 | 0.03 |
| ff, 85 C, 1.71 V | 186.8 | 2.08 | 19.3 | 36.4 | 9.43 | 0.05 |

The offset over 40 mismatch samples at tt (`--seeds 40 --offset-only`) has a sigma of 12.6 mV. The floating
class-AB control needs two source-gate voltages of a pfet_01v8 and a saturation voltage below vdd, which left no
headroom at the cold crossings. The Z gain error comes from the sink at X, whose drain reaches 0.2 V while the Z
sink sits at 0.35 V. Its output conductance there is a large share of the load conductance, and the sink carries
the signal current.

## Class-A candidate

The class-A candidate (class_a_round1.spice) runs at a quad of W = 3.9 um, L = 13 um a side, the quad used before
the sizing tool chose the present one, for k of 0.30 /V at tt. Its M1 peak of 25 uA at ff_cold lets every X and Z
stage idle above 1.25 times the peak within the supply. Each follower is a PMOS-input folded cascode. The output
stage is a cascoded PMOS source driven by the loop over a fixed cascoded NMOS sink of 32 uA, and the Z stage
repeats all four devices. The difference stage of the Xn follower has cascoded tails, because plain tails let the
two pair currents follow the 0.15 V between their tail nodes. Each loop is compensated by 0.2 pF of MIM capacitance
from X to the first stage's output, in series with a triode nfet_01v8.

| Case | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 192.6 | 2.08 | 5.05 | 53.5 | 1.93 | 0.07 |
| ss, 85 C, 1.71 V | 194.1 | 1.47 | 14.4 | 49.4 | 2.60 | 0.10 |
| ss, 85 C, 1.8 V | 194.5 | 1.27 | 14.5 | 50.4 | 2.61 | 0.09 |
| ff, -40 C, 1.89 V | 190.1 | 4.82 | 1.49 | 60.0 | 1.28 | 0.34 |
| ff, -40 C, 1.8 V | 189.6 | 5.64 | 1.49 | 59.3 | 1.28 | 0.39 |
| sf, 27 C, 1.8 V | 192.1 | 2.12 | 4.72 | 52.9 | 1.83 | 0.09 |
| fs, 27 C, 1.8 V | 193.1 | 2.11 | 5.43 | 54.5 | 2.03 | 0.09 |
| ss, -40 C, 1.71 V | 190.5 | 16.8 | 1.65 | 62.2 | 1.50 | 0.29 |
| sf, -40 C, 1.71 V | 189.1 | 81.5 | 1.22 | 60.0 | 1.38 | 0.39 |
| fs, -40 C, 1.71 V | 190.4 | 6.83 | 1.69 | 60.9 | 1.45 | 0.38 |
| ff, 85 C, 1.71 V | 192.4 | 1.72 | 11.8 | 46.5 | 2.30 | 0.09 |

The offset over 40 mismatch samples at tt has a sigma of 7.73 mV. The X gain error is the Xn follower's at the top
of the range, where its fold nodes fall near 0.11 V and the fold sinks leave saturation. The Z gain error is again
the sink at X, whose output conductance at 0.2 V is 4 uS to 9 uS against a load conductance 2 G1 of about 95 uS.

## Choice

The class-A candidate was chosen. It meets the supply, peak and settling rows at every locked corner, as the
class-AB candidate does, and it is nearer the limit on every row that both miss. Its Z gain error is 1.5 % to 14 %
against 16 %, its X bandwidth 49 MHz to 60 MHz against 28 MHz to 36 MHz, and its offset 7.7 mV against 12.6 mV.
Its sink carries a fixed current, so the Z gain error is only the sink's output conductance, which a regulated sink
can remove, where the class-AB sink carries the signal. Its step settles at every corner. The price is the scale
factor, 0.30 /V at tt against 0.84 /V, because the class-A floor of 8 x 1.25 times the ff_cold peak of M1 has to
fit the supply with the input stages. The choice and its k were entered in designs/multiplier.toml.

## Second design

The second design (class_a_second.spice) kept the output stages of the class-A candidate and reworked its first
stages with wider difference pairs (32/2) on cascoded tails, fold sinks with a bias of their own at L = 4 um, fold
cascodes biased to lift the fold nodes near 0.35 V, and a cascoded PMOS mirror. It fixed the X gain and tripled
the small-signal bandwidth, but it rings after a step at every corner.

| Case | Supply (uA) | X gain error (%) | X bandwidth (MHz) | Peaking (dB) | Ringing (%) |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 199.4 | 0.28 | 127.9 | 2.57 | 1595 |
| ss, 85 C, 1.71 V | 200.3 | 0.37 | 110.0 | 1.92 | 1472 |
| ff, -40 C, 1.89 V | 197.7 | 0.52 | 152.1 | 4.05 | 1682 |
| sf, 27 C, 1.8 V | 198.9 | 0.50 | 127.1 | 2.74 | 1439 |
| fs, 27 C, 1.8 V | 199.9 | 0.22 | 128.1 | 2.41 | 1615 |

Its offset over 40 samples has a sigma of 4.57 mV. The loop gain showed a shelf near 0 dB from 30 MHz to 70 MHz.
The class-A candidate is stable because its fold sinks sit in the linear region and damp the fold node, which is
the same condition that costs it X gain. No compensation tried (MIM capacitors of 6 um to 28 um a side into the
fold node, through a nulling device or to the output node, fold cascode currents of 3 uA to 14 uA) gave a clean
step above 25 MHz. The figures come from `python3 studies/conveyor/bench.py studies/conveyor/class_a_second.spice
--quad-w 3.9 --quad-l 13` and its `--seeds 40 --offset-only` run. The compensation trials were scratch runs and
are not kept.

## Class-A conveyor as first built

The class-A conveyor as first built (class_a_built.spice) was the product's conveyor until the pass-through
conveyor of the document "DXCCII conveyor" replaced it. Each conveyor holds two voltage followers and copies their
output currents to the Z terminals, so that Xp = Y, Xn = 2 VCM - Y, Izp = Ixp and Izn = Ixn (equation (1) of
Section I of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode MOSFETs", in single-supply form). The core
runs at VCM = 0.35 V, so both followers have PMOS input pairs. Each X terminal is driven by a class-A common-source
output stage inside its follower loop, a cascoded PMOS source driven by the loop over a fixed cascoded NMOS sink.
The Z terminal repeats that stage's devices with the same gate voltages.

The product rendered the cell from the template gimtriode/templates/dxccii.spice.j2 of the time, with the sizes of
the table [conveyor.sizes] of designs/multiplier.toml, which were typed by hand. The template is kept here as
class_a_built.spice.j2 and the table as class_a_built.toml. class_a_built.py renders the one with the other,
mapping each device name to the kit's model name itself, and writes class_a_built.spice. It matches line by line
the cell that the product rendered (cells/dxccii.spice on commit 8998f21), except for its first line, which names
the generator. Every current is mirrored from the 10 uA of ibias through the nfet_01v8 diode of the role reference.
The topology came from the class-A candidate and the second design above.

### Ports

| Port | Kind | Use |
|---|---|---|
| y | input | follower input, near VCM |
| xp, xn | output | X terminals, Xp = Y and Xn = 2 VCM - Y, M1 across them |
| zp, zn | output | Z terminals, Izp = Ixp and Izn = Ixn |
| vcm | input | core common mode, a gate input |
| ibias | input | 10 uA reference current from vdd |
| vdd, vss | supply | 1.8 V and ground |

### Devices

| Role | Device | W (um) | L (um) | Current by ratio (uA) |
|---|---|---|---|---|
| reference | nfet_01v8 | 20 | 2 | 10 |
| bias_sink, bias_diode | nfet_01v8, pfet_01v8 | 8, 20 | 2, 2 | 4 in each of six branches |
| cascode_diode_n, cascode_diode_p, tail_diode | nfet_01v8, pfet_01v8, pfet_01v8 | 2, 1, 4 | 2, 3, 2 | 4 |
| fold_cascode_diode, fold_diode | nfet_01v8 | 0.8, 3.7 | 6, 4 | 4 |
| tail | pfet_01v8 | 40 | 2 | 8 |
| tail_cascode | pfet_01v8 | 60, two in parallel | 1 | 8 |
| pair, difference_pair | pfet_01v8 | 20, 16 | 1, 1 | 4 |
| fold_sink_p, fold_sink_n | nfet_01v8 | 7.4, 11.1 | 4, 4 | 8, 12 |
| fold_cascode | nfet_01v8 | 4 | 1 | 4 |
| mirror, mirror_cascode | pfet_01v8 | 2, 6 | 0.5, 0.5 | 4 |
| out_source, out_cascode | pfet_01v8 | 9, 36 | 0.25, 1 | 36 at idle |
| sink_cascode, sink | nfet_01v8 | 72, 72 | 1, 2 | 36 |
| equaliser_tail, equaliser_pair | pfet_01v8 | 20, 20 | 2, 2 | 4 |
| equaliser_load | nfet_01v8 | 3 | 8 | 2 |
| nulling | nfet_01v8 | 6 | 1 | gate on vdd, triode |
| compensation | cap_mim_m3_1 | 9 | 9 | about 0.16 pF |

Each follower is a PMOS-input folded cascode. The Xp follower has one pair on Y and Xp. The Xn follower is a
difference stage of two 16/1 pairs, on Y and on Xn, each against vcm, whose tails are cascoded by two 60 um devices
in parallel. The folded stage ends in a cascoded PMOS mirror of 2/0.5. The fold sinks have a diode of their own at
L = 4 um and the fold cascodes a bias of their own, which lifts the fold nodes near 0.35 V and keeps the fold sinks
saturated over the whole input range. Each loop is compensated by the MIM capacitor from X to the first stage's
output, in series with a 6/1 nfet held in triode.

The Z sinks are drain-equalised. The X sink's drain swings with X from 0.2 V to 0.5 V while the Z sink sits at
VCM, so a plain copy would follow the X sink only as well as its output conductance allows. Each Z sink cascode is
therefore driven by a small PMOS-input amplifier that holds the drain of the Z bottom device equal to that of the
X bottom device, so both bottom devices see the same gate and drain voltages. The amplifier adds nothing at X and
takes 4 uA. Its loop crosses over at 13 MHz to 19 MHz with 52 to 55 degrees of margin.

Loop margins were taken by injection at the feedback gate, at each locked corner, at three M1 gate levels and at
Y = 0.2 V, 0.35 V and 0.5 V, on the study runs. Crossover lies at 39 MHz to 58 MHz, and the least margin is
36.8 degrees with 5.0 dB of gain margin, on the Xp loop at ff_cold with Y at 0.2 V (47.8 degrees at tt). The
margin scripts were scratch runs and are not kept.

The branches add up to 226 uA by their ratios. The simulated supply at tt (section "Sign-off figures") is 6.4 %
lower, because the output sinks run at less drain-source voltage than the reference diode. While this conveyor was
built, the product's supply model (gimtriode/conveyor.py on commit 8998f21) summed the same branches, and
tests/test_conveyor.py held the model and the simulated supply within 10 % of each other.

### Testbench and rows

The conveyor testbench (gimtriode/templates/conveyor.sp.j2, the product's benches/conveyor.sp) loads the X
terminals with side A of the triode quad, gates at VC1, and holds both Z terminals at VCM. The offset bench
(gimtriode/templates/conveyor_offset.sp.j2) holds the same circuit and finds only the operating point, so that its
40 mismatch samples stay short. bench.py renders both for the study. While this conveyor was built, every row was
held at every locked corner on the schematic.

| Row | Limit | Figure |
|---|---|---|
| conveyor_supply | at most 220 uA at 1.8 V | supply current of one conveyor, ibias included |
| conveyor_xgain | at most 1 % | largest departure of dXp/dY from +1 and of dXn/dY from -1 at Y = VCM and VCM +/- 0.15 V |
| conveyor_zgain | at most 1 % | largest departure of dIzp/dIxp and dIzn/dIxn from 1 at the same points |
| conveyor_xbw | at least 80 MHz | -3 dB frequency of the slower follower, M1 as load |
| conveyor_peak | at least 1.25 | X current at which the X differential falls 10 % short at full scale, over the M1 peak, worse end |
| conveyor_offset | sigma at most 1.1 mV | X differential offset at Y = VCM, 40 samples at tt |
| conveyor_settle | at most 1 % | peak-to-peak X left 50 ns after a 0.1 V step on Y, over the step, at three gate levels |
| conveyor_xres | printed | closed-loop X output resistance at 1 kHz |
| conveyor_xpeak | printed | AC peaking of the X followers, M1 as load |

conveyor_settle is a row of the project's own, from the case "An oscillating conveyor can pass every binding row"
of the document "Review table".

### Sign-off figures

The figures below came from `signoff run signoff/multiplier.toml` on commit 8998f21, on the schematic, at the
locked corners with their passives, with the quad of the sizing record as the X load ("Triode quad", section
"Sizes and bias"). The supply was taken at 1.8 V at every corner.

| Corner | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) | Peaking (dB) | X resistance (Ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 211.6 | 0.28 | 0.106 | 95.3 | 2.02 | 0.16 | 0.44 | 0.61 |
| ss_hot | 213.3 | 0.23 | 0.126 | 71.1 | 2.73 | 0.24 | 0 | 0.87 |
| ff_cold | 208.9 | 0.65 | 0.126 | 126.7 | 1.34 | 0.10 | 1.78 | 0.48 |
| sf | 211.1 | 0.39 | 0.102 | 95.8 | 1.92 | 0.17 | 0.71 | 0.65 |
| fs | 212.1 | 0.25 | 0.112 | 93.4 | 2.13 | 0.15 | 0.06 | 0.59 |

The supply, X gain, Z gain, peak and settling rows were met at every locked corner. The X bandwidth was met at four
corners and missed at ss_hot, where the sign-off takes the MIM capacitance at its high corner and the slow devices
lower the crossover. The study runner (studies/conveyor/bench.py) gave 84.7 MHz there when the conveyor was built,
and `python3 studies/conveyor/bench.py studies/conveyor/class_a_built.spice` now gives 85.2 MHz at ss, 85 C,
1.71 V. The least loop margin (section "Devices") leaves no room to shrink the capacitor. The miss stood open in
signoff/pending while this conveyor was built.

### Mismatch

The offset over the 40 mismatch samples of the sign-off has a sigma of 10.8 mV, far over the 1.1 mV row, because
the smaller mirror and difference pairs that bought the loop its margin match worse. The PMOS mirrors, the pairs
and the fold sinks carry most of it. Input devices large enough for the row would cost the X bandwidth (section
"Offset against bandwidth"). The miss stood open in signoff/pending while this conveyor was built.

The Z stage repeats the output stage by gate voltage, so the Z gain scatters under mismatch as two output devices
at the same gate voltage do, by 1.7 % to 2 % sigma ("gimtriode architecture", section "Budgets"). The feedthrough
budget allows 0.2 % for the Z gain mismatch of the two conveyors. No row of the conveyor held the Z gain mismatch,
which was left to the locked feedthrough rows of the multiplier. The pass-through conveyor that replaced this one
takes the Z current from the output device itself (the document "Review table", finding 11).

### Where the input range closes

`python3 studies/conveyor/input_range.py studies/conveyor/class_a_built.spice` sweeps Y upward from VCM at the
crossings and reports the first Y at which a follower's gain leaves 1 %. The table was first made on the product's
cells/dxccii.spice, which class_a_built.spice repeats but for its first line. input_range.py is left as it was and
still runs on class_a_built.spice, where it gives the same table.

| Case | Xp follower | Xn follower |
|---|---|---|
| tt, 27 C, 1.8 V | above 0.65 V | 0.565 V |
| ss, -40 C, 1.71 V | above 0.65 V | 0.380 V |
| sf, -40 C, 1.71 V | 0.615 V | 0.365 V |
| fs, -40 C, 1.71 V | above 0.65 V | 0.445 V |
| ff, 85 C, 1.71 V | above 0.65 V | 0.585 V |

The Xn follower closes first in every case. Its input Xn falls as Y rises, and at the top of the range its
difference pair on Xn and its cascoded tail run out of headroom below vdd. At tt and ff, 85 C the range reaches
past the full-scale Y of 0.5 V. At the cold crossings at 1.71 V it closes below 0.5 V, and at sf, -40 C, 1.71 V
only 15 mV above VCM, so this conveyor was not usable at the low-supply cold corners of the specification's range.
The crossing study stood open in signoff/pending while this conveyor was built.

## Offset against bandwidth

The offset is set by the PMOS mirrors (about 2 mV each), the Xp pair (1.3 mV) and the fold sinks (about 1 mV).
The mirror's share only falls with more input-pair gm at a fixed mirror pole, and the difference pairs must stay
linear over +/- 0.15 V, which bounds their gm/ID. Input devices of about 250 um2 would be needed for 1.1 mV, which
puts about 1.5 pF on each X node and the output pole near 50 MHz at 36 uA of output current. The offset and
bandwidth rows cannot both be met in this topology without more output-stage current or a trim.
