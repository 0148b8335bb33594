v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_vi: V-to-I op-amp first stage (NMOS pair at 1.2 V CM, lvt PMOS mirror load) whose second stage is M0 in shram_ramp; Miller Cc + nulling Rz from VR to PG; reference resistor res_high_po VR to VSSA: I_ref = VREF/R} 0 -400 0 0 0.4 0.4 {}
T {Typed out by design/gen/gen_vi.py from its device list; edit the script, not this file.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -600 -220 0 0 {name=p5 lab=VR}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=PG}
C {devices/ipin.sym} -600 -180 0 0 {name=p7 lab=IB_VI}
T {enable: EN low pulls PG to VDDA (M0 and legs off) and the tail bias to VSSA} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEN_P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MEN_P: inverter EN to ENB, minimum, static signal} 50 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MEN_N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSSA}
T {MEN_N: inverter EN to ENB, minimum} 450 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPU L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=PG}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDA}
T {MPU: PG pull-up when EN low; L 0.5 keeps its off leakage on PG in pA at ff 105 C} 850 -45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=IB_VI}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSSA}
T {MOFF: holds the tail mirror gate at VSSA when EN low, stage off whatever drives IB_VI} 1250 -45 0 0 0.12 0.12 {}
T {bias and tail: IB_VI 2 uA into a two-finger NMOS diode; tail 4 uA} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=IB_VI}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=IB_VI}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=VSSA}
T {MB1,MB2: IB_VI diode, 2 x (2/4): L 4 for mirror accuracy, Vgs ~0.64 V} 50 355 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 lab=IB_VI}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=IB_VI}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MT1 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 lab=IB_VI}
C {devices/lab_pin.sym} 820 430 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 820 400 0 0 {name=l28 lab=VSSA}
T {MT: tail 8/4 = 2x the diode = 4 uA: 2 uA a side slews the ~25 pF of PG in a few us at start-up; Vds 0.22 V (Vdsat 0.11 V) at ss 1.62 V} 850 355 0 0 0.12 0.12 {}
T {input pair and lvt PMOS mirror load (output PG on the VREF side: VR is the non-inverting input, M0 inverts)} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 lab=VRS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l31 lab=S1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l32 lab=VSSA}
T {M1: + input (VRS = VR); 8/4 = 32 um2 for sigma Vos under 1 mV; L 4 so the Vds difference to M2 moves Vos little} 50 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l33 lab=PG}
C {devices/lab_pin.sym} 380 800 0 0 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 420 830 0 0 {name=l35 lab=S2}
C {devices/lab_pin.sym} 420 800 0 0 {name=l36 lab=VSSA}
T {M2: - input (VREF), matched to M1} 450 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 800 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l37 lab=S1}
C {devices/lab_pin.sym} 800 830 0 0 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 780 800 0 0 {name=l39 lab=VSSA}
T {RD1,RD2: source degeneration 100 um (~100 kOhm) each: the pair keeps 2 uA a side for PG slew (start-up) while its gm drops ~6x, so a Cc of a few pF keeps the crossover under f_T of M0} 850 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 800 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l40 lab=S2}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 800 0 0 {name=RSA L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l43 lab=VRM}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l44 lab=VR}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l45 lab=VSSA}
T {RSA,RSB: 2 x 5 um (~10 kOhm) in series with the M1 gate, pole with Cgs near 500 MHz; their joint VRM is where the vi_loop bench opens the loop (op-amp input, Miller loop whole)} 1650 755 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 800 0 0 {name=RSB L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l46 lab=VRS}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l47 lab=VRM}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M3 L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=N1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l51 lab=N1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l52 lab=VDDA}
T {M3: mirror diode 16/8 lvt: Vsg at 2 uA near Vsg(M0) of both ranges (PG ~ N1: low systematic offset), L 8 for gain} 50 915 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=M4 L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 380 960 0 0 {name=l54 lab=N1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l55 lab=PG}
C {devices/lab_pin.sym} 420 960 0 0 {name=l56 lab=VDDA}
T {M4: mirror output 16/8, drives PG (gates of M0 and the legs); first-stage gain ~150} 450 915 0 0 0.12 0.12 {}
T {compensation: Cc + Rz from VR to PG (one Miller loop around M0)} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC1 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l57 lab=CZ}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l58 lab=VR}
T {CC: Miller cap, 5 plates 26.5x26.5 um MIM in parallel (~7.10 pF; plates at most 30 um, the layout generator clamps larger ones): with RZ sets the V-to-I crossover near 300 kHz, well under f_T of M0} 50 1155 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l59 lab=CZ}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l60 lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CC3 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l61 lab=CZ}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l62 lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CC4 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l63 lab=CZ}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l64 lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CC5 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l65 lab=CZ}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l66 lab=VR}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1200 0 0 {name=RZ L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l67 lab=CZ}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l68 lab=PG}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l69 lab=VSSA}
T {RZ: nulling resistor, 150 um of high_po (~151 kOhm) >> 1/gm(M0): LHP zero near crossover; with five CC plates and RD 100 um, PM >= 69 deg over the CI corners and both ranges (M0 units are series pairs, 43 pF on PG) and PG settles within 0.03 mV 11.5 us after a range switch (Rz Cc doublet)} 2050 1155 0 0 0.12 0.12 {}
T {reference resistor VR to VSSA: I_ref = 1.2 V / R, 4 segments of 107.1 um (w 0.35)} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=RREF1 L=107.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l70 lab=VR}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l71 lab=RR1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l72 lab=VSSA}
T {RREF1: one of 4 equal segments, total 428 um ~ 430 kOhm at tt 27 C: I_ref ~ 2.79 uA (K = 16)} 50 1555 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RREF2 L=107.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l73 lab=RR1}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l74 lab=RR2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l75 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RREF3 L=107.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l76 lab=RR2}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l77 lab=RR3}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RREF4 L=107.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l79 lab=RR3}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l80 lab=VSSA}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l81 lab=VSSA}
T {estimated wire loads} 0 1920 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2000 0 0 {name=Cw_PG m=1 value=10f}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l82 lab=PG}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l83 lab=VSSA}
T {Cw_PG: PG route to the M0/leg array, ~100 um} 50 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 2000 0 0 {name=Cw_N1 m=1 value=2f}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l84 lab=N1}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l85 lab=VSSA}
T {Cw_N1: local} 450 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 2000 0 0 {name=Cw_VRS m=1 value=1f}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l86 lab=VRS}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l87 lab=VSSA}
T {Cw_VRS: local} 850 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 2000 0 0 {name=Cw_VRM m=1 value=1f}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l88 lab=VRM}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l89 lab=VSSA}
T {Cw_VRM: local} 1250 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 2000 0 0 {name=Cw_TAIL m=1 value=2f}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l90 lab=TAIL}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l91 lab=VSSA}
T {Cw_TAIL: local} 1650 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 2000 2000 0 0 {name=Cw_S1 m=1 value=2f}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l92 lab=S1}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l93 lab=VSSA}
T {Cw_S1: local} 2050 1955 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2160 0 0 {name=Cw_S2 m=1 value=2f}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l94 lab=S2}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l95 lab=VSSA}
T {Cw_S2: local} 50 2115 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 2160 0 0 {name=Cw_CZ m=1 value=2f}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l96 lab=CZ}
C {devices/lab_pin.sym} 400 2190 0 0 {name=l97 lab=VSSA}
T {Cw_CZ: local} 450 2115 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 2160 0 0 {name=Cw_VR m=1 value=10f}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l98 lab=VR}
C {devices/lab_pin.sym} 800 2190 0 0 {name=l99 lab=VSSA}
T {Cw_VR: VR route to the M0 drains and the aux amp} 850 2115 0 0 0.12 0.12 {}
