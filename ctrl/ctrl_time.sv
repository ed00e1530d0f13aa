// Controller timing in kit cells
`timescale 1ns / 1ps

module ctrl_time (
    input  wire        CLK,
    input  wire        RD_REQ,
    input  wire        WR_REQ,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        ROWS_LOW,
    output wire [3:0]  AL,
    output wire [15:0] DL,
    output wire        RWLEN,
    output wire        WWLEN,
    output wire        FBEN,
    output wire        WDEN,
    output wire        SAE,
    output wire        PRE_B,
    output wire        WPRE_B
);

  wire gclk_rd;     // CLK gated by the read request held while CLK was low
  wire gclk_wr;     // CLK gated by the write request held while CLK was low
  wire wden_rst_b;  // low while CLK is low and ROWS_LOW is high: ends WDEN
  wire wden_q;      // the WDEN latch, before its buffer
  wire pre_on;      // high while CLK is low, ROWS_LOW high and WDEN low
  wire lopen;       // address and DL[5:0] latches transparent: CLK low, ROWS_LOW high
  wire lopen_hi;    // the same for DL[15:6]

  // Clock gates: GATE is latched while CLK is low, so the request of the
  // previous cycle decides whether this high phase fires. The read gate is
  // a dlclkp_2: it drives two buf_8 on the access path.
  sky130_fd_sc_hd__dlclkp_2 u_cg_rd (.CLK(CLK), .GATE(RD_REQ), .GCLK(gclk_rd));
  sky130_fd_sc_hd__dlclkp_1 u_cg_wr (.CLK(CLK), .GATE(WR_REQ), .GCLK(gclk_wr));

  // Read strobes: 17 row gates (about 3 fF each) plus 50 um of wire on
  // RWLEN; 16 output latches plus 50 um on SAE. SAE falls on the undelayed
  // gated clock (clock gate, then buffer).
  sky130_fd_sc_hd__buf_8 u_buf_rwlen (.A(gclk_rd), .X(RWLEN));
  sky130_fd_sc_hd__buf_8 u_buf_sae   (.A(gclk_rd), .X(SAE));

  // Write strobes: WWLEN and FBEN each drive 17 row gates plus 50 um.
  sky130_fd_sc_hd__buf_4 u_buf_wwlen (.A(gclk_wr), .X(WWLEN));
  sky130_fd_sc_hd__buf_4 u_buf_fben  (.A(gclk_wr), .X(FBEN));

  // WDEN: set while the write clock is high (D tied high), reset while CLK
  // is low and ROWS_LOW is high; buffered for 16 write drivers plus 50 um.
  sky130_fd_sc_hd__nand2b_1 u_wden_rst (.A_N(CLK), .B(ROWS_LOW), .Y(wden_rst_b));
  sky130_fd_sc_hd__dlrtp_1  u_lat_wden (.D(1'b1), .GATE(gclk_wr), .RESET_B(wden_rst_b), .Q(wden_q));
  sky130_fd_sc_hd__buf_4    u_buf_wden (.A(wden_q), .X(WDEN));

  // Precharge: on (active low) only when CLK is low, ROWS_LOW is high and
  // the buffered WDEN is low; off two gates after CLK rises, ahead of the
  // strobes (four). nor3b_4, as its three-high PMOS stack lifts the two inv_8
  // inputs (35 fF); inv_8 each for 16 columns plus 50 um.
  sky130_fd_sc_hd__nor3b_4 u_pre_on   (.A(CLK), .B(WDEN), .C_N(ROWS_LOW), .Y(pre_on));
  sky130_fd_sc_hd__inv_8   u_drv_pre  (.A(pre_on), .Y(PRE_B));
  sky130_fd_sc_hd__inv_8   u_drv_wpre (.A(pre_on), .Y(WPRE_B));

  // Input latches open once the far end of the rows is back in hold
  // (ROWS_LOW), and close directly on CLK rising, one gate ahead of every
  // strobe. Two nor2b_4, each for 10 latch gates and half of the strip.
  sky130_fd_sc_hd__nor2b_4 u_lopen    (.A(CLK), .B_N(ROWS_LOW), .Y(lopen));
  sky130_fd_sc_hd__nor2b_4 u_lopen_hi (.A(CLK), .B_N(ROWS_LOW), .Y(lopen_hi));

  // Address and data latches, transparent while lopen or lopen_hi is high.
  sky130_fd_sc_hd__dlxtp_1 u_lat_a3 (.D(A[3]), .GATE(lopen), .Q(AL[3]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_a2 (.D(A[2]), .GATE(lopen), .Q(AL[2]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_a1 (.D(A[1]), .GATE(lopen), .Q(AL[1]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_a0 (.D(A[0]), .GATE(lopen), .Q(AL[0]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d0 (.D(D[0]), .GATE(lopen), .Q(DL[0]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d1 (.D(D[1]), .GATE(lopen), .Q(DL[1]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d2 (.D(D[2]), .GATE(lopen), .Q(DL[2]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d3 (.D(D[3]), .GATE(lopen), .Q(DL[3]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d4 (.D(D[4]), .GATE(lopen), .Q(DL[4]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d5 (.D(D[5]), .GATE(lopen), .Q(DL[5]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d6 (.D(D[6]), .GATE(lopen_hi), .Q(DL[6]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d7 (.D(D[7]), .GATE(lopen_hi), .Q(DL[7]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d8 (.D(D[8]), .GATE(lopen_hi), .Q(DL[8]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d9 (.D(D[9]), .GATE(lopen_hi), .Q(DL[9]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d10 (.D(D[10]), .GATE(lopen_hi), .Q(DL[10]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d11 (.D(D[11]), .GATE(lopen_hi), .Q(DL[11]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d12 (.D(D[12]), .GATE(lopen_hi), .Q(DL[12]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d13 (.D(D[13]), .GATE(lopen_hi), .Q(DL[13]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d14 (.D(D[14]), .GATE(lopen_hi), .Q(DL[14]));
  sky130_fd_sc_hd__dlxtp_1 u_lat_d15 (.D(D[15]), .GATE(lopen_hi), .Q(DL[15]));

endmodule
