* model leak_cell: hold current of one bitcell storing 0 and one storing 1

* supplies: each cell's VDDA apart, drivers on vddi
VVDDA0 vdda0 0 {vdda}
VVDDA1 vdda1 0 {vdda}
VVDDI vddi 0 {vdd}

* write both cells at 1 to 4 ns (FB low, WWL high), then hold with WBL and RBL high
.param tr=50p
Vs_wwl s_wwl 0 pwl(0 0 1.1n 0 '1.1n+tr' {vdd} 4n {vdd} '4n+tr' 0)
Vs_fb s_fb 0 pwl(0 {vdd} 1n {vdd} '1n+tr' 0 4.5n 0 '4.5n+tr' {vdd})
Vs_wbl0 s_wbl0 0 pwl(0 {vdd} 0.5n {vdd} '0.5n+tr' 0 5n 0 '5n+tr' {vdd})
Xb_wwl s_wwl 0 0 vddi vddi wwl sky130_fd_sc_hd__buf_4
Xb_fb s_fb 0 0 vddi vddi fb sky130_fd_sc_hd__buf_4
Xb_rwl 0 0 0 vddi vddi rwl sky130_fd_sc_hd__buf_2
Xb_wbl0 s_wbl0 0 0 vddi vddi wbl0_drive sky130_fd_sc_hd__buf_2
Xb_wbl1 vddi 0 0 vddi vddi wbl1_drive sky130_fd_sc_hd__buf_2
Xb_rbl vddi 0 0 vddi vddi rbl sky130_fd_sc_hd__buf_2

* sense the current from each WBL into its cell
Vi_wbl0 wbl0_drive wbl0 0
Vi_wbl1 wbl1_drive wbl1 0

* place the two cells
Xc0 wwl fb rwl wbl0 rbl vdda0 0 bitcell
Xc1 wwl fb rwl wbl1 rbl vdda1 0 bitcell

.csparam vdd_v={vdd}
.save v(xc0.q) v(xc1.q) i(vvdda0) i(vvdda1) i(vi_wbl0) i(vi_wbl1)
.tran 50p 40n

.control
run

* check the stored values
meas tran q0 find v(xc0.q) at=40n
meas tran q1 find v(xc1.q) at=40n
if (q0 gt 0.1*vdd_v) or (q1 lt 0.9*vdd_v)
  echo "ERROR: a cell did not take its value"
  quit 1
end

* average the hold currents over the last 10 ns
meas tran a0 avg i(vvdda0) from=30n to=40n
meas tran a1 avg i(vvdda1) from=30n to=40n
meas tran b0 avg i(vi_wbl0) from=30n to=40n
meas tran b1 avg i(vi_wbl1) from=30n to=40n
let i_cell0_ua = -a0*1e6
let i_cell1_ua = -a1*1e6
let i_cell0_wbl_ua = b0*1e6
let i_cell1_wbl_ua = b1*1e6
echo "i_cell0_ua = $&i_cell0_ua"
echo "i_cell1_ua = $&i_cell1_ua"
echo "i_cell0_wbl_ua = $&i_cell0_wbl_ua"
echo "i_cell1_wbl_ua = $&i_cell1_wbl_ua"
quit
.endc
.end
