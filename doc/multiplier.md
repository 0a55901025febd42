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
| in1p, in1n | input | first input, differential about vref |
| vref | input | DC level of in1, shifted to the core common mode |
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
| benches/ac.sp | ac with in1 driven at in2,d = +0.3 V, then in2 driven at in1,d = +0.3 V | bw_in1_mhz, bw_in2_mhz |
| benches/tune.sp | dc over the four corners of the input grid at five VC2 levels from 1.04 V to 1.8 V | k at each level, k_ratio |
| benches/mismatch.sp | ac at 1 MHz, one mismatch sample a run | feed_in1, feed_in2, offset_mv, out_cm_mv |
| benches/doubler.sp | tran of 1 us, both inputs from one 5 MHz sine of 0.3 V, fourier | second_over_first_db |
| benches/fft.sp | tran of 2 us, a 1 MHz sine of 0.3 V on in1 at in2,d = +0.3 V, fourier | thd_db |
| benches/step.sp | tran of 10 us from a supply ramp of 1 us, then tran of 900 ns with in1,d stepped from 0 to 0.3 V at in2,d of -0.3 V, 0 and +0.3 V | startup_mv, ringing_pct |

The lowest VC2 of the tuning bench keeps the 100 mV spare of condition (12) at the worst locked corner. Below it
M2 cuts off at the full-scale output: at VC2 = 0.94 V, where the condition has no margin left, the outputs
clipped and the fitted k came to 12 /V at tt. The start-up figure is the largest distance of vcm, vo and both
outputs from their .op values over the last microsecond of the first transient. The PMOS bias pb of each conveyor
is pulled down after the ramp only by its replica sink of 4.5 uA, so the block reaches its operating point about
4 us after the ramp at tt (a run to 20 us, 0.13 mV from the .op values after 5 us). The ringing figure is the
peak-to-peak output from 50 ns after each step to 200 ns, over the output step, the worst of the three.

The measurement was checked in three ways. tests/test_prediction.py fits k and the DC error with numpy to the
sweep that the sign-off's dc run at tt wrote and compares them with the bench's own fit within 0.5 %.
tests/test_ac_tune_benches.py compares the sign-off's bw_in1 at its worst corner (21.38 MHz at ss_hot) with a hand
estimate from the output pole 1/(2 pi R_M2 C), with R_M2 from an operating point of the ac bench at that corner and
the 1 pF, which gives 23.20 MHz and errs high, combined with the pole of the Y node of the shifters, which errs low.
Together they give 21.11 MHz. The doubler and fft
benches read 119 dB and -170 dB on behavioural stand-ins in tests/cases (an ideal multiplier fed by one sine and
a linear path), which are test inputs and never part of a signed-off block.

## Sign-off figures

The figures below come from `signoff run signoff/multiplier.toml` on the working tree after commit 7919dde, on the
schematic, at the locked corners with their passives, except the step bench, which was run by `signoff sim
signoff/multiplier.toml step --schematic` after its start-up window was moved to the end of a 10 us run. The
supply is taken at 1.8 V at every corner.

| Corner | Supply (uA) | k (1/V) | DC error (%) | k error (%) | bw in1 (MHz) | bw in2 (MHz) | Noise at 1 MHz (nV/rtHz) | Noise 10 kHz to 20 MHz (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 459.7 | 0.2841 | 3.49 | 5.31 | 26.2 | 31.3 | 56.4 | 379 |
| ss_hot | 463.1 | 0.2739 | 2.46 | 8.71 | 21.4 | 27.1 | 72.6 | 487 |
| ff_cold | 454.4 | 0.2915 | 4.08 | 2.85 | 32.3 | 39.1 | 40.4 | 254 |
| sf | 460.2 | 0.2847 | 3.98 | 5.10 | 27.0 | 32.4 | 55.2 | 358 |
| fs | 459.2 | 0.2836 | 5.58 | 5.47 | 25.2 | 31.6 | 57.8 | 397 |

| Corner | Tuning range | Doubler (dB) | THD (dB) | Ringing (%) | Start-up (mV) |
|---|---|---|---|---|---|
| tt | 6.27 | 86.0 | -38.1 | 27.6 | 0.0015 |
| ss_hot | 5.96 | 79.4 | -39.9 | 31.9 | 0.0020 |
| ff_cold | 6.65 | 93.8 | -35.3 | 18.7 | 0.011 |
| sf | 6.12 | 79.7 | -32.6 | 19.3 | 0.016 |
| fs | 6.44 | 87.7 | -33.9 | 39.1 | 0.0019 |

| Row | Limit | Figure | Status |
|---|---|---|---|
| supply_current | at most 500 uA at 1.8 V | 454.4 uA to 463.1 uA | met |
| bandwidth_in1 | at least 20 MHz | 21.4 MHz at ss_hot | met |
| bandwidth_in2 | at least 20 MHz | 27.1 MHz at ss_hot | met |
| dc_error | at most 3 % | 2.46 % to 5.58 % | missed |
| feedthrough_in1 | at most 0.01778 at mean + 3 sigma | 0.0356 | missed |
| feedthrough_in2 | at most 0.01778 at mean + 3 sigma | 0.0355 | missed |
| noise_1mhz | at most 100 nV/rtHz | 72.6 nV/rtHz at ss_hot | met |
| k_error | at most 25 % | 8.71 % at ss_hot | met |
| noise_integrated | stretch | 254 uV to 487 uV | printed |
| tuning_range | stretch, at least 2 | 5.96 at ss_hot | met |
| doubler | stretch, at least 30 dB | 79.4 dB at ss_hot | met |
| multiplier_thd | stretch, own | -32.6 dB at sf | printed |
| multiplier_settle | at most 1 %, own | 18.7 % to 39.1 % | missed |
| multiplier_startup | at most 1 mV, own | 0.016 mV at sf | met |
| multiplier_out_cm | at most 50 mV at mean + 3 sigma, own | 23.6 mV | met |
| area | stretch | not laid out | open |

The rows hold on the schematic only, because the multiplier is not laid out yet. Every missed row stands in
signoff/pending with its figure.

The sizing record predicted k of 0.300 /V at tt, and the dc bench fits 0.284 /V, 5.3 % low (document "Sizing",
section "Agreement with ngspice"). The issue's schematic of the same form with the class-A conveyor gave a
bandwidth from in1 of 21.1 MHz at ss_hot and 31.6 MHz at tt, k of 0.288 /V to 0.306 /V and noise of 37.5 to
71 nV/rtHz at 1 MHz, close to the figures above. The supply is lower (454 uA to 463 uA against 456 uA to 466 uA)
because the pass-through conveyor was sized into its own supply share.

## DC curve families

![DC curve families at tt](dc_families_tt.png)

The plot shows Vout,d against in1,d at each in2,d, and against in2,d at each in1,d of the coarse grid, with the
derivatives below. It was made by `python3 scripts/plot_dc_families.py build/signoff/multiplier/spec/dc/tt/dc.txt
--out doc/dc_families_tt.png --title "dc bench at tt on the schematic"` from the sign-off run above. The slope
against in1,d at in2,d = +/-0.3 V falls by 4.5 % and 7 % from its value at in1,d = 0 to the two ends of the
range, where the Xn follower of each conveyor loses gain. The
derivative against in2,d has only the 0.1 V steps of the grid.

## Crossings

`signoff sim studies/crossings/multiplier.toml dc --schematic --corner ss_cold,sf_cold,fs_cold,ff_hot,ss_hot_low_passives,ff_cold_high_passives`
ran the dc bench over its full grid at the crossings of the specification's ranges. The input range is the
margin that `gimtriode size` predicts for the conveyors' PMOS input pairs (document "Sizing", section "Margins").

| Crossing | Supply (uA) | k (1/V) | DC error (%) | Predicted input range (mV) |
|---|---|---|---|---|
| ss, -40 C, 1.71 V | 450.4 | 0.2895 | 26.2 | -175 |
| sf, -40 C, 1.71 V | 451.7 | 0.3467 | 146 | -243 |
| fs, -40 C, 1.71 V | 450.8 | 0.2869 | 4.04 | -116 |
| ff, 85 C, 1.71 V | 463.0 | 0.2751 | 2.62 | -132 |
| ss, 85 C, 1.71 V, low passives | 461.5 | 0.2739 | 2.46 | -125 |
| ff, -40 C, 1.89 V, high passives | 456.5 | 0.2915 | 4.08 | -5 |

The block stops working at ss and sf at -40 C and 1.71 V, where the PMOS input pairs of the conveyors run out of
headroom under vdd, as the input range predicts. The passives against the transistors give the same figures as the
locked corners with their own passives, because the dc figures do not depend on the MIM capacitors. The crossings
stand in signoff/pending under gimtriode:study:crossings.

## Where the multiplier falls short

- The DC error misses 3 % at four of five corners. The largest distance from the fit is at in1,d = +/-0.3 V with
  in2,d of the other sign, the end of the conveyors' input range where the Xn follower loses gain (row
  conveyor_xgain of the conveyor).
- Both feedthrough rows miss, set by the conveyors' X offset and Xn gain under mismatch (document "DXCCII
  conveyor", section "Mismatch").
- The output is still moving 50 ns to 200 ns after a step on in1, by 18.7 % to 39.1 % of the step. A run of the
  step bench's second transient at tt showed the Xn outputs of both conveyors ringing after the full-scale step,
  which moves Y by 130 mV: 10 mV and 16 mV peak to peak from 150 ns to 300 ns, most on the conveyor whose Xn sits
  at the top of its range (0.48 V), while the Xp outputs moved about 3 mV. Each conveyor's own settling row,
  for a 0.1 V step, misses at 2.0 % to 2.8 %.
- The block reaches its operating point about 4 us after the supply ramp, set by the 4.5 uA that pulls pb down in
  each conveyor. A larger replica branch with a start-up device settled in 1.5 us in a trial at tt, ss_hot and
  ff_cold, but moved outp by 3 mV at ss_hot and would cost an estimated 27 uA, so it was not adopted.
