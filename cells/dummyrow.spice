* Dummy row and far-end detector
* Every strobe fires this row, which carries a row's load and sits past bit 15, so
* ROWS_LOW never rises before a real row is back in hold.
.subckt dummyrow RWLEN WWLEN ROWS_LOW VDD VSS
XDRV VDD VDD RWLEN WWLEN WWLEN wwl rwl fb VDD VSS rowdrv
* 16 cells of a row: gate loads on wwl, rwl and fb
XC0 wwl fb rwl VSS rbld VDD VSS bitcell
XC1 wwl fb rwl VSS rbld VDD VSS bitcell
XC2 wwl fb rwl VSS rbld VDD VSS bitcell
XC3 wwl fb rwl VSS rbld VDD VSS bitcell
XC4 wwl fb rwl VSS rbld VDD VSS bitcell
XC5 wwl fb rwl VSS rbld VDD VSS bitcell
XC6 wwl fb rwl VSS rbld VDD VSS bitcell
XC7 wwl fb rwl VSS rbld VDD VSS bitcell
XC8 wwl fb rwl VSS rbld VDD VSS bitcell
XC9 wwl fb rwl VSS rbld VDD VSS bitcell
XC10 wwl fb rwl VSS rbld VDD VSS bitcell
XC11 wwl fb rwl VSS rbld VDD VSS bitcell
XC12 wwl fb rwl VSS rbld VDD VSS bitcell
XC13 wwl fb rwl VSS rbld VDD VSS bitcell
XC14 wwl fb rwl VSS rbld VDD VSS bitcell
XC15 wwl fb rwl VSS rbld VDD VSS bitcell
* row wire: 16 times one drawn column's share (cells/column_sch.spice)
CWWL wwl VSS 24.2f
CRWL rwl VSS 20.4f
CFB fb VSS 23.9f
* ROWS_LOW = (WWL low) and (RWL low) and (FB high), sensed at the far end: NOR3(wwl, rwl, fbn)
XMN1 fbn fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ FB sense inverter, minimum N ...
XMP1 fbn fb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ... 3x P: trip above mid-rail, so FB must be well up before fbn falls
XMN2 rlb wwl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR3, minimum N: one gate load on each dummy line
XMN3 rlb rwl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMN4 rlb fbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMP2 rlb fbn np1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.189 pd=3.1 ps=2.82  $ NOR3 series P, 3x minimum; fbn (settles last) at the output end
XMP3 np1 rwl np2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.189 as=0.189 pd=2.82 ps=2.82  $ series
XMP4 np2 wwl VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.189 as=0.3654 pd=2.82 ps=3.1  $ series; the weak stack trips low, so WWL and RWL must be near VSS
* buffer: two inverters drive ROWS_LOW to the controller (about 10 fF)
XMN5 rlx rlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMP5 rlx rlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x N
XMN6 ROWS_LOW rlx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage, fan-out about 3
XMP6 ROWS_LOW rlx VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x N
.ends dummyrow
