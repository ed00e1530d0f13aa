* Single-ended RBL sense, a skewed inverter
.subckt sense RBL SO VDD VSS
XMP1 SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up: the rising SO edge is the read path (olatch, keeper gate); L 0.2: off in standby (RBL high), for its leakage
XMN1 SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-down (long L): raises the trip, which the kit holds near VDD less |Vtp| anyway; only restores SO in precharge
.ends sense
