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
                 edge k                                   edge k+1
 CLK     _______/''''''''''''''''''''''\____________________/''''''''''
 EN WE A D ==X== valid ==X======== may change ===========X== valid ==X===
             |<- 1.5 ->|<0.3>|
 Q (read) ===============X=== word A of edge k, held until the next read ===
                |<-t_acc->|
```

Inputs may change freely outside the setup and hold window. The testbenches drive the
complement of the next value from 0.3 ns after each rising edge until 1.5 ns before the next.
A clock high phase much shorter than 5 ns is not supported: the controller ends a write only
after the dummy row reports its word lines low, and with a phase shorter than the word lines'
rise (about 0.5 ns at tt) the write drivers are released before the row has risen.

## Operation

While CLK is high, a read raises the row's RWL and opens the output latch (SAE), and a write
lowers the row's FB, raises its WWL and enables the write drivers (WDEN). At the falling edge
the steps follow in a fixed order: SAE falls on the undelayed clock, then WWL and RWL fall, then
FB rises (its driver chain is one stage longer). The dummy row at the far end of the word lines
reports its lines low (ROWS_LOW), and only then does WDEN fall, the bitline precharge turn on and
the input latches open. While CLK is low the bitlines are precharged and the address settles
through the predecoders.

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

@@CHARACTERISTICS@@

## Curves

![Hold butterfly at ff, 1.6 V, 85 C](butterfly.png)

The hold butterfly of the nominal cell at its worst condition, ff at 1.6 V and 85 C, with the
largest square of each lobe (snm bench, sch).

![Read access at ss, 1.6 V, -40 C](access.png)

A read of a one and a read of a zero at bit 15, from CLK through SAE and RWL to RBL, SO and Q
(access bench at ss, 1.6 V, -40 C, ext).

![Write of a one at fs, 1.6 V, -40 C](write1_fs.png)

A write of a one at the kit's fs corner, 1.6 V, -40 C, with the full 4.5 ns pulse: Q rises
through the access device to about 0.82 V, I2 flips, and the cell is full-rail well before FB
returns (plot_write1 bench, sch).

`make plots` runs the three benches (`tools/plots.py`) and redraws these pictures.

## Layout

One column (bit 15) is drawn: 4.55 um wide and 55.47 um tall, 252.4 um2, which is 15.8 um2 a
bit (`signoff run signoff/column.toml`, DRC and LVS clean). Its bitcell tile is 4.55 by 2.70 um.
WBL, RBL, VSS and VDDA run down the column on met2, each row's WWL, FB and RWL cross it on
met1, and the periphery's controls (DL, WDEN, WPRE_B, PRE_B, SAE) cross it on met3, so that
columns placed side by side join them. Q leaves at the bottom edge on met2. The cell's NMOS
are nfet_01v8_lvt under one implant over the tile's N row.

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
| column, column_sch | WWL0..15 FB0..15 RWL0..15 DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS |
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
