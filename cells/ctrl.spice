* Access controller
* ctrl_seq (d_cosim) carries only request flags that settle within the cycle, so the
* bridges' delays stay out of every timed path; ctrl_time is kit cells at transistor level.
* The compiled ctrl_seq ($ROOT/build/ctrl_seq.vvp) comes from `make`.
.subckt ctrl CLK EN WE A3 A2 A1 A0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N ROWS_LOW
+ AL3 AL2 AL1 AL0 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS

* Analog to digital at half the supply; 50 ps, as the requests have a whole
* low phase (5 ns) to settle before the clock gates take them.
Aseq_in [CLK EN WE RST_N] [clk_d en_d we_d rst_n_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* ctrl_seq in Icarus: inputs [CLK EN WE RST_N] are seq_in[3:0], outputs
* [RD_REQ WR_REQ] are seq_out[1:0] (ctrl/ctrl_seq_cosim.sv).
Aseq [clk_d en_d we_d rst_n_d] [rd_req_d wr_req_d] ctrl_seq_model
.model ctrl_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_seq.vvp"] delay=50p

* Digital to analog into the clock gates' GATE pins (a few fF); an unknown
* request counts as none, so no clock gate fires before ctrl_seq is reset.
Aseq_out [rd_req_d wr_req_d] [RD_REQ WR_REQ] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

Xtime CLK RD_REQ WR_REQ A3 A2 A1 A0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ROWS_LOW
+ AL3 AL2 AL1 AL0 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ RWLEN WWLEN FBEN WDEN SAE PRE_B WPRE_B VDD VSS ctrl_time
.ends ctrl
