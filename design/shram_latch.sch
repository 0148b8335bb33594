v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_latch: PMOS-input StrongARM (evaluates while CLK is high), buffered by minimum inverters into a NAND SR latch
that holds Q through reset; Q = 1 when INP > INM (OM wins)} -1000 -880 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1000 -720 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1000 300 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1000 -280 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1000 -640 0 0 {name=p4 lab=INM}
C {devices/ipin.sym} -1000 -420 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 1760 70 0 0 {name=p6 lab=Q}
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
C {sky130_fd_pr/pfet3_01v8.sym} -20 -420 0 0 {name=MT L=0.15 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -450 0 -470 {}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l4 lab=VDDA}
N 0 -390 0 -350 {}
N -160 -350 0 -350 {}
N 0 -350 160 -350 {}
C {devices/lab_wire.sym} -100 -350 0 0 {name=l5 lab=TL}
T {MT: tail switch, on while CLK is high;
2/0.15 pulls TL up at once, so DP/DM
rise ahead of OP/OM and the cross-coupled
pairs regenerate within 1.3 ns from
0.3 mV at the latch input (a 1/0.5 tail
left both outputs near 0.8 V until the
reset for inputs of a few mV)} 110 -500 0 0 0.16 0.16 {}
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
T {Cw1..Cw11: estimated wire loads (clock line, tail, integration nodes,
latch outputs, buffered outputs, SR nodes, dummy output)} 40 200 0 0 0.16 0.16 {}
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
N 620 -80 800 -80 {}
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
N 120 70 860 70 {}
N 800 -80 800 -510 {}
N 800 -510 860 -510 {}
T {input buffers} 840 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -560 0 0 {name=MB3 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -590 900 -610 {}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -460 0 0 {name=MB4 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -430 900 -410 {}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l25 lab=VSSA}
N 860 -560 860 -510 {}
N 860 -510 860 -460 {}
N 900 -530 900 -510 {}
N 900 -510 900 -490 {}
N 900 -510 1000 -510 {}
N 1000 -510 1080 -510 {}
C {devices/lab_wire.sym} 1050 -510 0 0 {name=l26 lab=OMB}
C {devices/capa.sym} 1000 -480 0 0 {name=Cw8 m=1 value=1f}
N 1000 -450 1000 -430 {}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l27 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8.sym} 880 20 0 0 {name=MB1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 900 -10 900 -30 {}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 880 120 0 0 {name=MB2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 150 900 170 {}
C {devices/lab_pin.sym} 900 170 0 1 {name=l29 lab=VSSA}
N 860 20 860 70 {}
N 860 70 860 120 {}
N 900 50 900 70 {}
N 900 70 900 90 {}
N 900 70 1000 70 {}
N 1000 70 1080 70 {}
C {devices/lab_wire.sym} 1050 70 0 0 {name=l30 lab=OPB}
C {devices/capa.sym} 1000 100 0 0 {name=Cw7 m=1 value=1f}
N 1000 130 1000 150 {}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l31 lab=VSSA}
T {MB1..MB4: the SR latch's gates loaded OP/OM by its
stored state, and the Miller kick of its falling output
turned the next decision the other way (decisions
alternated within +-20 mV at the latch input); minimum
inverters isolate OP/OM, both start high in every strobe
MB1, MB3: 1/0.15 and MB2, MB4: 0.5/0.15, minimum size
as the rest of the digital part} 840 -210 0 0 0.16 0.16 {}
T {NAND SR latch: Q holds the decision through reset} 1080 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -560 0 0 {name=MS1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -590 1120 -610 {}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -560 0 1 {name=MS2 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1280 -590 1280 -610 {}
C {devices/lab_pin.sym} 1280 -610 0 1 {name=l33 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -460 0 0 {name=MS3 L=0.15 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 -370 0 1 {name=MS4 L=0.15 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -340 1120 -320 {}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l34 lab=VSSA}
N 1120 -430 1120 -400 {}
C {devices/lab_pin.sym} 1120 -415 0 1 {name=l35 lab=NS1}
N 1080 -560 1080 -510 {}
N 1080 -510 1080 -460 {}
N 1120 -530 1120 -510 {}
N 1120 -510 1120 -490 {}
N 1120 -510 1280 -510 {}
N 1280 -530 1280 -510 {}
N 1320 -560 1340 -560 {}
N 1340 -560 1340 -370 {}
N 1160 -370 1340 -370 {}
N 1280 -510 1420 -510 {}
N 1420 -510 1500 -510 {}
N 1500 -510 1560 -510 {}
C {devices/lab_wire.sym} 1460 -510 0 0 {name=l36 lab=QN1}
C {devices/capa.sym} 1500 -480 0 0 {name=Cw9 m=1 value=1f}
N 1500 -450 1500 -430 {}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l37 lab=VSSA}
T {MS1..MS4: QN1 = NAND(OMB, QN2);
OMB low (OM won) sets QN1 high,
so QN2 low and Q = 1; 1/0.15 both:
the series pair MS3, MS4 pulls down
about as one 0.5/0.15 NMOS} 1150 -300 0 0 0.16 0.16 {}
N 1420 -510 1420 -100 {}
N 1420 -100 1340 -100 {}
N 1340 -100 1340 20 {}
N 1460 70 1460 -240 {}
N 1460 -240 1340 -240 {}
N 1340 -240 1340 -370 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 20 0 0 {name=MS5 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -10 1120 -30 {}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l38 lab=VDDA}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 20 0 1 {name=MS6 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1280 -10 1280 -30 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l39 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 120 0 0 {name=MS7 L=0.15 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 210 0 1 {name=MS8 L=0.15 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 240 1120 260 {}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l40 lab=VSSA}
N 1120 150 1120 180 {}
C {devices/lab_pin.sym} 1120 165 0 1 {name=l41 lab=NS2}
N 1080 20 1080 70 {}
N 1080 70 1080 120 {}
N 1120 50 1120 70 {}
N 1120 70 1120 90 {}
N 1120 70 1280 70 {}
N 1280 50 1280 70 {}
N 1320 20 1340 20 {}
N 1340 20 1340 210 {}
N 1160 210 1340 210 {}
N 1280 70 1460 70 {}
N 1460 70 1500 70 {}
N 1500 70 1560 70 {}
C {devices/lab_wire.sym} 1530 70 0 0 {name=l42 lab=QN2}
C {devices/capa.sym} 1500 100 0 0 {name=Cw10 m=1 value=1f}
N 1500 130 1500 150 {}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l43 lab=VSSA}
T {MS5..MS8: QN2 = NAND(OPB, QN1); OPB low
(OP won) sets QN2 high, so Q = 0
1/0.15 both, as MS1..MS4} 1150 285 0 0 0.16 0.16 {}
T {dummy inverter} 1540 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -560 0 0 {name=MD1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 -590 1600 -610 {}
C {devices/lab_pin.sym} 1600 -610 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -460 0 0 {name=MD2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 -430 1600 -410 {}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l45 lab=VSSA}
N 1560 -560 1560 -510 {}
N 1560 -510 1560 -460 {}
N 1600 -530 1600 -510 {}
N 1600 -510 1600 -490 {}
N 1600 -510 1680 -510 {}
C {devices/lab_wire.sym} 1640 -510 0 0 {name=l46 lab=QD}
C {devices/capa.sym} 1680 -480 0 0 {name=Cw11 m=1 value=0.5f}
N 1680 -450 1680 -430 {}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=l47 lab=VSSA}
T {MD1: dummy inverter on QN1, loads it
as MO1, MO2 load QN2
MD2: dummy inverter pull-down} 1540 -380 0 0 0.16 0.16 {}
T {output inverter} 1540 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 20 0 0 {name=MO1 L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 -10 1600 -30 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 120 0 0 {name=MO2 L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1600 150 1600 170 {}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l49 lab=VSSA}
N 1560 20 1560 70 {}
N 1560 70 1560 120 {}
N 1600 50 1600 70 {}
N 1600 70 1600 90 {}
N 1600 70 1760 70 {}
T {MO1: output inverter, Q = NOT QN2
(Q = 1 when OM wins), drives a
flip-flop D input and wire
MO2: output inverter pull-down} 1540 200 0 0 0.16 0.16 {}
