* model wpulse_cell: shortest write pulse of a schematic cell with the drawn wire loads

* The cell under test is bitcell_drawn: the schematic cell with the extracted capacitors of
* its own nets and its share of the row's lines, written by tools/model_bench.py.

* the other 15 columns' cells on the row, and 15 of the row's 16 wire shares
.subckt rowrest WWL RWL FB BL VDDA VSS
XC1 WWL FB RWL BL BL VDDA VSS bitcell
XC2 WWL FB RWL BL BL VDDA VSS bitcell
XC3 WWL FB RWL BL BL VDDA VSS bitcell
XC4 WWL FB RWL BL BL VDDA VSS bitcell
XC5 WWL FB RWL BL BL VDDA VSS bitcell
XC6 WWL FB RWL BL BL VDDA VSS bitcell
XC7 WWL FB RWL BL BL VDDA VSS bitcell
XC8 WWL FB RWL BL BL VDDA VSS bitcell
XC9 WWL FB RWL BL BL VDDA VSS bitcell
XC10 WWL FB RWL BL BL VDDA VSS bitcell
XC11 WWL FB RWL BL BL VDDA VSS bitcell
XC12 WWL FB RWL BL BL VDDA VSS bitcell
XC13 WWL FB RWL BL BL VDDA VSS bitcell
XC14 WWL FB RWL BL BL VDDA VSS bitcell
XC15 WWL FB RWL BL BL VDDA VSS bitcell
CWWL WWL VSS 22.69f
CRWL RWL VSS 19.13f
CFB FB VSS 22.41f
.ends rowrest

* supplies: VDDA from vdd, as the cell-level benches do; drivers on vddi
VVDD vdd 0 {vdd}
VVDDI vddi 0 {vdd}

* Four write cycles 7.5 ns apart, whatever the pulse, so every run of the search sees the
* same time grid: 0 at the full 4.5 ns, 1 at width tw1, 1 at the full width, 0 at width tw0.
* WDEN ends 0.5 ns after the enables and precharge returns 0.3 ns later, in the
* controller's order.
.param tw1=4.5e-9 tw0=4.5e-9 tr=50e-12 full=4.5e-9
.param c0=1e-9 c1={c0+7.5e-9} c2={c1+7.5e-9} c3={c2+7.5e-9}
Vs_wr s_wr 0 pwl(0 0 {c0} 0 {c0+tr} {vdd} {c0+tr+full} {vdd} {c0+2*tr+full} 0
+ {c1} 0 {c1+tr} {vdd} {c1+tr+tw1} {vdd} {c1+2*tr+tw1} 0
+ {c2} 0 {c2+tr} {vdd} {c2+tr+full} {vdd} {c2+2*tr+full} 0
+ {c3} 0 {c3+tr} {vdd} {c3+tr+tw0} {vdd} {c3+2*tr+tw0} 0)
Vs_wden s_wden 0 pwl(0 0 {c0} 0 {c0+tr} {vdd} {c0+tr+full+0.5e-9} {vdd} {c0+2*tr+full+0.5e-9} 0
+ {c1} 0 {c1+tr} {vdd} {c1+tr+tw1+0.5e-9} {vdd} {c1+2*tr+tw1+0.5e-9} 0
+ {c2} 0 {c2+tr} {vdd} {c2+tr+full+0.5e-9} {vdd} {c2+2*tr+full+0.5e-9} 0
+ {c3} 0 {c3+tr} {vdd} {c3+tr+tw0+0.5e-9} {vdd} {c3+2*tr+tw0+0.5e-9} 0)
Vs_pre s_pre 0 pwl(0 {vdd} {c0-0.2e-9} {vdd} {c0-0.2e-9+tr} 0 {c0+tr+full+0.8e-9} 0 {c0+2*tr+full+0.8e-9} {vdd}
+ {c1-0.2e-9} {vdd} {c1-0.2e-9+tr} 0 {c1+tr+tw1+0.8e-9} 0 {c1+2*tr+tw1+0.8e-9} {vdd}
+ {c2-0.2e-9} {vdd} {c2-0.2e-9+tr} 0 {c2+tr+full+0.8e-9} 0 {c2+2*tr+full+0.8e-9} {vdd}
+ {c3-0.2e-9} {vdd} {c3-0.2e-9+tr} 0 {c3+tr+tw0+0.8e-9} 0 {c3+2*tr+tw0+0.8e-9} {vdd})
Vs_dl s_dl 0 pwl(0 0 {c1-1e-9} 0 {c1-1e-9+tr} {vdd} {c3-1e-9} {vdd} {c3-1e-9+tr} 0)

* drive the strobes as the controller does: buf_4 on WWLEN, FBEN and WDEN, inv_8 on WPRE_B
Xb_wr s_wr 0 0 vddi vddi g_wr sky130_fd_sc_hd__buf_2
Xb_wden s_wden 0 0 vddi vddi g_wden sky130_fd_sc_hd__buf_2
Xb_pre s_pre 0 0 vddi vddi pre_on sky130_fd_sc_hd__buf_2
Xd_wwlen g_wr 0 0 vdd vdd wwlen sky130_fd_sc_hd__buf_4
Xd_fben g_wr 0 0 vdd vdd fben sky130_fd_sc_hd__buf_4
Xd_wden g_wden 0 0 vdd vdd wden sky130_fd_sc_hd__buf_4
Xd_wpre pre_on 0 0 vdd vdd wpre_b sky130_fd_sc_hd__inv_8
Xb_dl s_dl 0 0 vddi vddi dl sky130_fd_sc_hd__buf_2
CW_WWLEN wwlen 0 9f
CW_FBEN fben 0 9f
CW_WDEN wden 0 10f
CW_WPRE wpre_b 0 10f
CW_DL dl 0 5f

* hold the other rows: word lines low, FB high
Xb_on vddi 0 0 vddi vddi on sky130_fd_sc_hd__buf_2
Xb_off 0 0 0 vddi vddi off sky130_fd_sc_hd__buf_2

* Write 0 to the rest of the row: its access devices then conduct, and their channel charge
* slows WWL most, so this word needs the longest pulse.
Xb_bl 0 0 0 vddi vddi bl sky130_fd_sc_hd__buf_4

* place the row: driver, cell under test, the rest of the row
Xrd on on off wwlen fben wwl rwl fb vdd 0 rowdrv
Xc wwl fb rwl wbl on vdd 0 bitcell_drawn
XR wwl rwl fb bl vdd 0 rowrest

* place the column: write driver, the other 15 cells on WBL (storing 0), drawn WBL wire
Xwd wbl dl wden wpre_b vdd 0 wdrv
Xl1 off on off wbl on vdd 0 bitcell
Xl2 off on off wbl on vdd 0 bitcell
Xl3 off on off wbl on vdd 0 bitcell
Xl4 off on off wbl on vdd 0 bitcell
Xl5 off on off wbl on vdd 0 bitcell
Xl6 off on off wbl on vdd 0 bitcell
Xl7 off on off wbl on vdd 0 bitcell
Xl8 off on off wbl on vdd 0 bitcell
Xl9 off on off wbl on vdd 0 bitcell
Xl10 off on off wbl on vdd 0 bitcell
Xl11 off on off wbl on vdd 0 bitcell
Xl12 off on off wbl on vdd 0 bitcell
Xl13 off on off wbl on vdd 0 bitcell
Xl14 off on off wbl on vdd 0 bitcell
Xl15 off on off wbl on vdd 0 bitcell
Cwbl wbl 0 10.885f
.ic v(xl1.q)=0 v(xl2.q)=0 v(xl3.q)=0 v(xl4.q)=0 v(xl5.q)=0 v(xl6.q)=0 v(xl7.q)=0 v(xl8.q)=0
+ v(xl9.q)=0 v(xl10.q)=0 v(xl11.q)=0 v(xl12.q)=0 v(xl13.q)=0 v(xl14.q)=0 v(xl15.q)=0

.option method=gear
.save v(vdd) v(wwl) v(xc.q) v(xc.qb)

.control
set tstep = 50p
set nrep = 14
set nlast = 17
set lo1 = 0
set hi1 = 4.5e-9
set lo0 = 0
set hi0 = 4.5e-9
let res = 4.5e-9/8192

* search both widths: run 0 at the full pulse, runs 1 to 13 bisect, the last runs confirm
let k = 0
while k le $nlast
  set tw1s = 4.5e-9
  set tw0s = 4.5e-9
  if (k gt 0) and (k lt $nrep)
    let m1 = ($lo1 + $hi1)/2
    let m0 = ($lo0 + $hi0)/2
    set tw1s = "$&m1"
    set tw0s = "$&m0"
  end
  if k ge $nrep
    set tw1s = $hi1
    set tw0s = $hi0
  end
  alterparam tw1 = $tw1s
  alterparam tw0 = $tw0s
  reset

  * check each write 2.6 ns after its pulse ends, once FB is back high
  let tc1 = 1e-9 + 7.5e-9 + $tw1s + 2.6e-9
  let tc0 = 1e-9 + 22.5e-9 + $tw0s + 2.6e-9
  set tc1s = "$&tc1"
  set tc0s = "$&tc0"
  set kk = "$&k"
  tran $tstep 31n
  let vv = v(vdd)[0]
  meas tran chk_q1 find v(xc.q) at=$tc1s
  meas tran chk_qb1 find v(xc.qb) at=$tc1s
  meas tran chk_q0 find v(xc.q) at=$tc0s
  meas tran chk_qb0 find v(xc.qb) at=$tc0s
  let p1 = (chk_q1 gt 0.9*vv) and (chk_qb1 lt 0.1*vv)
  let p0 = (chk_q0 lt 0.1*vv) and (chk_qb0 gt 0.9*vv)

  * narrow the search, or confirm it
  if k eq 0
    if (p1 eq 0) or (p0 eq 0)
      echo "ERROR: run 0: a write fails at the full 4.5 ns pulse"
      quit 1
    end
  end
  if (k gt 0) and (k lt $nrep)
    if p1
      set hi1 = $tw1s
    else
      set lo1 = $tw1s
    end
    if p0
      set hi0 = $tw0s
    else
      set lo0 = $tw0s
    end
  end
  if k ge $nrep
    if p1 and p0
      break
    end
    if k eq $nlast
      echo "ERROR: run $kk: a write still fails at widths $tw1s (1) and $tw0s (0)"
      quit 1
    end
    * A width at the very edge of passing may fail on confirmation: widen it by one step.
    if p1 eq 0
      let h1 = $hi1 + res
      set hi1 = "$&h1"
    end
    if p0 eq 0
      let h0 = $hi0 + res
      set hi0 = "$&h0"
    end
  end
  let k = k + 1
end

* measure the confirmed pulses at the cell's WWL
let half = 0.5*vv
meas tran w1 trig v(wwl) val=half rise=2 targ v(wwl) val=half fall=2
meas tran w0 trig v(wwl) val=half rise=4 targ v(wwl) val=half fall=4
let t_wpulse1_ns = w1*1e9
let t_wpulse0_ns = w0*1e9
let t_wpulse_ns = max(t_wpulse1_ns, t_wpulse0_ns)
echo "t_wpulse_ns = $&t_wpulse_ns"
echo "t_wpulse1_ns = $&t_wpulse1_ns"
echo "t_wpulse0_ns = $&t_wpulse0_ns"
quit
.endc
.end
