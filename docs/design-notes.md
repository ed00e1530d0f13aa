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
