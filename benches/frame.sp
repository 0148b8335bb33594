* SHRAM whole converter: the macro driven by its controller, one or more converting frames
* Bench "supply" (analog supply current over a converting frame with an input above full scale, which
* strobes for the whole window: the frame that draws most; the conversion benches print the current
* of their frames at 0.15, 0.35 and 0.55 V) and the harness of conv8 and conv10 (benches/conv.py sets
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
.param nconv=1 vin0=0.65 vin1=0.35 vin2=0.35 vin3=0.35 trim=128 mode8=0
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

.include $ROOT/benches/frame_circuit.inc
* the host holds start high from 1 us and never asks for a calibration
vstart start_h 0 pwl(0 0 1u 0 1.0002u {vccd})
vcal cal_h 0 0
* controller (rtl/shram_ctrl.sv) in Icarus through d_cosim: one input and one output vector
actl [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp]
+ [q_en q_smp q_selfs q_rst q_m8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_sclk q_busy q_done
+  q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_ovr q_unr q_cald q_cale] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/shram_cosim.vvp"]

.tran 10n {tstop}
.control
save v(vccd) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(ovr) v(unr)
+ i(vdda) v(xdut.pg)
run
* logic threshold from the logic supply
meas tran vq find v(vccd) at=100n
let th = vq / 2
let jj = 0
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
