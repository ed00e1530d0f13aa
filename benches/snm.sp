* snm: hold butterfly of one bitcell (FB high, WWL and RWL low), each inverter swept with its loop cut
*
* One bitcell, VDDA from {vdd} (never {vdda}: at = {vdd = 1.6} must reach the cell). The word lines
* and bitlines come from kit buffers (WWL and RWL low, FB high, WBL and RBL precharged high).
* The loop is cut by forcing a node of the same cell instance from the bench through a resistor
* altered between 1 mOhm (forcing) and 1 TOhm (open):
*   sweep 1: q forced, I2's output qb recorded (i2_out)
*   sweep 2: qb forced, I1's output q recorded (i1_out)
* Writes butterfly.dat (header "vin i2_out i1_out", vin from 0 to vdd in steps of vdd/400) into
* the run folder for the SNM extractor (tools/snm.py, which prints hold_snm_mv).
* Prints vdda_v (the cell supply) and i2_trip_v (I2's switching point, qb = q, from sweep 1).
Vdd vdd 0 {vdd}
* hold-state controls through kit buffers
Vlo lo 0 0
Xbw lo 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_2
Xbr lo 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
Xbf vdd 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xbwb vdd 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
Xbrb vdd 0 0 vdd vdd rbl sky130_fd_sc_hd__buf_2
X1 wwl fb rwl wbl rbl vdd 0 bitcell
* loop-cut forcing
Vfq fq 0 0
Rfq fq x1.q 1e12
Vfqb fqb 0 0
Rfqb fqb x1.qb 1e12
.save v(vdd) v(x1.q) v(x1.qb)
.control
op
let vv = v(vdd)
let st = vv/400
let vdda_v = vv
print vdda_v
set vvs = "$&vv"
set sts = "$&st"
* sweep 1: force q, record I2
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $vvs $sts
meas dc i2_trip_v when v(x1.qb)=v(x1.q)
let i2o = v(x1.qb)
* sweep 2: force qb, record I1
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $vvs $sts
let i1o = v(x1.q)
let i2o = dc1.i2o
if length(i1o) <> 401
  echo "ERROR: sweep 2 has the wrong length"
  quit 1
end
if length(i2o) <> 401
  echo "ERROR: sweep 1 has the wrong length"
  quit 1
end
* vin is the swept input, k * vdd/400
echo "vin i2_out i1_out" > butterfly.dat
let k = 0
while k < 401
  let xin = k * $sts
  let a = i2o[k]
  let b = i1o[k]
  echo "$&xin $&a $&b" >> butterfly.dat
  let k = k + 1
end
quit
.endc
.end
