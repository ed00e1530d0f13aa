* makeram standby bench: supply current with the clock stopped low and EN low
*
* Circuit: the whole macro in the harness of benches/harness.spice. Sequence
* (tools/pattern.py, benches/stim/standby.spice): write 0x0000 to all 16 words and stop the
* clock low for 120 ns (t_stop1 to t_stop1_end); write 0xFFFF to all 16 words and stop it
* again (t_stop2 to t_stop2_end). The current is the mean of VDD plus VDDC plus VDDA (the
* macro's supply pins, the controller's share included) over the last 40 ns of each stop,
* from the transient (no operating point, which could leave a latch unsettled).
* Prints i_standby_ua, the worse pattern, and each pattern's current.
.include stim/standby.spice
.include harness.spice

VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.save i(vvdd) i(vvdda) i(vvddc) v(q0)
.tran 20p {t_end}

.meas tran i0_vdd avg i(vvdd) from={t_stop1_end-40n} to={t_stop1_end}
.meas tran i0_vdda avg i(vvdda) from={t_stop1_end-40n} to={t_stop1_end}
.meas tran i0_vddc avg i(vvddc) from={t_stop1_end-40n} to={t_stop1_end}
.meas tran i1_vdd avg i(vvdd) from={t_stop2_end-40n} to={t_stop2_end}
.meas tran i1_vdda avg i(vvdda) from={t_stop2_end-40n} to={t_stop2_end}
.meas tran i1_vddc avg i(vvddc) from={t_stop2_end-40n} to={t_stop2_end}
.meas tran i_standby_zeros_ua param='-(i0_vdd + i0_vdda + i0_vddc)*1e6'
.meas tran i_standby_ones_ua param='-(i1_vdd + i1_vdda + i1_vddc)*1e6'
.meas tran i_standby_ua param='max(i_standby_zeros_ua, i_standby_ones_ua)'
.meas tran i_standby_array_ua param='-min(i0_vdda, i1_vdda)*1e6'
.end
