Second review of the plan
=========================

The cases below came from a second reading of the architecture and the specification. Each case that held for
the plan is entered here with what showed it and where its rule now stands. The figures come from
``python3 studies/second_review.py``, which runs small ngspice decks of the kit devices at the corners shown.
When the cases were entered, no part that they bear on was built. The conveyor has been built since, and the
cases below say where it stands. Every other rule is held as an open item of ``signoff/pending`` until its part is
built and meets it.

Mismatch offset in the DC error
-------------------------------

The vref shifter and the in1 shifters set the X voltages of both conveyors through Xp - Xn = 2 (Y - VCM). An
offset between them moves both conveyors in the same sense, so the summed Z current carries a constant term of
about 4 G1 times the offset. The fitted product k x y has no constant term, so the whole of it counts as DC error.
With ideal conveyors and shifters, the kit's triode devices at the sizes of the design and a 5 kOhm load, the DC
error is 0.89 % with no offset and 3.76 % with 1 mV on the vref path, above the 3 % limit. The dc bench has no
mismatch and the feedthrough budget sees only osA - osB, where this term cancels.

Rule: the dc bench gains a project row that holds the DC error over mismatch samples, and the budgets name
osA + osB and the vcm error beside osA - osB. The case stands under the open dc_error row.

An oscillating conveyor can pass every binding row
--------------------------------------------------

Every binding row of the multiplier is found by .dc, .ac or .noise, and each of those finds an equilibrium or a
small-signal response whether or not the loops are stable. The only transient bench is the doubler, a stretch row
at 5 MHz and 10 MHz. No simulation can show this yet, because no conveyor is drawn.

Rule: the conveyor and the multiplier each get a transient step bench at every corner, with a step on in1 at
in2,d of -0.3 V, 0 and +0.3 V, that fails unless the outputs settle without sustained ringing. The conveyor has it
now: its row conveyor_settle holds the ringing left 50 ns after a step on Y, at three gate levels of M1, to 1 % at
every locked corner (docs/conveyor.md). The multiplier's step bench stands under the open transient bench.

The crossing run cannot show the headroom failure
-------------------------------------------------

The crossings were to run the shortest bench, which for the multiplier is .noise at zero input. There Y sits at
VCM, while the input range closes at the top of the swing (Y = VCM + 0.15 V = 0.48 V). A pfet_01v8 of W/L 10/1 at
10 uA with its gate at 0.48 V needs the following source-gate voltage, and leaves the rest of the supply for its
tail.

+-----------------------+----------------------+--------------------+
| Corner                | Vsg at 10 uA         | Left for the tail  |
+=======================+======================+====================+
| tt, 27 C, 1.8 V       | 1.198 V              | 122 mV             |
+-----------------------+----------------------+--------------------+
| ss, -40 C, 1.71 V     | 1.263 V              | -33 mV             |
+-----------------------+----------------------+--------------------+
| ss, 85 C, 1.71 V      | 1.127 V              | 103 mV             |
+-----------------------+----------------------+--------------------+
| fs, -40 C, 1.71 V     | 1.218 V              | 12 mV              |
+-----------------------+----------------------+--------------------+
| sf, -40 C, 1.71 V     | 1.287 V              | -57 mV             |
+-----------------------+----------------------+--------------------+

At ss and sf, -40 C and 1.71 V, the input device cannot stay on at the top of the range, and sf is worse than the
ss crossing that the plan names.

Rule: the crossing runs use the dc bench over its full input grid, and fs and sf at -40 C and 1.71 V are added
to them. The case stands under the open crossing study.

The X stage cannot be repeated to Z as planned
----------------------------------------------

A source follower repeated with the same gate voltage has its source at the Z node, so Z becomes a voltage output
and Izp no longer follows Ixp. A complementary follower cannot be biased at X near 0.35 V, since a pfet_01v8
needs about 1.0 V to 1.2 V of Vsg and its gate would sit below ground. Repeating the gate voltages copies the
current only for common-source devices, whose open-loop output impedance is high.

Rule: the X stage is a common-source stage inside the follower loop, repeated to Z by its gate voltages. The X
impedance is budgeted closed-loop, with the X bandwidth and the phase margin at ss_hot, in place of an open-loop
impedance. The conveyor is built this way (docs/conveyor.md): a loop-driven PMOS source over a fixed NMOS sink,
both repeated to Z. Its closed-loop X resistance and AC peaking are printed at every corner, and the margin shows
in the settling row. The X bandwidth row is still missed and stands in signoff/pending.
