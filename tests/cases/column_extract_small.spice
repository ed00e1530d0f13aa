* Small extraction-like netlist with known wire capacitance, written for tests/test_column_sch.py
.subckt column WBL RBL WWL0 VSS
C0 WBL VSS 1.5f
C1 WBL RBL 0.25f
C2 RBL VSS 2e-15
C3 WWL0 VSS 300a
X0 WBL WWL0 q VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5
.ends
