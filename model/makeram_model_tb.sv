// makeram model figures
`timescale 1ns / 1ps

module makeram_model_tb;

  localparam real PERIOD = 10.0;
  localparam real SETUP = 1.5;
  localparam real HOLD = 0.3;
  localparam real HIGH = 5.0;

  logic        CLK = 0, EN = 0, WE = 0, RST_N = 0;
  logic [3:0]  A = 0;
  logic [15:0] D = 0;
  wire  [15:0] Q;
  real         LEAK_UA;

  makeram_model dut (
      .CLK    (CLK),
      .EN     (EN),
      .WE     (WE),
      .A      (A),
      .D      (D),
      .RST_N  (RST_N),
      .Q      (Q),
      .LEAK_UA(LEAK_UA)
  );

  // Last change of each Q, and its first after the edge
  real         last_change [0:15];
  real         first_change [0:15];
  logic [15:0] q_before = 'x;
  real         last_edge = 0.0;

  always @(Q) begin
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (Q[bit_index] !== q_before[bit_index]) begin
        last_change[bit_index] = $realtime;
        if (first_change[bit_index] <= last_edge) first_change[bit_index] = $realtime;
      end
    q_before = Q;
  end

  // Reads of the cycle before, checked at the end of that cycle
  logic        last_was_read = 0;
  logic [15:0] last_expected;
  logic [15:0] held;
  logic        held_known = 0;
  logic        timing = 0;
  real         worst_access = 0.0;
  real         q_first = 1.0e9;
  integer      read_errors = 0;
  integer      timed_bits = 0;
  integer      q_pulses = 0;
  logic [15:0] memory [0:15];

  task automatic check_last_read;
    if (!last_was_read) return;
    if (Q !== last_expected) begin
      read_errors++;
      $display("read at %0.3f ns: Q = %h, expected %h", last_edge, Q, last_expected);
    end else if (timing && held_known) begin
      // a Q that moved and came back to the held value pulsed
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (first_change[bit_index] > last_edge) begin
          if (first_change[bit_index] - last_edge < q_first) q_first = first_change[bit_index] - last_edge;
          if (last_expected[bit_index] === held[bit_index]) q_pulses++;
        end
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (last_expected[bit_index] !== held[bit_index]) begin
          if (last_change[bit_index] <= last_edge)
            $fatal(1, "read at %0.3f ns: Q[%0d] never moved", last_edge, bit_index);
          if (last_change[bit_index] - last_edge > worst_access)
            worst_access = last_change[bit_index] - last_edge;
          timed_bits++;
        end
    end
    held = Q;
    held_known = (^Q !== 1'bx);
  endtask

  task automatic fall_after(input real high);
    #(high);
    CLK = 0;
  endtask

  // One cycle from HOLD after the edge before: junk, then the values SETUP before the edge
  task automatic cycle(input logic en, input logic we, input [3:0] addr, input [15:0] data,
                       input real high);
    EN = ~en;
    WE = ~we;
    A = ~addr;
    D = ~data;
    #(PERIOD - HOLD - SETUP);
    EN = en;
    WE = we;
    A = addr;
    D = data;
    #(SETUP - 0.1);
    check_last_read();
    #0.1;
    CLK = 1;
    last_edge = $realtime;
    last_was_read = en && !we;
    if (en && we) memory[addr] = data;
    last_expected = memory[addr];
    fork
      fall_after(high);
    join_none
    #(HOLD);
  endtask

  task automatic write(input [3:0] addr, input [15:0] data);
    cycle(1, 1, addr, data, HIGH);
  endtask

  task automatic read(input [3:0] addr);
    cycle(1, 0, addr, ~memory[addr], HIGH);
  endtask

  task automatic idle;
    cycle(0, 0, 4'h0, 16'h0, HIGH);
  endtask

  // Core alone for the write-pulse search: WDEN and the precharges are held clear of the row
  // for 5 ns on each side, so that only the cell's own need sets the shortest pulse
  logic [3:0]  core_al = 4'd5;
  logic [15:0] core_dl = '0;
  logic        core_rwlen = 0, core_wwlen = 0, core_fben = 0, core_wden = 0, core_sae = 0;
  logic        core_pre_b = 0, core_wpre_b = 0;
  wire         core_rows_low;
  wire  [15:0] core_q;
  real         core_leak_ua;

  makeram_core core (
      .AL      (core_al),
      .DL      (core_dl),
      .RWLEN   (core_rwlen),
      .WWLEN   (core_wwlen),
      .FBEN    (core_fben),
      .WDEN    (core_wden),
      .SAE     (core_sae),
      .PRE_B   (core_pre_b),
      .WPRE_B  (core_wpre_b),
      .ROWS_LOW(core_rows_low),
      .Q       (core_q),
      .LEAK_UA (core_leak_ua)
  );

  // Write one word with a WWLEN and FBEN pulse of the given width
  task automatic core_write(input logic [15:0] data, input real width);
    core_dl = data;
    core_pre_b = 1;
    core_wpre_b = 1;
    core_wden = 1;
    #0.5;
    core_wwlen = 1;
    core_fben = 1;
    #(width);
    core_wwlen = 0;
    core_fben = 0;
    #(HIGH);
    core_wden = 0;
    #0.1;
    core_pre_b = 0;
    core_wpre_b = 0;
    #2.0;
  endtask

  // Read it back onto Q
  task automatic core_read(output logic [15:0] word);
    core_pre_b = 1;
    core_wpre_b = 1;
    #0.5;
    core_rwlen = 1;
    core_sae = 1;
    #(HIGH);
    core_sae = 0;
    core_rwlen = 0;
    #(HIGH);
    core_pre_b = 0;
    core_wpre_b = 0;
    word = core_q;
    #2.0;
  endtask

  // Shortest WWL pulse that writes a value over its complement
  task automatic try_write(input logic value, input real width, output logic passed,
                           output real wwl_width);
    logic [15:0] word;
    core_write({16{~value}}, HIGH);
    core.last_wwl_width = 0.0;
    core_write({16{value}}, width);
    wwl_width = core.last_wwl_width;
    core_read(word);
    passed = (word === {16{value}});
  endtask

  task automatic shortest_write(input logic value, output real width_at_edge);
    real low, high, middle, wwl_width;
    logic passed;
    low = 0.0;
    high = HIGH;
    try_write(value, high, passed, wwl_width);
    if (!passed) $fatal(1, "a write of %b with the full clock phase failed", value);
    width_at_edge = wwl_width;
    while (high - low > 0.001) begin
      middle = (low + high) / 2;
      try_write(value, middle, passed, wwl_width);
      if (passed) begin
        high = middle;
        width_at_edge = wwl_width;
      end else low = middle;
    end
  endtask

  // Run the figures
  real wpulse0, wpulse1, standby0, standby1;
  integer pattern_errors;

  initial begin
    for (int word = 0; word < 16; word++) memory[word] = 'x;
    #(PERIOD - SETUP);
    RST_N = 0;
    #(SETUP);
    CLK = 1;
    fork
      fall_after(HIGH);
    join_none
    #(HOLD);
    RST_N = 1;
    idle();

    // access sequence, as the access bench's: every Q falling at once in row 15, a read of
    // 0x0000 over 0x0000, every Q rising at once, every Q falling at once in row 0
    write(4'd1, 16'hFFFF);
    write(4'd15, 16'h0000);
    write(4'd0, 16'h0000);
    timing = 1;
    read(4'd1);
    read(4'd15);
    read(4'd15);
    read(4'd1);
    read(4'd0);
    idle();
    timing = 0;
    if (read_errors != 0) $fatal(1, "the access sequence read wrong data");
    if (timed_bits != 48) $fatal(1, "the access sequence timed %0d bit edges, not 48", timed_bits);

    // shortest write pulse, both values, on the core alone
    shortest_write(1'b0, wpulse0);
    shortest_write(1'b1, wpulse1);

    // address in data
    for (int word = 0; word < 16; word++) write(word[3:0], {4{word[3:0]}});
    for (int word = 0; word < 16; word++) read(word[3:0]);
    idle();
    pattern_errors = read_errors;

    // standby with all zeros, then all ones
    for (int word = 0; word < 16; word++) write(word[3:0], 16'h0000);
    idle();
    standby0 = LEAK_UA;
    for (int word = 0; word < 16; word++) write(word[3:0], 16'hFFFF);
    idle();
    standby1 = LEAK_UA;

    $display("model_t_access_ns = %.5f", worst_access);
    $display("model_t_q_first_ns = %.5f", q_first);
    $display("model_q_pulses = %0d", q_pulses);
    $display("model_t_wpulse0_ns = %.5f", wpulse0);
    $display("model_t_wpulse1_ns = %.5f", wpulse1);
    $display("model_t_wpulse_ns = %.5f", (wpulse0 > wpulse1) ? wpulse0 : wpulse1);
    $display("model_standby0_ua = %.6f", standby0);
    $display("model_standby1_ua = %.6f", standby1);
    $display("pattern_errors = %0d", pattern_errors);
    $finish;
  end

endmodule
