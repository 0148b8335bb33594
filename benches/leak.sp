* leak: drift of VRAMP from leakage alone, 10-bit range, trim code `trim`, at VRAMP = 0.1, 0.35, 0.6 V
* The ramp core as in operation (shram_bias, EN high, MODE8 low, the trim code's bottom plates on or
* floating, VRAMP loaded by the preamp and its wire as in slope.sp) with its current source off: PG is
* pulled to VDDA by the bench in place of shram_vi (M0 and the legs at Vsg = 0) and VR held at 1.2 V by
* a source, the aux amp's reference.  X, the legs' drain, is held 20 mV below VR by the bench, so that
* the aux amp turns the cascode off.  Why: at Vsg = 0 the lvt legs still carry a subthreshold current
* (0.38 nA at ff_hot), and with X free the aux amp keeps X = VR by passing it through the cascode into
* VRAMP (+21 to +28 uV/us at ff_hot, code 128): the bench would read as leakage a current that in
* operation is part of the ramp current PG sets.  With X held, everything on Y and VRAMP sits at its
* ramp operating point: the reset and dump switches (off, Vds from VZ = 0.1 V), the steering switch
* (on), the off bits' bottom-plate switches seen through their units, the preamp input, and the
* cascode's drain junction to its n-well (1.18 V, against 1.2 V in operation).  Only the cascode's
* channel is off instead of carrying the ramp current; leakage and ramp current enter the same node,
* so with the source on no bench can split them at labelled nets.
* For each level L: op with RST high and VZ = 0.1 V (the reset state in which a frame begins; an off
* bit's bottom plate settles there); VZ then moves to L in reset, as a ramp would take VRAMP there (an
* off bit's bottom plate follows VRAMP through its units); RST opens at trst; 0.1 us later VZ steps
* back to 0.1 V; the drift of VRAMP is the least-squares slope over trst+5 us .. trst+25 us (the
* switching transient is over within about 1 us; the largest residual of the fit is echoed).
* Figures: drift_uv_us_v010, _v035, _v060 in uV/us, positive when VRAMP rises.  The leakage current
* is the drift times C(trim) (V/s times F): 12 uV/us on 15 pF is the 0.18 nA budget (section 4).
* Limitations: X is 20 mV below its operating level and VC (the cascode gate) at the aux amp's upper
* rail, not at its ramp level (both echoed); the cascode's drain junction leaks into Y here, while in
* operation X = VR fixes the legs' current, of which that junction only takes a share (it is tiny).
* An off bit's bottom plate starts from rest: in the converter's periodic steady state the charge its
* switch drains in a ramp comes back in reset, so the plate starts each ramp lower and its switch
* conducts the other way over the first part of the ramp; the deck does not model that.
.include $ROOT/build/kitcells.spice

* supplies and references (references through 50 Ohm)
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vccd vccd 0 {vccd}
* VR held at VREF through 50 Ohm in place of the V-to-I loop: the aux amp's reference and M0's drain
Vvr vr_s 0 1.2
Rvr vr_s vr 50
* PG pulled to VDDA: M0 and the legs off at Vsg = 0 (EN high, as shram_vi's clamp would pull it with EN
* low); 10 kOhm so that any current the core draws on PG shows as a drop
Vpg pg_s 0 {vdd}
Rpg pg_s pg 10k
* X held 20 mV below VR (more than the aux amp's offset): the aux amp then drives VC high and turns the
* cascode off, and what the legs still carry at Vsg = 0 (a few 0.1 nA at ff_hot) goes into this
* source instead of into VRAMP
Vxh xh_s 0 1.18
Rxh xh_s xramp.x 50

* the level: VZ at 0.1 V for the op, to `lev` in reset (1..5 us), back to 0.1 V 0.1 us after RST opens
* (10 ns edge: fast against the window, slow against the switch drivers).  RST opens 7 us after VZ
* reaches L: the reset NMOS is weakest with its source at 0.6 V at ss_cold, where VRAMP follows VZ
* with a time constant of about 0.6 us
.param trim=128
.param lev=0.1
.param tlev = 1u
.param trst = 12u
.param t0 = {trst + 5u}
.param t1 = {trst + 25u}
.param tstop = {t1 + 1u}
.csparam trst = {trst}
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam t1 = {t1}
Vz vz_s 0 PWL(0 0.1 {tlev} 0.1 {tlev+4u} {lev} {trst+0.1u} {lev} {trst+0.11u} 0.1)
Rz vz_s vz 50

* bias: shram_bias feeds the aux amp and the preamp (IB_VI, unused here, into an NMOS diode as in
* shram_vi's input)
Xbias vdda vssa en ib_vi ib_aux ib_pre shram_bias
XDVI ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls through kit buffers on VCCD: EN high, RST opens at trst, MODE8 low (10-bit), trim code
Ven_s en_s 0 {vccd}
Vrst_s rst_s 0 PWL(0 {vccd} {trst} {vccd} {trst+0.2n} 0)
Vm8_s m8_s 0 0
Vt7_s t7_s 0 {vccd*(floor(trim/128) - 2*floor(trim/256))}
Vt6_s t6_s 0 {vccd*(floor(trim/64) - 2*floor(trim/128))}
Vt5_s t5_s 0 {vccd*(floor(trim/32) - 2*floor(trim/64))}
Vt4_s t4_s 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
Vt3_s t3_s 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
Vt2_s t2_s 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
Vt1_s t1_s 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
Vt0_s t0_s 0 {vccd*(trim - 2*floor(trim/2))}
Xben en_s vssa vssa vccd vccd en sky130_fd_sc_hd__buf_2
Xbrst rst_s vssa vssa vccd vccd rst sky130_fd_sc_hd__buf_2
Xbm8 m8_s vssa vssa vccd vccd mode8 sky130_fd_sc_hd__buf_2
Xbt7 t7_s vssa vssa vccd vccd trim7 sky130_fd_sc_hd__buf_2
Xbt6 t6_s vssa vssa vccd vccd trim6 sky130_fd_sc_hd__buf_2
Xbt5 t5_s vssa vssa vccd vccd trim5 sky130_fd_sc_hd__buf_2
Xbt4 t4_s vssa vssa vccd vccd trim4 sky130_fd_sc_hd__buf_2
Xbt3 t3_s vssa vssa vccd vccd trim3 sky130_fd_sc_hd__buf_2
Xbt2 t2_s vssa vssa vccd vccd trim2 sky130_fd_sc_hd__buf_2
Xbt1 t1_s vssa vssa vccd vccd trim1 sky130_fd_sc_hd__buf_2
Xbt0 t0_s vssa vssa vccd vccd trim0 sky130_fd_sc_hd__buf_2

* the ramp core
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
* next stage, as in slope.sp: the 22 fF ramp-to-comparator wire and the preamp's input, its other
* input at 0.6 V through 50 Ohm
Cw_vramp vramp vssa 22f
Vhold vhold_s 0 0.6
Rhold vhold_s vhold 50
Xpre vdda vssa vramp vhold pre_p pre_m ib_pre shram_preamp

* a drift of a few uV over the window on a 0.6 V node: tolerances well below the default ones
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
foreach lv 0.1 0.35 0.6
  alterparam lev = $lv
  reset
  op
  let vr_err = abs(v(vr) - 1.2)
  let pg_err = abs(v(pg) - v(vdda))
  let vz_err = abs(v(vramp) - 0.1)
  let vsg_cas = v(xramp.x) - v(xramp.vc)
  let ileg_na = 1e9*i(vxh)
  echo "op: L $lv: VR $&v(vr) PG $&v(pg) X $&v(xramp.x) VC $&v(xramp.vc) Y $&v(xramp.y) VRAMP $&v(vramp)"
  echo "op: cascode Vsg $&vsg_cas V; legs' current into the X hold $&ileg_na nA"
  if vsg_cas > -0.15
    echo "op: the cascode is not off (Vsg $&vsg_cas V): the aux amp did not turn it off"
    quit 1
  end
  if vr_err > 0.005 or pg_err > 0.005
    echo "op: VR or PG off their bench values: the core draws current on them"
    quit 1
  end
  if vz_err > 0.002
    echo "op: VRAMP is not at VZ in reset"
    quit 1
  end
  save v(vramp) v(xramp.x) v(xramp.vc)
  tran 50n $&tstop 0 50n
  meas tran vr0 find v(vramp) at=$&t0
  meas tran x0 find v(xramp.x) at=$&t0
  meas tran vc0 find v(xramp.vc) at=$&t0
  meas tran x1 find v(xramp.x) at=$&t1
  meas tran vc1 find v(xramp.vc) at=$&t1
  echo "window: L $lv: VRAMP $&vr0 X $&x0 .. $&x1 VC $&vc0 .. $&vc1"
  * RST must have opened (VRAMP stays at L when VZ leaves) and the window must start at L
  let l_err = abs(vr0 - $lv)
  if l_err > 0.005
    echo "VRAMP is $&vr0 V at the window, not at L = $lv V: reset did not take it to L or did not open"
    quit 1
  end
  * least-squares slope of VRAMP over the window, on a uniform 50 ns grid
  linearize v(vramp)
  let n0 = floor($&t0/50n + 0.5)
  let n1 = floor($&t1/50n + 0.5)
  let tw = time[$&n0,$&n1]
  let vw = v(vramp)[$&n0,$&n1]
  let tw_err = abs(tw[0] - $&t0) + abs(tw[length(tw) - 1] - $&t1)
  if tw_err > 1n
    echo "fit: the grid's window does not start at t0 and end at t1"
    quit 1
  end
  let tm = mean(tw)
  let vm = mean(vw)
  * V/s is uV/us
  let kuv = mean((tw - tm)*(vw - vm))/mean((tw - tm)*(tw - tm))
  let res = vw - vm - kuv*(tw - tm)
  let resuv = vecmax(abs(res))*1e6
  echo "fit: L $lv: largest residual $&resuv uV"
  let tag = floor($lv*100 + 0.5)
  if tag < 20
    echo "drift_uv_us_v010 = $&kuv"
  end
  if tag gt 20 and tag lt 50
    echo "drift_uv_us_v035 = $&kuv"
  end
  if tag gt 50
    echo "drift_uv_us_v060 = $&kuv"
  end
  destroy all
end
quit 0
.endc
.end
