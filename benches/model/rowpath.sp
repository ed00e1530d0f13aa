* model rowpath: controller timing half and decoder, one read and one write of row 15

* load a row like 16 columns: cell gates and the row's wire (cells/dummyrow.spice)
.subckt rowload WWL RWL FB BL VDDA VSS
XC0 WWL FB RWL BL BL VDDA VSS bitcell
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
CWWL WWL VSS 24.2f
CRWL RWL VSS 20.4f
CFB FB VSS 23.9f
.ends rowload

* load the column strobes of one column: write driver, RBL precharge, output latch
.subckt strobeload DL WDEN WPRE_B PRE_B SAE VDD VSS
Xwd wbl DL WDEN WPRE_B VDD VSS wdrv
Xpre rbl PRE_B VSS VDD rblpre
Xol VSS SAE q VDD VSS olatch
Cwbl wbl VSS 10.885f
Crbl rbl VSS 10.6f
.ends strobeload

* supplies: the blocks on vdd, drivers on vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDI vddi 0 {vdd}

* clock through buf_8 as the harness does: rise at 5 ns (read) and 15 ns (write)
Vs_clk s_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
Xb_clk s_clk 0 0 vddi vddi clk sky130_fd_sc_hd__buf_8

* requests settled in each low phase: a read, then a write
Vs_rd s_rd 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
Vs_wr s_wr 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0)
Xb_rd s_rd 0 0 vddi vddi rd_req sky130_fd_sc_hd__buf_2
Xb_wr s_wr 0 0 vddi vddi wr_req sky130_fd_sc_hd__buf_2

* address 15, data all ones
Xb_hi vddi 0 0 vddi vddi hi sky130_fd_sc_hd__buf_2
Xb_bl vddi 0 0 vddi vddi bl sky130_fd_sc_hd__buf_4

* place the controller's timing half and the decoder
Xtime clk rd_req wr_req hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi rows_low
+ al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b vdd 0 ctrl_time
XDEC al3 al2 al1 al0 rwlen wwlen fben
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ rows_low vdd 0 decoder
XL15 wwl15 rwl15 fb15 bl vdda 0 rowload

* load the strobes as the core does: 16 columns and the wire (cells/core.spice)
XS0 dl0 wden wpre_b pre_b sae vdd 0 strobeload
XS1 dl1 wden wpre_b pre_b sae vdd 0 strobeload
XS2 dl2 wden wpre_b pre_b sae vdd 0 strobeload
XS3 dl3 wden wpre_b pre_b sae vdd 0 strobeload
XS4 dl4 wden wpre_b pre_b sae vdd 0 strobeload
XS5 dl5 wden wpre_b pre_b sae vdd 0 strobeload
XS6 dl6 wden wpre_b pre_b sae vdd 0 strobeload
XS7 dl7 wden wpre_b pre_b sae vdd 0 strobeload
XS8 dl8 wden wpre_b pre_b sae vdd 0 strobeload
XS9 dl9 wden wpre_b pre_b sae vdd 0 strobeload
XS10 dl10 wden wpre_b pre_b sae vdd 0 strobeload
XS11 dl11 wden wpre_b pre_b sae vdd 0 strobeload
XS12 dl12 wden wpre_b pre_b sae vdd 0 strobeload
XS13 dl13 wden wpre_b pre_b sae vdd 0 strobeload
XS14 dl14 wden wpre_b pre_b sae vdd 0 strobeload
XS15 dl15 wden wpre_b pre_b sae vdd 0 strobeload
CW_SAE sae 0 10f
CW_PRE pre_b 0 10f
CW_WPRE wpre_b 0 10f
CW_WDEN wden 0 10f
CW_RWLEN rwlen 0 9f
CW_WWLEN wwlen 0 9f
CW_FBEN fben 0 9f
CW_DL0 dl0 0 5f
CW_DL1 dl1 0 5f
CW_DL2 dl2 0 5f
CW_DL3 dl3 0 5f
CW_DL4 dl4 0 5f
CW_DL5 dl5 0 5f
CW_DL6 dl6 0 5f
CW_DL7 dl7 0 5f
CW_DL8 dl8 0 5f
CW_DL9 dl9 0 5f
CW_DL10 dl10 0 5f
CW_DL11 dl11 0 5f
CW_DL12 dl12 0 5f
CW_DL13 dl13 0 5f
CW_DL14 dl14 0 5f
CW_DL15 dl15 0 5f

.csparam vdd_v={vdd}
.save v(clk) v(sae) v(rwl15) v(wwl15) v(fb15) v(rows_low)
.tran 20p 28n

.control
run
let half = vdd_v/2

* read cycle: clock rise near 5 ns, fall near 10 ns
meas tran c_r when v(clk)=$&half rise=1 td=4n
meas tran c_rf when v(clk)=$&half fall=1 td=9n
meas tran r_rwl when v(rwl15)=$&half rise=1 td=4n
meas tran r_sae when v(sae)=$&half rise=1 td=4n
meas tran r_sae_f when v(sae)=$&half fall=1 td=9n
meas tran r_rwl_f when v(rwl15)=$&half fall=1 td=9n
meas tran r_rows when v(rows_low)=$&half rise=1 td=9n

* write cycle: clock rise near 15 ns, fall near 20 ns
meas tran c_w when v(clk)=$&half rise=1 td=14n
meas tran c_wf when v(clk)=$&half fall=1 td=19n
meas tran w_wwl when v(wwl15)=$&half rise=1 td=14n
meas tran w_fb when v(fb15)=$&half fall=1 td=14n
meas tran w_wwl_f when v(wwl15)=$&half fall=1 td=19n
meas tran w_fb_f when v(fb15)=$&half rise=1 td=19n
meas tran w_rows when v(rows_low)=$&half rise=1 td=19n

* print the delays in ns
let t_clk_rwl_ns = (r_rwl - c_r)*1e9
let t_clk_sae_ns = (r_sae - c_r)*1e9
let t_fall_sae_ns = (r_sae_f - c_rf)*1e9
let t_fall_rwl_ns = (r_rwl_f - c_rf)*1e9
let t_fall_rows_low_read_ns = (r_rows - c_rf)*1e9
let t_clk_wwl_ns = (w_wwl - c_w)*1e9
let t_clk_fb_ns = (w_fb - c_w)*1e9
let t_fall_wwl_ns = (w_wwl_f - c_wf)*1e9
let t_fall_fb_ns = (w_fb_f - c_wf)*1e9
let t_fall_rows_low_write_ns = (w_rows - c_wf)*1e9
echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
echo "t_clk_sae_ns = $&t_clk_sae_ns"
echo "t_fall_sae_ns = $&t_fall_sae_ns"
echo "t_fall_rwl_ns = $&t_fall_rwl_ns"
echo "t_fall_rows_low_read_ns = $&t_fall_rows_low_read_ns"
echo "t_clk_wwl_ns = $&t_clk_wwl_ns"
echo "t_clk_fb_ns = $&t_clk_fb_ns"
echo "t_fall_wwl_ns = $&t_fall_wwl_ns"
echo "t_fall_fb_ns = $&t_fall_fb_ns"
echo "t_fall_rows_low_write_ns = $&t_fall_rows_low_write_ns"
rusage totcputime
quit
.endc
.end
