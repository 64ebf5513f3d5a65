// Trim after lock: the phase-spacing search on the phase detector, then one
// pass of the duty search on the two duty sensors, both on one search engine.
// Completion is a one-cycle event, and the saturation flag beside it holds until
// the next start. With run low (enable gone, or the sequencer out of its locked
// state) the search drops back to idle at once, and nothing of that run
// completes or flags saturation.
module trim_control #(
    parameter int SETTLE = 4,
    parameter int DUTY_SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       start,
    input  logic       decision,
    input  logic       duty_decision0,
    input  logic       duty_decision90,
    output logic [1:0] sel,
    output logic       swap,
    output logic [5:0] trim0,
    output logic [5:0] trim90,
    output logic [5:0] trim180,
    output logic [5:0] trim270,
    output logic [1:0] duty_sel,
    output logic       duty_swap,
    output logic [5:0] duty0,
    output logic [5:0] duty90,
    output logic [5:0] duty180,
    output logic [5:0] duty270,
    output logic       spacing_busy,
    output logic       duty_busy,
    output logic       busy,
    output logic       done,
    output logic       saturated
);

  logic finished;
  logic searched;
  logic search_decision;
  logic at_end;
  logic [7:0][5:0] codes;

  // In the duty phase sel[0] picks the pair, so it picks the sensor
  assign search_decision = duty_busy ? (sel[0] ? duty_decision90 : duty_decision0) : decision;

  trim_engine #(.SETTLE(SETTLE), .DUTY_SETTLE(DUTY_SETTLE), .PASSES(4)) search (
      .clk(clk),
      .rst_n(rst_n),
      .run(run),
      .start(start && !busy),
      .decision(search_decision),
      .sel(sel),
      .swap(swap),
      .codes(codes),
      .spacing_busy(spacing_busy),
      .duty_busy(duty_busy),
      .done(searched)
  );

  // One select and one swap serve the detector and the sensors, each of which
  // is off while the other phase runs.
  assign duty_sel = sel;
  assign duty_swap = swap;
  assign {duty270, duty180, duty90, duty0, trim270, trim180, trim90, trim0} = codes;

  // Any code at an end
  always_comb begin
    at_end = 1'b0;
    for (int index = 0; index < 8; index++) begin
      if (codes[index] == 6'd0 || codes[index] == 6'd63) at_end = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      finished <= 1'b0;
      saturated <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (!run) begin
        busy <= 1'b0;
      end else if (!busy && start) begin
        busy <= 1'b1;
        saturated <= 1'b0;
      end else if (searched) begin
        busy <= 1'b0;
        finished <= 1'b1;
        saturated <= at_end;
      end
    end
  end

  // The run may end in the very cycle the search completes, and then the
  // completion must not reach the sequencer.
  assign done = finished && run;

endmodule
