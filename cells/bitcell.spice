* 8T bitcell with feedback cut
* FB low opens I1's pull-down during a write, so a one passed through the NMOS access meets
* no pull-down and flips the low-skewed I2. In hold both nodes sit at full rail.
* Every NMOS of the cell is lvt: one implant covers the tile's N row, because an edge between
* gates 0.44 um apart cannot meet the implant's enclosure and spacing rules.
.subckt bitcell WWL FB RWL WBL RBL VDDA VSS
* write access
* The kit's lvt threshold falls as L grows: at L 0.5 q passes about 70 mV higher at ss
* -40 C than at L 0.15.
XMA WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ access: q to about 0.95 V in a 4.5 ns pulse at fs -40 C 1.6 V
* I2, skewed low
* The pull-down is two 0.42 um fingers, as drawn; the kit's models are binned by width, and
* two fingers are weaker than one 0.84 um device. lvt: a one at fs -40 C 1.6 V is written
* in 0.61 ns nominal against 1.53 ns with nfet_01v8 fingers.
XMN2A qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ pull-down with XMN2B: sets I2's low trip
XMN2B VSS q qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ second finger
XMP2 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up (long L): low trip, low off leakage
* I1 and the feedback cut
XMP1 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up: loses to the access on a write of 0; long L for leakage
XMN1 q qb nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ I1 pull-down, minimum: holds q=0 against access leakage
XMF nf FB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ feedback cut: off while FB is low during a write; minimum
* read stack
XMR1 RBL RWL nr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14  $ read access, minimum: small RBL junction; stack still discharges 30 fF well inside 1 ns
XMR2 nr qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42  $ read driver (gate qb), minimum
.ends bitcell
