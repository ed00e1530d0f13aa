Design review
=============

Every finding of makeram's design reviews, with its failing case, its severity, the fix (or
the reason for none) and the test or run that covers it, with that run's result. The plan's
first review gave DR-1 to DR-9, a second review of the plan gave its cases 1 to 3 (S-1 to S-3
here), the review of the first whole macro gave R-1 to R-7, and the work on the model, the
controller's flow and the faults gave R-8 to R-12. Of the review of the finished specification
(R-13 to R-17) and that of the plan's next phase (DR-10 to DR-14), R-13, R-14, R-17 and DR-12
are here, and of the review of the drawn core (R-18 to R-21), R-18 and R-19. P-1 on is found
by the project's own runs since. Severity is *high* where the
macro would return wrong data, *medium* where a limit or a figure is at risk, and *low* for
the record.

Figures name their run and their source: **sch** is the schematic, **ext** the macro as that
run built it, **model** the timed model. In the CI run of 0b74815 and the runs after 2a58141,
ext is the whole core drawn and extracted (capacitance only) with the controller's kit cells
extracted from the kit's layouts; in "the CI run" with no commit named, which is that of
2f68d8e, it was the drawn column extracted as bit 15 beside 15 schematic columns.
``signoff sim`` runs one bench at one corner with the conditions and mismatch draw of
``signoff run``; a CI run is ``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 25 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - DR-1
     - WBL precharge starts before the far word line falls: a write of 0 at bit 15 becomes a 1.
     - high
     - A fixed end-of-cycle order: WWL low, FB high (FB's chain one stage longer), WDEN low only
       once the dummy row reports its far-end lines low (ROWS_LOW), then precharge.
     - Macro bench at every corner (CI), access bench at ss -40 and 85 C: gaps at bit 15.
     - Holds at every corner (CI run of 0b74815, ext, macro bench, write of word 0; ns, WWL low
       to FB high / FB high to WDEN low / WDEN low to WPRE_B low): tt 0.399 / 1.061 / 0.443; ss
       0.774 / 1.886 / 0.894; ff 0.282 / 0.763 / 0.314; fs 0.448 / 1.451 / 0.586; sf 0.393 /
       0.883 / 0.388. Access bench, write of word 15: ss -40 C 0.742 / 1.872 / 0.891; ss 85 C
       0.523 / 1.600 / 0.715. Smallest 282 ps, over the 50 ps budget; bits_ok 512 at each
       corner.
   * - DR-2
     - Address and data latches reopen on the edge that ends the strobes, so a new address
       glitches its row during a write.
     - high
     - Latches are kit latch cells that open only after ROWS_LOW (``lopen = nor2b(CLK, ROWS_LOW)``).
     - Macro bench: inputs carry junk from 0.3 ns after each edge to 1.5 ns before the next,
       words visited even then odd, D on a read the complement of the word.
     - Holds: bits_ok 512 at tt, ss, ff, fs and sf (CI run, ext); tests/test_pattern.py passes.
   * - DR-3
     - Output latch still open when the RBL precharge returns, so Q takes the precharged value.
     - high
     - SAE falls on the undelayed clock; precharge waits for ROWS_LOW.
     - Access bench: ``latch_margin_ns`` (SAE low to bit 15's SO moving), ``gap_sae_rwl_ns``.
     - Holds (CI run of 0b74815, ext): latch_margin_ns 2.806 (ss -40 C) and 2.457 (ss 85 C). SAE
       low to RWL low, macro bench: tt 0.215, ss 0.355, ff 0.162, fs 0.265, sf 0.195 ns; RWL low
       to PRE_B low: 0.966, 1.796, 0.685, 1.288, 0.841 ns.
   * - DR-4
     - The read path inverts the data: every bit fails while the access probe still sees edges.
     - high
     - The output latch inverts (Q = not SO).
     - Macro bench ``bits_ok``.
     - Holds: bits_ok 512 at all five corners (CI run, ext); the model bench's address-in-data
       pattern reads every word back through the model at every corner (pattern_errors 0).
   * - DR-5
     - Hold-SNM rows at fast could measure the cell at 1.95 V.
     - medium
     - snm and wpulse power the cell from {vdd} alone and print ``vdda_v``.
     - snm and wpulse, every row's condition.
     - ``vdda_v`` = 1.6 V at all four hold-SNM conditions and in every wpulse run (sch).
   * - DR-6
     - A one may not pass the NMOS high enough at slow NMOS, cold, 1.6 V.
     - high
     - Access device nfet_01v8_lvt 0.6/0.5 (the kit's lvt threshold falls as L grows); since
       R-8 every NMOS of the cell is lvt.
     - wpulse ``write_margin_mv``; the project's rows at fs 1.6 V -40 C (30 samples).
     - Holds, 30 samples each (CI run, sch; Q level and I2 trip as min..max; margin as mean,
       sigma, mean - 4 sigma): ss -40 C Q 0.951..0.981 V, trip 0.591..0.633 V, margin
       324..380 mV; fs 1.6 V -40 C Q 0.937..0.968 V, trip 0.655..0.697 V, 277.3, 14.1,
       220.9 mV, over the 100 mV budget.
   * - DR-7
     - Hold SNM at fast and hot pays for the low I2 trip that the write needs.
     - medium
     - I2 skewed low but inside its window (N two lvt fingers 0.42/0.15 against P 0.42/0.5).
     - snm prints ``i2_trip_v`` at each condition (30 samples each in CI).
     - Holds at the rows' conditions, 1.6 V, 30 samples each (CI run, sch): I2 trip ss -40 C
       0.580..0.629 V, ss 85 C 0.594..0.646 V, ff -40 C 0.517..0.567 V, ff 85 C 0.517..0.570 V;
       hold SNM mean - 4 sigma 546.8, 547.9, 486.6, 474.0 mV. At the crossing sf 1.6 V -40 C
       the nominal trip is 0.487 V with an SNM of 469.6 mV, and 30 samples give a mean of 463.1
       and a sigma of 10.4 mV (``signoff sim``, design notes, crossings).
   * - DR-8
     - The 4-sigma goals paired a worst mean and a worst sigma from different conditions.
     - medium
     - In the locked limits file: one mean row, one sigma row and one goal a condition.
     - signoff's lock check.
     - Holds: signoff's lock check passed (2 of 2 items) in the CI run.
   * - DR-9
     - CI would take about 50 minutes.
     - medium
     - A CPU-time budget for each bench, one ngspice session a write search, ``xtrtol=7``,
       KLU and a coarse print step in the macro-level decks.
     - CI run time; bench run times.
     - The CI run of 2f68d8e took 23.2 minutes in all, its makeram spec group 1194 s on 8
       cores (40.0 minutes and 1967 s for the same rows in the run of 5ed6462 on the earlier
       machine; the first cut's 1114 s with the macro at tt alone). The macro run is the
       critical path (R-6); the model bench runs 300 to 322 s a corner against its 5 min
       budget (``signoff/pending``, ``budget:model-time``). The CI run of 0b74815, on the whole
       extracted core, took 46.1 min and 4.24 h of CPU (253.0 min user, 1.4 sys) on 8 cores at
       ``-j 7``, over the 45 min and 3.5 h budgets (``budget:ci``); its largest run held
       2.81 GB. Under that -j: macro 20.0 min at most (minutes 45), standby 15.4 (35),
       retention 13.2 (35), model 10.2 (40), ctrl_flow 12.3 (30), access 4.8 (15).
   * - S-1
     - A one is never written with mismatch at slow NMOS and fast PMOS, cold, and no row held it.
     - high
     - The project's write-margin rows at the kit's fs process, 1.6 V, -40 C (mean - 4 sigma
       at least 100 mV).
     - wpulse, fs 1.6 V -40 C, 30 samples (CI).
     - Met (CI run, sch): mean 277.3 mV, sigma 14.1 mV, mean - 4 sigma 220.9 mV.
   * - S-2
     - An address that meets the latch's setup can still pulse the old row's word line; the
       bench changed its inputs 9.7 ns before each edge.
     - high
     - Setup 1.5 ns and hold 0.3 ns, in the datasheet's pin timing; the benches drive junk
       outside that window.
     - Macro bench at every corner (CI).
     - Holds: bits_ok 512 at all five corners (CI run, ext). The datasheet gives setup and hold
       (doc/datasheet.md), and the controller's SDC (flow/constraint.sdc) carries them: hold
       slack 0.287 ns at the fast Liberty (CI run, routed; see R-9).
   * - S-3
     - The model's write pulse has no extracted figure to be compared with.
     - medium
     - The model's command bench searches the shortest WWL pulse on row 15 of the extracted
       column (``ref_t_wpulse_ns``) and uses it only as the reference; the model's parameter
       comes from the schematic cell's block run.
     - model bench at every corner (CI).
     - Done; figures in README (model_write_pulse).
   * - R-1
     - The locked corners named the skews by the usual convention; the kit's fs is slow NMOS and
       fast PMOS, so the cold low-supply write of a one was never run.
     - high
     - The locked file now puts fs at 1.6 V -40 C and sf at 1.95 V 85 C; the project's
       write-margin rows at sf are dropped and those at fs kept.
     - ``function_corners`` at all five corners (CI).
     - Holds: function_corners 512 at tt, ss, ff, fs and sf (CI run, ext, macro bench with bit 15
       extracted).
   * - R-2
     - The rbl bench wrote its 15 zeros at once; at fs 1.6 V -40 C the write driver could not
       hold WBL low and the run was void.
     - medium
     - The bench writes the 15 rows one at a time, as the macro would.
     - rbl at fs 1.6 V -40 C and sf 1.95 V 85 C (``signoff sim``), ff (CI).
     - Valid at every condition run (ext): margin_mv 834.5 at fs 1.6 V -40 C, 941.9 at sf 1.95 V
       85 C (``signoff sim``, before R-8), 855.2 at ff (CI run); both reads return the stored
       value.
   * - R-3
     - The documents said that CI judged function_corners at tt alone, while the CI run had run
       the macro bench at all five corners.
     - low
     - Each figure in README.md and doc/ names its run; CI's figures are the CI run's.
     - Reading README.md and doc/ against the CI run's report.
     - Done: README.md gives the CI run's figures and corners (function_corners at all five).
   * - R-4
     - A one is completed only when the loop closes; the write time has a long tail at fs cold,
       and FB returning before WWL falls at the far end would corrupt it.
     - high
     - End-of-write gaps printed on the extracted column at bit 15; the project's write-pulse
       rows at fs 1.6 V -40 C beside the locked rows at ss.
     - Access and macro benches (ext); wpulse at fs, 30 samples (CI).
     - Gaps on the extracted bit 15 at every corner: see DR-1 (smallest WWL low to FB high
       164 ps, ff), and at the six crossings before R-8 (design notes): access bench smallest
       137 ps (ext), decoder bench WWL low to FB high 73 ps at fs 1.95 V 85 C (sch); with the lvt
       cell 135 ps and 70 ps. Write pulse at fs 1.6 V -40 C, 30 samples (CI run, sch, with the
       drawn row loads of R-11): mean 0.728 ns, sigma 0.102 ns, mean + 4 sigma 1.136 ns, met;
       t_wpulse1 0.604..0.975 ns, t_wpulse0 0.255..0.292 ns (0.900, 0.223 and 1.794 ns before
       R-8).
   * - R-5
     - The column periphery, not the array, set the standby current (3.30 of 3.32 uA at ff).
     - medium
     - L = 0.2 um on the periphery PMOS that are off in standby (wdrv XMP1, sense XMP1, olatch
       XMP3, XMP4, XMP5, XMP7).
     - standby at ff, before and after (``signoff sim``, sch).
     - Standby at ff: 3.32 uA before (first cut, sch), 0.064 uA after (sch) and 0.076 uA with
       the drawn column as bit 15 (last landing's CI run, ext); 0.129 uA with the lvt cell of
       R-8 (this CI run, ext). Cost: read access at ss -40 C 1.316 to 1.454 ns (sch).
   * - R-6
     - CI time rests on one long macro run, which the extracted column would lengthen.
     - medium
     - ``.option bypass=1`` in the macro deck, 21 % shorter at sf with every figure unchanged; a
       coarser step limit was tried and rejected, as it moved a gap by 30 ps (design notes,
       attempts).
     - CI run time; macro run time a corner.
     - Met in the CI run of 2f68d8e: each macro run took 659 to 685 s of analysis (11.0 to
       11.4 minutes) with bit 15 extracted, against the 15 minute budget; CI took 23.2 minutes
       in all, its makeram spec group 1194 s, within the 30 minutes aimed at. The same deck
       took 18.5 to 19.3 minutes in the CI run of 5ed6462 (19.4 to 19.7 in the landing
       before, 25.3 minutes at sf before the fix) on the earlier machine: the figure follows
       the machine, and a slower one would miss the budget again.
   * - R-7
     - The review record and the results were spread over two folders and unlabelled by source.
     - low
     - One folder ``doc/``, this one table, and a source column in every results table.
     - Reading README.md and doc/.
     - Done.
   * - R-8
     - The schematic's I2 pull-down was one 0.84 um device, the drawn cell two 0.42 um fingers,
       which the kit's width-binned models make weaker: the write of a one was about 30 %
       slower on the drawn cell than any schematic figure said, and the model's write pulse
       missed the extracted cell by 27 to 80 %.
     - high
     - The schematic as drawn (XMN2A, XMN2B), and every NMOS of the cell nfet_01v8_lvt under one
       implant over the tile's N row, which restored the write (the fingers alone gave mean +
       4 sigma of 4.52 ns at fs 1.6 V -40 C and 2.81 ns at ss -40 C, sch, 30 samples).
     - wpulse at ss and fs (30 samples), snm, rbl, standby; the model bench's
       ``wpulse_error_pct`` against a search on the extracted cell, at every corner (CI).
     - After the fix (``signoff sim``): fs 1.6 V -40 C t_wpulse_ns 0.50..0.87 ns over 30
       samples (sch); model against extracted cell at fs 0.06 % (1.016 against 1.015 ns); hold
       SNM at ff 1.6 V 85 C mean 517.2, sigma 10.8 mV (sch). CI figures: README.
   * - R-9
     - The routed controller has about 20 hold-delay cells ahead of its input latches, which the
       transistor netlist that ngspice runs (cells/ctrl_time.spice) does not have. The slow
       Liberty puts the latches' closing 0.34 to 0.36 ns after CLK, against the pins' 0.3 ns
       hold.
     - medium
     - The flow repairs hold with those cells. In ngspice the pins bench drives the macro
       bench's sequence straight onto the pins, every input's 50% point exactly 1.5 ns before
       and 0.3 ns after CLK's, with the complement of the next value in between.
     - ctrl_flow (hold slack at slow and fast Liberty, CI); pins bench at ss 1.6 V -40 C and ff
       1.95 V -40 C (``signoff sim``, bit 15 extracted).
     - Met on the transistors of cells/ctrl_time.spice: bits_ok 512 of 512 at both; the
       latches' enable falls 54.8 ps (ss) and 34.7 ps (ff) after CLK, 245 and 265 ps before D
       changes. Not run: the routed netlist with its delay cells, which delay D only (hold
       slack 0.287 ns at the fast Liberty, CI).
   * - R-10
     - The SDC's clock-to-strobe bound is 1.2 ns, not the 0.5 ns of the access budget: the slow
       Liberty gives 0.99 to 1.07 ns where the kit's transistor netlists at ss give about 0.53 ns.
     - low
     - The bound stands at 1.2 ns; the access budget's figure is the ngspice one.
     - ctrl_flow (setup slack), access bench (CI).
     - Met at 1.2 ns in ctrl_flow; read access from the access bench, CI figures in README.
   * - R-11
     - ``wpulse.write_margin_mv`` is measured on copies of the cell's access device and I2
       written into benches/wpulse.sp, so a slip in cells/bitcell.spice never moves the write
       margin rows, and the copies must follow the cell by hand.
     - medium
     - The copies of I2 follow the cell's change of R-8 (two lvt fingers). The lumped gate
       loads of the row's other 14 cells in benches/wpulse.sp and benches/plot_write1.sp (XRF,
       XRR) are now lvt like the cell's FB and read devices, and both benches' row and WBL
       wires take the drawn column's extracted loads (24.2, 23.9 and 20.4 fF on WWL, FB and
       RWL, 10.9 fF on WBL, where they had 8 and 6 fF). tests/test_bench_copies.py holds every
       copy and lumped load to the cell's model, W and L, and the wires to
       cells/column_sch.spice within 2 %.
     - tests/test_bench_copies.py (pytest, CI); wpulse at fs 1.6 V -40 C and ss 1.6 V 85 C,
       30 samples (``signoff sim``, sch) and the wpulse rows in CI.
     - Fixed. fs 1.6 V -40 C: t_wpulse_ns mean 0.617, sigma 0.100 ns before (CI), 0.618, 0.099
       with the lvt loads, 0.728, 0.102 with the drawn wires too (mean + 4 sigma 1.135 ns);
       write margin mean 281.4, sigma 12.9 mV before, 277.3, 14.1 after. ss 1.6 V 85 C:
       0.359, 0.025 ns before, 0.462, 0.025 after. The CI run of 2f68d8e gave the same
       figures at fs and ss 85 C, and at ss -40 C mean 0.642, sigma 0.060 ns (0.503, 0.067
       before); every write-pulse row met.
   * - R-12
     - A mismatch sample that cannot be written with the full 4.5 ns pulse stops the wpulse run
       with an error, so the rows report "not measured" rather than a failing figure.
     - low
     - None: a run that is not measured fails its rows in signoff, so it is not a pass.
     - wpulse (CI).
     - Open; no sample of the CI run is unwritable.
   * - R-13
     - tools/pattern.py printed PWL times with five significant digits: past 1 us a 100 ps ramp
       rounds onto one point, so a clock edge becomes a step.
     - medium
     - Times to seven significant digits; the committed stimulus files regenerated.
     - tests/test_pattern.py: a 112-cycle sequence to 1.13 us, every ramp of every source
       100 ps.
     - Fixed: the test passes (``make test``) and fails with the old format.
   * - R-14
     - Q pulses high on every read of a 0 over a held 0 (the latch opens on the precharged
       RBL), and the datasheet gave no output hold.
     - medium
     - tools/access.py prints Q's first 50% crossing after CLK over every read
       (``t_q_first_ns``); the access sequence reads 0x0000 over 0x0000. The timed model keeps
       the pulse and prints ``model_t_q_first_ns``. The datasheet's text waits for CI's
       figures; an SAE timed by a replica bitline is later work.
     - tests/test_access.py (0.72 ns known answer, both orders, no move and a garbled table
       fail); tests/test_model.py (16 pulses, none when RBL trips first); access bench at tt,
       ss, ff and fs (``signoff sim --schematic``).
     - t_q_first_ns on the schematic core, -40 / 85 C: tt 0.527 / 0.513, ss 0.879 / 0.808, ff
       0.370 / 0.398, fs 0.660 / 0.653 ns. On the drawn core (ext): tt 0.667 / 0.646 ns, ss
       1.140 / 1.021 ns, ff 0.484 / 0.499 ns, and 0.846 ns at fs -40 C (access_rows). The model at tt gives 0.636 ns against 0.655 ns on the transistors.
   * - R-17
     - The access bench and the model's read delays missed the slowest read: every Q falling
       at once (0x0000 over 0xFFFF), which depends on the row.
     - medium
     - The access sequence reads 0x0000 over 0xFFFF in row 15, the slowest row of access_rows
       (every row so), and in row 0, which is slower at tt on the drawn core; it keeps only
       these reads, the read of 0x0000 over 0x0000 and a read with every Q rising (10 cycles).
       tools/access.py times every read that changes a bit. The model's colread and rowpath
       runs read with all 16 stacks of row 15 on, and the model's access sequence is the
       bench's.
     - access_rows at fs 1.6 V -40 C; access at fs and ss; colread and rowpath at fs -40 C
       (``signoff sim --schematic`` and the decks alone); on the drawn core, access at ss and
       the model at tt with the 10-cycle sequence.
     - Rows 0 to 14 0.904 to 0.906 ns, row 15 0.913 ns (sch, fs -40 C): the bound over the
       rows is row 15. Access at fs -40 / 85 C 0.901 / 0.954 ns before, 0.911 / 0.961 after;
       ss 1.141 / 1.149 ns (sch). t_rwl_q0 0.489 to 0.513 ns, t_clk_rwl 0.445 to 0.447 ns.
       On the drawn core (ext, fs -40 C) the rows span 2.5 ps (row 15 1.386 ns, rows 0 and 14
       1.389 ns); access at tt 1.052 / 1.084 ns, at ss 1.762 / 1.721 ns; model_access at tt 2.33 % (model 1.043 ns, reference 1.068 ns).
       With the 10-cycle sequence (ext): access at ss 1.763 / 1.723 ns (row 0; row 15 1.762 /
       1.721 ns); at tt row 0 reads 25 ps after row 15, so the reference is 1.087 ns and
       model_access 4.05 %.
   * - DR-12
     - circuit_rwl_pullup patched cells/rowdrv.spice, which the drawn core replaces with its
       extraction, so read_access would no longer catch it.
     - medium
     - circuit_sae_clock patches cells/ctrl_time.spice (SAE's buffer on CLK) and names
       read_access; circuit_fb_gate (bitcell, hold_snm_mean_ss_85C) stays. The row driver's
       layout fault belongs to the core's configuration.
     - A patched copy: access at ss (``signoff sim``, sch and then ext on the drawn core) and
       the rowpath deck at ss -40 C (sch). ``signoff run --only faults`` was stopped: it first
       runs the clean specification whole.
     - Caught: both access runs fail at ss, sch and ext (read cycle 9, q1 never settles);
       rowpath completes with t_clk_sae_ns 0.172 against 0.423 ns.
   * - R-18
     - After a write, latches opening after the precharge never opened at ss cold: 272 of 512
       bits.
     - high
     - Open on ROWS_LOW with CLK low.
     - Macro bench, ``latch_lead_after_write``.
     - 512 bits; lead 1.53 ns at ss, 2.56 to 3.60 elsewhere (CI, 0b74815).
   * - R-19
     - CI past its time and CPU budgets; time-outs without margin.
     - medium
     - Each time-out at least 1.5 times its run under CI's -j.
     - CI run of 0b74815.
     - SIGNOFF PASS; 46.1 min, 4.24 h of CPU: budgets missed (``budget:ci``).
   * - P-1
     - The model's write pulse came from the lightest word: 13 to 22 % short of a word of zeros.
     - medium
     - Block run, reference and wpulse bench write 0 to the rest.
     - Model bench.
     - 0.02 to 0.31 % (CI, 0b74815).
