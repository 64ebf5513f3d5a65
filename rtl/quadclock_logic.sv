// Control logic of quadclock, clocked from the reference. Every control
// leaves through a flop on the rising edge, and the PFD enable and the ripple
// counter's gate and clear through one more on the falling edge, so they act
// 1.6 ns away from the aligned edges. The monitor strobe is a pulse from a
// falling edge to the next rising edge in each cycle that the sequencer asks
// for one, as the monitor decides only on the strobe's rise. ready follows
// phase-valid once the spacing and duty trims have both completed without
// saturation since the last cold lock. For the first cycles of every loop
// closing gear is high and the pump runs at twice its table current, code
// 2 (code + 1) - 1, which a 4-bit table code keeps within 31.
module quadclock_logic (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    input  logic        fb,
    input  logic [9:0]  count,
    input  logic        wide,
    input  logic        decision,
    input  logic        duty_decision0,
    input  logic        duty_decision90,
    input  logic        vc_high,
    input  logic        vc_low,

    output logic        en_bias,
    output logic        en_ring,
    output logic        en_cp,
    output logic        en_pfd,
    output logic        en_out,
    output logic        en_det,
    output logic        en_duty,
    output logic [4:0]  band,
    output logic [4:0]  icode,
    output logic        gear,
    output logic [1:0]  preset,
    output logic        en_centre,
    output logic        centre_hold,
    output logic        centre_preset,
    output logic        rstb,
    output logic        preload,
    output logic [1:0]  div_p,
    output logic        div_s,
    output logic        count_gate,
    output logic        count_clear,
    output logic [5:0]  trim0,
    output logic [5:0]  trim90,
    output logic [5:0]  trim180,
    output logic [5:0]  trim270,
    output logic [1:0]  sel,
    output logic        swap,
    output logic [1:0]  duty_sel,
    output logic        duty_swap,
    output logic [5:0]  duty0,
    output logic [5:0]  duty90,
    output logic [5:0]  duty180,
    output logic [5:0]  duty270,
    output logic        mon_strobe,
    output logic        phase_valid,
    output logic        ready,
    output logic        fail
);

  logic        reset_n;

  // Registers
  logic        enable;
  logic        standby;
  logic [4:0]  n;
  logic [15:0] refresh_period;
  logic [7:0]  gear_cycles;
  logic        error;
  logic        slip_flag;

  // Synchronised inputs
  logic        wide_sync;
  logic        decision_sync;
  logic        duty0_sync;
  logic        duty90_sync;
  logic        high_sync;
  logic        low_sync;

  // Calibration
  logic        cal_start;
  logic        cal_run;
  logic        cal_busy;
  logic        cal_done;
  logic        cal_fail_band;
  logic        cal_fail_kv;
  logic [4:0]  cal_band;
  logic [1:0]  cal_preset;
  logic        cal_gate;
  logic        cal_clear;
  logic [9:0]  count_mid;
  logic [9:0]  count_low;
  logic [9:0]  count_high;
  logic [10:0] kv;
  logic [3:0]  cal_icode;
  logic        table_write;

  // Sequencer
  logic        lock_valid;
  logic        lock_armed;
  logic        lock_clear;
  logic        slip;
  logic        slip_armed;
  logic        slip_seen;
  logic        trim_start;
  logic        trim_run;
  logic        trim_busy;
  logic        spacing_busy;
  logic        duty_busy;
  logic        trim_done;
  logic        trim_saturated;
  logic        trimmed;
  logic        next_bias;
  logic        next_ring;
  logic        next_cp;
  logic        next_out;
  logic        divider_run;
  logic        pfd_run;
  logic [1:0]  next_preset;
  logic        next_centre;
  logic        next_hold;
  logic        next_centre_preset;
  logic        strobe_run;
  logic [4:0]  next_band;
  logic        next_gear;
  logic [4:0]  icode_q;
  logic        gear_q;
  logic        next_valid;
  logic [3:0]  state_code;
  logic        in_standby;
  logic        fail_band;
  logic        fail_kv;
  logic        fail_lock;
  logic        fail_centring;
  logic        fail_trim;
  logic [11:0] lock_cycles;
  logic [11:0] trim_cycles;
  logic        trim_finished;
  logic [3:0]  table_code;

  // Rising-edge copies that the falling-edge flops take
  logic        pfd_run_q;
  logic        gate_q;
  logic        clear_q;
  logic        strobe_q;
  logic        strobe_fall;
  logic        strobe_rise;

  reset_synchroniser reset_sync (
      .clk(clk),
      .rst_n(rst_n),
      .rst_sync_n(reset_n)
  );

  synchroniser #(.WIDTH(6)) input_sync (
      .clk(clk),
      .rst_n(reset_n),
      .in({wide, decision, duty_decision0, duty_decision90, vc_high, vc_low}),
      .out({wide_sync, decision_sync, duty0_sync, duty90_sync, high_sync, low_sync})
  );

  registers register_block (
      .clk(clk),
      .rst_n(reset_n),
      .bus_valid(bus_valid),
      .bus_write(bus_write),
      .bus_addr(bus_addr),
      .bus_wdata(bus_wdata),
      .bus_rdata(bus_rdata),
      .enable(enable),
      .standby(standby),
      .n(n),
      .refresh_period(refresh_period),
      .gear_cycles(gear_cycles),
      .error(error),
      .slip_flag(slip_flag),
      .state_code(state_code),
      .phase_valid(phase_valid),
      .fail_band(fail_band),
      .fail_kv(fail_kv),
      .fail_lock(fail_lock),
      .fail_centring(fail_centring),
      .fail_trim(fail_trim),
      .slip_seen(slip_seen),
      .trim_done(trim_finished),
      .ready(ready),
      .in_standby(in_standby),
      .gear(gear),
      .band(band),
      .icode(icode),
      .trim0(trim0),
      .trim90(trim90),
      .trim180(trim180),
      .trim270(trim270),
      .duty0(duty0),
      .duty90(duty90),
      .duty180(duty180),
      .duty270(duty270),
      .count_mid(count_mid),
      .count_low(count_low),
      .count_high(count_high),
      .kv(kv),
      .lock_cycles(lock_cycles),
      .trim_cycles(trim_cycles)
  );

  calibration calibrate (
      .clk(clk),
      .rst_n(reset_n),
      .run(cal_run),
      .start(cal_start),
      .n(n),
      .count(count),
      .band(cal_band),
      .preset(cal_preset),
      .count_gate(cal_gate),
      .count_clear(cal_clear),
      .busy(cal_busy),
      .done(cal_done),
      .fail_band(cal_fail_band),
      .fail_kv(cal_fail_kv),
      .count_mid(count_mid),
      .count_low(count_low),
      .count_high(count_high),
      .kv(kv),
      .icode(cal_icode)
  );

  // Only a calibration that completes in its own state writes the table
  assign table_write = cal_run && cal_done && !cal_fail_band && !cal_fail_kv;

  pump_table pump_codes (
      .clk(clk),
      .rst_n(reset_n),
      .write(table_write),
      .write_band(cal_band),
      .write_code(cal_icode),
      .read_band(next_band),
      .read_code(table_code)
  );

  lock_monitor lock (
      .clk(clk),
      .rst_n(reset_n),
      .wide(wide_sync),
      .armed(lock_armed),
      .clear(lock_clear),
      .valid(lock_valid)
  );

  slip_monitor slips (
      .clk(clk),
      .rst_n(reset_n),
      .fb(fb),
      .armed(slip_armed),
      .slip(slip)
  );

  sequencer sequencing (
      .clk(clk),
      .rst_n(reset_n),
      .enable(enable),
      .standby(standby),
      .n(n),
      .refresh_period(refresh_period),
      .gear_cycles(gear_cycles),
      .cal_start(cal_start),
      .cal_run(cal_run),
      .cal_done(cal_done),
      .cal_fail_band(cal_fail_band),
      .cal_fail_kv(cal_fail_kv),
      .cal_band(cal_band),
      .cal_preset(cal_preset),
      .cal_count_mid(count_mid),
      .lock_valid(lock_valid),
      .lock_armed(lock_armed),
      .lock_clear(lock_clear),
      .slip(slip),
      .slip_armed(slip_armed),
      .slip_seen(slip_seen),
      .monitor_high(high_sync),
      .monitor_low(low_sync),
      .trim_start(trim_start),
      .trim_run(trim_run),
      .trim_done(trim_done),
      .trim_saturated(trim_saturated),
      .trimmed(trimmed),
      .en_bias(next_bias),
      .en_ring(next_ring),
      .en_cp(next_cp),
      .en_out(next_out),
      .divider_run(divider_run),
      .pfd_run(pfd_run),
      .preset(next_preset),
      .en_centre(next_centre),
      .centre_hold(next_hold),
      .centre_preset(next_centre_preset),
      .mon_strobe(strobe_run),
      .band(next_band),
      .gear(next_gear),
      .phase_valid(next_valid),
      .state_code(state_code),
      .in_standby(in_standby),
      .fail_band(fail_band),
      .fail_kv(fail_kv),
      .fail_lock(fail_lock),
      .fail_centring(fail_centring),
      .fail_trim(fail_trim),
      .lock_cycles(lock_cycles)
  );

  trim_control trim (
      .clk(clk),
      .rst_n(reset_n),
      .run(trim_run),
      .start(trim_start),
      .decision(decision_sync),
      .duty_decision0(duty0_sync),
      .duty_decision90(duty90_sync),
      .sel(sel),
      .swap(swap),
      .trim0(trim0),
      .trim90(trim90),
      .trim180(trim180),
      .trim270(trim270),
      .duty_sel(duty_sel),
      .duty_swap(duty_swap),
      .duty0(duty0),
      .duty90(duty90),
      .duty180(duty180),
      .duty270(duty270),
      .spacing_busy(spacing_busy),
      .duty_busy(duty_busy),
      .busy(trim_busy),
      .done(trim_done),
      .saturated(trim_saturated)
  );

  // Trim length and completion
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_cycles <= '0;
      trim_finished <= 1'b0;
    end else if (trim_start) begin
      trim_cycles <= '0;
      trim_finished <= 1'b0;
    end else begin
      if (trim_busy && trim_cycles != 12'hfff) trim_cycles <= trim_cycles + 12'd1;
      if (trim_done) trim_finished <= 1'b1;
    end
  end

  // Rising-edge outputs
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_bias <= 1'b0;
      en_ring <= 1'b0;
      en_cp <= 1'b0;
      en_out <= 1'b0;
      en_det <= 1'b0;
      en_duty <= 1'b0;
      band <= '0;
      icode_q <= '0;
      gear_q <= 1'b0;
      preset <= '0;
      en_centre <= 1'b0;
      centre_hold <= 1'b0;
      centre_preset <= 1'b0;
      rstb <= 1'b0;
      div_p <= '0;
      div_s <= 1'b0;
      phase_valid <= 1'b0;
      ready <= 1'b0;
      fail <= 1'b0;
      pfd_run_q <= 1'b0;
      gate_q <= 1'b0;
      clear_q <= 1'b0;
      strobe_q <= 1'b0;
    end else begin
      en_bias <= next_bias;
      en_ring <= next_ring;
      en_cp <= next_cp;
      en_out <= next_out;
      en_det <= spacing_busy && trim_run;
      en_duty <= duty_busy && trim_run;
      band <= next_band;
      icode_q <= next_gear ? {table_code, 1'b1} : {1'b0, table_code};
      gear_q <= next_gear;
      preset <= next_preset;
      en_centre <= next_centre;
      centre_hold <= next_hold;
      centre_preset <= next_centre_preset;
      rstb <= divider_run;
      div_p <= 2'(n[4:1] - 4'd6);
      div_s <= n[0];
      phase_valid <= next_valid;
      ready <= next_valid && trimmed;
      fail <= fail_band || fail_kv || fail_lock || fail_centring || fail_trim;
      pfd_run_q <= pfd_run;
      gate_q <= cal_gate;
      clear_q <= cal_clear;
      strobe_q <= strobe_run;
    end
  end

  assign preload = 1'b1;

  // Falling-edge outputs
  // A pump code change disturbs the pump's currents for about a nanosecond,
  // so icode and gear change half a cycle away from the PFD's pulses.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_pfd <= 1'b0;
      icode <= '0;
      gear <= 1'b0;
      count_gate <= 1'b0;
      count_clear <= 1'b0;
      strobe_fall <= 1'b0;
    end else begin
      en_pfd <= pfd_run_q && rstb;
      icode <= icode_q;
      gear <= gear_q;
      count_gate <= gate_q;
      count_clear <= clear_q;
      if (strobe_q) strobe_fall <= !strobe_fall;
    end
  end

  // Monitor strobe
  // The falling-edge flop toggles to raise the strobe and the rising-edge copy
  // lowers it half a cycle later. Only one input of the xor moves at a time, so
  // the output is free of glitches and leaves no clock in a data path.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) strobe_rise <= 1'b0;
    else strobe_rise <= strobe_fall;
  end

  assign mon_strobe = strobe_fall ^ strobe_rise;

endmodule
