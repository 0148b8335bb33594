// SHRAM comparator strobe SCLK: the controller's clock gated by kit clock-gate cells.
//
//   sclk = dlclkp(clk, en_rise) | dlclkp(~clk, en_fall)
//
// en_rise lets rising edges of clk through, en_fall falling edges; the sequencer never sets both.
// Each sky130_fd_sc_hd__dlclkp latches its GATE while its own clock input is low, so an enable
// launched by a rising-edge flip-flop passes whole pulses only (no glitch); the falling-edge gate
// runs on the inverted clock, so its pulses start on the falling edges of clk.  Kept as kit cells
// so that the flow times the gating checks; Icarus simulates them with the kit's Verilog models.
`timescale 1ns / 1ps
module shram_sclk (
    input  logic clk,
    input  logic en_rise,   // strobe on rising edges of clk (conversions)
    input  logic en_fall,   // strobe on falling edges of clk (half-count reading of the calibration)
    output logic sclk
);
  logic clk_n, g_rise, g_fall;
  sky130_fd_sc_hd__clkinv_1 u_inv  (.A(clk), .Y(clk_n));
  sky130_fd_sc_hd__dlclkp_1 u_rise (.CLK(clk), .GATE(en_rise), .GCLK(g_rise));
  sky130_fd_sc_hd__dlclkp_1 u_fall (.CLK(clk_n), .GATE(en_fall), .GCLK(g_fall));
  sky130_fd_sc_hd__or2_1    u_or   (.A(g_rise), .B(g_fall), .X(sclk));
endmodule
