* shram_cmp input-referred noise: an estimate from .noise, since ngspice devices are silent in
* transient and it has no periodic noise analysis.
* Preamp: .noise of shram_preamp at input CM 0.35 V, loaded by the shram_latch input (in reset,
* CLK low) and the 4 fF wire loads of shram_cmp; INM through 50 Ohm onto the 3.3 pF MIM hold
* capacitor, INP through 50 Ohm.  The differential output noise is integrated from 1 Hz to 1 GHz
* (the preamp's own pole, about 5 MHz, bounds it) and referred to the input by the low-frequency
* gain: noise_pre_uv = onoise_total/A0 (ngspice integrates and gives rms volts).
* Latch: the StrongARM's input-referred noise is estimated from its integration phase,
*   vn^2 = 4 k T gamma / (gm * Tint), and gm * Tint = (gm/Id) * C * Vthr since Tint = C * Vthr / Id:
*   gm/Id about 7, C about 45 fF on DP/DM (36 fF MIM and the devices), Vthr about 1.0 V (DP/DM rise
*   until the cross-coupled PMOS turns on; tt Tint 2.0 ns, ff_hot 1.0 ns, ss_cold 4.6 ns in
*   benches/cmp.sp), gamma 1.3: 0.26 mV at tt, about 0.32 mV at ff_hot (105 C, Vthr about 0.8 V).
*   0.35 mV is used at every corner.
* IB_PRE comes from shram_bias (EN high through a kit buffer; its other outputs into NMOS diodes).
* It is divided by A0 and added in rms: noise_uv = sqrt(noise_pre_uv^2 + (0.35 mV/A0)^2).
.include $ROOT/build/kitcells.spice
.param cm=0.35
VDD vdda 0 {vdd}
VCCD vccd 0 {vccd}
* clock held low through the kit buffer: both latches in reset, inputs as the preamp sees them
VCK ck0 0 0
XCKB ck0 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
VH hsrc 0 {cm}
RH hsrc inm 50
XCH inm 0 sky130_fd_pr__cap_mim_m3_1 W=40.6 L=40.6 MF=1
VR rsrc 0 {cm} ac 1
RR rsrc inp 50
* bias: shram_bias, enabled; IB_VI and IB_AUX into NMOS diodes as in shram_vi and shram_ramp
VDDB vddb 0 {vdd}
VEN eni 0 {vccd}
XBEN eni 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBIAS vddb 0 en ib_vi ib_aux ib_pre_b shram_bias
* ammeter: IB_PRE, out of the preamp into the bias
VMIB ib_pre ib_pre_b 0
XDVI ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRE vdda 0 inp inm po mo ib_pre shram_preamp
XL1 vdda 0 po mo clk q1 shram_latch
Cw_po po 0 4f
Cw_mo mo 0 4f
.control
set num_threads=1
op
let ocm = (v(po)+v(mo))/2
let ibp = i(vmib)*1e6
echo "op: preamp output CM $&ocm V, IB_PRE $&ibp uA"
if ocm < 0.15 or ocm > 0.45 or ibp < 3.5 or ibp > 7
  echo "preamp operating point is wrong"
  quit 1
end
ac dec 20 1 1G
let a = mag(v(po)-v(mo))
let a0v = a[20]
set a0s = "$&a0v"
echo "gain_pre = $a0s"
if a0v < 5
  echo "preamp gain too low"
  quit 1
end
noise v(po,mo) VR dec 20 1 1G
setplot noise2
* ngspice gives the integrated noise as rms volts (sqrnoise unset)
let vnpre = onoise_total/$a0s
* latch term: 0.35 mV (see the header) divided by the preamp gain
let vnl = 0.35e-3/$a0s
let vn = sqrt(vnpre^2 + vnl^2)*1e6
let vnpreu = vnpre*1e6
let vnlu = vnl*1e6
echo "noise_pre_uv = $&vnpreu"
echo "noise_latch_uv = $&vnlu"
echo "noise_uv = $&vn"
quit 0
.endc
.end
