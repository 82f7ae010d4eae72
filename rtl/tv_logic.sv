// tv_logic: Tervane's logic (the architecture, sections 2 and 3).
//
// Clock domains: the reference (ref_clk: sequencer, search, lock detector, registers); the
// divided line (div: the search's edge counter, loss of reference); the lock window's pulses
// (early, late: two small Gray counters in tv_lockdet). Each domain leaves reset through its own
// synchroniser; rst_n asserts all of them at once, with no clock.
// inj_en is masked by the loss-of-reference flag with no clock in the path, so the mask acts
// at once from the divided-line side even with the reference stopped (tv_div8 retimes inj_en at
// its next q3 rise: at most the window already armed opens once more). cp_en, the pump's bias, is
// not masked: with inj_en low no window opens, so the pump's switches stay open.
// The ladder's tap (code 0..63, 0.4-1.3 V) leaves as two one-hot selects, tsel (code[2:0]) and
// gsel (code[5:3]), each bit from its own flop on the reference's fall (tv_seq); the register
// read (TAP) and the search use the code itself.
module tv_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic [3:0] q,
  input  logic       early,
  input  logic       late,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic [3:0] b,
  output logic       vc_en,
  output logic [7:0] tsel,      // the ladder's tap within its group, one-hot (code[2:0])
  output logic [7:0] gsel,      // the ladder's group of 8 taps, one-hot (code[5:3])
  output logic       cp_en,
  output logic       inj_en,
  output logic       align,
  output logic       bypass,
  output logic       locked,
  output logic       lol,
  output logic       lor,
  output logic       cal_fail
);
  logic ref_rst_n, div_rst_n;
  tv_rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  tv_rst_sync u_rst_div (.clk(div),     .rst_n(rst_n), .rst_n_sync(div_rst_n));

  // sequencer <-> counter, lock detector, loss of reference, registers
  logic        run, meas, ready, done;
  logic [12:0] count;
  logic        ld_en, ld_dirty, ld_lock, ld_lost;
  logic        lor_arm, lor_flag, lor_seen;
  logic [1:0]  mode;
  logic        restart, ev_lol, ev_lor, lol_sticky, lor_sticky;
  logic [3:0]  state;
  logic [7:0]  err8;
  logic        inj_q;
  logic [3:0]  b_code;
  logic [5:0]  t_code;

  tv_count #(.M(64), .CW(10)) u_count (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div(div), .div_rst_n(div_rst_n), .q(q),
    .run(run), .ready(ready), .meas(meas), .done(done), .count(count));

  tv_lockdet #(.CLEAN(64), .DIRTY(4)) u_lockdet (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .rst_n(rst_n), .early(early), .late(late),
    .en(ld_en), .dirty(ld_dirty), .lock(ld_lock), .lost(ld_lost));

  tv_lor #(.MISS(2)) u_lor (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div(div), .div_rst_n(div_rst_n),
    .arm(lor_arm), .flag(lor_flag));

  tv_sync #(.W(1)) u_lor_seen (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor_flag), .q(lor_seen));

  tv_regs u_regs (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .reg_wr(reg_wr), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .locked(locked), .cal_fail(cal_fail),
    .ev_lol(ev_lol), .ev_lor(ev_lor), .state(state), .band(b_code), .tap(t_code), .err(err8),
    .mode(mode), .restart(restart), .lol_sticky(lol_sticky), .lor_sticky(lor_sticky));

  tv_seq u_seq (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .mode(mode), .restart(restart), .state(state),
    .err8(err8), .ev_lol(ev_lol), .ev_lor(ev_lor), .run(run), .meas(meas), .ready(ready),
    .done(done), .count(count), .ld_en(ld_en), .ld_lock(ld_lock), .ld_lost(ld_lost),
    .lor_arm(lor_arm), .lor_seen(lor_seen), .bias_en(bias_en), .b(b), .vc_en(vc_en), .tsel(tsel),
    .gsel(gsel), .b_code(b_code), .t_code(t_code),
    .cp_en(cp_en), .inj_en(inj_q), .bypass(bypass), .align(align), .locked(locked), .lol(lol),
    .cal_fail(cal_fail));

  assign inj_en = inj_q & ~lor_flag;
  assign lor    = lor_flag;
endmodule
