* sense: single-ended RBL sense, a skewed inverter.
*
* Ports: RBL SO VDD VSS
*   RBL  read bitline (precharged high)
*   SO   sense output: low while RBL is above the trip, high once a read stack has pulled RBL
*        below it. Drives the keeper gate (rblpre) and the output latch (olatch).
* Polarity: RBL high (stored 1) -> SO low; RBL discharged (stored 0) -> SO high.
* Skew: strong pull-up, weak (long) pull-down. In this kit the pfet_01v8 threshold bounds the trip
* near VDD less |Vtp|, so the skew buys little height: the trip is about 0.44 (sf, ss cold, 1.6 V)
* to 0.64 (ff, fs hot, 1.95 V) of VDD, well under the 0.75 VDD ceiling of the RBL margin row.
* Speed does not need more: one read stack takes 30 fF to this trip in about 0.15 ns at tt.
.subckt sense RBL SO VDD VSS
XMP1 SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up: the rising SO edge is the read path (olatch, keeper gate)
XMN1 SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down (long L): raises the trip; only restores SO in precharge
.ends sense
