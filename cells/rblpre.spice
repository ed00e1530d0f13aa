* RBL precharge and half keeper
.subckt rblpre RBL PRE_B SO VDD
XMP1 RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge: about 30 fF to the rail in well under the low phase; small for RBL load
XMP2 RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half keeper, on while SO is low, weak (long L): microamps against nanoamps of stack leakage, a small fraction of one read stack
.ends rblpre
