# makeram

makeram is a 16-word by 16-bit register-file macro in SKY130 (sky130A, transistor level) for
the tag and scratch storage of a small in-order processor core: one synchronous read or write
per 100 MHz clock, read access of at most 4.0 ns at the worst corner, 1.6 to 1.95 V, -40 to
85 C, no trim. Its bitcell is a single-ended 8T cell with a feedback-cutting (FB) transistor:
during a write FB opens the latch loop, so the one write bitline drives Q through a wide
nfet_01v8_lvt access device without fighting the opposite inverter; reads go through a
decoupled two-NMOS stack onto a separate read bitline.

This is the first cut: every analog block as transistors (hand-written SPICE in `cells/`), the
controller's timing as the kit's standard cells at transistor level, its request flags in
SystemVerilog through ngspice's d_cosim. No block is drawn yet, so every transistor figure
below is from the **schematic** (with junction areas and estimated wire loads); there is no
model yet.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0] RST_N                                          VDD VDDA VSS
   |  |  |    |      |      |
 +-v--v--v----v------v------v-+ AL[3:0] DL[15:0] +-------------------------------------------+
 | ctrl: ctrl_seq (d_cosim)   |----------------->| core                                      |
 |       ctrl_time (kit cells:|  RWLEN WWLEN     |  decoder: predec x2, rowdrv x16, dummyrow |
 |       latches, clock gates)|  FBEN WDEN SAE   |    WWL[i] RWL[i] FB[i] --> 16 columns     |
 +-------------^--------------+  PRE_B WPRE_B    |  column x16: bitcell x16, wdrv, rblpre,   |
               |      ROWS_LOW (dummy row, far end)  sense, olatch --> Q[bit]               |
               +-------------------------------- +-------------------------------------------+
```

Polarity, end to end: D=1, WBL high, Q=1, QB=0, read stack off, RBL stays high, SO low, the
output latch inverts, Q=1. Inputs are valid from 1.5 ns before the rising edge (setup) to
0.3 ns after it (hold); Q holds the last word read through writes and idle cycles.

## Results

Every figure below is from ngspice on the **schematic** (hand-written netlists with junction
areas and estimated wire loads; nothing is drawn or extracted yet), made by
`signoff sim signoff/makeram.toml BENCH --corner C` with the row's conditions and the default
draw of mismatch samples. The CI run of `.ci/run` (`signoff run signoff/makeram.toml`, SIGNOFF
OPEN, its spec group 1114 s on 8 cores) printed the same figures, with one difference in what
it ran: it judges function_corners, like function_tt, at tt alone for this first whole macro
(its note), so the macro bench at ss, ff, sf and fs is from `signoff sim` only. The corners are
the locked limits file's: tt 1.8 V 27 C; ss and sf 1.6 V -40 C; ff and fs 1.95 V 85 C (a row
may set vdd and temp). Sigma rows are over 30 mismatch samples.

| row | limit | condition | figure | status |
|---|---|---|---|---|
| function_tt | bits_ok 512 | tt | 512 | met |
| function_corners | bits_ok 512 | tt in CI; ss, ff, sf, fs by `signoff sim` | 512; 512, 512, 512, 512 | met |
| read_access | at most 4.0 ns | ss -40 C, ss 85 C | 1.316, 1.312 ns | met |
| read_access_stretch | at most 2.5 ns | ss -40 C, ss 85 C | 1.316, 1.312 ns | met |
| write_pulse ss -40 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V -40 C | mean 0.749, sigma 0.150: 1.350 ns | met |
| write_pulse ss 85 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V 85 C | mean 0.425, sigma 0.045: 0.606 ns | met |
| hold_snm ss -40 C | mean - 4 sigma at least 200 mV | ss 1.6 V -40 C | mean 602.4, sigma 16.8: 535.1 mV | met |
| hold_snm ss 85 C | mean - 4 sigma at least 200 mV | ss 1.6 V 85 C | mean 605.3, sigma 18.5: 531.1 mV | met |
| hold_snm ff -40 C | mean - 4 sigma at least 200 mV | ff 1.6 V -40 C | mean 570.3, sigma 17.9: 498.7 mV | met |
| hold_snm ff 85 C | mean - 4 sigma at least 200 mV | ff 1.6 V 85 C | mean 568.5, sigma 19.3: 491.4 mV | met |
| rbl_margin | at least 250 mV | ff | 713.3 mV | met |
| standby_current | at most 5 uA | ff | 3.32 uA | met |
| macro_power | at most 500 uW | tt | 207.5 uW | met |
| retention_stretch | bits_ok 256 | tt, VDDA 1.0 V for 200 ns | 256 | met |
| model_access, model_write_pulse | at most 10 % | - | not built (the model) | pending |
| ctrl_bench_*, ctrl_reset, ctrl_*_slack, ctrl_route, ctrl_power | - | - | not built | pending |
| write margin sf -40 C (project row) | mean - 4 sigma at least 100 mV | sf 1.6 V -40 C | mean 499.7, sigma 15.8: 436.5 mV | met |
| write margin fs 1.6 V -40 C (project row) | mean - 4 sigma at least 100 mV | fs 1.6 V -40 C | mean 267.5, sigma 15.9: 203.9 mV | met |

The write margin is Q's level through the access device with the loop open, less I2's trip
(`wpulse.write_margin_mv`). In this kit the process named fs is slow NMOS and fast PMOS, the
write of a one's worst case (`doc/design-notes.md`). At tt the macro bench also prints the
end-of-cycle gaps at bit 15; the smallest at any corner is 86 ps, WWL low to FB high at ff
(`doc/review.md`). Not yet met or not built: `signoff/pending`.

## Set-up

The project needs these tools on the machine: `signoff`, the sign-off command (`signoff help`);
ngspice 45 with XSPICE's d_cosim and Icarus Verilog 13 (its `ivlng` library); Python 3 with
NumPy and pytest; GNU make; the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
pending list, `signoff/pending`.

The main job, the macro bench at typical (writes and reads the checkerboard and its inverse
through all 16 words, and prints `bits_ok` and `p_macro_uw`):

    make macro

The tests:

    make test

CI (`.ci/run`) installs what it uses, builds, runs `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Files

| folder | what |
|---|---|
| `cells/` | one SPICE subcircuit a block: bitcell, wdrv, rblpre, sense, olatch, column, predec, rowdrv, dummyrow, decoder, core, ctrl_time (kit cells), ctrl (d_cosim and ctrl_time), makeram (the macro) |
| `ctrl/` | the controller's SystemVerilog: ctrl (top), ctrl_seq, ctrl_seq_cosim (d_cosim wrapper), ctrl_time (kit cells by name) |
| `benches/` | ngspice decks: macro, access, wpulse, snm, rbl, standby, retention (sign-off), decoder and ctrl_order (single blocks), drive (device on-current at a corner); `harness.spice`; `stim/` (generated by `tools/pattern.py`) |
| `tools/` | measurement code: the SNM butterfly extractor (`snm.py`), the access-time probe (`access.py`), the bit count (`bits.py`), the benches' sequences (`pattern.py`) |
| `tests/` | pytest; `cases/` (waveforms with known answers, generated by `tests/cases/make_cases.py`) |
| `signoff/` | `makeram.toml` (the configuration), `makeram.limits.toml` (the locked limits, an exact copy), `pending` |
| `doc/` | `design-notes.md` (failures, causes, fixes; attempts at missed limits), `review.md` (the design review's findings DR-1 to DR-9 and their tests) |
| `doc/` | `design_review.rst` (the second review's cases, what was done and their results) |
