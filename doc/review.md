# makeram review table

One line for each finding of the plan's design review (DR-1 to DR-9), naming the test or run
that closes or measures it, and its result.
Every figure here is from ngspice on the **schematic** (no block is drawn yet), from `signoff sim`
runs of one bench at one corner with the conditions and the mismatch draw that `signoff run` in
CI uses. The CI run (`.ci/run` on a clean clone, SIGNOFF OPEN) printed the same figures; it
runs the macro bench at tt alone for now, so the macro's figures at ss, ff, sf and fs are from
`signoff sim` only. The figures of a CI run are in `build/signoff/makeram/report.json` and
`spec/table.md` of its folder.

## The plan's design review

| # | finding | closed or measured by | result |
|---|---|---|---|
| DR-1 | WBL precharge starts before the far word line falls | The fixed end-of-cycle order: WWL low, FB high (FB's chain one stage longer, `cells/rowdrv.spice`), WDEN low only once the dummy row's far-end lines are low (`cells/dummyrow.spice`, `ROWS_LOW`), precharge after WDEN (`cells/ctrl_time.spice`). Run: the macro bench prints the gaps gap_wwl_fb_ns, gap_fb_wden_ns, gap_wden_wpre_ns (`signoff sim` at each of the five corners; CI runs it at tt), the access bench at ss -40 and 85 C. | Holds at every corner run. Gaps at bit 15, WWL low to FB high / FB high to WDEN low / WDEN low to WPRE_B low, macro bench: tt 0.120 / 0.694 / 0.343 ns; ss 0.212 / 1.105 / 0.654; ff 0.086 / 0.499 / 0.244; sf 0.252 / 0.937 / 0.646; fs 0.102 / 0.628 / 0.271; access bench ss -40 C 0.228 / 1.072 / 0.669, ss 85 C 0.175 / 0.980 / 0.537. Smallest 86 ps (ff), over the plan's 50 ps; bits_ok 512 at each corner. |
| DR-2 | Address and data latches reopen on the edge that ends the strobes | The input latches (kit dlxtp_1 at transistor level) open only when CLK is low and PRE_B is low, that is after ROWS_LOW (`lopen = nor2(CLK, PRE_B)`). Test: the macro bench's inputs are held 0.3 ns after each edge and carry junk until 1.5 ns before the next; words visited even then odd in the alternating pass; D on a read is the complement of the addressed word (`tools/pattern.py`, `tests/test_pattern.py`); bits_ok at each of the five corners (`signoff sim`; CI runs tt). | Holds: bits_ok 512 at tt, ss, ff, sf and fs with this input timing and word order; tests/test_pattern.py passes. |
| DR-3 | Output latch still open when RBL precharge returns | SAE comes from the read clock gate through one buffer, so it falls on the undelayed clock fall; PRE_B waits for ROWS_LOW. Run: the access bench prints latch_margin_ns (SAE low to bit 15's sense output moving after the falling edge of a read of 0) and gap_sae_rwl_ns; the macro bench prints gap_sae_rwl_ns and gap_rwl_pre_ns. | Holds: latch_margin_ns 1.870 (ss -40 C) and 1.698 (ss 85 C). gap_sae_rwl_ns, macro bench: tt 0.169, ss 0.263, ff 0.125, sf 0.227, fs 0.143; gap_rwl_pre_ns: tt 0.643, ss 1.131, ff 0.464, sf 1.061, fs 0.542. |
| DR-4 | Read path inverts the data | The output latch inverts (Q = not SO); the polarity chain is in each cell's header. Test: the macro bench's bit count. | Holds: bits_ok 512 at all five corners; the rbl bench at ff reads Q = 1.95 V after a stored 1 and 0.07 mV after a stored 0. |
| DR-5 | Hold-SNM rows at fast could run at 1.95 V | snm and wpulse power VDDA from {vdd} alone and print vdda_v. | Holds: vdda_v = 1.6 V at all four snm conditions (ss and ff, -40 and 85 C, 30 samples each) and in every wpulse run. |
| DR-6 | A one may not pass the NMOS high enough at ss and sf cold | Access device nfet_01v8_lvt 0.6/0.5 (the longer L lowers its threshold). Run: wpulse prints q_level_v, i2_trip_v and write_margin_mv; at ss -40 C (30 samples) and, in the project's own rows, at sf 1.6 V -40 C and at fs 1.6 V -40 C (30 samples each; write_margin_*_sf_n40C, write_margin_*_fs_1v6_n40C). | Holds, 30 samples each (Q level and I2 trip as min..max; margin as mean, sigma, mean - 4 sigma): ss 1.6 V -40 C: Q 0.948..0.988 V, trip 0.602..0.665 V, 341.3, 15.9, 277.7 mV; sf -40 C: Q 1.023..1.062 V, trip 0.519..0.581 V, 499.7, 15.8, 436.5 mV; fs 1.6 V -40 C (slow NMOS, fast PMOS in this kit): Q 0.934..0.975 V, trip 0.662..0.725 V, 267.5, 15.9, 203.9 mV. Over the 100 mV budget everywhere. |
| DR-7 | Hold SNM at fast and hot pays for the write | I2 skewed low but not below the window (N 0.84/0.15 against P 0.42/0.5). Run: snm prints i2_trip_v at each of its four conditions (30 samples each in the CI run). | Holds at the rows' conditions, 1.6 V, 30 samples each: I2 trip ss -40 C 0.579..0.660 V, ss 85 C 0.592..0.682 V, ff -40 C 0.555..0.635 V, ff 85 C 0.568..0.660 V; hold SNM mean - 4 sigma 535.1, 531.1, 498.7, 491.4 mV. Not run: I2's trip at fs 85 C, or at 1.95 V. |
| DR-8 | The 4-sigma goals paired conditions that never occur together | Mended in the locked limits file (one mean row, one sigma row and one goal a condition); the project includes it unchanged (signoff's lock check). The project's own write-margin rows follow the same form. | Holds: `signoff lock` reads LOCK PASS (0 of 1 locked files missing or changed). |
| DR-9 | CI time about 50 minutes or more | Each write search in one ngspice session a sample; `set xtrtol=7`, KLU and a 0.1 ns print step in the macro-level decks (design notes); CPU time a run against the architecture's budget below. | Measured (table below): every bench within its budget but the macro bench at sf, 16.5 min against 15 (10 % over). Cause not found: its accepted and rejected time points (10246, 1027) are like the other corners', and the machine ran eight jobs at once. Not yet fixed. The whole CI run's spec group took 1114 s (18.6 min) on 8 cores, with the macro at tt alone. |

CPU time a run (one thread), against the architecture's budget:

Wall time a run, one ngspice thread, from each run's `rusage` or its log's times, with up to
eight runs at once on the 8-core machine (`signoff sim`, one bench at one corner):

| bench | budget | a run |
|---|---|---|
| macro | 15 min | tt 13.3, ss 14.1, ff 13.6, sf 16.5 (over), fs 13.0 min |
| access | 5 min | ss -40 C 2.4, ss 85 C 2.4 min |
| wpulse | 30 s a sample | mean 15.0 s (ss -40 C), 14.3 s (ss 85 C), 16.2 s (fs 1.6 V -40 C); longest 20 s |
| snm | 10 s a sample | mean 1.4 s, longest 3 s |
| rbl | 2 min | 5 s (ff) |
| standby | 10 min | 8.9 min (ff) |
| retention | 10 min | 8.7 min (tt) |
| model, ctrl_bench, ctrl_reset, ctrl_flow | 5, 10 min | not built |

## The second review of the plan

Its three cases, what was done and their results are in `doc/design_review.rst`.
