v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_preamp: lvt PMOS-input preamp, NMOS loads with CMFB (output CM 0.25-0.33 V), gain 13-20, 38 uA plus the 5 uA of IB_PRE from VDDA} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=OUTM}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=IB_PRE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_PRE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IB_PRE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MB: bias diode, 5 uA pulled by shram_bias; unit of the mirrors, W/L=4 keeps IB_PRE above 0.75 V for the bias NMOS} 40 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MT L=1 W=24 nf=6 mult=1 ad=3.48 pd=25.74 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IB_PRE}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDDA}
T {MT: tail, six units of MB: 30 uA, the most the budget allows, for gm (noise); lvt, Vdsat 0.15 V under the 0.28 V left at CM 0.6 V, ss_cold 1.62 V} 460 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M1 L=1 W=120 nf=12 mult=1 ad=17.4 pd=123.48 as=17.4 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=OUTM}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VDDA}
T {M1: input pair, W/L=120: near weak inversion at 15 uA for gm (noise); L=1 for ro (gain) and Vsg; W*L=120 um2 for offset; bulk at VDDA raises Vsg so Vsd stays 0.15 V above Vdsat at CM 0.1 V ff_hot} 880 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M2 L=1 W=120 nf=12 mult=1 ad=17.4 pd=123.48 as=17.4 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDDA}
T {M2: input pair, matched to M1} 1300 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3 L=2 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=OUTM}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=VCMFB}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSSA}
T {M3: load, W/L=3: Vdsat 0.16-0.25 V, the lowest gm (load noise) that the 0.25-0.33 V output CM leaves room for; L=2 keeps its gate C small for the CMFB second pole} 1720 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=2 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=VCMFB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSSA}
T {M4: load, matched to M3} 2140 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=R1 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 lab=VCS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=VSSA}
T {R1: differential load and CM sense, about 110 kOhm each side: with ro of M2 M4 the gain is 13 to 20 (12.8 at CM 0.1 V ff_hot)} 40 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 260 0 0 {name=R2 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l28 lab=OUTM}
C {devices/lab_pin.sym} 420 290 0 0 {name=l29 lab=VCS}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=VSSA}
T {R2: matched to R1; their midpoint VCS is the output CM} 460 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 820 260 0 0 {name=l32 lab=IB_PRE}
C {devices/lab_pin.sym} 860 290 0 0 {name=l33 lab=CTAIL}
C {devices/lab_pin.sym} 860 260 0 0 {name=l34 lab=VDDA}
T {MC: CMFB tail, one unit of MB: 5 uA, for the gm of M8 that puts the CMFB second pole well above its unity gain} 880 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=M5 L=3 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l35 lab=CTAIL}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l36 lab=VCS}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l37 lab=CDUMP}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l38 lab=VDDA}
T {M5: CMFB pair, sense side; W/L=1/3 keeps its gm, hence the CM loop unity gain, low (CM step rings down by 0.2 a half period)} 1300 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=M6 L=3 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l39 lab=CTAIL}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l40 lab=VREF}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l41 lab=VCMFB}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l42 lab=VDDA}
T {M6: CMFB pair, reference side; a rising output CM steers current here and raises VCMFB} 1720 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l43 lab=CDUMP}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l44 lab=CDUMP}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l46 lab=VSSA}
T {M7: diode on the sense side, same as M8 so the CMFB pair sees equal drains} 2140 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l47 lab=VCMFB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l48 lab=VCMFB}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=VSSA}
T {M8: CMFB diode, 1/6 of a load: 2.5 uA, half the CMFB tail, sets the 15 uA of each load, so the CMFB pair balances} 40 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MR L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 400 520 0 0 {name=l52 lab=IB_PRE}
C {devices/lab_pin.sym} 440 550 0 0 {name=l53 lab=VREF}
C {devices/lab_pin.sym} 440 520 0 0 {name=l54 lab=VDDA}
T {MR: reference current, half a unit of MB: 2.5 uA} 460 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 520 0 0 {name=RR1 L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 490 0 0 {name=l55 lab=VREF}
C {devices/lab_pin.sym} 840 550 0 0 {name=l56 lab=VR1}
C {devices/lab_pin.sym} 820 520 0 0 {name=l57 lab=VSSA}
T {RR1: CM reference, 2 x 48 kOhm at 2.5 uA: VREF about 0.32 V at tt; it scales with IB_PRE, so the output CM spans 0.2-0.4 V over corners} 880 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 520 0 0 {name=RR2 L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 490 0 0 {name=l58 lab=VR1}
C {devices/lab_pin.sym} 1260 550 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l60 lab=VSSA}
T {RR2: second half of the CM reference resistor} 1300 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 520 0 0 {name=CO1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 490 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l62 lab=VSSA}
T {CO1: output cap, about 0.2 pF: bandwidth 9-13 MHz, which bounds the noise; lag 12-18 ns, 0.2 mV at 12 V/ms; CMFB dominant pole} 1720 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=CO2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l63 lab=OUTM}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l64 lab=VSSA}
T {CO2: matched to CO1} 2140 560 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 780 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 0 810 0 0 {name=l66 lab=VSSA}
T {Cw1: wire load, tail to the pair} 40 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 420 780 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 420 750 0 0 {name=l67 lab=OUTP}
C {devices/lab_pin.sym} 420 810 0 0 {name=l68 lab=VSSA}
T {Cw2: wire load, output routing in the cell} 460 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 840 780 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 840 750 0 0 {name=l69 lab=OUTM}
C {devices/lab_pin.sym} 840 810 0 0 {name=l70 lab=VSSA}
T {Cw3: wire load, output routing in the cell} 880 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 780 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l71 lab=VCMFB}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l72 lab=VSSA}
T {Cw4: wire load, CMFB gate line to the loads} 1300 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 1680 780 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l73 lab=VCS}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l74 lab=VSSA}
T {Cw5: wire load, CM sense} 1720 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 2100 780 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l75 lab=IB_PRE}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l76 lab=VSSA}
T {Cw6: wire load, mirror gate line} 2140 820 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l77 lab=VREF}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l78 lab=VSSA}
T {Cw7: wire load, CM reference} 40 1080 0 0 0.12 0.12 {}
C {devices/capa.sym} 420 1040 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l79 lab=CTAIL}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l80 lab=VSSA}
T {Cw8: wire load, CMFB tail} 460 1080 0 0 0.12 0.12 {}
