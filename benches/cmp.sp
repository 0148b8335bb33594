* shram_cmp block bench: offset and CLK-to-CMP delay at input CM 0.1, 0.35 and 0.6 V (review D3)
* INP (VRAMP) ramps through the CM at 12 V/ms, the real 10-bit ramp speed, so the preamp's lag is in
* the offset; INM (VH) is held at the CM through 50 Ohm and the 3.3 pF MIM hold capacitor.  In each
* ramp run the trip strobe is the CLK rising edge before CMP rises: the threshold lies between
* (INP - INM at that strobe) minus the ramp travel in one clock (0.48 mV) and that value.  Eight ramp
* runs meet the strobe grid at phases 0.06 mV of ramp apart; the intersection of their intervals
* gives the offset to +-0.03 mV (offset_mv_*, its midpoint).  CMPF (falling edge) is read the same way.
* The delay run steps INP (at 0.14 us) from 3 mV below the CM to the threshold plus 0.5 mV (about
* 1 LSB10) while the clock pauses low (0.11-0.33 us), so the preamp has settled when the clock
* resumes; the first edges after the pause give the CLK-to-CMP and CLK-to-CMPF delays.
* Crossings and averages are taken with vector operations (linear interpolation between time points)
* rather than meas, so that the log prints the figures alone as name = value.
* CLK 25 MHz with 0.2 ns edges through a kit buffer on VCCD; CMP and CMPF each load a kit flip-flop.
* IB_PRE comes from shram_bias (EN high through a kit buffer), powered from its own {vdd} source so
* that idda_ua is the comparator's own current (it includes the 5 uA of IB_PRE); the bias's other two
* outputs go into kit NMOS diodes like those of shram_vi and shram_ramp.
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/build/kitcells.spice
.param cm=0.35 vstart=-3m vstop=3m tramp=0.5u tset=0.6u npa=1000 tdb=10u

VDD vdda 0 {vdd}
VCCD vccd 0 {vccd}
* clock: 25 MHz, 0.2 ns edges, first rising edge at 10 ns, through a kit buffer; in the delay run
* VCKA stops after npa pulses and VCKB resumes the clock at tdb
VCKA ck0 ckm PULSE(0 {vccd} 10n 0.2n 0.2n 19.8n 40n {npa})
VCKB ckm 0 PULSE(0 {vccd} {tdb} 0.2n 0.2n 19.8n 40n)
XCKB ck0 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
* held input VH: CM level through 50 Ohm onto the 3.3 pF MIM hold capacitor
VH hsrc 0 {cm}
RH hsrc inm 50
XCH inm 0 sky130_fd_pr__cap_mim_m3_1 W=40.6 L=40.6 MF=1
* ramp input VRAMP: CM + PWL from vstart to vstop in tramp from tset (the delay run: a 1 ns step), 50 Ohm
VR rsrc 0 {cm}
VRR rs2 rsrc PWL(0 {vstart} {tset} {vstart} {tset+tramp} {vstop})
RR rs2 inp 50
* bias: shram_bias, enabled; IB_VI and IB_AUX into NMOS diodes as in shram_vi and shram_ramp
VDDB vddb 0 {vdd}
VEN eni 0 {vccd}
XBEN eni 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBIAS vddb 0 en ib_vi ib_aux ib_pre_b shram_bias
* ammeter: IB_PRE, out of the preamp into the bias
VMIB ib_pre ib_pre_b 0
XDVI ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP vdda 0 inp inm clk ib_pre cmp cmpf shram_cmp
* next stage: one kit flip-flop D input on each output
XFF1 clk cmp 0 0 vccd vccd q1 sky130_fd_sc_hd__dfxtp_1
XFF2 clk cmpf 0 0 vccd vccd q2 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
* clock period 40 ns; ramp travel in one clock at 12 V/ms is 0.48 mV
set tclk = 40e-9
set travel = 0.48e-3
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
  alterparam vstart = -3m
  alterparam vstop = 3m
  alterparam tramp = 0.5u
  alterparam tset = 0.1u
  alterparam npa = 1000
  alterparam tdb = 10u
  reset
  * operating point of the preamp input pair, tail and load (review D3): Vsd against Vdsat
  op
  let vhh = v(vdda)/2
  set vh = "$&vhh"
  let m1vsg = @m.xcmp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let m1vsd = @m.xcmp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
  let m1sat = @m.xcmp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let m1id = abs(@m.xcmp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let m2vsd = @m.xcmp.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]
  let m2sat = @m.xcmp.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let mtvsd = @m.xcmp.xpre.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]
  let mtsat = @m.xcmp.xpre.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let m3vds = @m.xcmp.xpre.xm3.msky130_fd_pr__nfet_01v8[vds]
  let m3sat = @m.xcmp.xpre.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  let ocm = (v(xcmp.po)+v(xcmp.mo))/2
  let ibv = v(ib_pre)
  let ibp = i(vmib)*1e6
  echo "op $tag: M1 Vsg=$&m1vsg Vsd=$&m1vsd Vdsat=$&m1sat Id_uA=$&m1id | M2 Vsd=$&m2vsd Vdsat=$&m2sat | MT Vsd=$&mtvsd Vdsat=$&mtsat | M3 Vds=$&m3vds Vdsat=$&m3sat | out CM=$&ocm | IB_PRE $&ibp uA at $&ibv V"
  if ibp < 3.5 or ibp > 7
    echo "op $tag: shram_bias gives no IB_PRE"
    quit 1
  end
  if m1vsd < m1sat + 0.05 or m2vsd < m2sat + 0.05 or mtvsd < mtsat + 0.05
    echo "op $tag: input pair or tail not saturated"
    quit 1
  end
  * ramp runs: a coarse one over +-3 mV, then seven short ones that start 2.4 mV below its trip
  * interval (200 ns, five preamp time constants, so its lag has settled at the trip), each shifted
  * a further 0.06 mV, so the strobe grid meets the ramp at eight phases
  set lo = -1
  set hi = 1
  set lof = -1
  set hif = 1
  foreach ph 0 1 2 3 4 5 6 7
    if $ph = 0
      alterparam vstart = -3m
      alterparam vstop = 3m
      alterparam tramp = 0.5u
      alterparam tset = 0.1u
      set tstop = 0.65u
      set tmin = 0.1u
    else
      let vst = $lo - 2.4e-3 + $ph*0.06e-3
      set vsts = "$&vst"
      let vsp = vst + 4e-3
      set vsps = "$&vsp"
      alterparam vstart = $vsts
      alterparam vstop = $vsps
      alterparam tramp = 0.333u
      alterparam tset = 1n
      set tstop = 0.34u
      set tmin = 0.07u
    end
    reset
    tran 0.1n $tstop
    * crossings: job 1 CMP rises after 0.03 us, 2 CMPF rises after 0.03 us; then 3 CLK rises after
    * tcmp - 1 clock, 4 CLK falls after tcmpf - 1 clock (the strobes that made the decisions)
    foreach job 1 2 3 4
      if $job = 1
        set sig = "v(cmp)"
        set edge = 1
        let td_ = 0.03u
      end
      if $job = 2
        set sig = "v(cmpf)"
        set edge = 1
        let td_ = 0.03u
      end
      if $job = 3
        set sig = "v(clk)"
        set edge = 1
        let td_ = tcmp - $tclk
      end
      if $job = 4
        set sig = "v(clk)"
        set edge = -1
        let td_ = tcmpf - $tclk
      end
      * first pair of time points after td_ that brackets the threshold in the given direction
      let vh_ = $vh
      let y_ = $sig
      let n_ = length(time)
      let n1_ = n_ - 1
      let n2_ = n_ - 2
      let ya_ = y_[0,$&n2_]
      let yb_ = y_[1,$&n1_]
      let tb_ = time[1,$&n1_]
      if $edge > 0
        let hit_ = (ya_ lt vh_) and (yb_ ge vh_) and (tb_ ge td_)
      else
        let hit_ = (ya_ gt vh_) and (yb_ le vh_) and (tb_ ge td_)
      end
      let tx_ = -1
      if vecmax(hit_) > 0
        let t1_ = vecmin(tb_ + (1 - hit_)*1e3)
        let k_ = mean(time lt t1_)*n_
        let km_ = k_ - 1
        let tx_ = time[$&km_] + (vh_ - y_[$&km_])*(time[$&k_] - time[$&km_])/(y_[$&k_] - y_[$&km_])
      end
      if $job = 1
        let tcmp = tx_
      end
      if $job = 2
        let tcmpf = tx_
      end
      if $job = 3
        let tck = tx_
      end
      if $job = 4
        let tckf = tx_
      end
      if $job = 2
        if tcmp < 0 or tcmpf < 0
          echo "no trip in ramp run $ph at $tag"
          quit 1
        end
      end
    end
    if tck < $tmin or tckf < $tmin
      echo "trip too early in ramp run $ph at $tag"
      quit 1
    end
    * INP - INM at the two strobes
    let y_ = v(inp) - v(inm)
    let tq_ = tck
    let n_ = length(time)
    let k_ = mean(time lt tq_)*n_
    let km_ = k_ - 1
    let yq_ = y_[$&km_] + (tq_ - time[$&km_])*(y_[$&k_] - y_[$&km_])/(time[$&k_] - time[$&km_])
    let vd = yq_
    let tq_ = tckf
    let n_ = length(time)
    let k_ = mean(time lt tq_)*n_
    let km_ = k_ - 1
    let yq_ = y_[$&km_] + (tq_ - time[$&km_])*(y_[$&k_] - y_[$&km_])/(time[$&k_] - time[$&km_])
    let vdf = yq_
    if $ph = 0
      * supply current averaged over 0.05-0.65 us (trapezoids)
      let wa_ = 0.05u
      let wb_ = 0.65u
      let y_ = i(vdd)
      let n_ = length(time)
      let n1_ = n_ - 1
      let n2_ = n_ - 2
      let dt_ = time[1,$&n1_] - time[0,$&n2_]
      let ym_ = (y_[1,$&n1_] + y_[0,$&n2_])/2
      let in_ = (time[0,$&n2_] ge wa_) and (time[1,$&n1_] le wb_)
      let av_ = mean(dt_*ym_*in_)/mean(dt_*in_)
      let idda = -av_*1e6
      set iddas = "$&idda"
    end
    let vdl = vd - $travel
    let vdfl = vdf - $travel
    if vdl > $lo
      set lo = "$&vdl"
    end
    if vd < $hi
      set hi = "$&vd"
    end
    if vdfl > $lof
      set lof = "$&vdfl"
    end
    if vdf < $hif
      set hif = "$&vdf"
    end
  end
  if $lo > $hi or $lof > $hif
    echo "ramp runs disagree at $tag"
    quit 1
  end
  let off = ($lo + $hi)/2*1e3
  let offf = ($lof + $hif)/2*1e3
  echo "offset_mv_$tag = $&off"
  echo "offsetf_mv_$tag = $&offf"
  echo "idda_ua_$tag = $iddas"
  * delay run: step from 3 mV below the CM to 0.5 mV above the threshold, clock paused
  let vs = off*1e-3 + 0.5e-3
  set vstp = "$&vs"
  alterparam vstart = -3m
  alterparam vstop = $vstp
  alterparam tramp = 1n
  alterparam tset = 0.14u
  alterparam npa = 3
  alterparam tdb = 0.33u
  reset
  tran 0.1n 0.4u
  * CMP and CMPF before the clock resumes, then the first edges after 0.32 us: job 1 CLK rises,
  * 2 CLK falls, 3 CMP rises, 4 CMPF rises
  let y_ = v(cmp)
  let tq_ = 0.32u
  let n_ = length(time)
  let k_ = mean(time lt tq_)*n_
  let km_ = k_ - 1
  let yq_ = y_[$&km_] + (tq_ - time[$&km_])*(y_[$&k_] - y_[$&km_])/(time[$&k_] - time[$&km_])
  let qpre = yq_
  let y_ = v(cmpf)
  let n_ = length(time)
  let k_ = mean(time lt tq_)*n_
  let km_ = k_ - 1
  let yq_ = y_[$&km_] + (tq_ - time[$&km_])*(y_[$&k_] - y_[$&km_])/(time[$&k_] - time[$&km_])
  let qfpre = yq_
  foreach job 1 2 3 4
    let td_ = 0.32u
    set edge = 1
    if $job = 1
      set sig = "v(clk)"
    end
    if $job = 2
      set sig = "v(clk)"
      set edge = -1
    end
    if $job = 3
      set sig = "v(cmp)"
    end
    if $job = 4
      set sig = "v(cmpf)"
    end
    * first pair of time points after td_ that brackets the threshold in the given direction
    let vh_ = $vh
    let y_ = $sig
    let n_ = length(time)
    let n1_ = n_ - 1
    let n2_ = n_ - 2
    let ya_ = y_[0,$&n2_]
    let yb_ = y_[1,$&n1_]
    let tb_ = time[1,$&n1_]
    if $edge > 0
      let hit_ = (ya_ lt vh_) and (yb_ ge vh_) and (tb_ ge td_)
    else
      let hit_ = (ya_ gt vh_) and (yb_ le vh_) and (tb_ ge td_)
    end
    let tx_ = -1
    if vecmax(hit_) > 0
      let t1_ = vecmin(tb_ + (1 - hit_)*1e3)
      let k_ = mean(time lt t1_)*n_
      let km_ = k_ - 1
      let tx_ = time[$&km_] + (vh_ - y_[$&km_])*(time[$&k_] - time[$&km_])/(y_[$&k_] - y_[$&km_])
    end
    if $job = 1
      let tk2 = tx_
    end
    if $job = 2
      let tkf2 = tx_
    end
    if $job = 3
      let td2 = tx_
    end
    if $job = 4
      let tdf2 = tx_
    end
  end
  if td2 < 0 or tdf2 < 0 or tk2 < 0 or tkf2 < 0
    echo "no decision after the step at $tag"
    quit 1
  end
  let dly = (td2 - tk2)*1e9
  let dlyf = (tdf2 - tkf2)*1e9
  echo "delay_ns_$tag = $&dly"
  echo "delayf_ns_$tag = $&dlyf"
  if qpre > $vh or qfpre > $vh
    echo "CMP or CMPF not low before the delay step at $tag"
    quit 1
  end
  if dly > 40 or dly < 0 or dlyf > 40 or dlyf < 0
    echo "no decision within one clock at $tag"
    quit 1
  end
end
quit 0
.endc
.end
