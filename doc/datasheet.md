# makeram datasheet

makeram is a 16-word by 16-bit register file for SKY130 (sky130A). It performs one synchronous
read or write per clock cycle at up to 100 MHz, from 1.6 to 1.95 V and from -40 to 85 C, with no
trim. Its bitcell is a single-ended 8T cell with a feedback-cutting transistor: during a write
the FB line opens the cell's latch loop, so the one write bitline drives the storage node through
a wide low-threshold NMOS without fighting the opposite inverter. Reads go through a separate
two-NMOS stack onto a read bitline and never disturb the storage nodes.

You get the macro as transistor netlists, the drawn column's layout script, a timed
SystemVerilog model for your processor's simulations, and this datasheet. Every figure below
names its source: **ext** is a simulation of the macro with the drawn column extracted
(capacitance only) as bit 15 beside 15 schematic columns, **sch** a schematic block bench, and
**model** the timed model.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0] RST_N                                          VDD VDDA VSS
   |  |  |    |      |      |
 +-v--v--v----v------v------v-+ AL[3:0] DL[15:0] +-------------------------------------------+
 | ctrl: ctrl_seq             |----------------->| core                                      |
 |       ctrl_time (kit cells:|  RWLEN WWLEN     |  decoder: predec x2, rowdrv x16, dummyrow |
 |       latches, clock gates)|  FBEN WDEN SAE   |    WWL[i] RWL[i] FB[i] --> 16 columns     |
 +-------------^--------------+  PRE_B WPRE_B    |  column x16: bitcell x16, wdrv, rblpre,   |
               |      ROWS_LOW (dummy row, far end)  sense, olatch --> Q[bit]               |
               +-------------------------------- +-------------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; a cycle starts at the rising edge |
| EN | in | access enable, active high |
| WE | in | 1 writes, 0 reads (when EN is high) |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| RST_N | in | reset, active low; asserted asynchronously, released at the first rising CLK edge with RST_N high |
| Q[15:0] | out | read data; holds the last word read through writes and idle cycles |
| VDD | supply | periphery supply |
| VDDC | supply | controller supply; tie it to VDD (a pin of its own so that the macro's power can be measured without the controller) |
| VDDA | supply | array supply |
| VSS | supply | ground |

EN, WE, A and D are taken at the rising edge of CLK. The cycle of the edge that releases reset
starts no access. Memory contents are unknown at power-up and are kept through reset.

| EN | WE | cycle |
|---|---|---|
| 0 | x | idle, Q holds |
| 1 | 0 | read word A onto Q |
| 1 | 1 | write D into word A, Q holds |

## Pin timing

| parameter | value |
|---|---|
| clock period | at least 10 ns (100 MHz), high phase 5 ns |
| input setup (EN, WE, A, D to CLK rising) | 1.5 ns |
| input hold (CLK rising to EN, WE, A, D changing) | 0.3 ns |
| read access (CLK rising to Q valid) | at most 4.0 ns at the worst corner; figures below |

```
                           edge k                                  edge k+1
 CLK      ____________________/'''''''''''''''''''\___________________/'''''''''''
 EN WE A D =========X   valid       X==== may change =======X   valid       X=====
                    |<-setup->|hold>|
 Q (read)  =================================X= word A of edge k ==================
                              |<-- t_acc -->|
```

Inputs may change freely outside the setup and hold window. The testbenches drive the
complement of the next value from 0.3 ns after each rising edge until 1.5 ns before the next.
Setup is 1.5 ns and hold 0.3 ns; t_acc is the read access. The pins bench drives the macro
bench's sequence straight onto the pins with every input's 50% point exactly at these limits:
all 512 bits read right at ss 1.6 V -40 C and at ff 1.95 V -40 C, and the input latches close
35 to 55 ps after CLK (`signoff sim`, bit 15 extracted). A clock high phase much shorter than
5 ns is not supported: the controller ends a write only after the dummy row reports its word
lines low, and with a phase shorter than the word lines' rise (0.42 ns at tt, `t_clk_rwl_ns` in
model/params/tt.txt) the write drivers are released before the row has risen. The timed model
leaves such a word unknown.

## Operation

While CLK is high, a read raises the row's RWL and opens the output latch (SAE), and a write
lowers the row's FB, raises its WWL and enables the write drivers (WDEN). At the falling edge
the steps follow in a fixed order: SAE falls on the undelayed clock, then WWL and RWL fall, then
FB rises (its driver chain is one stage longer). The dummy row at the far end of the word lines
reports its lines low (ROWS_LOW), and only then do the input latches open and WDEN fall, and
then the bitline precharge turns on. While CLK is low the bitlines are precharged and the
address settles through the predecoders.

With the clock stopped low and EN low, no strobe fires, every word line is low and every FB
line is high, which is the standby state. VDDA may then be lowered for retention (below).

## Operating range

| quantity | range |
|---|---|
| VDD, VDDC | 1.6 to 1.95 V |
| VDDA | equal to VDD in operation; lowered only with the clock stopped (retention) |
| temperature | -40 to 85 C |

The corners below are: tt 1.8 V 27 C; ss and fs 1.6 V -40 C; ff and sf 1.95 V 85 C. In this
kit fs is slow NMOS with fast PMOS, and sf the reverse. ss and fs carry high wire RC, ff and sf
low.

## Characteristics

The figures come from the CI run named in README.md (`.ci/run`, which runs `signoff run` on
each configuration). Corner conditions are those of the corner unless a row says otherwise.

### Read access

Clock rise (50 %) to the last 50 % crossing of each Q, worst bit and edge, over a sequence
that makes every Q rise and fall.

| corner | access, transistors | access, model | source of the transistor figure |
|---|---|---|---|
| tt | 1.007 ns | 0.998 ns | model bench reference, ext |
| ss, -40 C | 1.624 ns (Q rising 1.070, falling 1.624) | 1.610 ns | access bench, ext |
| ss, 85 C | 1.592 ns (Q rising 0.967, falling 1.592) | | access bench, ext |
| ff | 0.778 ns | 0.766 ns | model bench reference, ext |
| fs | 1.289 ns | 1.285 ns | model bench reference, ext |
| sf | 0.889 ns | 0.881 ns | model bench reference, ext |

A read of a zero (RBL discharged, Q falling) is the slower edge in the access bench at ss and
in the model at every corner. The output latch closes 2.07 ns (ss, -40 C) and 1.91 ns (ss,
85 C) before bit 15's sense output moves again after the read (access bench, ext).

### Write pulse

The shortest word-line pulse (WWL, 50 % to 50 % at the cell) that leaves both storage nodes
within 10 % of the rails once the loop closes, the worse of writing 0 and writing 1. In a normal
cycle WWL is high for about 4.5 ns.

| condition | mean | sigma | mean + 4 sigma | source |
|---|---|---|---|---|
| ss, 1.6 V, -40 C | 0.642 ns | 0.060 ns | 0.884 ns | wpulse bench, 30 samples, sch |
| ss, 1.6 V, 85 C | 0.462 ns | 0.025 ns | 0.562 ns | wpulse bench, 30 samples, sch |
| fs, 1.6 V, -40 C | 0.728 ns | 0.102 ns | 1.136 ns | wpulse bench, 30 samples, sch |

| corner | nominal cell, model | row 15 of the drawn column | source |
|---|---|---|---|
| tt | 0.285 ns | 0.284 ns | model bench: model, ext |
| ss | 0.851 ns | 0.852 ns | model bench: model, ext |
| ff | 0.191 ns | 0.190 ns | model bench: model, ext |
| fs | 1.016 ns | 1.015 ns | model bench: model, ext |
| sf | 0.201 ns | 0.197 ns | model bench: model, ext |

### Power

VDD plus VDDA at 100 MHz, alternating checkerboard reads and writes, without the controller
(macro bench, ext).

| corner | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| power | 236.5 uW | 163.1 uW | 298.0 uW | 182.6 uW | 285.8 uW |

The controller adds 138.4 uW at the typical Liberty and 100 MHz, with an input activity of 0.5
(`make ctrl_flow`, routed).

### Standby and leakage

With the clock stopped low and EN low, at ff (1.95 V, 85 C), the macro draws 0.129 uA storing
all zeros and 0.099 uA storing all ones, of which the array draws 0.053 and 0.028 uA and the
controller 0.011 uA (standby bench, ext). The model's `LEAK_UA` for all zeros and all ones:

| corner | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| zeros | 0.0147 uA | 0.0106 uA | 0.106 uA | 0.0114 uA | 0.149 uA |
| ones | 0.0137 uA | 0.0102 uA | 0.073 uA | 0.0111 uA | 0.085 uA |

At ff the model is 18 % under the transistors' 0.129 uA for all zeros; no row binds the model's
leakage.

### Retention

With the clock stopped, VDDA may be lowered to 1.0 V for 200 ns and raised again: all 256 bits
read back correctly at tt (retention bench, ext). No lower voltage was run.

### Margins

| margin | condition | figure | source |
|---|---|---|---|
| hold SNM, mean - 4 sigma | ss, 1.6 V, -40 C | 546.8 mV (mean 587.9, sigma 10.3) | snm bench, 30 samples, sch |
| hold SNM, mean - 4 sigma | ss, 1.6 V, 85 C | 547.9 mV (mean 590.4, sigma 10.6) | snm bench, 30 samples, sch |
| hold SNM, mean - 4 sigma | ff, 1.6 V, -40 C | 486.6 mV (mean 529.1, sigma 10.6) | snm bench, 30 samples, sch |
| hold SNM, mean - 4 sigma | ff, 1.6 V, 85 C | 474.0 mV (mean 517.2, sigma 10.8) | snm bench, 30 samples, sch |
| write level above I2's trip, mean - 4 sigma | fs, 1.6 V, -40 C | 220.9 mV (mean 277.3, sigma 14.1) | wpulse bench, 30 samples, sch |
| RBL above the sense trip, worst leakage pattern | ff | 855.2 mV (trip 1.085 V) | rbl bench, ext |
| smallest end-of-cycle gap at bit 15 | tt, ss, ff, fs, sf | 190, 293, 147, 235, 179 ps | macro bench, ext |

### Controller timing

| figure | value | source |
|---|---|---|
| worst setup slack, slow and fast Liberty, 5 % derate | 0.000 ns (the input latches borrow) | `make ctrl_flow`, routed |
| worst hold slack | 0.287 ns (fast Liberty) | `make ctrl_flow`, routed |
| CLK to RWLEN, WWLEN, FBEN, SAE, slow Liberty | at most 1.07 ns, against a 1.2 ns bound | `make ctrl_flow`, routed |
| detailed-route violations | 0 | `make ctrl_flow` |

## Curves

![Hold butterfly at ff, 1.6 V, 85 C](butterfly.png)

The hold butterfly of the nominal cell at its worst condition, ff at 1.6 V and 85 C, with the
largest square of each lobe (snm bench, sch).

![Read access at ss, 1.6 V, -40 C](access.png)

Three reads at bit 15, from CLK through SAE and RWL to RBL, SO and Q: a 0 over a 1 and a 0 over a
0 in word 15, where Q pulses before it is valid, then a 1 in word 1 (access bench at ss, 1.6 V,
-40 C, ext).

![Write of a one at fs, 1.6 V, -40 C](write1_fs.png)

A write of a one at the kit's fs corner, 1.6 V, -40 C, with the full 4.5 ns pulse: Q rises
through the access device to about 0.82 V, I2 flips, and the cell is full-rail well before FB
returns (plot_write1 bench, sch).

`make plots` runs the three benches (`tools/plots.py`) and redraws these pictures.

## Layout

The column is drawn: 4.55 um wide and 58.17 um tall, 264.65 um2 (`signoff run
signoff/column.toml`, DRC and LVS clean). Its bitcell tile is 4.55 by 2.70 um, and a dummy tile
above row 15 carries the dummy word lines. WBL, RBL, VSS and VDDA run down the column on met2,
each row's WWL, FB and RWL cross it on met1, and the periphery's strobes (WDEN, WPRE_B, PRE_B,
SAE) cross it on met3, so that columns placed side by side join them. DL and Q leave at the
bottom edge on met2. The core places 16 columns between the decoder and the detector: 91.645
by 58.165 um, 5,330.5 um2 or 20.82 um2 a bit (`signoff run signoff/core.toml`, DRC and LVS
clean). The cell's NMOS are nfet_01v8_lvt under one implant over the tile's N row.

![The drawn column, turned a quarter to the left](column.png)

`make layout` writes the GDS (build/layout/column.gds) and `make png` the picture.

## Views

| view | where | use |
|---|---|---|
| transistor netlists | `cells/*.spice`, one block a file; `cells/makeram.spice` is the macro | ngspice with the sky130A models |
| drawn column | `layout/column.tcl` (Magic Tcl on the kit's device generators) | `make layout` |
| timed model | `model/makeram_model.sv`, with the controller's RTL in `ctrl/` | processor simulations in Icarus or another SystemVerilog simulator |
| model parameters | `model/params/<corner>.txt` | one file a corner, read at time 0 |
| controller flow | `flow/` (OpenROAD flow scripts, sky130_fd_sc_hd) | `make ctrl_flow` |

There is no Liberty or LEF view.

## Using the timed model

`makeram_model` has the macro's pins (without supplies) and one more output, `LEAK_UA`, a
`real` that carries the macro's leakage in uA for the stored data: the sum of each cell's
leakage for its value, plus the periphery's.

| port | direction | type |
|---|---|---|
| CLK, EN, WE, RST_N | in | wire |
| A[3:0], D[15:0] | in | wire |
| Q[15:0] | out | wire |
| LEAK_UA | out | real (uA) |

Its controller half is the real controller RTL (`ctrl/ctrl.sv`, `ctrl_seq.sv`, `ctrl_time.sv`)
on the kit cells' own Verilog, at zero delay. Its core half answers the strobes with the delays
of the path at bit 15, read from a parameter file: clock to RWL, then RBL to the sense trip and
the latch to Q (a read of a zero), clock to SAE and the latch to Q (a read of a one), clock to
WWL and FB, the shortest WWL pulse that the cell needs, and the end-of-cycle delays to
ROWS_LOW. A word written with a pulse shorter than the cell needs, or while a strobe is out of
order (WBL precharged, WDEN released or FB back high while WWL is still high, the address
latches reopening while a row is on), becomes unknown (X). A read whose precharge returns while
the output latch is still open leaves the bits that read 0 unknown.

Compile and run it with Icarus, for example:

    V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o sim.vvp -s your_tb \
        $V/primitives.v $V/sky130_fd_sc_hd.v ctrl/ctrl.sv ctrl/ctrl_seq.sv ctrl/ctrl_time.sv \
        model/makeram_model.sv your_tb.sv
    vvp sim.vvp +makeram_params=model/params/tt.txt

The model stops with an error if the parameter file is missing, unreadable, lacks a parameter
or names an unknown one. Its timescale is 1 ns / 1 ps. The parameter files were written by the
model bench (`tools/model_bench.py`) from block runs on transistors at each corner. The
controller's testbench (`benches/ctrl_bench_tb.sv`, `make ctrl_bench`) is a worked example of
random traffic against a reference memory.

## Blocks

The macro is built from these blocks, one SPICE subcircuit a file in `cells/`.

| block | ports, in order |
|---|---|
| bitcell | WWL FB RWL WBL RBL VDDA VSS |
| wdrv | WBL DL WDEN WPRE_B VDD VSS |
| rblpre | RBL PRE_B SO VDD |
| sense | RBL SO VDD VSS |
| olatch | SO SAE Q VDD VSS |
| column, column_sch | WWL0..15 FB0..15 RWL0..15 WWLD FBD RWLD DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS |
| predec | A1 A0 P0 P1 P2 P3 VDD VSS |
| rowdrv | PA PB RWLEN WWLEN FBEN WWL RWL FB VDD VSS |
| dummyrow | RWLEN WWLEN ROWS_LOW VDD VSS |
| decoder | AL3..0 RWLEN WWLEN FBEN WWL0..15 RWL0..15 FB0..15 ROWS_LOW VDD VSS |
| core | AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B ROWS_LOW Q0..15 VDD VDDA VSS |
| ctrl_time | CLK RD_REQ WR_REQ A3..0 D0..15 ROWS_LOW AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS |
| ctrl | CLK EN WE A3..0 D0..15 RST_N ROWS_LOW AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS |
| makeram | CLK EN WE A3..0 D0..15 RST_N Q0..15 VDD VDDC VDDA VSS |

The internal strobes are active high except the precharges PRE_B (read bitline) and WPRE_B
(write bitline). Data keep their polarity end to end: D = 1 drives WBL high and stores q = 1,
qb = 0; on a read the stack stays off, RBL stays high, the sense output SO stays low and the
inverting output latch gives Q = 1.
