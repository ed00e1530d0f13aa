# makeram

makeram is a 16-word by 16-bit register-file macro in SKY130 (sky130A, transistor level) for
the tag and scratch storage of a small in-order processor core: one synchronous read or write
per 100 MHz clock, read access of at most 4.0 ns at the worst corner, 1.6 to 1.95 V, -40 to
85 C, no trim. Its bitcell is a single-ended 8T cell with a feedback-cutting (FB) transistor:
during a write FB opens the latch loop, so the one write bitline drives Q through a wide
nfet_01v8_lvt access device without fighting the opposite inverter; reads go through a
decoupled two-NMOS stack onto a separate read bitline. Every NMOS of the cell is
nfet_01v8_lvt, under one implant over the tile's N row.

Every analog block is transistors (hand-written SPICE in `cells/`), the controller's timing is
the kit's standard cells at transistor level, and its request flags are SystemVerilog through
ngspice's d_cosim. One column, bit 15, is drawn from the kit's device generators
(`layout/column.tcl`), passes DRC and LVS, and its extracted netlist (capacitance only) stands
in bit 15 of every macro-level testbench beside 15 schematic columns that carry the drawn
column's wire loads. A timed SystemVerilog model (`model/makeram_model.sv`) serves a
processor's simulations: its controller half is the controller's own RTL, and its core half
answers the strobes with delays and leakage taken from block runs on transistors at each corner.
The controller also goes through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/`). The
datasheet, written as a user guide, is `doc/datasheet.md`.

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

The figures below are those of the CI run (`.ci/run` on a clean clone of 2f68d8e, with an
empty HOME, 23.2 minutes in all): `signoff run signoff/column.toml` ended SIGNOFF PASS and
`signoff run signoff/makeram.toml` SIGNOFF PASS. The makeram spec group took 1194 s on 8
cores. signoff prints these rows as "met on the schematic" because the other blocks are
schematics; its run folders hold the extracted column (`netlists/column.spice`, "extracted by
Magic"). The source column says what was simulated: **ext** is the macro with the drawn column
extracted (capacitance only) as bit 15 and 15 schematic columns with its wire loads; **sch** is
a schematic block bench; **model** is the timed model against the same corner's transistors.
The corners are the locked file's: tt 1.8 V 27 C; ss and fs 1.6 V -40 C; ff and sf 1.95 V
85 C. In this kit fs is slow NMOS and fast PMOS, and sf the reverse. Sigma rows are over 30
mismatch samples.

| row | limit | condition | figure | source | status |
|---|---|---|---|---|---|
| function_tt | bits_ok 512 | tt | 512 | ext | met |
| function_corners | bits_ok 512 | tt, ss, ff, fs, sf | 512 at each | ext | met |
| read_access | at most 4.0 ns | ss -40 C, ss 85 C | 1.624, 1.592 ns | ext | met |
| read_access_stretch | at most 2.5 ns | ss -40 C, ss 85 C | 1.624, 1.592 ns | ext | met |
| write_pulse ss -40 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V -40 C | mean 0.642, sigma 0.060: 0.884 ns | sch | met |
| write_pulse ss 85 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V 85 C | mean 0.462, sigma 0.025: 0.562 ns | sch | met |
| hold_snm ss -40 C | mean - 4 sigma at least 200 mV | ss 1.6 V -40 C | mean 587.9, sigma 10.3: 546.8 mV | sch | met |
| hold_snm ss 85 C | mean - 4 sigma at least 200 mV | ss 1.6 V 85 C | mean 590.4, sigma 10.6: 547.9 mV | sch | met |
| hold_snm ff -40 C | mean - 4 sigma at least 200 mV | ff 1.6 V -40 C | mean 529.1, sigma 10.6: 486.6 mV | sch | met |
| hold_snm ff 85 C | mean - 4 sigma at least 200 mV | ff 1.6 V 85 C | mean 517.2, sigma 10.8: 474.0 mV | sch | met |
| rbl_margin | at least 250 mV | ff | 855.2 mV | ext | met |
| standby_current | at most 5 uA | ff | 0.129 uA | ext | met |
| macro_power | at most 500 uW | tt | 236.5 uW | ext | met |
| retention_stretch | bits_ok 256 | tt, VDDA 1.0 V for 200 ns | 256 | ext | met |
| model_access | at most 10 % | tt, ss, ff, fs, sf | 0.91, 0.85, 1.53, 0.30, 0.85 % | model against ext | met |
| model_write_pulse | at most 10 % | tt, ss, ff, fs, sf | 0.19, 0.07, 0.38, 0.06, 1.96 % | model against ext | met |
| ctrl_bench_failures, ctrl_bench_reads | 0 failures, at least 1000 reads | Icarus, model at tt | 0 of 1992 | model, RTL | met |
| ctrl_reset | 0 unknown outputs | Icarus | 0 | RTL on the kit cells' Verilog | met |
| ctrl_setup_slack, ctrl_hold_slack | at least 0 ns | ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5 % derate | setup 0.000 (latches borrow), hold 0.287 ns | routed | met |
| ctrl_route | 0 violations | - | 0 | routed | met |
| ctrl_power | at least 0.1 uW | tt_025C_1v80 Liberty, 100 MHz | 138.4 uW | routed | met |
| write margin fs (project row) | mean - 4 sigma at least 100 mV | fs 1.6 V -40 C | mean 277.3, sigma 14.1: 220.9 mV | sch | met |
| write pulse fs (project row) | mean + 4 sigma at most 3.0 ns | fs 1.6 V -40 C | mean 0.728, sigma 0.102: 1.136 ns | sch | met |
| column_read0 (signoff/column.toml) | at most 1.5 ns | tt, ss, ff | 0.536, 0.849, 0.397 ns | ext, column alone | met |

The model's rows compare its read access with the access sequence run on the macro at the same
corner, and its shortest write pulse with a search on row 15 of the extracted column (model
against reference, ns): access 0.998/1.007 (tt), 1.610/1.624 (ss), 0.766/0.778 (ff),
1.285/1.289 (fs), 0.881/0.889 (sf); write pulse 0.285/0.284, 0.851/0.852, 0.191/0.190,
1.016/1.015, 0.201/0.197. The four planted faults are caught (`signoff/makeram.toml` three,
`signoff/column.toml` one). The controller's setup slack is zero because its input latches
borrow time, which OpenSTA reports as zero slack at their D pins. Against the SDC's 1.2 ns bound
from CLK to the strobes, FBEN and WWLEN keep 0.13 ns and SAE 0.21 ns at the slow Liberty (the
flow's timing log in the CI run).

The write margin is Q's level through the access device with the loop open, less I2's trip
(`wpulse.write_margin_mv`). The end-of-cycle gaps at bit 15, measured on the extracted column,
are in `doc/design_review.rst` (DR-1, DR-3, R-4); the smallest at any corner is 147 ps, SAE
low to RWL low at ff. The crossings of supply, temperature and process outside the locked
corners are in `doc/design-notes.md`. Each macro run took 659 to 685 s of analysis (11.0 to
11.4 minutes, within its 15-minute budget) and each model bench run 300 to 322 s (5.0 to 5.4
minutes, against 5). Open items (the model bench's time budget, a crossing that signoff cannot
run) are on `signoff/pending`. The write-pulse rows are measured with the drawn column's wire
loads on the bench's row since R-11, which lengthened them by about 0.1 ns
(`doc/design_review.rst`). The pins bench, the macro's sequence with its inputs at exactly the
setup and hold limits at the pins, read 512 of 512 bits at ss 1.6 V -40 C and ff 1.95 V -40 C
(`signoff sim`, ext; R-9). The commits after that run change only README.md, doc/ and
`signoff/pending`.

## Layout

The drawn column is 4.55 um wide and 58.17 um tall, 264.65 um2 (signoff's `column.area_um2`,
from `signoff run signoff/column.toml`). Its bitcell tile is 4.55 by 2.70 um, 12.3 um2, repeated
16 times in one orientation above the periphery (11.77 um of write driver, precharge and keeper,
sense and output latch), with a dummy tile on top: the cell tile with its WBL strapped to VSS and
its bitlines cut short of the tile's edges, so that the dummy word lines see a row's gates. WBL,
RBL, VSS and VDDA run down the column on met2; each row's WWL, FB and RWL cross it on met1; the
periphery's strobes cross on met3. DL and Q leave at the bottom edge on met2.

![The drawn column, turned a quarter to the left: the periphery at the right end](doc/column.png)

![The periphery and the first two rows](doc/column_bottom.png)

Both pictures come from `make png` (KLayout, `tools/layout_png.py`) on the GDS that
`make layout` writes.

The row periphery (`layout/rows.tcl`, `make rows`) is drawn as well: 16 row driver tiles at the
bitcell's 2.70 um pitch and a 17th for the dummy row, two predecoders below them and the
detector past bit 15. The decoder is 14.92 um wide by 57.88 um, inside the floorplan's 15 um,
and the detector 3.925 by 7.10 um; both pass DRC, LVS and extraction. Their figures and the
width's two attempts are in `doc/design-notes.md` (The drawn core).

The core (`layout/core.tcl`, `make core` writes `build/layout/core.gds`) places 16 columns at the
4.55 um pitch between the decoder and the detector, runs the strobes and the decoder's enables on
met3 to the left edge, straps VDDA over the dummy tile, returns ROWS_LOW on met3 over row 14, and
labels every port. It is 91.645 by 58.165 um, 5,330.5 um2 or 20.82 um2 a bit, inside the
architecture's 21. `signoff run signoff/core.toml` passes DRC, LVS (3,164 devices) and
extraction, and catches its layout fault; the core's own row is not written yet, so it ends
SIGNOFF OPEN.

## Set-up

The project needs these tools on the machine: `signoff`, the sign-off command (`signoff help`);
ngspice 45 with XSPICE's d_cosim and Icarus Verilog 13 (its `ivlng` library); Magic, Netgen and
KLayout; OpenROAD, Yosys and the OpenROAD flow scripts (`$FLOW_HOME`); Python 3 with NumPy and
pytest, `$PYTHON_EXE` with the klayout module for the layout pictures, and matplotlib for
`make plots`; GNU make; the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
pending list, `signoff/pending`.

The main job, the macro bench at typical (writes and reads the checkerboard and its inverse
through all 16 words, and prints `bits_ok` and `p_macro_uw`):

    make macro

The tests:

    make test

The controller's reset test, its testbench around the timed model, and its flow:

    make ctrl_reset
    make ctrl_bench
    make ctrl_flow

The pin timing at its limits: the macro bench's sequence with every input's 50% point exactly
1.5 ns before and 0.3 ns after CLK's at the pins (prints `bits_ok`; 9 to 13 minutes on one thread):

    signoff sim signoff/makeram.toml pins --corner ss --at vdd=1.6 --at temp=-40 -j 1 --out build/sim/pins

The datasheet's curves (`doc/butterfly.png`, `doc/access.png`, `doc/write1_fs.png`):

    make plots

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
| `cells/` | one SPICE subcircuit a block: bitcell, wdrv, rblpre, sense, olatch, column (the drawn column's schematic), column_sch (generated by `tools/column_sch.py`: the schematic column with the drawn wire loads, which the wpulse benches copy), predec, rowdrv, dummyrow, decoder, core, ctrl_time (kit cells), ctrl (d_cosim and ctrl_time), makeram (the macro) |
| `layout/` | `draw.tcl`: the drawing procedures the scripts share; `column.tcl`: the column's layout (`make layout` writes `build/layout/column.gds`); `rows.tcl`: the row driver tile, predecoder, decoder and far-end detector (`make rows` writes `build/layout/decoder.gds` and `detector.gds`); `core.tcl`: the core, 16 columns between the decoder and the detector (`make core`); each one Magic Tcl script on the kit's device generators |
| `ctrl/` | the controller's SystemVerilog: ctrl (top), ctrl_seq, ctrl_seq_cosim (d_cosim wrapper), ctrl_time (kit cells by name) |
| `model/` | `makeram_model.sv` (the timed model: makeram_model with the controller, makeram_core), `makeram_model_tb.sv` (the model's figures for the model bench), `params/` (parameter files, copied from the model bench's runs) |
| `flow/` | the controller's OpenROAD flow: `config.mk`, `constraint.sdc`, `ctrl_flow.sh` |
| `benches/` | ngspice decks: macro, access, wpulse, snm, rbl, standby, retention (sign-off), decoder and ctrl_order (single blocks), drive (device on-current at a corner), pins (the macro with its inputs at the setup and hold limits at its pins), plot_write1 (a curve); `model/` (the model bench's block runs and references); `harness.spice` (the input buffers) and `dut.spice` (the macro and its loads); `stim/` (generated by `tools/pattern.py`); the controller's testbenches `ctrl_reset_tb.sv` and `ctrl_bench_tb.sv` |
| `tools/` | measurement code: the SNM butterfly extractor (`snm.py`), the access-time probe (`access.py`), the bit count (`bits.py`); the benches' sequences (`pattern.py`), the schematic column's generator (`column_sch.py`), the layout pictures (`layout_png.py`); the model bench (`model_bench.py`); the datasheet's curves (`plots.py`) |
| `tests/` | pytest; `cases/` (inputs with known answers, written here; the waveforms generated by `tests/cases/make_cases.py`); `faults/` (the planted faults' patches) |
| `signoff/` | `makeram.toml` (the macro's configuration, its benches and three planted faults), `makeram.limits.toml` (the locked limits, an exact copy), `column.toml` (the drawn column: DRC, LVS, extraction, one row, the layout fault), `core.toml` (the drawn core: DRC, LVS, extraction, the layout fault), `pending` |
| `doc/` | `datasheet.md` (the user guide: pins, timing, figures at every corner, the model's use), `design-notes.md` (failures, causes, fixes; crossings; attempts at missed limits), `design_review.rst` (every review finding, its fix and its run), `column.png` and `column_bottom.png` (the column's layout, from `make png`), `butterfly.png`, `access.png`, `write1_fs.png` (from `make plots`) |
