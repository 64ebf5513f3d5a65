// Loss of lock from the fb count. The Gray-coded fb count is sampled on
// falling reference edges through two flops, so each window runs from one
// falling edge to the next, 1.6 ns away from the aligned edges. A window that
// does not hold exactly one fb edge while armed raises slip for one cycle.
module slip_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic fb,
    input  logic armed,
    output logic slip
);

  logic [3:0] gray;
  logic [3:0] first;
  logic [3:0] second;
  logic [3:0] binary;
  logic [3:0] previous;
  logic       wrong;

  fb_counter counter (
      .fb(fb),
      .rst_n(rst_n),
      .gray(gray)
  );

  // Gray to binary
  assign binary = {second[3], ^second[3:2], ^second[3:1], ^second[3:0]};

  // Windows on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
      second <= '0;
      previous <= '0;
      wrong <= 1'b0;
    end else begin
      first <= gray;
      second <= first;
      previous <= binary;
      wrong <= (binary - previous) != 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) slip <= 1'b0;
    else slip <= armed && wrong;
  end

endmodule
