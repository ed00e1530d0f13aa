* bitcell: single-ended 8T register-file cell with a feedback-cutting (FB) device.
*
* Ports: WWL FB RWL WBL RBL VDDA VSS
*   WWL   write word line: gate of the lvt access device (WBL to q), high during a write
*   FB    feedback gate, in series with I1's pull-down: high in hold and read, LOW during a write
*   RWL   read word line: top of the read stack, high during a read
*   WBL   write bitline (single-ended)
*   RBL   read bitline (precharged high; discharged by the stack when qb is high)
*   VDDA  array supply; VSS ground
*
* Storage: I1 (input qb, output q: XMP1, XMN1 + XMF) and I2 (input q, output qb: XMP2, XMN2).
* Internal nodes (probed by benches as v(X.q), v(X.qb)): q, qb; nf (I1 pull-down to FB device),
* nr (read stack middle).
* Polarity: D=1 drives WBL high, q=1, qb=0: the read stack is off and RBL stays high.
*           D=0: q=0, qb=1: the stack discharges RBL while RWL is high.
*
* Write: FB low opens I1's pull-down, so a one passed through the NMOS access (q reaches only
* VDDA less the lvt threshold) meets no pull-down; I2 is skewed low (strong XMN2, weak XMP2) so
* that level flips it. A zero meets only I1's weak pull-up XMP1, which I2 turns off once q is
* below its trip. When FB closes, I1 restores q to the rail. In hold both nodes sit at full rail.
* Measured (benches wpulse, snm; 1.6 V): q passes to about 0.97 V at ss -40 C and 1.04 V at sf
* -40 C against I2 trips of about 0.63 V and 0.56 V; I2's trip is about 0.61 V at ff 85 C and
* 0.72 V at fs 85 C. Hold leakage of the whole cell at ff 85 C 1.95 V with WBL and RBL
* precharged is under 0.15 nA in the kit's models (either state), so standby does not set L here.
.subckt bitcell WWL FB RWL WBL RBL VDDA VSS
* write access: lvt for the write level; L=0.5 because the kit's lvt threshold falls as L grows
* (q passes about 70 mV higher at ss -40 C than at L=0.15; the gain flattens past L=0.5), and
* 0.6 wide to win against XMP1 on a write of 0
XMA WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ access: q to about 0.97 V in a 4.5 ns pulse at ss -40 C 1.6 V
* I2 (q -> qb), skewed low: trip 0.56 to 0.72 V over the corners at 1.6 V, under the write level
XMN2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x strong pull-down: sets I2's low trip
XMP2 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up (long L): low trip, low off leakage
* I1 (qb -> q): pull-down through the FB device
XMP1 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: loses to the access on a write of 0; long L for leakage
XMN1 q qb nf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ I1 pull-down, minimum: holds q=0 against access leakage
XMF nf FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ feedback cut: off while FB is low during a write; minimum
* read port: two nfet in series, RWL device at RBL, qb device at VSS
XMR1 RBL RWL nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ read access, minimum: small RBL junction; stack still discharges 30 fF well inside 1 ns
XMR2 nr qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ read driver (gate qb), minimum
.ends bitcell
