// Band search and K_v. We search the band by successive approximation on the
// ripple count over 32 reference cycles, vctrl preset to mid-window, then
// count the slower neighbour and keep the band whose count lies nearer the
// target (16 N). Two 64-cycle counts at the 0.31 and 0.69 presets give K_v, an
// end code fails only when the target (32 N) lies outside them, and the pump
// code is round(GAIN N / 16 K_v) - 1 with K_v in counts, which holds I_cp K_v / N
// near the nominal loop gain at the nominal supply. With run low (enable gone,
// or the sequencer out of its calibration state) the engine drops back to idle
// at once, its gate and clear fall with run, and nothing of that run completes.
module calibration #(
    parameter int SETTLE = 8,
    parameter int SEARCH_CYCLES = 32,
    parameter int KV_CYCLES = 64,
    parameter int READ_WAIT = 2,
    parameter int GAIN = 467
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        start,
    input  logic [4:0]  n,
    input  logic [9:0]  count,
    output logic [4:0]  band,
    output logic [1:0]  preset,
    output logic        count_gate,
    output logic        count_clear,
    output logic        busy,
    output logic        done,
    output logic        fail_band,
    output logic        fail_kv,
    output logic [9:0]  count_mid,
    output logic [9:0]  count_low,
    output logic [9:0]  count_high,
    output logic [10:0] kv,
    output logic [3:0]  icode
);

  localparam logic [1:0] PRESET_LOW = 2'd1, PRESET_MID = 2'd2, PRESET_HIGH = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    CLEAR,
    GATE,
    READ,
    SEARCH,
    NEIGHBOUR,
    CHOOSE,
    KV_LOW,
    KV_HIGH,
    CHECK,
    CODE
  } state_t;

  state_t state, after;
  logic [6:0]  timer;
  logic [6:0]  length;
  logic [4:0]  code;
  logic [2:0]  bit_index;
  logic        kept_any;
  logic        last_kept;
  logic [9:0]  count_code;
  logic [9:0]  count_slower;
  logic [9:0]  target_search;
  logic [10:0] target_kv;
  logic [10:0] error_code;
  logic [10:0] error_slower;
  logic [4:0]  quotient;
  logic [20:0] scaled;
  logic [20:0] goal;
  logic        finished;

  assign target_search = {1'b0, n, 4'd0};
  assign target_kv = {1'b0, n, 5'd0};
  assign goal = 21'(2 * GAIN) * 21'(n);

  assign count_clear = run && state == CLEAR;
  assign count_gate = run && state == GATE;
  assign done = finished && run;

  // Distance of both candidates from the target
  always_comb begin
    error_code = count_code >= target_search ? 11'(count_code - target_search) : 11'(target_search - count_code);
    error_slower = count_slower >= target_search ? 11'(count_slower - target_search) : 11'(target_search - count_slower);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      after <= IDLE;
      timer <= '0;
      length <= '0;
      code <= '0;
      bit_index <= '0;
      kept_any <= 1'b0;
      last_kept <= 1'b0;
      count_code <= '0;
      count_slower <= '0;
      band <= '0;
      preset <= PRESET_MID;
      busy <= 1'b0;
      finished <= 1'b0;
      fail_band <= 1'b0;
      fail_kv <= 1'b0;
      count_mid <= '0;
      count_low <= '0;
      count_high <= '0;
      kv <= '0;
      icode <= '0;
      quotient <= '0;
      scaled <= '0;
    end else if (!run) begin
      state <= IDLE;
      preset <= PRESET_MID;
      busy <= 1'b0;
      finished <= 1'b0;
    end else begin
      finished <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            fail_band <= 1'b0;
            fail_kv <= 1'b0;
            code <= '0;
            kept_any <= 1'b0;
            bit_index <= 3'd4;
            band <= 5'd16;
            preset <= PRESET_MID;
            length <= 7'(SEARCH_CYCLES);
            after <= SEARCH;
            timer <= '0;
            state <= CLEAR;
          end
        end

        // One count: clear while the band settles, gate, then wait for the read
        CLEAR: begin
          timer <= timer + 7'd1;
          if (timer == 7'(SETTLE - 1)) begin
            timer <= '0;
            state <= GATE;
          end
        end

        GATE: begin
          timer <= timer + 7'd1;
          if (timer == length - 7'd1) begin
            timer <= '0;
            state <= READ;
          end
        end

        READ: begin
          timer <= timer + 7'd1;
          if (timer == 7'(READ_WAIT - 1)) begin
            timer <= '0;
            state <= after;
          end
        end

        // Successive approximation, band 0 the fastest
        SEARCH: begin
          if (count >= target_search) begin
            code <= band;
            count_code <= count;
            kept_any <= 1'b1;
            last_kept <= 1'b1;
          end else begin
            count_slower <= count;
            last_kept <= 1'b0;
          end
          if (bit_index != 3'd0) begin
            band <= (count >= target_search ? band : code) | (5'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
            state <= CLEAR;
          end else begin
            state <= NEIGHBOUR;
          end
        end

        // Count whichever of the code and its slower neighbour is still unknown
        NEIGHBOUR: begin
          if (!kept_any) begin
            band <= 5'd0;
            after <= CHOOSE;
            state <= CLEAR;
          end else if (code == 5'd31 || !last_kept) begin
            state <= CHOOSE;
          end else begin
            band <= code + 5'd1;
            after <= CHOOSE;
            state <= CLEAR;
          end
        end

        CHOOSE: begin
          if (after == CHOOSE && !kept_any) count_code <= count;
          else if (after == CHOOSE) count_slower <= count;
          state <= KV_LOW;
        end

        // Keep the nearer band, the faster one on a tie
        KV_LOW: begin
          if (code != 5'd31 && error_slower < error_code) begin
            band <= code + 5'd1;
            count_mid <= count_slower;
          end else begin
            band <= code;
            count_mid <= count_code;
          end
          preset <= PRESET_LOW;
          length <= 7'(KV_CYCLES);
          after <= KV_HIGH;
          state <= CLEAR;
        end

        KV_HIGH: begin
          count_low <= count;
          preset <= PRESET_HIGH;
          after <= CHECK;
          state <= CLEAR;
        end

        // K_v and the end-code rule
        CHECK: begin
          count_high <= count;
          kv <= {1'b0, count} - {1'b0, count_low};
          preset <= PRESET_MID;
          if (count <= count_low) begin
            fail_kv <= 1'b1;
            busy <= 1'b0;
            finished <= 1'b1;
            state <= IDLE;
          end else if ((band == 5'd0 || band == 5'd31) && (target_kv < {1'b0, count_low} || target_kv > {1'b0, count})) begin
            fail_band <= 1'b1;
            busy <= 1'b0;
            finished <= 1'b1;
            state <= IDLE;
          end else begin
            quotient <= 5'd1;
            scaled <= 21'(3 * 16) * 21'(count - count_low);
            state <= CODE;
          end
        end

        // quotient = round(GAIN n / 16 K_v), one step a cycle
        CODE: begin
          if (quotient != 5'd16 && scaled <= goal) begin
            quotient <= quotient + 5'd1;
            scaled <= scaled + 21'(2 * 16) * 21'(kv);
          end else begin
            icode <= 4'(quotient - 5'd1);
            busy <= 1'b0;
            finished <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
