* SHRAM whole converter: the macro driven by its controller, one or more converting frames
* Bench "supply" (analog supply current over a converting frame: mid-scale, then an input above full
* scale, which strobes for the whole window) and the harness of conv8 and conv10 (benches/conv.py sets
* the parameter line below).
* The host resets the controller, writes the trim code through trim_we, selects the range and raises
* en, holding start high: the controller waits 512 clocks, adopts the range, runs one discarded frame
* and then converts frame after frame.  Converting frame j (j = 0 .. nconv-1, at most 4) converts
* vin<j>; the input source steps to vin<j> one clock into that frame's track phase.
* The controller's own clock is digital (a 25 MHz pulse into the digital domain); what reaches the
* macro (the gated strobe SCLK and every control) leaves the controller through kit buffers on VCCD
* with real edges.  CMP loads the controller's capture flip-flop, a kit negative-edge flip-flop clocked
* by SCLK; the controller (rtl/shram_ctrl.sv in Icarus) captures the same decision on SCLK's falling
* edge.
.param nconv=2 vin0=0.35 vin1=0.65 vin2=0.35 vin3=0.35 trim=128 mode8=0
.param tclk=40n ten=0.41u
* frame timing from the controller: en is seen at edge 11, the wait ends at edge 523, where the
* discarded frame starts; converting frame j starts at edge 523 + (j+1)*nframe
.param nframe={mode8 > 0.5 ? 288 : 1152}
.param f0={523 + nframe}
.param tf0={f0*tclk} tf1={(f0 + nframe)*tclk} tf2={(f0 + 2*nframe)*tclk} tf3={(f0 + 3*nframe)*tclk}
.param tstop={(f0 + nconv*nframe + 4)*tclk}
.csparam tclk={tclk}
.csparam f0={f0}
.csparam nframe={nframe}
.csparam nconv={nconv}
.csparam tstop={tstop}
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/netlist/shram_analog.spice
.include $ROOT/build/kitcells.spice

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

* host side: reset, trim write, range, enable, start, no calibration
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
vstart start_h 0 pwl(0 0 1u 0 1.0002u {vccd})
vcal cal_h 0 0

* controller (rtl/shram_ctrl.sv) in Icarus through d_cosim: one input and one output vector
abin [clk_a rstn_a en_h start_h cal_h m8_h twe_a tw7_a tw6_a tw5_a tw4_a tw3_a tw2_a tw1_a tw0_a cmp]
+ [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp] bin
.model bin adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p
actl [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp]
+ [q_en q_smp q_selfs q_rst q_m8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_sclk q_busy q_done
+  q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_ovr q_unr q_cald q_cale] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/shram_cosim.vvp"]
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

.tran 10n {tstop}
.control
save v(vccd) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(ovr) v(unr)
+ i(vdda) v(xdut.pg)
run
* logic threshold from the logic supply
meas tran vq find v(vccd) at=100n
let th = vq / 2
let jj = 0
let nstrobe = 0
while jj < nconv
  * converting frame jj: [ta, tb]; its code is written at the frame's last edge (done high for one
  * clock) and read when done falls
  let ta = (f0 + jj*nframe)*tclk
  let tb = ta + nframe*tclk
  let k = jj + 1
  meas tran b0 find v(c0) when v(done)=$&th fall=$&k
  meas tran b1 find v(c1) when v(done)=$&th fall=$&k
  meas tran b2 find v(c2) when v(done)=$&th fall=$&k
  meas tran b3 find v(c3) when v(done)=$&th fall=$&k
  meas tran b4 find v(c4) when v(done)=$&th fall=$&k
  meas tran b5 find v(c5) when v(done)=$&th fall=$&k
  meas tran b6 find v(c6) when v(done)=$&th fall=$&k
  meas tran b7 find v(c7) when v(done)=$&th fall=$&k
  meas tran b8 find v(c8) when v(done)=$&th fall=$&k
  meas tran b9 find v(c9) when v(done)=$&th fall=$&k
  meas tran bo find v(ovr) when v(done)=$&th fall=$&k
  meas tran bu find v(unr) when v(done)=$&th fall=$&k
  meas tran td when v(done)=$&th fall=$&k
  * the done pulse must end this very frame (within its last two clocks), else the frame timing
  * above is not the controller's: void the run
  let tde = abs(td - tb - tclk)
  if tde > 0.6*tclk
    echo "frame $&jj: done falls at $&td s, expected about $&tb s + 1 clock"
    print no_such_vector
  end
  let codef = (b0 gt th) + 2*(b1 gt th) + 4*(b2 gt th) + 8*(b3 gt th) + 16*(b4 gt th) + 32*(b5 gt th) + 64*(b6 gt th) + 128*(b7 gt th) + 256*(b8 gt th) + 512*(b9 gt th)
  let ovrf = bo gt th
  let unrf = bu gt th
  meas tran iavg avg i(vdda) from=$&ta to=$&tb
  let idda = -1e6 * iavg
  echo "code_f$&jj = $&codef"
  echo "ovr_f$&jj = $&ovrf"
  echo "unr_f$&jj = $&unrf"
  echo "idda_ua_f$&jj = $&idda"
  echo "idda_ua = $&idda"
  if jj = 0
    * review D15: PG has settled from the range switch and the start-up before the converting frame
    meas tran pg0 find v(xdut.pg) at=$&ta
    meas tran pg1 find v(xdut.pg) at=$&tb
    let pg_drift_mv = 1000 * abs(pg1 - pg0)
    echo "pg_drift_mv = $&pg_drift_mv"
  end
  let jj = jj + 1
end
.endc
.end
