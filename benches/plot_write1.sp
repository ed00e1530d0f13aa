* plot_write1: write of a one with the full word-line pulse
Vdd vdd 0 {vdd}
.param c0=1e-9 c1={c0+7.5e-9} tr=50e-12 tw=4.5e-9
.option method=gear

* drive the strobes: cycle 0 writes 0, cycle 1 writes 1, both with the full 4.5 ns pulse
Vwwlen wwlen_s 0 PWL(0 0 {c0} 0 {c0+tr} {vdd} {c0+tr+tw} {vdd} {c0+2*tr+tw} 0 {c1} 0 {c1+tr} {vdd} {c1+tr+tw} {vdd} {c1+2*tr+tw} 0)
Vfben fben_s 0 PWL(0 0 {c0} 0 {c0+tr} {vdd} {c0+tr+tw} {vdd} {c0+2*tr+tw} 0 {c1} 0 {c1+tr} {vdd} {c1+tr+tw} {vdd} {c1+2*tr+tw} 0)
Vwden wden_s 0 PWL(0 0 {c0} 0 {c0+tr} {vdd} {c0+tr+tw+0.5e-9} {vdd} {c0+2*tr+tw+0.5e-9} 0 {c1} 0 {c1+tr} {vdd} {c1+tr+tw+0.5e-9} {vdd} {c1+2*tr+tw+0.5e-9} 0)
Vwpreb wpreb_s 0 PWL(0 0 {c0-0.2e-9} 0 {c0-0.2e-9+tr} {vdd} {c0+tr+tw+0.8e-9} {vdd} {c0+2*tr+tw+0.8e-9} 0 {c1-0.2e-9} 0 {c1-0.2e-9+tr} {vdd} {c1+tr+tw+0.8e-9} {vdd} {c1+2*tr+tw+0.8e-9} 0)
Vdl dl_s 0 PWL(0 0 {c1-1e-9} 0 {c1-1e-9+tr} {vdd})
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
Xbwr dl 0 0 vdd vdd wblr sky130_fd_sc_hd__buf_4  $ the other columns' WBL in a word write

* place the row: driver, cell under test, the other 14 cells lumped, wire
Xrd pa pb rwlen wwlen fben wwl rwl fb vdd 0 rowdrv
Xc wwl fb rwl wbl on vdd 0 bitcell
XRA wblr wwl rq 0 sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 14 access gates
XRF rnf fb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.88 l=0.15 ad=0.882 as=1.7052 pd=12.06 ps=12.34  $ 14 FB-device gates
XRR on rwl rnr 0 sky130_fd_pr__nfet_01v8_lvt w=5.88 l=0.15 ad=1.7052 as=0.882 pd=12.34 ps=12.06  $ 14 read-access gates
Crq rq 0 20f
Crnf rnf 0 5f
Crnr rnr 0 5f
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

* store 0 in the held cells
.ic v(xl1.q)=0 v(xl2.q)=0 v(xl3.q)=0 v(xl4.q)=0 v(xl5.q)=0 v(xl6.q)=0 v(xl7.q)=0 v(xl8.q)=0 v(xl9.q)=0 v(xl10.q)=0 v(xl11.q)=0 v(xl12.q)=0 v(xl13.q)=0 v(xl14.q)=0 v(xl15.q)=0
.save v(vdd) v(wwl) v(fb) v(wbl) v(xc.q) v(xc.qb)
.tran 10p 17n

.control
run
let vv = v(vdd)[0]
let half = 0.5*vv
let high = 0.9*vv
let low = 0.1*vv

* check that cycle 0 left a zero
meas tran q_before find v(xc.q) at=8.4n
if q_before gt low
  echo "ERROR: the write of 0 in cycle 0 left q at $&q_before V"
  quit 1
end

* measure the write of 1: Q's level through the access when I2 flips, and the flip's end
meas tran t_wwl_rise when v(wwl)=$&half rise=2
meas tran t_wwl_fall when v(wwl)=$&half fall=2
meas tran t_fb_rise when v(fb)=$&half rise=2
meas tran q_access_v find v(xc.q) when v(xc.qb)=$&half fall=1 from=8.5n
meas tran t_qb_low when v(xc.qb)=$&low fall=1 from=8.5n
meas tran t_q_high when v(xc.q)=$&high rise=1 from=8.5n
let flip_ns = (max(t_q_high, t_qb_low) - t_wwl_rise)*1e9
let pulse_ns = (t_wwl_fall - t_wwl_rise)*1e9
let gap_wwl_fb_ns = (t_fb_rise - t_wwl_fall)*1e9
print q_access_v flip_ns pulse_ns gap_wwl_fb_ns

* write the waves for tools/plots.py
set wr_singlescale
set wr_vecnames
wrdata write1.dat v(wwl) v(fb) v(wbl) v(xc.q) v(xc.qb)
quit
.endc
.end
