* makeram retention bench: all 256 bits through a dip of the array supply to vret
*
* Circuit: the whole macro in the harness of benches/harness.spice. Sequence
* (tools/pattern.py, benches/stim/retention.spice): write the checkerboard to all 16 words,
* stop the clock low (EN low) for 300 ns, and meanwhile ramp VDDA from vdda down to vret in
* 20 ns, hold it 200 ns, ramp back in 20 ns; then read all 16 words.
* Prints bits_ok (tools/bits.py, 256 when every bit came back).
.param vret=1.0
.include stim/retention.spice
.include harness.spice

VVDD vdd 0 {vdd}
VVDDA vdda 0 pwl(0 {vdda} {t_dip1} {vdda} {t_dip2} {vret} {t_dip3} {vret} {t_dip4} {vdda})
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.option klu
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdda)
.tran 0.1n {t_end}
.csparam td2={t_dip2} td3={t_dip3}

.control
* XSPICE devices would cut trtol from 7 to 1 for the whole circuit; the bridges carry only
* the request flags, which settle within the cycle.
set xtrtol=7
run
meas tran vdda_dip_v max v(vdda) from=$&td2 to=$&td3
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
