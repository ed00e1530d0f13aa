* rbl: read bitline against leakage
Vdd vdd 0 {vdd}
.include ../cells/column.spice

* write a 0 into rows 1 to 15, one row a cycle (10 ns cycles, edges at 1, 11, ... 141 ns)
Vwwl1 wwl1_s 0 PULSE(0 {vdd} 1n 50p 50p 4.45n 1u)
Vwwl2 wwl2_s 0 PULSE(0 {vdd} 11n 50p 50p 4.45n 1u)
Vwwl3 wwl3_s 0 PULSE(0 {vdd} 21n 50p 50p 4.45n 1u)
Vwwl4 wwl4_s 0 PULSE(0 {vdd} 31n 50p 50p 4.45n 1u)
Vwwl5 wwl5_s 0 PULSE(0 {vdd} 41n 50p 50p 4.45n 1u)
Vwwl6 wwl6_s 0 PULSE(0 {vdd} 51n 50p 50p 4.45n 1u)
Vwwl7 wwl7_s 0 PULSE(0 {vdd} 61n 50p 50p 4.45n 1u)
Vwwl8 wwl8_s 0 PULSE(0 {vdd} 71n 50p 50p 4.45n 1u)
Vwwl9 wwl9_s 0 PULSE(0 {vdd} 81n 50p 50p 4.45n 1u)
Vwwl10 wwl10_s 0 PULSE(0 {vdd} 91n 50p 50p 4.45n 1u)
Vwwl11 wwl11_s 0 PULSE(0 {vdd} 101n 50p 50p 4.45n 1u)
Vwwl12 wwl12_s 0 PULSE(0 {vdd} 111n 50p 50p 4.45n 1u)
Vwwl13 wwl13_s 0 PULSE(0 {vdd} 121n 50p 50p 4.45n 1u)
Vwwl14 wwl14_s 0 PULSE(0 {vdd} 131n 50p 50p 4.45n 1u)
Vwwl15 wwl15_s 0 PULSE(0 {vdd} 141n 50p 50p 4.45n 1u)
Vfb1 fb1_s 0 PULSE({vdd} 0 1n 50p 50p 4.55n 1u)
Vfb2 fb2_s 0 PULSE({vdd} 0 11n 50p 50p 4.55n 1u)
Vfb3 fb3_s 0 PULSE({vdd} 0 21n 50p 50p 4.55n 1u)
Vfb4 fb4_s 0 PULSE({vdd} 0 31n 50p 50p 4.55n 1u)
Vfb5 fb5_s 0 PULSE({vdd} 0 41n 50p 50p 4.55n 1u)
Vfb6 fb6_s 0 PULSE({vdd} 0 51n 50p 50p 4.55n 1u)
Vfb7 fb7_s 0 PULSE({vdd} 0 61n 50p 50p 4.55n 1u)
Vfb8 fb8_s 0 PULSE({vdd} 0 71n 50p 50p 4.55n 1u)
Vfb9 fb9_s 0 PULSE({vdd} 0 81n 50p 50p 4.55n 1u)
Vfb10 fb10_s 0 PULSE({vdd} 0 91n 50p 50p 4.55n 1u)
Vfb11 fb11_s 0 PULSE({vdd} 0 101n 50p 50p 4.55n 1u)
Vfb12 fb12_s 0 PULSE({vdd} 0 111n 50p 50p 4.55n 1u)
Vfb13 fb13_s 0 PULSE({vdd} 0 121n 50p 50p 4.55n 1u)
Vfb14 fb14_s 0 PULSE({vdd} 0 131n 50p 50p 4.55n 1u)
Vfb15 fb15_s 0 PULSE({vdd} 0 141n 50p 50p 4.55n 1u)

* write a 1 into row 0 (edge at 151 ns), then read row 0 (161 ns) and row 1 (171 ns)
Vwwl0 wwl0_s 0 PULSE(0 {vdd} 151n 50p 50p 4.45n 1u)
Vfb0 fb0_s 0 PULSE({vdd} 0 151n 50p 50p 4.55n 1u)
Vrwl0 rwl0_s 0 PULSE(0 {vdd} 161n 50p 50p 4.95n 1u)
Vrwl1 rwl1_s 0 PULSE(0 {vdd} 171n 50p 50p 4.95n 1u)
Vdl dl_s 0 PWL(0 0 148n 0 148.05n {vdd})

* end each write and read in order: SAE low, WWL and RWL low, FB high, WDEN low, then precharge
Vwden wden_s 0 PWL(0e-9 0 1e-9 0 1.05e-9 {vdd} 5.9e-9 {vdd} 5.95e-9 0 11e-9 0 11.05e-9 {vdd} 15.9e-9 {vdd}
+ 15.95e-9 0 21e-9 0 21.05e-9 {vdd} 25.9e-9 {vdd} 25.95e-9 0 31e-9 0 31.05e-9 {vdd} 35.9e-9 {vdd}
+ 35.95e-9 0 41e-9 0 41.05e-9 {vdd} 45.9e-9 {vdd} 45.95e-9 0 51e-9 0 51.05e-9 {vdd} 55.9e-9 {vdd}
+ 55.95e-9 0 61e-9 0 61.05e-9 {vdd} 65.9e-9 {vdd} 65.95e-9 0 71e-9 0 71.05e-9 {vdd} 75.9e-9 {vdd}
+ 75.95e-9 0 81e-9 0 81.05e-9 {vdd} 85.9e-9 {vdd} 85.95e-9 0 91e-9 0 91.05e-9 {vdd} 95.9e-9 {vdd}
+ 95.95e-9 0 101e-9 0 101.05e-9 {vdd} 105.9e-9 {vdd} 105.95e-9 0 111e-9 0 111.05e-9 {vdd} 115.9e-9 {vdd}
+ 115.95e-9 0 121e-9 0 121.05e-9 {vdd} 125.9e-9 {vdd} 125.95e-9 0 131e-9 0 131.05e-9 {vdd} 135.9e-9 {vdd}
+ 135.95e-9 0 141e-9 0 141.05e-9 {vdd} 145.9e-9 {vdd} 145.95e-9 0 151e-9 0 151.05e-9 {vdd} 155.9e-9 {vdd}
+ 155.95e-9 0)
Vwpreb wpreb_s 0 PWL(0e-9 0 0.8e-9 0 0.85e-9 {vdd} 6.2e-9 {vdd} 6.25e-9 0 10.8e-9 0 10.85e-9 {vdd} 16.2e-9 {vdd}
+ 16.25e-9 0 20.8e-9 0 20.85e-9 {vdd} 26.2e-9 {vdd} 26.25e-9 0 30.8e-9 0 30.85e-9 {vdd} 36.2e-9 {vdd}
+ 36.25e-9 0 40.8e-9 0 40.85e-9 {vdd} 46.2e-9 {vdd} 46.25e-9 0 50.8e-9 0 50.85e-9 {vdd} 56.2e-9 {vdd}
+ 56.25e-9 0 60.8e-9 0 60.85e-9 {vdd} 66.2e-9 {vdd} 66.25e-9 0 70.8e-9 0 70.85e-9 {vdd} 76.2e-9 {vdd}
+ 76.25e-9 0 80.8e-9 0 80.85e-9 {vdd} 86.2e-9 {vdd} 86.25e-9 0 90.8e-9 0 90.85e-9 {vdd} 96.2e-9 {vdd}
+ 96.25e-9 0 100.8e-9 0 100.85e-9 {vdd} 106.2e-9 {vdd} 106.25e-9 0 110.8e-9 0 110.85e-9 {vdd} 116.2e-9 {vdd}
+ 116.25e-9 0 120.8e-9 0 120.85e-9 {vdd} 126.2e-9 {vdd} 126.25e-9 0 130.8e-9 0 130.85e-9 {vdd} 136.2e-9 {vdd}
+ 136.25e-9 0 140.8e-9 0 140.85e-9 {vdd} 146.2e-9 {vdd} 146.25e-9 0 150.8e-9 0 150.85e-9 {vdd} 156.2e-9 {vdd}
+ 156.25e-9 0)
Vpreb preb_s 0 PWL(0e-9 0 160.8e-9 0 160.85e-9 {vdd} 166.3e-9 {vdd} 166.35e-9 0 170.8e-9 0 170.85e-9 {vdd} 176.3e-9 {vdd}
+ 176.35e-9 0)
Vsae sae_s 0 PWL(0e-9 0 161e-9 0 161.05e-9 {vdd} 165.9e-9 {vdd} 165.95e-9 0 171e-9 0 171.05e-9 {vdd} 175.9e-9 {vdd}
+ 175.95e-9 0)
Vlo lo 0 0

* buffer the controls
Xbwwl0 wwl0_s 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_2
Xbwwl1 wwl1_s 0 0 vdd vdd wwl1 sky130_fd_sc_hd__buf_2
Xbwwl2 wwl2_s 0 0 vdd vdd wwl2 sky130_fd_sc_hd__buf_2
Xbwwl3 wwl3_s 0 0 vdd vdd wwl3 sky130_fd_sc_hd__buf_2
Xbwwl4 wwl4_s 0 0 vdd vdd wwl4 sky130_fd_sc_hd__buf_2
Xbwwl5 wwl5_s 0 0 vdd vdd wwl5 sky130_fd_sc_hd__buf_2
Xbwwl6 wwl6_s 0 0 vdd vdd wwl6 sky130_fd_sc_hd__buf_2
Xbwwl7 wwl7_s 0 0 vdd vdd wwl7 sky130_fd_sc_hd__buf_2
Xbwwl8 wwl8_s 0 0 vdd vdd wwl8 sky130_fd_sc_hd__buf_2
Xbwwl9 wwl9_s 0 0 vdd vdd wwl9 sky130_fd_sc_hd__buf_2
Xbwwl10 wwl10_s 0 0 vdd vdd wwl10 sky130_fd_sc_hd__buf_2
Xbwwl11 wwl11_s 0 0 vdd vdd wwl11 sky130_fd_sc_hd__buf_2
Xbwwl12 wwl12_s 0 0 vdd vdd wwl12 sky130_fd_sc_hd__buf_2
Xbwwl13 wwl13_s 0 0 vdd vdd wwl13 sky130_fd_sc_hd__buf_2
Xbwwl14 wwl14_s 0 0 vdd vdd wwl14 sky130_fd_sc_hd__buf_2
Xbwwl15 wwl15_s 0 0 vdd vdd wwl15 sky130_fd_sc_hd__buf_2
Xbfb0 fb0_s 0 0 vdd vdd fb0 sky130_fd_sc_hd__buf_2
Xbfb1 fb1_s 0 0 vdd vdd fb1 sky130_fd_sc_hd__buf_2
Xbfb2 fb2_s 0 0 vdd vdd fb2 sky130_fd_sc_hd__buf_2
Xbfb3 fb3_s 0 0 vdd vdd fb3 sky130_fd_sc_hd__buf_2
Xbfb4 fb4_s 0 0 vdd vdd fb4 sky130_fd_sc_hd__buf_2
Xbfb5 fb5_s 0 0 vdd vdd fb5 sky130_fd_sc_hd__buf_2
Xbfb6 fb6_s 0 0 vdd vdd fb6 sky130_fd_sc_hd__buf_2
Xbfb7 fb7_s 0 0 vdd vdd fb7 sky130_fd_sc_hd__buf_2
Xbfb8 fb8_s 0 0 vdd vdd fb8 sky130_fd_sc_hd__buf_2
Xbfb9 fb9_s 0 0 vdd vdd fb9 sky130_fd_sc_hd__buf_2
Xbfb10 fb10_s 0 0 vdd vdd fb10 sky130_fd_sc_hd__buf_2
Xbfb11 fb11_s 0 0 vdd vdd fb11 sky130_fd_sc_hd__buf_2
Xbfb12 fb12_s 0 0 vdd vdd fb12 sky130_fd_sc_hd__buf_2
Xbfb13 fb13_s 0 0 vdd vdd fb13 sky130_fd_sc_hd__buf_2
Xbfb14 fb14_s 0 0 vdd vdd fb14 sky130_fd_sc_hd__buf_2
Xbfb15 fb15_s 0 0 vdd vdd fb15 sky130_fd_sc_hd__buf_2
Xbrwl0 rwl0_s 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_2
Xbrwl1 rwl1_s 0 0 vdd vdd rwl1 sky130_fd_sc_hd__buf_2
Xbwden wden_s 0 0 vdd vdd wden sky130_fd_sc_hd__buf_2
Xbwpreb wpreb_s 0 0 vdd vdd wpreb sky130_fd_sc_hd__buf_2
Xbpreb preb_s 0 0 vdd vdd preb sky130_fd_sc_hd__buf_2
Xbsae sae_s 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbdl dl_s 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2
Xboff lo 0 0 vdd vdd rwloff sky130_fd_sc_hd__buf_2

* place the column and Q's next stage (rows 2 to 15 are never read)
Xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff
+ 0 vdd 0 dl wden wpreb preb sae q rbl wbl vdd vdd 0 column
Xload q 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1

* probe the sense trip on the column's own sense: RBL is forced through a resistor that is
* switched from 1 TOhm (2 pA at most, in the transient) to 1 mOhm for a sweep after it
Vfr rblf 0 0
Rfr rblf rbl 1e12

.save v(vdd) v(rbl) v(rwl0) v(rwl1) v(q) v(xcol.so)
+ v(xcol.xc0.q) v(xcol.xc1.q) v(xcol.xc2.q) v(xcol.xc3.q) v(xcol.xc4.q) v(xcol.xc5.q) v(xcol.xc6.q) v(xcol.xc7.q)
+ v(xcol.xc8.q) v(xcol.xc9.q) v(xcol.xc10.q) v(xcol.xc11.q) v(xcol.xc12.q) v(xcol.xc13.q) v(xcol.xc14.q) v(xcol.xc15.q)
.control
* Cap the step at 19 ps, off the 50 ps grid of the edges: on that grid the summed steps fall
* 1e-23 s short of the breakpoint at 130.8 ns and ngspice aborts (timestep too small).
tran 20p 177n 0 19p
let vv = v(vdd)[0]
let half = 0.5*vv

* check the stored pattern before the reads
meas tran s0 find v(xcol.xc0.q) at=160n
meas tran s1 find v(xcol.xc1.q) at=160n
meas tran s2 find v(xcol.xc2.q) at=160n
meas tran s3 find v(xcol.xc3.q) at=160n
meas tran s4 find v(xcol.xc4.q) at=160n
meas tran s5 find v(xcol.xc5.q) at=160n
meas tran s6 find v(xcol.xc6.q) at=160n
meas tran s7 find v(xcol.xc7.q) at=160n
meas tran s8 find v(xcol.xc8.q) at=160n
meas tran s9 find v(xcol.xc9.q) at=160n
meas tran s10 find v(xcol.xc10.q) at=160n
meas tran s11 find v(xcol.xc11.q) at=160n
meas tran s12 find v(xcol.xc12.q) at=160n
meas tran s13 find v(xcol.xc13.q) at=160n
meas tran s14 find v(xcol.xc14.q) at=160n
meas tran s15 find v(xcol.xc15.q) at=160n
let low = 0.1*vv
let wrong = (s0 lt 0.9*vv) + (s1 gt low) + (s2 gt low) + (s3 gt low) + (s4 gt low) + (s5 gt low)
let wrong = wrong + (s6 gt low) + (s7 gt low) + (s8 gt low) + (s9 gt low) + (s10 gt low)
let wrong = wrong + (s11 gt low) + (s12 gt low) + (s13 gt low) + (s14 gt low) + (s15 gt low)
if wrong gt 0
  echo "ERROR: the leakage pattern was not stored (rows wrong: $&wrong)"
  quit 1
end

* measure RBL at the end of the read of the 1, and Q after each read
meas tran rbl_end find v(rbl) when v(rwl0)=half fall=1
meas tran q1 find v(q) at=170n
meas tran q0 find v(q) at=176.8n
meas tran trw1 when v(rwl1)=half rise=1

* sweep RBL for the sense trip (SO = RBL)
let st = vv/400
set vvs = "$&vv"
set sts = "$&st"
alter rfr = 1e-3
dc vfr 0 $vvs $sts
meas dc trip when v(xcol.so)=v(rbl)
set trips = "$&trip"
setplot tran1

* time the read of the 0: RWL1 to RBL at the trip, and to Q at 50%
meas tran trbl when v(rbl)=$trips td=171n fall=1
meas tran tqf when v(q)=half td=171n fall=1

* print the figures
let margin_mv = (rbl_end - $trips)*1000
let rbl_v = rbl_end
let sense_trip_v = $trips
let q_read1_v = q1
let q_read0_v = q0
let t_rbl_ns = (trbl - trw1)*1e9
let t_rwl_q_ns = (tqf - trw1)*1e9
print margin_mv rbl_v sense_trip_v
print q_read1_v q_read0_v t_rbl_ns t_rwl_q_ns
quit
.endc
.end
