* Macro under test and its loads
* The macro's two blocks as cells/makeram.spice places them, a kit inverter on each Q, and the
* blocks' levels; the loads run from vddi.

* Place the controller and the core here, not the makeram subcircuit: signoff renames a probe
* into an extracted cell (xcore.xcol15.so to xcore.xcol15_so) only below an instance at the
* deck's top level whose line names the cell, so the core's instance stays on one line.
* tests/test_bench_copies.py holds both instances to cells/makeram.spice.
Xctrl clk en we a3 a2 a1 a0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rst_n rows_low
+ al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b vddc 0 ctrl
Xcore al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 rwlen wwlen fben wden sae pre_b wpre_b rows_low q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 core

* load each Q with a kit inverter
Xl_q0 q0 0 0 vddi vddi ql0 sky130_fd_sc_hd__inv_1
Xl_q1 q1 0 0 vddi vddi ql1 sky130_fd_sc_hd__inv_1
Xl_q2 q2 0 0 vddi vddi ql2 sky130_fd_sc_hd__inv_1
Xl_q3 q3 0 0 vddi vddi ql3 sky130_fd_sc_hd__inv_1
Xl_q4 q4 0 0 vddi vddi ql4 sky130_fd_sc_hd__inv_1
Xl_q5 q5 0 0 vddi vddi ql5 sky130_fd_sc_hd__inv_1
Xl_q6 q6 0 0 vddi vddi ql6 sky130_fd_sc_hd__inv_1
Xl_q7 q7 0 0 vddi vddi ql7 sky130_fd_sc_hd__inv_1
Xl_q8 q8 0 0 vddi vddi ql8 sky130_fd_sc_hd__inv_1
Xl_q9 q9 0 0 vddi vddi ql9 sky130_fd_sc_hd__inv_1
Xl_q10 q10 0 0 vddi vddi ql10 sky130_fd_sc_hd__inv_1
Xl_q11 q11 0 0 vddi vddi ql11 sky130_fd_sc_hd__inv_1
Xl_q12 q12 0 0 vddi vddi ql12 sky130_fd_sc_hd__inv_1
Xl_q13 q13 0 0 vddi vddi ql13 sky130_fd_sc_hd__inv_1
Xl_q14 q14 0 0 vddi vddi ql14 sky130_fd_sc_hd__inv_1
Xl_q15 q15 0 0 vddi vddi ql15 sky130_fd_sc_hd__inv_1

* include the blocks' levels
.include ../cells/ctrl.spice
.include ../cells/ctrl_time.spice
.include ../cells/core.spice
.include ../cells/decoder.spice
.include ../cells/column.spice
