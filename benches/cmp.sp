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
*               the trip strobe gives an interval (VRAMP - VH at the strobe before, VRAMP - VH at the
*               trip strobe]; eight runs whose reset opens 5 ns apart meet the strobe grid at eight
*               phases, and their intervals are intersected (to about 0.06 mV).  The first run strobes
*               from the ramp's start, as a conversion does; the other seven from 12 clocks before the
*               first run's trip, which saves time and changes no decision (VH is measured as it is)
*   vh_pull_mv  how far VH moves from 0.2 us after hold until the trip strobe (the preamp's input
*               charge and the strobes' kickback), which the converter sees as an offset too
*   delay_ns    SCLK rising to CMP rising (50 %) when the strobe comes with VRAMP - VH 0.5 mV past the
*               threshold: the strobes stop 3 clocks before and one strobe is placed at that instant
* The run stops if the preamp's input pair or tail leaves saturation at the trip (Vsd under 0.15 V; the
* pair's Vdsat is 0.11 V or less at every CI corner) or if a ramp run does not trip.
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/build/kitcells.spice
* mode8 = 1 runs the ramp in the 8-bit range (benches/model.py: the preamp's lag from the offsets at two
* ramp speeds); dlyrun = 0 leaves out the delay runs.  The rows use the 10-bit range with them.
.param cm=0.35 ph=0 tsk0=1.22u tk0=10u tk1=11u mode8=0
.csparam dlyrun = 1
.param tsmp=1.0u trst={1.2u + ph*5n}
* strobes: from tsk0 (on the grid 1.22 us + k * 40 ns) every clock until tk0, then (delay run) one at tk1
.param nst={floor((tk0 - tsk0)/40n)}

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

* controls through kit buffers on VCCD: EN high, SMP falls at tsmp, RST opens at trst, 10-bit (unless
* mode8 = 1), trim 128
Ven_s en_s 0 {vccd}
Vsmp_s smp_s 0 pwl(0 {vccd} {tsmp} {vccd} {tsmp + 0.2n} 0)
Vrst_s rst_s 0 pwl(0 {vccd} {trst} {vccd} {trst + 0.2n} 0)
Vlo_s lo_s 0 0
Vhi_s hi_s 0 {vccd}
Xben en_s vssa vssa vccd vccd en sky130_fd_sc_hd__buf_2
Xbsmp smp_s vssa vssa vccd vccd smp sky130_fd_sc_hd__buf_2
Xbsel lo_s vssa vssa vccd vccd selfs sky130_fd_sc_hd__buf_2
Xbrst rst_s vssa vssa vccd vccd rst sky130_fd_sc_hd__buf_2
Vm8_s m8_s 0 {vccd*mode8}
Xbm8 m8_s vssa vssa vccd vccd mode8 sky130_fd_sc_hd__buf_2
Xbt7 hi_s vssa vssa vccd vccd trim7 sky130_fd_sc_hd__buf_2
Xbt6 lo_s vssa vssa vccd vccd trim6 sky130_fd_sc_hd__buf_2
Xbt5 lo_s vssa vssa vccd vccd trim5 sky130_fd_sc_hd__buf_2
Xbt4 lo_s vssa vssa vccd vccd trim4 sky130_fd_sc_hd__buf_2
Xbt3 lo_s vssa vssa vccd vccd trim3 sky130_fd_sc_hd__buf_2
Xbt2 lo_s vssa vssa vccd vccd trim2 sky130_fd_sc_hd__buf_2
Xbt1 lo_s vssa vssa vccd vccd trim1 sky130_fd_sc_hd__buf_2
Xbt0 lo_s vssa vssa vccd vccd trim0 sky130_fd_sc_hd__buf_2
* SCLK: 25 MHz strobes with 0.2 ns edges from tsk0 (nst of them), then one at tk1; kit buffer
Vsa sk_a sk_m pulse(0 {vccd} {tsk0} 0.2n 0.2n 19.8n 40n {nst})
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
* VRAMP - VH as a node for the measures (drives nothing)
Bdiff dvh 0 v = v(vramp) - v(vh)

* The latch decides from a few mV at its input within a nanosecond: at ngspice's default reltol
* (1e-3) the decisions for inputs under about 6 mV at the latch (0.5 mV at the comparator's input)
* were numerical noise; 1e-4 resolves them (docs/design-notes.md)
.option reltol=1e-4
.control
set num_threads=1
save v(vramp) v(vh) v(sclk) v(cmp) v(vccd) v(dvh) v(xcmp.xpre.tail) v(xcmp.po) v(xcmp.mo)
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
  alterparam tsk0 = 1.22u
  alterparam tk0 = 10u
  alterparam tk1 = 11u
  set lo = -1
  set hi = 1
  set tend = 5.5u
  set tskv = 1.22e-6
  foreach ph 0 1 2 3 4 5 6 7
    alterparam ph = $ph
    reset
    tran 0.1n $tend 0 10n
    meas tran vhalf find v(vccd) at=1u
    let vth_ = vhalf/2
    * the trip: CMP rises after the ramp starts; the strobe that decided is the last one before it
    meas tran tcmp when v(cmp)=$&vth_ rise=1 td=1.25u
    let tsk0v = $tskv
    let nk = floor((tcmp - tsk0v)/40n)
    let tkg = tsk0v + nk*40n - 5n
    meas tran tk when v(sclk)=$&vth_ rise=1 td=$&tkg
    if tk < 1.5u or tk > tcmp
      echo "trip too early or strobe not found in ramp run $ph at $tag"
      quit 1
    end
    let tkp = tk - 40n
    meas tran vd find v(dvh) at=$&tk
    meas tran vdp find v(dvh) at=$&tkp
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
      meas tran vh0 find v(vh) at=1.2u
      meas tran vh1 find v(vh) at=$&tk
      let pull = (vh1 - vh0)*1e3
      echo "vh_pull_mv_$tag = $&pull"
      * headroom of the preamp at the trip (review D3)
      meas tran vtl find v(xcmp.xpre.tail) at=$&tk
      meas tran vpo find v(xcmp.po) at=$&tk
      meas tran vmo find v(xcmp.mo) at=$&tk
      meas tran vdd_ find v(vdda) at=$&tk
      let vsd1 = vtl - vmo
      let vsd2 = vtl - vpo
      let vsdt = vdd_ - vtl
      echo "op $tag at the trip: pair Vsd $&vsd1 $&vsd2 V, tail Vsd $&vsdt V"
      if vsd1 < 0.15 or vsd2 < 0.15 or vsdt < 0.15
        echo "op $tag: input pair or tail not saturated"
        quit 1
      end
      * later runs strobe from 12 clocks before this trip and stop 10 clocks after it
      let ts_ = tk - 12*40n - 0.1n
      set tsks = "$&ts_"
      let te_ = tk + 10*40n
      set tend = "$&te_"
      alterparam tsk0 = $tsks
      set tskv = "$&ts_"
      * the delay run: strobes stop 5 clocks before the trip
      let tk0n = tk - 200n
      set tk0s = "$&tk0n"
    end
  end
  if $lo > $hi
    echo "ramp runs disagree at $tag"
    quit 1
  end
  let offv = ($lo + $hi)/2
  let offm = offv*1e3
  echo "offset_mv_$tag = $&offm"
  * (vectors live in the plot of their run: carry the figures over in variables)
  let lvl = offv + 0.5e-3
  set lvls = "$&lvl"
  * delay run (phase 0): find where VRAMP - VH passes the threshold + 0.5 mV, then strobe once there
  if dlyrun = 0
    continue
  end
  alterparam ph = 0
  alterparam tk0 = $tk0s
  alterparam tk1 = 6u
  reset
  tran 0.1n $tend 0 10n
  meas tran tx when v(dvh)=$lvls rise=1 td=$tk0s
  set txs = "$&tx"
  alterparam tk1 = $txs
  reset
  tran 0.1n $tend 0 10n
  meas tran vhalf find v(vccd) at=1u
  let vth_ = vhalf/2
  let txm = $txs - 2n
  meas tran ts when v(sclk)=$&vth_ rise=1 td=$&txm
  meas tran q0 find v(cmp) at=$&txm
  meas tran tc when v(cmp)=$&vth_ rise=1 td=$&txm
  if q0 > vth_
    echo "CMP already high before the delay strobe at $tag"
    quit 1
  end
  let dly = (tc - ts)*1e9
  echo "delay_ns_$tag = $&dly"
  if dly > 40 or dly < 0
    echo "no decision within one clock at $tag"
    quit 1
  end
end
quit 0
.endc
.end
