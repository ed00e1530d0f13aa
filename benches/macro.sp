* macro: checkerboard and inverse through all 16 words
.include stim/macro.spice
.include harness.spice

* power the macro; VDDC is the controller's share, drivers and loads run from vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.csparam vdd_v={vdd} vdda_v={vdda}
* Skip the evaluation of a device whose terminal voltages have not moved since the last
* iteration (bypass): most of the array is idle in any one cycle. Keep it out of the standby
* bench, where it moves the nA-level currents.
.option klu bypass=1 vntol=1e-5
* Let bypass skip a device whose terminals moved less than 10 uV (vntol, 1 uV by default): on
* the extracted core the first 150 ns ran 12 % faster with every edge within 0.1 ps.

* save what the probes read
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ i(vvdd) i(vvdda) v(wden) v(wpre_b) v(pre_b) v(sae)
+ v(xcore.wwl0) v(xcore.fb0) v(xcore.rwl2) v(xctrl.xtime.lopen) v(xctrl.xtime.lopen_hi)

* Keep the 0.1 ns step limit: at 0.25 ns the interpolated FB-to-WDEN gap moves by 30 ps.
.tran 0.1n {t_end}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run
let half = vdd_v/2

* measure the power of VDD and VDDA over the alternating pass (edges 18 to 50, 190 to 510 ns)
meas tran i_vdd avg i(vvdd) from=190n to=510n
meas tran i_vdda avg i(vvdda) from=190n to=510n
let p_macro_uw = -(i_vdd*vdd_v + i_vdda*vdda_v)*1e6
print p_macro_uw

* measure the end of the write of word 0 (cycle 19, falling edge 205 ns) at bit 15: WWL low,
* FB high, WDEN low, then WBL precharge, each after the one before
meas tran tw_wwl when v(xcore.wwl0)=$&half fall=1 from=204n to=214n
meas tran tw_fb when v(xcore.fb0)=$&half rise=1 from=204n to=214n
meas tran tw_wden when v(wden)=$&half fall=1 from=204n to=214n
meas tran tw_wpre when v(wpre_b)=$&half fall=1 from=204n to=214n
let gap_wwl_fb_ns = (tw_fb - tw_wwl)*1e9
let gap_fb_wden_ns = (tw_wden - tw_fb)*1e9
let gap_wden_wpre_ns = (tw_wpre - tw_wden)*1e9
print gap_wwl_fb_ns gap_fb_wden_ns gap_wden_wpre_ns

* measure the end of the read of word 2 (cycle 20, falling edge 215 ns): SAE low before RWL,
* and RBL precharge after both
meas tran tr_sae when v(sae)=$&half fall=1 from=214n to=224n
meas tran tr_rwl when v(xcore.rwl2)=$&half fall=1 from=214n to=224n
meas tran tr_pre when v(pre_b)=$&half fall=1 from=214n to=224n
let gap_sae_rwl_ns = (tr_rwl - tr_sae)*1e9
let gap_rwl_pre_ns = (tr_pre - tr_rwl)*1e9
print gap_sae_rwl_ns gap_rwl_pre_ns

* write the outputs for tools/bits.py
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* write the input latches' enables for tools/latch.py
let lopen = v(xctrl.xtime.lopen)
let lopen_hi = v(xctrl.xtime.lopen_hi)
wrdata lopen.dat v(clk) lopen lopen_hi
rusage all
quit
.endc
.end
