# makeram datasheet

makeram is a 16-word by 16-bit register file for SKY130 (sky130A). It performs one synchronous
read or write per clock cycle at up to 100 MHz, from 1.6 to 1.95 V and from -40 to 85 C, with no
trim. Its bitcell is a single-ended 8T cell with a feedback-cutting transistor: during a write
the FB line opens the cell's latch loop, so the one write bitline drives the storage node through
a wide low-threshold NMOS without fighting the opposite inverter. Reads go through a separate
two-NMOS stack onto a read bitline and never disturb the storage nodes.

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
starts no access.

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
| read access (CLK rising to Q valid) | at most 4.0 ns at the worst corner |

Inputs may change freely outside the setup and hold window. The testbenches drive the
complement of the next value from 0.3 ns after each rising edge until 1.5 ns before the next.

## Operating range

| quantity | range |
|---|---|
| VDD, VDDC | 1.6 to 1.95 V |
| VDDA | equal to VDD in operation; the retention figure is for VDDA lowered with the clock stopped |
| temperature | -40 to 85 C |

## Layout

One column (bit 15) is drawn: 4.55 um wide and 55.47 um tall, 252.4 um2, which is 15.8 um2 a
bit (`signoff run signoff/column.toml`, DRC and LVS clean). Its bitcell tile is 4.55 by 2.70 um.
WBL, RBL, VSS and VDDA run down the column on met2, each row's WWL, FB and RWL cross it on
met1, and the periphery's controls (DL, WDEN, WPRE_B, PRE_B, SAE) cross it on met3, so that
columns placed side by side join them. Q leaves at the bottom edge on met2.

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

## Cycle

While CLK is high, a read raises the row's RWL and opens the output latch (SAE), and a write
lowers the row's FB, raises its WWL and enables the write drivers (WDEN). At the falling edge
the steps follow in a fixed order: SAE falls on the undelayed clock, then WWL and RWL fall, then
FB rises (its driver chain is one stage longer). The dummy row at the far end of the word lines
reports its lines low (ROWS_LOW), and only then does WDEN fall, the bitline precharge turn on and
the input latches open. While CLK is low the bitlines are precharged and the address settles
through the predecoders.

With the clock stopped low and EN low, no strobe fires, every word line is low and every FB
line is high, which is the standby state.
