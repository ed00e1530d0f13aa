// Controller reset test
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 10.0;
  localparam real INPUT_DELAY = 0.3;
  localparam real ROW_DELAY = 0.4;
  localparam int OUTPUT_BITS = 27;

  logic        clk = 1'b0;
  logic        en, we, rst_n;
  logic [3:0]  a;
  logic [15:0] d;
  logic        rows_low = 1'b1;

  wire [3:0]  al;
  wire [15:0] dl;
  wire        rwlen, wwlen, fben, wden, sae, pre_b, wpre_b;

  ctrl dut (
      .CLK     (clk),
      .EN      (en),
      .WE      (we),
      .A       (a),
      .D       (d),
      .RST_N   (rst_n),
      .ROWS_LOW(rows_low),
      .AL      (al),
      .DL      (dl),
      .RWLEN   (rwlen),
      .WWLEN   (wwlen),
      .FBEN    (fben),
      .WDEN    (wden),
      .SAE     (sae),
      .PRE_B   (pre_b),
      .WPRE_B  (wpre_b)
  );

  // Dummy row: word lines low at power-up, then following the enables one row delay later
  always @(rwlen or wwlen) rows_low <= #(ROW_DELAY) ~(rwlen | wwlen);

  wire [OUTPUT_BITS-1:0] outputs = {al, dl, rwlen, wwlen, fben, wden, sae, pre_b, wpre_b};
  wire [4:0] strobes = {rwlen, wwlen, fben, wden, sae};

  logic [OUTPUT_BITS-1:0] unknown_mask = '0;
  int checks = 0;
  int strobe_faults = 0;
  int reads_seen = 0;
  int writes_seen = 0;

  function automatic int count_ones(input logic [OUTPUT_BITS-1:0] bits);
    int n = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (bits[i] === 1'b1) n++;
    return n;
  endfunction

  // Mark every output bit that is X or Z now
  task automatic check_outputs(input string where);
    logic [OUTPUT_BITS-1:0] bad;
    for (int i = 0; i < OUTPUT_BITS; i++) bad[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    checks++;
    if (bad != '0) $display("  %0t ps %s: unknown outputs %b", $time, where, bad);
    unknown_mask |= bad;
  endtask

  // Watch the strobes while reset is held
  always @(strobes or rst_n) begin
    #0;
    if (rst_n === 1'b0 && strobes !== 5'b0) begin
      strobe_faults++;
      $display("  %0t ps reset held: strobes RWLEN WWLEN FBEN WDEN SAE = %b", $time, strobes);
    end
  end

  // Count the accesses after release
  always @(posedge rwlen) if (rst_n === 1'b1) reads_seen++;
  always @(posedge wwlen) if (rst_n === 1'b1) writes_seen++;

  // Drive the pins 0.3 ns after a rising edge
  task automatic cycle(input logic en_next, input logic we_next, input logic [3:0] a_next,
                       input logic [15:0] d_next);
    @(posedge clk);
    #(INPUT_DELAY);
    en = en_next;
    we = we_next;
    a  = a_next;
    d  = d_next;
  endtask

  // Check at quarter and three-quarter period and just before the next rise
  task automatic check_cycle(input string label);
    @(posedge clk);
    #(PERIOD / 4);
    check_outputs({label, ", clock high"});
    #(PERIOD / 2);
    check_outputs({label, ", clock low"});
    #(PERIOD / 4 - 0.1);
    check_outputs({label, ", before the rise"});
  endtask

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    // Apply reset with EN and WE unknown
    $display("ctrl_reset: reset held with EN and WE unknown");
    rst_n = 1'b0;
    en = 1'bx;
    we = 1'bx;
    a = 4'h5;
    d = 16'hA5C3;
    #(PERIOD / 4);
    check_outputs("reset, clock low");
    repeat (3) check_cycle("reset held");

    // Release reset while the clock is low
    $display("ctrl_reset: reset released, idle");
    @(negedge clk);
    en = 1'b0;
    we = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    check_outputs("release, clock low");
    fork
      repeat (2) check_cycle("idle after release");
      repeat (2) cycle(1'b0, 1'b0, 4'h5, 16'hA5C3);
    join

    // Run a write and a read
    $display("ctrl_reset: first accesses");
    fork
      repeat (4) check_cycle("access after release");
      begin
        cycle(1'b1, 1'b1, 4'h3, 16'h1234);
        cycle(1'b1, 1'b0, 4'h3, 16'hFFFF);
        cycle(1'b0, 1'b0, 4'h0, 16'h0000);
        cycle(1'b0, 1'b0, 4'h0, 16'h0000);
      end
    join

    $display("ctrl_reset: %0d checks of %0d output bits, %0d write and %0d read after release",
             checks, OUTPUT_BITS, writes_seen, reads_seen);
    $display("reset_strobe_events = %0d", strobe_faults);
    $display("unknown_outputs = %0d", count_ones(unknown_mask));

    // Fail on a strobe under reset, or when the accesses never ran
    if (strobe_faults != 0) $fatal(1, "ctrl_reset: a strobe was high or unknown while RST_N was low");
    if (writes_seen != 1 || reads_seen != 1) $fatal(1, "ctrl_reset: the write and the read after release did not run");
    $finish;
  end

endmodule
