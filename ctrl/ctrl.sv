// ctrl: the makeram access controller, one synthesisable top of two parts.
//
//   ctrl_seq   request flags and reset (runs in ngspice through d_cosim)
//   ctrl_time  input latches, clock gates and the end-of-cycle gates, as kit
//              cells (runs in ngspice as transistors, cells/ctrl_time.spice)
//
// Ports as cells/ctrl.spice (buses there are split, A3..A0, D0..D15):
//   CLK EN WE A[3:0] D[15:0] RST_N   from the macro pins
//   ROWS_LOW                         from the core's dummy row
//   AL[3:0] DL[15:0]                 latched address and data to the core
//   RWLEN WWLEN FBEN WDEN SAE        strobes, active high
//   PRE_B WPRE_B                     RBL and WBL precharge, active low
// EN, WE, A and D are taken at the rising edge of CLK; RST_N is asynchronous,
// active low, and no strobe fires while it is low.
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
