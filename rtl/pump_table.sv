// Pump code by band. The calibration writes the code it derived from the
// measured K_v into the chosen band and both neighbours, whose K_v differs by
// only a few percent, so a retry or a band step starts from a measured code.
module pump_table #(
    parameter logic [3:0] DEFAULT_CODE = 4'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [4:0] write_band,
    input  logic [3:0] write_code,
    input  logic [4:0] read_band,
    output logic [3:0] read_code
);

  logic [31:0][3:0] codes;

  assign read_code = codes[read_band];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes <= {32{DEFAULT_CODE}};
    end else if (write) begin
      for (int index = 0; index < 32; index++) begin
        if (5'(index) == write_band || 6'(index) == {1'b0, write_band} + 6'd1 || 6'(index) + 6'd1 == {1'b0, write_band})
          codes[index] <= write_code;
      end
    end
  end

endmodule
