* Harness of the macro-level benches
* Drivers and loads run from vddi, so that the macro's supplies carry only its own current.

* drive each pin from its stimulus source (s_NAME) through a kit buffer, the clock through buf_8
Xb_clk s_clk 0 0 vddi vddi clk sky130_fd_sc_hd__buf_8
Xb_rst_n s_rst_n 0 0 vddi vddi rst_n sky130_fd_sc_hd__buf_2
Xb_en s_en 0 0 vddi vddi en sky130_fd_sc_hd__buf_2
Xb_we s_we 0 0 vddi vddi we sky130_fd_sc_hd__buf_2
Xb_a0 s_a0 0 0 vddi vddi a0 sky130_fd_sc_hd__buf_2
Xb_a1 s_a1 0 0 vddi vddi a1 sky130_fd_sc_hd__buf_2
Xb_a2 s_a2 0 0 vddi vddi a2 sky130_fd_sc_hd__buf_2
Xb_a3 s_a3 0 0 vddi vddi a3 sky130_fd_sc_hd__buf_2
Xb_d0 s_d0 0 0 vddi vddi d0 sky130_fd_sc_hd__buf_2
Xb_d1 s_d1 0 0 vddi vddi d1 sky130_fd_sc_hd__buf_2
Xb_d2 s_d2 0 0 vddi vddi d2 sky130_fd_sc_hd__buf_2
Xb_d3 s_d3 0 0 vddi vddi d3 sky130_fd_sc_hd__buf_2
Xb_d4 s_d4 0 0 vddi vddi d4 sky130_fd_sc_hd__buf_2
Xb_d5 s_d5 0 0 vddi vddi d5 sky130_fd_sc_hd__buf_2
Xb_d6 s_d6 0 0 vddi vddi d6 sky130_fd_sc_hd__buf_2
Xb_d7 s_d7 0 0 vddi vddi d7 sky130_fd_sc_hd__buf_2
Xb_d8 s_d8 0 0 vddi vddi d8 sky130_fd_sc_hd__buf_2
Xb_d9 s_d9 0 0 vddi vddi d9 sky130_fd_sc_hd__buf_2
Xb_d10 s_d10 0 0 vddi vddi d10 sky130_fd_sc_hd__buf_2
Xb_d11 s_d11 0 0 vddi vddi d11 sky130_fd_sc_hd__buf_2
Xb_d12 s_d12 0 0 vddi vddi d12 sky130_fd_sc_hd__buf_2
Xb_d13 s_d13 0 0 vddi vddi d13 sky130_fd_sc_hd__buf_2
Xb_d14 s_d14 0 0 vddi vddi d14 sky130_fd_sc_hd__buf_2
Xb_d15 s_d15 0 0 vddi vddi d15 sky130_fd_sc_hd__buf_2

* place the macro, its loads and blocks
.include dut.spice
