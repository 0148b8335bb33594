// Co-simulation wrapper of shram_ctrl for ngspice's d_cosim (Icarus, "ivlng"): one input vector and
// one output vector, listed MSB first in the d_cosim instance.  Used by the benches only; the
// product is shram_ctrl.  track_n is tied to 0 (trim tracking off).
`timescale 1ns / 1ps
module shram_cosim (
    input  logic [15:0] din,   // clk rst_n en start cal mode8 trim_we trim_wdata[7:0] cmp
    output logic [29:0] dout   // en_a smp selfs rst_ramp mode8_a trim[7:0] sclk busy done code[9:0] ovr unr cal_done cal_err
);
  logic [7:0] trim;
  logic [9:0] code;
  logic en_a, smp, selfs, rst_ramp, mode8_a, sclk, busy, done, ovr, unr, cal_done, cal_err;

  shram_ctrl u_ctrl (
      .clk(din[15]), .rst_n(din[14]), .en(din[13]), .start(din[12]), .cal(din[11]),
      .mode8(din[10]), .trim_we(din[9]), .trim_wdata(din[8:1]), .track_n(8'd0), .cmp(din[0]),
      .en_a(en_a), .smp(smp), .selfs(selfs), .rst_ramp(rst_ramp), .mode8_a(mode8_a), .trim(trim),
      .sclk(sclk), .busy(busy), .done(done), .code(code), .ovr(ovr), .unr(unr), .cal_done(cal_done),
      .cal_err(cal_err));

  assign dout = {en_a, smp, selfs, rst_ramp, mode8_a, trim, sclk, busy, done, code, ovr, unr, cal_done, cal_err};
endmodule
