# SHRAM controller timing constraints: 25 MHz clock, the gated comparator strobe, and the macro's ports.
# Read by every step of the stock flow (flow/config.mk), again once the clock tree is built
# (flow/post_cts.tcl), and by flow/ctrl_flow.sh's timing at each corner.  Port budgets count from the
# mean clock arrival at the registers (/opt/signoff/sdc.tcl: plain '-clock clk' before the tree, a
# reference register once it is built), so the tree's insertion delay is not taken from them.
source /opt/signoff/sdc.tcl

set period 40.0
create_clock -name clk -period $period [get_ports clk]

# The comparator strobe: clk through the kit clock gates of shram_sclk, ORed onto port sclk and onto
# the falling-edge capture flip-flop of cmp.  Each gate's output is a combinational copy of clk (of
# its inverse behind u_inv), so that the strobe's latency follows the clock's path and not the
# enable's register.
create_generated_clock -name sclk_rise -combinational -source [get_ports clk] \
    [get_pins u_sclk.u_rise/GCLK]
create_generated_clock -name sclk_fall -combinational -invert -source [get_ports clk] \
    [get_pins u_sclk.u_fall/GCLK]
# The sequencer never enables both gates (shram_sclk): the OR is a clock mux, and a strobe of one
# gate never meets a capture by the other.
set_clock_groups -name strobe_mux -physically_exclusive -group sclk_rise -group sclk_fall

# Kit margins: 5 % on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The macro's boundary: inputs from flip-flops of the chip's logic (buf_4 drive), outputs into its
# logic and into the analog switches' drivers of this macro (20 fF of wire and gates each).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Inputs and outputs on clk, every port but the clock, the strobe and cmp (so that ports added to
# the RTL are held too): a quarter of the period for the chip's wires and logic outside, and at
# least 0.1 ns there (less than any flip-flop's clock-to-output at the fast corner).
set ctrl_in {}
foreach port [all_inputs -no_clocks] { if {[get_name $port] ne "cmp"} { lappend ctrl_in $port } }
set ctrl_out {}
foreach port [all_outputs] { if {[get_name $port] ne "sclk"} { lappend ctrl_out $port } }
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 10.0 $ctrl_in
set_input_delay  {*}$outside -min 0.1  $ctrl_in
set_output_delay {*}$outside -max 10.0 $ctrl_out
set_output_delay {*}$outside -min 0.0  $ctrl_out

# cmp is the comparator latch's output, not a register on clk: it moves only after a strobe edge
# reaches the latch, and the capture flip-flop takes it on the strobe's falling edge, half a clock
# later.  So it is timed against the strobe clock that fired.  -max: the latch decides in 1.6 ns at
# ss_cold with 0.5 mV overdrive (benches/cmp.sp) and longer near metastability; it gets 15 ns of the
# 20, which also covers the OR, the port buffer and the wire from the gate's output to the latch,
# since the strobe clocks start at the gates.  -min: the latch needs 0.2 ns at least to respond.
set_input_delay -clock sclk_rise -max 15.0 [get_ports cmp]
set_input_delay -clock sclk_rise -min 0.2  [get_ports cmp]
set_input_delay -clock sclk_fall -max 15.0 [get_ports cmp] -add_delay
set_input_delay -clock sclk_fall -min 0.2  [get_ports cmp] -add_delay
