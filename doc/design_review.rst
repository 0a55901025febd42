Review table
============

Every finding of "Design review of the architecture", every case of the second review of the plan and every case of
the third review of the tool is entered here once. Rows 1 to 31 carry the finding numbers of "Design review of the
architecture": rows 1 to 15 came from the architecture, rows 16 to 26 from simulating the schematic as built and
from the changed plan, and rows 27 to 31 from the review of the plan for the Xn stage and the signal path. The row
after row 31 came from a run of the dc bench at sf and 1.71 V at 27 C and 85 C, and the one after it from runs with
in1 away from the benches' levels. The row after row 15 came from the sign-off's run time on two cores, and the
four rows after it are the cases of the second review, which came from a second reading of the architecture and
the specification. The last rows are the cases of
the third review of the tool, which ran .ci/run on a clean clone on two cores and tried the commands with bad inputs
and new bias points. Where the test is not built yet, the row names the part that will carry it or the open row of
signoff/pending that stands for it.

A case is of high severity when it breaks a locked row, the sign-off or a release, of medium severity when it
breaks a row of the project's own, a budget margin or the time of CI, and of low severity when it is a fault of the
documents or the messages, or a gap in the tests.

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
       The input range keeps its 100 mV spare at every locked corner ("Sizing", section "Margins"). The crossings
       stand open as gimtriode:study:crossings.
   * - 3
     - A common-source X stage leaves R_M1 at X, so M1 of 50 um2 or more puts the X pole near 36 MHz.
     - high
     - The X stage drives X inside the follower loop, and the X impedance is budgeted closed-loop (row "The X
       stage cannot be repeated to Z as planned").
     - conveyor_xbw at every locked corner, missed at every corner, 36.8 MHz at ss_hot ("DXCCII conveyor",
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
       operating point of .op within 0.027 mV at every locked corner on the schematic ("Fully balanced
       multiplier", section "Sign-off figures"). Every multiplier bench and the mismatch bench over 40 samples
       find their operating point without nodesets.
   * - 11
     - Z stages that repeat the X stages by gate voltage differ in current by 1.7 % to 2 % sigma. Over 40
       samples at tt the in1 feedthrough came to 0.23 at mean plus 3 sigma, 13 times the limit.
     - high
     - Each Z current is the X output device's own drain current, folded into Z, in the pass-through conveyor
       ("DXCCII conveyor", section "Circuit").
     - conveyor_zmatch, a row of the project's own, met at 0.0015 % sigma over 40 samples. feedthrough_in1 on the
       multiplier's schematic fell from 0.23 to 0.0264 at mean plus 3 sigma and is still missed, now led by the Xn
       gain ("DXCCII conveyor", section "Mismatch"), open as multiplier:spec:feedthrough_in1/schematic.
   * - 12
     - X offsets of 11.3 mV and 10.1 mV sigma and a shifter difference of 1.2 mV gave an in2 feedthrough of 0.088
       at mean plus 3 sigma, 4.9 times the limit.
     - high
     - The budget names ya - yb beside osA - osB, and the sizing sets the shifter areas from the kit's mismatch.
       The conveyor's design procedure sets the pair areas from its offset target, with long fold sinks and one
       tail a pair of the difference stage.
     - conveyor_offset, missed at 3.52 mV sigma against 3.28 mV predicted (tests/test_conveyor.py holds the
       sign-off's sigma within 30 % of the prediction), open as multiplier:spec:conveyor_offset/schematic with its attempts ("DXCCII conveyor",
       section "Attempts"). feedthrough_in2 on the multiplier's schematic fell from 0.088 to 0.0213 and is still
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
     - multiplier_out_cm, a row of the project's own, met on the schematic at 26.1 mV at mean plus 3 sigma of 40
       samples, and a test in tests/test_conveyor.py that injects the computed error into both outputs.
       multiplier_startup is met at every locked corner (row 10).
   * - 15
     - At Y = X = 0.5 V an nfet_01v8 output device of 20/0.5 needs 1.41 V of gate at ss, -40 C, while the PMOS
       tail node sits above the 1.71 V supply of the cold crossing.
     - medium
     - The output device of the pass-through conveyor is nfet_01v8_lvt, and its design procedure checks the gate
       drive at ss, -40 C and 1.71 V.
     - ``gimtriode size`` prints the gate-drive margin at every corner and crossing (152 mV at ss, -40 C, 1.71 V),
       and tests/test_conveyor.py runs the conveyor there at Y = VCM + 0.15 V. That run misses by 1.8 % and stays
       in as a listed miss. The crossings stand open as gimtriode:study:crossings.
   * - The replica loop's regulator on pb
     - With the regulators' tails on pb, the replica branch's regulator draws its tail current from the loop
       that it regulates. The conveyor's operating point then needed true gmin stepping at every locked corner,
       and in the kit's compatibility mode ngspice solves the operating point afresh at every dc point, so the
       conveyor bench took 377 s at tt and the sign-off ran past its time on two cores.
     - medium
     - The regulators' tails take their gate from a PMOS diode of their own, fed by a unit sink from ibias
       (2.5 uA more supply). The benches take gains from ac analyses, skip the first Newton attempt and use KLU.
     - tests/test_conveyor.py reads the logs of the sign-off's conveyor and conveyor_supply runs at the five locked
       corners and fails on true gmin stepping. With the tails moved back to pb, a run of the conveyor's operating
       point needed it at all five.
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
     - conveyor_settle, missed at 1.1 % to 1.6 % by the pass-through conveyor ("DXCCII conveyor", section
       "Attempts"), open as multiplier:spec:conveyor_settle/schematic; it caught the oscillating attempts.
       multiplier_settle on the multiplier's step bench is missed at 7.68 % to 11.1 %, open as
       multiplier:spec:multiplier_settle/schematic.
   * - The crossing run cannot show the headroom failure
     - The shortest bench of the multiplier is .noise at zero input, where Y sits at VCM, but the input range
       closes at the top of the swing (VCM + 0.15 V = 0.50 V). A pfet_01v8 of 10/1 at 10 uA with its gate there
       leaves -49 mV for its tail at ss, -40 C, 1.71 V and -73 mV at sf, -40 C, 1.71 V
       (``python3 studies/second_review.py``).
     - medium
     - The crossing runs use the dc bench over its full input grid, with fs and sf at -40 C and 1.71 V added.
     - The dc bench was run over its full grid at the crossings ("Fully balanced multiplier", section
       "Crossings"). The DC error misses at sf (15.9 %) and fs (3.48 %), both at -40 C and 1.71 V, which stand
       open as gimtriode:study:crossings. ``gimtriode size`` prints the input range at these crossings ("Sizing",
       section "Margins").
   * - The X stage cannot be repeated to Z as planned
     - A source follower repeated by its gate voltage puts its source on Z, so Izp no longer follows Ixp, and a
       complementary follower cannot be biased at X near 0.35 V.
     - high
     - The class-A conveyor used a common-source stage repeated to Z by its gate voltages. The pass-through
       conveyor replaces the copy: the X current passes through the output device and the fold into Z (row 11).
     - conveyor_zgain, met at every locked corner, with conveyor_xres and conveyor_xpeak printed ("DXCCII
       conveyor", section "Sign-off figures"). conveyor_xbw is missed (row 3).
   * - 16
     - The first-stage mirrors of both followers run in triode at every corner (the Xn mirror has 0.149 V across it
       against a Vdsat of 0.266 V at tt), because the diode that biases the mirror cascodes is short. Each follower
       gets a systematic X offset of one sign in both conveyors, +1.82 % of full scale in the DC error at tt.
     - high
     - The design procedure checks the operating region of every device that it sizes (50 mV of Vds - Vdsat at
       every locked corner and both ends of the range), and the cascode diode is lengthened.
     - Not built yet. The region check and its .op test come with the design procedure's region check. The DC
       error stands open as multiplier:spec:dc_error/schematic and the offset as
       multiplier:spec:conveyor_offset/schematic.
   * - 17
     - The conveyor's offset budget predicted 3.70 mV against 3.45 mV measured, close in sum but without the mirror
       cascodes, which hold about a quarter of each feedthrough row in sensitivity runs.
     - high
     - The budget covers every device of the signal path, each group with a share, and is compared at one device
       with a sensitivity run.
     - Not built yet. The budget test against a sensitivity run comes with the budget. The rows stand open as
       multiplier:spec:conveyor_offset/schematic, multiplier:spec:feedthrough_in1/schematic and
       multiplier:spec:feedthrough_in2/schematic.
   * - 18
     - At ss, -40 C, 1.71 V the Xn pairs need 1.28 V of Vsg, their tails leave saturation across the range, and the
       DC error is 26 % (ss) and 146 % (sf).
     - medium
     - The plan weighs three routes for the Xn stage with their costs (rows 23 and 24), and the crossings stay a
       study with their margins printed. The Xn pairs are short and wide and their tails mirror a diode of their
       own near weak inversion (row "sf at 1.71 V").
     - ``gimtriode size`` prints the input range at every crossing ("Sizing", section "Margins"). The DC error
       is 1.18 % at ss and 15.9 % at sf, both at -40 C and 1.71 V; the crossings stand open as
       gimtriode:study:crossings ("Fully balanced multiplier", section "Crossings").
   * - 19
     - With behavioural conveyors the DC error is 2.99 % at tt and 3.35 % at fs, and 0.65 % with ideal shifters
       too, because the shifted common mode of in1p and in1n moves with in1,d squared.
     - high
     - The sizing holds the shifters' share of the DC error to 1 % of full scale.
     - Not built yet. A dc run of the shifter pair comes with the shifters' redesign. The row stands open as
       multiplier:spec:dc_error/schematic.
   * - 20
     - beta1 read from the 4 um table is 3.9 % high and G1 5.1 % high for the 2 um halves of M1, most of the 5 % by
       which the predicted k runs above ngspice.
     - medium
     - Lookups follow the drawn finger width, so that k, G1, R_M2 and the supply are predicted within 2 % at tt.
     - Not built yet. tests/test_prediction.py holds the present bounds ("Sizing", section "Agreement with
       ngspice"), and the 2 % bound comes with the lookups at the drawn width.
   * - 21
     - The multiplier's own rows (multiplier_settle, multiplier_startup and multiplier_out_cm) could stand open only
       as 'tool:' rows, which claimed a fault of signoff that is not there. The third review of the tool found the
       four rows in signoff/pending.
     - low
     - The locked list holds multiplier:spec:multiplier_* and integrator:spec:integrator_*, and signoff/pending
       narrows them to the rows that fail, each with a plain reason and its figure.
     - ``signoff run signoff/multiplier.toml`` compares signoff/pending with the lock and ends SIGNOFF OPEN with
       every failed item on the list. signoff/pending holds no 'tool:' row.
   * - 22
     - CI sizes the design file before the sign-off, and its record predicts 18.7 MHz of bandwidth at ss_hot where
       the sign-off measures 21.4 MHz, so a size command that failed on every predicted miss would stop every run of
       CI.
     - high
     - A predicted miss is printed first and written to the record's [miss] table, and the command exits 3 on it
       only under ``--strict``. A refusal exits 2 always.
     - tests/test_size_command.py, tests test_predicted_miss_is_printed_first_and_written,
       test_strict_exits_with_3_on_a_predicted_miss (a supply share of 260 uA and the design file's 220 uA) and
       test_strict_exit_follows_a_limit_just_past_the_prediction (a bandwidth row just past the worst predicted
       figure exits 3, one just inside it exits 0). ``make check`` sizes the design file without ``--strict``.
   * - 23
     - An inverting Xn stage (Xn = 2 VCM - Xp through two equal resistors) counts the offsets of the Xp follower
       and of the inverter twice, and at weight 2 the Xp groups alone reproduce today's feedthrough of in2.
     - high
     - The route is weighed with weight 2 on both amplifiers' offset, noise and headroom, beside the other routes.
     - Not built yet. The route weighing comes with the Xn stage's redesign. The row stands open as
       multiplier:spec:conveyor_offset/schematic.
   * - 24
     - An inverting Xn stage halves the loop's feedback factor and cascades a second loop, which puts bandwidth_in1
       near 15 MHz to 19 MHz at ss_hot, and its resistor current brings the supply to 503 uA at ss_hot.
     - high
     - The procedure models the factor 1/2, the summing-node pole and the cascade, adds v/R to the peak, and drops
       the route unless bandwidth_in1 and the supply hold in its prediction.
     - Not built yet. The rows stand open as multiplier:spec:bandwidth_in1 and multiplier:spec:supply_current.
   * - 25
     - A resistor made of a triode MOSFET spans VCM to VCM + v in one half and VCM - v to VCM in the other, so its
       quadratic terms do not cancel, and a hand estimate puts the even error near a quarter of full scale.
     - high
     - A resistor of the Xn stage is sky130_fd_pr__res_high_po, about 80 um2 for 0.23 % sigma.
     - Not built yet. The row stands open as multiplier:spec:dc_error/schematic.
   * - 26
     - The PMOS bodies of the pairs, the fold gates and the replica gate are on inner nets, so one n-well under vdd
       fails LVS, and moving the bodies to vdd gives the Xp pair about 0.4 V of Vsb.
     - high
     - Each such body net has an n-well and a tap of its own.
     - Not built yet. signoff's LVS of dxccii comes with its layout, open as gimtriode:cell:dxccii.
   * - 27
     - The prediction of bandwidth_in1 at ss_hot reads 18.7 MHz where ngspice gives 21.4 MHz (row 22), so a weighing
       that drops every route predicted under 20 MHz drops today's design.
     - high
     - A route is dropped on its prediction only when it misses by more than the prediction's measured error at that
       corner, which is printed, and the routes that remain are decided by an ac run at ss_hot.
     - Not built yet. The route-weighing test comes with the route weighing, and the ac bench holds bandwidth_in1.
   * - 28
     - Wider Xn pairs and the signal-path areas each cost bandwidth_in1 (24.3 MHz, 22.0 MHz and 16.5 MHz for pairs
       four, eight and sixteen times wider, and 22.7 MHz with 4.6 dB to 9.6 dB of X peaking for the area set), each
       measured alone, so the change that lands second inherits the other's loss.
     - high
     - One bandwidth budget at ss_hot (output pole, X loop, each change's cost) is printed by the procedure, and the
       Xn route keeps bandwidth_in1 at or above 21.7 MHz.
     - Not built yet. The record's [budget] table holds the bandwidth at ss_hot as one line today ("Sizing", section
       "The sizing record"). The rows stand open as multiplier:spec:bandwidth_in1 and
       multiplier:spec:multiplier_settle/schematic.
   * - 29
     - The area set gave feedthroughs of 0.0169 and 0.0167 against 0.01778, and sets of 40 samples scatter by about
       14 %, so a fresh draw would likely read near 0.019.
     - high
     - The signal path is sized to the budget's bound of 80 % of each row (0.0142), a best figure short of it is
       recorded as an attempt, and a fresh-seed score is printed in the documents.
     - Not built yet. The record's [budget] table holds both feedthroughs against the 0.01422 bound. The rows stand
       open as multiplier:spec:feedthrough_in1/schematic and multiplier:spec:feedthrough_in2/schematic.
   * - 30
     - The in1 feedthrough formula holds only dG/G of M1 and M1' and the Z gain mismatch, about 7 % of the measured
       in1 variance, and leaves out the X common-mode offset of each conveyor, which adds (cA - cB) / 0.3 V.
     - high
     - The term and its budget line are in the architecture ("Budgets"), and the procedure's budget prints the X
       common-mode offset of each conveyor beside the differential one.
     - Not built yet. The sensitivity check of the budget against the 40 samples comes with the budget (row 17).
   * - 31
     - The crossings table is run after the Xn stage is redesigned, and the signal-path sizing then changes every
       area and the loop's compensation while checking only the locked corners.
     - medium
     - The signal-path sizing runs the crossings table again with peaking, settling and region margins.
     - Not built yet. The crossings stand open as gimtriode:study:crossings.
   * - sf at 1.71 V
     - DC error 44.4 % and 16.4 % at sf, 1.71 V (27 C, 85 C); Xn tails in triode.
     - high
     - Tails on their own diode near weak inversion; short, wide Xn pairs.
     - Crossing study: 1.98 %, 1.42 %.
   * - The in1 level and common mode
     - The documents gave the in1 bandwidth with no in1 level, and the in1 common mode only as about vref.
     - low
     - The testbench and ports tables and "Where the multiplier falls short" say both.
     - None; documents only.
   * - A stale sizing record is used
     - After ``gimtriode size``, k in the specification was changed from 0.28 to 0.20, and ``gimtriode netlist``
       wrote benches at 0.28 with exit 0.
     - high
     - The record carries a digest of its specification's content and of the tables that it read, and netlist,
       layout and sim refuse a record that no longer matches, naming ``gimtriode size``.
     - tests/test_bad_inputs.py, tests test_stale_record_is_refused (k 0.20 and 0.3000001, each of netlist, layout
       and sim, with the earlier views unchanged), test_record_of_the_same_content_is_current and
       test_record_without_a_matching_table_digest_is_refused.
   * - A block that the tool does not build
     - ``block = "mixer"`` sized a multiplier with exit 0.
     - low
     - A block other than the multiplier is refused with the list of the blocks that the tool builds.
     - tests/test_design.py, test_bad_specification_stops (the cases mixer and a block of 130).
   * - A predicted miss exits 0
     - A conveyor share of 260 uA gave a predicted supply of 557.5 uA against the 500 uA row with exit 0 and only a
       negative margin in a table.
     - medium
     - The record is written, the misses are printed first as row, limit and predicted figure, and ``--strict``
       exits 3 on them (row 22).
     - tests/test_size_command.py, test_predicted_miss_is_printed_first_and_written and the tests of row 22.
       tests/test_sizing.py holds a miss just past each row and the worst corner in both orders.
   * - Ctrl-C during tables and sim
     - SIGINT gave KeyboardInterrupt tracebacks, and a rerun of ``gimtriode tables`` started again at 1/45.
     - low
     - A stop prints one line and exits 130, the ngspice runs under way are killed and their run folders removed,
       no waiting run is started, and a rerun keeps every table whose inputs have not changed.
     - tests/test_stop.py (tables, sim's pool and a single run, each stopped with a stalled ngspice, and a rerun
       that keeps a table and builds again one whose digest does not match), and tests/test_gmid.py for the table
       written whole or not at all.
   * - Unclear messages
     - An empty specification, k = 1e-30, cout = 1e300, ibias = 10, a read-only build folder for layout, a garbled
       deck for ``python3 -m gimtriode.spice`` and ``--temp inf`` gave messages that named no key, no range or the
       wrong folder, or were passed on to ngspice.
     - low
     - Each message names the key, the value and the accepted range, the folder that cannot be written, or
       ngspice's own first error line, and a temperature that is not a finite number is refused.
     - tests/test_design.py (test_empty_specification_names_every_missing_key and the vdd and cout cases just past
       both ends), tests/test_size_command.py (test_refusal_names_the_key_and_the_way_out), tests/test_bad_inputs.py
       (test_layout_into_a_read_only_build_folder_names_it) and tests/test_spice.py (the first error line and the
       temperature).
   * - A refusal without the way out
     - The refusal of a k above what the supply share allows named no highest k, and "no table length of
       nfet_01v8_lvt gives beta1 = 48.8 uA/V2 with 50 um2" (k = 0.25 at 6 kOhm) said neither which target to move
       nor which way.
     - low
     - The first refusal names the M1 peak, the peak that the share allows and the highest k; the second names the
       least k and the greatest load that M1 can reach. "Sizing" (section "Refusals") lists every refusal.
     - tests/test_size_command.py, test_refusal_names_the_key_and_the_way_out.
   * - Designs side by side
     - ``gimtriode netlist``, ``layout`` and ``sim`` on a second design overwrote the views of designs/multiplier.toml
       in build/ and printed nothing that named the design.
     - medium
     - The views of designs/multiplier.toml stay in build/, every other design's go to build/designs/NAME/, and
       every command prints the design and its folder.
     - tests/test_bad_inputs.py, test_second_design_keeps_the_views_of_the_first and
       test_explicit_build_folder_is_kept.
   * - The dc bench's k error named the wrong target
     - "Fully balanced multiplier" said that k_error_pct is against 0.3 /V, where the bench takes the record's own
       k target.
     - low
     - The document names the record's target.
     - Read against the template of the dc bench, which writes the record's k target (0.3 /V for the design
       file, as benches/dc.sp holds).
   * - The unit tests' share of CI
     - The unit tests took 613 s of a CI run of 2000 s on two cores, before the extracted benches of the multiplier.
     - medium
     - The unit tests are held within 300 s on two cores. A unit test simulates only what no sign-off bench
       simulates, shares one run among its checks, or compares with the figure or the run of the sign-off.
     - .ci/run on a clean clone under ``taskset -c 0,1`` with an empty HOME: the unit tests took 233 s of a
       1288 s run, the sign-off 826 s.
