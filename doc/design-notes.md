# makeram design notes

Each design failure met on the way: what failed, its cause and its fix, with the run that
showed it. Figures are from ngspice; each note says whether the column was the schematic
(sch) or the drawn column extracted as bit 15 (ext), and notes of the first cut are all sch.
Attempts at a missed limit or budget are recorded under "Attempts at missed limits".

## First cut (issue: the whole macro on first-cut transistors, working at typical)

### Decoder leakage at fast and hot
- Seen: the first decoder, with every PMOS at L = 0.15 um, drew 5.5 uA at ff, 1.95 V, 85 C
  (decoder bench, `signoff sim ... decoder --corner ff`), over the whole periphery's 1.0 uA
  standby budget.
- Cause: the kit's pfet_01v8 leaks about 49 nA/um at L = 0.15 but 0.13 nA/um at L = 0.2 at that
  corner (read from single-device runs), while it still drives 62 uA/um against 99 at ss.
- Fix: every decoder PMOS at L = 0.2 um. The decoder then draws 0.055 uA at ff. The bitcell's
  PMOS are at L = 0.5 um for the same reason and for its skew.

### FB returned high too soon after WWL fell at ff
- Seen: the WWL-to-FB gap at the end of a write was about 48 ps at ff (decoder bench), under the
  50 ps of the end-of-cycle budget.
- Cause: FB's chain is one inverter longer than WWL's, and at ff that one minimum inverter is
  only about 50 ps.
- Fix: the middle inverter of FB's chain has its NMOS at L = 0.3 um with a weak pull-up: 72 ps
  at ff, 108 ps at tt, 215 ps at ss (decoder bench at each corner).

### Precharge and latch-open gates too slow in the controller
- Seen: with a nor3b_1 making the precharge enable, PRE_B took 0.7 ns to switch; with a nor2_2
  for the latches' open signal, it was still at mid-rail 2 ns after the clock fell; with inv_4
  precharge drivers, PRE_B rose only 37 ps before RWLEN at ff (ctrl_order bench, tt/ss/ff).
- Cause: each drives a wide load (16 precharge gates and their wire; 20 latch gates) through a
  weak kit cell.
- Fix: nor3b_4 then two inv_8 for PRE_B and WPRE_B (precharge off two gates after CLK, ahead of
  the strobes' four); nor2_4 for the latches' open signal.

### The sense inverter's trip cannot be skewed high
- Seen: sized from 1:1 to 7:1 (PMOS to NMOS strength), the sense inverter's trip moved only
  between 0.44 VDD (sf) and 0.64 VDD (ff, fs) (scratch runs of the sense cell).
- Cause: with pfet_01v8 the trip stays near VDD less the PMOS threshold; the architecture's
  "trip high for speed" has little room in this kit.
- Fix: none needed for speed: RWL to RBL at the trip is 0.27 ns at ss (rbl bench), well inside
  the 1.0 ns budget. The trip (0.63 VDD at ff) stays under 0.75 VDD, which helps the RBL margin.

### The macro bench ran seven times slower than it had to
- Seen: 60 ns of the macro bench took 371 s (KLU) and over 540 s (Sparse).
- Cause: ngspice cuts the transient's truncation tolerance trtol from 7 to 1 for the whole
  circuit as soon as an XSPICE device is present (its log: "Reducing trtol to 1 for xspice 'A'
  devices"); the d_cosim bridges of the controller made every transistor step seven times finer.
- Fix: `set xtrtol=7` in the macro-level decks (the bridges carry only the request flags, which
  settle within the cycle), `.option klu`, and a 0.1 ns print step. The same 60 ns then took
  54 s, and the whole macro bench at tt ran in 13 minutes with bits_ok = 512.

### A deck ran its transient twice
- Seen: a deck with a `.tran` line and `run` in its `.control` block ran the transient a second
  time after the block ended (ngspice 45 in batch mode).
- Fix: every deck with a `.control` block ends it with `quit`.

### Measure expressions in the netlist
- Seen: `.meas tran x param='(a - b)*1e9'` failed with "Undefined parameter [a]": the netlist's
  quoted expressions are substituted as parameters before any measure exists.
- Fix: the benches measure in their `.control` block (`meas`, then `let` and `print`), where a
  failed measure leaves no vector and the `let` that needs it is an error that voids the run.

### The access bench stopped with "timestep too small"
- Seen: the access bench at tt (-40 and 85 C) with a 10 ps print step stopped at 49.95 ns with
  "Timestep too small ... trouble with node vvddi#branch"; with 20 ps it stopped at its last
  time point; with `.option minbreak=1e-13` it passed 49.95 ns and stopped at the end (copies
  of the deck run by hand at tt, 85 C).
- Cause: not found. The failing points are breakpoints of the clock's PWL source and of the
  transient's end, where a breakpoint of the XSPICE bridges lands a fraction of a femtosecond
  away; the step then shrinks to 1e-23 s.
- Fix (a work-around): a 50 ps print step, which the transient accepts at every corner run so
  far (with 0.1 ns the latch margin read 1.139 ns, with 50 ps 1.120 ns: the probe's
  interpolation is that fine). The macro-level decks use 0.1 ns.

### "Time reversal" in the Icarus shim at sf
- Seen: the macro bench at sf stopped being a valid run: ngspice printed "Error: time reversal
  (1.40556e-07->1.405202075e-07) in Icarus Shim VPI!" and twice more (signoff sim, sf).
- Cause: ngspice's Icarus shim counts time in ticks of the simulation's precision (1 ps with
  `timescale 1ns / 1ps`) and reports an error when the analog solver rejects a step and backs
  up by more than one tick after Icarus has advanced (here 36 ps, 0.56 ns after a clock edge).
- Fix: ctrl_seq and its d_cosim wrapper use `timescale 1ns / 1ns`; they have no delays of
  their own. A copy of the sf deck cut at 150 ns: two such errors with the 1 ps build, none
  with the 1 ns build.

### The kit's "sf" is not the slow-NMOS corner
- Seen: at sf, -40 C, 1.6 V the write bench gave a higher write level (Q 1.04 V) and a lower
  I2 trip (0.54 V) than at ss (0.96 V and 0.62 V), the opposite of what the plan expects of a
  corner with a slow access device and a fast PMOS (wpulse, sf and ss, -40 C).
- Cause: in this kit the process named "sf" is fast NMOS and slow PMOS, and "fs" is slow NMOS
  and fast PMOS. The drive bench (`benches/drive.sp`, on-current per um at 1.6 V, -40 C,
  `signoff sim ... drive --corner C --at vdd=1.6 --at temp=-40`) reads, in uA/um:

  | process | nfet_01v8 L 0.15 | nfet_01v8_lvt L 0.5 | pfet_01v8 L 0.5 |
  |---|---|---|---|
  | tt | 401.0 | 251.1 | 25.5 |
  | ss | 342.5 | 223.4 | 22.7 |
  | ff | 467.6 | 281.0 | 28.7 |
  | sf | 440.2 | 270.1 | 20.5 |
  | fs | 362.0 | 232.5 | 31.0 |

- Fix: the project's write-margin rows (second review, case 1) run at the kit's fs process at
  1.6 V and -40 C, the condition the case describes. The locked limits file has since moved fs
  to 1.6 V, -40 C and sf to 1.95 V, 85 C (R-1), and the rows at sf were dropped.

### Standby: the periphery, not the array, draws the current
- Seen: at ff, 1.95 V, 85 C the macro draws 3.32 uA in standby, of which the array (VDDA)
  0.01 uA, the controller (VDDC) 0.01 uA and the column periphery on VDD 3.30 uA (standby bench,
  `signoff sim ... standby --corner ff`). The row (at most 5 uA) is met; the plan's split
  (array 3.5, periphery 1.0) is not.
- Cause: the plan expected the lvt access device from a precharged WBL into a stored 0 to
  dominate; at L = 0.5 um it leaks little. The column periphery's PMOS at L = 0.15 um (write
  driver, precharge, sense and output latch, 16 columns) leak about 49 nA/um at this corner
  (decoder note above).
- Fix: L = 0.2 um on the periphery PMOS that are off in standby (R-5, next section).

### The macro bench's power rose with the bench's input timing
- Seen: p_macro_uw at tt went from 149.9 uW (inputs changed once, 0.3 ns after each edge) to
  207.5 uW once the inputs carry junk (the complement of the next value) from 0.3 ns after
  each edge until 1.5 ns before the next (macro bench at tt, before and after).
- Cause: the junk toggles every address, data and control input twice a cycle, and the input
  latches are open in the low phase, so the predecoders and the write drivers' data inverters
  switch on each toggle. A user whose inputs change once a cycle draws the lower figure.
- Fix: none needed; the bench keeps the harder timing (second review, case 2), and the power
  row (at most 500 uW) is met with it.

## Corners and the drawn column

### Standby after the periphery's long PMOS (R-5)
- Seen: 3.32 uA at ff, 1.95 V, 85 C, 3.30 uA of it on VDD in the column periphery (standby
  bench, first cut, sch).
- Fix: L = 0.2 um on the periphery PMOS that are off in standby: wdrv XMP1 (DL high), sense
  XMP1 (RBL high), olatch XMP3, XMP4, XMP5 and XMP7 (by the latched value). The standby bench
  at ff then reads 0.064 uA (sch, `signoff sim signoff/makeram.toml standby --corner ff`), of
  which VDD 0.047, VDDA 0.010 and VDDC 0.011 uA, and 0.076 uA with the drawn column as bit 15
  (ext, the same command).
- Cost: read access at ss -40 C went from 1.316 to 1.454 ns (access bench, sch), as the sense
  pull-up and the output latch lost about a quarter of their drive.

### The drawn column's wires are heavier than the estimates
- Seen: the extraction (`signoff extract signoff/column.toml column`, capacitance only) gives
  10.9 fF on WBL and 10.6 fF on RBL against 6 fF estimated, and 1.51, 1.49 and 1.28 fF of each
  row's WWL, FB and RWL in one column against 0.5 fF (24, 24 and 20 fF over the 16 columns).
  Read access at ss -40 C rose from 1.454 to 1.786 ns (access bench, ext), and RWL to RBL at
  the trip from 0.18 to 0.34 ns at fs (rbl bench).
- Cause: the estimates took 3.0 um pitches of bare metal; the drawn tile is 4.55 um wide, and
  each line also carries its contacts, gate pads and the neighbouring lines' coupling.
- Fix: none needed for the rows (access 1.786 ns against 4.0). `cells/column_sch.spice` takes
  the extracted loads (tools/column_sch.py, `make column_sch`) and the dummy row takes 16 times
  one column's word-line share, so the schematic columns and ROWS_LOW see the drawn load.
  The wpulse and plot_write1 benches kept the first cut's estimates (8 fF on each word line of
  their row and 6 fF on WBL) until the change noted under "The wpulse benches' row loads".

### Generator gate pads too wide for the tile
- Seen: Magic's DRC (poly.2) on the first tile: the generator's 0.33 um poly pads came 0.20 um
  from the neighbouring gate ends at the tile's 0.44 um gate pitch; on the PMOS the pad also
  grew the n-well to within 0.34 um of the NMOS row (diff/tap.9).
- Fix: the tile's devices are drawn with no generator pads; layout/column.tcl draws 0.27 um
  pads with the 0.08 um overlap above and below only.

### The access device could not share q with I1's pull-down
- Seen: with XMA (0.6 wide) abutting XMN1 (0.42 wide) on one diffusion, XMN1's poly end met
  XMA's diffusion (poly.4), and the offset that cleared it made the two contact cuts overlap.
- Fix: XMA on its own diffusion, its extra 0.18 um hanging below the row so that the n-well
  spacing holds. A poly stub of XMN1 that ended 0.19 um short of P1's gate (poly.2) now runs
  into the gate.

### XMN2 drawn as two fingers
- XMN2 is two 0.42/0.15 fingers around qb, so the whole N row is 0.42 wide and every junction
  is shared. LVS merges the fingers; the extracted netlist keeps two devices, so on bit 15
  each finger draws its own mismatch. The schematic first had one 0.84 device, which the
  kit's width-binned models make stronger than the two fingers (see "The drawn I2 pull-down"
  below, R-8).

### The device generators ignore the box
- Seen: in the periphery, every generated device landed at the origin whatever the box.
- Fix: each periphery device is drawn in a scratch cell, placed, and flattened in place
  (`periph::dev` in layout/column.tcl).

### Neighbours of unequal width sharing a contact
- Seen: a 0.84 and a 0.42 wide device sharing one diffusion contact failed the contact rules.
- Fix: such neighbours sit 0.035 um further apart, and the wider one is contacted only along
  the narrower one's width (rblpre MP1 on RBL; olatch MP3, MN3, MN2 and MN7). This adds about
  100 ohm of diffusion, which the capacitance-only extraction does not show.

### The rbl bench could not set its pattern at fs cold (R-2)
- Seen: with the 15 zeros written at once, the write driver could not hold WBL low against 15
  pull-ups at fs, 1.6 V, -40 C, and the run was void.
- Fix: the bench writes rows 1 to 15 one cycle each, as the macro would, then the 1 into row
  0, and stops with an error if the pattern is not stored before the reads.

### The rbl bench stopped with "timestep too small"
- Seen: at fs the run stopped at 130.8 ns: with a 20 ps step limit on the 50 ps grid of the
  edges, the summed steps landed 2.5e-23 s short of a breakpoint.
- Fix: a 19 ps step limit, off the edges' grid.

### A schematic sense among the extracted column
- Seen: `signoff run signoff/column.toml` failed column_read0 with "sense has no layout yet":
  the rbl bench took the sense trip from a separate schematic sense instance.
- Fix: the bench sweeps the column's own sense through a forcing resistor (1 TOhm in the
  transient, 1 mOhm in the DC sweep). The trip is unchanged (1.085 V at ff, 0.758 V at fs).

## The drawn column

`layout/column.tcl` draws the column in about 2 s (`make layout`). From the CI run's
`signoff run signoff/column.toml` (SIGNOFF PASS): DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matched (155 devices, 59 ports; 171 devices in this landing's CI run, as
the schematic now names I2's two fingers apart), and `column.area_um2` = 252.37, that
is 4.55 um by 55.47 um, or 15.8 um2 a bit. The bitcell tile is 4.55 by 2.70 um (12.3 um2) and
the periphery 4.55 by 11.77 um.

### Layout fault
`tests/faults/column_rbl_via.patch` leaves out of `layout/column.tcl` the via that joins RBL's
met2 to the met1 of the precharge and keeper drains, a slip that leaves RBL without its
precharge. Planted in a copy and rebuilt with `make -B layout`, it is caught by the lvs check
(signoff's faults check: 1 of 1 passed in the CI run, 4 s).

## The timed model, the controller and the faults

### The model's write pulse missed the extracted cell by 27 to 80 %
- Seen: the model bench's first runs gave model_t_wpulse_ns against ref_t_wpulse_ns (a search
  on row 15 of the extracted column) of 1.20 against 1.73 ns at ss, 1.39 against 2.38 at fs,
  and at tt, ff and sf the model's figure did not follow its own parameter (0.427 against
  0.332 at tt). Access agreed within 2.5 % at every corner.
- Cause 1: the schematic cell of the block run had no load on its own nets, while the drawn
  cell has about 1 fF on q and on qb and 0.22 fF between them. With them added the block run
  went from 0.91 to 1.20 ns at ss.
- Fix 1: the block run's cell is the schematic bitcell with the capacitors that the extracted
  netlist gives row 15's own nets and its share of the row lines (read at run time).
- Cause 2: see the next note.
- Cause 3: the model swallowed a word-line pulse whenever the clock fell before the word line
  had risen, so it could not make a pulse shorter than WWL's fall delay; and the search shortened
  the clock's high phase, which also moves ROWS_LOW and WDEN.
- Fix 3: each delayed line keeps both edges unless the later one arrives first, and the write
  pulse is searched on the model's core alone, its strobes held as the cell's block run holds
  them (model/makeram_model_tb.sv). tests/test_model.py checks a pulse shorter than the fall
  delay.

### The drawn I2 pull-down (R-8)
- Seen: with XMN2 written as the two drawn fingers, the schematic block run matched the
  extracted cell within 0.2 % at every corner, and the write of a one slowed. At fs, 1.6 V,
  -40 C (wpulse bench, 30 samples, sch) t_wpulse_ns had mean 1.640 and sigma 0.719 ns, so mean
  + 4 sigma was 4.52 ns against the project's 3.0 ns; at ss -40 C, mean 1.133 and sigma 0.421,
  or 2.81 ns against the locked 3.0 ns.
- Cause: the kit's models are binned by width, and a 0.42 um finger carries less current a
  micron than a 0.84 um device, so I2 pulled qb down more slowly through its low overdrive.
- Tried, nominal t_wpulse1_ns at fs 1.6 V -40 C (wpulse bench, sch; 1.528 ns with the fingers):
  fingers 0.5 um wide 1.179; three fingers 1.411; access 0.84 um wide 1.423; P1 at L 0.35 1.415;
  P2 as pfet_01v8_hvt 1.540; P1 and P2 hvt 1.648; the fingers as nfet_01v8_lvt 0.612; every
  NMOS of the cell lvt 0.613.
- Fix: every NMOS of the cell is nfet_01v8_lvt, under one implant over the tile's N row (an
  implant edge between gates 0.44 um apart cannot meet the lvtn enclosure and spacing rules, so
  lvt fingers alone would have moved the tile). The tile is otherwise unchanged; DRC and LVS
  pass. After it, at fs 1.6 V -40 C over 30 samples t_wpulse_ns ran from 0.50 to 0.87 ns; at ff
  1.6 V 85 C hold SNM was mean 517.2, sigma 10.8 mV (nominal 566 before, 524 after); rbl margin
  at ff 853 mV (schematic column); standby at ff 0.125 uA (0.076 before); read access at ss
  -40 C 1.624 ns (1.786 before). Each from one `signoff sim` run; CI's figures are in README.

### The planted bitcell fault at its first row
- Seen: the swapped-net fault (FB device's gate on RWL) took hold SNM at ff 1.6 V 85 C to a
  mean of 155.8 mV with the nfet_01v8 cell, but to 244.2 mV with the lvt cell: no longer a
  catch at that row.
- Fix: the fault names hold_snm_mean_ss_85C, where the faulty cell gives a mean of 162.0 mV
  over 30 samples (nominal 163; ss -40 C 318, ff -40 C 259).

### The controller's clock tree and hold at the slow Liberty
- Seen: the flow's clock-tree builder (TritonCTS) crashed on the clock inverter that drives
  the WPRE_B port alone (a net with no input pin). After a fix of the SDC's clock sense at the
  precharge gate, hold at the input latches was still -0.05 ns at ss_n40C_1v60 (-0.02 ns routed):
  the latches close 0.34 to 0.36 ns after CLK, and the pins may change 0.3 ns after it.
- Fix: no clock tree is built (CLK drives six cells and is timed with propagated clocks on
  the routed wires); the latches are left free to the resizer and a hold repair after placement
  puts about 20 delay cells ahead of them. The other ctrl_time cells stay as drawn in
  cells/ctrl_time.spice (R-9).

### The wpulse benches' row loads (R-11)
- Seen: reading benches/wpulse.sp against cells/bitcell.spice after R-8: the lumped gates of
  the row's other 14 cells (XRF, XRR) were still nfet_01v8 where the cell's FB and read
  devices are lvt, and the row's wires were still the first cut's 8 fF a line and 6 fF on WBL.
- Cause: the copies follow the cell by hand, and no check held them equal.
- Fix: XRF and XRR lvt; 24.2, 23.9 and 20.4 fF on WWL, FB and RWL and 10.9 fF on WBL, the drawn
  column's extracted loads (16 columns of one column's share); the same in plot_write1.sp.
  tests/test_bench_copies.py now holds the copies, the lumped loads and the wires to the cell
  and to cells/column_sch.spice. Figures, 30 samples, sch (`signoff sim`): fs 1.6 V -40 C
  t_wpulse_ns mean 0.617 to 0.728 ns, sigma 0.100 to 0.102 ns; write margin mean 281.4 to
  277.3 mV. ss 1.6 V 85 C mean 0.359 to 0.462 ns. The heavier word line accounts for nearly
  all of the change (the lvt loads alone: 0.618, 0.099 ns at fs).
- Crossings: wpulse with these loads at the six crossings, 30 samples each (seeds 1 to 30,
  `signoff sim`, sch); every figure is within the rows' 3.0 ns and 100 mV:

| crossing | t_wpulse_ns mean | sigma | mean + 4 sigma | write_margin_mv mean | sigma | mean - 4 sigma |
|---|---|---|---|---|---|---|
| ss 1.95 V -40 C | 0.243 | 0.007 | 0.271 | 557.9 | 15.2 | 496.9 |
| ss 1.6 V 85 C | 0.462 | 0.025 | 0.561 | 424.2 | 14.4 | 366.4 |
| ff 1.95 V -40 C | 0.159 | 0.004 | 0.174 | 708.2 | 15.6 | 645.9 |
| ff 1.6 V 85 C | 0.270 | 0.008 | 0.304 | 565.4 | 14.5 | 507.4 |
| fs 1.95 V 85 C | 0.243 | 0.007 | 0.270 | 586.2 | 15.5 | 524.2 |
| sf 1.6 V -40 C | 0.336 | 0.011 | 0.378 | 555.8 | 13.8 | 500.4 |

### Hold at the pins (R-9)
- Seen: in the macro bench the sources switch 0.3 ns after the clock's source, through buffers
  (buf_8 on CLK, buf_2 on the inputs), and each ramp starts at its step: at the pins the inputs
  changed about 0.35 ns after CLK or later, so the pins' 0.3 ns hold was never simulated
  exactly at transistor level.
- Run: the pins bench (benches/pins.sp) drives the macro bench's sequence straight onto the
  pins, each input's 50% point exactly 1.5 ns before and 0.3 ns after CLK's, with the
  complement of the next value in between (tools/pattern.py, sequence pins). `signoff sim`,
  one thread each: ss 1.6 V -40 C, bits_ok 512 of 512; the latches' enable falls 54.8 ps after
  CLK, 245 ps before D changes. ff 1.95 V -40 C, bits_ok 512 of 512; 34.7 ps and 265 ps.
  Bit 15 extracted, the rest schematic.
- Not run: the routed controller, whose hold-delay cells cells/ctrl_time.spice does not have;
  those cells delay D only, which widens the hold margin and narrows the setup margin that the
  flow times.

### A write-pulse sample voided by its confirmation
- Seen: the first CI run of this work (f6c2f5c) ended SIGNOFF FAIL: at ss 1.6 V 85 C sample 6
  of the wpulse bench stopped with "a write still fails" in its confirmation runs, so the rows
  at ss 85 C had no value.
- Cause: the search bisects both writes in one transient; at confirmation the other write's
  width moves the time steps, and the write of a 0 at 0.308 ns, at the edge of passing, failed.
  Three widenings of one step (0.55 ps each) were not enough.
- Fix: each failed confirmation widens the width by 1, 2, 4 ... steps, up to 35 ps, in up to
  seven confirmation runs. All 30 samples then gave a value (mean 0.359, sigma 0.025 ns;
  `signoff sim` and the second CI run); sample 6 needed three widenings.

### The reset test's start-up
- Seen: WDEN read unknown for 0.4 ns at time 0 in ctrl_reset.
- Cause: the testbench's own dummy-row stand-in started unknown, not the controller.
- Fix: the stand-in starts with its word lines low (ROWS_LOW high), as at power-up.

### A pending read trip could take a later read's word
- Seen: reading the model, not in a run. The trip of RBL was forked from an always block
  whose variables are static in Icarus, so a second RWL rise within t_rwl_q0 (a runt read)
  would have let the first trip fire with the second read's word and number.
- Fix: the trip is a task with the read's number and word as arguments. The model's figures
  from the five parameter files are unchanged.

### The clock-to-strobe bound
- The slow Liberty puts CLK to RWLEN, WWLEN, FBEN and SAE at 0.99 to 1.07 ns, where the kit's
  transistor netlists at ss give about 0.53 ns (ctrl_time in ngspice). The SDC bounds it at
  1.2 ns (R-10). The access budget's 0.5 ns for this step is an ngspice figure.

## The drawn core

### Row periphery
`layout/rows.tcl` draws the row driver tile (`rowdrv`), the 2-to-4 predecoder (`predec`), the
decoder in the core's frame and the far-end detector in about a second (`make rows` writes
`build/layout/decoder.gds` and `build/layout/detector.gds`). Each cell is one or two runs of
gate columns that share diffusion, with every gate's NMOS under its own PMOS on one poly.

| cell | size | devices | drawn fingers |
|---|---|---|---|
| rowdrv | 14.895 by 2.70 um | 26 | 45 (22 N, 23 P) |
| predec | 11.07 by 2.78 um | 28 | 32 (14 N, 18 P) |
| decoder | 14.92 by 57.88 um (x -14.92 to 0, y -11.68 to 46.20) | 16 rows, dummy row, 2 predecoders | 829 |
| detector | 3.925 by 7.10 um (y -4.40 to 2.70 in its frame) | 12 | 14 |

Decoder and detector take 891 um2, 3.48 um2 a bit against their 4.5. The core assembled on
them is 91.645 by 58.165 um (Core assembly).

`signoff run build/scratch/rows.toml --only drc,lvs,pex` (a scratch configuration of kind
analog: the four cells from `build/layout/`) passed DRC in the kit's KLayout deck and in Magic's
full rules, LVS (26, 28, 498 and 12 devices) and extraction for all four. The seam keep-outs
were checked on the GDS with KLayout: in x -0.40 to 0 the decoder holds only the met1 word-line
stubs and the VSS rails at -0.31 and -11.44, its n-well ends at -1.30, every word line reaches
x = 0, and the detector holds only its three input stubs in x 0 to 0.40 with its n-well from
1.30.

### The row periphery's width
The floorplan gives the decoder's strip at most 15 um and leaves 4.0 um for the detector.

| attempt | layout | decoder | detector | checked by |
|---|---|---|---|---|
| 1 | each stage's NMOS under its own PMOS, stages apart | 18.52 um | 6.95 um | rows.toml, DRC and LVS pass |
| 2 | one run of shared-gate columns, NAND gates folded, stages sharing supply columns | 14.92 um | 3.925 um | rows.toml, DRC, LVS and extraction pass |

Attempt 1 missed the budget by 3.5 um. The tile repeats unmirrored at 2.70 um, so 0.52 um of
every pitch (n-well to the NMOS of the tile above) holds no device, and a gate contact between
the rows needs 0.595 um (poly contact 0.19 um from N and 0.235 um from P diffusion). An NMOS
and a PMOS finger in one column share the 1.63 um left, so the series NMOS of the RWL and WWL
NAND gates (0.84 and 1.0 um) stood under 0.5 um PMOS fingers, and stages whose NMOS and PMOS
finger counts differed (the WWL driver's 4 against 3) left half-empty columns at the 0.49 um
pitch of the L 0.2 PMOS. The predecoder, in the same style, was 16.62 um long.

Attempt 2 folds each NAND gate's series pair into four fingers (sel outside, the enable inside
on one bar), so the NMOS and PMOS finger counts match, and orders the stages (select, FB NAND,
fbx inverter, FB driver, WWL NAND, WWL driver, RWL NAND, RWL driver) so that every stage but
the select and the fbx inverter shares its supply columns with its neighbours. The tile has 23
gate columns and two diffusion breaks. Where two fingers of different height share a contact,
the shorter one stands 0.28 um off instead of 0.245 um. The select lines, enables and supplies
run on met2 over the tile's left half, which uses no met2, and the FB and WWL stubs run on met1
from their drivers. The predecoder is two mirrored pairs of NAND and inverter units around the
input inverters (11.07 um), and the detector is the NOR3 at the dummy tile's level with the
fbn inverter and the buffer upside down under their shared VSS rail.

![Row driver tile, row 0 of the decoder (KLayout on build/layout/decoder.gds)](rowdrv.png)

### Failures on the way
The first cut (attempt 1):

- The generator's NMOS contacts, with fingers at the PMOS pitch of 0.49 um, sit 0.05 um apart
  and left li slivers; each NMOS contact column is redrawn whole on its grid point.
- KLayout found nsdm narrower than 0.38 um at every tile boundary: Magic's GDS output bridged
  the n-tap's implant to the NMOS implant of the tile above, 0.27 um away. The n-tap now ends at
  2.30 um, 0.49 um from it.
- A poly join below the N row, for a fifth WWL driver finger, came 0.10 um from the PMOS gate
  ends of the tile below. The WWL driver's NMOS is now 4 fingers of 0.625 um.
- A via on a 0.23 um word-line stub (via pad 0.26 um) cannot face the next stub at 0.14 um, so
  FB and WWL come down from met2 where the neighbouring stub has not started.
- Jog vias of neighbouring lines met diagonally at 0.11 um. The pl lines are ordered so that
  neighbours take steps two apart, and the jogs climb in 0.40 um steps.
- The predecoders first reached x = -0.43, so their n-wells came 0.43 um from the column
  periphery's. They now end at -1.30, and the VDD, VSS and pl lines moved off their met2.
- Magic's implant around the RWL driver's last NMOS contact reached x = -0.375, inside the
  keep-out at the core's seam. That contact's diffusion now ends at -0.53 and its implant at
  -0.405.

The repack (attempt 2):

- The folded NAND stacks first left two middle nodes (two half stacks), which LVS counted as
  four devices each. The middle nodes are now contacted and joined by an li bar under the
  NMOS, and the output's NMOS contact stops short above it.
- A gate contact centred on its gate fits between neighbouring gates at 0.49 um, but its li
  comes 0.075 um from an output strap beside it. The straps step 0.06 to 0.14 um aside where a
  contact lies next to them.
- A poly contact next to a taller PMOS must keep 0.235 um from it. The RWL NAND's sel contact
  beside the RWL driver sits low, under a raised rwlb track, and the FB NAND's sel contact sits
  0.045 um left of its gate.
- A butted n-tap must span its PMOS's full height and stand 0.30 um from the PMOS gate
  (nsd.5, poly.6). The tile's tap butts the first VDD column, and the NMOS below reaches as far
  left, so that the tap's implant and the NMOS implant of the tile above merge over 0.58 um.
- Magic's upsidedown flips a cell about its bounding box's centre, which first put the
  detector's buffer on top of the NOR3. The buffer is now placed from its bounding box, flipped
  and flattened.

### Decoder bench on the drawn decoder
`benches/decoder.sp` drives the decoder's ports (WWLD, RWLD and FBD out, no dummy row). It
loads each row and the dummy lines with 16 cells and the drawn row wire of
`cells/column_sch.spice` (24.2 fF WWL, 20.4 fF RWL, 23.9 fF FB) and puts the detector on the
dummy lines, on the decoder's supply, so its current is in the decoder's energy and leakage.
FB's delay is timed from FBEN. The figures at ff (1.95 V, 85 C) come from
`signoff sim build/scratch/decsim.toml decoder --corner ff -j 1` (kind analog, the locked
file's corners, the decoder from `build/layout/decoder.gds` with `parasitics = "c"`): ext 1 on
the first cut (141 s), ext 2 on the repacked decoder (175 s), and the same with `--schematic`
(sch, 99 s). The detector stays a schematic in this bench.

| figure | ext 1 (first cut) | ext 2 (repack) | sch |
|---|---|---|---|
| RWLEN to RWL5 | 0.181 ns | 0.159 ns | 0.139 ns |
| WWLEN to WWL10 | 0.226 ns | 0.228 ns | 0.201 ns |
| FBEN to FB10 low | 0.192 ns | 0.190 ns | 0.155 ns |
| WWL10 low to FB10 high, end of a write (at least 0.050 ns) | 0.167 ns | 0.181 ns | 0.153 ns |
| enable low to ROWS_LOW high | 0.541 ns | 0.550 ns | 0.500 ns |
| FB10 high to ROWS_LOW high | 0.200 ns | 0.201 ns | 0.200 ns |
| RWL5 low to ROWS_LOW high | 0.194 ns | 0.193 ns | 0.189 ns |
| highest unselected WWL or RWL | 3.9 mV | 4.5 mV | 2.0 mV |
| lowest unselected FB, below VDD | 5.0 mV | 8.5 mV | 0.9 mV |
| energy of a read, of a write | 0.875, 1.503 pJ | 0.847, 1.506 pJ | 0.585, 1.188 pJ |
| standby current | 0.054 uA | 0.061 uA | 0.056 uA |

The repack shortened RWL's rise by 22 ps, because rwlb now runs under 1 um on li from the RWL
NAND beside its driver instead of 6 um on met2. The WWL-to-FB gap grew by 14 ps and ROWS_LOW's
rise moved by 9 ps, which is in the decoder's dummy row, since the detector is a schematic
here. Unselected FB lines dip 3.5 mV further, probably through the PB track, which runs 0.185 um
above the FB stub for 2.8 um (no run has isolated it). Extraction gives 457 fF of wiring for the whole decoder.

At ss (1.6 V, -40 C) the first cut gave, on the extracted decoder: RWLEN to RWL5 0.387 ns,
WWLEN to WWL10 0.489 ns, FBEN to FB10 low 0.413 ns, WWL10 low to FB10 high 0.462 ns, enable
low to ROWS_LOW high 1.478 ns. The repacked decoder was run at ff only.

### Column: the dummy tile and DL
`layout/column.tcl` draws a 17th tile, `tile_dummy`, above row 15 (y 43.50 to 46.20). It is the
cell tile with its WBL and RBL met2 stopped 0.30 um short of both tile edges and its WBL strapped
on met1 to the tile's VSS tap, so that it shares no bitline with rows 0 to 15 (DR-14) while
WWLD, FBD and RWLD see a row's gates. LVS matches it to `Xcd` of `cells/column.spice`, its RBL
the local net rbld. DL no longer crosses the column on met3, which would have joined DL from
column to column: the met3 runs only between the write driver's two DL gate contacts (x 1.36 to
2.76), and DL comes down on met2 at x 0.80 to the bottom edge, where it is labelled beside Q.

The column is 4.55 by 58.17 um, 264.65 um2 (y -11.77 to 46.395: the top tile's P2 gate contact
stands 0.195 um above its 2.70 um pitch). `signoff run signoff/column.toml` ended SIGNOFF PASS,
with column_read0 at 0.851 ns at worst of tt, ss and ff (ext) and its fault caught. The dummy
lines' wire loads in `cells/column_sch.spice` are 1.626 fF (WWLD), 1.495 fF (FBD) and 1.254 fF
(RWLD) against row 15's 1.513, 1.494 and 1.276 fF. The strap's met1 beside WWL adds 7 % to
WWLD, which can only delay the detector's report.

### Core assembly
`layout/core.tcl` (`make core`) reads `column`, `decoder` and `detector` from `build/layout/`
alone, places them as the floorplan says, draws the joins below and writes
`build/layout/core.gds`. The decoder's left edge and the detector's right edge come from the
placed cells' bounding boxes, and every pin from its label in its cell, so the routes follow
rows.tcl when the periphery changes.

| net | drawn by core.tcl |
|---|---|
| word lines, periphery rails, strobes between columns | nothing: they join by abutment |
| WDEN, WPRE_B, PRE_B, SAE | met3 from column 0 over the decoder to its left edge (x -14.92) |
| FBEN, WWLEN, RWLEN | a via2 at the foot of each met2 line (x -12.205, -8.115, -4.09), then met3 to the left edge at y -0.665, -0.015 and 0.635 |
| AL3 to AL0 | nothing: the decoder's met1 inputs start at its left edge |
| VDDA | met3 strap over the dummy tile (y 44.00 to 44.40), a via2 on every column's VDDA line |
| ROWS_LOW | met3 at y 39.35, from the foot of the detector's ROWS_LOW met2 over row 14 to the left edge |
| VSS | the detector's VSS pad (74.30, 42.415) on met3 to bit 15's VSS met2 line (the decoder joins the periphery's VSS rails itself) |
| VDD, decoder | its VDD met2 line (x -14.24) on met3 at y -4.00 to x -0.20, on met2 down the keep-out to a met1 stub on the periphery's VDD rail |
| VDD, detector | the periphery's VDD rail out past bit 15 on met1, then a met3 riser 0.30 inside the detector's right edge up to its VDD pin |

Against the first cut, the strobes and VDDA now end at the repacked decoder's edge (x -14.92
instead of -18.52), and the decoder's VDD join starts from its line at x -14.24 instead of
-16.30. ROWS_LOW moved from over the dummy tile (y 45.05) to the detector's foot (y 39.35), and
the detector's VDD riser to its new right edge. The enables, labelled before on the decoder's
met2 inside the strip, now leave at the left edge on met3.

Every port is labelled in the top cell `core`. The controller's inputs and ROWS_LOW all leave
at the left edge, so the macro's straps reach them from one side.

| port | layer | place |
|---|---|---|
| AL3, AL2, AL1, AL0 | met1 | left edge, y -1.55, -1.21, -6.65, -6.31 |
| FBEN, WWLEN, RWLEN | met3 | left edge, y -0.665, -0.015, 0.635 |
| WDEN, WPRE_B, PRE_B, SAE | met3 | left edge, y -2.00, -6.17, -6.80, -9.37 |
| ROWS_LOW | met3 | left edge, y 39.35 |
| VDDA | met3 | left edge, y 44.00 to 44.40 (the strap) |
| DL[b], Q[b] | met2 | foot of column b (y -11.77), x 4.55 b + 0.80 and 4.55 b + 0.34 |
| VDD, VSS | met1 | bit 0's periphery rails, y -6.67 and -0.31 |

The core is 91.645 by 58.165 um (x -14.92 to 76.725, y -11.77 to 46.395), 5,330.5 um2 or
20.82 um2 a bit, inside the architecture's 21 (5,376 um2). Its height is the column's, since
the decoder (y -11.68 to 46.20) and the detector (y 39.10 to 46.20) stay inside it.
`signoff run signoff/core.toml` passed DRC in the kit's KLayout deck and in Magic's full rules,
LVS (3,164 devices and 1,629 nets on both sides, after parallel fingers are merged), extraction
(2,470 fF of wiring) and its fault, and ended SIGNOFF OPEN with `core:spec` pending, because the
core's row and its bench are not written yet. The row tile's n-tap implant, which merges with the
NMOS implant of the tile above, passed the KLayout deck's nsdm rules on the whole core as well.
The flat netlist of `signoff extract signoff/core.toml core` holds 3,723 MOSFETs and 18,597
capacitors. `signoff run signoff/column.toml` still ends SIGNOFF PASS, and the column's GDS is
unchanged.

### The core's area
The architecture gives the core at most 21 um2 a bit (5,376 um2). Both attempts are
`signoff run signoff/core.toml` (core.area_um2 from its lvs check).

| attempt | row periphery | core | area | a bit |
|---|---|---|---|---|
| 1 | first cut: decoder 18.52 um wide, detector 6.95 um past bit 15 | 98.27 by 58.17 um | 5,716 um2 | 22.3 um2 |
| 2 | repack: decoder 14.92 um wide, detector 3.925 um past bit 15 | 91.645 by 58.165 um | 5,330.5 um2 | 20.82 um2 |

Attempt 1 missed the budget by 340 um2, all of it in the row periphery's width: the decoder
was 3.52 um over its 15 um and the detector took 6.95 um where the floorplan leaves 4.0. The
repack takes 6.625 um off the width, and 45.5 um2 (0.78 um of width) of the budget is left.

### Core layout fault
`tests/faults/core_vdda_via.patch` starts the loop that drops each column's VDDA line onto the
strap at bit 1, a slip that leaves column 0's cells on a VDDA of their own. Planted in a copy and
rebuilt with `make -B core`, it is caught by the lvs check (`signoff run signoff/core.toml
--only lvs,faults`, 8 to 10 s): the layout's VDDA port lacks 34 PMOS bodies and sources, column
0's 17 cells. On the repacked rows its hunk starts at line 144 of core.tcl.

### Failures on the way (assembly)
- A stale core.mag: LVS of the core on stub decoder and detector cells reported ROWS_LOW shorted
  to VSS, and the GDS held met3 at heights the script no longer drew. An early core.tcl had
  saved core.mag into the project's root, and `load core` read it back and drew on top of it.
  core.tcl now creates the cell before loading it and writes only the GDS.
- The first drawn predecoders' n-wells ended at x -0.43, beside the periphery's n-well band
  (y -8.97 to -2.67), 0.43 um from it against the 1.27 um spacing (nwell.2a; Magic also reports
  hvi.5). core.tcl filled the gap for a while (both wells are on VDD); since rows.tcl ends the
  predecoders at x -1.30, the fill is gone and the core passes DRC without it.
- ROWS_LOW's line, drawn at its label's height, came 0.08 um from the VDD route to the
  detector (m3.2). Its via now sits at the foot of the ROWS_LOW met2.
- The VDDA strap and ROWS_LOW first ran above the column (y 46.45 to 47.37). Over the dummy
  tile, where neither the array nor rows.tcl draws met3, they save 0.98 um of height, 104 um2.

On the repacked rows:

- ROWS_LOW open: the first build on the repacked cells passed DRC, but LVS found port ROWS_LOW
  without the detector's buffer output. core.tcl still dropped ROWS_LOW's via at y 45.05, where
  the repacked detector has no ROWS_LOW met2 (it now runs from the detector's foot, y 39.10 to
  42.14 in the core). The via now sits on the label at the foot and the line runs at y 39.35.
- Stray cells in the project's root: column.tcl and rows.tcl loaded their cells without
  creating them, so a .mag of the same name in the root would be read into the new layout. Every
  script now creates each cell before loading it (`draw::new` in draw.tcl, also for the
  generators' device cells). With .mag files of every cell then planted in the root, core.tcl
  still placed the stray column, decoder and detector ("Cell column read from current working
  directory"), because Magic searches the current directory ahead of a path added with
  `addpath`. core.tcl now sets its search path to `build/layout` alone, and with the planted
  files all four GDS come out XOR-identical to a clean build.

## Benches on the whole core

The core's schematic (decoder, 16 columns, detector, no wire loads) stands in every
macro-level bench until the drawn core exists, so the figures here are from `signoff sim
... --schematic` (sch) unless a note says otherwise. Each run is one bench at one corner on one
thread, `-j 1 --out build/sim/NAME`.

### Stimulus times lost their ramps past 1 us (R-13)
- Seen: tools/pattern.py printed each PWL time with five significant digits, so past 1 us a
  100 ps ramp rounds onto one point (1.02995 and 1.03005 us both print as 1.0300e-06).
- Fix: seven significant digits. tests/test_pattern.py builds a sequence of 112 cycles that
  runs to 1.13 us and checks that every ramp of every source keeps its 100 ps (it fails with
  the old format). The committed stimulus files are regenerated (`make stimulus`).

### The slowest read (R-17)
- Seen: the access bench read 0x5555 and 0xAAAA in rows 0 and 15, while a read of 0x0000 over
  0xFFFF, every Q falling at once, was up to 3.7 % slower, and the model's one read delay a
  corner was taken from neither.
- The bound over the rows: the development bench access_rows reads every row as 0x0000 over
  a held 0xFFFF (53 cycles). At fs 1.6 V -40 C (sch, 12.9 min) rows 0 to 14 took 0.9044 to
  0.9063 ns and row 15 0.9125 ns, so row 15 is the slowest by 6.2 ps and the rows span
  8.1 ps. Every row in the access bench itself would take about 13 minutes a run against
  3.7 now, about 1.1 h more CPU over CI's two access runs and five model references, against
  the 3.5 h budget, so the access bench reads row 15 (now `pattern.SLOW_ROWS`, with row 0).
  On the drawn core (ext, fs 1.6 V -40 C, 22.9 min, 2.80 GB) the rows span 2.5 ps: rows 0 and 14 1.3887 ns,
  rows 1 to 13 1.3866 to 1.3872 ns, row 15 1.3862 ns. Row 15 is then within 2.5 ps (0.2 %)
  of the slowest row, well inside the model's 10 %, and stays the bench's row.
- Fix: the access sequence keeps its first eight cycles (the end-of-cycle probes and the
  datasheet's curve read them) and adds a read of 0xFFFF, a read of 0x0000 over it in row 15,
  a read of 0x0000 over 0x0000 (where Q pulses, R-14), a read of 0xFFFF and again 0x0000 over
  it: 15 cycles in all. tools/access.py times every read that changes a bit and prints the
  worst of each row beside the worst over all.
- The model's block runs now take that read. In colread the other 15 cells of row 15 take
  bit 15's data, so on the read of 0x0000 all 16 read stacks are on and RWL15 rises into
  their gates over formed channels; rowpath writes row 15 with 0x0000 before its read. The
  model's access sequence is the bench's.

| run (sch) | before | after |
|---|---|---|
| access, fs 1.6 V -40 C: t_access_ns | 0.9014 | 0.9108 |
| access, fs 1.6 V 85 C: t_access_ns | 0.9540 | 0.9607 |
| access, ss 1.6 V -40 C and 85 C: t_access_ns | - | 1.1407, 1.1489 |
| colread, fs -40 C: t_rwl_q0_ns (the other 15 cells at 1, then at 0) | 0.4893 | 0.5130 |
| rowpath, fs -40 C: t_clk_rwl_ns (row 15 at 1, then at 0) | 0.4450 | 0.4470 |
| access, fs: analysis time a run | 124, 114 s (8 cycles) | 226, 193 s (15 cycles) |

The access runs held 2.52 GB each ('Maximum ngspice program size'). The colread and rowpath
figures come from the decks alone (`tools/model_bench.py --only DECK`, on the model header and
cells of the fs access run, with its ngspice start-up file); the 'before' cases are the deck
of e3282dd (colread) and the deck with row 15 written with 0xFFFF (rowpath). colread ran on
the schematic column with the lumped wires of its deck, so its sum with rowpath (0.960 ns) is
not comparable with the schematic core, which has no wires; model_access is judged on the
drawn core.

### Q's first change after the clock (R-14)
The output latch opens with SAE while SO still shows the precharged RBL, so on a read of a 0
over a held 0 Q goes high and comes back once RBL trips. tools/access.py prints the earliest
50% crossing of any Q after the clock's rise, over every read, as `t_q_first_ns`: the output
hold. The access sequence's read of 0x0000 over 0x0000 makes every Q pulse.

| corner (sch, access bench) | t_q_first_ns | t_access_ns |
|---|---|---|
| tt 1.8 V -40 C | 0.5267 | 0.7005 |
| tt 1.8 V 85 C | 0.5130 | 0.7453 |
| ss 1.6 V -40 C | 0.8794 | 1.1407 |
| ss 1.6 V 85 C | 0.8081 | 1.1489 |
| ff 1.95 V -40 C | 0.3695 | 0.5229 |
| ff 1.95 V 85 C | 0.3980 | 0.5660 |
| fs 1.6 V -40 C | 0.6603 | 0.9108 |
| fs 1.6 V 85 C | 0.6527 | 0.9607 |

The timed model keeps the pulse (its latch opens at t_clk_sae + t_sae_q1, its RBL trips at
t_clk_rwl + t_rwl_q0): tests/test_model.py counts 16 pulses on that read and no pulse when the
trip comes first, and the model bench prints `model_t_q_first_ns` beside the transistors'
`ref_t_q_first_ns`.

### Model block runs on the new hierarchy
- rowpath simulates the controller's timing half and the whole core (the schematic now, the
  extraction once the core is drawn) in place of the decoder with lumped row loads: one write
  of 0x0000 to row 15, its read, one write of 0xFFFF. At fs -40 C on the schematic core the
  deck alone took 94 s (58 s of analysis) and 3.17 GB; on the drawn core, 173 s and 2.64 GB
  at tt.
- leak_periph stays on the schematic blocks (two column peripheries, the decoder, the
  detector, the 16 dummy cells). The extraction adds only capacitance, which moves no standby
  current, and the flat core has one VDD for its periphery and for the WBL precharge that
  feeds the cells, which the model counts with each cell.
- The model bench's full run needs the drawn column (its drawn cell and write-pulse search);
  its time on the drawn core is in the next section.

### Planted faults under the drawn core (DR-12)
- Seen: circuit_rwl_pullup patched cells/rowdrv.spice, which the drawn core replaces with its
  extraction, so read_access would no longer see it.
- Fix: circuit_sae_clock patches cells/ctrl_time.spice, which every macro-level bench still
  simulates as a schematic: SAE's buffer takes CLK instead of the read clock gate. Checked on
  a patched copy with `signoff sim signoff/makeram.toml access --corner ss`, on the schematic
  core and again on the drawn core: both runs fail each time (tools/access.py: read cycle 9,
  q1 never settles at 1, because the write before it set every Q to 1), so read_access is not
  measured and fails. `signoff run signoff/makeram.toml --only faults` was started and
  stopped, as it first runs the clean specification whole. The model's rowpath run on the
  same copy completes with t_clk_sae_ns 0.172 against 0.423 ns (ss -40 C, sch). The bitcell
  fault circuit_fb_gate still reaches hold_snm_mean_ss_85C through the snm bench.
- Then: read_access reran two access runs on the extracted core for the fault (about 10 min of
  CPU). The controller's own bench, ctrl_order (the timing half alone on transistors, about
  30 s a corner), now carries two project rows at every corner: no strobe rises above 0.2 V in
  an idle or a reset cycle (`ctrl_idle_strobes`), and the input latches close before any strobe
  rises (`ctrl_latch_before_strobe`, DR-2). circuit_sae_clock names ctrl_idle_strobes: on a
  patched copy at ff (`signoff sim signoff/makeram.toml ctrl_order --corner ff`) SAE reached
  1.982 V in the idle cycle, against 0.0085 V for WDEN, the highest strobe, on the clean copy at
  ss.
- The row driver's layout fault is core_wwl_strap in signoff/core.toml: the tile loses the
  contact from its WWL driver's left drain column to the WWL strap, so those fingers drive a net
  of their own in every row; lvs catches it. core_vdda_via (column 0's VDDA left off the strap)
  stays beside it. Both caught in `signoff run signoff/core.toml`.

### WWL low to FB high on the wire-less schematic core
- Seen: the access bench on the schematic core gave 44.3 ps from WWL15 low to FB15 high at ff
  1.95 V -40 C, under the 50 ps of the end-of-cycle budget; 51.2 ps at ff 85 C, 69 to 81 ps
  at tt and fs, 93 to 116 ps at ss (sch). With the drawn column's wire loads the same gap was
  164 ps at ff (CI run of 2f68d8e, ext).
- Cause: the core's schematic has had no wire loads since e3282dd. FB rises through its weak
  pull-up and WWL falls through a wide pull-down, so the row wire delays FB's rise more than
  WWL's fall, and without it the gap shrinks.
- Fix: none in the benches. The drawn core brings the row wires back; the gap is judged on
  its extraction (access and macro at every corner, and the wire-corner crossing).

### Probes into the flat core
signoff's extraction is flat, with x1/n written x1_n, and signoff renames a deck's probes to
match only below an instance at the deck's top level whose line names the extracted cell. A
probe through the makeram subcircuit (v(xdut.xcore.xcol15.so)) is never renamed. So
benches/dut.spice places the controller and the core as cells/makeram.spice does, the core's
instance on one line, and the decks probe v(xcore.xcol15.so) and v(sae).
tests/test_bench_copies.py holds both instances to cells/makeram.spice.

### On the drawn core
With `core` a drawn leaf in signoff/makeram.toml (`parasitics = "c"`), every macro-level bench
runs the flat extraction of the core at 8e81bda (3,723 MOSFETs, 18,597 capacitors, 2.51 pF).
The column's own entry stays for the benches that place a column alone (rbl, and the model's
colread, wpulse_column and drawn cell). The core's LVS needs the decoder's schematic, so the
decoder is listed as a cell too. Each figure below is from one `signoff sim
signoff/makeram.toml BENCH --corner C -j 1` run (ext), run two at a time on the 8-core
machine; time is ngspice's 'Total elapsed time' and memory its 'Maximum ngspice program size'.

| bench, condition (ext) | figures | time | memory |
|---|---|---|---|
| access, tt 1.8 V -40 C | t_access_ns 1.0523, t_q_first_ns 0.6669; WWL-FB 0.452, FB-WDEN 0.882, WDEN-WPRE_B 0.375, SAE-RWL 0.219, RWL-PRE_B 0.833 ns; latch margin 1.471 ns | 407 s | 2.80 GB |
| access, tt 1.8 V 85 C | 1.0840, 0.6463; 0.364, 0.839, 0.339, 0.209, 0.777 ns; 1.449 ns | 384 s | 2.80 GB |
| access, ss 1.6 V -40 C | 1.7620, 1.1400; 0.749, 1.570, 0.689, 0.347, 1.469 ns; 2.471 ns | 405 s | 2.80 GB |
| access, ss 1.6 V 85 C | 1.7212, 1.0208; 0.536, 1.347, 0.558, 0.311, 1.228 ns; 2.199 ns | 407 s | 2.80 GB |
| access, ff 1.95 V -40 C | 0.7655, 0.4836; 0.326, 0.603, 0.261, 0.158, 0.586 ns; 1.067 ns | 508 s | 2.80 GB |
| access, ff 1.95 V 85 C | 0.8219, 0.4986; 0.278, 0.629, 0.249, 0.157, 0.569 ns; 1.091 ns | 398 s | 2.80 GB |
| macro, tt | bits_ok 512, p_macro_uw 312.8; 0.400, 0.868, 0.345, 0.214, 0.818 ns | 1112 s | 2.80 GB |
| standby, tt | i_standby_ua 0.0338 (ones; zeros 0.0079) | 831 s | 2.80 GB |
| retention, tt, VDDA 1.0 V | bits_ok 256 | 846 s | 2.80 GB |
| pins, tt | bits_ok 512; the latches close 46.7 ps after CLK, 253 ps before D moves | 1053 s | 2.69 GB |
| access_rows, fs 1.6 V -40 C | rows 1.3862 (row 15) to 1.3887 ns (rows 0, 14); t_q_first_ns 0.846 | 1372 s | 2.80 GB |
| model, tt | model_t_access_ns 1.043 against ref_t_access_ns 1.068 (access_error_pct 2.33); model_t_q_first_ns 0.636 against 0.655; wpulse_error_pct 0.21 | 12.2 min in all; rowpath 173 s, access reference 416 s | 2.64 GB (rowpath), 2.80 GB (reference) |

The end-of-cycle gaps came back with the drawn row wires: WWL15 low to FB15 high is 364 to
452 ps at tt and 278 to 326 ps at ff, against 44 to 81 ps on the wire-less schematic. The rwl bench (benches/rwl.sp: the core
alone, its strobes through the controller's kit buffers, RWLEN to RWL15 with all 16 stacks of
row 15 on) gave 0.188 ns at tt, 0.318 ns at ss and 0.140 ns at ff against the 0.6 ns share of
the access budget (`signoff sim` of a scratch copy of signoff/core.toml with the bench and its
row added, ext, 97 s and 2.38 GB each). Capacitance-only extraction makes each word line one
node, so the figure has no wire resistance along the row.

The model bench took 12.2 minutes at tt against its 5 minutes (rowpath on the core 173 s, the
access reference on the 15-cycle sequence 416 s, the rest 130 s); `signoff/pending`
(budget:model-time) has the figures. A macro-level run now takes 6.4 to 18.5 minutes at one
thread, within the 20 minutes of the architecture, and every one holds 2.7 to 2.8 GB, as
DR-11 estimated.

### The access sequence cut to its slowest reads
- Seen: on the drawn core a macro-level run costs about 27 s of CPU a simulated cycle, and the
  15-cycle access sequence took about 405 s a run. CI simulates it seven times (the access
  bench at two temperatures, the model's access reference at five corners), against CI's
  3.5 h of CPU.
- A re-run of the 15-cycle sequence at tt (the model's access reference deck with the old
  stimulus, ext, 409 s) showed that its slowest read at tt was not row 15's 0x0000 over
  0xFFFF (1.0620 ns) but the checkerboard read of row 0, 0x5555 over 0xAAAA (1.0679 ns). A
  sequence with row 15 alone, tried first (9 cycles), gave 1.0619 ns there, 6 ps short.
- Fix: `pattern.access()` keeps only the reads that set the figures, in 10 cycles. Each of
  `pattern.SLOW_ROWS` (rows 15 and 0) is read as 0x0000 over a held 0xFFFF. The checkerboard
  reads are dropped, because a read of all 16 Q falling is slower than one of 8 in the same row
  (row 15 at tt: 1.0620 against 1.0550 ns). Every Q still rises and falls in a timed read. The
  model's testbench runs the same sequence and times 48 bit edges (88 before).

| edge (ns) | cycle | sets |
|---|---|---|
| 10, 20 | reset | |
| 30 | write word 1 = 0xFFFF | |
| 40 | write word 15 = 0x0000 | end-of-write gaps (falling edge 45 ns) |
| 50 | write word 0 = 0x0000 | |
| 60 | read word 1 | Q = 0xFFFF |
| 70 | read word 15 | every Q falls (t_access) |
| 80 | read word 15 | every Q pulses (t_q_first), end-of-read gaps (falling edge 85 ns) |
| 90 | read word 1 | every Q rises |
| 100 | read word 0 | every Q falls (t_access) |

The runs are `signoff sim signoff/makeram.toml access --corner ss -j 1` and `signoff sim
signoff/makeram.toml model --corner tt -j 1` (ext). Times are ngspice's 'Total elapsed time',
on the shared 8-core machine. The deck of the access run also saved v(xcore.rwl0), which the
committed deck does not; a saved vector does not change the solution.

| figure (ext) | 15 cycles | 10 cycles |
|---|---|---|
| access, ss 1.6 V -40 C: t_access_ns, t_q_first_ns | 1.7620, 1.1400 | 1.7628 (row 0; row 15 1.7619), 1.1402 |
| access, ss 1.6 V 85 C: t_access_ns, t_q_first_ns | 1.7212, 1.0208 | 1.7233 (row 0; row 15 1.7211), 1.0208 |
| access, ss -40 C: WWL-FB, FB-WDEN, WDEN-WPRE_B, SAE-RWL, RWL-PRE_B; latch margin | 0.749, 1.570, 0.689, 0.347, 1.469; 2.471 ns | 0.738, 1.571, 0.691, 0.350, 1.463; 2.467 ns |
| access, ss 85 C: the same gaps | 0.536, 1.347, 0.558, 0.311, 1.228; 2.199 ns | 0.522, 1.350, 0.560, 0.315, 1.221; 2.194 ns |
| access, ss: time a run | 405, 407 s | 309, 279 s |
| model, tt: ref_t_access_ns, access_error_pct | 1.068, 2.33 | 1.087, 4.05 |
| model, tt: ref_t_q_first_ns against model_t_q_first_ns | 0.655, 0.636 | 0.655, 0.636 |
| model, tt: time | 12.2 min, access reference 416 s | 10.5 min, access reference 292 s, rowpath 190 s |

Every figure is the same to 1 ps or explained below.

- WWL low to FB high is 11 and 14 ps shorter because word 15 is now written with 0x0000
  rather than 0xAAAA. WWL15 then falls 17 ps later (45.974 against 45.957 ns at ss -40 C), as
  every access device of the row has its channel at 0 V under it. Scratch runs of the first five cycles at ss -40 C gave 0.7492 ns
  for the old sequence's writes (word 0 = 0x5555, word 15 = 0xAAAA) and 0.7492 ns for word 1 =
  0xFFFF then word 15 = 0xAAAA, so the data of word 15 sets the gap and the write before it
  does not. The new figure is the smaller, so the gap is now bounded by the harder write.
- The end-of-read gaps are taken in row 15 instead of row 0, and on 0x0000 over 0x0000 instead
  of 0x5555 over 0xAAAA. They move by 3 to 7 ps. The runs do not separate the row from the
  data.
- The model's reference at tt is 19 ps slower than before, because row 0 is now read with
  every Q falling. At tt every bit of row 0 settles 25 ps after the same bit of row 15 (1.0870
  against 1.0618 ns at bit 8), while at ss the two rows are within 2.2 ps. The model's
  rowpath times row 15, so the model is 4.05 % short at tt, inside the row's 10 %. The rows
  at tt have not been run through access_rows.

CI's seven runs of the sequence drop from about 405 to about 290 s each, about 13 minutes of
CPU in all.

## The controller after a write

### The input latches opened too late after a write (R-18)
- Seen: with ctrl_time's kit cells extracted from the kit's layouts and an estimated wire load
  on every controller net (0.2 fF/um, 30 fF on lopen), the macro bench at ss 1.6 V -40 C
  (`signoff sim signoff/makeram.toml macro --corner ss`, ext, at 2a58141) read 272 of 512
  bits. After every write lopen rose to only 0.15 VDD before CLK rose, so the next cycle ran
  on the old address and data. After a read it opened 3.56 ns after the fall. signoff voided
  the run, because the read of word 2 never came and the measure tr_rwl found nothing;
  tools/bits.py and tools/latch.py on the run's files gave the figures.
- Cause: the latches were enabled by !CLK & !PRE_B. After a write PRE_B falls only after
  ROWS_LOW, the reset of the WDEN latch, WDEN's buffer, the precharge gate and its inv_8, and
  lopen then rises through a nor2_4's stacked PMOS. The kit's transistor netlists, which the
  benches ran until then, carry no junction areas and no cell wiring, and the latches opened
  0.56 ns earlier there. The timed model runs its controller at zero delay and the flow's SDC
  disabled the gating check on u_lopen, so neither could show it.
- Fix: the latches open on ROWS_LOW with CLK low (nor2b, A = CLK, B_N = ROWS_LOW). Once
  ROWS_LOW is high no word line is up, so a new AL reaches no row and a new DL moves only WBL;
  the precharge still waits for WDEN. One nor2b_4 for all 20 latches gave bits_ok 512 and a
  lead of 1.34 ns at ss (macro bench, ext), with lopen rising 0.76 ns after ROWS_LOW through
  its two-high PMOS stack into about 65 fF. Two nor2b_4, each for 10 latches and half of the
  strip (lopen: the address and DL0 to DL5; lopen_hi: DL6 to DL15), brought that to 0.54 ns.
- The figures of the final controller at ss 1.6 V -40 C, macro bench, ext (`signoff sim`,
  20.3 min on the loaded machine, and a copy of its deck that also saved the controller's nets):

| figure | after a write | after a read |
|---|---|---|
| ROWS_LOW rises, after CLK falls | 2.87 to 2.88 ns | 1.77 ns |
| lopen and lopen_hi rise, after CLK falls | 3.41 to 3.43 ns | 2.31 ns |
| lead, lopen up to CLK's rise (lopen_lead_ns) | 1.53 ns | 2.66 ns |
| lopen up to the last AL or DL change, 50 % to 50 % | 0.74 to 0.95 ns | |
| AL and DL settled before CLK rises | at least 0.59 ns | at least 0.66 ns |

  bits_ok 512, p_macro_uw 217.7. The latches close 0.106 to 0.109 ns after CLK rises, and
  ROWS_LOW falls 1.63 to 1.92 ns after it. The row latch_lead_after_write asks for 1.4 ns: the
  latches' 0.95 ns and half again.
- The flow's SDC now takes ROWS_LOW's window from these figures (falls at most 2.1 ns after
  the rise, rises at most 3.0 ns after the fall; it had assumed 2.0 ns for both) and keeps the
  gating check off on both latch-enable gates. `make ctrl_flow`: setup slack 0.000 (the latches
  borrow), hold slack 0.295 ns, no route violation; the detailed router needed 10.7 minutes
  for four stubborn spacing violations on met1 and met3, where it had taken seconds before.
- ctrl_order at ss now prints latch_errors 4: its inputs reach the pins 0.16 ns after CLK,
  because its clock buffer is a buf_2 into the controller's clock load, while the latches
  close 0.21 ns after CLK there. That is inside the datasheet's 0.3 ns hold, which the bench
  does not keep. The pins bench, which drives every input exactly 0.3 ns after CLK at the pins,
  read 512 of 512 bits at ss 1.6 V -40 C with the latches closing 70 ps after CLK, 230 ps
  before D moves (`signoff sim signoff/makeram.toml pins --corner ss`, ext, 16 min).

## The model's write pulse and the word around the cell

### The shortest write pulse came from the lightest word
- Seen: the model bench's block run (benches/model/wpulse_cell.sp) and its reference
  (wpulse_column.sp) both tied the other 15 cells of the row to one WBL held high. Every search
  wrote them with ones, their access devices stayed nearly off and WWL carried its lightest
  load, so model and reference agreed within 2 % while the cell needs a wider pulse in most
  words. The schematic wpulse bench did the same for a write of 1, as its lumped access gates
  sat on a WBL that followed DL.
- Cause: a 0 on the other cells' WBL turns their access devices on under a high WWL, and their
  channel charge slows WWL's edges. A word of zeros around the cell is the hardest word.
- Shown: with the reference searching the rest written 0 (9b79e24), the model's figure was
  13.1 to 22.0 % short at every corner (table).
- Fix: the block run writes 0 to the rest of the row, the reference searches both words and
  holds the model to the zeros, and model/params/*.txt are regenerated from the runs below.
  The schematic wpulse bench holds the other columns' WBL low.

`signoff sim signoff/makeram.toml model --corner C` (ext: the extracted core and column, the
schematic cell with the drawn column's loads for the block run), ns:

| corner | model, lightest word (before) | model, zeros (after) | reference, rest 0 | error after | reference, rest 1 | model after against rest 1 |
|---|---|---|---|---|---|---|
| tt | 0.286 | 0.368 | 0.367 | 0.31 % | 0.286 | 28.7 % |
| ss | 0.858 | 1.049 | 1.049 | 0.02 % | 0.858 | 22.2 % |
| ff | 0.192 | 0.238 | 0.238 | 0.09 % | 0.192 | 24.1 % |
| fs | 1.023 | 1.176 | 1.177 | 0.07 % | 1.024 | 14.9 % |
| sf | 0.199 | 0.246 | 0.245 | 0.31 % | 0.199 | 23.4 % |

  The access rows of the same runs: 1.27 to 2.25 % (model faster than the transistors). The
  wpulse bench at ss 1.6 V -40 C, nominal cell (`signoff sim --samples 0`, sch): 0.872 ns
  with the rest of the word 0, against 0.641 ns with it following DL (at 38cb296).

## Figures of the first cut

These are superseded by README's results table: the corners, the periphery's PMOS and the
column's wire loads have changed since.

From ngspice on the schematic, one `signoff sim signoff/makeram.toml BENCH --corner C` run a
bench and condition, with the conditions and the mismatch draw (30 samples) that `signoff run`
uses; the same table with its limits is in README.md. The CI run on a clean clone (SIGNOFF
OPEN) printed the same figures; it runs the macro bench at tt alone for now.

- macro: bits_ok 512 at tt, ss, ff, sf and fs; p_macro_uw 207.5 (tt), 158.2 (ss), 265.4 (ff),
  154.1 (sf), 266.9 (fs).
- access: t_access_ns 1.316 (ss -40 C) and 1.312 (ss 85 C); latch_margin_ns 1.870 and 1.698.
- wpulse: t_wpulse_ns mean 0.749, sigma 0.150 (ss -40 C); mean 0.425, sigma 0.045 (ss 85 C).
  write_margin_mv mean 499.7, sigma 15.8 (sf 1.6 V -40 C); mean 267.5, sigma 15.9 (fs 1.6 V
  -40 C).
- snm at 1.6 V: hold_snm_mv mean 602.4, sigma 16.8 (ss -40 C); 605.3, 18.5 (ss 85 C); 570.3,
  17.9 (ff -40 C); 568.5, 19.3 (ff 85 C).
- rbl: margin_mv 713.3 (ff); standby: i_standby_ua 3.32 (ff); retention: bits_ok 256 (tt,
  VDDA 1.0 V).

## Attempts at missed limits

Every row of the specification and of the project is met in the CI run of 0b74815 (see
README). `signoff/pending` holds the project's own open items only: the model bench's time
budget below, CI's own time and CPU budgets (46.1 min and 4.24 h in that run, against 45 min
and 3.5 h; no attempt at them is recorded yet) and the wire-corner crossing that signoff cannot
run.

The core's area (21 um2 a bit) was missed by the first cut of the row periphery and met by its
repack, at 20.82 um2 a bit. Both attempts are under The drawn core (The core's area).

The macro bench's 15 minutes a run at one thread (R-6) was missed until the CI run of 2f68d8e,
where each macro run took 659 to 685 s of analysis (11.0 to 11.4 min) with the deck unchanged;
that run was on a faster machine than the earlier ones, so the budget is met on this machine
only. The attempts, run side by side with other jobs on the 8-core machine, as CI runs it:

| attempt | change | macro at sf, wall time | figures |
|---|---|---|---|
| before | bit 15 extracted, no change | 25.3 min (1496 s of analysis) | p_macro_uw 288.86, bits_ok 512 |
| 1 | `.option bypass=1` in the macro deck | 19.9 min (1166 s) | 288.89, 512, every gap within 0.1 ps |
| 2 | step limit 0.25 or 0.5 ns | 13 to 15 % shorter again | gap_fb_wden_ns moved by 30 ps (0.576 to 0.546), rejected |
| 3 | shorter idle before the first edge and tail | about 1.5 % (estimated) | not applied |

In the CI run of 5ed6462, with the lvt cell of R-8, each macro run took 1109 to 1158 s of
analysis (18.5 to 19.3 min); in that of 2f68d8e, 659 to 685 s. The rest of the time is device
evaluation: about 54,800 Newton iterations over 11,500 time points for about 3,300 transistors. The sequence itself (66 cycles: reset, checkerboard,
inverse in two passes, read-back) is what the function rows need, so it is kept. The bench's
`minutes` in signoff/makeram.toml is 30.

A second budget is missed: the model bench's 5 minutes a corner. In the CI run of 5ed6462 it
took 562 to 579 s of ngspice a corner (at ss: the block runs 228 s, the write-pulse search on
the extracted column 83 s, the access reference on the macro 251 s). In the CI run of 2f68d8e,
on the faster machine, it took 300 to 322 s from its first file to its last (at ss: block runs
104 s, search 46 s, access reference 150 s), still over the budget at four corners of five.

| attempt | change | effect |
|---|---|---|
| 1 | colread deck step 50 ps instead of 20 ps | 56 to 38 s, its figures moved 0.2 to 0.7 %; kept |
| 2 | rowpath deck step 50 ps | its end-of-cycle figures moved up to 4 %; rejected |
| 3 | the access sequence cut from 15 to 10 cycles (bench and reference alike) | at tt on the drawn core 12.2 to 10.5 min, the access reference 416 to 292 s; kept |

The access reference is the access bench's own sequence on the whole macro, which the row
compares against, so it is cut only with the bench's (The access sequence cut to its slowest
reads). The budget is still missed at tt.

## Crossings

The locked corners pair each process with one end of the ranges: ss and fs cold at 1.6 V, ff and
sf hot at 1.95 V. The runs below take each process to the other pairings that the ranges (1.6 to
1.95 V, -40 to 85 C) allow, so that no block passes only because its corner's supply and
temperature help it. They are outside CI. Each bench ran once at each condition, and wpulse and
snm also with 30 mismatch samples (seeds 1 to 30) where a row's condition touches a crossing.

| crossing | process | supply | temperature |
|---|---|---|---|
| slow, cold, high supply | ss | 1.95 V | -40 C |
| slow, hot | ss | 1.6 V | 85 C |
| fast, cold | ff | 1.95 V | -40 C |
| fast, hot, low supply | ff | 1.6 V | 85 C |
| fs at the other end | fs | 1.95 V | 85 C |
| sf at the other end | sf | 1.6 V | -40 C |

Each run has this form, with its own output folder:

    signoff sim signoff/makeram.toml BENCH --corner C --at vdd=V --at temp=T -j 1 --out build/sim/crossings/LABEL

Note that `--at vdd` moves the corner's supply but not its vdda parameter. The access bench
powers VDDA from {vdda}, so its runs add `--at vdda=V`. signoff refuses `--at vdda` for a deck
that never uses it, and snm, wpulse, rbl, decoder and ctrl_order power every block from {vdd}.
The mismatch runs add `--samples 30 -j 3`.

### Results at each crossing

snm, wpulse, decoder and ctrl_order simulate schematics. rbl and access run bit 15 as the
extracted column (Magic, capacitance only) and the rest as schematics, marked "extracted". Times
are in ns, levels in V. A gap is the smallest of a bench's end-of-cycle gaps.

| bench | figure | ss 1.95 V -40 C | ss 1.6 V 85 C | ff 1.95 V -40 C | ff 1.6 V 85 C | fs 1.95 V 85 C | sf 1.6 V -40 C | limit or budget | source |
|---|---|---|---|---|---|---|---|---|---|
| access | t_access_ns | 1.094 | 1.746 | 0.767 | 1.115 | 1.025 | 1.437 | at most 4.0 (row) | extracted |
| access | latch_margin_ns | 1.265 | 1.929 | 0.929 | 1.329 | 1.135 | 1.903 | above 0 | extracted |
| access | smallest gap, ns | 0.182 | 0.274 | 0.137 | 0.197 | 0.171 | 0.257 | at least 0.050 | extracted |
| rbl | margin_mv | 1047.9 | 780.2 | 1014.2 | 749.7 | 809.3 | 959.2 | at least 250 (row) | extracted |
| rbl | t_rwl_q_ns | 0.620 | 1.008 | 0.404 | 0.606 | 0.597 | 0.721 | at most 1.5 (budget) | extracted |
| wpulse | t_wpulse_ns | 0.199 | 0.425 | 0.136 | 0.255 | 0.219 | 0.302 | at most 3.0 | schematic |
| wpulse | write_margin_mv | 531.0 | 405.3 | 632.6 | 492.6 | 556.6 | 497.9 | at least 100 | schematic |
| snm | hold_snm_mv | 730.3 | 613.3 | 686.1 | 584.8 | 718.2 | 526.3 | at least 200 | schematic |
| snm | i2_trip_v | 0.758 | 0.646 | 0.719 | 0.623 | 0.800 | 0.544 | at least 0.5 hot, below the write level cold | schematic |
| decoder | gap_wwl_fb_ns | 0.123 | 0.157 | 0.078 | 0.099 | 0.073 | 0.229 | at least 0.050 | schematic |
| decoder | t_wwl_ns | 0.203 | 0.310 | 0.157 | 0.238 | 0.187 | 0.327 | none | schematic |
| decoder | glitch_v | 0.0005 | 0.0017 | 0.0006 | 0.0005 | 0.0006 | 0.0004 | none | schematic |
| decoder | i_leak_ua | 0.010 | 0.017 | 0.013 | 0.046 | 0.035 | 0.017 | none | schematic |
| ctrl_order | smallest gap, ns | 0.104 | 0.169 | 0.069 | 0.097 | 0.090 | 0.129 | at least 0.050 | schematic |
| ctrl_order | latch_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |

Every figure is met. In every rbl run both reads returned the stored value (q_read1_v at the
supply, q_read0_v within 10 uV of ground) and the 15 zeros were stored before the reads. The
tightest condition for the controller is ff at 1.95 V and -40 C, where PRE_B rises 69 ps before
the first strobe (gap_pre_strobe_ns). The decoder's WWL-to-FB gap at row 10 is 73 ps at fs 85 C
and 78 ps at ff -40 C, both at 1.95 V.

### The cell's benches after the lvt change

The runs above were made with the first cell (nfet_01v8, one 0.84 um I2 pull-down). After the
change of R-8, snm and wpulse were run again at the six crossings (nominal cell, sch) and with
30 samples at the two 1.6 V crossings; access, rbl, decoder and ctrl_order were run again later
(next table).

| bench | figure | ss 1.95 V -40 C | ss 1.6 V 85 C | ff 1.95 V -40 C | ff 1.6 V 85 C | fs 1.95 V 85 C | sf 1.6 V -40 C |
|---|---|---|---|---|---|---|---|
| snm | hold_snm_mv | 702.2 | 596.7 | 618.6 | 523.6 | 700.1 | 469.6 |
| snm | i2_trip_v | 0.733 | 0.628 | 0.644 | 0.551 | 0.771 | 0.487 |
| wpulse | t_wpulse_ns | 0.179 | 0.356 | 0.121 | 0.214 | 0.206 | 0.240 |
| wpulse | write_margin_mv | 558.5 | 425.9 | 709.2 | 567.1 | 587.8 | 557.0 |

The wpulse rows of this table and of the next paragraph were run before the change of R-11 (the
benches' row loads); the figures with the drawn loads are under "The wpulse benches' row loads".

With 30 samples: hold SNM mean 463.1, sigma 10.4 mV at sf 1.6 V -40 C and 630.4, 9.8 mV at fs
1.6 V 85 C; t_wpulse_ns mean 0.237, sigma 0.008 ns and 0.405, 0.030 ns; write margin mean
560.7 and 358.9 mV. I2's trip at sf 1.6 V -40 C (0.487 V) is under the 0.5 V that the plan
budgets for fast NMOS hot; it is a cold crossing, and its hold SNM, mean less 4 sigma, is
421.5 mV against the rows' 200 mV.

access, rbl, decoder and ctrl_order at the six crossings with the lvt cell, once each (runs
under build/sim/crossings/, the form above; access and rbl with bit 15 extracted, decoder and
ctrl_order schematic):

| bench | figure | ss 1.95 V -40 C | ss 1.6 V 85 C | ff 1.95 V -40 C | ff 1.6 V 85 C | fs 1.95 V 85 C | sf 1.6 V -40 C |
|---|---|---|---|---|---|---|---|
| access | t_access_ns | 1.019 | 1.592 | 0.719 | 1.039 | 0.947 | 1.355 |
| access | latch_margin_ns | 1.253 | 1.912 | 0.912 | 1.319 | 1.127 | 1.894 |
| access | smallest gap, ns | 0.180 | 0.271 | 0.135 | 0.195 | 0.169 | 0.255 |
| rbl | margin_mv | 1048.0 | 780.0 | 1014.3 | 749.5 | 809.2 | 959.3 |
| rbl | t_rwl_q_ns | 0.548 | 0.865 | 0.361 | 0.537 | 0.516 | 0.657 |
| decoder | gap_wwl_fb_ns | 0.117 | 0.152 | 0.076 | 0.098 | 0.070 | 0.223 |
| decoder | t_wwl_ns | 0.197 | 0.310 | 0.157 | 0.238 | 0.187 | 0.315 |
| decoder | glitch_v | 0.0021 | 0.0021 | 0.0006 | 0.0006 | 0.0006 | 0.0013 |
| decoder | i_leak_ua | 0.010 | 0.017 | 0.013 | 0.048 | 0.035 | 0.017 |
| ctrl_order | smallest gap, ns | 0.104 | 0.169 | 0.069 | 0.097 | 0.090 | 0.129 |
| ctrl_order | latch_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Every figure is met, against the limits and budgets of the first table. The lvt read stack
shortened RWL to Q in the rbl bench by 0.06 to 0.14 ns and read access by up to 0.08 ns; the
rbl margin moved by 0.2 mV at most, and every rbl read returned the stored value (q_read1_v at
the supply, q_read0_v within 16 uV of ground). ctrl_order holds kit cells only and gave the
figures of the first table. The decoder's WWL-to-FB gap at row 10 is still its tightest figure,
70 ps at fs 1.95 V 85 C.

### Mismatch at the 1.6 V crossings

The write-pulse rows are at ss 1.6 V (both temperatures) and the project's at fs 1.6 V -40 C,
and the hold-SNM rows at ss and ff 1.6 V (both temperatures). The 1.6 V conditions that they
touch and no row holds are the skews at their other temperature, fs 85 C and sf -40 C. Goals
are mean plus 4 sigma for the write pulse and mean less 4 sigma for the margins.

| bench | condition | figure | mean | sigma | goal | limit | met |
|---|---|---|---|---|---|---|---|
| wpulse | fs 1.6 V 85 C | t_wpulse_ns | 0.480 | 0.051 | 0.684 | at most 3.0 | yes |
| wpulse | fs 1.6 V 85 C | write_margin_mv | 335.5 | 16.4 | 269.8 | at least 100 | yes |
| wpulse | sf 1.6 V -40 C | t_wpulse_ns | 0.302 | 0.022 | 0.389 | at most 3.0 | yes |
| wpulse | sf 1.6 V -40 C | write_margin_mv | 499.7 | 15.8 | 436.5 | at least 100 | yes |
| snm | fs 1.6 V 85 C | hold_snm_mv | 638.1 | 18.7 | 563.2 | at least 200 | yes |
| snm | sf 1.6 V -40 C | hold_snm_mv | 508.7 | 19.7 | 430.0 | at least 200 | yes |

All from the schematic. I2's trip over the samples runs from 0.650 to 0.742 V at fs 85 C and
from 0.496 to 0.575 V at sf -40 C. The lowest sample at sf cold falls just under the 0.5 V that
the trip window asks for at ff and sf hot. The window does not name this condition, and its SNM
is still 466 mV.

At fs 1.6 V 85 C the first wpulse bench voided one sample in 30. Its last run, at the widths
the search had found, failed the write of a 0 that had passed at the same width one run
before. The cycles followed the searched pulses, so each run saw its own time grid, and a width
within a fraction of a picosecond of the boundary could pass once and fail the next time. The
bench now starts every cycle 7.5 ns after the one before and, if the confirming run fails,
widens the failing width by one search step (0.55 ps), at most three times. All 30 samples then
passed, and one of them needed one step.

### Wire corners

The kit's res and cap corners select only the models of its passive devices, and the macro has
none. The column's extraction gives one set of capacitances whatever the corner. A scratch
configuration under build/crossings/ that adds ff with high wire RC and ss with low gave exactly
the figures of ff and ss. On the extracted column, rbl gave 855.24 mV at both ff settings and
900.82 mV at both ss settings, and access at ff, 1.95 V, -40 C gave 0.767 ns with either. The fast corner with high wire capacitance, which
would shorten the end-of-cycle gaps, cannot be run this way. It needs the extracted
capacitances scaled to the kit's high and low interconnect corners.

As a stand-in, the access bench ran at ff (1.95 V, -40 and 85 C; `signoff sim
signoff/makeram.toml access --corner ff -j 1`) on the project and on a scratch copy whose
schematic columns (`cells/column_sch.spice`) and dummy row carry 1.3 times the extracted wire
capacitance; bit 15 stayed as extracted. Every end-of-cycle gap stayed above 50 ps (ext, bit
15; ns):

| gap | ff -40 C | ff -40 C, wires x 1.3 | ff 85 C | ff 85 C, wires x 1.3 |
|---|---|---|---|---|
| WWL low to FB high | 0.181 | 0.217 | 0.168 | 0.202 |
| FB high to WDEN low | 0.481 | 0.472 | 0.506 | 0.504 |
| WDEN low to WPRE_B low | 0.255 | 0.253 | 0.243 | 0.243 |
| SAE low to RWL low | 0.137 | 0.146 | 0.147 | 0.159 |
| RWL low to PRE_B low | 0.468 | 0.465 | 0.474 | 0.470 |
| latch_margin_ns | 0.929 | 0.934 | 0.987 | 0.996 |
| t_access_ns | 0.767 | 0.788 | 0.827 | 0.842 |

On the drawn core the crossing has a tool of its own, tools/wire_corner.py: it takes a finished
`signoff sim signoff/makeram.toml access --corner ff` run on the extracted core, multiplies
every capacitor of the core's subcircuit by a factor (1.3 for high wire capacitance), reruns
the deck in a folder of its own with the run's ngspice start-up file and prints the
end-of-cycle gaps and the access figures. It runs once at the crossing, outside CI, and gates
nothing. The crossing on the core at 8e81bda (ext, 18,597 capacitors, 2.470 pF scaled to
3.211 pF), from the two runs of `signoff sim signoff/makeram.toml access --corner ff -j 1 --out
build/sim/ext_access_ff` and `python3 tools/wire_corner.py
build/sim/ext_access_ff/spec/access/ff_temp_T 1.3 build/sim/wire_ffT` (8.3 and 7.2 min,
2.80 GB each), ns:

| gap | ff -40 C | ff -40 C, x 1.3 | ff 85 C | ff 85 C, x 1.3 |
|---|---|---|---|---|
| WWL low to FB high | 0.326 | 0.413 | 0.278 | 0.345 |
| FB high to WDEN low | 0.603 | 0.669 | 0.629 | 0.675 |
| WDEN low to WPRE_B low | 0.261 | 0.269 | 0.249 | 0.255 |
| SAE low to RWL low | 0.158 | 0.174 | 0.157 | 0.174 |
| RWL low to PRE_B low | 0.586 | 0.616 | 0.569 | 0.608 |
| latch_margin_ns | 1.067 | 1.148 | 1.091 | 1.187 |
| t_access_ns | 0.765 | 0.841 | 0.822 | 0.896 |
| t_q_first_ns | 0.484 | 0.511 | 0.499 | 0.530 |

Every gap grows with the wires, and the smallest is 157 ps, SAE low to RWL low at ff 85 C
with the extraction as drawn, over the 50 ps budget.

