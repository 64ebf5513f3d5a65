// Phase-spacing trim. For each delay cell in turn (sel = 0 to 3) we run a 6-bit
// successive approximation on the phase detector, once straight and once swapped,
// and keep the rounded mean of the two results so that the detector's offset cancels.
// The pass over the four cells repeats until no code changes, at most four times, and
// the codes start at 32 after reset and are kept from one run to the next.
module phase_trim #(
    parameter int SETTLE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    output logic [1:0] sel,
    output logic       swap,
    output logic [5:0] code0,
    output logic [5:0] code90,
    output logic [5:0] code180,
    output logic [5:0] code270,
    output logic       busy,
    output logic       done,
    output logic       saturated
);

  localparam int PASSES = 4;
  localparam logic [5:0] MID = 6'd32;
  localparam int COUNT_WIDTH = $clog2(SETTLE + 1);
  localparam logic [COUNT_WIDTH-1:0] WAIT_COUNT = COUNT_WIDTH'(SETTLE - 1);

  typedef enum logic [1:0] {
    IDLE,
    LOAD,
    WAIT,
    NEXT
  } state_t;

  state_t state;
  logic [3:0][5:0] codes;
  logic [5:0] previous;
  logic [5:0] straight;
  logic [2:0] bit_index;
  logic [2:0] passes;
  logic changed;
  logic [COUNT_WIDTH-1:0] count;

  logic keep;
  logic [5:0] resolved;
  logic [5:0] next_trial;
  logic [6:0] sum;
  logic [5:0] mean;
  logic at_end;

  assign code0 = codes[0];
  assign code90 = codes[1];
  assign code180 = codes[2];
  assign code270 = codes[3];

  // Straight, a high decision means edge sel is late and its cell needs less
  // load, so the trial bit is dropped. Swapped, the sense is reversed.
  always_comb begin
    keep = swap ? decision : ~decision;
    resolved = codes[sel];
    resolved[bit_index] = keep;
    next_trial = resolved;
    if (bit_index != 3'd0) next_trial[bit_index-3'd1] = 1'b1;
  end

  assign sum = {1'b0, straight} + {1'b0, resolved} + 7'd1;
  assign mean = sum[6:1];

  always_comb begin
    at_end = 1'b0;
    for (int index = 0; index < 4; index++) begin
      if (codes[index] == 6'd0 || codes[index] == 6'd63) at_end = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      codes <= {4{MID}};
      previous <= MID;
      straight <= MID;
      bit_index <= 3'd5;
      passes <= 3'd0;
      changed <= 1'b0;
      count <= '0;
      sel <= 2'd0;
      swap <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      saturated <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            saturated <= 1'b0;
            passes <= 3'd1;
            changed <= 1'b0;
            sel <= 2'd0;
            state <= LOAD;
          end
        end

        // first trial of a search
        LOAD: begin
          previous <= codes[sel];
          codes[sel] <= MID;
          swap <= 1'b0;
          bit_index <= 3'd5;
          count <= WAIT_COUNT;
          state <= WAIT;
        end

        // settle, then resolve one bit
        WAIT: begin
          if (count != '0) begin
            count <= count - 1'b1;
          end else if (bit_index != 3'd0) begin
            codes[sel] <= next_trial;
            bit_index <= bit_index - 3'd1;
            count <= WAIT_COUNT;
          end else if (!swap) begin
            straight <= resolved;
            codes[sel] <= MID;
            swap <= 1'b1;
            bit_index <= 3'd5;
            count <= WAIT_COUNT;
          end else begin
            codes[sel] <= mean;
            if (mean != previous) changed <= 1'b1;
            state <= NEXT;
          end
        end

        // next cell, next pass or finish
        NEXT: begin
          if (sel != 2'd3) begin
            sel <= sel + 2'd1;
            state <= LOAD;
          end else if (changed && passes < 3'(PASSES)) begin
            passes <= passes + 3'd1;
            changed <= 1'b0;
            sel <= 2'd0;
            state <= LOAD;
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
            saturated <= at_end;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
