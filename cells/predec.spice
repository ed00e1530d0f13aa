* 2-to-4 predecoder
* Every PMOS is at L 0.2 to keep standby leakage at ff 85 C low (49 nA/um at L 0.15,
* 0.13 nA/um at L 0.2); the predecoder settles in the low phase, so speed costs nothing.
.subckt predec A1 A0 P0 P1 P2 P3 VDD VSS
XMN1 a1b A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ complement of A1: drives two NAND2 inputs, minimum
XMP1 a1b A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
XMN2 a0b A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ complement of A0: minimum
XMP2 a0b A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
* P0 = a1b and a0b
XMN11 p0b a1b n0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58  $ NAND2 series pair, 1.5x minimum: not on the strobe path
XMN12 n0 a0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86  $ series partner
XMP11 p0b a1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMP12 p0b a0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMN13 P0 p0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ output: 4 row-select gates + 10 fF of wire, about 16 fF
XMP13 P0 p0b VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ 2x N
* P1 = a1b and A0
XMN21 p1b a1b n1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58  $ as P0
XMN22 n1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86  $ series partner
XMP21 p1b a1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMP22 p1b A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMN23 P1 p1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as P0
XMP23 P1 p1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ 2x N
* P2 = A1 and a0b
XMN31 p2b A1 n2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58  $ as P0
XMN32 n2 a0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86  $ series partner
XMP31 p2b A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMP32 p2b a0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMN33 P2 p2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as P0
XMP33 P2 p2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ 2x N
* P3 = A1 and A0
XMN41 p3b A1 n3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58  $ as P0
XMN42 n3 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86  $ series partner
XMP41 p3b A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMP42 p3b A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ parallel pull-up
XMN43 P3 p3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as P0
XMP43 P3 p3b VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ 2x N
.ends predec
