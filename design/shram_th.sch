v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_th: input mux (VIN when SELFS=0, VFS when SELFS=1), sampling transmission gate with half-size dummies clocked in antiphase,
MIM hold capacitor VH -> VSSA (three 25.9 x 25.9 um cap_mim_m3_1 plates, ~4.07 pF: kT/C 32 uV rms; 20 kOhm x 4.1 pF settles 0.25 LSB8 in 0.6 us of the 1.12 us track).
SMP high = track, SMP low = hold.  SMPB and SELB from local inverters on VDDA.
Signals span 0.1-0.6 V: the NMOS halves carry the signal at every corner; the lvt PMOS halves help at the top of the range.
Sampling switch kept small (W/L = 1/0.15) so its signal-dependent channel charge (~0.6 fC over the range) stays below 0.1 LSB10 on the hold cap after the dummies.} -400 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=VFS}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=SMP}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=SELFS}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=VH}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SMP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SMPB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MI1P/MI1N: SMP inverter on VDDA; 2:1 P/N for equal edges, drives ~3 fF of gates: edge ~50 ps, well inside the kit buffer's} 0 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=SELFS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=SELB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
T {MI2P/MI2N: SELFS inverter on VDDA, same size} 200 80 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MM1P L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=SELFS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=NX}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
T {MM1P/MM1N: VIN mux TG, on when SELFS=0; NMOS W/L=4/0.15: ~0.9 kOhm at ss_cold 0.6 V against the 20 kOhm source; lvt PMOS min L, W=2 for the top of the range} 400 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MM2P L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VFS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=SELB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=NX}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
T {MM2P/MM2N: VFS mux TG, on when SELFS=1, same size as the VIN TG} 600 80 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MSP L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=NX}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=SMPB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VH}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {MSP: PMOS half of the sampling TG, lvt min L, W=0.84 (2x its 0.42 dummy); small: it conducts only near 0.6 V} 800 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MDP L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VH}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=SMP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=VH}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
T {MDP: half-size PMOS dummy on VH, S=D, gate on SMP (antiphase to XSP): absorbs MSP's charge} 1000 80 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=SMPB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=SMP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l29 lab=SELB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 lab=SELFS}
C {devices/lab_pin.sym} 220 330 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 220 300 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MM1N L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=SELB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=NX}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MM2N L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l37 lab=VFS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 lab=SELFS}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 lab=NX}
C {devices/lab_pin.sym} 620 300 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=NX}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=SMP}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=VH}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=VSSA}
T {MSN: NMOS sampling switch, W/L=1/0.15: ~5.4 kOhm at ss_cold 0.6 V (tau with 20 kOhm + mux ~0.11 us); 0.15 um2 gate keeps injection and its signal dependence small; droop over 46 us with the input moved 0.5 V is 0.09-0.15 LSB10, mostly the step fed through the off switch (~0.4 fF), leakage a few pA at ff_hot} 800 350 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MDN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 lab=VH}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=SMPB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=VH}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 lab=VSSA}
T {MDN: half-size NMOS dummy on VH, S=D, gate on SMPB (antiphase): takes back the half of MSN's channel charge that lands on VH} 1000 400 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CH1 model=cap_mim_m3_1 W=25.9 L=25.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l149 lab=VH}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l150 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CH2 model=cap_mim_m3_1 W=25.9 L=25.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l151 lab=VH}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l152 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CH3 model=cap_mim_m3_1 W=25.9 L=25.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l153 lab=VH}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l154 lab=VSSA}
T {CH1..3: hold capacitor, three 25.9 x 25.9 um MIM plates in parallel (~4.07 pF; plates at most 30 um): kT/C 32 uV (budget 40, needs >= 3.3 pF); <= 7 pF for the 8-bit track; top plate VH, bottom plate on VSSA} 1300 350 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw_NX m=1 value=5f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l51 lab=NX}
C {devices/lab_pin.sym} 0 630 0 0 {name=l52 lab=VSSA}
T {Cw_NX: mux-to-switch node, ~20 um of met1 and the four TG drains' routing} 0 660 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 600 0 0 {name=Cw_VH m=1 value=5f}
C {devices/lab_pin.sym} 200 570 0 0 {name=l53 lab=VH}
C {devices/lab_pin.sym} 200 630 0 0 {name=l54 lab=VSSA}
T {Cw_VH: switch to MIM top plate (the route to the preamp is in shram_analog)} 200 700 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 600 0 0 {name=Cw_SMPB m=1 value=2f}
C {devices/lab_pin.sym} 400 570 0 0 {name=l55 lab=SMPB}
C {devices/lab_pin.sym} 400 630 0 0 {name=l56 lab=VSSA}
C {devices/capa.sym} 600 600 0 0 {name=Cw_SELB m=1 value=2f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l57 lab=SELB}
C {devices/lab_pin.sym} 600 630 0 0 {name=l58 lab=VSSA}
T {Cw_SMPB, Cw_SELB: local complement lines, ~15 um} 400 660 0 0 0.12 0.12 {}
