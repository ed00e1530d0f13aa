// ctrl_seq_cosim: ctrl_seq with one input vector and one output vector, the
// form that ngspice's d_cosim (simulation="ivlng") maps port by port.
// Simulation only; not part of the synthesised ctrl.
//
//   seq_in[3]  CLK      seq_out[1]  RD_REQ
//   seq_in[2]  EN       seq_out[0]  WR_REQ
//   seq_in[1]  WE
//   seq_in[0]  RST_N
//
// In cells/ctrl.spice the d_cosim instance lists its inputs as
// [CLK EN WE RST_N] and its outputs as [RD_REQ WR_REQ] (see the bit order
// there).
// Precision 1 ns: ngspice's Icarus shim counts time in ticks of the simulation's precision
// and reports an error whenever the analog solver steps back by more than one tick after
// Icarus has advanced (a rejected step); with 1 ps ticks that happened at sf. The logic here
// has no delays of its own, so nothing is lost.
`timescale 1ns / 1ns

module ctrl_seq_cosim (
    input  wire [3:0] seq_in,
    output wire [1:0] seq_out
);

  ctrl_seq u_seq (
      .CLK   (seq_in[3]),
      .EN    (seq_in[2]),
      .WE    (seq_in[1]),
      .RST_N (seq_in[0]),
      .RD_REQ(seq_out[1]),
      .WR_REQ(seq_out[0])
  );

endmodule
