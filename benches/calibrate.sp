* SHRAM calibration on transistors: the whole macro under its controller runs the calibration search
* (`make calibrate`, outside CI: 16 full-scale frames of 1152 clocks strobed over their whole window,
* over 2 h 20 min of one core at each corner; benches/calibrate.py runs it beside the model's own
* calibration at the same corner).
* The host resets the controller (trim register 128), raises en and, during the 512-clock wait, asks
* for a calibration (a rising edge of cal); start stays low.  After the wait the controller runs its
* discarded frame and then the 16 calibration frames (selfs = 1, VFS on the T/H); cal_done pulses at
* the last one's end, with cal_err as a level and the kept code on the trim lines.
* Figures: cal_trim (the trim lines read after cal_done), cal_err, cal_done_us.
.param nconv=0 vin0=0.35 vin1=0.35 vin2=0.35 vin3=0.35 trim=128 mode8=0
.param tclk=40n ten=0.41u
* the input source's steps (frame.sp's converting frames) lie past the run: the input stays at 0.35 V
.param tf1=1 tf2=2 tf3=3
* en is seen at edge 11, the wait ends at edge 523; discarded frame, then 16 calibration frames
.param tstop={(523 + 17*1152 + 6)*tclk}
.csparam tclk={tclk}
.csparam tstop={tstop}
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/netlist/shram_analog.spice
.include $ROOT/build/kitcells.spice

.include $ROOT/benches/frame_circuit.inc
* the host: start low; cal rises at 2 us (edge 50, inside the wait)
vstart start_h 0 0
vcal cal_h 0 pwl(0 0 2u 0 2.0002u {vccd})
* controller (rtl/shram_ctrl.sv) in Icarus through d_cosim: one input and one output vector
actl [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp]
+ [q_en q_smp q_selfs q_rst q_m8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_sclk q_busy q_done
+  q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_ovr q_unr q_cald q_cale] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/shram_cosim.vvp"]
* cal_done and cal_err out of the digital domain, for the measures only
acal [q_cald q_cale] [cald cale] bout

.tran 10n {tstop}
.control
set num_threads=1
save v(vccd) v(cald) v(cale) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
meas tran vq find v(vccd) at=100n
let th = vq / 2
meas tran tcd when v(cald)=$&th rise=1
let tr = tcd + 2*tclk
meas tran e find v(cale) at=$&tr
meas tran b0 find v(trim0) at=$&tr
meas tran b1 find v(trim1) at=$&tr
meas tran b2 find v(trim2) at=$&tr
meas tran b3 find v(trim3) at=$&tr
meas tran b4 find v(trim4) at=$&tr
meas tran b5 find v(trim5) at=$&tr
meas tran b6 find v(trim6) at=$&tr
meas tran b7 find v(trim7) at=$&tr
let code = (b0 gt th) + 2*(b1 gt th) + 4*(b2 gt th) + 8*(b3 gt th) + 16*(b4 gt th) + 32*(b5 gt th) + 64*(b6 gt th) + 128*(b7 gt th)
let err = e gt th
let tus = tcd * 1e6
echo "cal_trim = $&code"
echo "cal_err = $&err"
echo "cal_done_us = $&tus"
.endc
.end
