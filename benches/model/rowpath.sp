* model rowpath: controller timing half and the core, one read and one write of row 15

* supplies: the blocks on vdd and vdda, drivers and loads on vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDI vddi 0 {vdd}

* Clock through buf_8 as the harness does: rise at 5 ns (write zeros), 15 ns (read) and
* 25 ns (write ones). The read finds all 16 cells of row 15 at 0, so every read stack of the
* row is on and loads RWL15 with its gate over a formed channel: the slow read.
Vs_clk s_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd}
+ 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0)
Xb_clk s_clk 0 0 vddi vddi clk sky130_fd_sc_hd__buf_8

* requests settled in each low phase: a write, a read, a write
Vs_rd s_rd 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
Vs_wr s_wr 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
Xb_rd s_rd 0 0 vddi vddi rd_req sky130_fd_sc_hd__buf_2
Xb_wr s_wr 0 0 vddi vddi wr_req sky130_fd_sc_hd__buf_2

* address 15; data 0 until the low phase before the second write, then 1
Vs_d s_d 0 pwl(0 0 22n 0 22.1n {vdd})
Xb_hi vddi 0 0 vddi vddi hi sky130_fd_sc_hd__buf_2
Xb_d s_d 0 0 vddi vddi d sky130_fd_sc_hd__buf_2

* place the controller's timing half and the core
Xtime clk rd_req wr_req hi hi hi hi d d d d d d d d d d d d d d d d rows_low
+ al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b vdd 0 ctrl_time
Xcore al3 al2 al1 al0
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b rows_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdda 0 core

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

.csparam vdd_v={vdd}
.option klu
.save v(clk) v(sae) v(rows_low) v(q15) v(xcore.rwl15) v(xcore.wwl15) v(xcore.fb15)
* The access bench's 50 ps step: the model's delays and their reference share one grid.
.tran 50p 38n

.control
run
let half = vdd_v/2

* check the read: Q15 low after it
meas tran q_read find v(q15) at=24n
if q_read gt 0.1*vdd_v
  echo "ERROR: the read of row 15 did not return the zero written"
  quit 1
end

* read cycle: clock rise near 15 ns, fall near 20 ns
meas tran c_r when v(clk)=$&half rise=1 td=14n
meas tran c_rf when v(clk)=$&half fall=1 td=19n
meas tran r_rwl when v(xcore.rwl15)=$&half rise=1 td=14n
meas tran r_sae when v(sae)=$&half rise=1 td=14n
meas tran r_sae_f when v(sae)=$&half fall=1 td=19n
meas tran r_rwl_f when v(xcore.rwl15)=$&half fall=1 td=19n
meas tran r_rows when v(rows_low)=$&half rise=1 td=19n

* write cycle: clock rise near 25 ns, fall near 30 ns
meas tran c_w when v(clk)=$&half rise=1 td=24n
meas tran c_wf when v(clk)=$&half fall=1 td=29n
meas tran w_wwl when v(xcore.wwl15)=$&half rise=1 td=24n
meas tran w_fb when v(xcore.fb15)=$&half fall=1 td=24n
meas tran w_wwl_f when v(xcore.wwl15)=$&half fall=1 td=29n
meas tran w_fb_f when v(xcore.fb15)=$&half rise=1 td=29n
meas tran w_rows when v(rows_low)=$&half rise=1 td=29n

* print the delays in ns
let t_clk_rwl_ns = (r_rwl - c_r)*1e9
let t_clk_sae_ns = (r_sae - c_r)*1e9
let t_fall_sae_ns = (r_sae_f - c_rf)*1e9
let t_fall_rwl_ns = (r_rwl_f - c_rf)*1e9
let t_fall_rows_low_read_ns = (r_rows - c_rf)*1e9
let t_clk_wwl_ns = (w_wwl - c_w)*1e9
let t_clk_fb_ns = (w_fb - c_w)*1e9
let t_fall_wwl_ns = (w_wwl_f - c_wf)*1e9
let t_fall_fb_ns = (w_fb_f - c_wf)*1e9
let t_fall_rows_low_write_ns = (w_rows - c_wf)*1e9
echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
echo "t_clk_sae_ns = $&t_clk_sae_ns"
echo "t_fall_sae_ns = $&t_fall_sae_ns"
echo "t_fall_rwl_ns = $&t_fall_rwl_ns"
echo "t_fall_rows_low_read_ns = $&t_fall_rows_low_read_ns"
echo "t_clk_wwl_ns = $&t_clk_wwl_ns"
echo "t_clk_fb_ns = $&t_clk_fb_ns"
echo "t_fall_wwl_ns = $&t_fall_wwl_ns"
echo "t_fall_fb_ns = $&t_fall_fb_ns"
echo "t_fall_rows_low_write_ns = $&t_fall_rows_low_write_ns"
rusage all
quit
.endc
.end
