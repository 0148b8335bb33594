* cm_loop: return ratio of the preamp's common-mode feedback loop (review F9), at input CM 0.1, 0.35
* and 0.6 V.  The loop runs from the outputs through the CM sense resistors R1/R2 to VCS, through RCS
* to the CMFB pair's gate VCSG, to VCMFB and the NMOS loads, back to the outputs.  Tian's double
* injection (series 0 V source + shunt current source) sits between the labelled nets VCS and VCSG,
* across RCS: a resistor across an ideal voltage source changes no node voltage and, with the source
* at 0 V AC in the current injection, carries no AC current, so the probe measures the loop as if RCS
* were open; no device is altered (review F5).
* The preamp is loaded as in the macro: the latch's inputs (in reset, strobe low) and the 4 fF wires;
* INM through 50 Ohm onto the hold capacitor's value (three 29.9 um MIM plates, as in shram_th), INP
* through 50 Ohm; IB_PRE from shram_bias (EN high through a kit buffer).
* cm_loop_cm010, _cm035, _cm060 hold (f, re T, im T) for measure.py pm (the worst printed).
.include $ROOT/build/kitcells.spice
.param cm=0.35
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
* strobe held low through a kit buffer: the latch in reset, its inputs as the preamp sees them
Vck ck0 0 0
Xckb ck0 0 0 vccd vccd sclk sky130_fd_sc_hd__buf_2
Vh hsrc 0 {cm}
Rh hsrc inm 50
XCH1 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
XCH2 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
XCH3 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
Vr rsrc 0 {cm}
Rr rsrc inp 50
* bias: shram_bias, enabled; IB_VI and IB_AUX into NMOS diodes as in shram_vi and shram_ramp
Ven eni 0 {vccd}
Xben eni 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
Xbias vdda 0 en ib_vi ib_aux ib_pre shram_bias
XDVI ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre vdda 0 inp inm po mo ib_pre shram_preamp
Xl1 vdda 0 po mo sclk q1 shram_latch
Cw_po po 0 4f
Cw_mo mo 0 4f
* loop-break probe across RCS: x = VCSG (the CMFB pair's gate), y = VCS (the CM sense, driver side)
Vprb xpre.vcsg xpre.vcs dc 0 ac 0
Iprb 0 xpre.vcs dc 0 ac 0

.control
set num_threads=1
foreach c 0.10 0.35 0.60
  if $c = 0.10
    set tag = cm010
  end
  if $c = 0.35
    set tag = cm035
  end
  if $c = 0.60
    set tag = cm060
  end
  alterparam cm = $c
  reset
  op
  let ocm = (v(po) + v(mo))/2
  echo "op $tag: preamp output CM $&ocm V, VCMFB $&v(xpre.vcmfb) V"
  if ocm < 0.15 or ocm > 0.45
    echo "op $tag: the preamp's output CM is off"
    quit 1
  end
  * voltage injection
  alter @vprb[acmag] = 1
  alter @iprb[acmag] = 0
  ac dec 20 1 10g
  let tv = -v(xpre.vcs) / v(xpre.vcsg)
  set pv = $curplot
  * current injection
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 20 1 10g
  let ti = -(1 + i(vprb)) / i(vprb)
  let tv2 = {$pv}.tv
  * Tian / Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let t = (tv2 * ti - 1) / (tv2 + ti + 2)
  let t_re = real(t)
  let t_im = imag(t)
  let tdc = t_re[0]
  echo "cm_loop $tag: T at 1 Hz $&tdc"
  wrdata cm_loop_$tag t_re t_im
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 0
end
quit 0
.endc
.end
