# Review table

Each finding of the design review of the architecture is listed by its number and title, with its failing case
and the test or run of the project that covers it. Where that test is not built yet, the row names the issue that
builds it, and the item stands in signoff/pending.

| Finding | Failing case | Covered by |
|---|---|---|
| 1. Class-A output stages exceed the supply row | Eight class-A X and Z stages idling above the ff_cold peak of M1 need 442 uA to 514 uA, over the 500 uA row before any input pair. | Built. The topology study of docs/conveyor.md ran a class-A and a class-AB candidate at every locked corner and chose class-A with M1 at a W/L near 0.3, whose ff_cold peak of about 24 uA lets each stage idle at 36 uA by ratio. The rows conveyor_supply and conveyor_peak of signoff/multiplier.toml hold the conveyor at every locked corner, and both are met on the schematic (at most 213.3 uA, and at least 1.34). |
| 2. The PMOS input pairs cannot take the planned common mode | A PMOS pair with its input at 0.70 V keeps 0.2 uA of a 20 uA tail at ss, -40 C, 1.71 V. | Built. The core runs at 0.35 V, the conveyor row conveyor_xgain holds both followers at Y = VCM and VCM +/- 0.15 V at every locked corner, and `python3 studies/conveyor/input_range.py` finds where the range closes at the crossings (docs/conveyor.md). `gimtriode size` checks condition (11), condition (12) and the PMOS input range at every locked corner and prints them at the four crossings (docs/sizing.md). The input range keeps less than its 100 mV spare at every locked corner with the typed class-A input stage, which stands in signoff/pending. |
| 3. M1's capacitance puts the X pole under the bandwidth budget | A common-source class-A X stage leaves R_M1 at X, and M1 of 50 um2 or more puts the X pole near 36 MHz. | Built, missed at one corner. The row conveyor_xbw (80 MHz or more with M1 as load) runs at every locked corner and gives 93 MHz to 127 MHz on the schematic, and 71.1 MHz at ss_hot, which stands in signoff/pending (docs/conveyor.md). |
| 4. The feedthrough budget added to more than the limit | W = 5 um, L = 6 um gave a mean plus 3 sigma of 0.0161 from M1 alone, and 9 of 10 sets of 40 failed once the Z gain was added. | Built for the quad. M1 and M1' are 4.0 um by 14 um a side, sized by `gimtriode size` (docs/quad.md), and the row quad_mismatch holds the sigma of G(M1)/G(M1') - 1 over 40 samples of the extracted quad to 0.25 % in `signoff run signoff/multiplier.toml` (0.212 % at this size). conveyor_offset and the locked feedthrough rows come with the conveyor and multiplier issues. |
| 5. A common beta error cancels in k, so the planted fault could pass | Doubling beta for every triode device leaves k unchanged and moves the noise by 13 % to 17 %. | Built. tests/faults/beta_factor_two.patch doubles beta1 of M1 alone in the k prediction of gimtriode/sizing.py, and its [[fault]] entry in signoff/multiplier.toml runs tests/test_prediction.py, which fails on it. The same test holds the predicted G1 and R_M2 within 10 % of ngspice .op of the triode devices at tt. |
| 6. The Verilog-A comparison was tighter than the dc_error row | A model of k and offsets alone differs from a netlist with a 2 % residual by more than 1 %. | Not built yet. The model comparison test comes with the Verilog-A view. |
| 7. The release rule contradicted the release table | A release only from an empty list blocked the first three releases. | Not built yet. A release target running `signoff run --release` on every configuration comes with the first release. |
| 8. The rebuilt check compared each committed view with itself | A generator that wrote into cells/ made a stale template invisible. | Built. Generators write only into build/, `make views` alone copies build/ into cells/, benches/ and layout/, `make check` stops when git shows a committed file changed by the build, and the [[rebuilt]] entries of signoff/multiplier.toml hold each committed view equal to the fresh build. |
| 9. The tables had no slow-cold corner for condition (11) | VTn of nfet_01v8_lvt at Vsb = 0.6 V is 0.628 V at ss, -40 C and 0.535 V at ss, 85 C. | Built. The sizing reads condition (11) from tables at -40 C, 27 C and 85 C and prints it at ss, -40 C with the other crossings. tests/test_gmid.py compares a table point at ss, -40 C with ngspice .op, and tests/test_size_command.py refuses to size with one table missing, naming it and writing nothing. |
