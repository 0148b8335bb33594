* SHRAM track-and-hold bench: pedestal at VIN 0.1 / 0.35 / 0.6 V, droop over a 10-bit frame (46 us)
* with the input moved 0.5 V during hold (both directions), settling in an 8-bit track phase
* (28 clocks = 1.12 us) through 20 kOhm (both directions), and the VFS path of the mux.
* Figures in LSB10 = 0.5 V / 1024:
*   pedestal_var_lsb  max - min of (VH held - VIN) over VIN 0.1, 0.35, 0.6 V   (budget 0.2)
*   droop_lsb         largest |VH change| from 0.3 us after hold to 46 us later  (budget 0.25)
*   settle_err_lsb    largest |VH - VIN| at the end of a 1.12 us track after a 0.5 V step
*                     (budget 1 LSB10 = 0.25 LSB8)
* Sequence (us): track VIN 0.6 -> 0.1 until 5, hold; VIN -> 0.6 at 6; 8-bit track 51.5..52.62;
* long track until 58, hold; VIN -> 0.1 at 59; 8-bit track 104.5..105.62; VIN -> 0.35 at 106,
* track 106.5..111.5, hold; SELFS = 1, track 112..114, hold (VH must be VFS).

.include $ROOT/build/kitcells.spice
* Gear integration: trapezoidal rule rings on the hold node after the switch edges
.option method=gear

Vdda VDDA 0 {vdd}
Vccd VCCD 0 {vccd}
Vss VSSA 0 0

* VIN through 20 kOhm, VFS through 50 Ohm
Vin VINS 0 pwl(0 0.6 0.5u 0.6 0.501u 0.1 6u 0.1 6.001u 0.6 59u 0.6 59.001u 0.1 106u 0.1 106.001u 0.35)
Rin VINS VIN 20k
Vfs VFSS 0 0.6
Rfs VFSS VFS 50

* SMP and SELFS through kit buffers on VCCD, 0.2 ns edges at their inputs
Vsmp SMPI 0 pwl(0 {vccd} 5u {vccd} 5.0002u 0 51.5u 0 51.5002u {vccd} 52.62u {vccd} 52.6202u 0
+ 53u 0 53.0002u {vccd} 58u {vccd} 58.0002u 0 104.5u 0 104.5002u {vccd} 105.62u {vccd} 105.6202u 0
+ 106.5u 0 106.5002u {vccd} 111.5u {vccd} 111.5002u 0 112u 0 112.0002u {vccd} 114u {vccd} 114.0002u 0)
Vsel SELI 0 pwl(0 0 111.7u 0 111.7002u {vccd})
Xbs SMPI 0 0 VCCD VCCD SMP sky130_fd_sc_hd__buf_2
Xbf SELI 0 0 VCCD VCCD SELFS sky130_fd_sc_hd__buf_2

Xth VDDA VSSA VIN VFS SMP SELFS VH shram_th
* next stage, as in the macro: the hold-to-comparator wire (12 fF, netlist/shram_analog.spice) and the
* preamp's INM input; its INP (VRAMP) held at 0.35 V through 50 Ohm; IB_PRE from shram_bias (EN high)
Cw_vh VH VSSA 12f
Vrp VRPS 0 0.35
Rrp VRPS VRP 50
Ven ENI 0 {vccd}
Xben ENI 0 0 VCCD VCCD EN sky130_fd_sc_hd__buf_2
Xbias VDDA VSSA EN IB_VI IB_AUX IB_PRE shram_bias
XDVI IB_VI IB_VI 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX IB_AUX IB_AUX 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre VDDA VSSA VRP VH PO MO IB_PRE shram_preamp

.control
set num_threads=1
* ---- operating point in track at VIN = 0.6 V (the NMOS halves' weakest point): node voltages
op
echo "op: track, VIN = 0.6 V: VH $&v(VH) NX $&v(xth.nx) SMP $&v(SMP) SMPB $&v(xth.smpb)"
* ---- transient
save VH VIN
tran 1n 115u 0 10n
meas tran ped1 find v(VH) at=5.3u
meas tran h1b find v(VH) at=51.3u
meas tran s_up find v(VH) at=52.62u
meas tran ped3 find v(VH) at=58.3u
meas tran h3b find v(VH) at=104.3u
meas tran s_dn find v(VH) at=105.62u
meas tran ped2 find v(VH) at=111.8u
meas tran vfs_h find v(VH) at=114.3u
let lsb = 0.5/1024
let p1 = (ped1 - 0.1)/lsb
let p2 = (ped2 - 0.35)/lsb
let p3 = (ped3 - 0.6)/lsb
let d1 = abs(h1b - ped1)/lsb
let d2 = abs(h3b - ped3)/lsb
let su = abs(s_up - 0.6)/lsb
let sd = abs(s_dn - 0.1)/lsb
let pmax = max(max(p1, p2), p3)
let pmin = min(min(p1, p2), p3)
let pedestal_var_lsb = pmax - pmin
let droop_lsb = max(d1, d2)
let settle_err_lsb = max(su, sd)
let settle_err_lsb8 = settle_err_lsb/4
let vfs_err_lsb = (vfs_h - 0.6)/lsb
echo "pedestal_0p1_lsb = $&p1"
echo "pedestal_0p35_lsb = $&p2"
echo "pedestal_0p6_lsb = $&p3"
echo "pedestal_var_lsb = $&pedestal_var_lsb"
echo "droop_up_lsb = $&d1"
echo "droop_down_lsb = $&d2"
echo "droop_lsb = $&droop_lsb"
echo "settle_err_lsb = $&settle_err_lsb"
echo "settle_err_lsb8 = $&settle_err_lsb8"
echo "vfs_err_lsb = $&vfs_err_lsb"
.endc
.end
