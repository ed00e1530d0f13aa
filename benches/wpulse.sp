* wpulse: shortest write pulse of one bitcell
Vdd vdd 0 {vdd}
.param tw1=4.5e-9 tw0=4.5e-9
* Start every cycle 7.5 ns after the one before, whatever its pulse, so that each run of the
* search sees the same time grid: with cycles that follow the pulse, a width at the edge of
* passing could pass in one run and fail in the next.
.param c0=1e-9 c1={c0+7.5e-9} c2={c1+7.5e-9} c3={c2+7.5e-9}
.option method=gear
* drive the strobes: cycle 0 writes 0 and cycle 2 writes 1 with the full 4.5 ns pulse,
* cycle 1 writes 1 with tw1 and cycle 3 writes 0 with tw0
Vwwlen wwlen_s 0 PWL(0 0 {c0} 0 {c0+50e-12} {vdd} {c0+50e-12+4.5e-9+0} {vdd} {c0+2*50e-12+4.5e-9+0} 0 {c1} 0 {c1+50e-12} {vdd} {c1+50e-12+tw1+0} {vdd} {c1+2*50e-12+tw1+0} 0 {c2} 0 {c2+50e-12} {vdd} {c2+50e-12+4.5e-9+0} {vdd} {c2+2*50e-12+4.5e-9+0} 0 {c3} 0 {c3+50e-12} {vdd} {c3+50e-12+tw0+0} {vdd} {c3+2*50e-12+tw0+0} 0)
Vfben fben_s 0 PWL(0 0 {c0} 0 {c0+50e-12} {vdd} {c0+50e-12+4.5e-9+0} {vdd} {c0+2*50e-12+4.5e-9+0} 0 {c1} 0 {c1+50e-12} {vdd} {c1+50e-12+tw1+0} {vdd} {c1+2*50e-12+tw1+0} 0 {c2} 0 {c2+50e-12} {vdd} {c2+50e-12+4.5e-9+0} {vdd} {c2+2*50e-12+4.5e-9+0} 0 {c3} 0 {c3+50e-12} {vdd} {c3+50e-12+tw0+0} {vdd} {c3+2*50e-12+tw0+0} 0)
Vwden wden_s 0 PWL(0 0 {c0} 0 {c0+50e-12} {vdd} {c0+50e-12+4.5e-9+0.5e-9} {vdd} {c0+2*50e-12+4.5e-9+0.5e-9} 0 {c1} 0 {c1+50e-12} {vdd} {c1+50e-12+tw1+0.5e-9} {vdd} {c1+2*50e-12+tw1+0.5e-9} 0 {c2} 0 {c2+50e-12} {vdd} {c2+50e-12+4.5e-9+0.5e-9} {vdd} {c2+2*50e-12+4.5e-9+0.5e-9} 0 {c3} 0 {c3+50e-12} {vdd} {c3+50e-12+tw0+0.5e-9} {vdd} {c3+2*50e-12+tw0+0.5e-9} 0)
Vwpreb wpreb_s 0 PWL(0 0 {c0-0.2e-9} 0 {c0-0.2e-9+50e-12} {vdd} {c0+50e-12+4.5e-9+0.8e-9} {vdd} {c0+2*50e-12+4.5e-9+0.8e-9} 0 {c1-0.2e-9} 0 {c1-0.2e-9+50e-12} {vdd} {c1+50e-12+tw1+0.8e-9} {vdd} {c1+2*50e-12+tw1+0.8e-9} 0 {c2-0.2e-9} 0 {c2-0.2e-9+50e-12} {vdd} {c2+50e-12+4.5e-9+0.8e-9} {vdd} {c2+2*50e-12+4.5e-9+0.8e-9} 0 {c3-0.2e-9} 0 {c3-0.2e-9+50e-12} {vdd} {c3+50e-12+tw0+0.8e-9} {vdd} {c3+2*50e-12+tw0+0.8e-9} 0)
Vdl dl_s 0 PWL(0 0 {c1-1e-9} 0 {c1-1e-9+50e-12} {vdd} {c3-1e-9} {vdd} {c3-1e-9+50e-12} 0)
Vlo lo 0 0

* buffer the controls
Xbwwlen wwlen_s 0 0 vdd vdd wwlen sky130_fd_sc_hd__buf_2
Xbfben fben_s 0 0 vdd vdd fben sky130_fd_sc_hd__buf_2
Xbwden wden_s 0 0 vdd vdd wden sky130_fd_sc_hd__buf_2
Xbwpreb wpreb_s 0 0 vdd vdd wpreb sky130_fd_sc_hd__buf_2
Xbdl dl_s 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2
Xbpa vdd 0 0 vdd vdd pa sky130_fd_sc_hd__buf_2
Xbpb vdd 0 0 vdd vdd pb sky130_fd_sc_hd__buf_2
Xbre lo 0 0 vdd vdd rwlen sky130_fd_sc_hd__buf_2
Xboff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_2  $ held word lines of the other rows
Xbon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2  $ held FB of the other rows, RBL level
Xbwr lo 0 0 vdd vdd wblr sky130_fd_sc_hd__buf_4  $ the other columns' WBL, low: the rest of the word 0, whose formed channels load WWL most

* place the row: driver, cell under test, the other 14 cells lumped, wire
Xrd pa pb rwlen wwlen fben wwl rwl fb vdd 0 rowdrv
Xc wwl fb rwl wbl on vdd 0 bitcell
XRA wblr wwl rq 0 sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 14 access gates; drains on the other columns' WBL
XRF rnf fb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.88 l=0.15 ad=0.882 as=1.7052 pd=12.06 ps=12.34  $ 14 FB-device gates
XRR on rwl rnr 0 sky130_fd_pr__nfet_01v8_lvt w=5.88 l=0.15 ad=1.7052 as=0.882 pd=12.34 ps=12.06  $ 14 read-access gates
Crq rq 0 20f  $ the 14 q nodes
Crnf rnf 0 5f  $ the 14 FB-device drains
Crnr rnr 0 5f  $ the 14 read-stack middles
Cwwl wwl 0 24.2f  $ row wire: 16 columns of the drawn column's 1.513 fF (cells/column_sch.spice)
Cfb fb 0 23.9f  $ row wire: 16 x 1.494 fF, drawn
Crwl rwl 0 20.4f  $ row wire: 16 x 1.276 fF, drawn

* place the column: write driver, the other 15 cells on WBL (held, storing 0), wire
Xwd wbl dl wden wpreb vdd 0 wdrv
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
Cwbl wbl 0 10.9f  $ WBL wire over 16 cells, drawn (10.885 fF)

* probe the write level: a copy of the access device into a copy of I2's gate, loop open
Vwc wblc_s 0 PWL(0 0 0.5e-9 0 0.55e-9 {vdd})
Xbwc wblc_s 0 0 vdd vdd wblc sky130_fd_sc_hd__buf_2
XQA wblc wwl qc 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ copy of the cell's XMA
XQN2A qbc qc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ copy of XMN2A
XQN2B 0 qc qbc 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ copy of XMN2B
XQP2 qbc qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of XMP2

* probe I2's trip: a copy of I2 with input and output joined
XTN2A t2 t2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ copy of XMN2A
XTN2B 0 t2 t2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71  $ copy of XMN2B
XTP2 t2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of XMP2

* store 0 in the held cells
.ic v(xl1.q)=0 v(xl2.q)=0 v(xl3.q)=0 v(xl4.q)=0 v(xl5.q)=0 v(xl6.q)=0 v(xl7.q)=0 v(xl8.q)=0 v(xl9.q)=0 v(xl10.q)=0 v(xl11.q)=0 v(xl12.q)=0 v(xl13.q)=0 v(xl14.q)=0 v(xl15.q)=0
.save v(vdd) v(wwl) v(fb) v(xc.q) v(xc.qb) v(qc) v(t2)

.control
set tstep = 50p
set nrep = 14
set nlast = 20
set lo1 = 0
set hi1 = 4.5e-9
set lo0 = 0
set hi0 = 4.5e-9
let res = 4.5e-9/8192
let grow = 1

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

  * check each write 2.6 ns after its pulse ends (about 2 ns after FB closes again)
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
    * A width at the very edge of passing may fail on confirmation, as the other write's
    * width moves the time steps: widen it by 1, 2, 4 ... steps (up to 35 ps in all).
    if p1 eq 0
      let h1 = $hi1 + res*grow
      set hi1 = "$&h1"
    end
    if p0 eq 0
      let h0 = $hi0 + res*grow
      set hi0 = "$&h0"
    end
    let grow = 2*grow
  end
  let k = k + 1
end

* measure the confirmed pulses at the cell's WWL, the write level and I2's trip
let half = 0.5*vv
meas tran w1 trig v(wwl) val=half rise=2 targ v(wwl) val=half fall=2
meas tran w0 trig v(wwl) val=half rise=4 targ v(wwl) val=half fall=4
meas tran qlev find v(qc) at=5.4n
meas tran trip find v(t2) at=0.4n

* print the figures
let t_wpulse1_ns = w1*1e9
let t_wpulse0_ns = w0*1e9
let t_wpulse_ns = max(t_wpulse1_ns, t_wpulse0_ns)
let q_level_v = qlev
let i2_trip_v = trip
let vdda_v = vv
let write_margin_mv = (qlev - trip)*1000
print t_wpulse_ns t_wpulse1_ns t_wpulse0_ns
print q_level_v i2_trip_v vdda_v write_margin_mv
echo "search: WWLEN width for 1 in [$lo1, $hi1], for 0 in [$lo0, $hi0]"
quit
.endc
.end
