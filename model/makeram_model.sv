// makeram timed model
`timescale 1ns / 1ps

module makeram_model (
    input  wire        CLK,
    input  wire        EN,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        RST_N,
    output wire [15:0] Q,
    output real        LEAK_UA
);

  wire [3:0]  al;
  wire [15:0] dl;
  wire        rwlen, wwlen, fben, wden, sae, pre_b, wpre_b, rows_low;

  // The real controller on the kit cells' Verilog. It runs at zero delay, so every strobe
  // edge falls on its clock edge, and each delay of the core runs from the CLK pin.
  ctrl u_ctrl (
      .CLK     (CLK),
      .EN      (EN),
      .WE      (WE),
      .A       (A),
      .D       (D),
      .RST_N   (RST_N),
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

  makeram_core u_core (
      .AL      (al),
      .DL      (dl),
      .RWLEN   (rwlen),
      .WWLEN   (wwlen),
      .FBEN    (fben),
      .WDEN    (wden),
      .SAE     (sae),
      .PRE_B   (pre_b),
      .WPRE_B  (wpre_b),
      .ROWS_LOW(rows_low),
      .Q       (Q),
      .LEAK_UA (LEAK_UA)
  );

endmodule

// Core: decoder, dummy row and 16 columns, answering the strobes with the delays of the path
// to bit 15, the far end of the word lines. The delays and currents are read at time 0 from the
// parameter file of one corner (+makeram_params=FILE), written by tools/model_bench.py from
// block runs at that corner.
//
//   Q falls (read 0)   t_clk_rwl + t_rwl_q0       RWL, RBL at the sense trip, latch to Q
//   Q rises (read 1)   t_clk_sae + t_sae_q1       latch opens on a low SO
//   write taken        WWL high for at least t_wpulse, from t_clk_wwl to high phase + t_fall_wwl,
//                      with FB low, WDEN high, WPRE_B high, AL and DL still throughout
//   ROWS_LOW           high t_fall_rows_low_read (or _write) after the clock falls
//   LEAK_UA            sum over the cells of i_cell0 or i_cell1, plus i_periph
//
// A word is left unknown where the order fails or the pulse is short.
module makeram_core (
    input  wire [3:0]  AL,
    input  wire [15:0] DL,
    input  wire        RWLEN,
    input  wire        WWLEN,
    input  wire        FBEN,
    input  wire        WDEN,
    input  wire        SAE,
    input  wire        PRE_B,
    input  wire        WPRE_B,
    output logic       ROWS_LOW,
    output logic [15:0] Q,
    output real        LEAK_UA
);

  // Parameters of the corner (ns, uA)
  real t_clk_rwl, t_clk_sae, t_rwl_q0, t_sae_q1;
  real t_clk_wwl, t_clk_fb, t_wpulse;
  real t_fall_sae, t_fall_rwl, t_fall_wwl, t_fall_fb, t_fall_rows_low_read, t_fall_rows_low_write;
  real i_cell0, i_cell1, i_periph;

  // Core state
  logic [15:0] mem [0:15];
  logic        rwl, wwl, fb_low, latch_open;
  logic [15:0] so;            // sense outputs as seen at Q: 1 where RBL has tripped
  logic [15:0] q_lost;        // bits that an out-of-order strobe left unknown
  logic [3:0]  read_row, write_row;
  logic        write_bad;
  real         wwl_rise_at, last_wwl_width;
  integer      read_id;

  localparam int RWL = 0, WWL = 1, FB = 2, LATCH = 3, ROWS = 4;
  integer      launched [0:4];    // edges launched on each delayed line
  integer      cancelled [0:4];   // the last of them that was swallowed
  real         arrival [0:4];     // when the last one arrives

  // Read the parameter file
  task automatic load_params;
    string path, line;
    reg [8*32-1:0] name;
    integer fd, count;
    real value;
    bit [15:0] seen;
    if (!$value$plusargs("makeram_params=%s", path))
      $fatal(1, "makeram_model: no +makeram_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "makeram_model: cannot open %s", path);
    seen = '0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "makeram_model: %s: unreadable line: %s", path, line);
      case (name)
        "t_clk_rwl_ns":       begin t_clk_rwl = value;       seen[0]  = 1; end
        "t_clk_sae_ns":       begin t_clk_sae = value;       seen[1]  = 1; end
        "t_rwl_q0_ns":        begin t_rwl_q0 = value;        seen[2]  = 1; end
        "t_sae_q1_ns":        begin t_sae_q1 = value;        seen[3]  = 1; end
        "t_clk_wwl_ns":       begin t_clk_wwl = value;       seen[4]  = 1; end
        "t_clk_fb_ns":        begin t_clk_fb = value;        seen[5]  = 1; end
        "t_wpulse_ns":        begin t_wpulse = value;        seen[6]  = 1; end
        "t_fall_sae_ns":      begin t_fall_sae = value;      seen[7]  = 1; end
        "t_fall_rwl_ns":      begin t_fall_rwl = value;      seen[8]  = 1; end
        "t_fall_wwl_ns":      begin t_fall_wwl = value;      seen[9]  = 1; end
        "t_fall_fb_ns":       begin t_fall_fb = value;       seen[10] = 1; end
        "t_fall_rows_low_read_ns":  begin t_fall_rows_low_read = value;  seen[11] = 1; end
        "t_fall_rows_low_write_ns": begin t_fall_rows_low_write = value; seen[15] = 1; end
        "i_cell0_ua":         begin i_cell0 = value;         seen[12] = 1; end
        "i_cell1_ua":         begin i_cell1 = value;         seen[13] = 1; end
        "i_periph_ua":        begin i_periph = value;        seen[14] = 1; end
        default: $fatal(1, "makeram_model: %s: unknown parameter %0s", path, name);
      endcase
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "makeram_model: %s lacks parameters (found %b)", path, seen);
    if (t_clk_rwl <= 0 || t_rwl_q0 <= 0 || t_sae_q1 <= 0 || t_wpulse <= 0 ||
        t_fall_rows_low_read <= 0 || t_fall_rows_low_write <= 0)
      $fatal(1, "makeram_model: %s: a delay is not positive", path);
  endtask

  initial begin
    load_params();
    rwl = 0;
    wwl = 0;
    fb_low = 0;
    latch_open = 0;
    so = '0;
    q_lost = '0;
    write_bad = 0;
    read_id = 0;
    last_wwl_width = 0.0;
    ROWS_LOW = 1;
    for (int line = 0; line < 5; line++) begin
      launched[line] = 0;
      cancelled[line] = 0;
      arrival[line] = 0.0;
    end
    for (int word = 0; word < 16; word++) mem[word] = 'x;
    update_leakage();
  end

  // Leakage: each cell for its stored value, plus the periphery
  task automatic update_leakage;
    real sum;
    sum = i_periph;
    for (int word = 0; word < 16; word++)
      for (int bit_index = 0; bit_index < 16; bit_index++)
        case (mem[word][bit_index])
          1'b0:    sum += i_cell0;
          1'b1:    sum += i_cell1;
          default: sum += (i_cell0 > i_cell1) ? i_cell0 : i_cell1;
        endcase
    LEAK_UA = sum;
  endtask

  // Delayed strobes at bit 15. An edge keeps its own delay, so a pulse keeps its width less
  // the difference of the two delays; an edge that would arrive no later than the one still
  // pending on its line swallows that one, as a row driver filters a runt.
  task automatic arrive(input integer line, input integer mine, input real delay, input logic level);
    #(delay);
    if (mine > cancelled[line])
      case (line)
        RWL:   rwl = level;
        WWL:   wwl = level;
        FB:    fb_low = level;
        LATCH: latch_open = level;
        ROWS:  ROWS_LOW = level;
      endcase
  endtask

  task automatic launch(input integer line, input real delay, input logic level);
    if ($realtime + delay <= arrival[line]) cancelled[line] = launched[line];
    launched[line] = launched[line] + 1;
    arrival[line] = $realtime + delay;
    fork
      arrive(line, launched[line], delay, level);
    join_none
  endtask

  // Word lines
  always @(posedge RWLEN) begin
    read_row = AL;
    launch(RWL, t_clk_rwl, 1'b1);
  end
  always @(negedge RWLEN) launch(RWL, t_fall_rwl, 1'b0);

  always @(posedge WWLEN) launch(WWL, t_clk_wwl, 1'b1);
  always @(negedge WWLEN) launch(WWL, t_fall_wwl, 1'b0);

  always @(posedge FBEN) launch(FB, t_clk_fb, 1'b1);
  always @(negedge FBEN) launch(FB, t_fall_fb, 1'b0);

  // Dummy row: ROWS_LOW falls as the rows rise, and rises once its far end is back in hold
  // (after a write FB must come back high too)
  always @(posedge RWLEN or posedge WWLEN) launch(ROWS, t_clk_rwl, 1'b0);
  always @(negedge RWLEN) if (!WWLEN) launch(ROWS, t_fall_rows_low_read, 1'b1);
  always @(negedge WWLEN) if (!RWLEN) launch(ROWS, t_fall_rows_low_write, 1'b1);

  // Read: RBL trips t_rwl_q0 after RWL at every bit that stores a 0. The read and its word
  // are task arguments, so that a later read cannot change what a pending trip sees.
  task automatic trip(input integer this_read, input logic [15:0] word);
    #(t_rwl_q0);
    if (rwl && read_id == this_read) so = ~word;
  endtask

  always @(posedge rwl) begin
    read_id = read_id + 1;
    fork
      trip(read_id, mem[read_row]);
    join_none
  end

  // Output latch: open t_sae_q1 before Q can rise, closed t_fall_sae after the clock falls
  always @(posedge SAE) launch(LATCH, t_clk_sae + t_sae_q1, 1'b1);
  always @(negedge SAE) launch(LATCH, t_fall_sae, 1'b0);

  always @(posedge latch_open) q_lost = '0;
  always @(latch_open or so or q_lost)
    if (latch_open)
      for (int bit_index = 0; bit_index < 16; bit_index++)
        Q[bit_index] = q_lost[bit_index] ? 1'bx : ~so[bit_index];

  // Precharge restores RBL: with the latch still open, a bit that read 0 is lost
  always @(negedge PRE_B) begin
    if (latch_open) q_lost = q_lost | so;
    so = '0;
  end

  // Write: the row's word takes DL when WWL falls, if the pulse was long enough and the order held
  always @(posedge wwl) begin
    write_row = AL;
    write_bad = !fb_low || !WDEN || !WPRE_B;
    wwl_rise_at = $realtime;
  end

  always @(DL or AL or negedge WDEN or negedge WPRE_B or negedge fb_low)
    if (wwl) write_bad = 1;

  always @(negedge wwl) begin
    last_wwl_width = $realtime - wwl_rise_at;
    if (write_bad || last_wwl_width < t_wpulse || !fb_low) mem[write_row] = 'x;
    else mem[write_row] = DL;
    update_leakage();
  end

  // Latches reopening while a row is on: the new row is hit too
  always @(AL)
    if (wwl) begin
      mem[AL] = 'x;
      update_leakage();
    end else if (rwl) so = 'x;

endmodule
