* Row driver
* FB's chain is one stage longer than WWL's, so FB returns high only after WWL has fallen.
* Every PMOS is at L 0.2 for standby leakage at ff 85 C.
.subckt rowdrv PA PB RWLEN WWLEN FBEN WWL RWL FB VDD VSS
* row select: sel = PA and PB
XMN1 selb PA ns1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ select NAND2, static (address settles in the low phase): minimum
XMN2 ns1 PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ minimum, keeps the 16 leakage of the rows low
XMP1 selb PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; the select path is off the strobe path
XMP2 selb PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMN3 sel selb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ select inverter: drives three NAND2 inputs
XMP3 sel selb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N for a balanced trip
* RWL = sel and RWLEN
XMN4 rwlb RWLEN nr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98  $ RWLEN on top (arrives last; node nr1 already low): 2x for the series stack
XMN5 nr1 sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26  $ series partner
XMP4 rwlb RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls rwlb up when RWLEN falls: RWL end
XMP5 rwlb sel VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds unselected rows off
XMN6 RWL rwlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ RWL pull-down: 16 x 0.42/0.15 gates + 20 fF wire, about 33 fF
XMP6 RWL rwlb VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ RWL pull-up: the read strobe edge (0.6 ns budget at ss) into 33 fF, 3x N at L 0.2
* WWL = sel and WWLEN
XMN7 wwlb WWLEN nw1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3  $ WWLEN on top; series stack 2x, stage effort about 3
XMN8 nw1 sel VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58  $ series partner
XMP7 wwlb WWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ wwlb rise, so WWL falls early at the end of a write
XMP8 wwlb sel VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds unselected rows off
XMN9 WWL wwlb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ WWL pull-down: 16 x 0.6/0.5 lvt gates + 24 fF wire, about 66 fF; wide so WWL is down before FB rises
XMP9 WWL wwlb VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ WWL pull-up: the write start into 50 fF, not the critical edge
* FB = not (sel and FBEN), one stage longer than WWL
XMN10 fbb FBEN nf1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58  $ FBEN on top; drives only the middle inverter
XMN11 nf1 sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86  $ series partner
XMP10 fbb FBEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ fbb rise at the end of a write
XMP11 fbb sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ holds unselected rows high on FB
XMN12 fbx fbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ extra stage: FB returns high after WWL falls; L 0.3 holds the gap over 50 ps at ff
XMP12 fbx fbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
XMN13 FB fbx VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ FB pull-down: opens the loops of the cells at the write start, about 37 fF
XMP13 FB fbx VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ FB pull-up: weak on purpose, so FB rises after WWL has fallen
.ends rowdrv
