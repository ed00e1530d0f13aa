// makeram access controller
`timescale 1ns / 1ps

module ctrl (
    input  wire        CLK,
    input  wire        EN,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        RST_N,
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

  wire rd_req;
  wire wr_req;

  ctrl_seq u_seq (
      .CLK   (CLK),
      .EN    (EN),
      .WE    (WE),
      .RST_N (RST_N),
      .RD_REQ(rd_req),
      .WR_REQ(wr_req)
  );

  ctrl_time u_time (
      .CLK     (CLK),
      .RD_REQ  (rd_req),
      .WR_REQ  (wr_req),
      .A       (A),
      .D       (D),
      .ROWS_LOW(ROWS_LOW),
      .AL      (AL),
      .DL      (DL),
      .RWLEN   (RWLEN),
      .WWLEN   (WWLEN),
      .FBEN    (FBEN),
      .WDEN    (WDEN),
      .SAE     (SAE),
      .PRE_B   (PRE_B),
      .WPRE_B  (WPRE_B)
  );

endmodule
