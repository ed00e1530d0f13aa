# makeram

makeram is a 16-word by 16-bit register-file macro in SKY130 (sky130A, transistor level) for
the tag and scratch storage of a small in-order processor core: one synchronous read or write
per 100 MHz clock, read access of at most 4.0 ns at the worst corner, 1.6 to 1.95 V, -40 to
85 C, no trim. Its bitcell is a single-ended 8T cell with a feedback-cutting (FB) transistor:
during a write FB opens the latch loop, so the one write bitline drives Q through a wide
nfet_01v8_lvt access device without fighting the opposite inverter; reads go through a
decoupled two-NMOS stack onto a separate read bitline. Every NMOS of the cell is
nfet_01v8_lvt, under one implant over the tile's N row.

Every analog block is transistors (hand-written SPICE in `cells/`). The controller's timing is
the kit's standard cells, each simulated as extracted from the kit's own layout, with estimated
wire loads between them, and its request flags are SystemVerilog through ngspice's d_cosim. The
whole core is drawn from the kit's device generators: 16 columns, each with a dummy tile above
its 16 rows (`layout/column.tcl`), the row decoder with a driver for the dummy row
(`layout/rows.tcl`) and the far-end detector, assembled by `layout/core.tcl`. The core passes
DRC and LVS, and its flat extracted netlist (capacitance only) stands in every macro-level
testbench. A timed SystemVerilog model (`model/makeram_model.sv`) serves a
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
 |       ctrl_time (kit cells:|  RWLEN WWLEN     |  decoder: predec x2, rowdrv x16 and one   |
 |       latches, clock gates)|  FBEN WDEN SAE   |    for the dummy row: WWL RWL FB --> array|
 +-------------^--------------+  PRE_B WPRE_B    |  column x16: bitcell x16, dummy cell,     |
               |                                 |    wdrv, rblpre, sense, olatch --> Q[bit] |
               |   ROWS_LOW                      |  detector past bit 15, on the dummy lines |
               +---------------------------------+-------------------------------------------+
```

Polarity, end to end: D=1, WBL high, Q=1, QB=0, read stack off, RBL stays high, SO low, the
output latch inverts, Q=1. Inputs are valid from 1.5 ns before the rising edge (setup) to
0.3 ns after it (hold); Q holds the last word read through writes and idle cycles.

## Results

The figures below are those of the CI run of 0b74815 (`.ci/run` on a clean clone with an empty
HOME, 46.1 minutes and 4.24 h of CPU on 8 cores): `signoff run` ended SIGNOFF PASS on
signoff/column.toml, signoff/core.toml and signoff/makeram.toml. signoff prints the macro's
rows as "met on the schematic" because the benches' own kit cells (the input buffers, the Q
loads) stay the kit's transistor netlists; its run folders hold the extracted core and
controller cells (`netlists/core.spice` and the like, "extracted by Magic"). The source column
says what was simulated: **ext** is the macro with the whole core drawn and extracted (capacitance only) and
the controller's kit cells extracted from the kit's layouts, with estimated wires between them,
each Q loaded by one kit inverter (sky130_fd_sc_hd__inv_1), no wire; **ext column** and **ext
core** are the drawn column or core alone; **sch** is a schematic block bench; **model** is the
timed model against the same corner's transistors. The corners are the locked file's: tt 1.8 V
27 C; ss and fs 1.6 V -40 C; ff and sf 1.95 V 85 C. In this kit fs is slow NMOS and fast PMOS,
and sf the reverse. Sigma rows are over 30 mismatch samples. The write-pulse rows hold for the
rest of the row written 0, the word that needs the longest pulse.

| row | limit | condition | figure | source | status |
|---|---|---|---|---|---|
| function_tt | bits_ok 512 | tt | 512 | ext | met |
| function_corners | bits_ok 512 | tt, ss, ff, fs, sf | 512 at each | ext | met |
| read_access | at most 4.0 ns | ss -40 C, ss 85 C | 1.940, 1.875 ns | ext | met |
| read_access_stretch | at most 2.5 ns | ss -40 C, ss 85 C | 1.940, 1.875 ns | ext | met |
| write_pulse ss -40 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V -40 C | mean 0.873, sigma 0.067: 1.143 ns | sch | met |
| write_pulse ss 85 C | mean + 4 sigma at most 3.0 ns | ss 1.6 V 85 C | mean 0.626, sigma 0.029: 0.742 ns | sch | met |
| hold_snm ss -40 C | mean - 4 sigma at least 200 mV | ss 1.6 V -40 C | mean 587.9, sigma 10.3: 546.8 mV | sch | met |
| hold_snm ss 85 C | mean - 4 sigma at least 200 mV | ss 1.6 V 85 C | mean 590.4, sigma 10.6: 547.9 mV | sch | met |
| hold_snm ff -40 C | mean - 4 sigma at least 200 mV | ff 1.6 V -40 C | mean 529.1, sigma 10.6: 486.6 mV | sch | met |
| hold_snm ff 85 C | mean - 4 sigma at least 200 mV | ff 1.6 V 85 C | mean 517.2, sigma 10.8: 474.0 mV | sch | met |
| rbl_margin | at least 250 mV | ff | 855.2 mV | ext column | met |
| standby_current | at most 5 uA | ff | 0.152 uA | ext | met |
| macro_power | at most 500 uW | tt | 316.2 uW | ext | met |
| retention_stretch | bits_ok 256 | tt, VDDA 1.0 V for 200 ns | 256 | ext | met |
| model_access | at most 10 % | tt, ss, ff, fs, sf | 1.47, 1.73, 1.27, 2.25, 1.80 % | model against ext | met |
| model_write_pulse | at most 10 % | tt, ss, ff, fs, sf | 0.31, 0.02, 0.09, 0.07, 0.31 % | model against ext column | met |
| ctrl_bench_failures, ctrl_bench_reads | 0 failures, at least 1000 reads | Icarus, model at tt | 0 of 1992 | model, RTL | met |
| ctrl_reset | 0 unknown outputs | Icarus | 0 | RTL on the kit cells' Verilog | met |
| ctrl_setup_slack, ctrl_hold_slack | at least 0 ns | ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5 % derate | setup 0.000 (latches borrow), hold 0.295 ns | routed | met |
| ctrl_route | 0 violations | - | 0 | routed | met |
| ctrl_power | at least 0.1 uW | tt_025C_1v80 Liberty, 100 MHz | 245.9 uW | routed | met |
| write margin fs (project row) | mean - 4 sigma at least 100 mV | fs 1.6 V -40 C | mean 277.3, sigma 14.1: 220.9 mV | sch | met |
| write pulse fs (project row) | mean + 4 sigma at most 3.0 ns | fs 1.6 V -40 C | mean 0.933, sigma 0.106: 1.356 ns | sch | met |
| latch_lead_after_write (project row) | at least 1.4 ns | tt, ss, ff, fs, sf | 3.096, 1.532, 3.596, 2.561, 3.304 ns | ext | met |
| ctrl_idle_strobes (project row) | at most 0.2 V | every corner | 0.0147 V (ff) | controller alone, kit cells extracted | met |
| ctrl_latch_before_strobe (project row) | at least 0 ns | every corner | 0.232 ns (ff) | controller alone, kit cells extracted | met |
| column_read0 (signoff/column.toml) | at most 1.5 ns | tt, ss, ff | 0.537, 0.851, 0.397 ns | ext column | met |
| core_rwl15 (signoff/core.toml) | at most 0.6 ns | tt, ss, ff | 0.188, 0.318, 0.140 ns | ext core | met |

The model's rows compare its read access with the access sequence run on the macro at the same
corner, and its shortest write pulse with a search on row 15 of the extracted column with the
rest of the row written 0 (model against reference, ns): access 1.151/1.168 (tt), 1.906/1.940
(ss), 0.877/0.888 (ff), 1.494/1.528 (fs), 1.000/1.018 (sf); write pulse 0.368/0.367,
1.049/1.049, 0.238/0.238, 1.176/1.177, 0.246/0.245. With the rest of the row written 1 the same
search gives 0.286, 0.858, 0.192, 1.024 and 0.199 ns, which the model exceeds by 14.9 to 28.7 %
(`wpulse_ones_error_pct`, recorded, no row). The six planted faults are caught
(`signoff/makeram.toml` three, `signoff/core.toml` two, `signoff/column.toml` one). The
controller's setup slack is zero because its input latches borrow time, which OpenSTA reports as
zero slack at their D pins. Against the SDC's 1.2 ns bound from CLK to the strobes, WWLEN and
FBEN keep 0.09 ns and SAE 0.15 ns at the slow Liberty (the flow's timing log in the CI run).

The write margin is Q's level through the access device with the loop open, less I2's trip
(`wpulse.write_margin_mv`). The smallest end-of-cycle gap on the macro bench is 162 ps, SAE
low to RWL low at ff; `doc/design_review.rst` has the gaps at each corner (DR-1,
DR-3). The crossings of supply, temperature and process outside the locked corners are in
`doc/design-notes.md`. Each macro run took up to 1198 s of ngspice (20.0 min) under CI's -j 7
and held 2.81 GB; each model bench run took 9.5 to 10.2 min. CI's CPU (4.24 h) and time (46.1
min) are over their budgets of 3.5 h and 45 min, and the model bench over its 5 minutes; these
and a crossing that signoff cannot run are on `signoff/pending`. The pins bench, the macro's
sequence with its inputs at exactly the setup and hold limits at the pins, read 512 of 512 bits
at ss 1.6 V -40 C (`signoff sim` at 2944e45, ext; R-9). The commits after that run change only
README.md, doc/, `signoff/pending`, a comment in cells/ctrl_time.spice and
tests/test_ctrl_time.py (one pass over the subcircuit, the same checks; `make test` passes).

## Layout

The core is 91.645 um wide and 58.165 um tall, 5,330.5 um2 or 20.82 um2 a bit against the
architecture's 21 (signoff's `core.area_um2`, from `signoff run signoff/core.toml`); the array's
bitcell tile alone is 12.3 um2. Sixteen columns sit at the 4.55 um pitch in one orientation,
bit 0 next to the decoder at the left and bit 15 next to the detector at the right. Each row's
WWL, FB and RWL cross the array on met1 and each column's WBL, RBL, VSS and VDDA run down it on
met2. The column strobes (WDEN, WPRE_B, PRE_B, SAE) cross the column periphery on met3 to the
left edge, where the address, the row enables and ROWS_LOW also leave; DL and Q leave at each
column's foot on met2. VDDA is strapped on met3 over the dummy row.

![The core: the decoder at the left, 16 columns of 16 rows and a dummy row, the column periphery along the bottom, the detector at the top right](doc/core.png)

| block | size | what is in it |
|---|---|---|
| column | 4.55 by 58.17 um | 16 bitcell tiles (4.55 by 2.70 um), a dummy tile on top whose WBL is strapped to VSS and whose bitlines stop short of its edges, and 11.77 um of write driver, precharge and keeper, sense and output latch |
| decoder | 14.92 by 57.88 um | a row driver tile at the 2.70 um pitch for each row and the dummy row, and two predecoders below them |
| detector | 3.925 by 7.10 um | the NOR3 of the dummy row's far ends and its buffer to ROWS_LOW |
| core | 91.645 by 58.165 um | decoder, 16 columns, detector; 3,723 transistors after extraction |

![The drawn column, turned a quarter to the left: the periphery at the right end](doc/column.png)

![The periphery and the first two rows](doc/column_bottom.png)

The pictures come from `make png` (KLayout, `tools/layout_png.py`) on the GDS files that
`make all` writes into `build/layout/`; the core's picture is of the core at 38cb296. The
drawing's choices, its failures and the two attempts at the decoder's width are in
`doc/design-notes.md` (The drawn core).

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
1.5 ns before and 0.3 ns after CLK's at the pins (prints `bits_ok`; 16 minutes on one thread at ss):

    signoff sim signoff/makeram.toml pins --corner ss --at vdd=1.6 --at temp=-40 -j 1 --out build/sim/pins

The datasheet's curves (`doc/butterfly.png`, `doc/access.png`, `doc/write1_fs.png`):

    make plots

The layouts (`make all` builds them): the column, the decoder and detector, the core, and the
pictures:

    make layout
    make rows
    make core
    make png

`cells/column_sch.spice` is the drawn column's wire loads on a schematic column, generated from
the column's extraction; no macro bench places it, and the wpulse benches copy its row and
bitline loads. After a change to `layout/column.tcl` or `cells/column.spice`, regenerate and
commit it (signoff's rebuilt check holds the committed file equal to the extraction):

    make column_sch

CI (`.ci/run`) installs what it uses, builds, runs `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

## Files

| folder | what |
|---|---|
| `cells/` | one SPICE subcircuit a block: bitcell, wdrv, rblpre, sense, olatch, column (16 bitcells, the dummy cell and the periphery, as drawn), column_sch (generated by `tools/column_sch.py`: the schematic column with the drawn wire loads, which the wpulse benches copy), predec, rowdrv, decoder (two predec, 16 rowdrv and the dummy row's), detector (the far end's NOR3 and buffer), core (as drawn, no wire loads), ctrl_time (kit cells by name, with the wire loads between them), ctrl (d_cosim and ctrl_time), makeram (the macro) |
| `layout/` | `draw.tcl`: the drawing procedures the scripts share; `column.tcl`: the column's layout (`make layout` writes `build/layout/column.gds`); `rows.tcl`: the row driver tile, predecoder, decoder and far-end detector (`make rows` writes `build/layout/decoder.gds` and `detector.gds`); `core.tcl`: the core, 16 columns between the decoder and the detector (`make core`); each one Magic Tcl script on the kit's device generators |
| `ctrl/` | the controller's SystemVerilog: ctrl (top), ctrl_seq, ctrl_seq_cosim (d_cosim wrapper), ctrl_time (kit cells by name) |
| `model/` | `makeram_model.sv` (the timed model: makeram_model with the controller, makeram_core), `makeram_model_tb.sv` (the model's figures for the model bench), `params/` (parameter files, copied from the model bench's runs) |
| `flow/` | the controller's OpenROAD flow: `config.mk`, `constraint.sdc`, `ctrl_flow.sh` |
| `benches/` | ngspice decks: macro, access, wpulse, snm, rbl, standby, retention (sign-off), ctrl_order (the controller alone: its two rows), rwl (the core alone: its row in `signoff/core.toml`), decoder (the decoder alone), access_rows (every row read with every Q falling: the bound over the rows), drive (device on-current at a corner), pins (the macro with its inputs at the setup and hold limits at its pins), plot_write1 (a curve); `model/` (the model bench's block runs and references); `harness.spice` (the input buffers) and `dut.spice` (the controller, the core and the Q loads); `stim/` (generated by `tools/pattern.py`); the controller's testbenches `ctrl_reset_tb.sv` and `ctrl_bench_tb.sv` |
| `tools/` | measurement code: the SNM butterfly extractor (`snm.py`), the access-time probe with Q's first change (`access.py`), the bit count (`bits.py`), the input latches' lead after a write (`latch.py`); the benches' sequences (`pattern.py`), the schematic column's generator (`column_sch.py`), the wire-corner crossing on the extracted core (`wire_corner.py`), the layout pictures (`layout_png.py`); the model bench (`model_bench.py`); the datasheet's curves (`plots.py`) |
| `tests/` | pytest; `cases/` (inputs with known answers, written here; the waveforms generated by `tests/cases/make_cases.py`); `faults/` (the planted faults' patches) |
| `signoff/` | `makeram.toml` (the macro's configuration: the drawn core as a leaf, its benches, the project's rows and three planted faults), `makeram.limits.toml` (the locked limits, an exact copy), `column.toml` (the drawn column: DRC, LVS, extraction, one row, a layout fault), `core.toml` (the drawn core: DRC, LVS, extraction, one row, two layout faults), `pending` |
| `doc/` | `datasheet.md` (the user guide: pins, timing, figures at every corner, the model's use), `design-notes.md` (failures, causes, fixes; crossings; attempts at missed limits), `design_review.rst` (every review finding, its fix and its run), `core.png`, `column.png`, `column_bottom.png` (the layout, from `make png`), `rowdrv.png` (the row driver tile), `butterfly.png`, `access.png`, `write1_fs.png` (from `make plots`) |
