* SHRAM start-up bench (row bias_startup): shram_bias -> shram_vi -> shram_ramp
* Case 1: VDDA and VCCD ramp from 0 to their final value in tramp_us (2 or 2000 us, the row's `at`);
*         EN follows the logic supply through a kit buffer.  Event time: end of the supply ramp.
* Case 2: supply ramped in 2 us, EN held low for 20 us, then EN rises (0.2 ns edge at the buffer input).
*         Event time: EN input edge.
* IB_PRE feeds the preamp (inputs at 0.35 V); IB_AUX feeds shram_ramp's aux amp.
* Measured: the ramp current, i.e. the current from VRAMP into a bench source holding VRAMP at 0.35 V,
* with RST low, TRIM = 128, MODE8 = 0 (positive from VRAMP into the source).  The bias output IB_VI is printed too.
* The state at the end of the record is compared with what the circuit must give (review F10):
*   ramp current = I_ref * 6 legs / 64 units (10-bit), I_ref measured in VR, within 3 %;
*   IB_VI within 1.5 .. 2.6 uA (2 uA, -15/+19 % over the corners, docs/design-notes.md);
*   the start-up node SU below 0.1 V (the injector off).
* A case that ends in another state has not started within its 40 us record: the post step reports
* the record's length after the event as a lower bound of its start-up time (a miss of the 20 us row).
* Files: startup.dat / startup_t0.txt / startup_state.txt (case 1), startup_en.dat / startup_en_t0.txt /
* startup_en_state.txt (case 2); a state file holds 1 (end state right) or 0.

.param tr_row = {tramp_us}
.param encase = 0
.param t_sup0 = 1u
.param tr_sup = {encase > 0.5 ? 2u : tr_row*1u}
.param t_en = {t_sup0 + 2u + 20u}
.param t0_ev = {encase > 0.5 ? t_en : t_sup0 + tr_sup}
.include $ROOT/build/kitcells.spice
* Gear integration: trapezoidal rule rings step to step on the 0-V ammeter after the 0.2 ns EN edge
.option method=gear

* ---- supplies: VDDA (analog) and VCCD (logic for the control buffers) ramp together
Vdda VDDA 0 pwl(0 0 {t_sup0} 0 {t_sup0 + tr_sup} {vdd})
Vccd VCCD 0 pwl(0 0 {t_sup0} 0 {t_sup0 + tr_sup} {vccd})
Vss VSSA 0 0

* ---- EN: case 1 follows VCCD, case 2 rises at t_en with a 0.2 ns edge
Ven ENI 0 pwl(0 0 {encase > 0.5 ? t_en : t_sup0} 0 {encase > 0.5 ? t_en + 0.2n : t_sup0 + tr_sup} {vccd})
Xben ENI 0 0 VCCD VCCD EN sky130_fd_sc_hd__buf_2

* ---- static controls through kit buffers: RST low, MODE8 0, TRIM = 128 (TRIM7 high)
Xbrst 0 0 0 VCCD VCCD RST sky130_fd_sc_hd__buf_2
Xbm8 0 0 0 VCCD VCCD MODE8 sky130_fd_sc_hd__buf_2
Xbt7 VCCD 0 0 VCCD VCCD TRIM7 sky130_fd_sc_hd__buf_2
Xbt6 0 0 0 VCCD VCCD TRIM6 sky130_fd_sc_hd__buf_2
Xbt5 0 0 0 VCCD VCCD TRIM5 sky130_fd_sc_hd__buf_2
Xbt4 0 0 0 VCCD VCCD TRIM4 sky130_fd_sc_hd__buf_2
Xbt3 0 0 0 VCCD VCCD TRIM3 sky130_fd_sc_hd__buf_2
Xbt2 0 0 0 VCCD VCCD TRIM2 sky130_fd_sc_hd__buf_2
Xbt1 0 0 0 VCCD VCCD TRIM1 sky130_fd_sc_hd__buf_2
Xbt0 0 0 0 VCCD VCCD TRIM0 sky130_fd_sc_hd__buf_2

* ---- references through 50 Ohm
Vref VREFS 0 1.2
Rref VREFS VREF 50
Vz VZS 0 0.1
Rz VZS VZ 50

* ---- the current path
Xbias VDDA VSSA EN IB_VI_B IB_AUX IB_PRE shram_bias
Vmvi IB_VI_B IB_VI 0
Xvi VDDA VSSA EN VREF VR PG IB_VI shram_vi
* ammeter in VR: the M0 current, I_ref = VREF / R, from the ramp core into the reference resistor
Vmr VRR VR 0
Xramp VDDA VSSA EN PG VRR VZ IB_AUX RST MODE8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VRAMP shram_ramp
* VRAMP held at mid-range; the ramp current flows from VRAMP into Vhold
Vhold VRAMP 0 0.35
* IB_PRE's load: the preamp itself (its PMOS diode and the tail gates), inputs at mid-range
Vcm VCMS 0 0.35
Rcm VCMS VCM 50
Xpre VDDA VSSA VCM VCM OUTP OUTM IB_PRE shram_preamp

* event time as a node, read back in .control
Vt0 T0N 0 {t0_ev}
Vts TSN 0 {encase > 0.5 ? 2u/200 : tr_sup/2000 + 0.01u}

.control
set num_threads=1
save i(Vmvi) i(Vhold) i(Vmr) xbias.su
* the settled ramp current is I_ref x 6 legs / 64 units: units_per_leg scales it to I_ref
set units_per_leg = "(64/6)"
* ---- case 1: supply ramp
let t0 = @Vt0[dc]
set t0v = "$&t0"
let tstop = t0 + 40u
let tmax = @Vts[dc]
let tm = tstop - 0.2u
tran 0.05u $&tstop 0 $&tmax
let iout = i(Vhold)
wrdata startup.dat iout
meas tran i_end find iout at=$&tm
meas tran su_end find xbias.su at=$&tm
meas tran ibvi_end find i(Vmvi) at=$&tm
let i_ua = i_end*1e6
let ibvi_ua = ibvi_end*1e6
echo "iramp_final_ua = $&i_ua"
echo "ib_vi_final_ua = $&ibvi_ua"
echo "su_end_v = $&su_end"
meas tran iref_end find i(Vmr) at=$&tm
let chk_case = 1
let chk_ir = i_end
let chk_iref = iref_end
let chk_ib = ibvi_end
let chk_su = su_end
let ratio = $units_per_leg * chk_ir / chk_iref
let ratio_err = abs(ratio - 1)
let ib_ua = chk_ib * 1e6
echo "check case $&chk_case: ramp current / (I_ref*6/64) = $&ratio, IB_VI $&ib_ua uA, SU $&chk_su V"
* a core still off (or wrong) at the end has not started within the record: the post step
* reports the record's length after the event as a lower bound of the start-up time
let state_ok = 1
if ratio_err > 0.03 or ib_ua < 1.5 or ib_ua > 2.6 or chk_su > 0.1
  echo "case $&chk_case settled into the wrong state"
  let state_ok = 0
end
set state_v = "$&state_ok"
setplot new
let t0w = $t0v
wrdata startup_t0.txt t0w
let okw = $state_v
wrdata startup_state.txt okw
* ---- case 2: supply up, EN rises
alterparam encase = 1
reset
let t0 = @Vt0[dc]
set t0v = "$&t0"
let tstop = t0 + 40u
let tmax = @Vts[dc]
let tm = tstop - 0.2u
tran 0.05u $&tstop 0 $&tmax
let iout = i(Vhold)
wrdata startup_en.dat iout
meas tran i_en_end find iout at=$&tm
* all outputs off while EN is low (1 us before the EN edge)
let toff = t0 - 1u
meas tran iramp_off find iout at=$&toff
meas tran ibvi_off find i(Vmvi) at=$&toff
let iramp_off_na = iramp_off*1e9
let ibvi_off_na = ibvi_off*1e9
echo "iramp_en_low_na = $&iramp_off_na"
echo "ib_vi_en_low_na = $&ibvi_off_na"
let i_en_ua = i_en_end*1e6
echo "iramp_en_final_ua = $&i_en_ua"
meas tran iref_en_end find i(Vmr) at=$&tm
meas tran ibvi_en_end find i(Vmvi) at=$&tm
meas tran su_en_end find xbias.su at=$&tm
let chk_case = 2
let chk_ir = i_en_end
let chk_iref = iref_en_end
let chk_ib = ibvi_en_end
let chk_su = su_en_end
let ratio = $units_per_leg * chk_ir / chk_iref
let ratio_err = abs(ratio - 1)
let ib_ua = chk_ib * 1e6
echo "check case $&chk_case: ramp current / (I_ref*6/64) = $&ratio, IB_VI $&ib_ua uA, SU $&chk_su V"
* a core still off (or wrong) at the end has not started within the record: the post step
* reports the record's length after the event as a lower bound of the start-up time
let state_ok = 1
if ratio_err > 0.03 or ib_ua < 1.5 or ib_ua > 2.6 or chk_su > 0.1
  echo "case $&chk_case settled into the wrong state"
  let state_ok = 0
end
set state_v = "$&state_ok"
setplot new
let t0w = $t0v
wrdata startup_en_t0.txt t0w
let okw = $state_v
wrdata startup_en_state.txt okw
.endc
.end
