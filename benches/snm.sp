* snm: hold butterfly of one bitcell
* Power the cell from {vdd}, never {vdda}: a row's at = {vdd = 1.6} must reach it.
Vdd vdd 0 {vdd}

* hold the cell: WWL and RWL low, FB high, both bitlines precharged
Vlo lo 0 0
Xbw lo 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_2
Xbr lo 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
Xbf vdd 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xbwb vdd 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
Xbrb vdd 0 0 vdd vdd rbl sky130_fd_sc_hd__buf_2
X1 wwl fb rwl wbl rbl vdd 0 bitcell

* cut the loop: force q or qb through a resistor switched between 1 mOhm and 1 TOhm
Vfq fq 0 0
Rfq fq x1.q 1e12
Vfqb fqb 0 0
Rfqb fqb x1.qb 1e12

.save v(vdd) v(x1.q) v(x1.qb)
.control
* settle the hold state and print the cell supply
op
let vv = v(vdd)
let st = vv/400
let vdda_v = vv
print vdda_v
set vvs = "$&vv"
set sts = "$&st"

* sweep 1: force q, record I2's output and trip
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $vvs $sts
meas dc i2_trip_v when v(x1.qb)=v(x1.q)
let i2o = v(x1.qb)

* sweep 2: force qb, record I1's output
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $vvs $sts
let i1o = v(x1.q)
let i2o = dc1.i2o

* check both sweeps, then write butterfly.dat for tools/snm.py (vin = k * vdd/400)
if length(i1o) <> 401
  echo "ERROR: sweep 2 has the wrong length"
  quit 1
end
if length(i2o) <> 401
  echo "ERROR: sweep 1 has the wrong length"
  quit 1
end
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
