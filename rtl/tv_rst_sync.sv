// tv_rst_sync: reset for one clock domain: asserted at once with rst_n, released two edges of clk
// after rst_n rises, so no flop of the domain leaves reset on a different edge from the others.
// A domain whose clock is stopped (the divided line while bias_en is low) stays in reset.
module tv_rst_sync (
  input  logic clk,
  input  logic rst_n,       // asynchronous, active low
  output logic rst_n_sync   // for the flops of clk's domain
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1         <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      s1         <= 1'b1;
      rst_n_sync <= s1;
    end
  end
endmodule
