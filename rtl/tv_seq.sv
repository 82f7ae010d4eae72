// tv_seq: the start-up sequencer, the search and the modes (the architecture, section 2).
//
//   BIAS    bias_en, ladder at its middle tap; wait BIAS_CYC reference cycles (>= 1 us at
//           100 MHz, the fastest reference), then SEARCH.
//   SEARCH  injection off, ladder on. Binary search of the 4-bit band with the ladder at
//           tap 32, then of the 6-bit tap, each trial a count of ring edges over M reference
//           cycles (tv_count) against 8 M; a trial that reads fast clears its bit (the band's last
//           trial, if kept, serves as the tap search's first: the same codes). The nearest of
//           the tap search's codes is kept (in a binary search the code above the result is
//           always among the trials). If the band's taps do not reach the target (slow at tap 63
//           or fast at tap 0 by more than TOL edges), the next band that way is searched, one way
//           only; past band 15 or 0, CALFAIL.
//   ALIGN   ladder on at the kept tap; once cp_en has been high CP_SETTLE reference cycles
//           without a break, SETTLE_TAP cycles, then the align request for one reference cycle
//           (rising edge to rising edge: the mux's force flop sets on a ring falling edge while
//           the reference is low and the next rising edge releases it). After a search the
//           CP_SETTLE wait is long over; it holds on CALFAIL -> BYPASS -> CHECK -> ALIGN.
//   TRACK   ladder off and injection on (vc_en falls and inj_en rises on the same reference
//           fall), lock detector on; LOCKED after 64 clean cycles; back to SEARCH if not locked
//           in TRACK_TMO cycles.
//   LOCKED  locked; 4 dirty cycles in a row: lol, SEARCH. Loss of reference seen: SEARCH (the
//           relock path). Mode holdover -> HOLD, bypass -> BYPASS.
//   HOLD    injection off, ladder on at the held tap and band (second design review, S4).
//   BYPASS  bypass (the reference through line and buffer), injection off, ladder on at the
//           held tap.
//   CHECK   leaving HOLD or BYPASS: one count with the held codes; within TOL edges of 8 M:
//           ALIGN, else SEARCH (the design review, R10).
//   CALFAIL no band and tap bracket the target: cal_fail, injection off, ladder at tap 32;
//           waits for a register restart (or bypass, which clears cal_fail), and stays
//           responsive.
// The pump's bias (cp_en) is on from the start of every SEARCH through ALIGN, TRACK, LOCKED,
// HOLD, BYPASS and CHECK, and off only in reset, BIAS and CALFAIL, so it has settled before its
// switches act (the design review, V3): with inj_en low no window opens and the switches stay
// open. cp_cnt counts the reference cycles since cp_en rose (saturating at CP_SETTLE, cleared
// while it is low); CP_SETTLE at 100 MHz, the fastest reference, must exceed the pump's start
// (the model's bias.pump_startup_s) at every corner.
// Every count handshake is timed out (second design review, S4): a wait for the counters in
// SEARCH restarts the search (MAX_TMO in a row: CALFAIL); in CHECK it goes to SEARCH.
// The controls of the analog blocks are retimed on the reference's falling edge, mid-way between
// windows in lock, so every switch acts between windows; align is taken from the rising edge.
// The ladder's tap goes out decoded (the vctl ladder's two 3-to-8 decoders are here, not in
// tv_vcinit): tsel, one-hot, the tap within its group of 8 (code[2:0]), and gsel, one-hot, the
// group (code[5:3]), each bit its own falling-edge flop with nothing after it, so a code change
// moves each select once, on that edge, and no decode glitch reaches the ladder's gates.
module tv_seq #(
  parameter int M           = 64,
  parameter int BIAS_CYC    = 104,
  parameter int SETTLE_BAND = 4,
  parameter int SETTLE_TAP  = 16,
  parameter int RDY_TMO     = 128,
  parameter int TRACK_TMO   = 1000,
  parameter int TOL         = 3,     // edges in 8 M: 3 / 512 = 0.59 %
  parameter int MAX_TMO     = 4,
  parameter int CP_SETTLE   = 320    // cp_en's cycles before ALIGN counts (3.2 us at 100 MHz)
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  // registers
  input  logic [1:0]  mode,          // 0 locked (normal), 1 holdover, 2 bypass
  input  logic        restart,
  output logic [3:0]  state,
  output logic [7:0]  err8,          // last count less 8 M, saturated
  output logic        ev_lol,
  output logic        ev_lor,
  // counter
  output logic        run,
  output logic        meas,
  input  logic        ready,
  input  logic        done,
  input  logic [12:0] count,
  // lock detector and loss of reference
  output logic        ld_en,
  input  logic        ld_lock,
  input  logic        ld_lost,
  output logic        lor_arm,
  input  logic        lor_seen,      // tv_lor's flag, synchronised
  // controls (retimed on the falling edge) and status
  output logic        bias_en,
  output logic [3:0]  b,
  output logic        vc_en,
  output logic [7:0]  tsel,          // ladder tap within its group: tsel[k] when code[2:0] == k
  output logic [7:0]  gsel,          // ladder group: gsel[g] when code[5:3] == g
  output logic [3:0]  b_code,        // band and tap code as held on the rising edge, for the
  output logic [5:0]  t_code,        // register read and the search
  output logic        cp_en,
  output logic        inj_en,
  output logic        bypass,
  output logic        align,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail
);
  localparam logic [3:0] ST_BIAS = 4'd1, ST_SEARCH = 4'd2, ST_CALFAIL = 4'd3, ST_ALIGN = 4'd4,
                         ST_TRACK = 4'd5, ST_LOCKED = 4'd6, ST_HOLD = 4'd7, ST_BYPASS = 4'd8,
                         ST_CHECK = 4'd9;
  localparam logic [1:0] PH_BAND = 2'd0, PH_TAP = 2'd1, PH_TAP0 = 2'd2;
  localparam logic [1:0] DIR_NONE = 2'd0, DIR_UP = 2'd1, DIR_DOWN = 2'd2;
  localparam logic [1:0] MODE_LOCKED = 2'd0, MODE_HOLD = 2'd1, MODE_BYPASS = 2'd2;
  localparam logic [2:0] TR_IDLE = 3'd0, TR_SETTLE = 3'd1, TR_READY = 3'd2, TR_WAIT = 3'd3;
  localparam int TARGET = 8 * M;

  // ---------------- trial engine: settle, wait for the counters, count ----------------
  logic [2:0] tr;
  logic [7:0] tr_cnt;
  logic       tr_start, tr_long;       // from the sequencer: start a trial (long: ladder settle)
  logic       tr_done, tr_tmo;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      tr      <= TR_IDLE;
      tr_cnt  <= '0;
      meas    <= 1'b0;
      tr_done <= 1'b0;
      tr_tmo  <= 1'b0;
    end else begin
      meas    <= 1'b0;
      tr_done <= 1'b0;
      tr_tmo  <= 1'b0;
      if (tr_start) begin
        tr     <= TR_SETTLE;
        tr_cnt <= tr_long ? 8'(SETTLE_TAP) : 8'(SETTLE_BAND);
      end else begin
        case (tr)
          TR_SETTLE:
            if (tr_cnt == 8'd0) begin
              tr     <= TR_READY;
              tr_cnt <= 8'(RDY_TMO);
            end else tr_cnt <= tr_cnt - 8'd1;
          TR_READY:
            if (ready) begin
              meas   <= 1'b1;
              tr     <= TR_WAIT;
              tr_cnt <= 8'(M + 16);
            end else if (tr_cnt == 8'd0) begin
              tr_tmo <= 1'b1;
              tr     <= TR_IDLE;
            end else tr_cnt <= tr_cnt - 8'd1;
          TR_WAIT:
            if (done) begin
              tr_done <= 1'b1;
              tr      <= TR_IDLE;
            end else if (tr_cnt == 8'd0) begin
              tr_tmo <= 1'b1;
              tr     <= TR_IDLE;
            end else tr_cnt <= tr_cnt - 8'd1;
          default: ;
        endcase
      end
    end
  end

  // ---------------- the count against its target ----------------
  logic signed [13:0] err;
  logic        [12:0] aerr;
  logic               fast;
  assign err  = $signed({1'b0, count}) - 14'sd512;
  assign aerr = err[13] ? 13'(-err) : err[12:0];
  assign fast = !err[13] && (err != 14'sd0);

  // ---------------- sequencer ----------------
  logic [3:0]  st;
  logic [1:0]  ph, dir;
  logic [2:0]  bi, n_tmo;
  logic [9:0]  cnt;
  logic [3:0]  b_r, band_res;
  logic [5:0]  t_r, tap_res, best_tap, best_now;
  logic [12:0] best_err;
  logic        bias_r, vc_r, cp_r, inj_r, byp_r;
  localparam int CPW = $clog2(CP_SETTLE + 1);
  logic [CPW-1:0] cp_cnt;              // reference cycles since cp_r rose, saturating
  logic        cp_settled;
  logic [3:0]  band_next;
  logic [5:0]  tap_next;
  logic        reuse, trial_done;

  // the band search's last trial, when it keeps its bit, is the tap search's first (tap 32 in
  // the band found): its count (held in tv_count) is taken again, one trial saved
  assign trial_done = tr_done | reuse;

  assign state     = st;
  assign best_now  = (aerr < best_err) ? t_r : best_tap;
  assign band_next = fast ? band_res : b_r;
  assign tap_next  = fast ? tap_res : t_r;

  task automatic start_search();
    st       <= ST_SEARCH;
    ph       <= PH_BAND;
    bi       <= 3'd3;
    band_res <= 4'd0;
    dir      <= DIR_NONE;
    b_r      <= 4'd8;
    t_r      <= 6'd32;
    vc_r     <= 1'b1;
    cp_r     <= 1'b1;
    inj_r    <= 1'b0;
    byp_r    <= 1'b0;
    run      <= 1'b1;
    ld_en    <= 1'b0;
    lor_arm  <= 1'b0;
    locked   <= 1'b0;
    cal_fail <= 1'b0;
    tr_start <= 1'b1;
    tr_long  <= 1'b1;
  endtask

  task automatic start_tap_search(input logic [3:0] band);
    ph       <= PH_TAP;
    bi       <= 3'd5;
    band_res <= band;
    b_r      <= band;
    tap_res  <= 6'd0;
    t_r      <= 6'd32;
    best_err <= '1;
    best_tap <= 6'd32;
    tr_start <= 1'b1;
    tr_long  <= 1'b1;
  endtask

  task automatic enter_calfail();
    st       <= ST_CALFAIL;
    cal_fail <= 1'b1;
    vc_r     <= 1'b1;
    t_r      <= 6'd32;
    cp_r     <= 1'b0;
    inj_r    <= 1'b0;
    byp_r    <= 1'b0;
    run      <= 1'b0;
    n_tmo    <= 3'd0;
  endtask

  task automatic enter_align();
    st      <= ST_ALIGN;
    cnt     <= '0;
    vc_r    <= 1'b1;
    cp_r    <= 1'b1;
    inj_r   <= 1'b0;
    byp_r   <= 1'b0;
    run     <= 1'b0;
    lor_arm <= 1'b1;
  endtask

  task automatic enter_hold();
    st      <= ST_HOLD;
    vc_r    <= 1'b1;
    cp_r    <= 1'b1;
    inj_r   <= 1'b0;
    byp_r   <= 1'b0;
    run     <= 1'b1;
    ld_en   <= 1'b0;
    lor_arm <= 1'b0;
    locked  <= 1'b0;
  endtask

  task automatic enter_bypass();
    st      <= ST_BYPASS;
    vc_r    <= 1'b1;
    cp_r    <= 1'b1;
    inj_r   <= 1'b0;
    byp_r   <= 1'b1;
    run     <= 1'b1;
    ld_en   <= 1'b0;
    lor_arm <= 1'b0;
    locked  <= 1'b0;
    cal_fail <= 1'b0;                  // leaving CALFAIL (bypass is its one way out but a restart)
  endtask

  task automatic enter_check();
    st       <= ST_CHECK;
    vc_r     <= 1'b1;
    cp_r     <= 1'b1;
    inj_r    <= 1'b0;
    byp_r    <= 1'b0;
    run      <= 1'b1;
    tr_start <= 1'b1;
    tr_long  <= 1'b1;
  endtask

  // the search has its codes: go on by the mode
  task automatic finish_search(input logic [5:0] tap);
    t_r   <= tap;
    n_tmo <= 3'd0;
    if (mode == MODE_BYPASS)    enter_bypass();
    else if (mode == MODE_HOLD) enter_hold();
    else                        enter_align();
  endtask

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      st       <= ST_BIAS;
      ph       <= PH_BAND;
      dir      <= DIR_NONE;
      bi       <= 3'd3;
      n_tmo    <= 3'd0;
      cnt      <= '0;
      b_r      <= 4'd8;
      band_res <= 4'd0;
      t_r      <= 6'd32;
      tap_res  <= 6'd0;
      best_tap <= 6'd32;
      best_err <= '1;
      bias_r   <= 1'b0;
      vc_r     <= 1'b0;
      cp_r     <= 1'b0;
      inj_r    <= 1'b0;
      byp_r    <= 1'b0;
      align    <= 1'b0;
      run      <= 1'b0;
      ld_en    <= 1'b0;
      lor_arm  <= 1'b0;
      locked   <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      ev_lol   <= 1'b0;
      ev_lor   <= 1'b0;
      err8     <= 8'd0;
      tr_start <= 1'b0;
      tr_long  <= 1'b0;
      reuse    <= 1'b0;
    end else begin
      tr_start <= 1'b0;
      reuse    <= 1'b0;
      ev_lol   <= 1'b0;
      ev_lor   <= 1'b0;
      align    <= 1'b0;
      if (tr_done)
        err8 <= (err > 14'sd127) ? 8'sd127 : (err < -14'sd127) ? -8'sd127 : err[7:0];

      if (restart) begin
        n_tmo <= 3'd0;
        start_search();
      end else begin
        case (st)
          ST_BIAS: begin
            bias_r <= 1'b1;
            vc_r   <= 1'b1;
            run    <= 1'b1;
            cnt    <= cnt + 10'd1;
            if (cnt == 10'(BIAS_CYC - 1)) start_search();
          end

          ST_SEARCH: begin
            if (tr_tmo) begin
              if (n_tmo == 3'(MAX_TMO - 1)) enter_calfail();
              else begin
                n_tmo <= n_tmo + 3'd1;
                start_search();
              end
            end else if (trial_done) begin
              case (ph)
                PH_BAND: begin
                  if (bi == 3'd0) begin
                    start_tap_search(band_next);
                    if (!fast) begin
                      tr_start <= 1'b0;
                      reuse    <= 1'b1;
                    end
                  end else begin
                    band_res <= band_next;
                    bi       <= bi - 3'd1;
                    b_r      <= band_next | (4'd1 << (bi - 3'd1));
                    t_r      <= 6'd32;
                    tr_start <= 1'b1;
                    tr_long  <= 1'b0;
                  end
                end
                PH_TAP: begin
                  if (aerr < best_err) begin
                    best_err <= aerr;
                    best_tap <= t_r;
                  end
                  if (bi != 3'd0) begin
                    tap_res  <= tap_next;
                    bi       <= bi - 3'd1;
                    t_r      <= tap_next | (6'd1 << (bi - 3'd1));
                    tr_start <= 1'b1;
                    tr_long  <= 1'b1;
                  end else if (tap_next == 6'd0) begin
                    ph       <= PH_TAP0;        // every trial fast: tap 0 itself
                    t_r      <= 6'd0;
                    tr_start <= 1'b1;
                    tr_long  <= 1'b1;
                  end else if (tap_next == 6'd63 && err < -14'(TOL)) begin
                    // slow at the top tap: the band above, if the search has not come down
                    if (b_r != 4'd15 && dir != DIR_DOWN) begin
                      dir <= DIR_UP;
                      start_tap_search(b_r + 4'd1);
                    end else enter_calfail();
                  end else finish_search(best_now);
                end
                default: begin              // PH_TAP0
                  if (aerr < best_err) begin
                    best_err <= aerr;
                    best_tap <= t_r;
                  end
                  if (err > 14'(TOL)) begin
                    // fast at tap 0: the band below, if the search has not come up
                    if (b_r != 4'd0 && dir != DIR_UP) begin
                      dir <= DIR_DOWN;
                      start_tap_search(b_r - 4'd1);
                    end else enter_calfail();
                  end else finish_search(best_now);
                end
              endcase
            end
          end

          ST_ALIGN: if (cp_settled) begin
            cnt <= cnt + 10'd1;
            if (cnt == 10'(SETTLE_TAP)) align <= 1'b1;
            if (cnt == 10'(SETTLE_TAP + 1)) begin
              st    <= ST_TRACK;
              cnt   <= '0;
              vc_r  <= 1'b0;
              inj_r <= 1'b1;
              ld_en <= 1'b1;
            end
          end

          ST_TRACK: begin
            cnt <= cnt + 10'd1;
            if (lor_seen) begin
              ev_lor <= 1'b1;
              start_search();
            end else if (ld_lock) begin
              st     <= ST_LOCKED;
              locked <= 1'b1;
              lol    <= 1'b0;
            end else if (cnt == 10'(TRACK_TMO)) start_search();
          end

          ST_LOCKED: begin
            if (lor_seen) begin
              ev_lor <= 1'b1;
              start_search();
            end else if (ld_lost) begin
              ev_lol <= 1'b1;
              lol    <= 1'b1;
              start_search();
            end else if (mode == MODE_HOLD)   enter_hold();
            else if (mode == MODE_BYPASS)     enter_bypass();
          end

          ST_HOLD: begin
            if (mode == MODE_LOCKED)       enter_check();
            else if (mode == MODE_BYPASS)  enter_bypass();
          end

          ST_BYPASS: begin
            if (mode == MODE_LOCKED)       enter_check();
            else if (mode == MODE_HOLD)    enter_hold();
          end

          ST_CHECK: begin
            if (tr_tmo) start_search();
            else if (tr_done) begin
              if (mode == MODE_HOLD)         enter_hold();
              else if (mode == MODE_BYPASS)  enter_bypass();
              else if (aerr <= 13'(TOL))     enter_align();
              else                           start_search();
            end
          end

          ST_CALFAIL: begin
            if (mode == MODE_BYPASS) enter_bypass();
          end

          default: start_search();
        endcase
      end
    end
  end

  // reference cycles since cp_r rose (the pump's bias on), saturating at CP_SETTLE
  assign cp_settled = (cp_cnt == CPW'(CP_SETTLE));
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)       cp_cnt <= '0;
    else if (!cp_r)       cp_cnt <= '0;
    else if (!cp_settled) cp_cnt <= cp_cnt + CPW'(1);
  end

  // the band and tap in use as the rising-edge domain holds them: the register read takes these,
  // so that no path from a falling-edge flop reaches the chip's register port in half a period
  assign b_code = b_r;
  assign t_code = t_r;

  // ---------------- controls, retimed on the falling edge (between windows) ----------------
  // The tap code t_r decoded before the flops: each of the 16 selects is a flop's output
  // straight to the port (one-hot each kind; reset: tap 32, tsel[0] and gsel[4]).
  logic [7:0] tsel_d, gsel_d;
  assign tsel_d = 8'd1 << t_r[2:0];
  assign gsel_d = 8'd1 << t_r[5:3];

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bias_en <= 1'b0;
      b       <= 4'd8;
      vc_en   <= 1'b0;
      tsel    <= 8'b0000_0001;
      gsel    <= 8'b0001_0000;
      cp_en   <= 1'b0;
      inj_en  <= 1'b0;
      bypass  <= 1'b0;
    end else begin
      bias_en <= bias_r;
      b       <= b_r;
      vc_en   <= vc_r;
      tsel    <= tsel_d;
      gsel    <= gsel_d;
      cp_en   <= cp_r;
      inj_en  <= inj_r;
      bypass  <= byp_r;
    end
  end
endmodule
