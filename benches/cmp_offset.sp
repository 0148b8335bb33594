* cmp_offset: the comparator's input offset for the mismatch record (make mismatch; review F8), at
* input CM 0.35 V.  shram_cmp with IB_PRE from shram_bias; INM held at the CM through 50 Ohm onto the
* hold capacitor's value (three 29.9 um MIM plates as in shram_th); INP ramps from 15 mV below to 15 mV
* above at the 10-bit slope (12.2 V/ms) through 50 Ohm; strobes (SCLK) every 40 ns through a kit
* buffer, CMP loads a kit flip-flop.  The offset is VRAMP - VH at the trip strobe less half the ramp's
* travel in one clock (0.24 mV), the preamp's lag included, to within +-0.24 mV.
.option reltol=1e-4
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/build/kitcells.spice
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vh hsrc 0 0.35
Rh hsrc inm 50
XCH1 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
XCH2 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
XCH3 inm 0 sky130_fd_pr__cap_mim_m3_1 W=29.9 L=29.9 MF=1
Vr rsrc 0 pwl(0 0.335 0.2u 0.335 2.6587u 0.365)
Rr rsrc inp 50
Ven eni 0 {vccd}
Xben eni 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
Xbias vdda 0 en ib_vi ib_aux ib_pre shram_bias
XDVI ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAUX ib_aux ib_aux 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsk sk 0 pulse(0 {vccd} 0.1u 0.2n 0.2n 19.8n 40n)
Xbsk sk 0 0 vccd vccd sclk sky130_fd_sc_hd__buf_4
Xcmp vdda 0 inp inm sclk ib_pre cmp shram_cmp
Xffc sclk cmp vccd 0 0 vccd vccd ffc_q sky130_fd_sc_hd__dfrtn_1
Bdiff dvh 0 v = v(inp) - v(inm)
.control
set num_threads=1
save v(cmp) v(sclk) v(dvh)
tran 0.1n 2.7u 0 5n
meas tran vhalf max v(sclk)
let th = vhalf/2
meas tran tcmp when v(cmp)=$&th rise=1 td=0.25u
let nk = floor((tcmp - 0.1u)/40n)
let tkg = 0.1u + nk*40n - 5n
meas tran tk when v(sclk)=$&th rise=1 td=$&tkg
meas tran vd find v(dvh) at=$&tk
let offset_mv = (vd - 0.24e-3)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
