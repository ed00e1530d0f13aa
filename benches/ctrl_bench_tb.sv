// Controller testbench on the timed model
`timescale 1ns / 1ps

module ctrl_bench_tb;

  localparam real PERIOD = 10.0;
  localparam real HOLD = 0.3;
  localparam real SETUP = 1.5;
  localparam real SAMPLE = 0.05;
  localparam int RANDOM_CYCLES = 3000;
  localparam int SEED = 20261225;

  logic        clk = 1'b0;
  logic        en = 1'b0, we = 1'b0, rst_n = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  wire  [15:0] q;
  real         leak_ua;

  makeram_model dut (
      .CLK    (clk),
      .EN     (en),
      .WE     (we),
      .A      (a),
      .D      (d),
      .RST_N  (rst_n),
      .Q      (q),
      .LEAK_UA(leak_ua)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference
  logic [15:0] memory [0:15];
  logic [15:0] last_read;
  logic        last_read_known = 1'b0;
  logic        last_read_failed = 1'b0;

  integer seed = SEED;
  int reads_checked = 0;
  int failures = 0;
  int wrong_reads = 0;
  int lost_holds = 0;
  int writes_done = 0;
  int idle_cycles = 0;

  function automatic logic [15:0] random_word();
    return $random(seed);
  endfunction

  // Run one cycle: pins change 0.3 ns after the rise, Q is checked just before the next
  task automatic access(input logic enable, input logic write, input logic [3:0] address,
                        input logic [15:0] data);
    logic [15:0] expected;
    @(posedge clk);
    #(HOLD);
    en = enable;
    if (enable) begin
      we = write;
      a  = address;
      d  = data;
    end else begin
      // Junk on an idle cycle, changed again in the low phase, still before the setup window
      we = $random(seed);
      a  = $random(seed);
      d  = random_word();
      #(PERIOD - HOLD - SETUP - 1.0);
      we = $random(seed);
      a  = $random(seed);
      d  = random_word();
    end

    @(posedge clk);
    expected = memory[address];
    if (enable && write) begin
      memory[address] = data;
      writes_done++;
    end
    #(PERIOD - SAMPLE);
    if (enable && !write) begin
      reads_checked++;
      last_read = expected;
      last_read_known = 1'b1;
      last_read_failed = (q !== expected);
      if (last_read_failed) begin
        failures++;
        wrong_reads++;
        if (failures <= 10)
          $display("  %0t ps read of word %0d: Q = %h, want %h", $time, address, q, expected);
      end
    end else begin
      if (!enable) idle_cycles++;

      // A read whose Q is lost before the next read fails once
      if (last_read_known && !last_read_failed && q !== last_read) begin
        failures++;
        lost_holds++;
        last_read_failed = 1'b1;
        if (failures <= 10)
          $display("  %0t ps Q = %h did not hold %h", $time, q, last_read);
      end
    end
    #(SAMPLE);
  endtask

  // The cycle task checks at the end of its cycle, so cycles run one after another
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    fork
      access(enable, write, address, data);
    join_none
    @(posedge clk);
    #(HOLD / 2);
  endtask

  initial begin
    for (int word = 0; word < 16; word++) memory[word] = 'x;

    // Reset
    $display("ctrl_bench: reset");
    repeat (2) @(posedge clk);
    #(PERIOD * 0.75);
    rst_n = 1'b1;

    // Write every word with its address in each field, then read them back
    $display("ctrl_bench: address-in-data pattern");
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b1, word, {4{word[3:0]}});
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b0, word, ~{4{word[3:0]}});

    // Random traffic
    $display("ctrl_bench: %0d cycles of random traffic, seed %0d", RANDOM_CYCLES, SEED);
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      int kind;
      logic [3:0] address;
      logic [15:0] data;
      kind = $unsigned($random(seed)) % 100;
      address = $random(seed);
      data = random_word();
      if (kind < 35) cycle(1'b1, 1'b0, address, data);
      else if (kind < 65) cycle(1'b1, 1'b1, address, data);
      else if (kind < 80) cycle(1'b0, 1'b0, address, data);
      else if (kind < 90) begin
        // Write then read one word, back to back
        cycle(1'b1, 1'b1, address, data);
        cycle(1'b1, 1'b0, address, ~data);
      end else begin
        // Two writes, then two reads, of one word
        cycle(1'b1, 1'b1, address, ~data);
        cycle(1'b1, 1'b1, address, data);
        cycle(1'b1, 1'b0, address, data);
        cycle(1'b1, 1'b0, address, ~data);
      end
      if (n % 1000 == 999) $display("ctrl_bench: %0d cycles, %0d reads checked", n + 1, reads_checked);
    end

    // Let the last check finish
    cycle(1'b0, 1'b0, 4'h0, 16'h0000);
    repeat (2) @(posedge clk);

    $display("ctrl_bench: %0d writes, %0d idle cycles, %0d reads wrong at the end of their cycle, %0d lost later",
             writes_done, idle_cycles, wrong_reads, lost_holds);
    $display("failures = %0d", failures);
    $display("reads_checked = %0d", reads_checked);
    $finish;
  end

endmodule
