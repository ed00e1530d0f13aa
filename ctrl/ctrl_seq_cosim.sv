// ctrl_seq for d_cosim

// Precision 1 ns: ngspice's Icarus shim counts time in ticks of the simulation's precision
// and reports an error whenever the analog solver steps back by more than one tick after
// Icarus has advanced (a rejected step); with 1 ps ticks that happened at sf. The logic here
// has no delays of its own, so nothing is lost.
`timescale 1ns / 1ns

module ctrl_seq_cosim (
    input  wire [3:0] seq_in,
    output wire [1:0] seq_out
);

  // Bit order as the d_cosim instance in cells/ctrl.spice: in [CLK EN WE RST_N], out [RD_REQ WR_REQ]
  ctrl_seq u_seq (
      .CLK   (seq_in[3]),
      .EN    (seq_in[2]),
      .WE    (seq_in[1]),
      .RST_N (seq_in[0]),
      .RD_REQ(seq_out[1]),
      .WR_REQ(seq_out[0])
  );

endmodule
