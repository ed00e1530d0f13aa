* Controller timing in kit cells
* The instances equal ctrl/ctrl_time.sv (tests/test_ctrl_time.py). Loads are estimated:
* about 60 fF on each row enable and 80 fF on each column strobe.
.subckt ctrl_time CLK RD_REQ WR_REQ A3 A2 A1 A0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 ROWS_LOW AL3 AL2 AL1 AL0 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS

* Clock gates: GATE latched while CLK is low. Read: dlclkp_2, as it drives
* two buf_8 inputs (14 fF) on the access path (a dlclkp_1 there cost 65 ps at
* ss). Write: dlclkp_1 for two buf_4 and the WDEN latch's GATE (7 fF).
Xu_cg_rd CLK RD_REQ VSS VSS VDD VDD gclk_rd sky130_fd_sc_hd__dlclkp_2
Xu_cg_wr CLK WR_REQ VSS VSS VDD VDD gclk_wr sky130_fd_sc_hd__dlclkp_1

* Read strobes: buf_8 each for about 60 fF (RWLEN) and 80 fF (SAE): the
* access path, clock pin to RWLEN about 0.53 ns at ss. SAE on the undelayed
* gated clock, one buffer from the clock gate, so it falls with RWLEN (RWLEN
* 5 to 10 ps first, its load being lighter; a buf_12 on SAE did not change
* that and cost 10 to 20 ps of access). SAE is low before RWL falls at the
* rows by the row drivers' delay, and before precharge by ROWS_LOW.
Xu_buf_rwlen gclk_rd VSS VSS VDD VDD RWLEN sky130_fd_sc_hd__buf_8
Xu_buf_sae gclk_rd VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8

* Write strobes: buf_4 each for about 60 fF (the write has the whole high
* phase, so no faster edge is needed).
Xu_buf_wwlen gclk_wr VSS VSS VDD VDD WWLEN sky130_fd_sc_hd__buf_4
Xu_buf_fben gclk_wr VSS VSS VDD VDD FBEN sky130_fd_sc_hd__buf_4

* WDEN: latch set while the write clock is high (D tied to VDD), reset while
* CLK is low and ROWS_LOW is high (nand2b: Y = !(!A_N & B)); smallest cells,
* as they drive one input each; buf_4 for 80 fF.
Xu_wden_rst CLK ROWS_LOW VSS VSS VDD VDD wden_rst_b sky130_fd_sc_hd__nand2b_1
Xu_lat_wden VDD gclk_wr wden_rst_b VSS VSS VDD VDD wden_q sky130_fd_sc_hd__dlrtp_1
Xu_buf_wden wden_q VSS VSS VDD VDD WDEN sky130_fd_sc_hd__buf_4

* Precharge: pre_on = !CLK & !WDEN & ROWS_LOW (nor3b: Y = !(A | B | !C_N)),
* one NMOS pulls it low as CLK rises, so the precharge turns off two gates
* after CLK, ahead of every strobe (the strobes pass four). inv_8 each for
* about 80 fF: with inv_4, PRE_B rose only 37 ps before RWLEN at ff. nor3b_4,
* as its three-high PMOS stack lifts the two inv_8 inputs (35 fF); a nor3b_1
* took 0.7 ns at tt to lift two inv_4.
Xu_pre_on CLK WDEN ROWS_LOW VSS VSS VDD VDD pre_on sky130_fd_sc_hd__nor3b_4
Xu_drv_pre pre_on VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_8
Xu_drv_wpre pre_on VSS VSS VDD VDD WPRE_B sky130_fd_sc_hd__inv_8

* Latch enable: !CLK & ROWS_LOW, so the latches open as soon as the far end of
* the rows is back in hold. A new DL then moves only WBL, as no word line is up.
* Two nor2b_4, each for 10 latch gates (1.75 fF each) and their half of the
* strip, about 33 fF: through the two-high PMOS stack one nor2b_4 took 0.76 ns
* from ROWS_LOW to all 20 at ss (macro bench), two take 0.54 ns. Each closes
* its latches directly on CLK rising.
Xu_lopen CLK ROWS_LOW VSS VSS VDD VDD lopen sky130_fd_sc_hd__nor2b_4
Xu_lopen_hi CLK ROWS_LOW VSS VSS VDD VDD lopen_hi sky130_fd_sc_hd__nor2b_4

* Address and data latches (dlxtp_1: transparent while GATE is high); the
* smallest latch, as each output drives one predecoder input or one write
* driver (under 20 fF). lopen takes the address and DL0 to DL5, lopen_hi DL6
* to DL15.
Xu_lat_a3 A3 lopen VSS VSS VDD VDD AL3 sky130_fd_sc_hd__dlxtp_1
Xu_lat_a2 A2 lopen VSS VSS VDD VDD AL2 sky130_fd_sc_hd__dlxtp_1
Xu_lat_a1 A1 lopen VSS VSS VDD VDD AL1 sky130_fd_sc_hd__dlxtp_1
Xu_lat_a0 A0 lopen VSS VSS VDD VDD AL0 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d0 D0 lopen VSS VSS VDD VDD DL0 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d1 D1 lopen VSS VSS VDD VDD DL1 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d2 D2 lopen VSS VSS VDD VDD DL2 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d3 D3 lopen VSS VSS VDD VDD DL3 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d4 D4 lopen VSS VSS VDD VDD DL4 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d5 D5 lopen VSS VSS VDD VDD DL5 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d6 D6 lopen_hi VSS VSS VDD VDD DL6 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d7 D7 lopen_hi VSS VSS VDD VDD DL7 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d8 D8 lopen_hi VSS VSS VDD VDD DL8 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d9 D9 lopen_hi VSS VSS VDD VDD DL9 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d10 D10 lopen_hi VSS VSS VDD VDD DL10 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d11 D11 lopen_hi VSS VSS VDD VDD DL11 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d12 D12 lopen_hi VSS VSS VDD VDD DL12 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d13 D13 lopen_hi VSS VSS VDD VDD DL13 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d14 D14 lopen_hi VSS VSS VDD VDD DL14 sky130_fd_sc_hd__dlxtp_1
Xu_lat_d15 D15 lopen_hi VSS VSS VDD VDD DL15 sky130_fd_sc_hd__dlxtp_1

* Wire loads, estimated at 0.2 fF/um for the strip's routing on met1 to met3 (the kit
* cells' own wiring is in their extraction)
* latch enables: 10 latch gates each, along half of the strip, about 75 um
Cw_lopen lopen VSS 15f
Cw_lopen_hi lopen_hi VSS 15f
* clock and requests: five gates at the strip's decoder end, about 40 um; 10 um each
Cw_clk CLK VSS 8f
Cw_rd_req RD_REQ VSS 2f
Cw_wr_req WR_REQ VSS 2f
* internal nets between neighbouring cells, 5 to 15 um
Cw_gclk_rd gclk_rd VSS 2f
Cw_gclk_wr gclk_wr VSS 3f
Cw_wden_rst wden_rst_b VSS 1f
Cw_wden_q wden_q VSS 1f
Cw_pre_on pre_on VSS 2f
* ROWS_LOW from the core's left edge to its gates, about 20 um
Cw_rows_low ROWS_LOW VSS 4f
* strobes from their buffers to the pins under the core's left edge, about 40 um
Cw_rwlen RWLEN VSS 8f
Cw_wwlen WWLEN VSS 8f
Cw_fben FBEN VSS 8f
Cw_wden WDEN VSS 8f
Cw_sae SAE VSS 8f
Cw_pre PRE_B VSS 8f
Cw_wpre WPRE_B VSS 8f
* latched address to the pins under the decoder, about 20 um; data to column b's foot, about 40 um
Cw_al3 AL3 VSS 4f
Cw_al2 AL2 VSS 4f
Cw_al1 AL1 VSS 4f
Cw_al0 AL0 VSS 4f
Cw_dl0 DL0 VSS 8f
Cw_dl1 DL1 VSS 8f
Cw_dl2 DL2 VSS 8f
Cw_dl3 DL3 VSS 8f
Cw_dl4 DL4 VSS 8f
Cw_dl5 DL5 VSS 8f
Cw_dl6 DL6 VSS 8f
Cw_dl7 DL7 VSS 8f
Cw_dl8 DL8 VSS 8f
Cw_dl9 DL9 VSS 8f
Cw_dl10 DL10 VSS 8f
Cw_dl11 DL11 VSS 8f
Cw_dl12 DL12 VSS 8f
Cw_dl13 DL13 VSS 8f
Cw_dl14 DL14 VSS 8f
Cw_dl15 DL15 VSS 8f
* address and data from the macro's bottom-edge pins to the latches, about 10 um
Cw_a3 A3 VSS 2f
Cw_a2 A2 VSS 2f
Cw_a1 A1 VSS 2f
Cw_a0 A0 VSS 2f
Cw_d0 D0 VSS 2f
Cw_d1 D1 VSS 2f
Cw_d2 D2 VSS 2f
Cw_d3 D3 VSS 2f
Cw_d4 D4 VSS 2f
Cw_d5 D5 VSS 2f
Cw_d6 D6 VSS 2f
Cw_d7 D7 VSS 2f
Cw_d8 D8 VSS 2f
Cw_d9 D9 VSS 2f
Cw_d10 D10 VSS 2f
Cw_d11 D11 VSS 2f
Cw_d12 D12 VSS 2f
Cw_d13 D13 VSS 2f
Cw_d14 D14 VSS 2f
Cw_d15 D15 VSS 2f
.ends ctrl_time
