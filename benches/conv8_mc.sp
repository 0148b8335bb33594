* conv8_mc: one die (one mismatch sample) finds its trim code and converts with it, in one ngspice run
* (review F7: with mismatch on, the code must come from the same devices as the conversions; alterparam
* and reset keep the draw).  Whole converter under its controller (benches/frame_circuit.inc).
* 1. Three transients in the 10-bit range at trim codes 0, 128 and 255, each up to the end of the
*    discarded frame that follows the 512-clock wait: the slope of VRAMP between 0.15 and 0.45 V in
*    that frame's ramp.  1/slope is linear in the code: the least-squares line through the three
*    points gives the code whose slope is nominal (12.207 V/ms), rounded and held in 0..255.
* 2. One transient in the 8-bit range at that code: wait, discarded frame, then 0.15, 0.35 and
*    0.55 V, each in its own frame.
* Prints trim_code, code_f0..2 and err_lsb (architecture section 2) for each input.  reltol 1e-4, as in
* the 8-bit conversions of benches/conv.py.
.option reltol=1e-4
.param nconv=3 vin0=0.15 vin1=0.35 vin2=0.55 vin3=0.55 trim=0 mode8=0
.param tclk=40n ten=0.41u
.param nframe={mode8 > 0.5 ? 288 : 1152}
.param f0={523 + nframe}
.param tf0={f0*tclk} tf1={(f0 + nframe)*tclk} tf2={(f0 + 2*nframe)*tclk} tf3={(f0 + 3*nframe)*tclk}
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/netlist/shram_analog.spice
.include $ROOT/build/kitcells.spice

.include $ROOT/benches/frame_circuit.inc
* controller (rtl/shram_ctrl.sv) in Icarus through d_cosim: one input and one output vector
actl [d_clk d_rstn d_en d_start d_cal d_m8 d_twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 d_cmp]
+ [q_en q_smp q_selfs q_rst q_m8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_sclk q_busy q_done
+  q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_ovr q_unr q_cald q_cale] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/shram_cosim.vvp"]

.control
set num_threads=1
* ---- 1. slopes at codes 0, 128, 255 (10-bit range), from the discarded frame's ramp
* the discarded frame starts at edge 523; its ramp at edge 523 + 120; 0.45 V is reached by about
* edge 523 + 120 + 900 at code 255 at ss_cold
set sxs = 0
set sys = 0
set sxxs = 0
set sxys = 0
foreach c 0 128 255
  alterparam trim = $c
  alterparam mode8 = 0
  reset
  save v(xdut.vramp)
  let tsl = (523 + 1152)*40n
  tran 10n $&tsl
  meas tran t1 when v(xdut.vramp)=0.15 rise=1
  meas tran t2 when v(xdut.vramp)=0.45 rise=1
  let s = 0.3/(t2 - t1)
  let serr = 100*(s/12.207e3 - 1)
  echo "slope at code $c: $&serr % from nominal"
  * sums for the least-squares line, carried in variables (vectors stay in their run's plot)
  let y = 1/s
  let v1 = $sxs + $c
  let v2 = $sys + y
  let v3 = $sxxs + $c*$c
  let v4 = $sxys + $c*y
  set sxs = "$&v1"
  set sys = "$&v2"
  set sxxs = "$&v3"
  set sxys = "$&v4"
end
let sx = $sxs
let sy = $sys
let sxx = $sxxs
let sxy = $sxys
let b = (3*sxy - sx*sy)/(3*sxx - sx*sx)
let a = (sy - b*sx)/3
if b le 0
  echo "1/slope does not rise with the code: trim sense reversed"
  quit 1
end
let cf = (1/12.207e3 - a)/b
let code = floor(cf + 0.5)
if code < 0
  let code = 0
end
if code > 255
  let code = 255
end
echo "trim_code = $&code"
set codes = "$&code"
* ---- 2. conversions in the 8-bit range at that code
alterparam trim = $codes
alterparam mode8 = 1
reset
save v(vccd) v(done) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
let tst = (523 + 4*288 + 4)*40n
tran 10n $&tst
meas tran vq find v(vccd) at=100n
let th = vq/2
let jj = 0
while jj < 3
  let k = jj + 1
  meas tran b0 find v(c0) when v(done)=$&th fall=$&k
  meas tran b1 find v(c1) when v(done)=$&th fall=$&k
  meas tran b2 find v(c2) when v(done)=$&th fall=$&k
  meas tran b3 find v(c3) when v(done)=$&th fall=$&k
  meas tran b4 find v(c4) when v(done)=$&th fall=$&k
  meas tran b5 find v(c5) when v(done)=$&th fall=$&k
  meas tran b6 find v(c6) when v(done)=$&th fall=$&k
  meas tran b7 find v(c7) when v(done)=$&th fall=$&k
  let codef = (b0 gt th) + 2*(b1 gt th) + 4*(b2 gt th) + 8*(b3 gt th) + 16*(b4 gt th) + 32*(b5 gt th) + 64*(b6 gt th) + 128*(b7 gt th)
  let vin = 0.15 + 0.2*jj
  let err = codef + 0.5 - (vin - 0.1)/(0.5/256)
  echo "code_f$&jj = $&codef"
  echo "err_lsb = $&err"
  let jj = jj + 1
end
quit 0
.endc
.end
