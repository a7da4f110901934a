`timescale 1ns/1ps

module haifuse_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        dout,
  output logic        en,
  output logic        selref,
  output logic [15:0] sel,
  output logic        phc,
  output logic        phf,
  output logic        lat,
  output logic [15:0] q,
  output logic        done,
  output logic        busy
);

  localparam int SettleCycles = 12;

  // step of the current bit, named after the rising edge that entered it
  localparam logic [1:0] StepCoarse = 2'd0;
  localparam logic [1:0] StepFine   = 2'd1;
  localparam logic [1:0] StepSelect = 2'd2;

  logic       reading;
  logic [3:0] settle;
  logic [3:0] column;
  logic [1:0] step;
  logic       phf_on;
  logic       phf_off;
  logic       lat_on;

  // rising-edge state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      reading <= 1'b0;
      done    <= 1'b0;
      en      <= 1'b0;
      selref  <= 1'b0;
      sel     <= '0;
      phc     <= 1'b0;
      phf_on  <= 1'b0;
      q       <= '0;
      settle  <= '0;
      column  <= '0;
      step    <= StepCoarse;
    end else if (!busy) begin
      // The bias loop starts into its normal load: the reference selected and the coarse
      // memory diode-connected, so X carries the reference current through the wait.
      if (start) begin
        busy    <= 1'b1;
        reading <= 1'b0;
        done    <= 1'b0;
        en      <= 1'b1;
        selref  <= 1'b1;
        phc     <= 1'b1;
        q       <= '0;
        settle  <= '0;
      end
    end else if (!reading) begin
      settle <= settle + 4'd1;
      if (settle == 4'(SettleCycles - 1)) begin
        reading <= 1'b1;
        column  <= '0;
        step    <= StepCoarse;
      end
    end else begin
      case (step)
        StepCoarse: begin
          phc    <= 1'b0;
          phf_on <= 1'b1;
          step   <= StepFine;
        end

        StepFine: begin
          phf_on      <= 1'b0;
          selref      <= 1'b0;
          sel[column] <= 1'b1;
          step        <= StepSelect;
        end

        default: begin
          q[column] <= dout;
          sel       <= '0;
          if (column == 4'd15) begin
            busy    <= 1'b0;
            reading <= 1'b0;
            en      <= 1'b0;
            done    <= 1'b1;
          end else begin
            column <= column + 4'd1;
            selref <= 1'b1;
            phc    <= 1'b1;
            step   <= StepCoarse;
          end
        end
      endcase
    end
  end

  // falling-edge state
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phf_off <= 1'b0;
      lat_on  <= 1'b0;
    end else begin
      phf_off <= reading && step == StepFine;
      if (!reading)
        lat_on <= 1'b0;
      else if (step == StepFine)
        lat_on <= 1'b0;
      else if (step == StepSelect)
        lat_on <= 1'b1;
    end
  end

  // Each pair below comes from opposite clock edges, so exactly one input of
  // a gate moves per edge and the outputs cannot glitch.
  assign phf = phf_on & ~phf_off;
  assign lat = lat_on & busy;

endmodule
