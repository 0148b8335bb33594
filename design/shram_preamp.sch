v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_preamp: lvt PMOS-input preamp, NMOS loads with CMFB, output CM set by VREF = VDDA/6 from a resistor divider (no IB_PRE in it); 12 um2 input pair and an output clamp, so the load on VRAMP stays 20-30 fF and nearly flat over the ramp; gain 9-15; about 43 uA from VDDA with the 5 uA of IB_PRE} 0 -400 0 0 0.4 0.4 {}
T {Typed out by design/gen/gen_cmp.py from its device list; edit the script, not this file.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -600 -220 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=OUTM}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=IB_PRE}
T {bias: IB_PRE (5 uA pulled by shram_bias) into a PMOS diode; the tail and the CMFB tail mirror it} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_PRE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB_PRE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MB: bias diode, the mirror unit; W/L=4 keeps IB_PRE above 0.75 V for the bias NMOS; L=2 as MT and MC} 50 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MT L=2 W=48 nf=6 mult=1 ad=6.96 pd=49.74 as=9.28 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB_PRE}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
T {MT: tail, six units of MB: 30 uA, the most the budget allows, for the pair gm (noise); Vdsat 0.15 V under the 0.24 V left at CM 0.6 V, ss_cold 1.62 V; L=2 for ro, so the tail current holds over the input CM} 450 -45 0 0 0.12 0.12 {}
T {input pair, loads, differential load, output clamp, output caps} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=OUTM}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDDA}
T {M1: input pair (INP = VRAMP), 24/0.5: gate area 12 um2, so its gate charge, which moves with the pair state, is 20-30 fF against the 14.75 pF ramp cap (the former 120 um2 pair changed the ramp slope 3.6 %); W/L=48 in four fingers for gm at 15 uA (noise); its Vsg, 0.5-0.8 V, keeps it saturated at CM 0.1 V ff_hot} 50 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 420 430 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 420 400 0 0 {name=l16 lab=VDDA}
T {M2: input pair (INM = VH), matched to M1, four fingers} 450 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=4 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 lab=OUTM}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=VCMFB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 lab=VSSA}
T {M3: load, 12/4: Vdsat about 0.19 V at 15 uA, the lowest gm (load noise) the 0.27 V output CM allows; L=4 for ro (gain)} 850 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M4 L=4 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l22 lab=VCMFB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l24 lab=VSSA}
T {M4: load, matched to M3} 1250 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 400 0 0 {name=R1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l26 lab=VCS}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l27 lab=VSSA}
T {R1: differential load and CM sense, 300 um (about 279 kOhm): with ro of M1 and M3 the gain is 11-16} 1650 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 400 0 0 {name=R2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l28 lab=OUTM}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l29 lab=VCS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l30 lab=VSSA}
T {R2: matched to R1; their midpoint VCS is the output CM} 2050 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MK1 L=0.15 W=45 nf=6 mult=1 ad=6.525 pd=46.74 as=8.7 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 lab=OUTM}
C {devices/lab_pin.sym} -20 560 0 0 {name=l32 lab=OUTM}
C {devices/lab_pin.sym} 20 590 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 20 560 0 0 {name=l34 lab=VSSA}
T {MK1: output clamp, lvt NMOS diode OUTM to OUTP, 45/0.15 in six fingers: passes the excess of the tail current when VRAMP is far below VH, so OUTM stays under TAIL - Vdsat and M1 does not go into triode (its Cgd would load VRAMP by a level-dependent 40 fF at ff_hot); wide for the 15 uA it passes at ff_hot with under 0.45 V; off near balance} 50 515 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MK2 L=0.15 W=45 nf=6 mult=1 ad=6.525 pd=46.74 as=8.7 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 380 560 0 0 {name=l36 lab=OUTP}
C {devices/lab_pin.sym} 420 590 0 0 {name=l37 lab=OUTM}
C {devices/lab_pin.sym} 420 560 0 0 {name=l38 lab=VSSA}
T {MK2: output clamp, OUTP to OUTM, matched to MK1} 450 515 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 560 0 0 {name=CO1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 530 0 0 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 800 590 0 0 {name=l40 lab=VSSA}
T {CO1: output cap, 12x12 um (about 0.3 pF): time constant 15-36 ns over corners, which bounds the noise (<= 87 uV); its lag is 0.2-0.4 mV at the 10-bit slope and varies by <= 0.06 mV over CM 0.1-0.6 V (ro of M1); CMFB dominant pole} 850 515 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=CO2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l41 lab=OUTM}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l42 lab=VSSA}
T {CO2: matched to CO1} 1250 515 0 0 0.12 0.12 {}
T {CMFB: PMOS pair compares VCS with VREF; VCMFB sets the loads} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MC L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=IB_PRE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l45 lab=CTAIL}
C {devices/lab_pin.sym} 20 800 0 0 {name=l46 lab=VDDA}
T {MC: CMFB tail, one unit of MB: 5 uA} 50 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l47 lab=CTAIL}
C {devices/lab_pin.sym} 380 800 0 0 {name=l48 lab=VCSG}
C {devices/lab_pin.sym} 420 830 0 0 {name=l49 lab=CDUMP}
C {devices/lab_pin.sym} 420 800 0 0 {name=l50 lab=VDDA}
T {M5: CMFB pair, sense side; W/L=1/2: gm low against the pole of the load gates (CM step rings down by 0.25 a half period), Vov high enough to steer most of the CMFB tail when the output CM rises by 0.1 V} 450 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 800 0 0 {name=RCS L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l51 lab=VCSG}
C {devices/lab_pin.sym} 800 830 0 0 {name=l52 lab=VCS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l53 lab=VSSA}
T {RCS: 5 um of high_po (~5 kOhm) into the M5 gate, pole above 1 GHz; VCS and VCSG are where the cm_loop bench opens the CM loop} 850 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l54 lab=CTAIL}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l55 lab=VREF}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l56 lab=VCMFB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l57 lab=VDDA}
T {M6: CMFB pair, reference side; a rising output CM steers current here and raises VCMFB} 1250 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l58 lab=CDUMP}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l59 lab=CDUMP}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l60 lab=VSSA}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l61 lab=VSSA}
T {M7: diode on the sense side, same as M8 so the CMFB pair sees equal drains} 1650 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M8 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l62 lab=VCMFB}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l63 lab=VCMFB}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l64 lab=VSSA}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l65 lab=VSSA}
T {M8: CMFB diode, 1/6 of a load at the same L (mirror ratio holds over corners): 2.5 uA, half the CMFB tail, sets the 15 uA of each load} 2050 755 0 0 0.12 0.12 {}
T {CM reference VREF = VDDA/6 from a res_high_po divider: no IB_PRE in it, so the output CM holds over corners} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RD1 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l67 lab=VD1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l68 lab=VSSA}
T {RD1..RD6: 6 equal segments of 170 um, about 0.95 MOhm in all: VREF = VDDA/6 = 0.30 V at 1.8 V (0.27-0.33 V over the supply range) for 1.9 uA} 50 1155 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1200 0 0 {name=RD2 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l69 lab=VD1}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l70 lab=VD2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1200 0 0 {name=RD3 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l72 lab=VD2}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l73 lab=VD3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RD4 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l75 lab=VD3}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l76 lab=VD4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l77 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1200 0 0 {name=RD5 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l78 lab=VD4}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l79 lab=VREF}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1200 0 0 {name=RD6 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l81 lab=VREF}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l82 lab=VSSA}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l83 lab=VSSA}
T {estimated wire loads} 0 1520 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l84 lab=TAIL}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l85 lab=VSSA}
T {Cw1: wire load, tail to the pair} 50 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 1600 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l87 lab=VSSA}
T {Cw2: wire load, output routing in the cell} 450 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 1600 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l88 lab=OUTM}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l89 lab=VSSA}
T {Cw3: wire load, output routing in the cell} 850 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 1600 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l90 lab=VCMFB}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l91 lab=VSSA}
T {Cw4: wire load, CMFB gate line to the loads} 1250 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 1600 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l92 lab=VCS}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l93 lab=VSSA}
T {Cw5: wire load, CM sense} 1650 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 2000 1600 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l94 lab=IB_PRE}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l95 lab=VSSA}
T {Cw6: wire load, mirror gate line} 2050 1555 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1760 0 0 {name=Cw7 m=1 value=2f}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l96 lab=VREF}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l97 lab=VSSA}
T {Cw7: wire load, CM reference} 50 1715 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 1760 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l98 lab=CTAIL}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l99 lab=VSSA}
T {Cw8: wire load, CMFB tail} 450 1715 0 0 0.12 0.12 {}
