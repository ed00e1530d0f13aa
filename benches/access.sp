* makeram access bench: clock rise to valid output, worst bit and edge
*
* Circuit: the whole macro in the harness of benches/harness.spice. Sequence
* (tools/pattern.py, benches/stim/access.spice): write 0x5555 to word 0 and 0xAAAA to word
* 15, then read 0, 15, 0, so that every Q rises and falls. The probe (tools/access.py) times
* each Q's last 50% crossing from the clock pin's 50% rise: t_access_ns, the worst bit and
* edge. Also printed (DR-3): latch_margin_ns, from SAE falling to bit 15's sense output
* moving after the falling edge of the last read (word 0: bit 15 reads 0, so SO15 is high
* and falls when the precharge lifts RBL15); and the end-of-cycle gaps of that read and of
* the write of word 15 (cycle 3, edge 40 ns).
.include stim/access.spice
.include harness.spice

VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.sae) v(xdut.pre_b) v(xdut.wden) v(xdut.wpre_b) v(xdut.xcore.xcol15.so)
+ v(xdut.xcore.rwl0) v(xdut.xcore.wwl15) v(xdut.xcore.fb15)
.tran 10p {t_end}

* The last read: cycle 6, word 0, edge 70 ns, falling edge 75 ns.
.meas tran tr_sae when v(xdut.sae)='vdd/2' fall=1 from=74n to=84n
.meas tran tr_rwl when v(xdut.xcore.rwl0)='vdd/2' fall=1 from=74n to=84n
.meas tran tr_pre when v(xdut.pre_b)='vdd/2' fall=1 from=74n to=84n
.meas tran tr_so when v(xdut.xcore.xcol15.so)='vdd/2' fall=1 from=74n to=84n
.meas tran latch_margin_ns param='(tr_so - tr_sae)*1e9'
.meas tran gap_sae_rwl_ns param='(tr_rwl - tr_sae)*1e9'
.meas tran gap_rwl_pre_ns param='(tr_pre - tr_rwl)*1e9'
* The write of word 15: cycle 3, edge 40 ns, falling edge 45 ns.
.meas tran tw_wwl when v(xdut.xcore.wwl15)='vdd/2' fall=1 from=44n to=54n
.meas tran tw_fb when v(xdut.xcore.fb15)='vdd/2' rise=1 from=44n to=54n
.meas tran tw_wden when v(xdut.wden)='vdd/2' fall=1 from=44n to=54n
.meas tran tw_wpre when v(xdut.wpre_b)='vdd/2' fall=1 from=44n to=54n
.meas tran gap_wwl_fb_ns param='(tw_fb - tw_wwl)*1e9'
.meas tran gap_fb_wden_ns param='(tw_wden - tw_fb)*1e9'
.meas tran gap_wden_wpre_ns param='(tw_wpre - tw_wden)*1e9'

.control
run
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
