# Triode quad

The quad holds the triode devices M1 and M1' of the multiplier. M1 is connected across the X terminals
of conveyor A and M1' across those of conveyor B. Each side is an nfet_01v8_lvt drawn as two parallel
halves of 1.95 um by 13 um, and the four halves sit in one row in the order M1, M1', M1', M1 between two
dummies. The body of every device is on vss. The gates carry the second input on the DC level VC1, and
the channel ends sit at the core common mode VCM.

The sides were 8 um by 10 um until the conveyor topology study chose class-A X and Z stages. These
stages idle above 1.25 times the M1 peak at ff_cold, so the peak of M1 had to come down while the gate
area stays above the floor of 50 um2 a side. A W/L of 0.30 at L = 13 um brings the peak down to about
a third and keeps 50.7 um2 a side.

## Ports

| Port | Use |
|---|---|
| g1, g1p | gates of M1 and M1', VC1 plus in2p and VC1 plus in2n |
| xpa, xna | channel ends of M1, the X terminals of conveyor A |
| xpb, xnb | channel ends of M1', the X terminals of conveyor B |
| vss | body of every half and both dummies |

## Sizes and bias

| Quantity | Value |
|---|---|
| device | nfet_01v8_lvt |
| W a side | 3.9 um, as two halves of 1.95 um |
| L | 13 um |
| W/L | 0.30 |
| gate area a side | 50.7 um2 |
| VCM | 0.35 V |
| VC1 | 1.45 V |

## Triode parameters

With a small drain-source voltage the conductance of a side is G = beta (VG - VS - VTn), where
beta = KP W/L. This is equation (1) of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode
MOSFETs" (Section I) with the source at VS rather than at ground.

The deck tests/cases/quad_hand.sp sweeps the gate of one 1.95 um by 13 um half with its channel ends
10 mV either side of VS and its body on vss. KP and VTn at VS = VCM are taken from the straight line
through the conductance at VG = 1.30 V and 1.60 V, the gate range of a 0.15 V swing of in2 on VC1. KP is
referred to the W/L of the half, so beta1 of a side is KP times 3.9/13. Both figures depend on the
size of the half in the kit's model, so they must be taken again whenever the half is resized.

The threshold at the drain end (VS = VCM + 0.15 V = 0.50 V) serves condition (11). It is extrapolated
from the point of steepest slope of the conductance, which is the customary extrapolated threshold.
The straight line through 1.30 V and 1.60 V at that end gives 6 mV to 18 mV less at the six corners,
because mobility degradation bends the curve, and would overstate the margin.

The single device has no supply, so the supply voltage of a corner does not enter. Note that in the
kit's sf section the nfet is the fast device, and in fs the slow one.

Table 1 comes from `python3 -m gimtriode.spice tests/cases/quad_hand.sp --corner PROCESS --temp T`.
G1 by ngspice is twice the conductance of the half at VG = 1.45 V (g_half_us).

| Corner | Process, temperature | KP (uA/V2) | VTn at 0.35 V (mV) | VTn at 0.50 V (mV) | G1 by ngspice (uS) |
|---|---|---|---|---|---|
| tt | tt, 27 C | 237.9 | 464.3 | 538.9 | 45.78 |
| ss_hot | ss, 85 C | 169.4 | 431.6 | 517.4 | 34.25 |
| ff_cold | ff, -40 C | 376.0 | 504.2 | 572.3 | 67.94 |
| sf | sf, 27 C | 239.4 | 433.0 | 511.8 | 48.31 |
| fs | fs, 27 C | 236.4 | 495.9 | 566.0 | 43.26 |
| ss, -40 C | ss, -40 C (crossing) | 353.9 | 548.3 | 610.2 | 59.26 |

## Hand calculation

With in1 and in2 at zero, at tt:

| Quantity | Formula | Value at tt |
|---|---|---|
| beta1 | KP W/L | 71.36 uA/V2 |
| Vov1 | VC1 - VCM - VTn | 0.636 V |
| G1 | beta1 Vov1 | 45.36 uS |
| R_M1 | 1 / G1 | 22.05 kOhm |
| k | gs R_M2 beta1 | 0.30 /V |
| peak current of M1 | in1,d beta1 (Vov1 + in2,d / 2) | 16.82 uA |

k is taken with the level-shifter gain gs = 0.85 and R_M2 = 5 kOhm ("gimtriode architecture", sections
"Headroom and the common mode" and "Budgets"). At tt it comes to 0.30 /V, which is below the earlier
range of 0.5 /V to 1 /V. Over the corners of Table 2 it runs from 0.22 /V at ss_hot to 0.48 /V at
ff_cold. The peak current is taken at the full-scale point in1,d = in2,d = 0.3 V. The level shifters
reduce in1,d at the core to gs times its value at the pins, so the peak figure is an upper bound.

The hand figure G1 is the straight line through the two gate points. The conductance bows 0.9 % above
that line at VC1 (bow_pct of tests/cases/quad_hand.sp), and the quad bench gives G(M1) = 45.78 uS at
tt on the schematic (`signoff sim signoff/multiplier.toml quad --corner tt --schematic`), 0.9 % above
the hand figure. On the extracted quad, `signoff run signoff/multiplier.toml` gives G(M1) = 45.66 uS at
tt and 34.19 uS to 67.69 uS over the five locked corners. The test tests/test_quad.py holds the hand
figure against ngspice .op of the rendered schematic within 10 %, which catches a factor of 2 and W and
L swapped.

Table 2 repeats the calculation at each corner from the parameters of Table 1.

| Corner | beta1 (uA/V2) | Vov1 (V) | G1 by hand (uS) | G1 by ngspice (uS) | R_M1 (kOhm) | peak current (uA) |
|---|---|---|---|---|---|---|
| tt | 71.36 | 0.636 | 45.36 | 45.78 | 22.05 | 16.82 |
| ss_hot | 50.83 | 0.668 | 33.97 | 34.25 | 29.43 | 12.48 |
| ff_cold | 112.81 | 0.596 | 67.21 | 67.94 | 14.88 | 25.24 |
| sf | 71.81 | 0.667 | 47.90 | 48.31 | 20.88 | 17.60 |
| fs | 70.93 | 0.604 | 42.85 | 43.26 | 23.34 | 16.05 |
| ss, -40 C | 106.17 | 0.552 | 58.58 | 59.26 | 17.07 | 22.35 |

The largest peak current is 25.24 uA at ff_cold, below the 64 uA assumed in the supply budget of the
architecture. A class-A floor of 8 x 1.25 x 25.24 uA comes to 252 uA.

## Matching

The in1 feedthrough budget allows a sigma of 0.25 % for dG/G, the conductance mismatch of M1 and M1'.
To first order

    dG/G = dVT / Vov + dbeta / beta

The kit's mismatch for nfet_01v8_lvt is a threshold shift alone, with a sigma of 5.456 mV um / sqrt(W L)
for each device (the Pelgrom figure of about 5.5 mV um), so the beta term is zero in simulation. For two
sides of gate area W L each

    sigma(dG/G) = sqrt(2) A_VT / (sqrt(W L) Vov),    so    W L >= 2 (A_VT / (0.0025 Vov))^2

A threshold shift moves the conductance more than the gate slope predicts, because the mobility
degradation of the model rises with the threshold as well as with the gate. The deck
tests/cases/quad_mm_halves.sp places 100 halves at the bias of the quad, and
`python3 -m gimtriode.spice tests/cases/quad_mm_halves.sp --corner tt_mm --temp 27` gives:

| Figure | Value |
|---|---|
| sigma of the threshold shift of a half | 1.141 mV (1.084 mV from 5.456 mV um) |
| sigma of G / mean G of a half | 0.225 % |
| overdrive from the slope of G against the threshold shift | 0.507 V, where Vov1 = 0.636 V |

The budget therefore needs 37 um2 a side with the 0.507 V of the model, and 24 um2 with Vov1. The
architecture sets the floor at 50 um2 a side, which leaves room for a beta term in silicon. The area
is reached with a long channel, because beta1 = KP W/L and a wide channel would raise beta1 and the
peak current with it.

With 50.7 um2 a side, the threshold term comes to 0.214 % (0.170 % with Vov1 in place of 0.507 V). This
leaves 0.130 % root-sum-square for a beta term, which is a beta figure of up to 0.65 % um.

`signoff sim signoff/multiplier.toml quad --corner tt --schematic` runs the 40 samples of the
quad_mismatch row and gives a sigma of 0.215 % for G(M1) / G(M1') - 1, with samples from -0.363 % to
0.452 %. On the extracted quad, `signoff run signoff/multiplier.toml` gives a sigma of 0.214 % over the
40 samples and a systematic offset (quad_offset) of at most 0.0062 % at ff_cold with wire resistance,
against the limit of 0.05 %. Both sigmas agree with the 0.214 % above.

Note that the 0.214 % is 86 % of the sigma of 0.25 % that the feedthrough budget allows. A sigma from
40 samples scatters by about 11 %, and the limit lies 17 % above 0.214 %.

## Condition (11)

Condition (11) of Section III of the paper keeps M1 and M1' in the triode region. In single-supply form,
with single-ended swings of 0.15 V on both inputs, it reads

    VC1 - |in2|max > VCM + |in1|max + VTn

with VTn at the drain end (VS = VCM + 0.15 V = 0.50 V, body on vss). At VC1 = 1.45 V the margin is
0.80 V - VTn, and the lowest VC1 that leaves 100 mV is 0.75 V + VTn. Table 3 takes VTn from Table 1.

| Corner | VTn at 0.50 V (mV) | Margin at VC1 = 1.45 V (mV) | Lowest VC1 for 100 mV (V) |
|---|---|---|---|
| tt | 538.9 | 261 | 1.29 |
| ss_hot | 517.4 | 283 | 1.27 |
| ff_cold | 572.3 | 228 | 1.32 |
| sf | 511.8 | 288 | 1.26 |
| fs | 566.0 | 234 | 1.32 |
| ss, -40 C | 610.2 | 190 | 1.36 |

Condition (11) holds with more than 100 mV to spare at every locked corner. The least margin of a
locked corner is 228 mV at ff_cold, and the slow-cold crossing of "Design review of the architecture"
(finding 9) keeps 190 mV. The top of the gate swing, VC1 + 0.15 V = 1.60 V, stays below the lowest
vdd of 1.71 V.

## Runs

| Run | Command | Figures |
|---|---|---|
| single half | `python3 -m gimtriode.spice tests/cases/quad_hand.sp --corner PROCESS --temp T` | Tables 1 to 3 |
| mismatch of halves | `python3 -m gimtriode.spice tests/cases/quad_mm_halves.sp --corner tt_mm --temp 27` | threshold scatter and overdrive |
| quad bench | `signoff sim signoff/multiplier.toml quad --corner tt --schematic` | G(M1) at tt and the 40-sample mismatch on the schematic |
| sign-off | `signoff run signoff/multiplier.toml` | G(M1) over the locked corners, quad_mismatch and quad_offset on the extracted quad |
| comparison | `python3 -m pytest tests/test_quad.py` | hand G1 against ngspice .op within 10 % |
