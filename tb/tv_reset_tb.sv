// The logic's reset test (Icarus): rst_n held low for a few reference cycles, then every output
// bit of tv_logic that is still X or Z is counted and printed as reset_unknown_outputs.
// Two phases, summed: the inputs from the analog side (div, q, early, late) driven low, and the
// same inputs left unknown (a divider and lock window not yet running at power-up). The register
// port is driven in both (reg_rdata is a read of reg_addr). Prints each unknown bit by name.
// The ladder's selects (tsel, gsel: one-hot, one flop a bit) are among the outputs counted.
`timescale 1ns / 1ps
module tv_reset_tb;
  logic       ref_clk = 1'b0;
  logic       rst_n, div, early, late, reg_wr;
  logic [3:0] q;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire        bias_en, vc_en, cp_en, inj_en, align, bypass, locked, lol, lor, cal_fail;
  wire  [3:0] b;
  wire  [7:0] tsel, gsel;

  tv_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .div(div), .q(q), .early(early), .late(late),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .b(b), .vc_en(vc_en), .tsel(tsel), .gsel(gsel), .cp_en(cp_en), .inj_en(inj_en),
    .align(align), .bypass(bypass), .locked(locked), .lol(lol), .lor(lor), .cal_fail(cal_fail));

  localparam int NOUT = 8 + 1 + 4 + 1 + 8 + 8 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1;
  wire [NOUT-1:0] outs = {reg_rdata, bias_en, b, vc_en, tsel, gsel, cp_en, inj_en, align, bypass,
                          locked, lol, lor, cal_fail};
  string names [NOUT];

  always #6.25 ref_clk = ~ref_clk;       // 80 MHz

  function automatic int count_unknown(input string phase);
    int n = 0;
    for (int i = 0; i < NOUT; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        n++;
        $display("unknown after reset (%s): %s", phase, names[i]);
      end
    return n;
  endfunction

  int total;

  initial begin
    // bit positions of outs, MSB first as concatenated above
    for (int i = 0; i < 8; i++) names[30+i] = $sformatf("reg_rdata[%0d]", i);
    names[29] = "bias_en";
    for (int i = 0; i < 4; i++) names[25+i] = $sformatf("b[%0d]", i);
    names[24] = "vc_en";
    for (int i = 0; i < 8; i++) names[16+i] = $sformatf("tsel[%0d]", i);
    for (int i = 0; i < 8; i++) names[8+i] = $sformatf("gsel[%0d]", i);
    names[7] = "cp_en"; names[6] = "inj_en"; names[5] = "align"; names[4] = "bypass";
    names[3] = "locked"; names[2] = "lol"; names[1] = "lor"; names[0] = "cal_fail";

    // phase 1: analog-side inputs low
    rst_n = 1'b0; div = 1'b0; q = 4'd0; early = 1'b0; late = 1'b0;
    reg_wr = 1'b0; reg_addr = 3'd0; reg_wdata = 8'd0;
    repeat (4) @(posedge ref_clk);
    #1;
    total = count_unknown("inputs low");

    // phase 2: a new power-up with the analog-side inputs unknown
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b0; div = 1'bx; q = 4'bxxxx; early = 1'bx; late = 1'bx;
    repeat (4) @(posedge ref_clk);
    #1;
    total += count_unknown("analog inputs unknown");

    $display("reset_outputs_checked = %0d", NOUT);
    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end
endmodule
