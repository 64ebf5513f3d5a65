// Successive-approximation trim of eight 6-bit codes on one comparator input:
// the four spacing codes on the phase detector, then the four duty codes on the
// duty sensors. Each code is searched once straight and once swapped, a trial
// lasting SETTLE cycles in the spacing phase and DUTY_SETTLE in the duty phase,
// and we keep the rounded mean of the two results so that the comparator's
// offset cancels. The spacing pass repeats until no code changes, at most PASSES
// times, and the duty codes get one pass.
module trim_engine #(
    parameter int SETTLE = 4,
    parameter int DUTY_SETTLE = 8,
    parameter int PASSES = 4
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            run,
    input  logic            start,
    input  logic            decision,
    output logic [1:0]      sel,
    output logic            swap,
    output logic [7:0][5:0] codes,
    output logic            spacing_busy,
    output logic            duty_busy,
    output logic            done
);

  localparam logic [5:0] MID = 6'd32;
  localparam int LONGEST = SETTLE > DUTY_SETTLE ? SETTLE : DUTY_SETTLE;
  localparam int COUNT_WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_WIDTH-1:0] SPACING_WAIT = COUNT_WIDTH'(SETTLE - 1);
  localparam logic [COUNT_WIDTH-1:0] DUTY_WAIT = COUNT_WIDTH'(DUTY_SETTLE - 1);

  typedef enum logic [2:0] {
    IDLE,
    LOAD,
    WAIT,
    NEXT,
    TURN
  } state_t;

  state_t state;
  logic duty_phase;
  logic [5:0] previous;
  logic [5:0] straight;
  logic [2:0] bit_index;
  logic [2:0] passes;
  logic changed;
  logic [COUNT_WIDTH-1:0] count;

  logic [2:0] index;
  logic [COUNT_WIDTH-1:0] wait_count;
  logic anchor;
  logic write;
  logic [5:0] written;
  logic searching;
  logic keep;
  logic [5:0] resolved;
  logic [5:0] next_trial;
  logic [6:0] sum;
  logic [5:0] mean;

  // Codes 0 to 3 are the spacing codes, 4 to 7 the duty codes
  assign index = {duty_phase, sel};
  assign wait_count = duty_phase ? DUTY_WAIT : SPACING_WAIT;

  assign searching = state == LOAD || state == WAIT || state == NEXT;
  assign spacing_busy = searching && !duty_phase;
  assign duty_busy = searching && duty_phase;

  // Straight, a high decision means the code is too high, so the trial bit is
  // dropped. Swapped, the sense is reversed.
  always_comb begin
    keep = swap ? decision : ~decision;
    resolved = codes[index];
    resolved[bit_index] = keep;
    next_trial = resolved;
    if (bit_index != 3'd0) next_trial[bit_index-3'd1] = 1'b1;
  end

  assign sum = {1'b0, straight} + {1'b0, resolved} + 7'd1;
  assign mean = sum[6:1];

  // The spacing codes restart from mid code. The search trims only their
  // differences, so their common level follows the codes it starts from, and
  // from kept codes it would walk from run to run to an end.
  assign anchor = run && state == IDLE && start;

  // One write a cycle, at the code under search. With run low the code under
  // search gets back the value it held before that search, so every code left
  // behind is one that a whole search (or reset, or the start) chose.
  always_comb begin
    write = 1'b0;
    written = MID;
    if (!run) begin
      write = state == WAIT;
      written = previous;
    end else if (state == LOAD) begin
      write = 1'b1;
    end else if (state == WAIT && count == '0) begin
      write = 1'b1;
      if (bit_index != 3'd0) written = next_trial;
      else if (swap) written = mean;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) codes <= {8{MID}};
    else if (anchor) codes[3:0] <= {4{MID}};
    else if (write) codes[index] <= written;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      duty_phase <= 1'b0;
      previous <= MID;
      straight <= MID;
      bit_index <= 3'd5;
      passes <= 3'd0;
      changed <= 1'b0;
      count <= '0;
      sel <= 2'd0;
      swap <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;

      // with run low, back to idle at once
      if (!run) begin
        swap <= 1'b0;
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              duty_phase <= 1'b0;
              passes <= 3'd1;
              changed <= 1'b0;
              sel <= 2'd0;
              state <= LOAD;
            end
          end

          // first trial of a search
          LOAD: begin
            previous <= codes[index];
            swap <= 1'b0;
            bit_index <= 3'd5;
            count <= wait_count;
            state <= WAIT;
          end

          // settle, then resolve one bit
          WAIT: begin
            if (count != '0) begin
              count <= count - 1'b1;
            end else if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              count <= wait_count;
            end else if (!swap) begin
              straight <= resolved;
              swap <= 1'b1;
              bit_index <= 3'd5;
              count <= wait_count;
            end else begin
              swap <= 1'b0;
              if (mean != previous) changed <= 1'b1;
              state <= NEXT;
            end
          end

          // next code, next spacing pass, the duty phase or finish
          NEXT: begin
            if (sel != 2'd3) begin
              sel <= sel + 2'd1;
              state <= LOAD;
            end else if (!duty_phase && changed && passes < 3'(PASSES)) begin
              passes <= passes + 3'd1;
              changed <= 1'b0;
              sel <= 2'd0;
              state <= LOAD;
            end else if (!duty_phase) begin
              state <= TURN;
            end else begin
              done <= 1'b1;
              state <= IDLE;
            end
          end

          // detector and sensors both off for a cycle
          TURN: begin
            duty_phase <= 1'b1;
            sel <= 2'd0;
            state <= LOAD;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
