`timescale 1ns/1ps

module haifuse_read_model #(
  parameter real Slot             = 25.0,
  parameter real BiasSettle       = 600.0,
  parameter real DecisionDelay    = 3.0,
  parameter real RegenerationTime = 1.5,
  parameter real LongestDecision  = 20.0,
  parameter real ResetDelay       = 0.5,
  parameter real MarginalBand     = 0.005
) (
  input  logic        en,
  input  logic        selref,
  input  logic [15:0] sel,
  input  logic        phc,
  input  logic        phf,
  input  logic        lat,
  output logic        dout
);

  localparam real Never = 1.0e30;
  localparam real Open = 1.0e6;

  // Checks wait this long after an edge, so every output that the sequencer
  // moves on the same clock edge has landed, whatever the event order.
  localparam real Skew = 0.001;
  localparam real Tolerance = 0.002;

  // fuse resistance in units of Rref, threshold error as a fraction of Rref
  real resistance [0:15];
  real threshold_error = 0.0;
  int  failures = 0;

  task automatic set_fuse(input int column, input real ratio);
    resistance[column] = ratio;
  endtask

  task automatic set_threshold_error(input real error);
    threshold_error = error;
  endtask

  task automatic fail(input string message);
    $display("%0.3f ns: read path: %s", $realtime, message);
    failures++;
  endtask

  function automatic int selected_count(input logic reference, input logic [15:0] columns);
    selected_count = int'(reference);
    for (int k = 0; k < 16; k++)
      selected_count += int'(columns[k]);
  endfunction

  function automatic int selected_column(input logic [15:0] columns);
    selected_column = -1;
    for (int k = 0; k < 16; k++)
      if (columns[k]) selected_column = k;
  endfunction

  function automatic real maximum(input real a, input real b);
    maximum = a > b ? a : b;
  endfunction

  initial begin
    dout = 1'b0;
    for (int k = 0; k < 16; k++) resistance[k] = Open;
  end

  // input conditions and the times they began
  wire reference_on = en === 1'b1 && selref === 1'b1 && sel === 16'h0000;
  wire column_on    = en === 1'b1 && selref === 1'b0 && !$isunknown(sel) &&
                      selected_count(1'b0, sel) == 1;

  real enable_since    = Never;
  real reference_since = Never;
  real column_since    = Never;
  real coarse_rise     = Never;
  real fine_rise       = Never;
  real strobe_rise     = -Never;

  always @(en)           enable_since    = en === 1'b1 ? $realtime : Never;
  always @(reference_on) reference_since = reference_on ? $realtime : Never;
  always @(column_on)    column_since    = column_on ? $realtime : Never;

  // phase state
  logic coarse_done = 1'b0;
  logic stored = 1'b0;
  int   decision = 0;

  always @(posedge phc) begin
    coarse_rise = $realtime;
    coarse_done = 1'b0;
    stored = 1'b0;
    #(Skew);
    if (phf !== 1'b0) fail("phc closed while phf was closed");
  end

  // coarse phase; one that ends as EN falls (a reset in the bias wait) stores nothing and
  // is no failure, since a read needs a new coarse phase after EN rises again
  always @(negedge phc) if (coarse_rise < Never) begin
    real fall, held;
    fall = $realtime;
    #(Skew);
    held = fall - maximum(coarse_rise, maximum(reference_since, enable_since + BiasSettle));
    coarse_done = held >= Slot - Tolerance;
    if (!coarse_done && en === 1'b1)
      fail($sformatf("coarse phase held %0.1f ns with the reference selected and the bias settled, expected at least %0.1f ns",
                     maximum(held, 0.0), Slot));
  end

  // fine phase
  always @(posedge phf) begin
    fine_rise = $realtime;
    #(Skew);
    if (phc !== 1'b0) fail("phf closed before phc opened");
    if (!coarse_done) fail("phf closed with no completed coarse phase before it");
  end

  always @(negedge phf) if (fine_rise < Never) begin
    real fall, held;
    fall = $realtime;
    #(Skew);
    held = fall - maximum(fine_rise, reference_since);
    stored = coarse_done && held >= Slot - Tolerance;
    if (held < Slot - Tolerance)
      fail($sformatf("fine phase held %0.1f ns with the reference selected, expected at least %0.1f ns",
                     maximum(held, 0.0), Slot));
  end

  // break-before-make between the reference and the columns
  always @(selref or sel) begin
    #(Skew);
    if (selected_count(selref === 1'b1, sel) > 1)
      fail($sformatf("selref %b and sel %h select more than one resistor", selref, sel));
  end

  // Nothing that feeds X may move within a slot after LAT rises, because the
  // memory current in a switch-over is 20 to 40 times the signal.
  always @(selref or sel or phc or phf) begin
    real change;
    change = $realtime;
    #(Skew);
    if (lat === 1'b1 && change - strobe_rise < Slot - Tolerance) begin
      fail($sformatf("selref %b sel %h phc %b phf %b moved %0.1f ns after lat rose, expected at least %0.1f ns",
                     selref, sel, phc, phf, change - strobe_rise, Slot));
      decision++;
      dout = 1'bx;
    end
  end

  // compare
  int   compare_column;
  int   compare_token;
  event compare;

  always @(posedge lat) begin
    real rise, held;
    int  column, token;
    logic valid;

    rise = $realtime;
    strobe_rise = rise;
    decision++;
    token = decision;
    #(Skew);

    valid = 1'b1;
    column = selected_column(sel);
    held = rise - column_since;
    if (en !== 1'b1) begin
      fail("lat rose with en low");
      valid = 1'b0;
    end
    if (!stored) begin
      fail("lat rose with no reference stored by a coarse and a fine phase");
      valid = 1'b0;
    end
    if (!column_on) begin
      fail($sformatf("lat rose with selref %b sel %h, expected one column alone", selref, sel));
      valid = 1'b0;
    end else if (held < Slot - Tolerance) begin
      fail($sformatf("column %0d selected %0.1f ns before lat rose, expected at least %0.1f ns",
                     column, held, Slot));
      valid = 1'b0;
    end
    if (phc !== 1'b0 || phf !== 1'b0) begin
      fail($sformatf("lat rose with phc %b phf %b", phc, phf));
      valid = 1'b0;
    end
    stored = 1'b0;

    // DOUT is unknown until the decision, so a capture that comes too early
    // reads X rather than the reset level.
    dout = 1'bx;
    if (valid) begin
      compare_column = column;
      compare_token = token;
      -> compare;
    end
  end

  // decision
  always @(compare) begin
    int   token;
    logic value;
    real  margin, delay;

    token = compare_token;
    margin = resistance[compare_column] / (1.0 + threshold_error) - 1.0;
    value = margin > 0.0;

    // A fuse near the threshold regenerates from a small imbalance, so its
    // decision takes longer, logarithmically in the margin.
    delay = DecisionDelay;
    if (margin == 0.0)
      delay = LongestDecision;
    else if (margin < MarginalBand && margin > -MarginalBand)
      delay = DecisionDelay + RegenerationTime * $ln(MarginalBand / (margin > 0.0 ? margin : -margin));
    if (delay > LongestDecision) delay = LongestDecision;

    #(delay - Skew);
    if (token == decision && lat === 1'b1 && en === 1'b1) dout = value;
  end

  // latch reset and power-down
  always @(negedge lat or negedge en) begin
    decision++;
    dout <= #(ResetDelay) 1'b0;
  end

endmodule
