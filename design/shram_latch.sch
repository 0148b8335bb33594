v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_latch: PMOS-input StrongARM (evaluates while CLK is high) and NOR SR latch holding Q through reset; Q = 1 when INP > INM} -1000 -840 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1000 -720 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1000 300 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1000 -280 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1000 -640 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -1000 -420 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 1640 40 0 0 {name=p6 lab=Q}
T {clock inverter} -880 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} -840 -460 0 0 {name=MI1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -840 -380 0 0 {name=MI2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -820 -490 -820 -510 {}
C {devices/lab_pin.sym} -820 -510 0 1 {name=l1 lab=VDDA}
N -820 -350 -820 -330 {}
C {devices/lab_pin.sym} -820 -330 0 1 {name=l2 lab=VSSA}
N -860 -460 -860 -380 {}
N -1000 -420 -860 -420 {}
N -820 -430 -820 -410 {}
N -820 -420 -700 -420 {}
N -700 -420 -40 -420 {}
C {devices/lab_wire.sym} -560 -420 0 0 {name=l3 lab=CLKB}
T {MI1: clock inverter, drives tail and four resets
MI2: clock inverter pull-down} -780 -540 0 0 0.16 0.16 {}
T {StrongARM} -120 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -420 0 0 {name=MT L=0.5 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -450 0 -470 {}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l4 lab=VDDA}
N 0 -390 0 -350 {}
N -160 -350 0 -350 {}
N 0 -350 160 -350 {}
C {devices/lab_wire.sym} -100 -350 0 0 {name=l5 lab=TL}
T {MT: tail switch, on while CLK is high;
W/L=2 limits the evaluation current
to about 50 uA so the input pair runs
at low Vov} 110 -480 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 -320 0 0 {name=Cw2 m=1 value=1f}
N 0 -290 0 -270 {}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l6 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -180 -280 0 0 {name=M1 L=0.35 W=4 body=VDDA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -280 0 1 {name=M2 L=0.35 W=4 body=VDDA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -160 -350 -160 -310 {}
N 160 -350 160 -310 {}
N -1000 -280 -200 -280 {}
N -1000 -640 320 -640 {}
N 320 -640 320 -280 {}
N 320 -280 200 -280 {}
T {M1: input pair, lvt for the 0.25 V input CM;
W/L=11 for Vov near 0.2-0.3 V; offset and
noise are divided by the preamp gain} -560 -345 0 0 0.16 0.16 {}
T {M2: input pair, matched to M1} 340 -330 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8.sym} -140 -140 0 1 {name=M3 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -140 0 0 {name=M4 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -140 0 0 1 {name=M5 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 0 0 0 {name=M6 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 -250 -160 -210 {}
N -160 -210 -160 -170 {}
N 160 -250 160 -210 {}
N 160 -210 160 -170 {}
N -160 -110 -160 -60 {}
N -160 -60 -160 -30 {}
N 160 -110 160 -80 {}
N 160 -80 160 -30 {}
N -160 30 -160 50 {}
C {devices/lab_pin.sym} -160 50 0 0 {name=l7 lab=VSSA}
N 160 30 160 50 {}
C {devices/lab_pin.sym} 160 50 0 1 {name=l8 lab=VSSA}
N -120 -140 -120 -80 {}
N -120 -80 -120 0 {}
N 120 -140 120 -60 {}
N 120 -60 120 0 {}
N -120 -80 160 -80 {}
N 120 -60 -160 -60 {}
T {M3, M4: cross-coupled PMOS,
regeneration, matched} -100 -210 0 0 0.16 0.16 {}
T {M5, M6: cross-coupled NMOS,
regeneration, matched} -100 60 0 0 0.16 0.16 {}
N -160 -210 -300 -210 {}
N -300 -210 -430 -210 {}
N -430 -210 -620 -210 {}
C {devices/lab_wire.sym} -220 -210 0 0 {name=l9 lab=DP}
C {devices/capa.sym} -300 -180 0 0 {name=Cw3 m=1 value=0.5f}
N -300 -150 -300 -130 {}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l10 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -430 -180 0 0 {name=CI1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N -430 -150 -430 -130 {}
C {devices/lab_pin.sym} -430 -130 0 1 {name=l11 lab=VSSA}
T {CI1: integration cap, about 35 fF:
integration about 2 ns, so the latch
noise stays near 0.25 mV} -540 -118 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet3_01v8.sym} -640 -180 0 0 {name=MR1 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 -150 -620 -130 {}
C {devices/lab_pin.sym} -620 -130 0 1 {name=l12 lab=VSSA}
N -160 -60 -300 -60 {}
N -300 -60 -620 -60 {}
C {devices/lab_wire.sym} -220 -60 0 0 {name=l13 lab=OP}
C {devices/capa.sym} -300 -30 0 0 {name=Cw5 m=1 value=1f}
N -300 0 -300 20 {}
C {devices/lab_pin.sym} -300 20 0 1 {name=l14 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} -640 -10 0 0 {name=MR3 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 -60 -620 -40 {}
N -620 20 -620 40 {}
C {devices/lab_pin.sym} -620 40 0 1 {name=l15 lab=VSSA}
T {MR1..MR4: resets of DP, DM,
OP, OM while CLK is low,
minimum size} -560 60 0 0 0.16 0.16 {}
N -660 -180 -700 -180 {}
N -660 -10 -700 -10 {}
N -700 -420 -700 -180 {}
N -700 -180 -700 -10 {}
N -700 -10 -700 100 {}
N -700 100 -40 100 {}
N -40 100 700 100 {}
N 700 100 700 -10 {}
N 700 -10 700 -180 {}
C {devices/capa.sym} -40 130 0 0 {name=Cw1 m=1 value=1f}
N -40 160 -40 180 {}
C {devices/lab_pin.sym} -40 180 0 1 {name=l16 lab=VSSA}
T {Cw1..Cw9: estimated wire loads (clock line, tail,
integration nodes, latch outputs, SR nodes, dummy output)} 40 200 0 0 0.16 0.16 {}
N 160 -210 300 -210 {}
N 300 -210 430 -210 {}
N 430 -210 620 -210 {}
C {devices/lab_wire.sym} 260 -210 0 0 {name=l17 lab=DM}
C {devices/capa.sym} 300 -180 0 0 {name=Cw4 m=1 value=0.5f}
N 300 -150 300 -130 {}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l18 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 -180 0 0 {name=CI2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 430 -150 430 -130 {}
C {devices/lab_pin.sym} 430 -130 0 1 {name=l19 lab=VSSA}
T {CI2: matched to CI1
MR2, MR4: resets of DM and OM} 470 -118 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -180 0 1 {name=MR2 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -150 620 -130 {}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l20 lab=VSSA}
N 660 -180 700 -180 {}
N 160 -80 300 -80 {}
N 300 -80 620 -80 {}
N 620 -80 860 -80 {}
C {devices/lab_wire.sym} 260 -80 0 0 {name=l21 lab=OM}
C {devices/capa.sym} 300 -50 0 0 {name=Cw6 m=1 value=1f}
N 300 -20 300 0 {}
C {devices/lab_pin.sym} 300 0 0 1 {name=l22 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -10 0 1 {name=MR4 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -80 620 -40 {}
N 620 20 620 40 {}
C {devices/lab_pin.sym} 620 40 0 0 {name=l23 lab=VSSA}
N 660 -10 700 -10 {}
N 120 0 120 70 {}
N 120 70 820 70 {}
T {NOR SR latch: Q holds the decision through reset} 820 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -460 0 0 {name=MP3 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 -490 980 -510 {}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -370 0 1 {name=MP4 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 -430 980 -400 {}
C {devices/lab_pin.sym} 980 -415 0 0 {name=l25 lab=N2}
N 980 -340 980 -315 {}
N 980 -315 980 -290 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -260 0 0 {name=MN3 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -230 980 -210 {}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l26 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 -260 0 1 {name=MN4 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 -230 1180 -210 {}
C {devices/lab_pin.sym} 1180 -210 0 0 {name=l27 lab=VSSA}
N 980 -315 1180 -315 {}
N 1180 -315 1180 -290 {}
N 1180 -315 1300 -315 {}
C {devices/lab_wire.sym} 1080 -315 0 0 {name=l28 lab=QB}
N 860 -80 860 -260 {}
N 860 -260 860 -460 {}
N 860 -460 940 -460 {}
N 860 -260 940 -260 {}
T {MP3, MP4: NOR SR latch, QB side: series PMOS
MN3: OM high clears QB, sets QI
MN4: hold} 1080 -500 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -40 0 0 {name=MP1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 -70 980 -90 {}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l29 lab=VDDA}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 70 0 1 {name=MP2 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 -10 980 40 {}
C {devices/lab_pin.sym} 980 15 0 0 {name=l30 lab=N1}
N 980 100 980 125 {}
N 980 125 980 150 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 180 0 0 {name=MN1 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 210 980 230 {}
C {devices/lab_pin.sym} 980 230 0 1 {name=l31 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 180 0 1 {name=MN2 L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 210 1180 230 {}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l32 lab=VSSA}
N 980 125 1180 125 {}
N 1180 125 1180 150 {}
N 1180 125 1260 125 {}
C {devices/lab_wire.sym} 1080 125 0 0 {name=l33 lab=QI}
N 820 -40 820 70 {}
N 820 70 820 180 {}
N 820 -40 940 -40 {}
N 820 180 940 180 {}
T {MP1, MP2: NOR SR latch, Q side: series PMOS
MN1: OP high resets QI
MN2: hold} 1080 250 0 0 0.16 0.16 {}
N 1260 125 1260 -260 {}
N 1260 -260 1260 -370 {}
N 1260 -370 1260 -430 {}
N 1220 -260 1260 -260 {}
N 1020 -370 1260 -370 {}
N 1300 -315 1300 40 {}
N 1300 40 1300 70 {}
N 1300 70 1300 180 {}
N 1300 180 1300 260 {}
N 1020 70 1300 70 {}
N 1220 180 1300 180 {}
C {devices/capa.sym} 1300 290 0 0 {name=Cw8 m=1 value=1f}
N 1300 320 1300 340 {}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l34 lab=VSSA}
N 1260 -430 1340 -430 {}
N 1340 -430 1420 -430 {}
C {devices/capa.sym} 1340 -400 0 0 {name=Cw7 m=1 value=1f}
N 1340 -370 1340 -350 {}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l35 lab=VSSA}
T {output inverter} 1420 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -10 0 0 {name=MO1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 -40 1460 -60 {}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 90 0 0 {name=MO2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 120 1460 140 {}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l37 lab=VSSA}
N 1420 -10 1420 40 {}
N 1420 40 1420 90 {}
N 1300 40 1420 40 {}
N 1460 20 1460 40 {}
N 1460 40 1460 60 {}
N 1460 40 1640 40 {}
T {MO1: output inverter from QB, drives
a flip-flop D input and wire
MO2: output inverter pull-down} 1420 170 0 0 0.16 0.16 {}
T {dummy inverter} 1420 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -480 0 0 {name=MD1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 -510 1460 -530 {}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l38 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 -380 0 0 {name=MD2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 -350 1460 -330 {}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l39 lab=VSSA}
N 1420 -480 1420 -430 {}
N 1420 -430 1420 -380 {}
N 1460 -450 1460 -430 {}
N 1460 -430 1460 -410 {}
N 1460 -430 1600 -430 {}
C {devices/lab_wire.sym} 1560 -430 0 0 {name=l40 lab=QD}
C {devices/capa.sym} 1600 -400 0 0 {name=Cw9 m=1 value=0.5f}
N 1600 -370 1600 -350 {}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l41 lab=VSSA}
T {MD1: dummy inverter on QI, loads it as
MO1 MO2 load QB
MD2: dummy inverter pull-down} 1420 -300 0 0 0.16 0.16 {}
