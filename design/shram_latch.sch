v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_latch: PMOS-input StrongARM (evaluates while CLK is high) and NOR SR latch holding Q through reset; Q = 1 when INP > INM} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CI1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSSA}
T {CI1: integration cap, about 35 fF: integration about 2 ns, so the latch noise stays near 0.25 mV} 40 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CI2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=DM}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 lab=VSSA}
T {CI2: matched to CI1} 460 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 860 30 0 0 {name=l7 lab=CLKB}
C {devices/lab_pin.sym} 860 0 0 0 {name=l8 lab=VDDA}
T {MI1: clock inverter, drives tail and four resets} 880 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l12 lab=VSSA}
T {MI2: clock inverter pull-down} 1300 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MT L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l15 lab=TL}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l16 lab=VDDA}
T {MT: tail switch, on while CLK is high; W/L=2 limits the evaluation current to about 50 uA so the input pair runs at low Vov} 1720 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l17 lab=TL}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l19 lab=DP}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l20 lab=VDDA}
T {M1: input pair, lvt for the 0.33 V input CM; W/L=11 for Vov near 0.2-0.3 V; offset and noise are divided by the preamp gain} 2140 40 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=TL}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=INM}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=DM}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=VDDA}
T {M2: input pair, matched to M1} 40 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 400 260 0 0 {name=l26 lab=OM}
C {devices/lab_pin.sym} 440 290 0 0 {name=l27 lab=OP}
C {devices/lab_pin.sym} 440 260 0 0 {name=l28 lab=VDDA}
T {M3: cross-coupled PMOS, regeneration} 460 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l29 lab=DM}
C {devices/lab_pin.sym} 820 260 0 0 {name=l30 lab=OP}
C {devices/lab_pin.sym} 860 290 0 0 {name=l31 lab=OM}
C {devices/lab_pin.sym} 860 260 0 0 {name=l32 lab=VDDA}
T {M4: cross-coupled PMOS, matched to M3} 880 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l33 lab=OP}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l34 lab=OM}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l36 lab=VSSA}
T {M5: cross-coupled NMOS, regeneration} 1300 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l37 lab=OM}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l38 lab=OP}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l40 lab=VSSA}
T {M6: cross-coupled NMOS, matched to M5} 1720 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l41 lab=DP}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l44 lab=VSSA}
T {MR1: reset of DP while CLK is low, minimum size} 2140 300 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l45 lab=DM}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=CLKB}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 20 520 0 0 {name=l48 lab=VSSA}
T {MR2: reset of DM} 40 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l49 lab=OP}
C {devices/lab_pin.sym} 400 520 0 0 {name=l50 lab=CLKB}
C {devices/lab_pin.sym} 440 550 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 440 520 0 0 {name=l52 lab=VSSA}
T {MR3: reset of OP} 460 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l53 lab=OM}
C {devices/lab_pin.sym} 820 520 0 0 {name=l54 lab=CLKB}
C {devices/lab_pin.sym} 860 550 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 860 520 0 0 {name=l56 lab=VSSA}
T {MR4: reset of OM} 880 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l59 lab=N1}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l60 lab=VDDA}
T {MP1: NOR SR latch, Q side: series PMOS} 1300 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l61 lab=N1}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l62 lab=QB}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l63 lab=QI}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l64 lab=VDDA}
T {MP2: NOR SR latch, Q side: series PMOS} 1720 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l65 lab=QI}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l66 lab=OP}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l68 lab=VSSA}
T {MN1: NOR SR latch: OP high resets QI} 2140 560 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l69 lab=QI}
C {devices/lab_pin.sym} -20 780 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 20 780 0 0 {name=l72 lab=VSSA}
T {MN2: NOR SR latch, hold} 40 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 400 780 0 0 {name=l74 lab=OM}
C {devices/lab_pin.sym} 440 810 0 0 {name=l75 lab=N2}
C {devices/lab_pin.sym} 440 780 0 0 {name=l76 lab=VDDA}
T {MP3: NOR SR latch, QB side: series PMOS} 460 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l77 lab=N2}
C {devices/lab_pin.sym} 820 780 0 0 {name=l78 lab=QI}
C {devices/lab_pin.sym} 860 810 0 0 {name=l79 lab=QB}
C {devices/lab_pin.sym} 860 780 0 0 {name=l80 lab=VDDA}
T {MP4: NOR SR latch, QB side: series PMOS} 880 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l82 lab=OM}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l84 lab=VSSA}
T {MN3: NOR SR latch: OM high clears QB, sets QI} 1300 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l86 lab=QI}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l88 lab=VSSA}
T {MN4: NOR SR latch, hold} 1720 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l92 lab=VDDA}
T {MO1: output inverter from QB, drives a flip-flop D input and wire} 2140 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MO2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l93 lab=Q}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l96 lab=VSSA}
T {MO2: output inverter pull-down} 40 1080 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l98 lab=QI}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l99 lab=QD}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l100 lab=VDDA}
T {MD1: dummy inverter on QI, loads it as MO1 MO2 load QB} 460 1080 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l101 lab=QD}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l102 lab=QI}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l104 lab=VSSA}
T {MD2: dummy inverter pull-down} 880 1080 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 1040 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} 1260 1010 0 0 {name=l105 lab=CLKB}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l106 lab=VSSA}
T {Cw1: wire load, local clock line} 1300 1080 0 0 0.12 0.12 {}
C {devices/capa.sym} 1680 1040 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 1680 1010 0 0 {name=l107 lab=TL}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l108 lab=VSSA}
T {Cw2: wire load, tail node} 1720 1080 0 0 0.12 0.12 {}
C {devices/capa.sym} 2100 1040 0 0 {name=Cw3 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 1010 0 0 {name=l109 lab=DP}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l110 lab=VSSA}
T {Cw3: wire load, integration node} 2140 1080 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1300 0 0 {name=Cw4 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l111 lab=DM}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l112 lab=VSSA}
T {Cw4: wire load, integration node} 40 1340 0 0 0.12 0.12 {}
C {devices/capa.sym} 420 1300 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l113 lab=OP}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l114 lab=VSSA}
T {Cw5: wire load, latch output to SR} 460 1340 0 0 0.12 0.12 {}
C {devices/capa.sym} 840 1300 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l115 lab=OM}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l116 lab=VSSA}
T {Cw6: wire load, latch output to SR} 880 1340 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 1300 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l117 lab=QI}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l118 lab=VSSA}
T {Cw7: wire load, SR node} 1300 1340 0 0 0.12 0.12 {}
C {devices/capa.sym} 1680 1300 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 1680 1330 0 0 {name=l120 lab=VSSA}
T {Cw8: wire load, SR node} 1720 1340 0 0 0.12 0.12 {}
C {devices/capa.sym} 2100 1300 0 0 {name=Cw9 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l121 lab=QD}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l122 lab=VSSA}
T {Cw9: wire load, dummy output} 2140 1340 0 0 0.12 0.12 {}
