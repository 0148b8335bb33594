v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_bias: self-biased current reference (threshold-difference beta multiplier, res_high_po), start-up, enable, mirrored outputs.
Core: M1 (nfet_01v8 diode) against 8 x M2 (nfet_01v8_lvt) with R in M2's source: I0*R = Vgs(M1) - Vgs(M2) = (Vt - Vt_lvt) + n*UT*ln 8 + ... ~ 175 mV.
The Vt difference falls with temperature and n*UT*ln 8 rises: the sum rises ~9% over -40..105 C, as R (+514 ppm/K) does, so I0 is flat in temperature (+-1%).
I0 = 1.0 uA at tt 27 C with R = 3 x 58 um res_high_po_0p35 (~175 kOhm).  Outputs over tt/ss_cold/ff_hot and 1.62-1.98 V: 1.70..2.39 uA for 2 uA (-15/+19%, mostly the resistor corner).
Outputs: IB_VI 2 uA and IB_AUX 2 uA out of VDDA (PMOS mirror, 2 unit devices each), IB_PRE 5 uA sunk to VSSA (NMOS mirror, 5 unit devices).
EN high = on. EN low: VP clamped to VDDA, VN to VSSA, start-up node SU to VSSA, start-up pull-up opened: every output zero, no node floats.
Start-up: SU is pulled up by a weak PMOS stack whose gates sit on VN; while the core is off (VN ~ 0) SU rises and MSU3 injects current from VP into VN.
Once the core runs, MSU2A/B (2 units on VN) hold SU near VSSA and the pull-up gates (VN) starve it: MSU3 is off (Vgs < 0), standing pull-up current 0.02..0.33 uA in its own branch.
VDDA current at 1.8 V 27 C: core 2 x 1.0 uA + IB_VI + IB_AUX 4.0 uA + start-up branch 0.08 uA = 6.1 uA (IB_PRE's 5.2 uA comes from the preamp's diode).} -400 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=IB_VI}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=IB_AUX}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=IB_PRE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {M3: core mirror unit, lvt for Vsg 0.75-0.87 V (headroom at ss_cold 1.62 V), L=4 for output resistance (supply rejection)} 0 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDA}
T {M4: diode of the PMOS mirror, same unit as M3} 200 80 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MO1A L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=IB_VI}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
T {MO1A/B: IB_VI = 2 units = 2 uA; Vsd >= 0.7 V into the V-to-I diode} 400 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MO1B L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=VP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=IB_VI}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MO2A L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=IB_AUX}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {MO2A/B: IB_AUX = 2 units = 2 uA into the aux-amp diode} 800 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MO2B L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=VP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=IB_AUX}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MEP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=VP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
T {MEP: EN low clamps VP to VDDA (PMOS outputs off); small, off when EN high} 1200 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MSU1C L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=SUE}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDDA}
T {MSU1C: opens the start-up pull-up when EN is low} 1400 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSU1B L=7.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=SUE}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=VN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=SUM}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDDA}
T {MSU1A/B: weak start-up pull-up, 2 x L=7.5 (L=20 has no valid bin at ss), gate on VN: full on while the core is off, starved (0.02-0.33 uA) once it runs} 1600 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSU1A L=7.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=SUM}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=VN}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=SU}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=ENB}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=VDDA}
T {MI1/MI2: local EN inverter from VDDA, minimum-ish size, drives four small gates} 2000 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=VN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=VN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=VSSA}
T {M1: regular-Vt NMOS diode of the core, W/L=2 at 1 uA: moderate inversion, Vgs ~0.6 V; 8 um2 for Vt matching (sigma ~1% of I0)} 0 350 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M2A L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l49 lab=VP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l50 lab=VN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l51 lab=VS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l52 lab=VSSA}
T {M2A..M2H: 8 lvt units the size of M1: Vgs(M1) - Vgs(M2) ~ 175 mV across R at tt (Vt step + n*UT*ln 8, opposite temperature slopes); interleaved with M1 in layout} 200 400 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2B L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l53 lab=VP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l54 lab=VN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l55 lab=VS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M2C L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=VP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=VN}
C {devices/lab_pin.sym} 620 330 0 0 {name=l59 lab=VS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M2D L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l61 lab=VP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l62 lab=VN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l63 lab=VS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M2E L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l65 lab=VP}
C {devices/lab_pin.sym} 980 300 0 0 {name=l66 lab=VN}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l67 lab=VS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M2F L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l69 lab=VP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l70 lab=VN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l71 lab=VS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M2G L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l73 lab=VP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l74 lab=VN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l75 lab=VS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M2H L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l77 lab=VP}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l78 lab=VN}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l79 lab=VS}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSU2A L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l81 lab=SU}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=VN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l84 lab=VSSA}
T {MSU2A/B: start-up sense, 2 units of M1 on VN: sink ~2 uA, 6x or more the starved pull-up at every corner, so SU sits below 10 mV} 0 650 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MSU2B L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l85 lab=SU}
C {devices/lab_pin.sym} 180 600 0 0 {name=l86 lab=VN}
C {devices/lab_pin.sym} 220 630 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 220 600 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSU4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l89 lab=SU}
C {devices/lab_pin.sym} 380 600 0 0 {name=l90 lab=ENB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 0 {name=l92 lab=VSSA}
T {MSU4: holds SU at VSSA while EN is low} 400 700 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSU3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l93 lab=VP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l94 lab=SU}
C {devices/lab_pin.sym} 620 630 0 0 {name=l95 lab=VN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l96 lab=VSSA}
T {MSU3: start-up injector VP -> VN, small (a few uA at most) so it cannot overdrive the core; Vgs = SU - VN < 0 once running} 600 650 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l97 lab=VN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 820 600 0 0 {name=l100 lab=VSSA}
T {MEN: EN low clamps VN to VSSA (NMOS outputs off)} 800 700 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l101 lab=ENB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MO3A L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l105 lab=IB_PRE}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l106 lab=VN}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l108 lab=VSSA}
T {MO3A..MO3E: IB_PRE = 5 units of M1 = 5 uA sunk from the preamp's PMOS diode} 1200 650 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MO3B L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l109 lab=IB_PRE}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l110 lab=VN}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MO3C L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l113 lab=IB_PRE}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l114 lab=VN}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MO3D L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l117 lab=IB_PRE}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l118 lab=VN}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MO3E L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l121 lab=IB_PRE}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l122 lab=VN}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l124 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=R1 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l125 lab=VS}
C {devices/lab_pin.sym} 0 930 0 0 {name=l126 lab=R12}
C {devices/lab_pin.sym} -20 900 0 0 {name=l127 lab=VSSA}
T {R1..R3: 3 x 58 um res_high_po_0p35 (~175 kOhm) sets I0 = 175 mV/R = 1.0 uA at tt; its +514 ppm/K matches the rise of the Vgs difference} 0 960 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R2 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l128 lab=R12}
C {devices/lab_pin.sym} 200 930 0 0 {name=l129 lab=R23}
C {devices/lab_pin.sym} 180 900 0 0 {name=l130 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=R3 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l131 lab=R23}
C {devices/lab_pin.sym} 400 930 0 0 {name=l132 lab=VSSA}
C {devices/lab_pin.sym} 380 900 0 0 {name=l133 lab=VSSA}
C {devices/capa.sym} 800 900 0 0 {name=Cw_VP m=1 value=5f}
C {devices/lab_pin.sym} 800 870 0 0 {name=l134 lab=VP}
C {devices/lab_pin.sym} 800 930 0 0 {name=l135 lab=VSSA}
T {Cw_VP, Cw_VN: gate lines along the mirror rows, ~50 um of met1} 800 960 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 900 0 0 {name=Cw_VN m=1 value=5f}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l136 lab=VN}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l137 lab=VSSA}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_VS m=1 value=2f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l138 lab=VS}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l139 lab=VSSA}
T {Cw_VS, Cw_SU, Cw_ENB: short local nets} 1200 960 0 0 0.12 0.12 {}
C {devices/capa.sym} 1400 900 0 0 {name=Cw_SU m=1 value=1f}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l140 lab=SU}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l141 lab=VSSA}
C {devices/capa.sym} 1600 900 0 0 {name=Cw_ENB m=1 value=2f}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l143 lab=VSSA}
C {devices/capa.sym} 1800 900 0 0 {name=Cw_IBVI m=1 value=2f}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l144 lab=IB_VI}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l145 lab=VSSA}
T {Cw_IB*: output stubs to the cell edge (the inter-block routes are in shram_analog)} 1800 960 0 0 0.12 0.12 {}
C {devices/capa.sym} 2000 900 0 0 {name=Cw_IBAUX m=1 value=2f}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l146 lab=IB_AUX}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l147 lab=VSSA}
C {devices/capa.sym} 2200 900 0 0 {name=Cw_IBPRE m=1 value=2f}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l148 lab=IB_PRE}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l149 lab=VSSA}
