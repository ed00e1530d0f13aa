# makeram

makeram is a 16-word by 16-bit register-file macro in SKY130 (sky130A, transistor level) for
the tag and scratch storage of a small in-order processor core: one synchronous read or write
per 100 MHz clock, read access of at most 4.0 ns at the worst corner, 1.6 to 1.95 V, -40 to
85 C, no trim. Its bitcell is a single-ended 8T cell with a feedback-cutting (FB) transistor:
during a write FB opens the latch loop, so the one write bitline drives Q through a wide
nfet_01v8_lvt access device without fighting the opposite inverter; reads go through a
decoupled two-NMOS stack onto a separate read bitline.

Every analog block is transistors (hand-written SPICE in `cells/`), the controller's timing is
the kit's standard cells at transistor level, and its request flags are SystemVerilog through
ngspice's d_cosim. One column, bit 15, is drawn from the kit's device generators
(`layout/column.tcl`), passes DRC and LVS, and its extracted netlist (capacitance only) stands
in bit 15 of every macro-level testbench beside 15 schematic columns that carry the drawn
column's wire loads. There is no timed model yet.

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

The figures below are those of the CI run (`.ci/run` on a clean clone of b8a5ea9, with an
empty HOME, 36.0 minutes in all): `signoff run signoff/column.toml` ended SIGNOFF PASS and
`signoff run signoff/makeram.toml` SIGNOFF OPEN, every failing item being on
`signoff/pending`. The makeram spec group took 2023 s on 8 cores; each macro run took 19.4 to
19.7 minutes. signoff prints these rows as "met on the schematic" because the other blocks are
schematics; its run folders hold the extracted column (`netlists/column.spice`, "extracted by
Magic"). The commits after that run change only README.md, doc/ and a comment in
signoff/column.toml. The source column says what was simulated: **ext** is the macro with the
drawn column extracted (capacitance only) as bit 15 and 15 schematic columns with its wire
loads; **sch** is a schematic block bench. The corners are the locked file's: tt 1.8 V 27 C;
ss and fs 1.6 V -40 C; ff and sf 1.95 V 85 C. In this kit fs is slow NMOS and fast PMOS, and
sf the reverse. Sigma rows are over 30 mismatch samples.

| row | limit | condition | figure | source | status |
|---|---|---|---|---|---|
| function_tt | bits_ok 512 | tt | 512 | ext | met |
| function_corners | bits_ok 512 | tt, ss, ff, fs, sf | 512 at each | ext | met |
| read_access | at most 4.0 ns | ss -40 C, ss 85 C | 1.786, 1.746 ns | ext | met |
| read_access_stretch | at most 2.5 ns | ss -40 C, ss 85 C | 1.786, 1.746 ns | ext | met |
| write_pulse ss -40 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V -40 C | mean 0.749, sigma 0.150: 1.351 ns | sch | met |
| write_pulse ss 85 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V 85 C | mean 0.425, sigma 0.045: 0.606 ns | sch | met |
| hold_snm ss -40 C | mean - 4 sigma at least 200 mV | ss 1.6 V -40 C | mean 602.4, sigma 16.8: 535.1 mV | sch | met |
| hold_snm ss 85 C | mean - 4 sigma at least 200 mV | ss 1.6 V 85 C | mean 605.3, sigma 18.5: 531.1 mV | sch | met |
| hold_snm ff -40 C | mean - 4 sigma at least 200 mV | ff 1.6 V -40 C | mean 570.3, sigma 17.9: 498.7 mV | sch | met |
| hold_snm ff 85 C | mean - 4 sigma at least 200 mV | ff 1.6 V 85 C | mean 568.5, sigma 19.3: 491.4 mV | sch | met |
| rbl_margin | at least 250 mV | ff | 855.2 mV | ext | met |
| standby_current | at most 5 uA | ff | 0.076 uA | ext | met |
| macro_power | at most 500 uW | tt | 238.7 uW | ext | met |
| retention_stretch | bits_ok 256 | tt, VDDA 1.0 V for 200 ns | 256 | ext | met |
| model_access, model_write_pulse | at most 10 % | every corner | not built (the model) | model | pending |
| ctrl_bench_*, ctrl_reset, ctrl_*_slack, ctrl_route, ctrl_power | (locked rows) | - | not built | - | pending |
| write margin fs (project row) | mean - 4 sigma at least 100 mV | fs 1.6 V -40 C | mean 267.5, sigma 15.9: 203.9 mV | sch | met |
| write pulse fs (project row) | mean + 4 sigma at most 3.0 ns | fs 1.6 V -40 C | mean 0.900, sigma 0.223: 1.794 ns | sch | met |
| column_read0 (signoff/column.toml) | at most 1.5 ns | tt, ss, ff | 0.607, 0.995, 0.441 ns | ext, column alone | met |

The write margin is Q's level through the access device with the loop open, less I2's trip
(`wpulse.write_margin_mv`). The end-of-cycle gaps at bit 15, measured on the extracted column,
are in `doc/design_review.rst` (DR-1, DR-3, R-4); the smallest at any corner is 148 ps, SAE
low to RWL low at ff.
The crossings of supply, temperature and process outside the locked corners are in
`doc/design-notes.md`. Not met or not built yet: `signoff/pending`.

## Layout

The drawn column is 4.55 um wide and 55.47 um tall, 252.4 um2 or 15.8 um2 a bit (signoff's
`column.area_um2`, from `signoff run signoff/column.toml`). Its bitcell tile is 4.55 by 2.70 um,
12.3 um2, repeated 16 times in one orientation above the periphery (11.77 um of write driver,
precharge and keeper, sense and output latch). WBL, RBL, VSS and VDDA run down the column on
met2; each row's WWL, FB and RWL cross it on met1; the periphery's controls cross on met3.

![The drawn column, turned a quarter to the left: the periphery at the right end](doc/column.png)

![The periphery and the first two rows](doc/column_bottom.png)

Both pictures come from `make png` (KLayout, `tools/layout_png.py`) on the GDS that
`make layout` writes.

## Set-up

The project needs these tools on the machine: `signoff`, the sign-off command (`signoff help`);
ngspice 45 with XSPICE's d_cosim and Icarus Verilog 13 (its `ivlng` library); Magic, Netgen and
KLayout; Python 3 with NumPy and pytest, and `$PYTHON_EXE` with the klayout module for the
layout pictures; GNU make; the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
pending list, `signoff/pending`.

The main job, the macro bench at typical (writes and reads the checkerboard and its inverse
through all 16 words, and prints `bits_ok` and `p_macro_uw`):

    make macro

The tests:

    make test

The column's layout, its extraction and the schematic column of bits 0 to 14 (after a change
to `layout/column.tcl` or `cells/column.spice`, commit the regenerated file; signoff's rebuilt
check holds the committed one equal to the extraction):

    make layout
    make column_sch

CI (`.ci/run`) installs what it uses, builds, runs `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Files

| folder | what |
|---|---|
| `cells/` | one SPICE subcircuit a block: bitcell, wdrv, rblpre, sense, olatch, column (the drawn column's schematic), column_sch (generated by `tools/column_sch.py`: the schematic column with the drawn wire loads, bits 0 to 14), predec, rowdrv, dummyrow, decoder, core, ctrl_time (kit cells), ctrl (d_cosim and ctrl_time), makeram (the macro) |
| `layout/` | `column.tcl`: the column's layout, one Magic Tcl script on the kit's device generators (`make layout` writes `build/layout/column.gds`) |
| `ctrl/` | the controller's SystemVerilog: ctrl (top), ctrl_seq, ctrl_seq_cosim (d_cosim wrapper), ctrl_time (kit cells by name) |
| `benches/` | ngspice decks: macro, access, wpulse, snm, rbl, standby, retention (sign-off), decoder and ctrl_order (single blocks), drive (device on-current at a corner); `harness.spice`; `stim/` (generated by `tools/pattern.py`) |
| `tools/` | measurement code: the SNM butterfly extractor (`snm.py`), the access-time probe (`access.py`), the bit count (`bits.py`); the benches' sequences (`pattern.py`), the schematic column's generator (`column_sch.py`), the layout pictures (`layout_png.py`) |
| `tests/` | pytest; `cases/` (inputs with known answers, written here; the waveforms generated by `tests/cases/make_cases.py`); `faults/` (the planted faults' patches) |
| `signoff/` | `makeram.toml` (the macro's configuration), `makeram.limits.toml` (the locked limits, an exact copy), `column.toml` (the drawn column: DRC, LVS, extraction, one row, the layout fault), `pending` |
| `doc/` | `datasheet.md` (pins, pin timing, blocks), `design-notes.md` (failures, causes, fixes; crossings; attempts at missed limits), `design_review.rst` (every review finding, its fix and its run), `column.png` and `column_bottom.png` (the column's layout, from `make png`) |
