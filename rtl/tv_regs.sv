// tv_regs: the register block, written in the reference domain (register map: the logic's notes).
//
//   addr 0  CTRL    RW  [1:0] mode: 0 locked (normal), 1 holdover, 2 bypass; a write of the
//                       reserved 3 leaves the mode as it was. [7] write 1: search again
//                       (recalibrate; clears cal_fail). Reads [1:0]; other bits read 0.
//   addr 1  STATUS  R   [0] locked, [1] lol (sticky), [2] lor (sticky), [3] cal_fail,
//                       [7:4] sequencer state. Write 1 to bit 1 or 2 clears that sticky bit.
//   addr 2  BAND    R   [3:0] band in use (the sequencer's rising-edge code)
//   addr 3  TAP     R   [5:0] ladder tap in use (likewise)
//   addr 4  COUNT   R   last count less its target (8 M), two's complement, saturated at +-127
//   addr 5-7        reads 0; writes ignored
// The mode is taken by tv_seq between windows; a sticky bit set and cleared in the same cycle
// stays set.
module tv_regs (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  // from the sequencer
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       ev_lol,      // one cycle: loss of lock
  input  logic       ev_lor,      // one cycle: loss of reference seen
  input  logic [3:0] state,
  input  logic [3:0] band,
  input  logic [5:0] tap,
  input  logic [7:0] err,
  // to the sequencer
  output logic [1:0] mode,
  output logic       restart,     // one cycle
  output logic       lol_sticky,
  output logic       lor_sticky
);
  localparam logic [2:0] A_CTRL = 3'd0, A_STATUS = 3'd1, A_BAND = 3'd2, A_TAP = 3'd3,
                         A_COUNT = 3'd4;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      mode       <= 2'd0;
      restart    <= 1'b0;
      lol_sticky <= 1'b0;
      lor_sticky <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_wr && reg_addr == A_CTRL) begin
        if (reg_wdata[1:0] != 2'd3) mode <= reg_wdata[1:0];
        restart <= reg_wdata[7];
      end
      if (ev_lol)
        lol_sticky <= 1'b1;
      else if (reg_wr && reg_addr == A_STATUS && reg_wdata[1])
        lol_sticky <= 1'b0;
      if (ev_lor)
        lor_sticky <= 1'b1;
      else if (reg_wr && reg_addr == A_STATUS && reg_wdata[2])
        lor_sticky <= 1'b0;
    end
  end

  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {6'd0, mode};
      A_STATUS: reg_rdata = {state, cal_fail, lor_sticky, lol_sticky, locked};
      A_BAND:   reg_rdata = {4'd0, band};
      A_TAP:    reg_rdata = {2'd0, tap};
      A_COUNT:  reg_rdata = err;
      default:  reg_rdata = 8'd0;
    endcase
  end
endmodule
