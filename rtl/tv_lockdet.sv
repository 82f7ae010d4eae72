// tv_lockdet: lock and loss of lock from the lock window's early and late pulses (the
// architecture, section 2; the second design review, S1).
//
// early and late are pulses of the ring's domain (one a window cycle at most), asynchronous to the
// reference. Each clocks its own 2-bit Gray counter; the reference domain samples both counters
// through two flops and calls a cycle dirty when either has moved since the last sample. A Gray
// count moves one bit a pulse, so a sample is the old or the new count; up to three pulses
// between two samples are still seen as a change.
// With `en` high: `lock` after CLEAN clean cycles in a row, `lost` after DIRTY dirty ones in a row.
module tv_lockdet #(
  parameter int CLEAN = 64,
  parameter int DIRTY = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic rst_n,       // asynchronous reset of the pulse counters
  input  logic early,
  input  logic late,
  input  logic en,          // reference domain: track or locked
  output logic dirty,       // this cycle saw an early or late pulse
  output logic lock,        // CLEAN clean cycles in a row
  output logic lost         // DIRTY dirty cycles in a row
);
  logic [1:0] ge, gl;       // Gray counts, clocked by the pulses
  logic [1:0] ges, gls, gep, glp;
  logic [6:0] n_clean;
  logic [2:0] n_dirty;

  always_ff @(posedge early or negedge rst_n) begin
    if (!rst_n) ge <= 2'b00;
    else        ge <= {ge[0], ~ge[1]};
  end

  always_ff @(posedge late or negedge rst_n) begin
    if (!rst_n) gl <= 2'b00;
    else        gl <= {gl[0], ~gl[1]};
  end

  tv_sync #(.W(2)) u_e (.clk(ref_clk), .rst_n(ref_rst_n), .d(ge), .q(ges));
  tv_sync #(.W(2)) u_l (.clk(ref_clk), .rst_n(ref_rst_n), .d(gl), .q(gls));

  assign dirty = (ges != gep) || (gls != glp);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gep     <= 2'b00;
      glp     <= 2'b00;
      n_clean <= '0;
      n_dirty <= '0;
    end else begin
      gep <= ges;
      glp <= gls;
      if (!en) begin
        n_clean <= '0;
        n_dirty <= '0;
      end else if (dirty) begin
        n_clean <= '0;
        if (n_dirty != 3'(DIRTY)) n_dirty <= n_dirty + 3'd1;
      end else begin
        n_dirty <= '0;
        if (n_clean != 7'(CLEAN)) n_clean <= n_clean + 7'd1;
      end
    end
  end

  assign lock = en && (n_clean == 7'(CLEAN));
  assign lost = en && (n_dirty == 3'(DIRTY));
endmodule
