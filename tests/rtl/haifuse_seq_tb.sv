`timescale 1ns/1ps

module haifuse_seq_tb;

  localparam real Period = 50.0;
  localparam int  Deadline = 64;
  localparam real Open = 1.0e6;
  localparam real Short = 0.0;

  logic        clk;
  logic        rst_n;
  wire         start;
  wire         dout;
  logic        en;
  logic        selref;
  logic [15:0] sel;
  logic        phc;
  logic        phf;
  logic        lat;
  logic [15:0] q;
  logic        done;
  logic        busy;

  haifuse_seq sequencer (.*);
  haifuse_read_model read_path (.en, .selref, .sel, .phc, .phf, .lat, .dout);

  // Icarus 13 misjudges $isunknown on some concatenations (three known bits
  // read as unknown), so the outputs are gathered into one vector first.
  wire [39:0] outputs = {en, selref, sel, phc, phf, lat, q, done, busy};

  int          failures = 0;
  int          seed = 32'h5eed_f05e;
  logic [15:0] expected;
  logic [15:0] last_word = '0;
  logic        checking = 1'b0;

  task automatic fail(input string message);
    $display("%0.3f ns: %s", $realtime, message);
    failures++;
  endtask

  initial clk = 1'b0;
  always #(Period / 2.0) clk = ~clk;

  // start pulses from the reads, and extra ones while busy
  logic start_pulse = 1'b0;
  logic start_extra = 1'b0;
  int   extra_starts = 0;
  int   extra_seed = 32'h0bad_5a17;

  localparam int ExtraNone = 0;
  localparam int ExtraRandom = 1;
  localparam int ExtraHeld = 2;

  assign start = start_pulse | start_extra;

  always @(negedge clk) begin
    case (extra_starts)
      ExtraRandom: start_extra <= busy === 1'b1 && ($random(extra_seed) & 3) == 0;
      ExtraHeld:   start_extra <= busy === 1'b1;
      default:     start_extra <= 1'b0;
    endcase
  end

  // output checks in the middle of every cycle
  always @(negedge clk) begin
    if (checking && rst_n === 1'b1) begin
      if ($isunknown(outputs))
        fail($sformatf("unknown output: en %b selref %b sel %h phc %b phf %b lat %b q %h done %b busy %b",
                       en, selref, sel, phc, phf, lat, q, done, busy));
      if (en !== busy)
        fail($sformatf("en %b with busy %b, expected equal", en, busy));
      if (done === 1'b1 && busy === 1'b1)
        fail("done and busy both high");
    end
  end

  // fuse values
  task automatic fuse(input int column, input real ratio, input logic bit_value);
    read_path.set_fuse(column, ratio);
    expected[column] = bit_value;
  endtask

  task automatic load_word(input logic [15:0] word, input real one, input real zero);
    for (int k = 0; k < 16; k++)
      fuse(k, word[k] ? one : zero, word[k]);
  endtask

  task automatic load_cycle(input real first, input real second, input real third, input real fourth,
                            input logic [3:0] bits);
    for (int k = 0; k < 16; k += 4) begin
      fuse(k,     first,  bits[0]);
      fuse(k + 1, second, bits[1]);
      fuse(k + 2, third,  bits[2]);
      fuse(k + 3, fourth, bits[3]);
    end
  endtask

  task automatic load_random();
    real ones [0:5];
    real zeros [0:5];
    int  pick;
    ones  = '{1.0005, 1.003, 1.05, 1.5, 3.0, Open};
    zeros = '{Short, 0.5, 0.9, 0.95, 0.997, 0.9995};
    for (int k = 0; k < 16; k++) begin
      pick = $unsigned($random(seed)) % 6;
      if ($random(seed) & 1)
        fuse(k, ones[pick], 1'b1);
      else
        fuse(k, zeros[pick], 1'b0);
    end
  endtask

  // one read from start to done
  task automatic read_word(input string label, input int extra);
    int  cycles;
    real begun;

    if (q !== last_word)
      fail($sformatf("%s: q %h before start, expected the last word %h held", label, q, last_word));

    @(negedge clk) start_pulse = 1'b1;
    @(posedge clk) begun = $realtime;
    #1;
    if (busy !== 1'b1 || en !== 1'b1 || done !== 1'b0)
      fail($sformatf("%s: busy %b en %b done %b after start, expected 1 1 0", label, busy, en, done));
    @(negedge clk) begin
      start_pulse = 1'b0;
      extra_starts = extra;
    end

    cycles = 0;
    while (done !== 1'b1 && cycles < Deadline + 16) begin
      @(posedge clk) cycles++;
      #1;
    end
    extra_starts = ExtraNone;

    if (done !== 1'b1) begin
      fail($sformatf("%s: no done %0d cycles after the start at %0.3f ns", label, cycles, begun));
    end else begin
      $display("%s: q %h in %0d cycles", label, q, cycles);
      if (cycles > Deadline)
        fail($sformatf("%s: done %0d cycles after start, expected at most %0d", label, cycles, Deadline));
      if (q !== expected)
        fail($sformatf("%s: q %h at done, expected %h", label, q, expected));
    end
    if (busy !== 1'b0 || en !== 1'b0)
      fail($sformatf("%s: busy %b en %b at done, expected 0 0", label, busy, en));
    last_word = q;

    repeat (3) @(posedge clk);
    #1;
    if (done !== 1'b1 || q !== last_word)
      fail($sformatf("%s: done %b q %h three cycles later, expected 1 %h", label, done, q, last_word));
  endtask

  // reset asserted part way into a read, away from the clock edges
  task automatic reset_during_read(input string label, input real delay);
    @(negedge clk) start_pulse = 1'b1;
    @(negedge clk) start_pulse = 1'b0;
    #(delay) rst_n = 1'b0;

    #1;
    if (outputs !== '0)
      fail($sformatf("%s: en %b selref %b sel %h phc %b phf %b lat %b q %h done %b busy %b in reset, expected all 0",
                     label, en, selref, sel, phc, phf, lat, q, done, busy));
    if (dout !== 1'b0)
      fail($sformatf("%s: dout %b in reset, expected 0", label, dout));

    repeat (3) @(negedge clk);
    #7 rst_n = 1'b1;
    last_word = '0;
  endtask

  initial begin
    #(1.0e6);
    $display("%0.3f ns: bench did not finish", $realtime);
    $fatal(1, "time-out");
  end

  initial begin
    rst_n = 1'b0;
    expected = '0;
    repeat (4) @(negedge clk);
    #7 rst_n = 1'b1;
    checking = 1'b1;

    // fixed words
    load_word(16'h0000, 1.05, 0.95);
    read_word("all 0 at 0.95 Rref", ExtraNone);
    load_word(16'hFFFF, 1.05, 0.95);
    read_word("all 1 at 1.05 Rref", ExtraNone);
    load_word(16'hA5C3, 3.0, 0.5);
    read_word("a5c3 at 0.5 and 3 Rref", ExtraNone);

    // the specification's pattern, and 0.95 Rref after 3 Rref
    load_cycle(0.5, 0.95, 1.05, 3.0, 4'b1100);
    read_word("0.5 0.95 1.05 3 Rref", ExtraNone);
    load_cycle(3.0, 0.95, 1.05, 0.5, 4'b0101);
    read_word("3 0.95 1.05 0.5 Rref", ExtraNone);

    // open and shorted fuses
    load_word(16'h6CA9, Open, Short);
    read_word("open and short", ExtraNone);
    load_cycle(Short, 0.95, Open, 0.95, 4'b0100);
    read_word("0.95 Rref after open and short", ExtraNone);

    // marginal fuses decide late
    load_cycle(0.997, 1.003, 0.9999, 1.0001, 4'b1010);
    read_word("within 0.3% of Rref", ExtraNone);
    load_cycle(1.000001, 0.999999, 1.0005, 0.9995, 4'b0101);
    read_word("within 0.05% of Rref", ExtraNone);

    // threshold moved by the read path's own error
    read_path.set_threshold_error(0.025);
    load_cycle(1.02, 1.03, 0.95, 1.05, 4'b1010);
    read_word("threshold at +2.5%", ExtraNone);
    read_path.set_threshold_error(-0.025);
    load_cycle(0.97, 0.98, 0.95, 1.05, 4'b1010);
    read_word("threshold at -2.5%", ExtraNone);
    read_path.set_threshold_error(0.0);

    // random words
    for (int n = 0; n < 8; n++) begin
      load_random();
      read_word($sformatf("random word %0d", n), ExtraNone);
    end

    // start while busy is ignored
    load_random();
    read_word("random starts while busy", ExtraRandom);
    load_random();
    read_word("start held while busy", ExtraHeld);
    load_word(16'h0F0F, 1.05, 0.95);
    read_word("start held while busy, 0f0f", ExtraHeld);

    // reset in the settling wait, just after LAT rose, and inside a marginal decision
    reset_during_read("reset in the settling wait", 310.0);
    load_random();
    read_word("read after reset in the settling wait", ExtraNone);

    reset_during_read("reset after lat rose", 1155.0);
    load_word(16'h3C5A, 3.0, 0.5);
    read_word("read after reset after lat rose", ExtraNone);

    load_word(16'hFFFF, 1.0001, 0.5);
    reset_during_read("reset during a marginal decision", 1155.0);
    load_word(16'h5A3C, 1.05, 0.95);
    read_word("read after reset during a marginal decision", ExtraNone);

    $display("failures = %0d", failures + read_path.failures);
    $finish;
  end

endmodule
