Review table
============

Every finding of "Design review of the architecture" and every case of the second review of the plan is entered
here once. Rows 1 to 15 carry the finding numbers of "Design review of the architecture". The last four rows are
the cases of the second review, which came from a second reading of the architecture and the specification. Where
the test is not built yet, the row names the part that will carry it or the open row of signoff/pending that
stands for it.

A case is of high severity when it breaks a locked row, the sign-off or a release, of medium severity when it
breaks a row of the project's own or a budget margin, and of low severity when it is a fault of the documents or a
gap in the tests.

.. list-table::
   :header-rows: 1
   :widths: 10 27 7 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Eight class-A X and Z stages idling above the ff_cold peak of M1 need 442 uA to 514 uA, over the 500 uA
       supply row before any input pair.
     - high
     - The class-A conveyor was chosen ("Conveyor topology study", section "Choice"), and k was lowered in
       designs/multiplier.toml until the class-A floor fits ("Triode quad", section "Hand calculation").
     - conveyor_supply and conveyor_peak, met at every locked corner on the schematic ("DXCCII conveyor", section
       "Sign-off figures"). The locked row stands open as multiplier:spec:supply_current.
   * - 2
     - A PMOS pair with its input at 0.70 V keeps 0.2 uA of a 20 uA tail at ss, -40 C, 1.71 V.
     - high
     - The core runs at VCM near 0.35 V with PMOS input pairs, fed by matched NMOS source followers from
       mid-supply. ``gimtriode size`` checks the PMOS input range beside conditions (11) and (12).
     - conveyor_xgain at Y = VCM and VCM +/- 0.15 V, met at every locked corner. The input range keeps less than
       its 100 mV spare ("Sizing", section "Margins"), which stands under multiplier:spec:conveyor_*. The
       crossings stand open as gimtriode:study:crossings.
   * - 3
     - A common-source X stage leaves R_M1 at X, so M1 of 50 um2 or more puts the X pole near 36 MHz.
     - high
     - The X stage drives X inside the follower loop, and the X impedance is budgeted closed-loop (row "The X
       stage cannot be repeated to Z as planned").
     - conveyor_xbw at every locked corner, missed at ss_hot ("DXCCII conveyor", section "Sign-off figures"),
       open as multiplier:spec:conveyor_xbw/schematic. The locked row stands open as
       multiplier:spec:bandwidth_in1.
   * - 4
     - M1 of 5 um by 6 um gave 0.0161 at mean plus 3 sigma alone, and with the Z gain added 9 of 10 sets of 40
       failed. The in2 formula was over 0.3 V where it is over 0.6 V.
     - high
     - Each feedthrough is budgeted at 80 % of the limit, with dG/G at 0.25 % sigma (M1 of 50 um2 or more a side)
       and the Z gain at 0.2 %. The in2 formula is corrected.
     - quad_mismatch on the extracted quad, met ("Triode quad", section "Extracted quad"). conveyor_offset is
       missed (row 12). The locked rows stand open as multiplier:spec:feedthrough_in1 and
       multiplier:spec:feedthrough_in2.
   * - 5
     - A doubled beta common to every triode device leaves k unchanged and moves the noise by 13 % to 17 %, so the
       planted fault passes its test.
     - high
     - The patch doubles beta1 of M1 alone in the k prediction, and the prediction test also compares G1 and R_M2
       with ngspice .op.
     - The fault beta_factor_two of signoff/multiplier.toml, which runs tests/test_prediction.py ("Sizing",
       section "Agreement with ngspice").
   * - 6
     - A model of k and offsets alone differs from a netlist with a 2 % residual by more than the 1 % of the
       comparison, though that netlist meets dc_error.
     - medium
     - The model holds a DC surface fitted to the extracted DC grid and is compared on the same grid.
     - Not built yet. The model comparison test comes with the Verilog-A view, open as
       gimtriode:view:verilog_a.
   * - 7
     - The plan allowed a release only from an empty list, which blocked the first releases.
     - low
     - The stages are milestones. A release is cut by signoff's --release run on every configuration, with the
       list empty or holding only rows recorded as out of reach.
     - Not built yet. A release target that runs signoff --release on every configuration comes with the first
       release. No row of signoff/pending stands for it.
   * - 8
     - ``gimtriode netlist`` wrote into cells/, so [[rebuilt]] compared each committed view with itself and a
       template change that was never committed passed.
     - high
     - Every generator writes into build/, and only ``make views`` copies build/ into cells/, benches/ and layout/.
     - The step "committed files unchanged" of ``make check``, and the [[rebuilt]] entries of
       signoff/multiplier.toml. The LEF view stands open as gimtriode:view:lef.
   * - 9
     - VTn of nfet_01v8_lvt at Vsb = 0.6 V is 0.628 V at ss, -40 C against 0.535 V at ss, 85 C, so tables at the
       locked corners alone pass a VCM that fails condition (11) at the cold crossing.
     - medium
     - Tables are built for each process at -40 C, 27 C and 85 C, and the sizing refuses to size when a table it
       needs is missing.
     - tests/test_gmid.py compares table points at ss, -40 C with ngspice .op, and tests/test_size_command.py
       sizes with the ss, -40 C table of nfet_01v8_lvt missing and must write nothing. The margins at the
       crossings are in "Sizing", section "Margins".
   * - 10
     - With M2 returned to the conveyors' vcm, the operating point, a dc sweep of vdd and a supply ramp all ended
       latched with vcm at 0.68 V and both Xn near vdd.
     - high
     - The load midpoint vo is driven by a fourth matched shifter from vref. The benches built so far find their
       operating point without nodesets.
     - Not built yet. The multiplier benches will carry the start-up row (supply ramp, outputs and vcm reach the
       operating point) and the step bench, which stands open as gimtriode:bench:transient_fft.
   * - 11
     - Z stages that repeat the X stages by gate voltage differ in current by 1.7 % to 2 % sigma. Over 40
       samples at tt the in1 feedthrough came to 0.23 at mean plus 3 sigma, 13 times the limit.
     - high
     - Each Z current is to be the X output device's own drain current, folded into Z ("gimtriode architecture",
       section "The conveyor"). The conveyor as built still repeats its output stage by gate voltage.
     - Not built yet. The pass-through conveyor will carry a row holding the Z gain mismatch over 40 samples. The
       locked row stands open as multiplier:spec:feedthrough_in1.
   * - 12
     - X offsets of 11.3 mV and 10.1 mV sigma and a shifter difference of 1.2 mV gave an in2 feedthrough of 0.088
       at mean plus 3 sigma, 4.9 times the limit.
     - high
     - The budget names ya - yb beside osA - osB, and the sizing sets the shifter areas from the kit's mismatch.
       The error amplifiers are still sized by hand.
     - conveyor_offset, missed ("DXCCII conveyor", section "Mismatch"), open as
       multiplier:spec:conveyor_offset/schematic. The shifter offset is only predicted in the sizing record. The
       locked row stands open as multiplier:spec:feedthrough_in2.
   * - 13
     - The pass-through conveyor has fixed sinks and a fixed fold source, so at k = 1 /V four X paths idle at
       640 uA against the 500 uA row.
     - high
     - k follows from the supply row, and the conveyor's design procedure is to report the highest k that the
       supply allows.
     - conveyor_supply and conveyor_peak hold the conveyor as built. The design procedure and its refusal test are
       not built yet and come with the pass-through conveyor.
   * - 14
     - Four Z outputs return about 1 uA sigma each through the load midpoint. A follower of 7.5 uA is 80 % used at
       3 sigma, and a 1 % systematic error of the fold sources cuts it off until condition (12) breaks.
     - high
     - The midpoint is to be driven by a stage that sinks and sources, sized from the computed Z error with its
       systematic part, or the Z sinks get common-mode feedback. The multiplier as built drives vo from a source
       follower.
     - Not built yet. The load midpoint driver will carry it, held by the start-up row at every corner and a row
       of the output common mode over the 40 mismatch samples of the multiplier benches.
   * - 15
     - At Y = X = 0.5 V an nfet_01v8 output device of 20/0.5 needs 1.41 V of gate at ss, -40 C, while the PMOS
       tail node sits above the 1.71 V supply of the cold crossing.
     - medium
     - The output device of the pass-through conveyor is nfet_01v8_lvt, and its design procedure checks the gate
       drive at ss, -40 C and 1.71 V.
     - Not built yet. The error amplifier of the pass-through conveyor will carry the check, and the crossings
       stand open as gimtriode:study:crossings. conveyor_xgain holds the conveyor as built at Y = VCM + 0.15 V.
   * - Mismatch offset in the DC error
     - An offset between the vref shifter and the in1 shifters adds about 4 G1 times the offset to the summed Z
       current. With ideal conveyors and M1 of 8 um by 10 um a side, 1 mV on the vref path raised the DC error
       from 0.89 % to 3.76 % (``python3 studies/second_review.py``).
     - medium
     - Under mismatch the dc bench fits k x y with an offset and both linear terms, holds the residual to 3 % in
       a row of the project's own and prints the offset ("gimtriode architecture", section "Budgets").
     - Not built yet. The multiplier's dc bench will carry it, and it stands under multiplier:spec:dc_error.
   * - An oscillating conveyor can pass every binding row
     - Every binding row is found by .dc, .ac or .noise, which give an equilibrium or a small-signal response
       whether or not the loops are stable.
     - high
     - The conveyor and the multiplier each get a step bench at every corner that fails on sustained ringing.
     - conveyor_settle, met at every locked corner ("DXCCII conveyor", section "Sign-off figures"). The
       multiplier's step bench stands open as gimtriode:bench:transient_fft.
   * - The crossing run cannot show the headroom failure
     - The shortest bench of the multiplier is .noise at zero input, where Y sits at VCM, but the input range
       closes at the top of the swing (VCM + 0.15 V = 0.50 V). A pfet_01v8 of 10/1 at 10 uA with its gate there
       leaves -49 mV for its tail at ss, -40 C, 1.71 V and -73 mV at sf, -40 C, 1.71 V
       (``python3 studies/second_review.py``).
     - medium
     - The crossing runs use the dc bench over its full input grid, with fs and sf at -40 C and 1.71 V added.
     - Open as gimtriode:study:crossings. ``gimtriode size`` prints the input range at these crossings ("Sizing",
       section "Margins"), and the conveyor's own range is in "DXCCII conveyor", section "Where the input range
       closes".
   * - The X stage cannot be repeated to Z as planned
     - A source follower repeated by its gate voltage puts its source on Z, so Izp no longer follows Ixp, and a
       complementary follower cannot be biased at X near 0.35 V.
     - high
     - The X stage is a common-source stage inside the follower loop, repeated to Z by its gate voltages, and the
       X impedance is budgeted closed-loop with the X bandwidth and the phase margin at ss_hot. The conveyor is
       built this way, and the copy by gate voltage is what row 11 replaces.
     - conveyor_zgain and conveyor_settle, met at every locked corner, with conveyor_xres and conveyor_xpeak
       printed ("DXCCII conveyor", section "Sign-off figures"). conveyor_xbw is missed (row 3).
