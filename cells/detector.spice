* Far-end detector
* ROWS_LOW is high once the dummy row's lines are back in hold past bit 15: WWLD and RWLD low
* and FBD high.
.subckt detector WWLD RWLD FBD ROWS_LOW VDD VSS
* sense FB
XMN1 fbn FBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum N ...
XMP1 fbn FBD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ... 3x P: trip above mid-rail, so FB must be well up before fbn falls
* NOR3 of WWLD, RWLD and fbn
XMN2 rlb WWLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: one gate load on each dummy line
XMN3 rlb RWLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMN4 rlb fbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMP2 rlb fbn np1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.189 pd=3.1 ps=2.82  $ series P, 3x minimum; fbn (settles last) at the output end
XMP3 np1 RWLD np2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.189 as=0.189 pd=2.82 ps=2.82  $ series
XMP4 np2 WWLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.189 as=0.3654 pd=2.82 ps=3.1  $ series; the weak stack trips low, so WWLD and RWLD must be near VSS
* buffer ROWS_LOW back to the controller
XMN5 rlx rlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMP5 rlx rlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
XMN6 ROWS_LOW rlx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage: the return wire across the array and a few gates
XMP6 ROWS_LOW rlx VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x N
.ends detector
