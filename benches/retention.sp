* retention: all 256 bits through a dip of the array supply
.param vret=1.0
.include stim/retention.spice
.include harness.spice

* power the macro: VDDA ramps to vret in 20 ns, holds 200 ns and ramps back while the clock is stopped
VVDD vdd 0 {vdd}
VVDDA vdda 0 pwl(0 {vdda} {t_dip1} {vdda} {t_dip2} {vret} {t_dip3} {vret} {t_dip4} {vdda})
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

* bypass and vntol as in the macro bench: the figure is a bit count
.option klu bypass=1 vntol=1e-5

* save what the probes read
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdda)
.tran 0.1n {t_end}
.csparam td2={t_dip2} td3={t_dip3}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run

* check the dip's level
meas tran vdda_dip_v max v(vdda) from=$&td2 to=$&td3

* write the outputs for tools/bits.py
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
