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

.csparam vdd_v={vdd}
.option klu
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.sae) v(xdut.pre_b) v(xdut.wden) v(xdut.wpre_b) v(xdut.xcore.xcol15.so)
+ v(xdut.xcore.rwl0) v(xdut.xcore.wwl15) v(xdut.xcore.fb15)
.tran 50p {t_end}

.control
* XSPICE devices would cut trtol from 7 to 1 for the whole circuit; the bridges carry only
* the request flags, which settle within the cycle.
set xtrtol=7
run
let half = vdd_v/2
* The last read: cycle 6, word 0, edge 70 ns, falling edge 75 ns.
meas tran tr_sae when v(xdut.sae)=$&half fall=1 from=74n to=84n
meas tran tr_rwl when v(xdut.xcore.rwl0)=$&half fall=1 from=74n to=84n
meas tran tr_pre when v(xdut.pre_b)=$&half fall=1 from=74n to=84n
meas tran tr_so when v(xdut.xcore.xcol15.so)=$&half fall=1 from=74n to=84n
let latch_margin_ns = (tr_so - tr_sae)*1e9
let gap_sae_rwl_ns = (tr_rwl - tr_sae)*1e9
let gap_rwl_pre_ns = (tr_pre - tr_rwl)*1e9
print latch_margin_ns gap_sae_rwl_ns gap_rwl_pre_ns
* The write of word 15: cycle 3, edge 40 ns, falling edge 45 ns.
meas tran tw_wwl when v(xdut.xcore.wwl15)=$&half fall=1 from=44n to=54n
meas tran tw_fb when v(xdut.xcore.fb15)=$&half rise=1 from=44n to=54n
meas tran tw_wden when v(xdut.wden)=$&half fall=1 from=44n to=54n
meas tran tw_wpre when v(xdut.wpre_b)=$&half fall=1 from=44n to=54n
let gap_wwl_fb_ns = (tw_fb - tw_wwl)*1e9
let gap_fb_wden_ns = (tw_wden - tw_fb)*1e9
let gap_wden_wpre_ns = (tw_wpre - tw_wden)*1e9
print gap_wwl_fb_ns gap_fb_wden_ns gap_wden_wpre_ns
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
