// tv_sync: two-flop synchroniser of a W-bit vector into the domain of clk.
// Used only on signals that change one bit at a time (a level, a Johnson or Gray code) or that are
// read only while they are known to be still (tv_count picks a coarse counter far from its change),
// so a sample that resolves either way gives the old or the new value, never a third.
module tv_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,   // asynchronous, active low
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
