* rwl: RWLEN to the far row's read word line on the core
* The core alone, its strobes through the controller's kit buffers. Row 15 is written with
* 0x0000 and read back, so every read stack of the row is on and RWL15 rises into 16 gates
* over formed channels. The extraction is capacitance only, so each word line is one node
* and RWL15 has the same time at every column.

* supplies: the core on vdd and vdda, drivers and loads on vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDI vddi 0 {vdd}

* Two cycles of 10 ns from 2 ns: write row 15 with 0x0000, then read it. The strobes start
* 0.1 ns into the cycle and end at its half; WDEN ends 0.8 ns later and the precharges
* return 1 ns later, in the controller's order.
.param tr=50p
Vs_wr s_wr 0 pwl(0 0 2.1n 0 '2.1n+tr' {vdd} 7n {vdd} '7n+tr' 0)
Vs_wden s_wden 0 pwl(0 0 2.1n 0 '2.1n+tr' {vdd} 7.8n {vdd} '7.8n+tr' 0)
Vs_rd s_rd 0 pwl(0 0 12.1n 0 '12.1n+tr' {vdd} 17n {vdd} '17n+tr' 0)
Vs_pre s_pre 0 pwl(0 {vdd} 2n {vdd} '2n+tr' 0 8n 0 '8n+tr' {vdd} 12n {vdd} '12n+tr' 0 18n 0 '18n+tr' {vdd})

* drive the strobes as the controller does: buf_8 on RWLEN and SAE, buf_4 on WWLEN, FBEN
* and WDEN, inv_8 on PRE_B and WPRE_B, each from a buf_2
Xb_rd s_rd 0 0 vddi vddi g_rd sky130_fd_sc_hd__buf_2
Xb_wr s_wr 0 0 vddi vddi g_wr sky130_fd_sc_hd__buf_2
Xb_wden s_wden 0 0 vddi vddi g_wden sky130_fd_sc_hd__buf_2
Xb_pre s_pre 0 0 vddi vddi pre_on sky130_fd_sc_hd__buf_2
Xd_rwlen g_rd 0 0 vdd vdd rwlen sky130_fd_sc_hd__buf_8
Xd_sae g_rd 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
Xd_wwlen g_wr 0 0 vdd vdd wwlen sky130_fd_sc_hd__buf_4
Xd_fben g_wr 0 0 vdd vdd fben sky130_fd_sc_hd__buf_4
Xd_wden g_wden 0 0 vdd vdd wden sky130_fd_sc_hd__buf_4
Xd_pre pre_on 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_8
Xd_wpre pre_on 0 0 vdd vdd wpre_b sky130_fd_sc_hd__inv_8

* address 15 and data 0 from buf_2, as strong as the controller's latches
Xb_hi vddi 0 0 vddi vddi hi sky130_fd_sc_hd__buf_2
Xb_lo 0 0 0 vddi vddi lo sky130_fd_sc_hd__buf_2

* place the core
Xcore hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ rwlen wwlen fben wden sae pre_b wpre_b rows_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdda 0 core

* load ROWS_LOW with the controller's two gates and each Q with a kit inverter
Xl_rl1 rows_low 0 0 vddi vddi rlx1 sky130_fd_sc_hd__inv_1
Xl_rl2 rows_low 0 0 vddi vddi rlx2 sky130_fd_sc_hd__inv_1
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

* include the core's levels
.include ../cells/core.spice
.include ../cells/decoder.spice
.include ../cells/column.spice

.csparam vdd_v={vdd}
.option klu
.save v(rwlen) v(xcore.rwl15) v(q0) v(q15)
.tran 20p 22n

.control
run
let half = vdd_v/2

* check the read: Q0 and Q15 low once the latch has closed
meas tran q0_read find v(q0) at=21n
meas tran q15_read find v(q15) at=21n
if (q0_read gt 0.1*vdd_v) or (q15_read gt 0.1*vdd_v)
  echo "ERROR: the read of row 15 did not return the zeros written"
  quit 1
end

* measure RWLEN's rise to RWL15's rise, and the fall
meas tran e_r when v(rwlen)=$&half rise=1 td=12n
meas tran w_r when v(xcore.rwl15)=$&half rise=1 td=12n
meas tran e_f when v(rwlen)=$&half fall=1 td=17n
meas tran w_f when v(xcore.rwl15)=$&half fall=1 td=17n
let t_rwlen_rwl15_ns = (w_r - e_r)*1e9
let t_rwlen_rwl15_fall_ns = (w_f - e_f)*1e9
print t_rwlen_rwl15_ns t_rwlen_rwl15_fall_ns
rusage all
quit
.endc
.end
