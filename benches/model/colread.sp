* model colread: read path of the extracted column, row 15 from its row driver

* The other 15 columns' cells on row 15, and 15 of the row's 16 wire shares. Their WBL
* takes bit 15's data, so the row holds one word: on the read of 0x0000 all 16 read stacks
* are on, and RWL15 rises into their gates over formed channels, the slowest read.
.subckt rowrest WWL RWL FB WBL BL VDDA VSS
XC1 WWL FB RWL WBL BL VDDA VSS bitcell
XC2 WWL FB RWL WBL BL VDDA VSS bitcell
XC3 WWL FB RWL WBL BL VDDA VSS bitcell
XC4 WWL FB RWL WBL BL VDDA VSS bitcell
XC5 WWL FB RWL WBL BL VDDA VSS bitcell
XC6 WWL FB RWL WBL BL VDDA VSS bitcell
XC7 WWL FB RWL WBL BL VDDA VSS bitcell
XC8 WWL FB RWL WBL BL VDDA VSS bitcell
XC9 WWL FB RWL WBL BL VDDA VSS bitcell
XC10 WWL FB RWL WBL BL VDDA VSS bitcell
XC11 WWL FB RWL WBL BL VDDA VSS bitcell
XC12 WWL FB RWL WBL BL VDDA VSS bitcell
XC13 WWL FB RWL WBL BL VDDA VSS bitcell
XC14 WWL FB RWL WBL BL VDDA VSS bitcell
XC15 WWL FB RWL WBL BL VDDA VSS bitcell
CWWL WWL VSS 22.69f
CRWL RWL VSS 19.13f
CFB FB VSS 22.41f
.ends rowrest

* the other 15 columns' periphery on the strobes
.subckt strobeload WDEN WPRE_B PRE_B SAE VDD VSS
Xwd wbl VSS WDEN WPRE_B VDD VSS wdrv
Xpre rbl PRE_B VSS VDD rblpre
Xol VSS SAE q VDD VSS olatch
Cwbl wbl VSS 10.885f
Crbl rbl VSS 10.6f
.ends strobeload

* supplies: the blocks on vdd and vdda, drivers and loads on vddi
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVDDI vddi 0 {vdd}

* Cycles of 10 ns from 2 ns: write 0, read, write 1, read (Q rises), write 0, read (Q falls).
* Strobes start 0.1 ns after each cycle starts and end at its half; WDEN ends 0.8 ns later and
* precharge returns 1 ns later, in the controller's order.
.param tr=50p
Vs_rd s_rd 0 pwl(0 0 12.1n 0 '12.1n+tr' {vdd} 17n {vdd} '17n+tr' 0 32.1n 0 '32.1n+tr' {vdd} 37n {vdd} '37n+tr' 0 52.1n 0 '52.1n+tr' {vdd} 57n {vdd} '57n+tr' 0)
Vs_wr s_wr 0 pwl(0 0 2.1n 0 '2.1n+tr' {vdd} 7n {vdd} '7n+tr' 0 22.1n 0 '22.1n+tr' {vdd} 27n {vdd} '27n+tr' 0 42.1n 0 '42.1n+tr' {vdd} 47n {vdd} '47n+tr' 0)
Vs_wden s_wden 0 pwl(0 0 2.1n 0 '2.1n+tr' {vdd} 7.8n {vdd} '7.8n+tr' 0 22.1n 0 '22.1n+tr' {vdd} 27.8n {vdd} '27.8n+tr' 0 42.1n 0 '42.1n+tr' {vdd} 47.8n {vdd} '47.8n+tr' 0)
Vs_pre s_pre 0 pwl(0 {vdd} 2n {vdd} '2n+tr' 0 8n 0 '8n+tr' {vdd} 12n {vdd} '12n+tr' 0 18n 0 '18n+tr' {vdd} 22n {vdd} '22n+tr' 0 28n 0 '28n+tr' {vdd} 32n {vdd} '32n+tr' 0 38n 0 '38n+tr' {vdd} 42n {vdd} '42n+tr' 0 48n 0 '48n+tr' {vdd} 52n {vdd} '52n+tr' 0 58n 0 '58n+tr' {vdd})
Vs_dl s_dl 0 pwl(0 0 19n 0 '19n+tr' {vdd} 39n {vdd} '39n+tr' 0)

* drive the strobes as the controller does: buf_8 on RWLEN and SAE, buf_4 on WWLEN, FBEN
* and WDEN, inv_8 on PRE_B and WPRE_B
Xb_rd s_rd 0 0 vddi vddi g_rd sky130_fd_sc_hd__buf_2
Xb_wr s_wr 0 0 vddi vddi g_wr sky130_fd_sc_hd__buf_2
Xb_wden s_wden 0 0 vddi vddi g_wden sky130_fd_sc_hd__buf_2
Xb_pre s_pre 0 0 vddi vddi pre_on sky130_fd_sc_hd__buf_2
Xd_rwlen g_rd 0 0 vdd vdd rwlen sky130_fd_sc_hd__buf_8
Xd_sae g_rd 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
Xd_wwlen g_wr 0 0 vdd vdd wwlen sky130_fd_sc_hd__buf_4
Xd_fben g_wr 0 0 vdd vdd fben sky130_fd_sc_hd__buf_4
Xd_wden g_wden 0 0 vdd vdd wden sky130_fd_sc_hd__buf_4
Xd_pre pre_on 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_8
Xd_wpre pre_on 0 0 vdd vdd wpre_b sky130_fd_sc_hd__inv_8
Xb_dl s_dl 0 0 vddi vddi dl sky130_fd_sc_hd__buf_2
Xb_wblr s_dl 0 0 vddi vddi wblr sky130_fd_sc_hd__buf_4
CW_RWLEN rwlen 0 9f
CW_WWLEN wwlen 0 9f
CW_FBEN fben 0 9f
CW_SAE sae 0 10f
CW_PRE pre_b 0 10f
CW_WPRE wpre_b 0 10f
CW_WDEN wden 0 10f
CW_DL dl 0 5f

* hold the other rows: word lines low, FB high; row 15 selected
Xb_on vddi 0 0 vddi vddi on sky130_fd_sc_hd__buf_2
Xb_off 0 0 0 vddi vddi off sky130_fd_sc_hd__buf_2
Xb_bl vddi 0 0 vddi vddi bl sky130_fd_sc_hd__buf_4
Xrd on on rwlen wwlen fben wwl15 rwl15 fb15 vdd 0 rowdrv
XR wwl15 rwl15 fb15 wblr bl vdda 0 rowrest

* place the extracted column, Q into a kit inverter
Xcol off off off off off off off off off off off off off off off wwl15
+ on on on on on on on on on on on on on on on fb15
+ off off off off off off off off off off off off off off off rwl15
+ off on off dl wden wpre_b pre_b sae q rbl wbl vdd vdda 0 column
Xl_q q 0 0 vddi vddi ql sky130_fd_sc_hd__inv_1

* load the strobes with the other 15 columns
XS1 wden wpre_b pre_b sae vdd 0 strobeload
XS2 wden wpre_b pre_b sae vdd 0 strobeload
XS3 wden wpre_b pre_b sae vdd 0 strobeload
XS4 wden wpre_b pre_b sae vdd 0 strobeload
XS5 wden wpre_b pre_b sae vdd 0 strobeload
XS6 wden wpre_b pre_b sae vdd 0 strobeload
XS7 wden wpre_b pre_b sae vdd 0 strobeload
XS8 wden wpre_b pre_b sae vdd 0 strobeload
XS9 wden wpre_b pre_b sae vdd 0 strobeload
XS10 wden wpre_b pre_b sae vdd 0 strobeload
XS11 wden wpre_b pre_b sae vdd 0 strobeload
XS12 wden wpre_b pre_b sae vdd 0 strobeload
XS13 wden wpre_b pre_b sae vdd 0 strobeload
XS14 wden wpre_b pre_b sae vdd 0 strobeload
XS15 wden wpre_b pre_b sae vdd 0 strobeload

* store 0 in the other 15 cells of the column
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)=0 v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0
+ v(xcol.xc5_q)=0 v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0
+ v(xcol.xc10_q)=0 v(xcol.xc11_q)=0 v(xcol.xc12_q)=0 v(xcol.xc13_q)=0 v(xcol.xc14_q)=0

.csparam vdd_v={vdd}
.save v(sae) v(rwl15) v(q) v(xcol.xc15_q) v(xcol.xc15_qb)
.tran 50p 60n

.control
run
let half = vdd_v/2

* check each written value and each read
meas tran q_w0 find v(xcol.xc15_q) at=11n
meas tran q_w1 find v(xcol.xc15_q) at=31n
meas tran q_w2 find v(xcol.xc15_q) at=51n
meas tran q_r0 find v(q) at=21n
meas tran q_r1 find v(q) at=41n
meas tran q_r2 find v(q) at=60n
let ok = (q_w0 lt 0.1*vdd_v) and (q_w1 gt 0.9*vdd_v) and (q_w2 lt 0.1*vdd_v)
let ok = ok and (q_r0 lt 0.1*vdd_v) and (q_r1 gt 0.9*vdd_v) and (q_r2 lt 0.1*vdd_v)
if ok eq 0
  echo "ERROR: a write or a read of row 15 failed"
  quit 1
end

* read a 1 after a 0: SAE rise to Q rise
meas tran s1 when v(sae)=$&half rise=1 td=31n
meas tran q1 when v(q)=$&half rise=1 td=31n
* read a 0 after a 1: RWL rise to Q fall
meas tran r0 when v(rwl15)=$&half rise=1 td=51n
meas tran q0 when v(q)=$&half fall=1 td=51n

let t_sae_q1_ns = (q1 - s1)*1e9
let t_rwl_q0_ns = (q0 - r0)*1e9
echo "t_rwl_q0_ns = $&t_rwl_q0_ns"
echo "t_sae_q1_ns = $&t_sae_q1_ns"
quit
.endc
.end
