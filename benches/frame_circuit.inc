* SHRAM whole-converter harness, included by benches/frame.sp and benches/calibrate.sp: supplies,
* bench references, the input, the controller's clock and host signals, the bridges into and out of
* the controller (d_cosim instance actl, in the including deck), the kit buffers to the macro, CMP's
* capture flip-flop and the macro (netlist/shram_analog.spice).  Parameters: vin0..vin3, tf1..tf3, tclk,
* trim, mode8, ten (from the including deck).
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
* bench references through 50 Ohm, the input through 20 kOhm
vref vref_s 0 1.2
rref vref_s vref 50
vfs vfs_s 0 0.6
rfs vfs_s vfs 50
vz vz_s 0 0.1
rz vz_s vz 50
vin vin_s 0 pwl(0 {vin0} {tf1 + tclk} {vin0} {tf1 + tclk + 1n} {vin1} {tf2 + tclk} {vin1} {tf2 + tclk + 1n} {vin2}
+ {tf3 + tclk} {vin2} {tf3 + tclk + 1n} {vin3})
rin vin_s vin 20k

* the controller's clock: 25 MHz, rising edges at k * 40 ns, taken into the digital domain at once
* (an event source of its own, d_osc, runs ahead of the analog steps, which the Icarus shim of
* d_cosim cannot take back)
vclk clk_a 0 pulse(0 {vccd} -0.1n 0.2n 0.2n 19.8n 40n)

* host side: reset, trim write, range, enable (start and cal are the including deck's: vstart, vcal)
vrstn rstn_a 0 pwl(0 0 100n 0 100.2n {vccd})
vtwe twe_a 0 pwl(0 0 150n 0 150.2n {vccd} 250n {vccd} 250.2n 0)
vtw7 tw7_a 0 {vccd*(floor(trim/128) - 2*floor(trim/256))}
vtw6 tw6_a 0 {vccd*(floor(trim/64) - 2*floor(trim/128))}
vtw5 tw5_a 0 {vccd*(floor(trim/32) - 2*floor(trim/64))}
vtw4 tw4_a 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
vtw3 tw3_a 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
vtw2 tw2_a 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
vtw1 tw1_a 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
vtw0 tw0_a 0 {vccd*(trim - 2*floor(trim/2))}
ven en_h 0 pwl(0 0 {ten} 0 {ten + 0.2n} {vccd})
vm8 m8_h 0 {vccd*mode8}

* controller (rtl/shram_ctrl.sv) in Icarus through d_cosim: one input and one output vector
abin [clk_a rstn_a en_h start_h cal_h m8_h twe_a tw7_a tw6_a tw5_a tw4_a tw3_a tw2_a tw1_a tw0_a cmp]
+ [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp] bin
.model bin adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p
* (the controller itself, d_cosim instance actl, is in the deck that includes this file)
about [q_en q_smp q_selfs q_rst q_m8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_sclk]
+ [en_d smp_d selfs_d rst_d m8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d sclk_d] bout
abst [q_busy q_done q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_ovr q_unr]
+ [busy done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ovr unr] bout
.model bout dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n

* the strobe and the controls to the macro through kit buffers on VCCD
xb_sclk sclk_d 0 0 vccd vccd sclk sky130_fd_sc_hd__buf_4
xb_en en_d 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xb_smp smp_d 0 0 vccd vccd smp sky130_fd_sc_hd__buf_2
xb_selfs selfs_d 0 0 vccd vccd selfs sky130_fd_sc_hd__buf_2
xb_rst rst_d 0 0 vccd vccd rst sky130_fd_sc_hd__buf_2
xb_m8 m8_d 0 0 vccd vccd mode8 sky130_fd_sc_hd__buf_2
xb_t7 t7_d 0 0 vccd vccd trim7 sky130_fd_sc_hd__buf_2
xb_t6 t6_d 0 0 vccd vccd trim6 sky130_fd_sc_hd__buf_2
xb_t5 t5_d 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xb_t4 t4_d 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xb_t3 t3_d 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xb_t2 t2_d 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xb_t1 t1_d 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xb_t0 t0_d 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
* CMP's load: the capture flip-flop (kit negative-edge flip-flop on SCLK, reset off)
xffc sclk cmp vccd 0 0 vccd vccd ffc_q sky130_fd_sc_hd__dfrtn_1

xdut vdda 0 vin vfs vz vref sclk en smp selfs rst mode8
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp shram_analog

