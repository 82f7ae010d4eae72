// tv_count: the search's edge counter (the architecture, section 2; the second design review, S5).
//
// Counts ring edges (clocks of the divider, one a ring period) over M reference cycles, to one
// edge in 8M. Two parts:
//
// Divided-line domain. Two coarse counters of div periods, enabled by `run` synchronised into
// the domain (two flops on div's rise) and held at zero while it is low: g counts div's rising
// edges (Johnson index 3 -> 4), h its falling edges (index 7 -> 0). Both start on the div rise
// that sees the enable, so from then on h - g = 1 while the index is 0..3 and 0 while it is 4..7.
//
// Reference domain. The Johnson state q (asynchronous to the reference; one bit changes at a
// time, so its two-flop sample is the state before or after an edge, never another) and both
// counters are sampled together at every reference edge. Ring edges since the counters started,
// from one sample with index j:
//     E = 8 h + j                   read for j in 2..5 (h last moved at least two ring periods ago)
//     E = 8 (g + [j < 4]) + j       read for j in 6, 7, 0, 1 (g likewise far from its change)
// so the counter that is read is never the one in motion, and its carry is resolved from the same
// sample of q. The gate opens at the reference edge A after `meas` and closes at B = A + M; the
// count is E(B) - E(A), right to one edge in 8M from any of the 8 starting states.
//
// Handshake: `run` is raised to the divided-line domain only once that domain has acknowledged the
// last lowering (four-phase), and `ready` says that the counters run. A divided line that has
// stopped never acknowledges: tv_seq times the wait out. Once `meas` is taken, `done` follows
// M + 3 reference edges later whatever the divided line does (a stopped line reads slow).
// E is registered once (e_q) before the subtraction: at the slow corner a reference period holds
// the index decode and carry, or the 13-bit subtraction, not both. Both gate samples are taken
// from e_q, one edge later each, so the count is still E(B) - E(A).
module tv_count #(
  parameter int M  = 64,   // reference cycles a count
  parameter int CW = 10    // coarse counter width: a window holds up to 2^CW div periods
) (
  input  logic           ref_clk,
  input  logic           ref_rst_n,   // reference-domain reset (tv_rst_sync)
  input  logic           div,
  input  logic           div_rst_n,   // divided-line-domain reset (tv_rst_sync on div)
  input  logic [3:0]     q,           // the divider's Johnson state, bit k = q_k
  input  logic           run,         // reference domain: keep the counters running
  output logic           ready,       // reference domain: the counters run
  input  logic           meas,        // reference domain: open the gate at the next edge
  output logic           done,        // one cycle: count is new
  output logic [CW+2:0]  count        // ring edges over M reference cycles
);
  localparam int EW = CW + 3;

  // ---------------- divided-line domain ----------------
  logic          req;                  // run as handed to the divided-line domain
  logic          run_d;
  logic [CW-1:0] g, h;

  tv_sync #(.W(1)) u_run_d (.clk(div), .rst_n(div_rst_n), .d(req), .q(run_d));

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n)  g <= '0;
    else if (!run_d) g <= '0;
    else             g <= g + 1'b1;
  end

  always_ff @(negedge div or negedge div_rst_n) begin
    if (!div_rst_n)  h <= '0;
    else if (!run_d) h <= '0;
    else             h <= h + 1'b1;
  end

  // ---------------- reference domain ----------------
  logic          ack;
  logic [3:0]    qs;
  logic [CW-1:0] gs, hs;

  tv_sync #(.W(1))  u_ack (.clk(ref_clk), .rst_n(ref_rst_n), .d(run_d), .q(ack));
  tv_sync #(.W(4))  u_q   (.clk(ref_clk), .rst_n(ref_rst_n), .d(q),     .q(qs));
  tv_sync #(.W(CW)) u_g   (.clk(ref_clk), .rst_n(ref_rst_n), .d(g),     .q(gs));
  tv_sync #(.W(CW)) u_h   (.clk(ref_clk), .rst_n(ref_rst_n), .d(h),     .q(hs));

  // four-phase: raise req only after the divided-line domain has seen the last lowering
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)         req <= 1'b0;
    else if (!run)          req <= 1'b0;
    else if (!req && !ack)  req <= 1'b1;
  end
  assign ready = run & req & ack;

  // Johnson index 0..7 of q: 0000 0001 0011 0111 1111 1110 1100 1000 (an off-sequence state,
  // which the divider leaves within a few edges, reads as some index)
  function automatic logic [2:0] jidx(input logic [3:0] s);
    logic [2:0] p;
    p = {2'b00, s[0]} + {2'b00, s[1]} + {2'b00, s[2]};
    jidx = s[3] ? (3'd7 - p) : p;
  endfunction

  logic [2:0]    j;
  logic          use_h;
  logic [CW-1:0] coarse;
  logic [EW-1:0] e_now, e_q;

  assign j      = jidx(qs);
  assign use_h  = (j >= 3'd2) && (j <= 3'd5);
  assign coarse = use_h ? hs : (gs + {{(CW-1){1'b0}}, ~j[2]});
  assign e_now  = {coarse, j};

  // the gate: A is the edge that takes meas; its sample is in qs/gs/hs two edges later and in
  // e_q three edges later
  logic [7:0]    n;
  logic          busy;
  logic [EW-1:0] e_a;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      busy  <= 1'b0;
      n     <= '0;
      e_q   <= '0;
      e_a   <= '0;
      count <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      e_q  <= e_now;
      if (!busy) begin
        if (meas) begin
          busy <= 1'b1;
          n    <= 8'd1;
        end
      end else begin
        n <= n + 8'd1;
        if (n == 8'd3) e_a <= e_q;
        if (n == 8'(M + 3)) begin
          count <= e_q - e_a;
          done  <= 1'b1;
          busy  <= 1'b0;
        end
      end
    end
  end
endmodule
