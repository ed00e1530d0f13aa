* ctrl_order: end-of-cycle order of the access controller
* The controller's ctrl_seq runs in Icarus from build/ctrl_seq.vvp, which `make` builds.
.include ../cells/ctrl.spice
.include ../cells/ctrl_time.spice

Vdd vdd 0 {vdd}

* drive the pins: 100 MHz, edges at 5 ns (reset release), 15 (write A=5 D=0xA5A5),
* 25 (read A=10, D its complement), 35 (idle), 45 (read with RST_N low), 55 (read in the
* release cycle); inputs change 0.3 ns after each edge
Vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_s 0 pwl(0 0 2n 0 2.1n {vdd} 35.3n {vdd} 35.4n 0 46n 0 46.1n {vdd})
Ven en_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 35.3n 0 35.4n {vdd})
Vwe we_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 15.3n {vdd} 15.4n 0)
* aw_s and dw_s are high in the write cycle's bits, ar_s and dr_s in the read's
Vaw aw_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 15.3n {vdd} 15.4n 0)
Var ar_s 0 pwl(0 0 15.3n 0 15.4n {vdd} 25.3n {vdd} 25.4n 0 35.3n 0 35.4n {vdd})
Vdw dw_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 15.3n {vdd} 15.4n 0)
Vdr dr_s 0 pwl(0 0 15.3n 0 15.4n {vdd} 25.3n {vdd} 25.4n 0 35.3n 0 35.4n {vdd})

* buffer the pins
Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xben en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Xba3 ar_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Xba2 aw_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xba1 ar_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xba0 aw_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbd0 dw_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 dr_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 dw_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 dr_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 dr_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 dw_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbd6 dr_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbd7 dw_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Xbd8 dw_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Xbd9 dr_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Xbd10 dw_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Xbd11 dr_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Xbd12 dr_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Xbd13 dw_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Xbd14 dr_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Xbd15 dw_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

* place the controller
Xctrl clk en we a3 a2 a1 a0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rst_n rows_low
+ al3 al2 al1 al0 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rwlen wwlen fben wden sae pre_b wpre_b vdd 0 ctrl


* load the strobes as the core would: row enables 17 gates of about 3 fF and 50 um of wire
Crwlen rwlen 0 60f
Cwwlen wwlen 0 60f
Cfben fben 0 60f
* column strobes: 16 columns of a few fF of gate and 50 um of wire
Csae sae 0 80f
Cpre pre_b 0 80f
Cwpre wpre_b 0 80f
Cwden wden 0 80f
* AL: a predecoder input each; DL: one write driver each and its wire
Cal3 al3 0 15f
Cal2 al2 0 15f
Cal1 al1 0 15f
Cal0 al0 0 15f
Cdl0 dl0 0 12f
Cdl1 dl1 0 12f
Cdl2 dl2 0 12f
Cdl3 dl3 0 12f
Cdl4 dl4 0 12f
Cdl5 dl5 0 12f
Cdl6 dl6 0 12f
Cdl7 dl7 0 12f
Cdl8 dl8 0 12f
Cdl9 dl9 0 12f
Cdl10 dl10 0 12f
Cdl11 dl11 0 12f
Cdl12 dl12 0 12f
Cdl13 dl13 0 12f
Cdl14 dl14 0 12f
Cdl15 dl15 0 12f

* make ROWS_LOW from the word-line enables, delayed by four kit inverters
Xrl_nor rwlen wwlen 0 0 vdd vdd rl0 sky130_fd_sc_hd__nor2_1
Xrl_i1 rl0 0 0 vdd vdd rl1 sky130_fd_sc_hd__inv_1
Xrl_i2 rl1 0 0 vdd vdd rl2 sky130_fd_sc_hd__inv_1
Xrl_i3 rl2 0 0 vdd vdd rl3 sky130_fd_sc_hd__inv_1
Xrl_i4 rl3 0 0 vdd vdd rows_low sky130_fd_sc_hd__inv_1

.save v(al3) v(al2) v(al1) v(al0) v(dl0) v(dl1) v(dl15)
.save v(clk) v(rwlen) v(wwlen) v(fben) v(wden) v(sae) v(pre_b) v(wpre_b) v(rows_low) v(xctrl.xtime.lopen)

* Keep the step at 20 ps: at 5 ps ngspice 45 stops at 20 ns (timestep too small), where the
* clock's breakpoint meets the XSPICE bridges' events.
.tran 20p 60n

* time the read cycle's strobes (rising edge 25 ns, falling edge 30 ns)
.meas tran t_rd_clk_r when v(clk)='vdd/2' rise=1 td=24n
.meas tran t_rd_rwlen_r when v(rwlen)='vdd/2' rise=1 td=24n
.meas tran t_rd_sae_r when v(sae)='vdd/2' rise=1 td=24n
.meas tran t_rd_lopen_f when v(xctrl.xtime.lopen)='vdd/2' fall=1 td=24n
.meas tran t_rd_pre_r when v(pre_b)='vdd/2' rise=1 td=24n
.meas tran t_rd_sae_f when v(sae)='vdd/2' fall=1 td=29n
.meas tran t_rd_rl_r when v(rows_low)='vdd/2' rise=1 td=29n
.meas tran t_rd_pre_f when v(pre_b)='vdd/2' fall=1 td=29n
.meas tran t_rd_lopen_r when v(xctrl.xtime.lopen)='vdd/2' rise=1 td=29n

* time the write cycle's strobes (rising edge 15 ns, falling edge 20 ns)
.meas tran t_wr_wwlen_r when v(wwlen)='vdd/2' rise=1 td=14n
.meas tran t_wr_fben_r when v(fben)='vdd/2' rise=1 td=14n
.meas tran t_wr_wden_r when v(wden)='vdd/2' rise=1 td=14n
.meas tran t_wr_lopen_f when v(xctrl.xtime.lopen)='vdd/2' fall=1 td=14n
.meas tran t_wr_pre_r when v(pre_b)='vdd/2' rise=1 td=14n
.meas tran t_wr_rl_r when v(rows_low)='vdd/2' rise=1 td=19n
.meas tran t_wr_wden_f when v(wden)='vdd/2' fall=1 td=19n
.meas tran t_wr_pre_f when v(pre_b)='vdd/2' fall=1 td=19n
.meas tran t_wr_lopen_r when v(xctrl.xtime.lopen)='vdd/2' rise=1 td=19n

* check that no strobe rises in the idle and reset cycles, and that the latches open
.meas tran v_rwlen_idle max v(rwlen) from=33n to=60n
.meas tran v_wwlen_idle max v(wwlen) from=33n to=60n
.meas tran v_fben_idle max v(fben) from=33n to=60n
.meas tran v_wden_idle max v(wden) from=33n to=60n
.meas tran v_sae_idle max v(sae) from=33n to=60n
.meas tran lopen_standby_v min v(xctrl.xtime.lopen) from=42n to=44.9n

* count latch errors: AL and DL must hold the write's values (A=5, D=0xA5A5) through its high
* phase, while the pins already carry the read's, and take the read's in the low phase after it
.meas tran v_l0 find v(al0) at=19.5n
.meas tran v_l1 find v(al1) at=19.5n
.meas tran v_l2 find v(al2) at=19.5n
.meas tran v_l3 find v(al3) at=19.5n
.meas tran v_l4 find v(dl0) at=19.5n
.meas tran v_l5 find v(dl1) at=19.5n
.meas tran v_l6 find v(dl15) at=19.5n
.meas tran v_l7 find v(al0) at=24.5n
.meas tran v_l8 find v(al1) at=24.5n
.meas tran v_l9 find v(al2) at=24.5n
.meas tran v_l10 find v(al3) at=24.5n
.meas tran v_l11 find v(dl0) at=24.5n
.meas tran v_l12 find v(dl1) at=24.5n
.meas tran v_l13 find v(dl15) at=24.5n
.meas tran n_lat0 param='(abs(v_l0/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l1/vdd - 0) > 0.5 ? 1 : 0) + (abs(v_l2/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l3/vdd - 0) > 0.5 ? 1 : 0)'
.meas tran n_lat1 param='(abs(v_l4/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l5/vdd - 0) > 0.5 ? 1 : 0) + (abs(v_l6/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l7/vdd - 0) > 0.5 ? 1 : 0)'
.meas tran n_lat2 param='(abs(v_l8/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l9/vdd - 0) > 0.5 ? 1 : 0) + (abs(v_l10/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l11/vdd - 0) > 0.5 ? 1 : 0)'
.meas tran n_lat3 param='(abs(v_l12/vdd - 1) > 0.5 ? 1 : 0) + (abs(v_l13/vdd - 0) > 0.5 ? 1 : 0)'
.meas tran latch_errors param='n_lat0 + n_lat1 + n_lat2 + n_lat3'

* print the gaps: each is positive when the order holds
.meas tran gap_sae_rowslow_ns param='(t_rd_rl_r - t_rd_sae_f)*1e9'
.meas tran gap_rowslow_wden_ns param='(t_wr_wden_f - t_wr_rl_r)*1e9'
.meas tran gap_wden_pre_ns param='(t_wr_pre_f - t_wr_wden_f)*1e9'
.meas tran gap_rowslow_lopen_ns param='min(t_wr_lopen_r - t_wr_rl_r, t_rd_lopen_r - t_rd_rl_r)*1e9'
.meas tran t_clk_rwlen_ns param='(t_rd_rwlen_r - t_rd_clk_r)*1e9'
.meas tran gap_lopen_strobe_ns param='min(min(t_rd_rwlen_r, t_rd_sae_r) - t_rd_lopen_f, min(min(t_wr_wwlen_r, t_wr_fben_r), t_wr_wden_r) - t_wr_lopen_f)*1e9'
.meas tran gap_pre_strobe_ns param='min(min(t_rd_rwlen_r, t_rd_sae_r) - t_rd_pre_r, min(min(t_wr_wwlen_r, t_wr_fben_r), t_wr_wden_r) - t_wr_pre_r)*1e9'
.meas tran idle_strobe_max_v param='max(max(max(v_rwlen_idle, v_wwlen_idle), max(v_fben_idle, v_wden_idle)), v_sae_idle)'

.end
