* decoder: row decoder with loaded word lines

* load one row: 16 cells (WBL to VSS, RBL on a node of its own) and the row's drawn wire
* (cells/column_sch.spice: 16 column pitches of extracted wire, per line)
.subckt rowload WWL RWL FB VDDA VSS
XC0 WWL FB RWL VSS rbl VDDA VSS bitcell
XC1 WWL FB RWL VSS rbl VDDA VSS bitcell
XC2 WWL FB RWL VSS rbl VDDA VSS bitcell
XC3 WWL FB RWL VSS rbl VDDA VSS bitcell
XC4 WWL FB RWL VSS rbl VDDA VSS bitcell
XC5 WWL FB RWL VSS rbl VDDA VSS bitcell
XC6 WWL FB RWL VSS rbl VDDA VSS bitcell
XC7 WWL FB RWL VSS rbl VDDA VSS bitcell
XC8 WWL FB RWL VSS rbl VDDA VSS bitcell
XC9 WWL FB RWL VSS rbl VDDA VSS bitcell
XC10 WWL FB RWL VSS rbl VDDA VSS bitcell
XC11 WWL FB RWL VSS rbl VDDA VSS bitcell
XC12 WWL FB RWL VSS rbl VDDA VSS bitcell
XC13 WWL FB RWL VSS rbl VDDA VSS bitcell
XC14 WWL FB RWL VSS rbl VDDA VSS bitcell
XC15 WWL FB RWL VSS rbl VDDA VSS bitcell
CWWL WWL VSS 24.2f
CRWL RWL VSS 20.4f
CFB FB VSS 23.9f
.ends rowload

.include ../cells/decoder.spice

* power the decoder on its own supply (vdec), apart from the drivers and the cells
.param tr=100p
Vdec vdec 0 {vdd}
Vbuf vbuf 0 {vdd}
Vcell vcell 0 {vdd}


* drive AL = 5, a read (RWLEN 2 to 7 ns), AL = 10 at 9 ns, a write (WWLEN and FBEN 12 to
* 17 ns), AL = 5 at 19 ns, then standby from 22 ns, each through a kit buffer
VA3 a3 0 pwl(0 0 9n 0 '9n+tr' {vdd} 19n {vdd} '19n+tr' 0)
VA2 a2 0 pwl(0 {vdd} 9n {vdd} '9n+tr' 0 19n 0 '19n+tr' {vdd})
VA1 a1 0 pwl(0 0 9n 0 '9n+tr' {vdd} 19n {vdd} '19n+tr' 0)
VA0 a0 0 pwl(0 {vdd} 9n {vdd} '9n+tr' 0 19n 0 '19n+tr' {vdd})
VR ren 0 pwl(0 0 2n 0 '2n+tr' {vdd} 7n {vdd} '7n+tr' 0)
VW wen 0 pwl(0 0 12n 0 '12n+tr' {vdd} 17n {vdd} '17n+tr' 0)
VF fen 0 pwl(0 0 12n 0 '12n+tr' {vdd} 17n {vdd} '17n+tr' 0)
XBA3 a3 0 0 vbuf vbuf al3 sky130_fd_sc_hd__buf_2
XBA2 a2 0 0 vbuf vbuf al2 sky130_fd_sc_hd__buf_2
XBA1 a1 0 0 vbuf vbuf al1 sky130_fd_sc_hd__buf_2
XBA0 a0 0 0 vbuf vbuf al0 sky130_fd_sc_hd__buf_2
XBR ren 0 0 vbuf vbuf rwlen sky130_fd_sc_hd__buf_4
XBW wen 0 0 vbuf vbuf wwlen sky130_fd_sc_hd__buf_4
XBF fen 0 0 vbuf vbuf fben sky130_fd_sc_hd__buf_4
* the strobes' wire up the decoder (17 row pitches, as estimated in core.spice)
CW_RWLEN rwlen 0 9f
CW_WWLEN wwlen 0 9f
CW_FBEN fben 0 9f

* place the decoder, load every row as in the array
XDEC al3 al2 al1 al0 rwlen wwlen fben
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ wwld rwld fbd vdec 0 decoder
XL0 wwl0 rwl0 fb0 vcell 0 rowload
XL1 wwl1 rwl1 fb1 vcell 0 rowload
XL2 wwl2 rwl2 fb2 vcell 0 rowload
XL3 wwl3 rwl3 fb3 vcell 0 rowload
XL4 wwl4 rwl4 fb4 vcell 0 rowload
XL5 wwl5 rwl5 fb5 vcell 0 rowload
XL6 wwl6 rwl6 fb6 vcell 0 rowload
XL7 wwl7 rwl7 fb7 vcell 0 rowload
XL8 wwl8 rwl8 fb8 vcell 0 rowload
XL9 wwl9 rwl9 fb9 vcell 0 rowload
XL10 wwl10 rwl10 fb10 vcell 0 rowload
XL11 wwl11 rwl11 fb11 vcell 0 rowload
XL12 wwl12 rwl12 fb12 vcell 0 rowload
XL13 wwl13 rwl13 fb13 vcell 0 rowload
XL14 wwl14 rwl14 fb14 vcell 0 rowload
XL15 wwl15 rwl15 fb15 vcell 0 rowload
* load the dummy lines like a row, with the far-end detector past bit 15
XLD wwld rwld fbd vcell 0 rowload
XDET wwld rwld fbd rows_low vdec 0 detector

* drive the controller's next gate from ROWS_LOW
XRL rows_low 0 0 vbuf vbuf rows_low_b sky130_fd_sc_hd__inv_1

* start the dummy row's cells at 0 (their WBL is VSS), as after its first write
.ic v(xld.xc0.q)=0 v(xld.xc0.qb)={vdd}
.ic v(xld.xc1.q)=0 v(xld.xc1.qb)={vdd}
.ic v(xld.xc2.q)=0 v(xld.xc2.qb)={vdd}
.ic v(xld.xc3.q)=0 v(xld.xc3.qb)={vdd}
.ic v(xld.xc4.q)=0 v(xld.xc4.qb)={vdd}
.ic v(xld.xc5.q)=0 v(xld.xc5.qb)={vdd}
.ic v(xld.xc6.q)=0 v(xld.xc6.qb)={vdd}
.ic v(xld.xc7.q)=0 v(xld.xc7.qb)={vdd}
.ic v(xld.xc8.q)=0 v(xld.xc8.qb)={vdd}
.ic v(xld.xc9.q)=0 v(xld.xc9.qb)={vdd}
.ic v(xld.xc10.q)=0 v(xld.xc10.qb)={vdd}
.ic v(xld.xc11.q)=0 v(xld.xc11.qb)={vdd}
.ic v(xld.xc12.q)=0 v(xld.xc12.qb)={vdd}
.ic v(xld.xc13.q)=0 v(xld.xc13.qb)={vdd}
.ic v(xld.xc14.q)=0 v(xld.xc14.qb)={vdd}
.ic v(xld.xc15.q)=0 v(xld.xc15.qb)={vdd}
.param vh={vdd/2}
.tran 10p 26n
.save v(rwlen) v(wwlen) v(fben) v(rows_low) i(vdec)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10) v(fb11) v(fb12) v(fb13) v(fb14) v(fb15)

* time the strobes to the rows (50% of vdd), ROWS_LOW and the end-of-write gaps
.meas tran t_rwl trig v(rwlen) val=vh rise=1 targ v(rwl5) val=vh rise=1
.meas tran t_wwl trig v(wwlen) val=vh rise=1 targ v(wwl10) val=vh rise=1
.meas tran t_fb trig v(fben) val=vh rise=1 targ v(fb10) val=vh fall=1
.meas tran t_rl_rd trig v(rwlen) val=vh fall=1 targ v(rows_low) val=vh rise=1 td=6n
.meas tran t_rl_wr trig v(wwlen) val=vh fall=1 targ v(rows_low) val=vh rise=1 td=16n
.meas tran g_wwl_fb trig v(wwl10) val=vh fall=1 targ v(fb10) val=vh rise=1 td=16n
.meas tran g_fb_rl trig v(fb10) val=vh rise=1 td=16n targ v(rows_low) val=vh rise=1 td=16n
.meas tran g_rwl_rl trig v(rwl5) val=vh fall=1 targ v(rows_low) val=vh rise=1 td=6n
.meas tran t_rwl_ns param='t_rwl*1e9'
.meas tran t_wwl_ns param='t_wwl*1e9'
.meas tran t_fb_ns param='t_fb*1e9'
.meas tran t_rows_low_ns param='max(t_rl_rd,t_rl_wr)*1e9'
.meas tran gap_wwl_fb_ns param='g_wwl_fb*1e9'
.meas tran gap_fb_rowslow_ns param='g_fb_rl*1e9'
.meas tran gap_rwl_rowslow_ns param='g_rwl_rl*1e9'

* find the highest unselected WWL and RWL and the lowest unselected FB (rows 10 and 5 outside
* their own cycles)
.meas tran gw0 max v(wwl0)
.meas tran gw1 max v(wwl1)
.meas tran gw2 max v(wwl2)
.meas tran gw3 max v(wwl3)
.meas tran gw4 max v(wwl4)
.meas tran gw5 max v(wwl5)
.meas tran gw6 max v(wwl6)
.meas tran gw7 max v(wwl7)
.meas tran gw8 max v(wwl8)
.meas tran gw9 max v(wwl9)
.meas tran gw10 max v(wwl10) from=0 to=11n
.meas tran gw11 max v(wwl11)
.meas tran gw12 max v(wwl12)
.meas tran gw13 max v(wwl13)
.meas tran gw14 max v(wwl14)
.meas tran gw15 max v(wwl15)
.meas tran gr0 max v(rwl0)
.meas tran gr1 max v(rwl1)
.meas tran gr2 max v(rwl2)
.meas tran gr3 max v(rwl3)
.meas tran gr4 max v(rwl4)
.meas tran gr5 max v(rwl5) from=9n to=26n
.meas tran gr6 max v(rwl6)
.meas tran gr7 max v(rwl7)
.meas tran gr8 max v(rwl8)
.meas tran gr9 max v(rwl9)
.meas tran gr10 max v(rwl10)
.meas tran gr11 max v(rwl11)
.meas tran gr12 max v(rwl12)
.meas tran gr13 max v(rwl13)
.meas tran gr14 max v(rwl14)
.meas tran gr15 max v(rwl15)
.meas tran mf0 min v(fb0)
.meas tran mf1 min v(fb1)
.meas tran mf2 min v(fb2)
.meas tran mf3 min v(fb3)
.meas tran mf4 min v(fb4)
.meas tran mf5 min v(fb5)
.meas tran mf6 min v(fb6)
.meas tran mf7 min v(fb7)
.meas tran mf8 min v(fb8)
.meas tran mf9 min v(fb9)
.meas tran mf10 min v(fb10) from=0 to=11n
.meas tran mf11 min v(fb11)
.meas tran mf12 min v(fb12)
.meas tran mf13 min v(fb13)
.meas tran mf14 min v(fb14)
.meas tran mf15 min v(fb15)
.meas tran gwmax param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(gw0,gw1),gw2),gw3),gw4),gw5),gw6),gw7),gw8),gw9),gw10),gw11),gw12),gw13),gw14),gw15)'
.meas tran grmax param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(gr0,gr1),gr2),gr3),gr4),gr5),gr6),gr7),gr8),gr9),gr10),gr11),gr12),gr13),gr14),gr15)'
.meas tran mfmin param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(mf0,mf1),mf2),mf3),mf4),mf5),mf6),mf7),mf8),mf9),mf10),mf11),mf12),mf13),mf14),mf15)'
.meas tran glitch_v param='max(gwmax,grmax)'
.meas tran fb_dip_v param='vdd-mfmin'

* measure the decoder's energy a cycle and its standby current
.meas tran q_rd integ i(vdec) from=2n to=12n
.meas tran q_wr integ i(vdec) from=12n to=22n
.meas tran i_sb avg i(vdec) from=24n to=26n
.meas tran e_read_pj param='-q_rd*vdd*1e12'
.meas tran e_write_pj param='-q_wr*vdd*1e12'
.meas tran i_leak_ua param='-i_sb*1e6'
.end
