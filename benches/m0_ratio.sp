* m0_ratio: the M0 K-of-4K ratio (review F8, architecture section 4 budget 0.3 % 1 sigma): the ramp
* current in the 8-bit range over four times the 10-bit one, less 1, in %.  bias -> V-to-I -> ramp core
* (extracted where drawn), VRAMP held at 0.35 V by a bench source (the current flows into it), RST low,
* trim 128; operating points with MODE8 low and high.  Run with mismatch samples (make mismatch).
.include $ROOT/build/kitcells.spice
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vccd vccd 0 {vccd}
Vref vref_s 0 1.2
Rref vref_s vref 50
Vz vz_s 0 0.1
Rz vz_s vz 50
* controls through kit buffers on VCCD: EN high, RST low, MODE8 from Vm8_s, trim 128
Ven_s en_s 0 {vccd}
Vm8_s m8_s 0 0
Vt7_s t7_s 0 {vccd}
Vlo_s lo_s 0 0
Xben en_s vssa vssa vccd vccd en sky130_fd_sc_hd__buf_2
Xbrst lo_s vssa vssa vccd vccd rst sky130_fd_sc_hd__buf_2
Xbm8 m8_s vssa vssa vccd vccd mode8 sky130_fd_sc_hd__buf_2
Xbt7 t7_s vssa vssa vccd vccd trim7 sky130_fd_sc_hd__buf_2
Xbt6 lo_s vssa vssa vccd vccd trim6 sky130_fd_sc_hd__buf_2
Xbt5 lo_s vssa vssa vccd vccd trim5 sky130_fd_sc_hd__buf_2
Xbt4 lo_s vssa vssa vccd vccd trim4 sky130_fd_sc_hd__buf_2
Xbt3 lo_s vssa vssa vccd vccd trim3 sky130_fd_sc_hd__buf_2
Xbt2 lo_s vssa vssa vccd vccd trim2 sky130_fd_sc_hd__buf_2
Xbt1 lo_s vssa vssa vccd vccd trim1 sky130_fd_sc_hd__buf_2
Xbt0 lo_s vssa vssa vccd vccd trim0 sky130_fd_sc_hd__buf_2
Xbias vdda vssa en ib_vi ib_aux ib_pre shram_bias
Xvi vdda vssa en vref vr pg ib_vi shram_vi
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
Vhold vramp 0 0.35
* IB_PRE's load: an NMOS-side diode stands for the preamp's PMOS mirror (it only sinks the bias current)
Rpre ib_pre vdda 100k
.control
set num_threads=1
op
let i10 = i(vhold)
alter vm8_s dc = $&v(vccd)
op
let i8 = i(vhold)
let ratio_err_pct = (op2.i8/op1.i10/4 - 1)*100
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
