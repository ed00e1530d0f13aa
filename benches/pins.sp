* pins: the macro with its inputs at the pin timing's limits
* The macro bench's sequence (checkerboard and inverse through all 16 words, 512 bits read),
* driven straight onto the macro's pins with no buffer between: every input's 50% point is
* exactly 1.5 ns before CLK's (setup) and 0.3 ns after it (hold), and carries the complement
* in between, so a latch that closes late or a path that needs more than the setup shows.
.include stim/pins.spice
.include dut.spice

* power the macro; the Q loads run from vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.csparam vdd_v={vdd}
* bypass and the 0.1 ns step limit as in the macro bench
.option klu bypass=1

* save what the probes read
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(d0) v(xctrl.xtime.lopen)
.tran 0.1n {t_end}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run
let half = vdd_v/2

* measure the hold at the first write of an inverse (word 0, edge 19 at 200 ns), where every D
* takes the complement 0.3 ns after CLK: the latches' enable falls after CLK rises, and the
* margin is the time from its fall to D0's change
meas tran t_clk when v(clk)=$&half rise=1 from=199n to=201n
meas tran t_lopen when v(xctrl.xtime.lopen)=$&half fall=1 from=199n to=201n
meas tran t_d0 when v(d0)=$&half fall=1 from=200n to=201n
let hold_ns = (t_d0 - t_clk)*1e9
let latch_close_ns = (t_lopen - t_clk)*1e9
let hold_margin_ns = (t_d0 - t_lopen)*1e9
print hold_ns latch_close_ns hold_margin_ns

* write the outputs for tools/bits.py
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
