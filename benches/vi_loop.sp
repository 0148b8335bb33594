* vi_loop: return ratio of the V-to-I loop (shram_vi first stage + M0 in shram_ramp), range from mode8.
* Tian's double injection (series 0 V source + shunt current source, both sides' loading kept) at the
* op-amp input: the probe's 0 V source sits between the nets VR and VRM, across RSA (the series
* resistor into the M1 gate inside shram_vi); the Miller loop (M0, Cc, Rz) stays whole.  A resistor
* across an ideal voltage source changes no node voltage and, with the source at 0 V AC in the current
* injection, carries no AC current: the probe measures the loop as if RSA were open (review F5: nets
* only, no device is altered).
* At the PG or VR wire the open loop holds a local positive loop (first stage + Cc + R with M0 frozen):
* a right-half-plane open-loop pole, for which a phase margin read from T means nothing.
* vi_loop.dat holds (f, re T, im T) for measure.py pm.
.include $ROOT/build/kitcells.spice

* supplies and references (references through 50 Ohm)
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vccd vccd 0 {vccd}
Vref vref_s 0 1.2
Rref vref_s vref 50
Vz vz_s 0 0.1
Rz vz_s vz 50

* bias: shram_bias feeds the V-to-I first stage, the aux amp and the preamp
Xbias vdda vssa en ib_vi ib_aux ib_pre shram_bias

* controls through kit buffers on VCCD: EN high, RST high (the loop is the same in reset and ramp),
* MODE8 from the parameter, trim code 128
Ven_s en_s 0 {vccd}
Vrst_s rst_s 0 {vccd}
Vm8_s m8_s 0 {mode8*vccd}
Vt7_s t7_s 0 {vccd}
Vlo_s lo_s 0 0
Xben en_s vssa vssa vccd vccd en sky130_fd_sc_hd__buf_2
Xbrst rst_s vssa vssa vccd vccd rst sky130_fd_sc_hd__buf_2
Xbm8 m8_s vssa vssa vccd vccd mode8 sky130_fd_sc_hd__buf_2
Xbt7 t7_s vssa vssa vccd vccd trim7 sky130_fd_sc_hd__buf_2
Xbt6 lo_s vssa vssa vccd vccd trim6 sky130_fd_sc_hd__buf_2
Xbt5 lo_s vssa vssa vccd vccd trim5 sky130_fd_sc_hd__buf_2
Xbt4 lo_s vssa vssa vccd vccd trim4 sky130_fd_sc_hd__buf_2
Xbt3 lo_s vssa vssa vccd vccd trim3 sky130_fd_sc_hd__buf_2
Xbt2 lo_s vssa vssa vccd vccd trim2 sky130_fd_sc_hd__buf_2
Xbt1 lo_s vssa vssa vccd vccd trim1 sky130_fd_sc_hd__buf_2
Xbt0 lo_s vssa vssa vccd vccd trim0 sky130_fd_sc_hd__buf_2

* the blocks
Xvi vdda vssa en vref vr pg ib_vi shram_vi
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
* next stage, as in the macro: the ramp-to-comparator wire (22 fF) and the preamp's input, its other
* input held at mid-range through 50 Ohm
Cw_vramp vramp vssa 22f
Vhold vhold_s 0 0.35
Rhold vhold_s vhold 50
Xpre vdda vssa vramp vhold pre_p pre_m ib_pre shram_preamp
* loop-break probe across RSA: x = VRM (through RSB to the M1 gate), y = VR (driver side)
* v(x) - v(y) = Vprb; Iprb injects into y
Vprb xvi.vrm vr dc 0 ac 0
Iprb 0 vr dc 0 ac 0

.control
set num_threads=1
op
let vr_err = abs(v(vr) - 1.2)
if vr_err > 0.02
  echo "op: VR is off by $&vr_err V: V-to-I loop not settled"
  print no_such_vector
end
echo "op: VR $&v(vr) PG $&v(pg) X $&v(xramp.x) VC $&v(xramp.vc)"
* voltage injection
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 20 1 1g
let tv = -v(vr) / v(xvi.vrm)
* current injection
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1 1g
let ti = -(1 + i(vprb)) / i(vprb)
let tv2 = ac1.tv
* Tian / Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (tv2 * ti - 1) / (tv2 + ti + 2)
let t_re = real(t)
let t_im = imag(t)
let tdc = t_re[0]
echo "vi_loop: T at 1 Hz $&tdc"
wrdata vi_loop.dat t_re t_im
.endc
.end
