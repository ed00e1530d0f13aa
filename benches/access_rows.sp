* access_rows: every row read as 0x0000 over a held 0xFFFF
.include stim/access_rows.spice
.include harness.spice

* power the macro; drivers and loads run from vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.option klu

* save what the probe reads
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 50p {t_end}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run

* write the outputs for tools/access.py
set wr_singlescale
set wr_vecnames
wrdata q.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage all
quit
.endc
.end
