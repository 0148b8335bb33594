* shram_cmp block bench: offset, hold-node pull and SCLK-to-CMP delay at input CM 0.1, 0.35 and 0.6 V
* (review D3, F2).  The comparator sits as in the macro: INM is VH from shram_th holding (VIN through
* 20 kOhm, tracked, then held) with the hold-to-comparator wire; INP is VRAMP from the ramp core
* (shram_bias, shram_vi, shram_ramp at trim 128, 10-bit range) with its wire.  The bench's VZ reference
* sits 30 mV below the CM, so that the ramp starts 2.5 us before it reaches the held input: the preamp
* is driven hard at the start, as in a conversion, and passes through its linear range at the real
* 10-bit ramp speed, so its lag and the gate charge it pulls from VH are in the figures.
* SCLK (the gated strobe) comes through a kit buffer; CMP loads a kit negative-edge flip-flop on SCLK.
* Figures, for each CM (tag cm010, cm035, cm060):
*   offset_mv   the comparator's threshold in VRAMP - VH at the strobe, lag included: in each ramp run
*               the trip strobe gives an interval (its VRAMP - VH minus the ramp's travel in the clock
*               before, that value]; eight runs whose reset opens 5 ns apart meet the strobe grid at
*               eight phases, and their intervals are intersected (to about 0.06 mV)
*   vh_pull_mv  how far VH moves from 0.2 us after hold until the trip strobe (the preamp's input
*               charge and the strobes' kickback), which the converter sees as an offset too
*   delay_ns    SCLK rising to CMP rising (50 %) when the strobe comes with VRAMP - VH 0.5 mV past the
*               threshold: the strobes stop 3 clocks before and one strobe is placed at that instant
* The run stops if the preamp's input pair or tail leaves saturation at the trip (Vsd under 0.15 V; the
* pair's Vdsat is 0.11 V or less at every CI corner) or if a ramp run does not trip.
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/build/kitcells.spice
.param cm=0.35 ph=0 tk0=10u tk1=11u
.param tsmp=1.0u trst={1.2u + ph*5n}
* strobes: from 1.22 us every clock until tk0, then (delay run) one strobe at tk1
.param nst={floor((tk0 - 1.22u)/40n)}

Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vccd vccd 0 {vccd}
* references from the bench through 50 Ohm; VZ 30 mV below the CM
Vref vref_s 0 1.2
Rref vref_s vref 50
Vz vz_s 0 {cm - 0.03}
Rz vz_s vz 50
Vfs vfs_s 0 0.6
Rfs vfs_s vfs 50
* the input through 20 kOhm
Vin vin_s 0 {cm}
Rin vin_s vin 20k

* controls through kit buffers on VCCD: EN high, SMP falls at tsmp, RST opens at trst, 10-bit, trim 128
Ven_s en_s 0 {vccd}
Vsmp_s smp_s 0 pwl(0 {vccd} {tsmp} {vccd} {tsmp + 0.2n} 0)
Vrst_s rst_s 0 pwl(0 {vccd} {trst} {vccd} {trst + 0.2n} 0)
Vlo_s lo_s 0 0
Vhi_s hi_s 0 {vccd}
Xben en_s vssa vssa vccd vccd en sky130_fd_sc_hd__buf_2
Xbsmp smp_s vssa vssa vccd vccd smp sky130_fd_sc_hd__buf_2
Xbsel lo_s vssa vssa vccd vccd selfs sky130_fd_sc_hd__buf_2
Xbrst rst_s vssa vssa vccd vccd rst sky130_fd_sc_hd__buf_2
Xbm8 lo_s vssa vssa vccd vccd mode8 sky130_fd_sc_hd__buf_2
Xbt7 hi_s vssa vssa vccd vccd trim7 sky130_fd_sc_hd__buf_2
Xbt6 lo_s vssa vssa vccd vccd trim6 sky130_fd_sc_hd__buf_2
Xbt5 lo_s vssa vssa vccd vccd trim5 sky130_fd_sc_hd__buf_2
Xbt4 lo_s vssa vssa vccd vccd trim4 sky130_fd_sc_hd__buf_2
Xbt3 lo_s vssa vssa vccd vccd trim3 sky130_fd_sc_hd__buf_2
Xbt2 lo_s vssa vssa vccd vccd trim2 sky130_fd_sc_hd__buf_2
Xbt1 lo_s vssa vssa vccd vccd trim1 sky130_fd_sc_hd__buf_2
Xbt0 lo_s vssa vssa vccd vccd trim0 sky130_fd_sc_hd__buf_2
* SCLK: 25 MHz strobes with 0.2 ns edges from 1.22 us (nst of them), then one at tk1; kit buffer
Vsa sk_a sk_m pulse(0 {vccd} 1.22u 0.2n 0.2n 19.8n 40n {nst})
Vsb sk_m 0 pulse(0 {vccd} {tk1} 0.2n 0.2n 19.8n 40n 1)
Xbsk sk_a vssa vssa vccd vccd sclk sky130_fd_sc_hd__buf_4

* the blocks, wired as in netlist/shram_analog.spice
Xbias vdda vssa en ib_vi ib_aux ib_pre shram_bias
Xvi vdda vssa en vref vr pg ib_vi shram_vi
Xramp vdda vssa en pg vr vz ib_aux rst mode8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vramp shram_ramp
Xth vdda vssa vin vfs smp selfs vh shram_th
Xcmp vdda vssa vramp vh sclk ib_pre cmp shram_cmp
Cw_vramp vramp vssa 22f
Cw_vh vh vssa 12f
Cw_pg pg vssa 8f
Cw_vr vr vssa 8f
* CMP's load: the controller's capture flip-flop
Xffc sclk cmp vccd vssa vssa vccd vccd ffc_q sky130_fd_sc_hd__dfrtn_1

.control
set num_threads=1
save v(vramp) v(vh) v(sclk) v(cmp) v(vccd) v(xcmp.xpre.tail) v(xcmp.po) v(xcmp.mo)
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
  alterparam tk0 = 10u
  alterparam tk1 = 11u
  set lo = -1
  set hi = 1
  foreach ph 0 1 2 3 4 5 6 7
    alterparam ph = $ph
    reset
    tran 0.1n 5.5u 0 1n
    let vth_ = v(vccd)[0]/2
    * the trip: CMP rises (at the latch's decision) after the reset opened
    let y_ = v(cmp)
    let n_ = length(time)
    let n1_ = n_ - 1
    let n2_ = n_ - 2
    let tb_ = time[1,$&n1_]
    let hit_ = (y_[0,$&n2_] lt vth_) and (y_[1,$&n1_] ge vth_) and (tb_ ge 1.25u)
    if vecmax(hit_) le 0
      echo "no trip in ramp run $ph at $tag"
      quit 1
    end
    let tcmp = vecmin(tb_ + (1 - hit_)*1e3)
    * the strobe that made the decision: the last SCLK rising edge before the trip
    let y_ = v(sclk)
    let hit_ = (y_[0,$&n2_] lt vth_) and (y_[1,$&n1_] ge vth_) and (tb_ le tcmp)
    let tk = vecmax(tb_*hit_)
    if tk < 1.5u
      echo "trip too early in ramp run $ph at $tag"
      quit 1
    end
    * VRAMP - VH at that strobe and at the one before (linear interpolation)
    let d_ = v(vramp) - v(vh)
    let k_ = mean(time lt tk)*n_
    let km_ = k_ - 1
    let vd = d_[$&km_] + (tk - time[$&km_])*(d_[$&k_] - d_[$&km_])/(time[$&k_] - time[$&km_])
    let tkp = tk - 40n
    let k_ = mean(time lt tkp)*n_
    let km_ = k_ - 1
    let vdp = d_[$&km_] + (tkp - time[$&km_])*(d_[$&k_] - d_[$&km_])/(time[$&k_] - time[$&km_])
    let vdm = vd*1e3
    let vdpm = vdp*1e3
    echo "ramp run $ph at $tag: VRAMP - VH at the trip strobe $&vdm mV, at the strobe before $&vdpm mV"
    if vdp > $lo
      set lo = "$&vdp"
    end
    if vd < $hi
      set hi = "$&vd"
    end
    if $ph = 0
      * hold-node pull: VH at the trip strobe against VH 0.2 us after hold
      let th_ = 1.2u
      let k_ = mean(time lt th_)*n_
      let vh0 = v(vh)[$&k_]
      let k_ = mean(time lt tk)*n_
      let vh1 = v(vh)[$&k_]
      let pull = (vh1 - vh0)*1e3
      echo "vh_pull_mv_$tag = $&pull"
      * headroom of the preamp at the trip (review D3)
      let vsd1 = v(xcmp.xpre.tail)[$&k_] - v(xcmp.mo)[$&k_]
      let vsd2 = v(xcmp.xpre.tail)[$&k_] - v(xcmp.po)[$&k_]
      let vsdt = v(vdda)[0] - v(xcmp.xpre.tail)[$&k_]
      echo "op $tag at the trip: pair Vsd $&vsd1 $&vsd2 V, tail Vsd $&vsdt V"
      if vsd1 < 0.15 or vsd2 < 0.15 or vsdt < 0.15
        echo "op $tag: input pair or tail not saturated"
        quit 1
      end
      * the strobe for the delay run: 3 clocks of no strobes before it
      let tk0n = tk - 200n
      set tk0s = "$&tk0n"
    end
  end
  if $lo > $hi
    echo "ramp runs disagree at $tag"
    quit 1
  end
  let off = ($lo + $hi)/2*1e3
  echo "offset_mv_$tag = $&off"
  * delay run (phase 0): find where VRAMP - VH passes the threshold + 0.5 mV, strobe once there
  alterparam ph = 0
  alterparam tk0 = $tk0s
  alterparam tk1 = 5.4u
  reset
  tran 0.1n 5.5u 0 1n
  let d_ = v(vramp) - v(vh) - off*1e-3 - 0.5e-3
  let n_ = length(time)
  let n1_ = n_ - 1
  let n2_ = n_ - 2
  let tb_ = time[1,$&n1_]
  let hit_ = (d_[0,$&n2_] lt 0) and (d_[1,$&n1_] ge 0) and (tb_ ge $tk0s)
  if vecmax(hit_) le 0
    echo "the ramp does not pass the threshold at $tag"
    quit 1
  end
  let tx = vecmin(tb_ + (1 - hit_)*1e3)
  set txs = "$&tx"
  alterparam tk1 = $txs
  reset
  tran 0.1n 5.5u 0 1n
  let vth_ = v(vccd)[0]/2
  let n_ = length(time)
  let n1_ = n_ - 1
  let n2_ = n_ - 2
  let tb_ = time[1,$&n1_]
  let y_ = v(sclk)
  let hit_ = (y_[0,$&n2_] lt vth_) and (y_[1,$&n1_] ge vth_) and (tb_ ge $txs - 5n)
  let ts = vecmin(tb_ + (1 - hit_)*1e3)
  let y_ = v(cmp)
  let hit_ = (y_[0,$&n2_] lt vth_) and (y_[1,$&n1_] ge vth_) and (tb_ ge ts)
  if vecmax(hit_) le 0
    echo "no decision at the delay strobe at $tag"
    quit 1
  end
  let tc = vecmin(tb_ + (1 - hit_)*1e3)
  let k_ = mean(time lt ts)*n_
  let q0 = v(cmp)[$&k_]
  if q0 > vth_
    echo "CMP already high before the delay strobe at $tag"
    quit 1
  end
  let dly = (tc - ts)*1e9
  echo "delay_ns_$tag = $&dly"
  if dly > 40
    echo "no decision within one clock at $tag"
    quit 1
  end
end
quit 0
.endc
.end
