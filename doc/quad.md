# Triode quad

The quad holds the triode devices M1 and M1' of the multiplier. M1 is connected across the X terminals
of conveyor A and M1' across those of conveyor B. Each side is an nfet_01v8_lvt drawn as two parallel
halves of 2 um by 14 um, and the four halves sit in one row in the order M1, M1', M1', M1 between two
dummies. The body of every device is on vss. The gates carry the second input on the DC level VC1, and
the channel ends sit at the core common mode VCM.

The sizes are chosen by `gimtriode size` from the specification and the gm/ID tables, and they stand in
the generated sizing record (designs/multiplier.sizes.toml).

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
| W a side | 4.0 um, as two halves of 2.0 um |
| L | 14 um |
| W/L | 0.286 |
| gate area a side | 56 um2 |
| VCM | 0.35 V |
| VC1 | 1.45 V |

The sizing procedure first takes beta1 from the k target as beta1 = k / (gs R_M2). With k = 0.30 /V,
the load R_M2 = 5 kOhm and the shifter gain gs = 0.8475 that the record gives at tt, beta1 comes to
70.8 uA/V2. The procedure then reads the straight line of the triode conductance through VC1 - 0.15 V
and VC1 + 0.15 V at each length of the gm/ID tables, and takes the shortest length at which the width
for that beta1 gives a side of at least 50 um2, the gate-area floor of the feedthrough budget in
"gimtriode architecture" (section "Budgets"). At 13 um the width comes to two halves of 1.86 um, which
is only 48.4 um2 a side, so the procedure takes 14 um, where the width rounds to two halves of 2.0 um.

The tables are swept at W = 4 um, and the procedure scales their conductance with the width. The drawn
half is 2 um wide, and the kit's model gives it a lower KP. The record predicts beta1 = 70.87 uA/V2 at
tt, while the halves give 68.09 uA/V2 (Table 2), which is 3.9 % less.

## Triode parameters

With a small drain-source voltage the conductance of a side is G = beta (VG - VS - VTn), where
beta = KP W/L. This is equation (1) of "DXCCII-Based Four-Quadrant Analog Multipliers Using Triode
MOSFETs" (Section I) with the source at VS rather than at ground.

The deck tests/cases/quad_hand.sp sweeps the gate of one 2 um by 14 um half with its channel ends
10 mV either side of VS and its body on vss. KP and VTn at VS = VCM are taken from the straight line
through the conductance at VG = 1.30 V and 1.60 V, the gate range of a 0.15 V swing of in2 on VC1. KP is
referred to the W/L of the half, so beta1 of a side is KP times 4/14. Both figures depend on the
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
| tt | tt, 27 C | 238.3 | 464.0 | 538.6 | 43.71 |
| ss_hot | ss, 85 C | 169.8 | 431.2 | 517.0 | 32.72 |
| ff_cold | ff, -40 C | 376.6 | 503.9 | 572.1 | 64.84 |
| sf | sf, 27 C | 239.8 | 432.7 | 511.6 | 46.12 |
| fs | fs, 27 C | 236.9 | 495.5 | 565.6 | 41.31 |
| ss, -40 C | ss, -40 C (crossing) | 354.9 | 547.8 | 609.9 | 56.65 |

## Hand calculation

With in1 and in2 at zero, at tt:

| Quantity | Formula | Value at tt |
|---|---|---|
| beta1 | KP W/L | 68.09 uA/V2 |
| Vov1 | VC1 - VCM - VTn | 0.636 V |
| G1 | beta1 Vov1 | 43.31 uS |
| R_M1 | 1 / G1 | 23.09 kOhm |
| k | gs R_M2 beta1 | 0.29 /V |
| peak current of M1 | in1,d beta1 (Vov1 + in2,d / 2) | 16.06 uA |

k is taken with the shifter gain gs of the sizing record (section "Sizes and bias") and R_M2 = 5 kOhm
("gimtriode architecture", section "Budgets"). At tt it comes to 0.29 /V, slightly below the target of
0.30 /V because the drawn halves have a lower KP than the tables. With R_M2 held at 5 kOhm, k would
run from 0.21 /V at ss_hot to 0.46 /V at ff_cold over the corners of Table 2. The peak current is taken
at the full-scale point in1,d = in2,d = 0.3 V. The level shifters reduce in1,d at the core to gs times
its value at the pins, so the peak figure is an upper bound.

The hand figure G1 is the straight line through the two gate points. The conductance bows 0.9 % above
that line at VC1 (bow_pct of tests/cases/quad_hand.sp), and the quad bench gives G(M1) = 43.71 uS at
tt on the schematic (`signoff sim signoff/multiplier.toml quad --corner tt --schematic`), 0.9 % above
the hand figure. The test tests/test_quad.py holds the hand figure against ngspice .op of the
rendered schematic within 10 %, which catches a factor of 2 and W and L swapped.

Table 2 repeats the calculation at each corner from the parameters of Table 1.

| Corner | beta1 (uA/V2) | Vov1 (V) | G1 by hand (uS) | G1 by ngspice (uS) | R_M1 (kOhm) | peak current (uA) |
|---|---|---|---|---|---|---|
| tt | 68.09 | 0.636 | 43.31 | 43.71 | 23.09 | 16.06 |
| ss_hot | 48.53 | 0.669 | 32.45 | 32.72 | 30.81 | 11.92 |
| ff_cold | 107.60 | 0.596 | 64.15 | 64.84 | 15.59 | 24.09 |
| sf | 68.52 | 0.667 | 45.72 | 46.12 | 21.87 | 16.80 |
| fs | 67.68 | 0.605 | 40.92 | 41.31 | 24.44 | 15.32 |
| ss, -40 C | 101.41 | 0.552 | 56.00 | 56.65 | 17.86 | 21.36 |

The largest peak current is 24.09 uA at ff_cold, below the 64 uA assumed in the supply budget of the
architecture. A class-A floor of 8 x 1.25 x 24.09 uA comes to 241 uA.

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
| sigma of the threshold shift of a half | 1.085 mV (1.031 mV from 5.456 mV um) |
| sigma of G / mean G of a half | 0.214 % |
| overdrive from the slope of G against the threshold shift | 0.508 V, where Vov1 = 0.636 V |

The budget therefore needs 37 um2 a side with the 0.508 V of the model, and 24 um2 with Vov1. The
architecture sets the floor at 50 um2 a side, which leaves room for a beta term in silicon. The area
is reached with a long channel, because beta1 = KP W/L and a wide channel would raise beta1 and the
peak current with it.

With 56 um2 a side, the threshold term comes to 0.203 % (0.162 % with Vov1 in place of 0.508 V). This
leaves 0.146 % root-sum-square for a beta term, which is a beta figure of up to 0.77 % um.

`signoff sim signoff/multiplier.toml quad --corner tt --schematic` runs the 40 samples of the
quad_mismatch row and gives a sigma of 0.204 % for G(M1) / G(M1') - 1, with samples from -0.345 % to
0.430 %. This agrees with the 0.203 % above.

Note that the 0.203 % is 81 % of the sigma of 0.25 % that the feedthrough budget allows. A sigma from
40 samples scatters by about 11 %, and the limit lies 23 % above 0.203 %.

## Extracted quad

On the extracted quad with wire resistance, `signoff run signoff/multiplier.toml` gives G(M1) = 43.53 uS
at tt and 32.62 uS to 64.45 uS over the five locked corners. The row quad_mismatch gives a sigma of
0.212 % over its 40 samples, against the limit of 0.25 %, and the systematic offset of quad_offset is at
most 0.0060 % (at ff_cold), against the limit of 0.05 %.

## Condition (11)

Condition (11) of Section III of the paper keeps M1 and M1' in the triode region. In single-supply form,
with single-ended swings of 0.15 V on both inputs, it reads

    VC1 - |in2|max > VCM + |in1|max + VTn

with VTn at the drain end (VS = VCM + 0.15 V = 0.50 V, body on vss). At VC1 = 1.45 V the margin is
0.80 V - VTn, and the lowest VC1 that leaves 100 mV is 0.75 V + VTn. Table 3 takes VTn from Table 1.

| Corner | VTn at 0.50 V (mV) | Margin at VC1 = 1.45 V (mV) | Lowest VC1 for 100 mV (V) |
|---|---|---|---|
| tt | 538.6 | 261 | 1.29 |
| ss_hot | 517.0 | 283 | 1.27 |
| ff_cold | 572.1 | 228 | 1.32 |
| sf | 511.6 | 288 | 1.26 |
| fs | 565.6 | 234 | 1.32 |
| ss, -40 C | 609.9 | 190 | 1.36 |

Condition (11) holds with more than 100 mV to spare at every locked corner. The least margin of a
locked corner is 228 mV at ff_cold, and the slow-cold crossing of "Design review of the architecture"
(finding 9) keeps 190 mV. The top of the gate swing, VC1 + 0.15 V = 1.60 V, stays below the lowest
vdd of 1.71 V. Table 3 checks the sizing tool by hand at VCM = 0.35 V. The margins that the tool holds,
from the gm/ID tables at the VCM it solves through the shifter, are in "Sizing" (section "Margins").

## Runs

| Run | Command | Figures |
|---|---|---|
| sizing | `gimtriode size designs/multiplier.toml` | W and L of M1 and M1', beta1 and gs in the sizing record |
| single half | `python3 -m gimtriode.spice tests/cases/quad_hand.sp --corner PROCESS --temp T` | Tables 1 to 3 |
| mismatch of halves | `python3 -m gimtriode.spice tests/cases/quad_mm_halves.sp --corner tt_mm --temp 27` | threshold scatter and overdrive |
| quad bench | `signoff sim signoff/multiplier.toml quad --corner tt --schematic` | G(M1) at tt and the 40-sample mismatch on the schematic |
| sign-off | `signoff run signoff/multiplier.toml` | G(M1) over the locked corners, quad_mismatch and quad_offset on the extracted quad |
| comparison | `python3 -m pytest tests/test_quad.py` | hand G1 against ngspice .op within 10 % |
