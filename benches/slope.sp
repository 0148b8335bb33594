* slope: uncalibrated 10-bit ramp slope of shram_ramp driven by shram_vi at trim code 128
* slope.dat holds (t, v(vramp)) from RST opening to past 0.6 V; measure.py slope gives err_pct against 12.207 V/ms.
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

* controls through kit buffers on VCCD: EN high from the start (the operating point is the settled
* state after enable), RST opens at trst, MODE8 low (10-bit) unless mode8 = 1, trim code `trim` (128 for the rows;
* benches/conv.py and benches/model.py run this deck at 0, 128 and 255).  The window reaches 0.6 V at
* code 255 at ss_cold.  mode8 = 1 (benches/model.py, 8-bit range) needs only a quarter of the window.
.param trim=128
.param mode8=0
.param trst = 2u
.param tstop = {trst + 90u/(1 + 3*mode8)}
.csparam tstop = {tstop}
.csparam trst = {trst}
Ven_s en_s 0 {vccd}
Vrst_s rst_s 0 PWL(0 {vccd} {trst} {vccd} {trst+0.2n} 0)
Vm8_s m8_s 0 {vccd*mode8}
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

* the blocks
Xvi vdda vssa en vref vr pg ib_vi shram_vi
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
* next stage, as in the macro: the ramp-to-comparator wire (22 fF, netlist/shram_analog.spice) and
* the preamp's input; its other input held at 0.6 V through 50 Ohm, the calibration point, where the
* preamp sees VRAMP below VH over the whole window
Cw_vramp vramp vssa 22f
Vhold vhold_s 0 0.6
Rhold vhold_s vhold 50
Xpre vdda vssa vramp vhold pre_p pre_m ib_pre shram_preamp

.control
set num_threads=1
op
* the loops must hold VR = VREF and X = VR, else the operating point is wrong: void the run
let vr_err = abs(v(vr) - 1.2)
let x_err = abs(v(xramp.x) - v(vr))
if vr_err > 0.02
  echo "op: VR is off by $&vr_err V: V-to-I loop not settled"
  print no_such_vector
end
if x_err > 0.02
  echo "op: X is off VR by $&x_err V: cascode loop not settled"
  print no_such_vector
end
save v(vramp)
tran 100n $&tstop $&trst 200n
wrdata slope.dat v(vramp)
.endc
.end
