# Sizing

`gimtriode size designs/multiplier.toml` turns the specification of the multiplier into device sizes and levels,
checks conditions (11) and (12) of Section III of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode
MOSFETs" at every corner, and predicts the block's figures. It reads the kit's devices only through the gm/ID
tables in build/gmid (`gimtriode tables`) and the kit's matching figures, and it writes the sizing record
designs/multiplier.sizes.toml beside the specification. The record is generated and committed, so a change of the
tool or the tables that moves a size shows in git, and `make check` stops on it. `gimtriode netlist` and
`gimtriode layout` take every size from the record.

The sizes of the triode quad, the load, the level shifters and the bias mirrors come from the procedure below. The
conveyor's sizes are still typed by hand in the specification (the conveyor of the document "DXCCII conveyor"), and
the record lists them under their own heading as typed sizes.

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
| conveyor.choice, conveyor.sizes | | conveyor topology and its typed sizes |

A specification is refused, and nothing is written, when a key is unknown or missing, a number is not finite, k,
vdd, the load, cout or ibias is not positive, VC1 or VC2 lies above vdd, the triode device is unknown or not an
NMOS device, the conveyor choice does not exist, a conveyor size lies outside the kit's limits, a gm/ID table is
missing, or condition (11) or (12) keeps less than 100 mV at a locked corner.

## Procedure

1. The four level shifters (in1p, in1n, vref and the load midpoint) share the 30 uA row of the supply budget, so
   each carries 7.5 uA. The follower takes three quarters of the variance of the ya - yb line (sigma 0.6 mV for the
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
| input_range | vdd - (VCM + gs x 0.15 V) - Vsg of the PMOS input device - 2 ID/gm of each tail device | printed, with the corners short of 100 mV |
| shifter_sink | VCM - gs x 0.15 V - 2 ID/gm of the shifter's sink | printed, with the corners where it is negative |

VTn is the threshold extrapolated from the steepest slope of the triode conductance, as in the document "Triode
quad" (section "Triode parameters").

## Margins

The record holds each margin at the locked corners and at the crossings. The table below is the record written by
`gimtriode size designs/multiplier.toml`, in V.

| Corner | condition_11 | condition_12 | input_range | shifter_sink |
|---|---|---|---|---|
| tt | 0.2668 | 0.3814 | 0.0169 | 0.05598 |
| ss_hot | 0.2801 | 0.3909 | -0.0399 | 0.04366 |
| ff_cold | 0.2521 | 0.3691 | 0.07837 | 0.06411 |
| sf | 0.2659 | 0.3846 | -0.05015 | 0.07916 |
| fs | 0.2677 | 0.3785 | 0.08451 | 0.03237 |
| ss_cold (ss, -40 C, 1.71 V) | 0.2567 | 0.3689 | -0.09288 | 0.02712 |
| sf_cold (sf, -40 C, 1.71 V) | 0.2536 | 0.3721 | -0.1641 | 0.06913 |
| fs_cold (fs, -40 C, 1.71 V) | 0.2565 | 0.3673 | -0.02898 | 0.02129 |
| ff_hot (ff, 85 C, 1.71 V) | 0.2779 | 0.394 | -0.04455 | 0.07972 |

Conditions (11) and (12) keep more than 100 mV at every corner. The input range keeps less than its 100 mV spare at
every locked corner and is negative at ss_hot, sf and every crossing. The shifter sink keeps a positive margin
everywhere.

## Predictions

k is gs R_M2 beta1. The supply is the sum of ibias, the conveyors' feed branch, the four shifters and twice the
conveyor's current by its mirror ratios. The output pole is 1 / (2 pi R_M2 cout), and the X pole is the gm of the
conveyor's input pair over its Miller capacitor. The bandwidth is the two poles taken together.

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

`gimtriode sim designs/multiplier.toml --corner tt,ff,ss,sf,fs` renders the multiplier, runs a dc deck (in1,d from
-0.3 V to 0.3 V in 50 mV steps within each 0.1 V step of in2,d, supply and the triode devices' conductances by
.op) and a noise deck at 1 MHz at each corner, and prints each figure beside the record's prediction. It judges
nothing against the specification. The table below is that run at the sizes of the record. Each cell is ngspice
over the prediction, with the miss of the prediction.

| Figure | tt | ff_cold | ss_hot | sf | fs |
|---|---|---|---|---|---|
| k (1/V) | 0.2866 / 0.3007 (+4.9 %) | 0.2940 / 0.3119 (+6.1 %) | 0.2766 / 0.2888 (+4.4 %) | 0.2871 / 0.3018 (+5.1 %) | 0.2862 / 0.2995 (+4.6 %) |
| noise at 1 MHz (nV/rtHz) | 53.4 / 55.1 (+3.1 %) | 36.9 / 39.2 (+6.4 %) | 70.6 / 71.1 (+0.6 %) | 52.7 / 54.3 (+3.2 %) | 54.2 / 55.8 (+3.0 %) |
| supply (uA) | 472.3 / 502.0 (+6.3 %) | 468.7 / 502.0 (+7.1 %) | 474.1 / 502.0 (+5.9 %) | 471.3 / 502.0 (+6.5 %) | 473.3 / 502.0 (+6.1 %) |
| G1 (uS) | 43.55 / 46.10 (+5.8 %) | 67.18 / 71.45 (+6.4 %) | 31.94 / 33.85 (+6.0 %) | 44.04 / 46.54 (+5.7 %) | 43.05 / 45.65 (+6.0 %) |
| R_M2 (Ohm) | 5027 / 5006 (-0.4 %) | 3269 / 3311 (+1.3 %) | 6824 / 6724 (-1.5 %) | 4934 / 4919 (-0.3 %) | 5126 / 5096 (-0.6 %) |
| VCM (V) | 0.3528 / 0.3498 (-0.8 %) | 0.3335 / 0.3324 (-0.3 %) | 0.3636 / 0.3590 (-1.3 %) | 0.3758 / 0.3730 (-0.8 %) | 0.3297 / 0.3264 (-1.0 %) |

The same run gave a DC error of 2.53 % to 3.28 % (3.04 % at ss_hot and 3.28 % at fs) and supplies of 468.7 uA to
474.1 uA at each corner's own supply. The locked rows are measured by the multiplier's benches in the sign-off, not
here.

The test tests/test_prediction.py sizes the design afresh, runs the same decks at tt, and holds k and the noise
within 25 %, G1, R_M2 and the supply within 10 %. The planted fault beta_factor_two doubles beta1 of M1 alone in the
k prediction, which a common beta error would not show because it cancels in k, and the test fails on it.

## Known limits of the prediction

- The tables are taken at W = 4 um, and the kit bins its models by width. A 2 um half of M1 has a lower KP than a
  4 um device ("Triode quad", section "Sizes and bias"), so G1 and k are predicted 4 % to 6 % high.
- The supply by mirror ratios is 6 % to 7 % above ngspice, because the conveyor's mirrors carry less than their
  ratios at their drain voltages. The prediction of 502 uA at ff_cold therefore shows a margin of -2 uA against the
  500 uA row, where the run draws 468.7 uA.
- With the typed class-A conveyor, the PMOS input range keeps less than 100 mV at every locked corner (section
  "Margins"). The conveyor's X gain row still holds at Y = VCM + 0.15 V at those corners on its own bench, so
  2 ID/gm overstates what the tail devices need, but the spare that the architecture asks for is not shown. The
  estimate of the X offset (8.6 mV sigma) and of the in1 feedthrough (0.15 at mean plus 3 sigma, from the Z copy by
  gate voltage) show the same conveyor limits as its measured rows.
