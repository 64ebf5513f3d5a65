// Start-up, lock, standby and failure sequencing. Every lock, refresh and exit
// closes the loop in one order: the divider is released with its preload while
// the PFD is held, and the PFD follows on the next falling edge. A lock that
// misses its budget is retried once a band toward the count error, and every
// failure sets its own flag and leaves the loop open with the outputs parked.
// A cold lock or a retry owes a trim, which runs only in LOCKED with phase-valid.
// A disable, slip or band step cuts it short, and it starts again from its
// beginning at the next lock. A state that waits for phase-valid takes it only
// once it has seen it low since the wait began, because the lock monitor's flag
// clears a cycle late. Every closing raises the gear for gear_cycles cycles.
// START is long enough for vcentre's preset to settle from a rail (0.33 us at
// ss and -40 C) before the band search counts.
module sequencer #(
    parameter int START_CYCLES = 128,
    parameter int RING_DELAY = 16,
    parameter int CLOSE_CYCLES = 4,
    parameter int ARM_DELAY = 4,
    parameter int LOCK_BUDGET = 200,
    parameter int STEP_BUDGET = 1024,
    parameter int WAKE_CYCLES = 2,
    parameter int REFRESH_CYCLES = 64,
    parameter int REFRESH_LIMIT = 1024,
    parameter bit CENTRING_RISING = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        enable,
    input  logic        standby,
    input  logic [4:0]  n,
    input  logic [15:0] refresh_period,
    input  logic [7:0]  gear_cycles,

    // calibration
    output logic        cal_start,
    output logic        cal_run,
    input  logic        cal_done,
    input  logic        cal_fail_band,
    input  logic        cal_fail_kv,
    input  logic [4:0]  cal_band,
    input  logic [1:0]  cal_preset,
    input  logic [9:0]  cal_count_mid,

    // lock, slip, centring monitor and trim
    input  logic        lock_valid,
    output logic        lock_armed,
    output logic        lock_clear,
    input  logic        slip,
    output logic        slip_armed,
    output logic        slip_seen,
    input  logic        monitor_high,
    input  logic        monitor_low,
    output logic        trim_start,
    output logic        trim_run,
    input  logic        trim_done,
    input  logic        trim_saturated,
    output logic        trimmed,

    // analog controls, registered outside
    output logic        en_bias,
    output logic        en_ring,
    output logic        en_cp,
    output logic        en_out,
    output logic        divider_run,
    output logic        pfd_run,
    output logic [1:0]  preset,
    output logic        en_centre,
    output logic        centre_hold,
    output logic        centre_preset,
    output logic        mon_strobe,
    output logic [4:0]  band,
    output logic        gear,
    output logic        phase_valid,

    // status
    output logic [3:0]  state_code,
    output logic        in_standby,
    output logic        fail_band,
    output logic        fail_kv,
    output logic        fail_lock,
    output logic        fail_centring,
    output logic        fail_trim,
    output logic [11:0] lock_cycles
);

  typedef enum logic [3:0] {
    IDLE = 4'd0,
    START = 4'd1,
    CALIBRATE = 4'd2,
    CLOSE = 4'd3,
    LOCK_WAIT = 4'd4,
    LOCKED = 4'd5,
    STEP = 4'd6,
    OPEN = 4'd7,
    ENTER = 4'd8,
    STANDBY = 4'd9,
    REFRESH = 4'd10,
    EXIT = 4'd11,
    FAILED = 4'd12
  } state_t;

  typedef enum logic [1:0] {
    COLD,
    RETRY,
    RELOCK,
    WAKE
  } mode_t;

  state_t      state;
  mode_t       mode;
  logic [15:0] timer;
  logic [4:0]  locked_band;
  logic        slower_first;
  logic        released;
  logic        trim_owed;
  logic        trim_running;
  logic        extended;
  logic        counting;
  logic        previous_high;
  logic        previous_low;
  state_t      last_state;
  logic        low_seen;
  logic        was_closed;
  logic [7:0]  closed_cycles;

  logic        closed;
  logic        opening;
  logic        fresh;
  logic        seen_low;
  logic        valid;
  logic        live;
  logic        acting;
  logic        trip_high;
  logic        trip_low;
  logic        trim_due;
  logic        faster;
  logic        at_end;
  logic [4:0]  stepped;
  logic [9:0]  target;

  assign target = {1'b0, n, 4'd0};
  assign state_code = state;
  assign in_standby = state == STANDBY || state == REFRESH || state == ENTER;

  // Loop closed: divider released, pump and PFD running
  always_comb begin
    closed = 1'b0;
    case (state)
      LOCK_WAIT, LOCKED, STEP: closed = 1'b1;
      REFRESH: closed = timer >= 16'(WAKE_CYCLES);
      default: closed = 1'b0;
    endcase
  end

  // The pump, divider, bias and ring stay on for one cycle after a failure or a
  // disable opens the loop, so the PFD is always off first, as on entering standby.
  assign opening = was_closed && (state == FAILED || state == IDLE);

  // Phase-valid honoured once seen low in this state, or since a band step in a refresh
  assign fresh = state != last_state || lock_clear;
  assign seen_low = !fresh && low_seen;
  assign valid = lock_valid && seen_low;

  assign gear = closed && closed_cycles < gear_cycles;
  assign cal_run = enable && state == CALIBRATE;

  // Monitor bits are live once the strobes of this closing have come through
  assign live = state == LOCKED || state == STEP || (state == REFRESH && timer >= 16'(WAKE_CYCLES + ARM_DELAY));
  assign trim_run = enable && state == LOCKED;
  assign trim_due = trim_owed && !trim_running;
  assign acting = (state == LOCKED && !trim_due) || (state == REFRESH && live && !extended);
  assign trip_high = monitor_high && !previous_high && !monitor_low;
  assign trip_low = monitor_low && !previous_low && !monitor_high;

  // A band step toward the centre, never past an end code
  always_comb begin
    faster = trip_high == CENTRING_RISING;
    at_end = faster ? locked_band == 5'd0 : locked_band == 5'd31;
    stepped = faster ? locked_band - 5'd1 : locked_band + 5'd1;
  end

  // Controls by state
  always_comb begin
    en_bias = !(state == IDLE || state == STANDBY || state == FAILED) || opening;
    en_ring = en_bias && !(state == START && timer < 16'(RING_DELAY));
    en_cp = closed || state == ENTER || (state == OPEN && timer == 16'd0) || opening;
    divider_run = en_cp;
    pfd_run = closed;
    en_out = state == LOCKED || state == STEP;
    // The monitor decides on each rise of its strobe, so it is asked for every
    // cycle in lock and once a refresh, in the refresh's first closed cycle.
    mon_strobe = state == LOCK_WAIT || state == LOCKED || state == STEP
        || (state == REFRESH && timer == 16'(WAKE_CYCLES));
    phase_valid = state == LOCKED && lock_valid;
    lock_armed = (state == LOCK_WAIT && timer >= 16'(ARM_DELAY)) || state == LOCKED || (state == STEP && timer != 16'd0)
        || (state == REFRESH && timer >= 16'(WAKE_CYCLES + ARM_DELAY));
    slip_armed = state == LOCKED || state == STEP;

    preset = 2'd0;
    case (state)
      START, FAILED: preset = 2'd2;
      CALIBRATE: preset = cal_preset;
      CLOSE: preset = mode == COLD || mode == RETRY ? 2'd2 : 2'd0;
      OPEN: preset = mode == RETRY && timer != 16'd0 ? 2'd2 : 2'd0;
      default: preset = 2'd0;
    endcase

    en_centre = en_bias;
    centre_hold = !released || state == STANDBY || state == FAILED;
    centre_preset = !released && en_bias;

    band = state == CALIBRATE ? cal_band : locked_band;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      mode <= COLD;
      timer <= '0;
      locked_band <= '0;
      slower_first <= 1'b0;
      released <= 1'b0;
      trim_owed <= 1'b0;
      trim_running <= 1'b0;
      trimmed <= 1'b0;
      extended <= 1'b0;
      counting <= 1'b0;
      previous_high <= 1'b0;
      previous_low <= 1'b0;
      last_state <= IDLE;
      low_seen <= 1'b0;
      was_closed <= 1'b0;
      closed_cycles <= '0;
      cal_start <= 1'b0;
      trim_start <= 1'b0;
      lock_clear <= 1'b0;
      slip_seen <= 1'b0;
      fail_band <= 1'b0;
      fail_kv <= 1'b0;
      fail_lock <= 1'b0;
      fail_centring <= 1'b0;
      fail_trim <= 1'b0;
      lock_cycles <= '0;
    end else begin
      cal_start <= 1'b0;
      trim_start <= 1'b0;
      lock_clear <= 1'b0;
      slip_seen <= 1'b0;
      timer <= timer + 16'd1;
      last_state <= state;
      low_seen <= seen_low || !lock_valid;
      was_closed <= closed;
      if (!closed) closed_cycles <= '0;
      else if (closed_cycles != 8'hff) closed_cycles <= closed_cycles + 8'd1;
      if (counting && lock_cycles != 12'hfff) lock_cycles <= lock_cycles + 12'd1;
      if (!trim_run) trim_running <= 1'b0;
      if (live) begin
        previous_high <= monitor_high;
        previous_low <= monitor_low;
      end

      if (!enable) begin
        state <= IDLE;
        counting <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            fail_band <= 1'b0;
            fail_kv <= 1'b0;
            fail_lock <= 1'b0;
            fail_centring <= 1'b0;
            fail_trim <= 1'b0;
            mode <= COLD;
            released <= 1'b0;
            trim_owed <= 1'b0;
            trimmed <= 1'b0;
            previous_high <= 1'b0;
            previous_low <= 1'b0;
            lock_cycles <= '0;
            counting <= 1'b1;
            timer <= '0;
            state <= START;
          end

          START: begin
            if (timer == 16'(START_CYCLES - 1)) begin
              cal_start <= 1'b1;
              state <= CALIBRATE;
            end
          end

          CALIBRATE: begin
            if (cal_done) begin
              if (cal_fail_band) begin
                fail_band <= 1'b1;
                state <= FAILED;
              end else if (cal_fail_kv) begin
                fail_kv <= 1'b1;
                state <= FAILED;
              end else begin
                locked_band <= cal_band;
                slower_first <= cal_count_mid >= target;
                timer <= '0;
                state <= CLOSE;
              end
            end
          end

          CLOSE: begin
            if (timer == 16'(CLOSE_CYCLES - 1)) begin
              timer <= '0;
              state <= LOCK_WAIT;
            end
          end

          LOCK_WAIT: begin
            if (valid) begin
              if (mode == COLD || mode == RETRY) trim_owed <= 1'b1;
              released <= 1'b1;
              counting <= 1'b0;
              timer <= '0;
              state <= LOCKED;
            end else if (timer == 16'(LOCK_BUDGET - 1)) begin
              if (mode == COLD) begin
                // one retry a band toward the count error, held at an end code
                mode <= RETRY;
                if (slower_first && locked_band != 5'd31) locked_band <= locked_band + 5'd1;
                else if (!slower_first && locked_band != 5'd0) locked_band <= locked_band - 5'd1;
                timer <= '0;
                state <= OPEN;
              end else begin
                fail_lock <= 1'b1;
                state <= FAILED;
              end
            end
          end

          LOCKED, STEP: begin
            if (trim_done) begin
              trim_owed <= trim_saturated;
              trim_running <= 1'b0;
              trimmed <= !trim_saturated;
            end

            if (slip) begin
              slip_seen <= 1'b1;
              mode <= RELOCK;
              timer <= '0;
              state <= OPEN;
            end else if (trim_done && trim_saturated) begin
              fail_trim <= 1'b1;
              state <= FAILED;
            end else if (state == LOCKED && acting && (trip_high || trip_low)) begin
              if (at_end) begin
                fail_centring <= 1'b1;
                state <= FAILED;
              end else begin
                locked_band <= stepped;
                timer <= '0;
                state <= STEP;
              end
            end else if (state == STEP && valid) begin
              state <= LOCKED;
            end else if (state == STEP && timer == 16'(STEP_BUDGET - 1)) begin
              fail_lock <= 1'b1;
              state <= FAILED;
            end else if (state == LOCKED && trim_due && lock_valid) begin
              trim_start <= 1'b1;
              trim_running <= 1'b1;
              trimmed <= 1'b0;
            end else if (state == LOCKED && standby && !trim_owed) begin
              state <= ENTER;
            end
          end

          OPEN: begin
            if (timer == 16'd1) begin
              timer <= '0;
              state <= CLOSE;
            end
          end

          // PFD off first, then the loop, a cycle apart
          ENTER: begin
            timer <= '0;
            state <= STANDBY;
          end

          STANDBY: begin
            if (!standby) begin
              timer <= '0;
              state <= EXIT;
            end else if (timer >= refresh_period - 16'd1) begin
              timer <= '0;
              extended <= 1'b0;
              state <= REFRESH;
            end
          end

          REFRESH: begin
            if (acting && (trip_high || trip_low)) begin
              if (at_end) begin
                fail_centring <= 1'b1;
                state <= FAILED;
              end else begin
                locked_band <= stepped;
                extended <= 1'b1;
                lock_clear <= 1'b1;
              end
            end else if (!standby && closed) begin
              mode <= WAKE;
              timer <= '0;
              state <= LOCK_WAIT;
            end else if (timer >= 16'(REFRESH_CYCLES - 1) && (!extended || valid)) begin
              state <= ENTER;
            end else if (timer == 16'(REFRESH_LIMIT - 1)) begin
              fail_lock <= 1'b1;
              state <= FAILED;
            end
          end

          EXIT: begin
            if (timer == 16'(WAKE_CYCLES - 1)) begin
              mode <= WAKE;
              timer <= '0;
              state <= LOCK_WAIT;
            end
          end

          FAILED: state <= FAILED;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
