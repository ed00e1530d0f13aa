# makeram datasheet

makeram is a 16-word by 16-bit register file for SKY130 (sky130A). It performs one synchronous
read or write per clock cycle at up to 100 MHz, from 1.6 to 1.95 V and from -40 to 85 C, with no
trim. Its bitcell is a single-ended 8T cell with a feedback-cutting transistor: during a write
the FB line opens the cell's latch loop, so the one write bitline drives the storage node through
a wide low-threshold NMOS without fighting the opposite inverter. Reads go through a separate
two-NMOS stack onto a read bitline and never disturb the storage nodes.

You get the macro as transistor netlists, the layout scripts of its core, a timed
SystemVerilog model for your processor's simulations, and this datasheet. Every figure below
names its source: **ext** is a simulation of the macro with the whole core drawn and extracted
(capacitance only) and the controller's kit cells extracted from the kit's layouts, with
estimated wires between them; **ext column** is the drawn column alone, extracted; **sch** is
a schematic block bench, and **model** the timed model.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0] RST_N                                          VDD VDDA VSS
   |  |  |    |      |      |
 +-v--v--v----v------v------v-+ AL[3:0] DL[15:0] +-------------------------------------------+
 | ctrl: ctrl_seq             |----------------->| core                                      |
 |       ctrl_time (kit cells:|  RWLEN WWLEN     |  decoder: predec x2, rowdrv x16 + dummy   |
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
| read access (CLK rising to Q valid) | at most 4.0 ns at the worst corner, Q loaded by one kit inverter (sky130_fd_sc_hd__inv_1), no wire; figures below |

```
                           edge k                                  edge k+1
 CLK      ____________________/'''''''''''''''''''\___________________/'''''''''''
 EN WE A D =========X   valid       X==== may change =======X   valid       X=====
                    |<-setup->|hold>|
 Q (read)  =================================X= word A of edge k ==================
                              |<-- t_acc -->|
```

A wire on Q adds delay that the figures and the model do not carry. Inputs may change freely
outside the setup and hold window. The testbenches drive the
complement of the next value from 0.3 ns after each rising edge until 1.5 ns before the next.
Setup is 1.5 ns and hold 0.3 ns; t_acc is the read access. The pins bench drives the macro
bench's sequence straight onto the pins with every input's 50% point exactly at these limits:
all 512 bits read right at ss 1.6 V -40 C, and the input latches close 70 ps after CLK
(`signoff sim` at 2944e45, ext). Other corners were not run on this build. A clock high phase
much shorter than 5 ns is not supported: the controller ends a write only after the dummy row
reports its word lines low, and with a phase shorter than the word lines' rise (0.56 ns at tt,
`t_clk_rwl_ns` in model/params/tt.txt) the write drivers are released before the row has risen.
The timed model leaves such a word unknown.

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

The figures come from the CI run of 0b74815 (`.ci/run` on a clean clone, which runs `signoff
run` on each configuration), with each Q loaded by one kit inverter and no wire. Corner
conditions are those of the corner unless a row says otherwise.

### Read access

Clock rise (50 %) to the last 50 % crossing of each Q, worst bit and edge, over a sequence
that makes every Q rise and fall.

| corner | access, transistors | access, model | source of the transistor figure |
|---|---|---|---|
| tt | 1.168 ns | 1.151 ns | model bench reference, ext |
| ss, -40 C | 1.940 ns (Q rising 1.320, falling 1.940) | 1.906 ns | access bench, ext |
| ss, 85 C | 1.875 ns (Q rising 1.176, falling 1.875) | | access bench, ext |
| ff | 0.888 ns | 0.877 ns | model bench reference, ext |
| fs | 1.528 ns | 1.494 ns | model bench reference, ext |
| sf | 1.018 ns | 1.000 ns | model bench reference, ext |

A read of a zero (RBL discharged, Q falling) is the slower edge in the access bench at ss and
in the model at every corner. The output latch closes 2.81 ns (ss, -40 C) and 2.46 ns (ss,
85 C) before bit 15's sense output moves again after the read (access bench, ext).

### Write pulse

The shortest word-line pulse (WWL, 50 % to 50 % at the cell) that leaves both storage nodes
within 10 % of the rails once the loop closes, the worse of writing 0 and writing 1. The figures
hold for the rest of the row written 0, the word that needs the longest pulse: the other cells'
access devices then conduct, and their channel charge slows WWL. In a normal cycle WWL is high
for about 4.5 ns.

| condition | mean | sigma | mean + 4 sigma | source |
|---|---|---|---|---|
| ss, 1.6 V, -40 C | 0.873 ns | 0.067 ns | 1.143 ns | wpulse bench, 30 samples, sch |
| ss, 1.6 V, 85 C | 0.626 ns | 0.029 ns | 0.742 ns | wpulse bench, 30 samples, sch |
| fs, 1.6 V, -40 C | 0.933 ns | 0.106 ns | 1.356 ns | wpulse bench, 30 samples, sch |

| corner | nominal cell, model | row 15 of the drawn column, rest of the row 0 | the same, rest of the row 1 | source |
|---|---|---|---|---|
| tt | 0.368 ns | 0.367 ns | 0.286 ns | model bench: model, ext column |
| ss | 1.049 ns | 1.049 ns | 0.858 ns | model bench: model, ext column |
| ff | 0.238 ns | 0.238 ns | 0.192 ns | model bench: model, ext column |
| fs | 1.176 ns | 1.177 ns | 1.024 ns | model bench: model, ext column |
| sf | 0.246 ns | 0.245 ns | 0.199 ns | model bench: model, ext column |

### Power

VDD plus VDDA at 100 MHz, alternating checkerboard reads and writes, without the controller
(macro bench, ext).

| corner | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| power | 316.2 uW | 217.7 uW | 392.6 uW | 245.5 uW | 378.5 uW |

The controller adds 245.9 uW at the typical Liberty and 100 MHz, with an input activity of 0.5
(`make ctrl_flow`, routed).

### Standby and leakage

With the clock stopped low and EN low, at ff (1.95 V, 85 C), the macro draws 0.152 uA storing
all zeros and 0.132 uA storing all ones, of which the array draws 0.056 and 0.031 uA and the
controller 0.016 uA with zeros stored (standby bench, ext). The model's `LEAK_UA` for all zeros
and all ones:

| corner | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| zeros | 0.0154 uA | 0.0111 uA | 0.105 uA | 0.0128 uA | 0.151 uA |
| ones | 0.0144 uA | 0.0107 uA | 0.073 uA | 0.0125 uA | 0.087 uA |

At ff the model is 31 % under the transistors' 0.152 uA for all zeros; no row binds the model's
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
| RBL above the sense trip, worst leakage pattern | ff | 855.2 mV (trip 1.085 V) | rbl bench, ext column |
| smallest end-of-cycle gap | tt, ss, ff, fs, sf | 215, 355, 162, 265, 195 ps | macro bench, ext |
| input latches open before CLK rises, after a write | tt, ss, ff, fs, sf | 3.10, 1.53, 3.60, 2.56, 3.30 ns | macro bench, ext |

### Controller timing

| figure | value | source |
|---|---|---|
| worst setup slack, slow and fast Liberty, 5 % derate | 0.000 ns (the input latches borrow) | `make ctrl_flow`, routed |
| worst hold slack | 0.295 ns (fast Liberty) | `make ctrl_flow`, routed |
| CLK to RWLEN, WWLEN, FBEN, SAE, slow Liberty | at most 1.11 ns, against a 1.2 ns bound | `make ctrl_flow`, routed |
| detailed-route violations | 0 | `make ctrl_flow` |

## Curves

![Hold butterfly at ff, 1.6 V, 85 C](butterfly.png)

The hold butterfly of the nominal cell at its worst condition, ff at 1.6 V and 85 C, with the
largest square of each lobe (snm bench, sch).

![Read access at ss, 1.6 V, -40 C](access.png)

Three reads at bit 15, from CLK through SAE and RWL to RBL, SO and Q: a 0 over a 1 and a 0 over a
0 in word 15, where Q pulses before it is valid, then a 1 in word 1 (access bench at ss, 1.6 V,
-40 C, drawn at b44da46 on the extracted core with the controller's kit cells as the kit's
transistor netlists, where the access bench gave 1.763 ns against the 1.940 ns above).

![Write of a one at fs, 1.6 V, -40 C](write1_fs.png)

A write of a one at the kit's fs corner, 1.6 V, -40 C, with the full 4.5 ns pulse: Q rises
through the access device to about 0.82 V, I2 flips, and the cell is full-rail well before FB
returns (plot_write1 bench, sch, drawn at 9b6795c; the row's other cells take the same data,
not the zeros of the write-pulse figures).

`make plots` runs the three benches (`tools/plots.py`) and redraws these pictures.

## Layout

The core is 91.645 by 58.165 um, 5,330.5 um2 or 20.82 um2 a bit (`signoff run
signoff/core.toml`, DRC and LVS clean). Its 16 columns sit at a 4.55 um pitch in one
orientation, bit 0 next to the row decoder at the left and bit 15 next to the detector at the
right. A column holds 16 bitcell tiles of 4.55 by 2.70 um, a dummy tile above them that carries
the dummy row's word lines, and the write driver, precharge, sense and output latch below them.
Each row's WWL, FB and RWL cross the array on met1; each column's WBL, RBL, VSS and VDDA run down
it on met2. The address (AL), the row enables, the column strobes (WDEN, WPRE_B, PRE_B, SAE) and
ROWS_LOW meet the controller at the core's left edge on met3; DL and Q leave at each column's
foot on met2. The cell's NMOS are nfet_01v8_lvt under one implant over the tile's N row.

![The core: the decoder at the left, the 16 columns, the column periphery along the bottom and the detector at the top right](core.png)

`make all` writes the GDS files into build/layout/ and `make png` the picture.

## Views

| view | where | use |
|---|---|---|
| transistor netlists | `cells/*.spice`, one block a file; `cells/makeram.spice` is the macro | ngspice with the sky130A models |
| drawn core | `layout/column.tcl`, `layout/rows.tcl`, `layout/core.tcl` (Magic Tcl on the kit's device generators, with `layout/draw.tcl`) | `make all` writes `build/layout/core.gds` |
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

Its delays hold for Q loaded by one kit inverter (sky130_fd_sc_hd__inv_1), no wire. A wire on
Q adds delay that the figures and the model do not carry.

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
| column | WWL0..15 FB0..15 RWL0..15 WWLD FBD RWLD DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS |
| predec | A1 A0 P0 P1 P2 P3 VDD VSS |
| rowdrv | PA PB RWLEN WWLEN FBEN WWL RWL FB VDD VSS |
| detector | WWLD RWLD FBD ROWS_LOW VDD VSS |
| decoder | AL3..0 RWLEN WWLEN FBEN WWL0..15 RWL0..15 FB0..15 WWLD RWLD FBD VDD VSS |
| core | AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B ROWS_LOW Q0..15 VDD VDDA VSS |
| ctrl_time | CLK RD_REQ WR_REQ A3..0 D0..15 ROWS_LOW AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS |
| ctrl | CLK EN WE A3..0 D0..15 RST_N ROWS_LOW AL3..0 DL0..15 RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS |
| makeram | CLK EN WE A3..0 D0..15 RST_N Q0..15 VDD VDDC VDDA VSS |

The internal strobes are active high except the precharges PRE_B (read bitline) and WPRE_B
(write bitline). Data keep their polarity end to end: D = 1 drives WBL high and stores q = 1,
qb = 0; on a read the stack stays off, RBL stays high, the sense output SO stays low and the
inverting output latch gives Q = 1.
