# Triode quad

The quad holds the triode devices M1 and M1' of the multiplier. M1 is connected across the X terminals
of conveyor A and M1' across those of conveyor B. Each side is an nfet_01v8_lvt drawn as two parallel
halves of 4 um by 10 um, and the four halves sit in one row in the order M1, M1', M1', M1 between two
dummies. The body of every device is on vss. The gates carry the second input on the DC level VC1, and
the channel ends sit at the core common mode VCM.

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
| W a side | 8 um, as two halves of 4 um |
| L | 10 um |
| gate area a side | 80 um2 |
| VCM | 0.35 V |
| VC1 | 1.45 V |

## Triode parameters

With a small drain-source voltage the conductance of a side is G = beta (VG - VS - VTn), where
beta = KP W/L. This is equation (1) of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode
MOSFETs" (Section I) with the source at VS rather than at ground.

The deck tests/cases/quad_hand.sp sweeps the gate of one 4 um half with its channel ends 10 mV either
side of VS and its body on vss. KP and VTn at VS = VCM are taken from the straight line through the
conductance at VG = 1.30 V and 1.60 V, the gate range of a 0.15 V swing of in2 on VC1. KP is referred to
the W/L of the half, so beta1 of a side is KP times 8/10.

The threshold at the drain end (VS = VCM + 0.15 V = 0.50 V) serves condition (11). It is extrapolated
from the point of steepest slope of the conductance, which is the customary extrapolated threshold.
The straight line through 1.30 V and 1.60 V at that end gives 8 mV to 17 mV less at the six corners,
because mobility degradation bends the curve, and would overstate the margin.

The single device has no supply, so the supply voltage of a corner does not enter. Note that in the
kit's sf section the nfet is the fast device, and in fs the slow one.

Table 1 comes from `python3 -m gimtriode.spice tests/cases/quad_hand.sp --corner PROCESS --temp T`.
G1 by ngspice is twice the conductance of the half at VG = 1.45 V (g_half_us).

| Corner | Process, temperature | KP (uA/V2) | VTn at 0.35 V (mV) | VTn at 0.50 V (mV) | G1 by ngspice (uS) |
|---|---|---|---|---|---|
| tt | tt, 27 C | 247.6 | 457.3 | 535.1 | 128.6 |
| ss_hot | ss, 85 C | 177.0 | 427.7 | 511.3 | 96.0 |
| ff_cold | ff, -40 C | 391.3 | 492.0 | 569.5 | 192.7 |
| sf | sf, 27 C | 249.1 | 426.7 | 508.9 | 135.4 |
| fs | fs, 27 C | 246.1 | 488.1 | 561.3 | 121.7 |
| ss, -40 C | ss, -40 C (crossing) | 377.0 | 535.7 | 606.3 | 172.5 |

## Hand calculation

With in1 and in2 at zero, at tt:

| Quantity | Formula | Value at tt |
|---|---|---|
| beta1 | KP W/L | 198.1 uA/V2 |
| Vov1 | VC1 - VCM - VTn | 0.643 V |
| G1 | beta1 Vov1 | 127.3 uS |
| R_M1 | 1 / G1 | 7.86 kOhm |
| k | gs R_M2 beta1 | 0.84 /V |
| peak current of M1 | in1,d beta1 (Vov1 + in2,d / 2) | 47.1 uA |

k is taken with the level-shifter gain gs = 0.85 and R_M2 = 5 kOhm ("gimtriode architecture", sections
"Headroom and the common mode" and "Budgets"), and lies inside the range of 0.5 /V to 1 /V. The peak
current is taken at the full-scale point in1,d = in2,d = 0.3 V. The level shifters reduce in1,d at the
core to gs times its value at the pins, so the peak figure is an upper bound.

The hand figure G1 is the straight line through the two gate points. The conductance bows 1.0 % above
that line at VC1 (bow_pct of tests/cases/quad_hand.sp), and the quad bench gives G(M1) = 128.56 uS at
tt (`signoff sim signoff/multiplier.toml quad --corner tt --schematic`), 1.0 % above the hand figure.
The test tests/test_quad.py holds the hand figure against ngspice .op of the rendered schematic within
10 %, which catches a factor of 2 and W and L swapped.

Table 2 repeats the calculation at each corner from the parameters of Table 1.

| Corner | beta1 (uA/V2) | Vov1 (V) | G1 by hand (uS) | G1 by ngspice (uS) | R_M1 (kOhm) | peak current (uA) |
|---|---|---|---|---|---|---|
| tt | 198.1 | 0.643 | 127.3 | 128.6 | 7.86 | 47.1 |
| ss_hot | 141.6 | 0.672 | 95.2 | 96.0 | 10.50 | 34.9 |
| ff_cold | 313.0 | 0.608 | 190.3 | 192.7 | 5.25 | 71.2 |
| sf | 199.3 | 0.673 | 134.2 | 135.4 | 7.45 | 49.2 |
| fs | 196.9 | 0.612 | 120.5 | 121.7 | 8.30 | 45.0 |
| ss, -40 C | 301.6 | 0.564 | 170.2 | 172.5 | 5.88 | 64.6 |

The largest peak current is 71.2 uA at ff_cold, above the 64 uA assumed in the supply budget of the
architecture. A class-A floor of 8 x 1.25 x 71.2 uA comes to 712 uA.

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
| sigma of the threshold shift of a half | 0.908 mV (0.863 mV from 5.456 mV um) |
| sigma of G / mean G of a half | 0.178 % |
| overdrive from the slope of G against the threshold shift | 0.510 V, where Vov1 = 0.643 V |

The budget therefore needs 37 um2 a side with the 0.510 V of the model, and 23 um2 with Vov1. The
architecture sets the floor at 50 um2 a side, which leaves room for a beta term in silicon. The area
is reached with a long channel, because beta1 = KP W/L and a wide channel would raise beta1 and the
peak current with it.

With 80 um2 a side, the threshold term comes to 0.169 % (0.134 % with Vov1 in place of 0.510 V). This
leaves 0.184 % root-sum-square for a beta term, which is a beta figure of up to 1.16 % um.

`signoff sim signoff/multiplier.toml quad --corner tt --schematic` runs the 40 samples of the
quad_mismatch row and gives a sigma of 0.170 % for G(M1) / G(M1') - 1, with samples from -0.287 % to
0.357 %. This agrees with the 0.169 % above. Note that a sigma from 40 samples scatters by about 11 %.

## Condition (11)

Condition (11) of Section III of the paper keeps M1 and M1' in the triode region. In single-supply form,
with single-ended swings of 0.15 V on both inputs, it reads

    VC1 - |in2|max > VCM + |in1|max + VTn

with VTn at the drain end (VS = VCM + 0.15 V = 0.50 V, body on vss). At VC1 = 1.45 V the margin is
0.80 V - VTn, and the lowest VC1 that leaves 100 mV is 0.75 V + VTn. Table 3 takes VTn from Table 1.

| Corner | VTn at 0.50 V (mV) | Margin at VC1 = 1.45 V (mV) | Lowest VC1 for 100 mV (V) |
|---|---|---|---|
| tt | 535.1 | 265 | 1.29 |
| ss_hot | 511.3 | 289 | 1.26 |
| ff_cold | 569.5 | 231 | 1.32 |
| sf | 508.9 | 291 | 1.26 |
| fs | 561.3 | 239 | 1.31 |
| ss, -40 C | 606.3 | 194 | 1.36 |

Condition (11) holds with more than 100 mV to spare at every locked corner. The least margin of a
locked corner is 231 mV at ff_cold, and the slow-cold crossing of "Design review of the architecture"
(finding 9) keeps 194 mV. The top of the gate swing, VC1 + 0.15 V = 1.60 V, stays below the lowest
vdd of 1.71 V.

## Runs

| Run | Command | Figures |
|---|---|---|
| single half | `python3 -m gimtriode.spice tests/cases/quad_hand.sp --corner PROCESS --temp T` | Tables 1 to 3 |
| mismatch of halves | `python3 -m gimtriode.spice tests/cases/quad_mm_halves.sp --corner tt_mm --temp 27` | threshold scatter and overdrive |
| quad bench | `signoff sim signoff/multiplier.toml quad --corner tt --schematic` | G(M1) at tt and the 40-sample mismatch |
| comparison | `python3 -m pytest tests/test_quad.py` | hand G1 against ngspice .op within 10 % |
