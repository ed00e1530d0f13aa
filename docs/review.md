# makeram review table

One line for each finding of the plan's design review (DR-1 to DR-9) and for each case of the
second review of the plan, naming the test or run that closes or measures it, and its result.
Every figure here is from ngspice on the **schematic** (no block is drawn yet). "CI run" is the
`signoff run signoff/makeram.toml` that `.ci/run` makes; the figures of that run are in
`build/signoff/makeram/report.json` and `spec/table.md` of its folder.

## The plan's design review

| # | finding | closed or measured by | result |
|---|---|---|---|
| DR-1 | WBL precharge starts before the far word line falls | The fixed end-of-cycle order: WWL low, FB high (FB's chain one stage longer, `cells/rowdrv.spice`), WDEN low only once the dummy row's far-end lines are low (`cells/dummyrow.spice`, `ROWS_LOW`), precharge after WDEN (`cells/ctrl_time.spice`). Run: the macro bench prints the gaps gap_wwl_fb_ns, gap_fb_wden_ns, gap_wden_wpre_ns at every corner (function_corners), the access bench at ss -40 and 85 C. | DR1_RESULT |
| DR-2 | Address and data latches reopen on the edge that ends the strobes | The input latches (kit dlxtp_1 at transistor level) open only when CLK is low and PRE_B is low, that is after ROWS_LOW (`lopen = nor2(CLK, PRE_B)`). Test: the macro bench's inputs are held 0.3 ns after each edge and carry junk until 1.5 ns before the next; words visited even then odd in the alternating pass; D on a read is the complement of the addressed word (`tools/pattern.py`, `tests/test_pattern.py`); bits_ok at every corner. | DR2_RESULT |
| DR-3 | Output latch still open when RBL precharge returns | SAE comes from the read clock gate through one buffer, so it falls on the undelayed clock fall; PRE_B waits for ROWS_LOW. Run: the access bench prints latch_margin_ns (SAE low to bit 15's sense output moving after the falling edge of a read of 0) and gap_sae_rwl_ns; the macro bench prints gap_sae_rwl_ns and gap_rwl_pre_ns. | DR3_RESULT |
| DR-4 | Read path inverts the data | The output latch inverts (Q = not SO); the polarity chain is in each cell's header. Test: the macro bench's bit count. | DR4_RESULT |
| DR-5 | Hold-SNM rows at fast could run at 1.95 V | snm and wpulse power VDDA from {vdd} alone and print vdda_v. | DR5_RESULT |
| DR-6 | A one may not pass the NMOS high enough at ss and sf cold | Access device nfet_01v8_lvt 0.6/0.5 (the longer L lowers its threshold). Run: wpulse prints q_level_v, i2_trip_v and write_margin_mv; at ss -40 C in the CI run (30 samples) and at sf -40 C (30 samples, the project's own rows write_margin_*_sf_n40C). | DR6_RESULT |
| DR-7 | Hold SNM at fast and hot pays for the write | I2 skewed low but not below the window (N 0.84/0.15 against P 0.42/0.5). Run: snm prints i2_trip_v at each of its four conditions (30 samples each in the CI run). | DR7_RESULT |
| DR-8 | The 4-sigma goals paired conditions that never occur together | Mended in the locked limits file (one mean row, one sigma row and one goal a condition); the project includes it unchanged (signoff's lock check). The project's own write-margin rows follow the same form. | DR8_RESULT |
| DR-9 | CI time about 50 minutes or more | Each write search in one ngspice session a sample; `set xtrtol=7`, KLU and a 0.1 ns print step in the macro-level decks (design notes); CPU time a run against the architecture's budget below. | DR9_RESULT |

CPU time a run (one thread), against the architecture's budget:

CPU_TABLE

## The second review of the plan

| case | what | done | result |
|---|---|---|---|
| 1 | Writing a one is never checked with mismatch at sf cold | The project's own rows in `signoff/makeram.toml`: write_margin_mean_sf_n40C (at least 100 mV), write_margin_sigma_sf_n40C and the goal mean minus 4 sigma at least 100 mV, from wpulse's write_margin_mv (q_level_v less i2_trip_v) over 30 samples at sf, 1.6 V, -40 C. The locked rows are kept. | CASE1_RESULT |
| 2 | An address that meets the latch's setup can still pulse the old row's write word line | A setup time of 1.5 ns and a hold time of 0.3 ns, the bench's input timing (`tools/pattern.py`): every input carries junk (the complement of its next value) from 0.3 ns after an edge until 1.5 ns before the next, so a latch, predecoder or row gate that is still settling at the strobe writes or reads the wrong word. The macro bench runs this at every corner. The SDC and the datasheet, which are to carry the same figure, are not built yet (signoff/pending). | CASE2_RESULT |
| 3 | The model's write pulse has no extracted-transistor figure to be compared with | Not built yet: the model and its command bench are on the pending list, whose entry carries the rule: the model command searches the shortest WWL pulse on a cell of the extracted column at each corner and uses it only as the reference, never as a model parameter. | not built yet |
