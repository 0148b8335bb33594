v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_th: input mux and track-and-hold} 0 -960 0 0 0.5 0.5 {}
T {Input mux (VIN when SELFS=0, VFS when SELFS=1), sampling transmission gate with half-size dummies clocked in antiphase,
MIM hold capacitor VH -> VSSA (three 29.9 x 29.9 um cap_mim_m3_1 plates, ~5.4 pF: kT/C 28 uV rms; 20 kOhm x 5.4 pF settles within 0.25 LSB10 in the 1.12 us 8-bit track).
SMP high = track, SMP low = hold.  SMPB and SELB from local inverters on VDDA.
Signals span 0.1-0.6 V: the NMOS halves carry the signal at every corner; the lvt PMOS halves help at the top of the range.
Sampling switch kept small (W/L = 1/0.15) so its signal-dependent channel charge (~0.6 fC over the range) stays below 0.1 LSB10 on the hold cap after the dummies.
Bodies: NMOS on VSSA, PMOS on VDDA.  Switches are drawn lying down (gate above or below the channel); their name and W/L are in the note beside them.} 0 -890 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -720 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 600 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} 0 360 0 0 {name=p4 lab=VFS}
C {devices/ipin.sym} 0 -640 0 0 {name=p5 lab=SMP}
C {devices/ipin.sym} 0 -460 0 0 {name=p6 lab=SELFS}
C {devices/opin.sym} 1560 180 0 0 {name=p7 lab=VH}
N 0 600 1240 600 {lab=VSSA}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -520 0 0 {name=MI2P L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -400 0 0 {name=MI2N L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -550 220 -570 {lab=VDDA}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l1 lab=VDDA}
N 220 -370 220 -350 {lab=VSSA}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l2 lab=VSSA}
N 180 -520 180 -460 {lab=SELFS}
N 180 -460 180 -400 {lab=SELFS}
N 220 -490 220 -460 {lab=SELB}
N 220 -460 220 -430 {lab=SELB}
T {MI2P/MI2N: SELFS inverter
on VDDA, same size as
MI1P/MI1N} 340 -570 0 0 0.2 0.2 {}
N 0 -460 60 -460 {lab=SELFS}
N 60 -460 180 -460 {lab=SELFS}
N 60 -460 60 -100 {lab=SELFS}
N 60 -100 400 -100 {lab=SELFS}
N 400 -100 400 -60 {lab=SELFS}
N 60 -100 60 460 {lab=SELFS}
N 60 460 400 460 {lab=SELFS}
N 400 460 400 420 {lab=SELFS}
N 220 -460 420 -460 {lab=SELB}
N 420 -460 500 -460 {lab=SELB}
N 500 -460 500 180 {lab=SELB}
C {devices/lab_wire.sym} 500 -300 3 0 {name=l3 lab=SELB}
N 400 180 500 180 {lab=SELB}
N 400 60 400 180 {lab=SELB}
N 400 180 400 300 {lab=SELB}
N 0 0 370 0 {lab=VIN}
N 370 -20 370 0 {lab=VIN}
N 370 0 370 20 {lab=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -40 3 1 {name=MM1P L=0.35 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 400 40 3 0 {name=MM1N L=0.15 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MM1P (pfet_01v8_lvt 2/0.35, top), MM1N (nfet_01v8 4/0.15,
bottom): VIN mux TG, on when SELFS=0; NMOS W/L=4/0.15:
~0.9 kOhm at ss_cold 0.6 V against the 20 kOhm source;
lvt PMOS min L, W=2 for the top of the range} 100 -230 0 0 0.2 0.2 {}
N 430 -20 430 0 {lab=NX}
N 430 0 430 20 {lab=NX}
N 430 0 560 0 {lab=NX}
N 0 360 370 360 {lab=VFS}
N 370 340 370 360 {lab=VFS}
N 370 360 370 380 {lab=VFS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 320 3 1 {name=MM2P L=0.35 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 400 400 3 0 {name=MM2N L=0.15 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MM2P (pfet_01v8_lvt 2/0.35, top) and MM2N (nfet_01v8 4/0.15,
bottom): VFS mux TG, on when SELFS=1, same size as the VIN TG} 100 490 0 0 0.2 0.2 {}
N 430 340 430 360 {lab=NX}
N 430 360 430 380 {lab=NX}
N 430 360 560 360 {lab=NX}
N 560 0 560 180 {lab=NX}
N 560 180 560 360 {lab=NX}
N 560 360 560 460 {lab=NX}
C {devices/lab_wire.sym} 620 180 0 0 {name=l4 lab=NX}
C {devices/capa.sym} 560 490 0 0 {name=Cw_NX m=1 value=5f}
N 560 520 560 600 {lab=VSSA}
T {Cw_NX: mux-to-switch node, ~20 um of met1
and the four TG drains' routing} 600 530 0 0 0.2 0.2 {}
N 560 180 730 180 {lab=NX}
N 730 160 730 180 {lab=NX}
N 730 180 730 200 {lab=NX}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 760 140 3 1 {name=MSP L=0.35 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 760 220 3 0 {name=MSN L=0.15 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MSN (nfet_01v8 1/0.15, bottom): NMOS sampling switch, W/L=1/0.15:
~5.4 kOhm at ss_cold 0.6 V (tau with 20 kOhm + mux ~0.11 us); 0.15 um2
gate keeps injection and its signal dependence small; droop over 46 us
with the input moved 0.5 V is 0.09-0.15 LSB10, mostly the step fed
through the off switch (~0.4 fF), leakage a few pA at ff_hot
MSP (pfet_01v8_lvt 0.84/0.35, top): PMOS half of the sampling TG,
lvt min L, W=0.84 (2x its 0.42 dummy); small: it conducts only near 0.6 V} 640 320 0 0 0.2 0.2 {}
N 790 160 790 180 {lab=VH}
N 790 180 790 200 {lab=VH}
N 790 180 940 180 {lab=VH}
N 940 160 940 180 {lab=VH}
N 940 180 940 200 {lab=VH}
N 940 180 1000 180 {lab=VH}
N 1000 160 1000 180 {lab=VH}
N 1000 180 1000 200 {lab=VH}
C {sky130_fd_pr/nfet3_01v8.sym} 970 140 1 0 {name=MDN L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 970 220 3 0 {name=MDP L=0.35 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MDN (nfet_01v8 0.5/0.15, top): half-size NMOS dummy on VH,
S=D, gate on SMPB (antiphase): takes back the half of MSN's
channel charge that lands on VH
MDP (pfet_01v8_lvt 0.42/0.35, bottom): half-size PMOS dummy
on VH, S=D, gate on SMP (antiphase to MSP): absorbs MSP's charge} 890 -160 0 0 0.2 0.2 {}
N 1000 180 1100 180 {lab=VH}
N 1100 180 1240 180 {lab=VH}
N 1240 180 1560 180 {lab=VH}
N 1100 180 1100 300 {lab=VH}
C {devices/capa.sym} 1100 330 0 0 {name=Cw_VH m=1 value=5f}
N 1100 360 1100 600 {lab=VSSA}
T {Cw_VH: switch to MIM
top plate (the route
to the preamp is in
shram_analog)} 1110 420 0 0 0.2 0.2 {}
N 1240 180 1240 300 {lab=VH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 330 0 0 {name=CH1,CH2,CH3 model=cap_mim_m3_1 W=29.9 L=29.9 MF=1 spiceprefix=X}
N 1240 360 1240 600 {lab=VSSA}
T {CH1..3: hold capacitor, three 29.9 x 29.9 um MIM plates
in parallel (~5.4 pF; plates at most 30 um): kT/C 28 uV
(budget 40, needs >= 3.3 pF); <= 7 pF for the 8-bit track;
5.4 rather than 4.1 pF: kT/C, pedestal and droop 20-25 % lower,
the 8-bit settling (th_settle 0.63 LSB10 at ss_cold) still within
its 1 LSB10; top plate VH, bottom plate on VSSA} 1240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -520 0 0 {name=MI1P L=0.15 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -400 0 0 {name=MI1N L=0.15 W=0.5 body=VSSA nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 -550 720 -570 {lab=VDDA}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l5 lab=VDDA}
N 720 -370 720 -350 {lab=VSSA}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l6 lab=VSSA}
N 0 -640 680 -640 {lab=SMP}
N 680 -640 680 -520 {lab=SMP}
N 680 -520 680 -400 {lab=SMP}
N 680 -400 680 280 {lab=SMP}
N 680 280 760 280 {lab=SMP}
N 760 280 970 280 {lab=SMP}
N 760 240 760 280 {lab=SMP}
N 970 240 970 280 {lab=SMP}
N 720 -490 720 -460 {lab=SMPB}
N 720 -460 720 -430 {lab=SMPB}
N 720 -460 860 -460 {lab=SMPB}
N 860 -460 940 -460 {lab=SMPB}
N 860 -460 860 80 {lab=SMPB}
C {devices/lab_wire.sym} 860 -300 3 0 {name=l7 lab=SMPB}
N 760 80 860 80 {lab=SMPB}
N 860 80 970 80 {lab=SMPB}
N 760 80 760 120 {lab=SMPB}
N 970 80 970 120 {lab=SMPB}
C {devices/capa.sym} 940 -430 0 0 {name=Cw_SMPB m=1 value=2f}
N 940 -400 940 -380 {lab=VSSA}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l8 lab=VSSA}
T {MI1P/MI1N: SMP inverter on VDDA; 2:1 P/N for equal edges,
drives ~3 fF of gates: edge ~50 ps, well inside the kit buffer's} 1000 -560 0 0 0.2 0.2 {}
T {Cw_SMPB, Cw_SELB: local complement lines, ~15 um} 1000 -420 0 0 0.2 0.2 {}
N 420 -460 420 -440 {lab=SELB}
C {devices/capa.sym} 420 -410 0 0 {name=Cw_SELB m=1 value=2f}
N 420 -380 420 -360 {lab=VSSA}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l9 lab=VSSA}
