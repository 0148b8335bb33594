// SHRAM controller reset test: rtl/shram_ctrl.sv with shram_sclk's kit clock gates (the kit's Verilog
// models) in Icarus.  Every input is at a defined value from time 0; rst_n falls at 5 ns with the
// clock running, is held 16 clocks and released; en stays low 32 clocks, then rises with start high,
// and the run goes on through the 512-clock wait, the discarded frame and three conversions (cmp
// toggles at defined times, so the first conversion trips and the others do not).  From the first
// clock edge after rst_n falls (the kit's clock-gate latches have no reset and take their enable in
// the first clock phase), every output bit is sampled 1 ns after every rising and falling clock edge;
// a bit found x or z at any sample counts once.  Prints the unknown bits by name, then
//     unknown_outputs = N
// and "END ctrl_reset" (benches/ctrl_reset.py checks both).
`timescale 1ns / 1ps
module ctrl_reset;
  localparam integer N_OUT = 30;

  logic clk = 0, rst_n = 1, en = 0, start = 0, cal = 0, mode8 = 0, trim_we = 0, cmp = 0;
  logic [7:0] trim_wdata = 8'd0, track_n = 8'd0;
  logic en_a, smp, selfs, rst_ramp, mode8_a, sclk, busy, done, ovr, unr, cal_done, cal_err;
  logic [7:0] trim;
  logic [9:0] code;

  shram_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal(cal), .mode8(mode8),
      .trim_we(trim_we), .trim_wdata(trim_wdata), .track_n(track_n), .cmp(cmp), .en_a(en_a),
      .smp(smp), .selfs(selfs), .rst_ramp(rst_ramp), .mode8_a(mode8_a), .trim(trim), .sclk(sclk),
      .busy(busy), .done(done), .code(code), .ovr(ovr), .unr(unr), .cal_done(cal_done),
      .cal_err(cal_err));

  // every output bit, MSB first, and its name
  logic [N_OUT-1:0] outs;
  assign outs = {en_a, smp, selfs, rst_ramp, mode8_a, trim, sclk, busy, done, code, ovr, unr, cal_done, cal_err};
  function automatic string bit_name(input integer i);   // i: index in outs
    if (i == 29) return "en_a";
    if (i == 28) return "smp";
    if (i == 27) return "selfs";
    if (i == 26) return "rst_ramp";
    if (i == 25) return "mode8_a";
    if (i >= 17) return $sformatf("trim[%0d]", i - 17);
    if (i == 16) return "sclk";
    if (i == 15) return "busy";
    if (i == 14) return "done";
    if (i >= 4)  return $sformatf("code[%0d]", i - 4);
    if (i == 3)  return "ovr";
    if (i == 2)  return "unr";
    if (i == 1)  return "cal_done";
    return "cal_err";
  endfunction

  always #20 clk = ~clk;

  logic [N_OUT-1:0] unknown = '0;
  logic   checking = 0;
  integer samples = 0, dones = 0;
  always @(clk) if (checking) begin
    #1;
    for (int i = 0; i < N_OUT; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) unknown[i] = 1'b1;
    samples = samples + 1;
  end
  always @(posedge clk) if (done === 1'b1) dones = dones + 1;

  initial begin
    integer n;
    #5 rst_n = 0;
    @(posedge clk);
    checking = 1;
    repeat (16) @(posedge clk);
    @(negedge clk) rst_n = 1;
    repeat (32) @(negedge clk);
    en = 1;
    start = 1;
    repeat (512 + 1152 + 600) @(negedge clk);
    cmp = 1;                                  // the first conversion trips in its ramp
    repeat (1152) @(negedge clk);
    cmp = 0;
    repeat (2 * 1152 + 8) @(negedge clk);
    n = 0;
    for (int i = N_OUT - 1; i >= 0; i--) if (unknown[i]) begin
      $display("unknown: %s", bit_name(i));
      n = n + 1;
    end
    $display("samples checked: %0d, conversions done: %0d", samples, dones);
    if (dones < 3) $fatal(1, "ctrl_reset: the run did not reach three conversions");
    $display("unknown_outputs = %0d", n);
    $display("END ctrl_reset");
    $finish;
  end
endmodule
