# Review table

Each finding of the design review of the architecture is listed by its number and title, with its failing case
and the test or run of the project that covers it. Where that test is not built yet, the row names the issue that
builds it, and the item stands in signoff/pending.

| Finding | Failing case | Covered by |
|---|---|---|
| 1. Class-A output stages exceed the supply row | Eight class-A X and Z stages idling above the ff_cold peak of M1 need 442 uA to 514 uA, over the 500 uA row before any input pair. | Built. The topology study of docs/conveyor.md ran a class-A and a class-AB candidate at every locked corner and chose class-A with M1 at W/L = 0.3, whose ff_cold peak of 25 uA lets each stage idle at 36 uA by ratio. The rows conveyor_supply and conveyor_peak of signoff/multiplier.toml hold the conveyor at every locked corner, and both are met on the schematic (at most 213.3 uA, and at least 1.28). |
| 2. The PMOS input pairs cannot take the planned common mode | A PMOS pair with its input at 0.70 V keeps 0.2 uA of a 20 uA tail at ss, -40 C, 1.71 V. | Built. The core runs at 0.35 V, the conveyor row conveyor_xgain holds both followers at Y = VCM and VCM +/- 0.15 V at every locked corner, and `python3 studies/conveyor/input_range.py` finds where the range closes at the crossings (docs/conveyor.md). docs/quad.md checks condition (11) at every locked corner and at ss, -40 C. The sizing margins come with the issue "Design equations, sizing, noise prediction and the multiplier netlist". |
| 3. M1's capacitance puts the X pole under the bandwidth budget | A common-source class-A X stage leaves R_M1 at X, and M1 of 50 um2 or more puts the X pole near 36 MHz. | Built, missed at one corner. The row conveyor_xbw (80 MHz or more with M1 as load) runs at every locked corner and gives 92 MHz to 126 MHz on the schematic, and 66.4 MHz at ss_hot, which stands in signoff/pending (docs/conveyor.md). |
| 4. The feedthrough budget added to more than the limit | W = 5 um, L = 6 um gave a mean plus 3 sigma of 0.0161 from M1 alone, and 9 of 10 sets of 40 failed once the Z gain was added. | Built for the quad. M1 and M1' are 3.9 um by 13 um a side (docs/quad.md), and the row quad_mismatch holds the sigma of G(M1)/G(M1') - 1 over 40 samples of the extracted quad to 0.25 % in `signoff run signoff/multiplier.toml` (0.214 % at this size). conveyor_offset and the locked feedthrough rows come with the conveyor and multiplier issues. |
| 5. A common beta error cancels in k, so the planted fault could pass | Doubling beta for every triode device leaves k unchanged and moves the noise by 13 % to 17 %. | Not built yet. The fault beta_factor_two and the prediction test come with the sizing issue. |
| 6. The Verilog-A comparison was tighter than the dc_error row | A model of k and offsets alone differs from a netlist with a 2 % residual by more than 1 %. | Not built yet. The model comparison test comes with the Verilog-A view. |
| 7. The release rule contradicted the release table | A release only from an empty list blocked the first three releases. | Not built yet. A release target running `signoff run --release` on every configuration comes with the first release. |
| 8. The rebuilt check compared each committed view with itself | A generator that wrote into cells/ made a stale template invisible. | Built. Generators write only into build/, `make views` alone copies build/ into cells/, benches/ and layout/, `make check` stops when git shows a committed file changed by the build, and the [[rebuilt]] entries of signoff/multiplier.toml hold each committed view equal to the fresh build. |
| 9. The tables had no slow-cold corner for condition (11) | VTn of nfet_01v8_lvt at Vsb = 0.6 V is 0.628 V at ss, -40 C and 0.535 V at ss, 85 C. | Partly built. docs/quad.md checks condition (11) at ss, -40 C as well as at the locked corners. The table test at ss, -40 C against ngspice .op comes with the issue "Batch ngspice runner and gm/ID tables of the three kit devices", and the sizing test with a missing table with the sizing issue. |
