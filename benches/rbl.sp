* rbl: read bitline against leakage: RBL at the end of evaluation less the sense trip
*
* The column (cells/column.spice) with inputs through kit buffers and Q into a kit inverter.
* Cycles (rising edges at 1, 11, 21, 31 ns; high phase 5 ns):
*   0: write 0 into rows 1..15 at once (WWL1..15 high, FB1..15 low, DL=0, WDEN high)
*   1: write 1 into row 0 (the selected cell)
*   2: read row 0 for the full 5 ns phase (RWL0 high, PRE_B high, SAE high): the 15 stacks of the
*      stored zeros leak from RBL through their RWL devices, the keeper holds RBL
*   3: read row 1 (a stored 0): the column's function the other way; RWL to RBL at the trip
* End of each high phase, in order: SAE low; WWL and RWL low; FB high; WDEN low; then PRE_B and
* WPRE_B low (precharge) for the rest of the low phase.
* The sense trip comes from a DC sweep of a separate sense instance (Vin = Vout) in the same run.
* Prints: margin_mv (RBL when RWL0 falls, less the trip), rbl_v, sense_trip_v; and as checks of
* function q_read1_v (Q after reading the 1) and q_read0_v (Q after reading the 0),
* t_rbl_ns (RWL1 at 50% to RBL at the sense trip, reading the 0) and t_rwl_q_ns (RWL1 at 50%
* to Q at 50%, through sense and olatch into the kit inverter).
Vdd vdd 0 {vdd}
.include ../cells/column.spice
* control sources (ideal 50 ps edges) into kit buffers
Vwwl_rest wwl_rest_s 0 PWL(0e-9 0 1e-9 0 1.05e-9 {vdd} 5.5e-9 {vdd} 5.55e-9 0)
Vfb_rest fb_rest_s 0 PWL(0e-9 {vdd} 1e-9 {vdd} 1.05e-9 0 5.6e-9 0 5.65e-9 {vdd})
Vwwl0 wwl0_s 0 PWL(0e-9 0 11e-9 0 11.05e-9 {vdd} 15.5e-9 {vdd} 15.55e-9 0)
Vfb0 fb0_s 0 PWL(0e-9 {vdd} 11e-9 {vdd} 11.05e-9 0 15.6e-9 0 15.65e-9 {vdd})
Vrwl0 rwl0_s 0 PWL(0e-9 0 21e-9 0 21.05e-9 {vdd} 26e-9 {vdd} 26.05e-9 0)
Vrwl1 rwl1_s 0 PWL(0e-9 0 31e-9 0 31.05e-9 {vdd} 36e-9 {vdd} 36.05e-9 0)
Vwden wden_s 0 PWL(0e-9 0 1e-9 0 1.05e-9 {vdd} 5.9e-9 {vdd} 5.95e-9 0 11e-9 0 11.05e-9 {vdd} 15.9e-9 {vdd} 15.95e-9 0)
Vwpreb wpreb_s 0 PWL(0e-9 0 0.8e-9 0 0.85e-9 {vdd} 6.2e-9 {vdd} 6.25e-9 0 10.8e-9 0 10.85e-9 {vdd} 16.2e-9 {vdd} 16.25e-9 0)
Vpreb preb_s 0 PWL(0e-9 0 20.8e-9 0 20.85e-9 {vdd} 26.3e-9 {vdd} 26.35e-9 0 30.8e-9 0 30.85e-9 {vdd} 36.3e-9 {vdd} 36.35e-9 0)
Vsae sae_s 0 PWL(0e-9 0 21e-9 0 21.05e-9 {vdd} 25.9e-9 {vdd} 25.95e-9 0 31e-9 0 31.05e-9 {vdd} 35.9e-9 {vdd} 35.95e-9 0)
Vdl dl_s 0 PWL(0e-9 0 8e-9 0 8.05e-9 {vdd})
Vlo lo 0 0
Xbwwl_rest wwl_rest_s 0 0 vdd vdd wwl_rest sky130_fd_sc_hd__buf_2
Xbfb_rest fb_rest_s 0 0 vdd vdd fb_rest sky130_fd_sc_hd__buf_2
Xbwwl0 wwl0_s 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_2
Xbfb0 fb0_s 0 0 vdd vdd fb0 sky130_fd_sc_hd__buf_2
Xbrwl0 rwl0_s 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_2
Xbrwl1 rwl1_s 0 0 vdd vdd rwl1 sky130_fd_sc_hd__buf_2
Xbwden wden_s 0 0 vdd vdd wden sky130_fd_sc_hd__buf_2
Xbwpreb wpreb_s 0 0 vdd vdd wpreb sky130_fd_sc_hd__buf_2
Xbpreb preb_s 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
Xbsae sae_s 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbdl dl_s 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2
Xboff lo 0 0 vdd vdd rwloff sky130_fd_sc_hd__buf_2  $ RWL of rows 2..15 (never read)
* rows 1..15 share the first write's word lines; RWL1 is its own line (read in cycle 3)
Xcol wwl0 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ fb0 fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest fb_rest
+ rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff
+ dl wden wpreb preb sae q rbl wbl vdd vdd 0 column
Xload q 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1  $ Q's next stage
* sense trip probe: a separate sense instance, swept after the transient
Vst rblt 0 0
Xst rblt sot vdd 0 sense
.save v(vdd) v(rbl) v(rwl0) v(rwl1) v(q) v(xcol.xc0.q) v(xcol.xc1.q) v(rblt) v(sot)
.control
tran 20p 37n
let vv = v(vdd)[0]
let half = 0.5*vv
set vvs = "$&vv"
meas tran tend when v(rwl0)=half fall=1
meas tran rbl_end find v(rbl) when v(rwl0)=half fall=1
meas tran q1 find v(q) at=30n
meas tran q0 find v(q) at=36.8n
meas tran trw1 when v(rwl1)=half rise=1
meas tran cq0 find v(xcol.xc0.q) at=20n
meas tran cq1 find v(xcol.xc1.q) at=20n
let st = vv/400
set sts = "$&st"
dc vst 0 $vvs $sts
meas dc trip when v(sot)=v(rblt)
set trips = "$&trip"
setplot tran1
meas tran trbl when v(rbl)=$trips td=31n fall=1
let margin_mv = (rbl_end - $trips)*1000
let rbl_v = rbl_end
let sense_trip_v = $trips
let q_read1_v = q1
let q_read0_v = q0
let t_rbl_ns = (trbl - trw1)*1e9
meas tran tqf when v(q)=half td=31n fall=1
let t_rwl_q_ns = (tqf - trw1)*1e9
print margin_mv rbl_v sense_trip_v
print q_read1_v q_read0_v t_rbl_ns t_rwl_q_ns
quit
.endc
.end
