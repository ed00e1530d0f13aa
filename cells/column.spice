* column: one bit of the register file: 16 bitcells, write driver, RBL precharge and keeper,
* sense inverter and output latch, with the estimated wire loads of the undrawn column.
*
* Ports: WWL0..WWL15 FB0..FB15 RWL0..RWL15 DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS
*   WWLi, FBi, RWLi  row i's write word line, feedback gate (low during a write), read word line
*   DL      write data; WDEN write enable; WPRE_B WBL precharge (active low)
*   PRE_B   RBL precharge (active low); SAE output latch enable (transparent while high)
*   Q       data output (olatch), into the next stage
*   RBL, WBL  the bitlines, ports for probing
*   VDD     periphery supply (wdrv, rblpre, sense, olatch); VDDA array supply (bitcells); VSS
* Polarity, end to end: D=1, WBL high, q=1, qb=0, read stack off, RBL stays high, SO low, Q=1.
*   A stored 0: qb=1, the stack discharges RBL during RWL, SO rises, Q=0.
* Internal nodes: SO (sense output); cells xc0..xc15 (v(X.xcI.q)).
* Wire loads (estimates, removed once the column is drawn): 6 fF on each bitline over the
* column's planned height (16 cells); 0.5 fF on each of the 48 word lines, this column's
* 3.0 um share of a row's wire.
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DL WDEN WPRE_B PRE_B SAE Q RBL WBL VDD VDDA VSS
Xc0 WWL0 FB0 RWL0 WBL RBL VDDA VSS bitcell
Xc1 WWL1 FB1 RWL1 WBL RBL VDDA VSS bitcell
Xc2 WWL2 FB2 RWL2 WBL RBL VDDA VSS bitcell
Xc3 WWL3 FB3 RWL3 WBL RBL VDDA VSS bitcell
Xc4 WWL4 FB4 RWL4 WBL RBL VDDA VSS bitcell
Xc5 WWL5 FB5 RWL5 WBL RBL VDDA VSS bitcell
Xc6 WWL6 FB6 RWL6 WBL RBL VDDA VSS bitcell
Xc7 WWL7 FB7 RWL7 WBL RBL VDDA VSS bitcell
Xc8 WWL8 FB8 RWL8 WBL RBL VDDA VSS bitcell
Xc9 WWL9 FB9 RWL9 WBL RBL VDDA VSS bitcell
Xc10 WWL10 FB10 RWL10 WBL RBL VDDA VSS bitcell
Xc11 WWL11 FB11 RWL11 WBL RBL VDDA VSS bitcell
Xc12 WWL12 FB12 RWL12 WBL RBL VDDA VSS bitcell
Xc13 WWL13 FB13 RWL13 WBL RBL VDDA VSS bitcell
Xc14 WWL14 FB14 RWL14 WBL RBL VDDA VSS bitcell
Xc15 WWL15 FB15 RWL15 WBL RBL VDDA VSS bitcell
Xwd WBL DL WDEN WPRE_B VDD VSS wdrv
Xpre RBL PRE_B SO VDD rblpre
Xsa RBL SO VDD VSS sense
Xol SO SAE Q VDD VSS olatch
* estimated wire loads
Crbl RBL VSS 6f  $ RBL wire over 16 cells
Cwbl WBL VSS 6f  $ WBL wire over 16 cells
Cwwl0 WWL0 VSS 0.5f  $ row wire, one column pitch
Cfb0 FB0 VSS 0.5f  $ row wire, one column pitch
Crwl0 RWL0 VSS 0.5f  $ row wire, one column pitch
Cwwl1 WWL1 VSS 0.5f  $ row wire, one column pitch
Cfb1 FB1 VSS 0.5f  $ row wire, one column pitch
Crwl1 RWL1 VSS 0.5f  $ row wire, one column pitch
Cwwl2 WWL2 VSS 0.5f  $ row wire, one column pitch
Cfb2 FB2 VSS 0.5f  $ row wire, one column pitch
Crwl2 RWL2 VSS 0.5f  $ row wire, one column pitch
Cwwl3 WWL3 VSS 0.5f  $ row wire, one column pitch
Cfb3 FB3 VSS 0.5f  $ row wire, one column pitch
Crwl3 RWL3 VSS 0.5f  $ row wire, one column pitch
Cwwl4 WWL4 VSS 0.5f  $ row wire, one column pitch
Cfb4 FB4 VSS 0.5f  $ row wire, one column pitch
Crwl4 RWL4 VSS 0.5f  $ row wire, one column pitch
Cwwl5 WWL5 VSS 0.5f  $ row wire, one column pitch
Cfb5 FB5 VSS 0.5f  $ row wire, one column pitch
Crwl5 RWL5 VSS 0.5f  $ row wire, one column pitch
Cwwl6 WWL6 VSS 0.5f  $ row wire, one column pitch
Cfb6 FB6 VSS 0.5f  $ row wire, one column pitch
Crwl6 RWL6 VSS 0.5f  $ row wire, one column pitch
Cwwl7 WWL7 VSS 0.5f  $ row wire, one column pitch
Cfb7 FB7 VSS 0.5f  $ row wire, one column pitch
Crwl7 RWL7 VSS 0.5f  $ row wire, one column pitch
Cwwl8 WWL8 VSS 0.5f  $ row wire, one column pitch
Cfb8 FB8 VSS 0.5f  $ row wire, one column pitch
Crwl8 RWL8 VSS 0.5f  $ row wire, one column pitch
Cwwl9 WWL9 VSS 0.5f  $ row wire, one column pitch
Cfb9 FB9 VSS 0.5f  $ row wire, one column pitch
Crwl9 RWL9 VSS 0.5f  $ row wire, one column pitch
Cwwl10 WWL10 VSS 0.5f  $ row wire, one column pitch
Cfb10 FB10 VSS 0.5f  $ row wire, one column pitch
Crwl10 RWL10 VSS 0.5f  $ row wire, one column pitch
Cwwl11 WWL11 VSS 0.5f  $ row wire, one column pitch
Cfb11 FB11 VSS 0.5f  $ row wire, one column pitch
Crwl11 RWL11 VSS 0.5f  $ row wire, one column pitch
Cwwl12 WWL12 VSS 0.5f  $ row wire, one column pitch
Cfb12 FB12 VSS 0.5f  $ row wire, one column pitch
Crwl12 RWL12 VSS 0.5f  $ row wire, one column pitch
Cwwl13 WWL13 VSS 0.5f  $ row wire, one column pitch
Cfb13 FB13 VSS 0.5f  $ row wire, one column pitch
Crwl13 RWL13 VSS 0.5f  $ row wire, one column pitch
Cwwl14 WWL14 VSS 0.5f  $ row wire, one column pitch
Cfb14 FB14 VSS 0.5f  $ row wire, one column pitch
Crwl14 RWL14 VSS 0.5f  $ row wire, one column pitch
Cwwl15 WWL15 VSS 0.5f  $ row wire, one column pitch
Cfb15 FB15 VSS 0.5f  $ row wire, one column pitch
Crwl15 RWL15 VSS 0.5f  $ row wire, one column pitch
.ends column
