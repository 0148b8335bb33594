* ramp_bow harness, included by benches/ramp_bow.sp (signoff/shram.toml) and benches/ramp_bow_core.sp
* (signoff/shram_ramp.toml, where shram_ramp is the only cell and the other leaves come as netlists).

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
* state after enable), RST opens at trst, MODE8 static, trim code 128 (TRIM7 high)
.param trst = 5u
.param tstop = {trst + (1-0.75*mode8)*66u}
.csparam tstop = {tstop}
.csparam trst = {trst}
Ven_s en_s 0 {vccd}
Vrst_s rst_s 0 PWL(0 {vccd} {trst} {vccd} {trst+0.2n} 0)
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
* next stage: the comparator's preamp on VRAMP through the ramp-to-comparator wire; its other input
* held at vinm through 50 Ohm
.param vinm=0.6
Vhold vhold_s 0 {vinm}
Rhold vhold_s vhold 50
Cw_vramp vramp vssa 22f
Xpre vdda vssa vramp vhold pre_p pre_m ib_pre shram_preamp

.control
set num_threads=1
op
* operating point in reset (EN high, RST high): headroom of the key devices (review D2)
let vdd_ = v(vdda)
let vsg_m0 = v(vdda) - v(pg)
let vsd_m0 = v(vdda) - v(vr)
let vsd_leg = v(vdda) - v(xramp.x)
let vsg_cas = v(xramp.x) - v(xramp.vc)
let vsd_cas = v(xramp.x) - v(xramp.y)
let vg_cas = v(xramp.vc)
let vds_in = v(xvi.n1) - v(xvi.s1)
let vds_in2 = v(pg) - v(xvi.s2)
let vds_tail = v(xvi.tail)
let vsd_fold = v(vdda) - v(xramp.f2)
let vsd_fcas = v(xramp.f2) - v(xramp.vc)
let vds_atail = v(xramp.atail)
let vds_ain = v(xramp.f2) - v(xramp.atail)
echo "op: vdd $&vdd_ VR $&v(vr) PG $&v(pg) X $&v(xramp.x) VC $&v(xramp.vc) Y $&v(xramp.y)"
echo "op: M0/legs  Vsg $&vsg_m0  Vsd(M0) $&vsd_m0  Vsd(leg) $&vsd_leg"
echo "op: cascode  Vsg $&vsg_cas  Vsd $&vsd_cas  gate $&vg_cas"
echo "op: vi stage Vds(M1) $&vds_in  Vds(M2) $&vds_in2  Vds(tail) $&vds_tail"
echo "op: aux amp  Vsd(MP2) $&vsd_fold  Vsd(MPC2) $&vsd_fcas  Vds(MA2) $&vds_ain  Vds(tail) $&vds_atail"
let idd_ua = -1e6 * i(vdda)
echo "op: IDDA (bias, V-to-I, ramp core and the preamp load) $&idd_ua uA"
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
tran 50n $&tstop $&trst 100n
wrdata ramp_bow_060.dat v(vramp)
alterparam vinm = 0.35
reset
tran 50n $&tstop $&trst 100n
wrdata ramp_bow_035.dat v(vramp)
.endc
