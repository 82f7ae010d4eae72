// tv_lor: loss of reference, clocked from the divided line (the architecture, section 2; the
// design review, R6).
//
// The reference domain toggles a flop at every reference rising edge; the divided-line domain
// samples the toggle through two flops at each rising edge of div and counts the div periods in
// which it has not moved. In lock the toggle moves half a reference period away from div's rise,
// so it is seen every period. With `arm` high (synchronised), two such periods in a row set the
// flag: the flag rises on the 5th divided rising edge after the last reference edge (two of them
// spent in the synchroniser), i.e. after 4 whole divided cycles with no reference edge.
// The flag masks injection at once (tv_logic gates inj_en with it, no clock in the path; tv_div8
// retimes inj_en at its next q3 rise, so at most the window already armed opens once more) and
// stays set until the reference domain lowers `arm`, which it does only once it has seen the
// flag and taken the relock path (tv_seq: search again, then align, track). The pump's bias
// (cp_en) stays on: with injection off no window opens and the pump's switches stay open.
// With the reference stopped the reference domain has no clock, so arm stays high and the flag
// holds. The divided line stopped (align's hold, bypass) counts nothing.
module tv_lor #(
  parameter int MISS = 2   // div periods in a row with no reference edge seen
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div,
  input  logic div_rst_n,
  input  logic arm,        // reference domain: detection on (align, track, locked)
  output logic flag        // divided-line domain: no reference
);
  logic       tog;         // reference domain
  logic       tog_s, tog_p, arm_s;
  logic [1:0] miss;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) tog <= 1'b0;
    else            tog <= ~tog;
  end

  tv_sync #(.W(1)) u_tog (.clk(div), .rst_n(div_rst_n), .d(tog), .q(tog_s));
  tv_sync #(.W(1)) u_arm (.clk(div), .rst_n(div_rst_n), .d(arm), .q(arm_s));

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      tog_p <= 1'b0;
      miss  <= '0;
      flag  <= 1'b0;
    end else begin
      tog_p <= tog_s;
      if (!arm_s) begin
        miss <= '0;
        flag <= 1'b0;
      end else if (tog_s != tog_p) begin
        miss <= '0;
      end else begin
        if (miss != 2'(MISS)) miss <= miss + 2'd1;
        if (miss == 2'(MISS - 1)) flag <= 1'b1;
      end
    end
  end
endmodule
