// Register block on the reference-domain bus. A write whose field lies out of
// its range, that changes N while enabled, or that targets a read-only or
// unused address is refused: nothing changes and the error flag is set.
module registers #(
    parameter logic [15:0] REFRESH_DEFAULT = 16'd1250,
    parameter logic [15:0] REFRESH_MIN = 16'd256,
    parameter logic [7:0]  GEAR_DEFAULT = 8'd64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    output logic        enable,
    output logic        standby,
    output logic [4:0]  n,
    output logic [15:0] refresh_period,
    output logic [7:0]  gear_cycles,
    output logic        error,
    output logic        slip_flag,

    input  logic [3:0]  state_code,
    input  logic        phase_valid,
    input  logic        fail_band,
    input  logic        fail_kv,
    input  logic        fail_lock,
    input  logic        fail_centring,
    input  logic        fail_trim,
    input  logic        slip_seen,
    input  logic        trim_done,
    input  logic        ready,
    input  logic        in_standby,
    input  logic        gear,
    input  logic [4:0]  band,
    input  logic [4:0]  icode,
    input  logic [5:0]  trim0,
    input  logic [5:0]  trim90,
    input  logic [5:0]  trim180,
    input  logic [5:0]  trim270,
    input  logic [5:0]  duty0,
    input  logic [5:0]  duty90,
    input  logic [5:0]  duty180,
    input  logic [5:0]  duty270,
    input  logic [9:0]  count_mid,
    input  logic [9:0]  count_low,
    input  logic [9:0]  count_high,
    input  logic [10:0] kv,
    input  logic [11:0] lock_cycles,
    input  logic [11:0] trim_cycles
);

  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, CODES = 4'h2, TRIM_A = 4'h3, TRIM_B = 4'h4;
  localparam logic [3:0] COUNT_MID = 4'h5, COUNT_LOW = 4'h6, COUNT_HIGH = 4'h7, KV = 4'h8;
  localparam logic [3:0] REFRESH = 4'h9, LOCK_CYCLES = 4'ha, TRIM_CYCLES = 4'hb, DUTY_A = 4'hc, DUTY_B = 4'hd;
  localparam logic [3:0] GEAR = 4'he;

  logic [4:0]  new_n;
  logic        control_ok;
  logic        refresh_ok;
  logic        gear_ok;
  logic        refused;
  logic [15:0] status;

  assign new_n = bus_wdata[12:8];
  assign control_ok = new_n >= 5'd12 && new_n <= 5'd16 && (!enable || !bus_wdata[0] || new_n == n);
  assign refresh_ok = bus_wdata >= REFRESH_MIN;
  assign gear_ok = bus_wdata[15:8] == 8'h00;

  always_comb begin
    refused = 1'b0;
    if (bus_valid && bus_write) begin
      case (bus_addr)
        CONTROL: refused = !control_ok;
        STATUS: refused = 1'b0;
        REFRESH: refused = !refresh_ok;
        GEAR: refused = !gear_ok;
        default: refused = 1'b1;
      endcase
    end
  end

  assign status = {gear, ready, in_standby, trim_done, slip_flag, error, fail_trim, fail_centring, fail_lock, fail_kv,
                   fail_band, phase_valid, state_code};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      standby <= 1'b0;
      n <= 5'd14;
      refresh_period <= REFRESH_DEFAULT;
      gear_cycles <= GEAR_DEFAULT;
      error <= 1'b0;
      slip_flag <= 1'b0;
      bus_rdata <= '0;
    end else begin
      if (slip_seen) slip_flag <= 1'b1;
      if (refused) error <= 1'b1;

      // writes
      if (bus_valid && bus_write && !refused) begin
        case (bus_addr)
          CONTROL: begin
            enable <= bus_wdata[0];
            standby <= bus_wdata[1];
            n <= new_n;
          end
          STATUS: begin
            if (bus_wdata[10]) error <= 1'b0;
            if (bus_wdata[11] && !slip_seen) slip_flag <= 1'b0;
          end
          REFRESH: refresh_period <= bus_wdata;
          GEAR: gear_cycles <= bus_wdata[7:0];
          default: ;
        endcase
      end

      // reads, registered
      if (bus_valid && !bus_write) begin
        case (bus_addr)
          CONTROL: bus_rdata <= {3'b000, n, 6'b000000, standby, enable};
          STATUS: bus_rdata <= status;
          CODES: bus_rdata <= {3'b000, icode, 3'b000, band};
          TRIM_A: bus_rdata <= {2'b00, trim90, 2'b00, trim0};
          TRIM_B: bus_rdata <= {2'b00, trim270, 2'b00, trim180};
          COUNT_MID: bus_rdata <= {6'h00, count_mid};
          COUNT_LOW: bus_rdata <= {6'h00, count_low};
          COUNT_HIGH: bus_rdata <= {6'h00, count_high};
          KV: bus_rdata <= {{5{kv[10]}}, kv};
          REFRESH: bus_rdata <= refresh_period;
          LOCK_CYCLES: bus_rdata <= {4'h0, lock_cycles};
          TRIM_CYCLES: bus_rdata <= {4'h0, trim_cycles};
          DUTY_A: bus_rdata <= {2'b00, duty90, 2'b00, duty0};
          DUTY_B: bus_rdata <= {2'b00, duty270, 2'b00, duty180};
          GEAR: bus_rdata <= {8'h00, gear_cycles};
          default: bus_rdata <= '0;
        endcase
      end
    end
  end

endmodule
