Review table
============

Every finding of "Design review of the architecture" and every case of the second review of the plan is entered
here once. Rows 1 to 15 carry the finding numbers of "Design review of the architecture". The next row came from
the sign-off's run time on two cores, and the last four rows are the cases of the second review, which came from a
second reading of the architecture and the specification. Where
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
     - The conveyor is class-A ("Conveyor topology study", section "Choice"), and k was lowered in
       designs/multiplier.toml until the class-A floor fits ("Triode quad", section "Hand calculation"). The
       pass-through conveyor's design procedure sets the idle currents from the M1 peak (row 13).
     - conveyor_supply and conveyor_peak, met at every locked corner on the schematic ("DXCCII conveyor", section
       "Sign-off figures"). The locked row stands open as multiplier:spec:supply_current.
   * - 2
     - A PMOS pair with its input at 0.70 V keeps 0.2 uA of a 20 uA tail at ss, -40 C, 1.71 V.
     - high
     - The core runs at VCM near 0.35 V with PMOS input pairs, fed by matched NMOS source followers from
       mid-supply. ``gimtriode size`` checks the PMOS input range beside conditions (11) and (12).
     - conveyor_xgain at Y = VCM and VCM +/- 0.15 V, missed at every locked corner by the Xn follower ("DXCCII
       conveyor", section "Where the conveyor falls short"), open as multiplier:spec:conveyor_xgain/schematic.
       The input range keeps less than its 100 mV spare ("Sizing", section "Margins"). The crossings stand open
       as gimtriode:study:crossings.
   * - 3
     - A common-source X stage leaves R_M1 at X, so M1 of 50 um2 or more puts the X pole near 36 MHz.
     - high
     - The X stage drives X inside the follower loop, and the X impedance is budgeted closed-loop (row "The X
       stage cannot be repeated to Z as planned").
     - conveyor_xbw at every locked corner, missed at every corner, 31.6 MHz at ss_hot ("DXCCII conveyor",
       section "Attempts"), open as multiplier:spec:conveyor_xbw/schematic. The locked row stands open as
       multiplier:spec:bandwidth_in1.
   * - 4
     - M1 of 5 um by 6 um gave 0.0161 at mean plus 3 sigma alone, and with the Z gain added 9 of 10 sets of 40
       failed. The in2 formula was over 0.3 V where it is over 0.6 V.
     - high
     - Each feedthrough is budgeted at 80 % of the limit, with dG/G at 0.25 % sigma (M1 of 50 um2 or more a side)
       and the Z gain at 0.2 %. The in2 formula is corrected.
     - quad_mismatch on the extracted quad, met ("Triode quad", section "Extracted quad"). conveyor_zmatch is met
       and conveyor_offset is missed (rows 11 and 12). The locked rows are measured on the multiplier's schematic
       and missed (rows 11 and 12).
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
     - multiplier_startup, a row of the project's own: after a supply ramp, vcm, vo and both outputs reach the
       operating point of .op within 0.016 mV at every locked corner on the schematic ("Fully balanced
       multiplier", section "Sign-off figures"). Every multiplier bench and the mismatch bench over 40 samples
       find their operating point without nodesets.
   * - 11
     - Z stages that repeat the X stages by gate voltage differ in current by 1.7 % to 2 % sigma. Over 40
       samples at tt the in1 feedthrough came to 0.23 at mean plus 3 sigma, 13 times the limit.
     - high
     - Each Z current is the X output device's own drain current, folded into Z, in the pass-through conveyor
       ("DXCCII conveyor", section "Circuit").
     - conveyor_zmatch, a row of the project's own, met at 0.0016 % sigma over 40 samples. feedthrough_in1 on the
       multiplier's schematic fell from 0.23 to 0.0356 at mean plus 3 sigma and is still missed, now led by the Xn
       gain ("DXCCII conveyor", section "Mismatch"), open as multiplier:spec:feedthrough_in1/schematic.
   * - 12
     - X offsets of 11.3 mV and 10.1 mV sigma and a shifter difference of 1.2 mV gave an in2 feedthrough of 0.088
       at mean plus 3 sigma, 4.9 times the limit.
     - high
     - The budget names ya - yb beside osA - osB, and the sizing sets the shifter areas from the kit's mismatch.
       The conveyor's design procedure sets the pair areas from its offset target, with long fold sinks and one
       tail a pair of the difference stage.
     - conveyor_offset, missed at 3.45 mV sigma against 3.70 mV predicted (tests/test_conveyor.py holds the two
       within 30 %), open as multiplier:spec:conveyor_offset/schematic with its attempts ("DXCCII conveyor",
       section "Attempts"). feedthrough_in2 on the multiplier's schematic fell from 0.088 to 0.0355 and is still
       missed, open as multiplier:spec:feedthrough_in2/schematic.
   * - 13
     - The pass-through conveyor has fixed sinks and a fixed fold source, so at k = 1 /V four X paths idle at
       640 uA against the 500 uA row.
     - high
     - k follows from the supply row, and the conveyor's design procedure is to report the highest k that the
       supply allows.
     - ``gimtriode size`` prints the highest k (0.313 /V for the design file), and tests/test_conveyor.py holds a
       k target 5 % over it refused and a supply share just under the conveyor's supply refused. conveyor_supply
       and conveyor_peak are met at every locked corner.
   * - 14
     - Four Z outputs return about 1 uA sigma each through the load midpoint. A follower of 7.5 uA is 80 % used at
       3 sigma, and a 1 % systematic error of the fold sources cuts it off until condition (12) breaks.
     - high
     - The midpoint is driven by repeated shifters, as many as carry six times the computed Z bias error of four
       Z outputs with a 1 % systematic part (three for the design file), so that they sink and source it.
     - multiplier_out_cm, a row of the project's own, met on the schematic at 23.6 mV at mean plus 3 sigma of 40
       samples, and a test in tests/test_conveyor.py that injects the computed error into both outputs.
       multiplier_startup is met at every locked corner (row 10).
   * - 15
     - At Y = X = 0.5 V an nfet_01v8 output device of 20/0.5 needs 1.41 V of gate at ss, -40 C, while the PMOS
       tail node sits above the 1.71 V supply of the cold crossing.
     - medium
     - The output device of the pass-through conveyor is nfet_01v8_lvt, and its design procedure checks the gate
       drive at ss, -40 C and 1.71 V.
     - ``gimtriode size`` prints the gate-drive margin at every corner and crossing (152 mV at ss, -40 C, 1.71 V),
       and tests/test_conveyor.py runs the conveyor there at Y = VCM + 0.15 V. That run misses by 3.3 %, from the
       Xp tail's headroom rather than the gate drive, and stays in as a listed miss. The crossings stand open as
       gimtriode:study:crossings.
   * - The replica loop's regulator on pb
     - With the regulators' tails on pb, the replica branch's regulator draws its tail current from the loop
       that it regulates. The conveyor's operating point then needed true gmin stepping at every locked corner,
       and in the kit's compatibility mode ngspice solves the operating point afresh at every dc point, so the
       conveyor bench took 377 s at tt and the sign-off ran past its time on two cores.
     - medium
     - The regulators' tails take their gate from a PMOS diode of their own, fed by a unit sink from ibias
       (2.5 uA more supply). The benches take gains from ac analyses, skip the first Newton attempt and use KLU.
     - tests/test_conveyor.py runs the conveyor's operating point at the five locked corners and fails on true
       gmin stepping; with the tails moved back to pb it failed at all five.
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
     - conveyor_settle, missed at 1.7 % to 2.9 % by the pass-through conveyor ("DXCCII conveyor", section
       "Attempts"), open as multiplier:spec:conveyor_settle/schematic; it caught the oscillating attempts.
       multiplier_settle on the multiplier's step bench is missed at 18.7 % to 39.1 %, open as
       multiplier:spec:multiplier_settle/schematic.
   * - The crossing run cannot show the headroom failure
     - The shortest bench of the multiplier is .noise at zero input, where Y sits at VCM, but the input range
       closes at the top of the swing (VCM + 0.15 V = 0.50 V). A pfet_01v8 of 10/1 at 10 uA with its gate there
       leaves -49 mV for its tail at ss, -40 C, 1.71 V and -73 mV at sf, -40 C, 1.71 V
       (``python3 studies/second_review.py``).
     - medium
     - The crossing runs use the dc bench over its full input grid, with fs and sf at -40 C and 1.71 V added.
     - The dc bench was run over its full grid at the crossings ("Fully balanced multiplier", section
       "Crossings"). The DC error came to 26.2 % at ss and 146 % at sf, both at -40 C and 1.71 V, and the
       crossings stand open as gimtriode:study:crossings. ``gimtriode size`` prints the input range at these
       crossings ("Sizing", section "Margins").
   * - The X stage cannot be repeated to Z as planned
     - A source follower repeated by its gate voltage puts its source on Z, so Izp no longer follows Ixp, and a
       complementary follower cannot be biased at X near 0.35 V.
     - high
     - The class-A conveyor used a common-source stage repeated to Z by its gate voltages. The pass-through
       conveyor replaces the copy: the X current passes through the output device and the fold into Z (row 11).
     - conveyor_zgain, met at every locked corner, with conveyor_xres and conveyor_xpeak printed ("DXCCII
       conveyor", section "Sign-off figures"). conveyor_xbw is missed (row 3).
