* dummyrow: a row driver that every strobe selects, loaded like a row, with a far-end detector.
*
* Ports: RWLEN WWLEN ROWS_LOW VDD VSS
*   RWLEN, WWLEN  the decoder's read and write strobes (the same nets as the real rows see)
*   ROWS_LOW      high when the dummy row's far-end WWL and RWL are low AND its FB is high again;
*                 low while any of them is active. Goes to the controller, which waits for it before
*                 it ends the write drive and starts precharge.
* The driver is a rowdrv with PA = PB = VDD and FBEN = WWLEN, so it fires on every read (RWL) and
* every write (WWL and FB) exactly as the selected row does. Its load is a row's: 16 real bitcells
* (WBL tied to VSS, so a write leaves them holding 0 and no access leaks; RBL on a node of their own,
* rbld) and 16 x 0.5 fF of wire on each of WWL, RWL and FB. It sits at the far end (bit 15) of the
* word lines, and the detector reads the lines there, plus one gate each; so ROWS_LOW rises no
* earlier than any real row is back in hold, at any corner.
* Internal nodes (probed as v(x.wwl), v(x.rwl), v(x.fb)): wwl, rwl, fb, fbn, rlb.
* Every pfet is at L = 0.2: at ff 1.95 V 85 C the kit's pfet_01v8 leaks about 49 nA/um at L 0.15
* against 0.13 nA/um at L 0.2 (62 against 99 uA/um on at ss), and the periphery's standby share
* is 1.0 uA. The nfets stay at L 0.15 (under 0.05 nA/um at ff 85 C).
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
* estimated wire of a row: 16 column pitches of 3.0 um, 0.5 fF each, per line (goes away when drawn)
CWWL wwl VSS 8f
CRWL rwl VSS 8f
CFB fb VSS 8f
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
