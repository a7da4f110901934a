`timescale 1ns/1ps

module haifuse_seq_reset_tb;

  localparam real Half = 25.0;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        dout;
  logic        en;
  logic        selref;
  logic [15:0] sel;
  logic        phc;
  logic        phf;
  logic        lat;
  logic [15:0] q;
  logic        done;
  logic        busy;

  haifuse_seq dut (.*);

  wire [39:0] outputs = {en, selref, sel, phc, phf, lat, q, done, busy};

  int          reset_unknowns = 0;
  int          failures = 0;
  logic [15:0] pattern;
  realtime     start_time;
  realtime     lat_rise_time = -1.0;
  int          cycles = -1;
  logic [16:0] selects;
  logic [15:0] last_sel = '0;
  logic        decision_pending = 1'b0;

  initial clk = 1'b0;
  always #(Half) clk = ~clk;

  // latch model: DOUT is valid only while LAT is high
  always @(posedge lat) begin
    #2 dout = |(sel & pattern);
  end
  always @(negedge lat) dout = 1'bx;

  // order checks
  // After a column is selected, lat must rise before the next select or phc
  // move, and that move must wait a full slot after lat.
  always @(posedge lat) begin
    lat_rise_time = $realtime;
    decision_pending = 1'b0;
  end

  always @(selref or sel or phc) begin
    #0.001;
    if (decision_pending && rst_n) begin
      $display("select or phc moved at %0t before lat rose", $realtime);
      failures++;
    end
    if (lat_rise_time >= 0.0 && $realtime - lat_rise_time < Half - 0.01) begin
      $display("lat rose at %0t but a select or phc moved at %0t", lat_rise_time, $realtime);
      failures++;
    end
    selects = {selref, sel};
    if ((selects & (selects - 17'd1)) != '0) begin
      $display("two selects active at %0t", $realtime);
      failures++;
    end
    decision_pending = (sel & ~last_sel) != '0;
    last_sel = sel;
    lat_rise_time = -1.0;
  end

  always @(posedge phf) if (phc) begin
    $display("phc and phf overlap at %0t", $realtime);
    failures++;
  end

  task automatic check_reset_levels(input string where);
    if ($isunknown(outputs)) begin
      $display("%s: unknown output %b at %0t", where, outputs, $realtime);
      reset_unknowns++;
    end else if (outputs != '0) begin
      $display("%s: output not at reset level %b at %0t", where, outputs, $realtime);
      failures++;
    end
  endtask

  // expected levels in half-cycle h after the start edge
  task automatic check_slot(input int h);
    logic        exp_en, exp_selref, exp_phc, exp_phf, exp_lat, exp_done;
    logic [15:0] exp_sel, exp_q;
    int          k, s;

    exp_en = h < 120;
    exp_done = !exp_en;
    exp_selref = h < 24;
    exp_sel = '0;
    exp_phc = h < 24;
    exp_phf = 1'b0;
    exp_lat = 1'b0;
    exp_q = '0;
    if (h >= 24 && h < 120) begin
      k = (h - 24) / 6;
      s = (h - 24) % 6;
      exp_selref = s < 4;
      exp_sel[k] = s >= 4;
      exp_phc = s < 2;
      exp_phf = s == 2;
      exp_lat = s == 5 || (k > 0 && s < 3);
    end
    for (int j = 0; j < 16; j++)
      if (h >= 30 + 6 * j) exp_q[j] = pattern[j];

    if ({en, selref, sel, phc, phf, lat, q, done, busy} !==
        {exp_en, exp_selref, exp_sel, exp_phc, exp_phf, exp_lat, exp_q, exp_done, exp_en}) begin
      $display("half-cycle %0d: en %b selref %b sel %h phc %b phf %b lat %b q %h done %b busy %b",
               h, en, selref, sel, phc, phf, lat, q, done, busy);
      failures++;
    end
  endtask

  task automatic read(input logic [15:0] value, input bit full_check);
    pattern = value;
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_time = $realtime;
    #(Half / 2) start = 1'b0;
    for (int h = 0; h < 126; h++) begin
      if (full_check) check_slot(h);
      #(Half);
    end
    if (q !== value || done !== 1'b1) begin
      $display("read %h gave q %h done %b", value, q, done);
      failures++;
    end
  endtask

  always @(posedge done) cycles = int'(($realtime - start_time) / (2.0 * Half));

  initial begin
    start = 1'b0;
    dout = 1'bx;
    pattern = '0;

    // reset from power-up with the clock running
    rst_n = 1'b0;
    repeat (20) begin
      #(Half / 2) check_reset_levels("during reset");
      start = ~start;
    end
    start = 1'b0;
    #3 rst_n = 1'b1;
    repeat (20) #(Half / 2) check_reset_levels("after reset");

    read(16'hA5C3, 1'b1);
    $display("cycles = %0d", cycles);
    if (cycles < 0 || cycles > 62) failures++;

    // done clears on the next start
    @(negedge clk) start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    if (done !== 1'b0 || busy !== 1'b1) begin
      $display("second start did not clear done");
      failures++;
    end

    // reset in the middle of a read
    #(40 * Half);
    rst_n = 1'b0;
    #1 check_reset_levels("reset during read");
    repeat (8) #(Half / 2) check_reset_levels("reset during read");
    #3 rst_n = 1'b1;

    read(16'h5A3C, 1'b0);
    read(16'hFFFF, 1'b0);
    read(16'h0000, 1'b0);

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("slot_failures = %0d", failures);
    if (reset_unknowns != 0 || failures != 0)
      $fatal(1, "sequencer checks failed");
    $finish;
  end

endmodule
