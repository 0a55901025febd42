# DXCCII conveyor

Each conveyor holds two voltage followers and copies their output currents to the Z terminals, so that
Xp = Y, Xn = 2 VCM - Y, Izp = Ixp and Izn = Ixn (equation (1) of Section I of "DXCCII-Based Four-Quadrant Analog
Multipliers Using Triode MOSFETs", in single-supply form). The core runs at VCM = 0.35 V, so both followers have
PMOS input pairs. Each X terminal is driven by a class-A common-source output stage inside its follower loop, a
cascoded PMOS source driven by the loop over a fixed cascoded NMOS sink. The Z terminal repeats that stage's
devices with the same gate voltages.

The cell is rendered from gimtriode/templates/dxccii.spice.j2 with the sizes of the table [conveyor.sizes] of
designs/multiplier.toml, which are typed by hand. Every current is mirrored from the 10 uA of ibias through the
nfet_01v8 diode of the role reference. The topology was chosen in the study kept in studies/conveyor (the document
"Conveyor topology study").

## Ports

| Port | Kind | Use |
|---|---|---|
| y | input | follower input, near VCM |
| xp, xn | output | X terminals, Xp = Y and Xn = 2 VCM - Y, M1 across them |
| zp, zn | output | Z terminals, Izp = Ixp and Izn = Ixn |
| vcm | input | core common mode, a gate input |
| ibias | input | 10 uA reference current from vdd |
| vdd, vss | supply | 1.8 V and ground |

## Devices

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
lower, because the output sinks run at less drain-source voltage than the reference diode. tests/test_conveyor.py
holds the two within 10 %.

## Testbench and rows

The conveyor testbench (benches/conveyor.sp) loads the X terminals with side A of the triode quad, gates at VC1,
and holds both Z terminals at VCM. The offset bench (benches/conveyor_offset.sp) holds the same circuit and finds
only the operating point, so that its 40 mismatch samples stay short. Every row is held at every locked corner on
the schematic.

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

## Sign-off figures

The figures below come from `signoff run signoff/multiplier.toml`, on the schematic, at the locked corners with
their passives, with the quad of the sizing record as the X load ("Triode quad", section "Sizes and bias"). The
supply is taken at 1.8 V at every corner.

| Corner | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) | Peaking (dB) | X resistance (Ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 211.6 | 0.28 | 0.106 | 95.3 | 2.02 | 0.16 | 0.44 | 0.61 |
| ss_hot | 213.3 | 0.23 | 0.126 | 71.1 | 2.73 | 0.24 | 0 | 0.87 |
| ff_cold | 208.9 | 0.65 | 0.126 | 126.7 | 1.34 | 0.10 | 1.78 | 0.48 |
| sf | 211.1 | 0.39 | 0.102 | 95.8 | 1.92 | 0.17 | 0.71 | 0.65 |
| fs | 212.1 | 0.25 | 0.112 | 93.4 | 2.13 | 0.15 | 0.06 | 0.59 |

The supply, X gain, Z gain, peak and settling rows are met at every locked corner. The X bandwidth is met at four
corners and missed at ss_hot, where the sign-off takes the MIM capacitance at its high corner and the slow devices
lower the crossover. The study runner (studies/conveyor/bench.py) gave 84.7 MHz there. The least loop margin
(section "Devices") leaves no room to shrink the capacitor. The miss stands open in signoff/pending.

## Mismatch

The offset over the 40 mismatch samples of the sign-off has a sigma of 10.8 mV, far over the 1.1 mV row, because
the smaller mirror and difference pairs that bought the loop its margin match worse. The PMOS mirrors, the pairs
and the fold sinks carry most of it. Input devices large enough for the row would cost the X bandwidth
("Conveyor topology study", section "Offset against bandwidth"). The miss stands open in signoff/pending.

The Z stage repeats the output stage by gate voltage, so the Z gain scatters under mismatch as two output devices
at the same gate voltage do, by 1.7 % to 2 % sigma ("gimtriode architecture", section "Budgets"). The feedthrough
budget allows 0.2 % for the Z gain mismatch of the two conveyors. No row of the conveyor holds the Z gain
mismatch, and the locked feedthrough rows of the multiplier will. The pass-through conveyor of the architecture
takes the Z current from the output device itself (the document "Review table", finding 11).

## Where the input range closes

`python3 studies/conveyor/input_range.py cells/dxccii.spice` sweeps Y upward from VCM at the crossings and reports
the first Y at which a follower's gain leaves 1 %.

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
only 15 mV above VCM, so the block is not yet usable at the low-supply cold corners of the specification's range.
The crossing study stands open in signoff/pending.
