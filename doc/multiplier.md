# Fully balanced multiplier

The multiplier is the fully balanced form of Section III of "DXCCII-Based Four-Quadrant Analog Multipliers Using
Triode MOSFETs", in single-supply form. In1 is level-shifted onto the Y inputs of two conveyors. M1 sits across
the X terminals of conveyor A and M1' across those of conveyor B, with their gates on in2 about VC1. The Z currents
of both conveyors are summed at the outputs, where the triode load M2 turns them into the output voltage, so that
Vout,d = k in1,d in2,d with k = R_M2 beta1. Each conveyor inverts its Z current, so the Zn outputs are joined at
outp and the Zp outputs at outn. The load midpoint vo is driven by three level shifters of its own from vref, so
that it sinks and sources the conveyors' Z bias errors.

The cell is rendered from gimtriode/templates/multiplier.spice.j2 into cells/multiplier.spice. Its sizes are those
of the sizing record designs/multiplier.sizes.toml, written by `gimtriode size designs/multiplier.toml` from the
specification and the gm/ID tables (document "Sizing"), with the conveyor sized by its own design procedure
(document "DXCCII conveyor"). No size of the cell is typed by hand.

## Ports

| Port | Kind | Use |
|---|---|---|
| in1p, in1n | input | first input, differential about vref; its common mode must equal vref, because any difference reaches the differential output with little attenuation |
| vref | input | DC level of in1, shifted to the core common mode; driven from a low impedance; the sign-off figures are taken with an ideal source |
| in2p, in2n | input | second input, differential about VC1, on the gates of M1 and M1' |
| outp, outn | output | differential output about the core common mode |
| vc2 | input | gate of the load M2, which tunes k |
| ibias | input | 10 uA reference current from vdd |
| vdd, vss | supply | 1.8 V and ground |

## Testbenches

Every bench is rendered from gimtriode/templates with the levels of the sizing record, drives both inputs
differentially through voltage-controlled sources about vref and VC1, loads the outputs with 1 pF, and finds its
operating point without nodesets. `signoff run` and `gimtriode sim` run the same dc and noise benches.

| Testbench | Analyses | Figures |
|---|---|---|
| benches/dc.sp | op, then dc of in1,d from -0.3 V to 0.3 V in 50 mV steps within each 0.1 V step of in2,d | supply_ua, k_per_volt (least-squares fit of k x y over the grid), error_pct (largest distance from the fit over k x 0.09 V2), k_error_pct (against the k target of the sizing record), the operating point |
| benches/noise.sp | noise of v(outp, outn) from 10 kHz to 20 MHz, both inputs at zero | onoise_1mhz_nv, onoise_int_uv |
| benches/ac.sp | ac with in1 driven about in1,d = 0 at in2,d = +0.3 V, then in2 driven about in2,d = 0 at in1,d = +0.3 V | bw_in1_mhz, bw_in2_mhz |
| benches/tune.sp | dc over the four corners of the input grid at five VC2 levels from 1.04 V to 1.8 V | k at each level, k_ratio |
| benches/mismatch.sp | ac at 1 MHz, one mismatch sample a run | feed_in1, feed_in2, offset_mv, out_cm_mv |
| benches/doubler.sp | tran of 1 us, both inputs from one 5 MHz sine of 0.3 V, fourier | second_over_first_db |
| benches/fft.sp | tran of 2 us, a 1 MHz sine of 0.3 V on in1 at in2,d = +0.3 V, fourier | thd_db |
| benches/step.sp | tran of 10 us from a supply ramp of 1 us, then tran of 900 ns with in1,d stepped from 0 to 0.3 V at in2,d of -0.3 V, 0 and +0.3 V | startup_mv, ringing_pct |

The lowest VC2 of the tuning bench keeps the 100 mV spare of condition (12) at the worst locked corner. Below it
M2 cuts off at the full-scale output: at VC2 = 0.94 V, where the condition has no margin left, the outputs
clipped and the fitted k came to 12 /V at tt. The start-up figure is the largest distance of vcm, vo and both
outputs from their .op values over the last microsecond of the first transient. The PMOS bias pb of each conveyor
is pulled down after the ramp only by its replica sink of 4.5 uA, and the tails' bias pn by a unit sink of
2.5 uA. A run of the first transient at tt on the cells of commit be6d713 brought vcm, vo and both outputs within
1 mV of their .op values 3.7 us after the ramp, and within 0.096 mV from 5 us on. The ringing figure is the
peak-to-peak output from 50 ns after each step to 200 ns, over the output step, the worst of the three.

The measurement was checked in three ways. tests/test_prediction.py fits k and the DC error with numpy to the
sweep that the sign-off's dc run at tt wrote and compares them with the bench's own fit within 0.5 %.
tests/test_ac_tune_benches.py compares the sign-off's bw_in1 at its worst corner (23.75 MHz at ss_hot) with a hand
estimate from the output pole 1/(2 pi R_M2 C), with R_M2 from an operating point of the ac bench at that corner and
the 1 pF, which gives 23.20 MHz, combined with the pole of the Y node of the shifters, which errs low. Together they
give 21.89 MHz. The test takes the output pole as an upper bound of the bandwidth, and the sign-off's figure lies
2.4 % above it, so that case is a listed miss of the test. The doubler and fft
benches read 119 dB and -170 dB on behavioural stand-ins in tests/cases (an ideal multiplier fed by one sine and
a linear path), which are test inputs and never part of a signed-off block.

## Sign-off figures

The figures below come from `signoff run signoff/multiplier.toml` on the cells and benches of commit be6d713, on
the schematic, at the locked corners with their passives. The supply is taken at 1.8 V at every corner.

| Corner | Supply (uA) | k (1/V) | DC error (%) | k error (%) | bw in1 (MHz) | bw in2 (MHz) | Noise at 1 MHz (nV/rtHz) | Noise 10 kHz to 20 MHz (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 464.9 | 0.2852 | 2.72 | 4.93 | 29.9 | 34.8 | 49.5 | 321 |
| ss_hot | 468.2 | 0.2749 | 2.71 | 8.38 | 23.8 | 28.8 | 65.9 | 447 |
| ff_cold | 459.6 | 0.2928 | 2.78 | 2.40 | 38.4 | 44.0 | 33.5 | 190 |
| sf | 465.3 | 0.2854 | 1.99 | 4.86 | 30.1 | 34.0 | 48.8 | 316 |
| fs | 464.4 | 0.2851 | 3.34 | 4.98 | 29.6 | 36.1 | 50.1 | 326 |

| Corner | Tuning range | Doubler (dB) | THD (dB) | Ringing (%) | Start-up (mV) |
|---|---|---|---|---|---|
| tt | 6.27 | 91.1 | -36.5 | 9.79 | 0.013 |
| ss_hot | 5.96 | 88.9 | -36.8 | 11.1 | 0.0032 |
| ff_cold | 6.66 | 95.2 | -35.0 | 7.68 | 0.027 |
| sf | 6.12 | 88.6 | -38.1 | 10.0 | 0.0067 |
| fs | 6.45 | 92.7 | -35.0 | 8.41 | 0.0057 |

| Row | Limit | Figure | Status |
|---|---|---|---|
| supply_current | at most 500 uA at 1.8 V | 459.6 uA to 468.2 uA | met |
| bandwidth_in1 | at least 20 MHz | 23.8 MHz at ss_hot | met |
| bandwidth_in2 | at least 20 MHz | 28.8 MHz at ss_hot | met |
| dc_error | at most 3 % | 1.99 % to 3.34 % | missed at fs |
| feedthrough_in1 | at most 0.01778 at mean + 3 sigma | 0.0264 | missed |
| feedthrough_in2 | at most 0.01778 at mean + 3 sigma | 0.0213 | missed |
| noise_1mhz | at most 100 nV/rtHz | 65.9 nV/rtHz at ss_hot | met |
| k_error | at most 25 % | 8.38 % at ss_hot | met |
| noise_integrated | stretch | 190 uV to 447 uV | printed |
| tuning_range | stretch, at least 2 | 5.96 at ss_hot | met |
| doubler | stretch, at least 30 dB | 88.6 dB at sf | met |
| multiplier_thd | stretch, own | -35.0 dB at fs | printed |
| multiplier_settle | at most 1 %, own | 7.68 % to 11.1 % | missed |
| multiplier_startup | at most 1 mV, own | 0.027 mV at ff_cold | met |
| multiplier_out_cm | at most 50 mV at mean + 3 sigma, own | 26.1 mV | met |
| area | stretch | not laid out | open |

The rows hold on the schematic only, because the multiplier is not laid out yet. Every missed row stands in
signoff/pending with its figure.

The sizing record predicted k of 0.301 /V at tt, and the dc bench fits 0.285 /V, 5.2 % low (document "Sizing",
section "Agreement with ngspice"). The issue's schematic of the same form with the class-A conveyor gave a
bandwidth from in1 of 21.1 MHz at ss_hot and 31.6 MHz at tt, k of 0.288 /V to 0.306 /V and noise of 37.5 to
71 nV/rtHz at 1 MHz, close to the figures above, and a supply of 456 uA to 466 uA.

## DC curve families

![DC curve families at tt](dc_families_tt.png)

The plot shows Vout,d against in1,d at each in2,d, and against in2,d at each in1,d of the coarse grid, with the
derivatives below. It was made by `python3 scripts/plot_dc_families.py build/signoff/multiplier/spec/dc/tt/dc.txt
--out doc/dc_families_tt.png --title "dc bench at tt on the schematic"` from the sign-off run above. The slope
against in1,d at in2,d = +/-0.3 V falls from its value at in1,d = 0 by 8.9 % at the end where in1,d has the other
sign and by 2.3 % at the end of the same sign, where the Xn follower of each conveyor loses gain. The derivative
against in2,d has only the 0.1 V steps of the grid.

## Crossings

`signoff sim studies/crossings/multiplier.toml dc --schematic --corner ss_cold,sf_cold,fs_cold,ff_hot,sf_low_supply,sf_hot,ss_hot_low_passives,ff_cold_high_passives`
ran the dc bench over its full grid on the cells of commit be6d713 at the crossings of the specification's ranges
that the locked table leaves out. The study's configuration holds each of them to the DC error row's 3 %. The
input range is the margin that `gimtriode size` predicts for the tails of the conveyors' PMOS pairs (document
"Sizing", section "Margins").

| Crossing | Supply (uA) | k (1/V) | DC error (%) | Predicted input range (mV) |
|---|---|---|---|---|
| ss, -40 C, 1.71 V | 455.4 | 0.2879 | 1.18 | 43 |
| sf, -40 C, 1.71 V | 456.9 | 0.2911 | 15.9 | -30 |
| fs, -40 C, 1.71 V | 455.9 | 0.2888 | 3.48 | 107 |
| ff, 85 C, 1.71 V | 468.2 | 0.2764 | 2.22 | 137 |
| sf, 27 C, 1.71 V | 463.5 | 0.2844 | 1.98 | 27 |
| sf, 85 C, 1.71 V | 467.8 | 0.2755 | 1.42 | 77 |
| ss, 85 C, 1.71 V, low passives | 466.6 | 0.2749 | 2.71 | 146 |
| ff, -40 C, 1.89 V, high passives | 461.7 | 0.2928 | 2.78 | 213 |

The DC error row is missed at two crossings. At sf, -40 C, 1.71 V the predicted input range is negative: the
tails of the Xn difference stage run out of room under vdd at the top of the input range, and the block multiplies
with a DC error of 15.9 %. At fs, -40 C, 1.71 V the DC error is 3.48 %, near the 3.34 % of the locked fs corner.
The passives against the transistors give the same figures as the locked corners with their own passives, because
the dc figures do not depend on the MIM capacitors. The two misses stand in signoff/pending under
gimtriode:study:crossings.

## Where the multiplier falls short

- The DC error misses 3 % at fs (3.34 %). The largest distance from the fit is at in1,d = +/-0.3 V with in2,d of
  the other sign, the end of the conveyors' input range where the Xn follower loses gain (row conveyor_xgain of
  the conveyor).
- Both feedthrough rows miss, set by the conveyors' X offset and Xn gain under mismatch (document "DXCCII
  conveyor", section "Mismatch").
- The bandwidth from in1 holds about in1,d = 0 only. With in1 held at a DC level the X common modes of the two
  conveyors no longer cancel, the response from in1 is not flat, and at in1,d = -0.3 V it fails 20 MHz, so a large
  in1 signal above a few MHz is not multiplied cleanly.
- The output is still moving 50 ns to 200 ns after a step on in1, by 7.68 % to 11.1 % of the step. The
  full-scale step moves Y by 130 mV, and each conveyor's own settling row, for a 0.1 V step, misses at 1.1 % to
  1.6 %.
- The block comes within 1 mV of its operating point 3.7 us after the supply ramp at tt, with pb pulled down by
  4.5 uA in each conveyor. A larger replica branch with a start-up device settled in 1.5 us in a trial at tt,
  ss_hot and ff_cold on an earlier form of the conveyor, but moved outp by 3 mV at ss_hot and would cost an
  estimated 27 uA, so it was not adopted.
