* model leak_periph: standby current of the periphery on VDD and the dummy row

* one column's periphery: write driver, RBL precharge and keeper, sense, output latch
.subckt periphery WBL RBL DL WDEN WPRE_B PRE_B SAE Q VDD VSS
Xwd WBL DL WDEN WPRE_B VDD VSS wdrv
Xpre RBL PRE_B SO VDD rblpre
Xsa RBL SO VDD VSS sense
Xol SO SAE Q VDD VSS olatch
Cwbl WBL VSS 10.885f
Crbl RBL VSS 10.6f
.ends periphery

* supplies: controller, decoder and each column's periphery apart; cells on vdda
VVDDC vddc 0 {vdd}
VVDEC vdec 0 {vdd}
VCOL0 vcol0 0 {vdd}
VCOL1 vcol1 0 {vdd}
VVDDA vdda 0 {vdda}
VDUM vdum 0 {vdda}
VVDDI vddi 0 {vdd}

* one read of row 15 (clock rise at 5 ns) sets the two output latches, then the clock stops
* low with no request
Vs_clk s_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0)
Vs_rd s_rd 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
Xb_clk s_clk 0 0 vddi vddi clk sky130_fd_sc_hd__buf_8
Xb_rd s_rd 0 0 vddi vddi rd_req sky130_fd_sc_hd__buf_2
Xb_wr 0 0 0 vddi vddi wr_req sky130_fd_sc_hd__buf_2
Xb_hi vddi 0 0 vddi vddi hi sky130_fd_sc_hd__buf_2

* place the controller's timing half and the decoder
Xtime clk rd_req wr_req hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi rows_low
+ al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b vddc 0 ctrl_time
XDEC al3 al2 al1 al0 rwlen wwlen fben
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ wwld rwld fbd vdec 0 decoder
Xdet wwld rwld fbd rows_low vdec 0 detector

* place the dummy row's 16 cells on a supply of their own: WBL on VSS, RBL their own
Xd0 wwld fbd rwld 0 rbld0 vdum 0 bitcell
Xd1 wwld fbd rwld 0 rbld1 vdum 0 bitcell
Xd2 wwld fbd rwld 0 rbld2 vdum 0 bitcell
Xd3 wwld fbd rwld 0 rbld3 vdum 0 bitcell
Xd4 wwld fbd rwld 0 rbld4 vdum 0 bitcell
Xd5 wwld fbd rwld 0 rbld5 vdum 0 bitcell
Xd6 wwld fbd rwld 0 rbld6 vdum 0 bitcell
Xd7 wwld fbd rwld 0 rbld7 vdum 0 bitcell
Xd8 wwld fbd rwld 0 rbld8 vdum 0 bitcell
Xd9 wwld fbd rwld 0 rbld9 vdum 0 bitcell
Xd10 wwld fbd rwld 0 rbld10 vdum 0 bitcell
Xd11 wwld fbd rwld 0 rbld11 vdum 0 bitcell
Xd12 wwld fbd rwld 0 rbld12 vdum 0 bitcell
Xd13 wwld fbd rwld 0 rbld13 vdum 0 bitcell
Xd14 wwld fbd rwld 0 rbld14 vdum 0 bitcell
Xd15 wwld fbd rwld 0 rbld15 vdum 0 bitcell

* place two columns' peripheries, each with a cell on row 15: column 0 reads 0, column 1 reads 1
XP0 wbl0 rbl0 dl0 wden wpre_b pre_b sae q0 vcol0 0 periphery
XP1 wbl1 rbl1 dl1 wden wpre_b pre_b sae q1 vcol1 0 periphery
Xc0 wwl15 fb15 rwl15 wbl0 rbl0 vdda 0 bitcell
Xc1 wwl15 fb15 rwl15 wbl1 rbl1 vdda 0 bitcell
Xl_q0 q0 0 0 vddi vddi ql0 sky130_fd_sc_hd__inv_1
Xl_q1 q1 0 0 vddi vddi ql1 sky130_fd_sc_hd__inv_1
.ic v(xc0.q)=0 v(xc0.qb)={vdda} v(xc1.q)={vdda} v(xc1.qb)=0

* store 0 in the dummy cells, as every write leaves them
.ic v(xd0.q)=0 v(xd1.q)=0 v(xd2.q)=0 v(xd3.q)=0 v(xd4.q)=0 v(xd5.q)=0 v(xd6.q)=0 v(xd7.q)=0
+ v(xd8.q)=0 v(xd9.q)=0 v(xd10.q)=0 v(xd11.q)=0 v(xd12.q)=0 v(xd13.q)=0 v(xd14.q)=0 v(xd15.q)=0

.csparam vdd_v={vdd}
.save v(q0) v(q1) i(vvddc) i(vvdec) i(vcol0) i(vcol1) i(vdum)
.tran 50p 40n

.control
run

* check the latches
meas tran l0 find v(q0) at=40n
meas tran l1 find v(q1) at=40n
if (l0 gt 0.1*vdd_v) or (l1 lt 0.9*vdd_v)
  echo "ERROR: the output latches do not hold 0 and 1"
  quit 1
end

* average the supply currents over the last 10 ns
meas tran a_ctrl avg i(vvddc) from=30n to=40n
meas tran a_dec avg i(vvdec) from=30n to=40n
meas tran a_col0 avg i(vcol0) from=30n to=40n
meas tran a_col1 avg i(vcol1) from=30n to=40n
meas tran a_dum avg i(vdum) from=30n to=40n
let i_ctrl_time_ua = -a_ctrl*1e6
let i_decoder_ua = -a_dec*1e6
let i_column0_ua = -a_col0*1e6
let i_column1_ua = -a_col1*1e6
let i_dummy_ua = -a_dum*1e6
echo "i_column0_ua = $&i_column0_ua"
echo "i_column1_ua = $&i_column1_ua"
echo "i_decoder_ua = $&i_decoder_ua"
echo "i_ctrl_time_ua = $&i_ctrl_time_ua"
echo "i_dummy_ua = $&i_dummy_ua"
quit
.endc
.end
