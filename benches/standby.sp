* standby: supply current with the clock stopped
.include stim/standby.spice
.include harness.spice

* power the macro; drivers and loads run from vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDC vddc 0 {vdd}
VVDDI vddi 0 {vdd}

.option klu

* save the supply currents
.save i(vvdd) i(vvdda) i(vvddc)
.tran 0.1n {t_end}
.csparam ts1={t_stop1} ts1e={t_stop1_end} ts2={t_stop2} ts2e={t_stop2_end}

.control
* Restore trtol to 7: an XSPICE device cuts it to 1 for the whole circuit, and the bridges
* carry only request flags that settle within the cycle.
set xtrtol=7
run

* average VDD, VDDC and VDDA from 50 ns to 10 ns before each stop ends, zeros then ones; the
* next cycle's inputs arrive 9.7 ns before its edge
let w1 = ts1e - 50e-9
let e1 = ts1e - 10e-9
let w2 = ts2e - 50e-9
let e2 = ts2e - 10e-9
meas tran i0_vdd avg i(vvdd) from=$&w1 to=$&e1
meas tran i0_vdda avg i(vvdda) from=$&w1 to=$&e1
meas tran i0_vddc avg i(vvddc) from=$&w1 to=$&e1
meas tran i1_vdd avg i(vvdd) from=$&w2 to=$&e2
meas tran i1_vdda avg i(vvdda) from=$&w2 to=$&e2
meas tran i1_vddc avg i(vvddc) from=$&w2 to=$&e2

* print the worse pattern and each pattern's currents
let i_standby_zeros_ua = -(i0_vdd + i0_vdda + i0_vddc)*1e6
let i_standby_ones_ua = -(i1_vdd + i1_vdda + i1_vddc)*1e6
let i_standby_ua = (i_standby_zeros_ua + i_standby_ones_ua + abs(i_standby_zeros_ua - i_standby_ones_ua))/2
let i_array_zeros_ua = -i0_vdda*1e6
let i_array_ones_ua = -i1_vdda*1e6
let i_ctrl_zeros_ua = -i0_vddc*1e6
print i_standby_ua i_standby_zeros_ua i_standby_ones_ua i_array_zeros_ua i_array_ones_ua i_ctrl_zeros_ua
rusage all
quit
.endc
.end
