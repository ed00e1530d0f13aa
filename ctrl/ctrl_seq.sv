// ctrl_seq: request flags of the makeram access controller.
//
// The sequential part of ctrl that carries no timing of its own: it settles
// within the cycle and in ngspice runs through d_cosim (wrapper ctrl_seq_cosim).
//
//   CLK    in   clock from the macro pin (rising edge starts a cycle)
//   EN     in   access enable, taken at the rising edge (active high)
//   WE     in   1 = write, 0 = read, taken at the rising edge
//   RST_N  in   asynchronous reset, active low
//   RD_REQ out  EN & ~WE & ready: read request, sampled by the read clock gate
//   WR_REQ out  EN &  WE & ready: write request, sampled by the write clock gate
//
// ready is cleared at once by RST_N low and set again at the first rising CLK
// edge with RST_N high (synchronous release): the cycle of that edge fires no
// strobe, because the clock gates in ctrl_time closed on the same edge.
// EN and WE change 0.3 ns after a rising edge; RD_REQ and WR_REQ follow them
// combinationally and are held in the clock gates' latches at the next edge.
// Precision 1 ns: ngspice's Icarus shim counts time in ticks of the simulation's precision
// and reports an error whenever the analog solver steps back by more than one tick after
// Icarus has advanced (a rejected step); with 1 ps ticks that happened at sf. The logic here
// has no delays of its own, so nothing is lost.
`timescale 1ns / 1ns

module ctrl_seq (
    input  logic CLK,
    input  logic EN,
    input  logic WE,
    input  logic RST_N,
    output logic RD_REQ,
    output logic WR_REQ
);

  logic ready;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) ready <= 1'b0;
    else        ready <= 1'b1;
  end

  assign RD_REQ = EN & ~WE & ready;
  assign WR_REQ = EN &  WE & ready;

endmodule
