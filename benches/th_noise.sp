* th_noise: noise that shram_th holds on VH (kT/C of the hold node), an estimate from .noise
* shram_th tracking VIN = 0.35 V through 20 kOhm (SMP high, SELFS low), VH loaded by the preamp's INM and
* its 12 fF wire as in th.sp.  The noise on VH while tracking is what SMP falling freezes on the hold
* capacitor: the output noise at VH is integrated from 1 Hz to 10 GHz (the node's pole, about 1.5 MHz
* with 20 kOhm and 5.4 pF, lies four decades inside the band, so less than 0.1 % of it is left out);
* ngspice gives the integral as rms volts: th_noise_uv (budget 40 uV, architecture section 4).
* Sanity check: for a passive RC network in equilibrium the noise on a node is kT over its capacitance
* to ground, whatever the resistances (20 kOhm, the switch, the mux), so th_noise_uv must lie close to
* sqrt(kT/C_VH), about 28 uV at 27 C with 5.4 pF.  C_VH is measured in the run (a 1 A AC current into
* VH in track at 1 MHz: C = Im(Y)/w, preamp input and wire included) and th_ktc_uv printed; a result
* more than 20 % off it means the noise analysis is wrong (noiseless resistors, a broken solver): the
* run fails.  Not included: the sampling switch's charge injection, a pedestal (th.sp), not a noise.
.include $ROOT/build/kitcells.spice

Vdda VDDA 0 {vdd}
Vccd VCCD 0 {vccd}
Vss VSSA 0 0

* VIN through 20 kOhm (the source resistance the macro is specified for; its noise is sampled too),
* VFS through 50 Ohm; the level does not set kT/C, mid-range is taken
Vin VINS 0 0.35 ac 1
Rin VINS VIN 20k
Vfs VFSS 0 0.6
Rfs VFSS VFS 50

* SMP high (track) and SELFS low through kit buffers on VCCD
Vsmp SMPI 0 {vccd}
Vsel SELI 0 0
Xbs SMPI 0 0 VCCD VCCD SMP sky130_fd_sc_hd__buf_2
Xbf SELI 0 0 VCCD VCCD SELFS sky130_fd_sc_hd__buf_2

Xth VDDA VSSA VIN VFS SMP SELFS VH shram_th
* next stage, as in th.sp: the 12 fF hold-to-comparator wire and the preamp's INM input; its INP held
* at 0.35 V through 50 Ohm; IB_PRE from shram_bias (EN high), IB_VI and IB_AUX into NMOS diodes
Cw_vh VH VSSA 12f
Vrp VRPS 0 0.35
Rrp VRPS VRP 50
Ven ENI 0 {vccd}
Xben ENI 0 0 VCCD VCCD EN sky130_fd_sc_hd__buf_2
Xbias VDDA VSSA EN IB_VI IB_AUX IB_PRE shram_bias
XDVI IB_VI IB_VI 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX IB_AUX IB_AUX 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre VDDA VSSA VRP VH PO MO IB_PRE shram_preamp

* AC current into VH for C_VH, off (ac 0) during .noise; a current source makes no noise
Ick 0 VH dc 0 ac 0
* the simulation temperature as a voltage, in K, for kT (a behavioural source makes no noise)
Btk TK 0 V = temper + 273.15

* KLU breaks .noise: the default sparse solver
.option sparse

.control
set num_threads=1
op
let trk_err = abs(v(VH) - v(VIN))
echo "op: track, VIN $&v(VIN) V: VH $&v(VH) SMP $&v(SMP) SELFS $&v(SELFS) T $&v(TK) K"
if trk_err > 0.002
  echo "op: VH is $&trk_err V off VIN: not tracking"
  quit 1
end
let tk = v(TK)
set tks = "$&tk"
noise v(VH) vin dec 20 1 10g
setplot noise1
let nf = length(onoise_spectrum)
if nf < 201
  echo "noise: $&nf points, not the 201 of 1 Hz..10 GHz"
  quit 1
end
setplot noise2
let th_noise_uv = onoise_total*1e6
set nuv = "$&th_noise_uv"
* C_VH from the admittance at VH, VIN's source quiet
alter @vin[acmag] = 0
alter @ick[acmag] = 1
ac lin 1 1meg 1meg
let c_vh = imag(1/v(VH))/(2*pi*1e6)
let c_vh_pf = c_vh*1e12
let th_ktc_uv = sqrt(1.380649e-23*$tks/c_vh)*1e6
let ratio = $nuv/th_ktc_uv
echo "c_vh_pf = $&c_vh_pf"
echo "th_ktc_uv = $&th_ktc_uv"
echo "th_noise_uv = $nuv"
if ratio < 0.8 or ratio > 1.2
  echo "th_noise_uv is $&ratio times sqrt(kT/C_VH): the noise analysis is wrong"
  quit 1
end
quit 0
.endc
.end
