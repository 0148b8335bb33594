v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_latch: PMOS-input StrongARM (evaluates while CLK is high) and NOR SR latch holding Q through reset; Q = 1 when INP > INM} 0 -400 0 0 0.4 0.4 {}
T {Typed out by design/gen/gen_cmp.py from its device list; edit the script, not this file.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=Q}
T {StrongARM: clock inverter, tail, input pair, integration caps, cross-coupled pair, resets} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CI1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSSA}
T {CI1: integration cap, about 35 fF: integration about 2 ns, so the latch noise stays near 0.25 mV} 50 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CI2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=DM}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=VSSA}
T {CI2: matched to CI1} 450 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=CLKB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=VDDA}
T {MI1: clock inverter, drives tail and four resets} 850 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSSA}
T {MI2: clock inverter pull-down} 1250 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=TL}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=VDDA}
T {MT: tail switch, on while CLK is high; 2/0.15 pulls TL up at once, so DP/DM rise ahead of OP/OM and the cross-coupled pairs regenerate within 1.3 ns from 0.3 mV (a 1/0.5 tail left both outputs near 0.8 V until the reset for inputs of a few mV)} 1650 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=TL}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=DP}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDDA}
T {M1: input pair, lvt for the 0.25 V input CM; W/L=11 for Vov near 0.2-0.3 V; offset and noise are divided by the preamp gain} 2050 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l21 lab=TL}
C {devices/lab_pin.sym} -20 160 0 0 {name=l22 lab=INM}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 lab=DM}
C {devices/lab_pin.sym} 20 160 0 0 {name=l24 lab=VDDA}
T {M2: input pair, matched to M1} 50 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 380 160 0 0 {name=l26 lab=OM}
C {devices/lab_pin.sym} 420 190 0 0 {name=l27 lab=OP}
C {devices/lab_pin.sym} 420 160 0 0 {name=l28 lab=VDDA}
T {M3: cross-coupled PMOS, regeneration} 450 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l29 lab=DM}
C {devices/lab_pin.sym} 780 160 0 0 {name=l30 lab=OP}
C {devices/lab_pin.sym} 820 190 0 0 {name=l31 lab=OM}
C {devices/lab_pin.sym} 820 160 0 0 {name=l32 lab=VDDA}
T {M4: cross-coupled PMOS, matched to M3} 850 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l33 lab=OP}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 lab=OM}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l36 lab=VSSA}
T {M5: cross-coupled NMOS, regeneration} 1250 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l37 lab=OM}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l38 lab=OP}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l40 lab=VSSA}
T {M6: cross-coupled NMOS, matched to M5} 1650 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l41 lab=DP}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l44 lab=VSSA}
T {MR1: reset of DP while CLK is low, minimum size} 2050 115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l45 lab=DM}
C {devices/lab_pin.sym} -20 320 0 0 {name=l46 lab=CLKB}
C {devices/lab_pin.sym} 20 350 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 20 320 0 0 {name=l48 lab=VSSA}
T {MR2: reset of DM} 50 275 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l49 lab=OP}
C {devices/lab_pin.sym} 380 320 0 0 {name=l50 lab=CLKB}
C {devices/lab_pin.sym} 420 350 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 420 320 0 0 {name=l52 lab=VSSA}
T {MR3: reset of OP} 450 275 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l53 lab=OM}
C {devices/lab_pin.sym} 780 320 0 0 {name=l54 lab=CLKB}
C {devices/lab_pin.sym} 820 350 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 820 320 0 0 {name=l56 lab=VSSA}
T {MR4: reset of OM} 850 275 0 0 0.12 0.12 {}
T {NOR SR latch and output inverter: Q holds the decision through reset} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=N1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 lab=VDDA}
T {MP1: NOR SR latch, Q side: series PMOS} 50 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l61 lab=N1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l62 lab=QB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l63 lab=QI}
C {devices/lab_pin.sym} 420 600 0 0 {name=l64 lab=VDDA}
T {MP2: NOR SR latch, Q side: series PMOS} 450 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 lab=QI}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 lab=OP}
C {devices/lab_pin.sym} 820 630 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 lab=VSSA}
T {MN1: NOR SR latch: OP high resets QI} 850 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l69 lab=QI}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l72 lab=VSSA}
T {MN2: NOR SR latch, hold} 1250 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l74 lab=OM}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l75 lab=N2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l76 lab=VDDA}
T {MP3: NOR SR latch, QB side: series PMOS} 1650 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l77 lab=N2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l78 lab=QI}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l79 lab=QB}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l80 lab=VDDA}
T {MP4: NOR SR latch, QB side: series PMOS} 2050 555 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} -20 760 0 0 {name=l82 lab=OM}
C {devices/lab_pin.sym} 20 790 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 20 760 0 0 {name=l84 lab=VSSA}
T {MN3: NOR SR latch: OM high clears QB, sets QI} 50 715 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 380 760 0 0 {name=l86 lab=QI}
C {devices/lab_pin.sym} 420 790 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 420 760 0 0 {name=l88 lab=VSSA}
T {MN4: NOR SR latch, hold} 450 715 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 760 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 780 760 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 820 790 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 820 760 0 0 {name=l92 lab=VDDA}
T {MO1: output inverter from QB, drives a flip-flop D input and wire} 850 715 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MO2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l93 lab=Q}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l96 lab=VSSA}
T {MO2: output inverter pull-down} 1250 715 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l98 lab=QI}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l99 lab=QD}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l100 lab=VDDA}
T {MD1: dummy inverter on QI, loads it as MO1 MO2 load QB} 1650 715 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l101 lab=QD}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l102 lab=QI}
C {devices/lab_pin.sym} 2020 790 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 2020 760 0 0 {name=l104 lab=VSSA}
T {MD2: dummy inverter pull-down} 2050 715 0 0 0.12 0.12 {}
T {estimated wire loads} 0 920 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l105 lab=CLKB}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l106 lab=VSSA}
T {Cw1: wire load, local clock line} 50 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 1000 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 400 970 0 0 {name=l107 lab=TL}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l108 lab=VSSA}
T {Cw2: wire load, tail node} 450 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 1000 0 0 {name=Cw3 m=1 value=0.5f}
C {devices/lab_pin.sym} 800 970 0 0 {name=l109 lab=DP}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l110 lab=VSSA}
T {Cw3: wire load, integration node} 850 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw4 m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l111 lab=DM}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l112 lab=VSSA}
T {Cw4: wire load, integration node} 1250 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 1000 0 0 {name=Cw5 m=1 value=1f}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l113 lab=OP}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l114 lab=VSSA}
T {Cw5: wire load, latch output to SR} 1650 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 2000 1000 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l115 lab=OM}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l116 lab=VSSA}
T {Cw6: wire load, latch output to SR} 2050 955 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1160 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l117 lab=QI}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l118 lab=VSSA}
T {Cw7: wire load, SR node} 50 1115 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 1160 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 400 1190 0 0 {name=l120 lab=VSSA}
T {Cw8: wire load, SR node} 450 1115 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 1160 0 0 {name=Cw9 m=1 value=0.5f}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l121 lab=QD}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l122 lab=VSSA}
T {Cw9: wire load, dummy output} 850 1115 0 0 0.12 0.12 {}
