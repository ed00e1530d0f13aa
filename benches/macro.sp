* makeram macro bench: checkerboard and its inverse through all 16 words at 100 MHz
*
* Circuit: the whole macro (controller and core, every analog block as transistors) in the
* harness of benches/harness.spice. Sequence (tools/pattern.py, benches/stim/macro.spice):
* two reset cycles; write the checkerboard to words 0-15 (even words 0xAAAA, odd 0x5555);
* for the even words, then the odd, read the word and write its inverse; read all 16.
* Inputs change 0.3 ns after each rising edge; D on a read cycle is the complement of the
* addressed word (DR-2).
* Prints: bits_ok (tools/bits.py, 512 when every read is right); p_macro_uw, the mean power
* of VDD plus VDDA over the alternating pass (cycles 18 to 49), the controller excluded (it
* has its own supply pin VDDC); the end-of-cycle gaps at bit 15 (DR-1, DR-3) of one write
* (cycle 19, word 0, edge 200 ns) and one read (cycle 20, word 2, edge 210 ns).
.include stim/macro.spice
.include harness.spice

VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.csparam vdd_v={vdd} vdda_v={vdda}
.option klu
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ i(vvdd) i(vvdda) v(xdut.wden) v(xdut.wpre_b) v(xdut.pre_b) v(xdut.sae)
+ v(xdut.xcore.wwl0) v(xdut.xcore.fb0) v(xdut.xcore.rwl2)
.tran 0.1n {t_end}

.control
* XSPICE devices would cut the transient's truncation tolerance (trtol) from 7 to 1 for the
* whole circuit; the bridges carry only the request flags, which settle within the cycle.
set xtrtol=7
run
let half = vdd_v/2
* Power over the alternating read/write pass: edges 18 to 50 (190 ns to 510 ns).
meas tran i_vdd avg i(vvdd) from=190n to=510n
meas tran i_vdda avg i(vvdda) from=190n to=510n
let p_macro_uw = -(i_vdd*vdd_v + i_vdda*vdda_v)*1e6
print p_macro_uw
* End of the write of cycle 19 (word 0; falling edge at 205 ns): WWL low, FB high, WDEN low,
* then WBL precharge on, each step after the one before.
meas tran tw_wwl when v(xdut.xcore.wwl0)=$&half fall=1 from=204n to=214n
meas tran tw_fb when v(xdut.xcore.fb0)=$&half rise=1 from=204n to=214n
meas tran tw_wden when v(xdut.wden)=$&half fall=1 from=204n to=214n
meas tran tw_wpre when v(xdut.wpre_b)=$&half fall=1 from=204n to=214n
let gap_wwl_fb_ns = (tw_fb - tw_wwl)*1e9
let gap_fb_wden_ns = (tw_wden - tw_fb)*1e9
let gap_wden_wpre_ns = (tw_wpre - tw_wden)*1e9
print gap_wwl_fb_ns gap_fb_wden_ns gap_wden_wpre_ns
* End of the read of cycle 20 (word 2; falling edge at 215 ns): the output latch closes
* (SAE low) before RWL falls, and RBL precharge waits for both.
meas tran tr_sae when v(xdut.sae)=$&half fall=1 from=214n to=224n
meas tran tr_rwl when v(xdut.xcore.rwl2)=$&half fall=1 from=214n to=224n
meas tran tr_pre when v(xdut.pre_b)=$&half fall=1 from=214n to=224n
let gap_sae_rwl_ns = (tr_rwl - tr_sae)*1e9
let gap_rwl_pre_ns = (tr_pre - tr_rwl)*1e9
print gap_sae_rwl_ns gap_rwl_pre_ns
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
