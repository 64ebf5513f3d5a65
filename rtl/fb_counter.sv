// Gray-coded count of fb edges, clocked by fb
module fb_counter (
    input  logic       fb,
    input  logic       rst_n,
    output logic [3:0] gray
);

  logic [3:0] binary;
  logic [3:0] next;

  assign next = binary + 4'd1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= next;
      gray <= next ^ (next >> 1);
    end
  end

endmodule
