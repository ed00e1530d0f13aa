* A two-row column in the form of the extracted netlist
.subckt column WWL0 WWL1 FB0 FB1 RWL0 RWL1 WBL RBL VDDA VSS
X0 xc1_q WWL1 WBL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.5
X1 xc0_q WWL0 WBL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.5
C0 xc1_q xc1_qb 2e-16
C1 WWL1 xc1_q 9e-17
C2 xc0_q xc1_q 3e-17
C3 xc0_q xc0_qb 2e-16
C4 FB1 WWL1 5e-16
C5 WWL1 WBL 1.2e-16
C6 WWL0 FB0 5e-16
.ends column

.subckt bitcell WWL FB RWL WBL RBL VDDA VSS
XMA WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends bitcell
