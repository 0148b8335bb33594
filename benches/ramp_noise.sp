* ramp_noise: noise of the ramp current, 10-bit range, trim code `trim`, as an rms error of VRAMP at the
* full-scale crossing (an estimate from .noise: ngspice devices are silent in transient)
* The ramp path as in slope.sp (shram_bias, shram_vi, shram_ramp, the preamp and its wire on VRAMP).
* 1. op and .noise in the ramp state (RST low) with VRAMP held at mid-range, 0.35 V, by an ideal source
*    through a noiseless 1 Ohm: the current in it is the ramp path's short-circuit output current, which
*    is what C integrates, since over a 41 us ramp no current is lost in the output resistance
*    (Rout C is about 10 ms).  A capacitor instead of the source would leave VRAMP with no DC level.
*    The noise output is the voltage across the 1 Ohm, i.e. the current in A; ramp_noise.dat holds
*    (f, sqrt S_I) from 1 Hz to 1 GHz; ramp_noise_i.txt the DC current at 0.35 V, in A.
* 2. the hold opened (1 Ohm altered to 1e15 Ohm), a transient ramp from reset as in slope.sp;
*    ramp_noise_ramp.dat holds (t, VRAMP).
* benches/measure.py ramp_noise then takes C = I / slope (least-squares slope over 0.1..0.6 V) and
*   sigma_V^2 = (1/C^2) * integral S_I(f) (sin(pi f t)/(pi f))^2 df,  t = 1024 clocks = 40.96 us,
* the integral from 1 Hz (slower current changes are a gain drift, which calibration and tracking
* follow) to 1 GHz, and prints ramp_c_pf and ramp_noise_uv (budget 45 uV, architecture section 4).
* C is that of the deck's trim code; at the calibrated code it is I / (12.207 V/ms), and the figure
* scales as 1/C (the model runs the deck at its code or scales it).  Above about 1 MHz the spectrum is
* the on bits' bottom-plate switches' thermal noise through their units: on a free VRAMP a bounded
* voltage noise, which the same integral counts as its change from the ramp's start to the crossing.
* Not in this figure: VREF's own noise (the reference's; its source is the noise input here), and the
* reset switch's kT/C frozen on VRAMP when RST opens (sqrt(kT/C), about 17 uV on 15 pF at 27 C).
.include $ROOT/build/kitcells.spice

* supplies and references (references through 50 Ohm)
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vccd vccd 0 {vccd}
Vref vref_s 0 1.2 ac 1
Rref vref_s vref 50
Vz vz_s 0 0.1
Rz vz_s vz 50

* bias: shram_bias feeds the V-to-I first stage, the aux amp and the preamp
Xbias vdda vssa en ib_vi ib_aux ib_pre shram_bias

* controls through kit buffers on VCCD: EN high; RST low in the op and .noise (DC value: the ramp
* state), high at the transient's start and opening at trst (PWL); MODE8 low (10-bit); trim code
.param trim=128
.param trst = 2u
.param tstop = {trst + 90u}
.csparam tstop = {tstop}
.csparam trst = {trst}
Ven_s en_s 0 {vccd}
Vrst_s rst_s 0 DC 0 PWL(0 {vccd} {trst} {vccd} {trst+0.2n} 0)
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

* the blocks
Xvi vdda vssa en vref vr pg ib_vi shram_vi
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
* next stage, as in slope.sp: the 22 fF wire and the preamp's input, its other input at 0.6 V
Cw_vramp vramp vssa 22f
Vhold vhold_s 0 0.6
Rhold vhold_s vhold 50
Xpre vdda vssa vramp vhold pre_p pre_m ib_pre shram_preamp

* VRAMP hold for the op and .noise: 0.35 V through 1 Ohm made noiseless (its own thermal noise would
* read as ramp current noise); the 1 Ohm with the 15 pF on VRAMP puts a pole at 10 GHz, above the band
Vrh vrh_s 0 0.35
Rrh vramp vrh_s 1 noisy=0

* KLU breaks .noise: the default sparse solver
.option sparse

.control
set num_threads=1
op
let vr_err = abs(v(vr) - 1.2)
let x_err = abs(v(xramp.x) - v(vr))
let iramp = i(vrh)
let iramp_ua = 1e6*iramp
echo "op: ramp state, VRAMP held at $&v(vramp) V: VR $&v(vr) X $&v(xramp.x) VC $&v(xramp.vc) PG $&v(pg)"
echo "ramp_i_ua = $&iramp_ua"
* the loops must hold VR = VREF and X = VR, and the ramp current must flow into the hold (0.1..0.4 uA
* over corners and codes at 10 bits): else the operating point is wrong
if vr_err > 0.02 or x_err > 0.02
  echo "op: VR off VREF by $&vr_err V or X off VR by $&x_err V: a loop has not settled"
  quit 1
end
if iramp_ua < 0.1 or iramp_ua > 0.4
  echo "op: ramp current $&iramp_ua uA into the hold: not the 10-bit ramp state"
  quit 1
end
wrdata ramp_noise_i.txt iramp
* output: the voltage across the noiseless 1 Ohm, the current into the hold in A
noise v(vramp, vrh_s) vref dec 20 1 1g
setplot noise1
let nf = length(onoise_spectrum)
if nf < 181
  echo "noise: $&nf points, not the 181 of 1 Hz..1 GHz"
  quit 1
end
wrdata ramp_noise.dat onoise_spectrum
* 2. the hold opened; a ramp from reset for C = I / slope
alter rrh = 1e15
save v(vramp)
tran 100n $&tstop $&trst 200n
wrdata ramp_noise_ramp.dat v(vramp)
quit 0
.endc
.end
