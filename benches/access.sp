* access: clock rise to valid output
.include stim/access.spice
.include harness.spice

* power the macro; drivers and loads run from vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.csparam vdd_v={vdd}
.option klu

* save what the probes read
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(sae) v(pre_b) v(wden) v(wpre_b) v(xcore.xcol15.so)
+ v(xcore.rwl1) v(xcore.wwl15) v(xcore.fb15)
+ v(xcore.rwl15) v(xcore.rbl15)
.tran 50p {t_end}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run
let half = vdd_v/2

* measure the end of the second read of word 15 (falling edge 85 ns): SAE low before RWL,
* and bit 15's sense output still until the latch has closed
meas tran tr_sae when v(sae)=$&half fall=1 from=84n to=94n
meas tran tr_rwl when v(xcore.rwl15)=$&half fall=1 from=84n to=94n
meas tran tr_pre when v(pre_b)=$&half fall=1 from=84n to=94n
meas tran tr_so when v(xcore.xcol15.so)=$&half fall=1 from=84n to=94n
let latch_margin_ns = (tr_so - tr_sae)*1e9
let gap_sae_rwl_ns = (tr_rwl - tr_sae)*1e9
let gap_rwl_pre_ns = (tr_pre - tr_rwl)*1e9
print latch_margin_ns gap_sae_rwl_ns gap_rwl_pre_ns

* measure the end of the write of word 15 (falling edge 45 ns): WWL, FB, WDEN, precharge
meas tran tw_wwl when v(xcore.wwl15)=$&half fall=1 from=44n to=54n
meas tran tw_fb when v(xcore.fb15)=$&half rise=1 from=44n to=54n
meas tran tw_wden when v(wden)=$&half fall=1 from=44n to=54n
meas tran tw_wpre when v(wpre_b)=$&half fall=1 from=44n to=54n
let gap_wwl_fb_ns = (tw_fb - tw_wwl)*1e9
let gap_fb_wden_ns = (tw_wden - tw_fb)*1e9
let gap_wden_wpre_ns = (tw_wpre - tw_wden)*1e9
print gap_wwl_fb_ns gap_fb_wden_ns gap_wden_wpre_ns

* write the outputs for tools/access.py
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* write bit 15's read path for tools/plots.py
wrdata read15.dat v(clk) v(xcore.rwl1) v(xcore.rwl15) v(xcore.rbl15) v(xcore.xcol15.so) v(sae) v(q15)
rusage all
quit
.endc
.end
