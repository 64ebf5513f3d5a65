// Phase-valid from the lock detector. wide toggles once for every reference
// cycle whose up-dn difference is wider than the detector's window; valid
// rises after 16 cycles in a row with no toggle and falls on the first one.
// Disarmed or cleared, the run starts again from zero.
module lock_monitor #(
    parameter int CLEAN = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wide,
    input  logic armed,
    input  logic clear,
    output logic valid
);

  logic       previous;
  logic       toggled;
  logic [4:0] clean;

  assign toggled = wide ^ previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      clean <= '0;
      valid <= 1'b0;
    end else begin
      previous <= wide;
      if (!armed || clear || toggled) begin
        clean <= '0;
        valid <= 1'b0;
      end else if (clean != 5'(CLEAN)) begin
        clean <= clean + 5'd1;
        valid <= clean == 5'(CLEAN - 1);
      end
    end
  end

endmodule
