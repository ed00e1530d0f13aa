# makeram design notes

Each design failure met on the way: what failed, its cause and its fix, with the run that
showed it. Figures are from ngspice on the schematic (no block is drawn yet) unless a note says
otherwise. Attempts at a missed limit are recorded under "Attempts at missed limits".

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
  1.6 V and -40 C, the condition the case describes, as well as at the locked corner sf that
  the plan named (DR-6). The locked corners are kept as they are: their sf (cold, 1.6 V) is a
  fast-NMOS corner in this kit, and their fs is hot and at 1.95 V.

### Standby: the periphery, not the array, draws the current
- Seen: at ff, 1.95 V, 85 C the macro draws 3.32 uA in standby, of which the array (VDDA)
  0.01 uA, the controller (VDDC) 0.01 uA and the column periphery on VDD 3.30 uA (standby bench,
  `signoff sim ... standby --corner ff`). The row (at most 5 uA) is met; the plan's split
  (array 3.5, periphery 1.0) is not.
- Cause: the plan expected the lvt access device from a precharged WBL into a stored 0 to
  dominate; at L = 0.5 um it leaks little. The column periphery's PMOS at L = 0.15 um (write
  driver, precharge, sense and output latch, 16 columns) leak about 49 nA/um at this corner
  (decoder note above).
- Fix: none yet, as the row is met with 1.7 uA to spare. The lever, for the margins issue, is
  L = 0.2 um on the periphery PMOS that are off in standby, as was done in the decoder.

### The macro bench's power rose with the bench's input timing
- Seen: p_macro_uw at tt went from 149.9 uW (inputs changed once, 0.3 ns after each edge) to
  207.5 uW once the inputs carry junk (the complement of the next value) from 0.3 ns after
  each edge until 1.5 ns before the next (macro bench at tt, before and after).
- Cause: the junk toggles every address, data and control input twice a cycle, and the input
  latches are open in the low phase, so the predecoders and the write drivers' data inverters
  switch on each toggle. A user whose inputs change once a cycle draws the lower figure.
- Fix: none needed; the bench keeps the harder timing (second review, case 2), and the power
  row (at most 500 uW) is met with it.

## First figures of the first cut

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

None: every row that a bench measures is met on the schematic. The rows on `signoff/pending`
are there because their parts (the model, the controller's benches and flow) are not built.
