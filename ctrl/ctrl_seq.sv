// Request flags and reset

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

  // Release on the first rise with RST_N high. That edge fires no strobe, as the clock
  // gates in ctrl_time closed on it with the requests still low.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) ready <= 1'b0;
    else        ready <= 1'b1;
  end

  // Requests follow EN and WE and are held in the clock gates at the next rise
  assign RD_REQ = EN & ~WE & ready;
  assign WR_REQ = EN &  WE & ready;

endmodule
