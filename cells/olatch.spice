* Inverting output latch, Q = not SO
.subckt olatch SO SAE Q VDD VSS
* Invert SAE
XMN1 saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ SAE inverter: drives two gates
XMP1 saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
* Pass SO -> n1 while SAE is high: clocked inverter
XMP2 a1 SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26  $ data pull-up (Q rising: SO falling, precharge case), stack of two
XMP3 n1 saeb a1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.126 pd=2.26 ps=1.98  $ enable partner; L 0.2: off in standby, for its leakage
XMN3 n1 SAE a2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98  $ enable partner; the read-a-0 edge, 2x for the stack
XMN2 a2 SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26  $ data pull-down (SO rising: a stored 0 read)
* Invert n1 -> n2
XMN4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ internal inverter: drives feedback and output stage
XMP4 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N; L 0.2: off in standby, for its leakage
* Hold n1 while SAE is low: feedback clocked inverter n2 -> n1, minimum
XMP5 b1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ hold pull-up, minimum; L 0.2: off in standby, for its leakage
XMP6 n1 SAE b1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ on while SAE low
XMN6 n1 saeb b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ on while SAE low
XMN5 b2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ hold pull-down, minimum
* Drive Q: output inverter n2 -> Q
XMN7 Q n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output: a kit inverter and the route to the pin, tens of fF
XMP7 Q n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x N; L 0.2: off in standby, for its leakage
.ends olatch
