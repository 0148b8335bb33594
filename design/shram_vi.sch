v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_vi: V-to-I op-amp first stage} 0 -960 0 0 0.5 0.5 {}
T {NMOS pair at 1.2 V CM with lvt PMOS mirror load, whose second stage is M0 in shram_ramp (PG drives the gates of M0 and the legs; M0's drains are VR).
Miller Cc + nulling Rz from VR to PG: one Miller loop around M0.  Reference resistor res_high_po VR to VSSA: I_ref = VREF/R = 1.2 V / R.  MPT sinks a rising-with-temperature current from VR as well (its dVgs against the IB_VI diode over RPT), so M0 carries VREF/R + dVgs/R_PT, flat over temperature.
Output PG on the VREF side: VR is the non-inverting input, M0 inverts.  Bias: IB_VI 2 uA into a two-finger NMOS diode; tail 4 uA.
Enable: EN low pulls PG to VDDA (M0 and legs off) and the tail bias to VSSA.  Bodies: NMOS on VSSA, PMOS on VDDA, resistors on VSSA.} 0 -880 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -500 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 500 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 0 -200 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 2500 60 0 0 {name=p5 lab=VR}
C {devices/opin.sym} 2500 -560 0 0 {name=p6 lab=PG}
C {devices/ipin.sym} 0 110 0 0 {name=p7 lab=IB_VI}
N 0 -500 320 -500 {lab=VDDA}
N 320 -500 720 -500 {lab=VDDA}
N 720 -500 980 -500 {lab=VDDA}
N 980 -500 1320 -500 {lab=VDDA}
N 0 500 520 500 {lab=VSSA}
N 520 500 920 500 {lab=VSSA}
N 920 500 1150 500 {lab=VSSA}
N 1150 500 1820 500 {lab=VSSA}
N 1820 500 2200 500 {lab=VSSA}

C {sky130_fd_pr/pfet3_01v8.sym} 300 -400 0 0 {name=MEN_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -280 0 0 {name=MEN_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -500 320 -430 {lab=VDDA}
N 320 -250 320 -230 {lab=VSSA}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l2 lab=VSSA}
N 0 -340 200 -340 {lab=EN}
N 200 -340 280 -340 {lab=EN}
N 280 -400 280 -340 {lab=EN}
N 280 -340 280 -280 {lab=EN}
N 200 -340 200 -460 {lab=EN}
N 200 -460 680 -460 {lab=EN}
N 680 -460 680 -400 {lab=EN}
N 320 -370 320 -340 {lab=ENB}
N 320 -340 320 -310 {lab=ENB}
N 320 -340 460 -340 {lab=ENB}
N 460 -340 460 -20 {lab=ENB}
N 460 -20 860 -20 {lab=ENB}
C {devices/lab_wire.sym} 600 -20 0 0 {name=l3 lab=ENB}
N 860 -20 860 160 {lab=ENB}
N 860 160 880 160 {lab=ENB}
T {MEN_P (pfet_01v8 0.84/0.15), MEN_N (nfet_01v8 0.42/0.15):
inverter EN to ENB, minimum, static signal} 20 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 700 -400 0 0 {name=MPU L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -500 720 -430 {lab=VDDA}
N 720 -370 720 -280 {lab=PG}
N 720 -280 980 -280 {lab=PG}
T {MPU (pfet_01v8 0.42/0.5):
PG pull-up when EN low;
L 0.5 keeps its off leakage
on PG in pA at ff 105 C} 480 -380 0 0 0.2 0.2 {}

N 0 -200 940 -200 {lab=VREF}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -200 0 0 {name=M2 L=4 W=8 body=VSSA nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 -200 0 1 {name=M1 L=4 W=8 body=VSSA nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2: - input (VREF), matched to M1} 500 -180 0 0 0.2 0.2 {}
T {M1: + input (VRS = VR); 8/4 = 32 um2 for sigma Vos
under 1 mV; L 4 so the Vds difference to M2 moves Vos little} 1380 -262 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -400 0 1 {name=M4 L=8 W=16 body=VDDA nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 -400 0 0 {name=M3 L=8 W=16 body=VDDA nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 980 -500 980 -430 {lab=VDDA}
N 1320 -500 1320 -430 {lab=VDDA}
N 1020 -400 1100 -400 {lab=N1}
N 1100 -400 1240 -400 {lab=N1}
N 1240 -400 1280 -400 {lab=N1}
C {devices/lab_wire.sym} 1180 -400 0 0 {name=l4 lab=N1}
N 1240 -400 1240 -320 {lab=N1}
N 1240 -320 1320 -320 {lab=N1}
N 1320 -370 1320 -320 {lab=N1}
N 1320 -320 1320 -230 {lab=N1}
C {devices/capa.sym} 1100 -370 0 0 {name=Cw_N1 m=1 value=2f}
C {devices/lab_pin.sym} 1100 -340 0 1 {name=l5 lab=VSSA}
T {M3: mirror diode 16/8 lvt: Vsg at
2 uA near Vsg(M0) of both ranges
(PG ~ N1: low systematic offset),
L 8 for gain
M4: mirror output 16/8, drives PG
(gates of M0 and the legs);
first-stage gain ~150} 1440 -480 0 0 0.2 0.2 {}
N 980 -370 980 -280 {lab=PG}
N 980 -280 980 -230 {lab=PG}
N 980 -280 1720 -280 {lab=PG}
C {devices/lab_wire.sym} 1100 -280 0 0 {name=l6 lab=PG}

N 980 -170 980 -120 {lab=S2}
N 980 -120 980 -30 {lab=S2}
C {devices/lab_wire.sym} 980 -80 3 0 {name=l7 lab=S2}
N 980 -120 1060 -120 {lab=S2}
C {devices/capa.sym} 1060 -90 0 0 {name=Cw_S2 m=1 value=2f}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=RD2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l9 lab=VSSA}
N 1320 -170 1320 -120 {lab=S1}
N 1320 -120 1320 -30 {lab=S1}
C {devices/lab_wire.sym} 1320 -80 3 0 {name=l10 lab=S1}
N 1320 -120 1240 -120 {lab=S1}
C {devices/capa.sym} 1240 -90 0 1 {name=Cw_S1 m=1 value=2f}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l11 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 0 0 0 {name=RD1 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l12 lab=VSSA}
N 980 30 980 60 {lab=TAIL}
N 1320 30 1320 60 {lab=TAIL}
N 980 60 1150 60 {lab=TAIL}
N 1150 60 1290 60 {lab=TAIL}
N 1290 60 1320 60 {lab=TAIL}
C {devices/lab_wire.sym} 1060 60 0 0 {name=l13 lab=TAIL}
C {devices/capa.sym} 1290 90 0 0 {name=Cw_TAIL m=1 value=2f}
C {devices/lab_pin.sym} 1290 120 0 1 {name=l14 lab=VSSA}
T {RD1, RD2: source degeneration 140 um (~130 kOhm) each:
the pair keeps 2 uA a side for PG slew (start-up) while
its gm drops ~8x, so a Cc of a few pF keeps the
crossover under f_T of M0 (100 um left 59 deg at tt, VDDA 1.62 V)} 1370 70 0 0 0.2 0.2 {}

N 1150 60 1150 130 {lab=TAIL}
C {sky130_fd_pr/nfet3_01v8.sym} 1130 160 0 0 {name=MT1 L=4 W=8 body=VSSA nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1150 190 1150 500 {lab=VSSA}
T {MT1: tail 8/4 = 2x the diode = 4 uA: 2 uA a side
slews the ~25 pF of PG in a few us at start-up;
Vds 0.22 V (Vdsat 0.11 V) at ss 1.62 V} 1170 230 0 0 0.2 0.2 {}

N 0 110 480 110 {lab=IB_VI}
N 480 110 520 110 {lab=IB_VI}
N 520 110 920 110 {lab=IB_VI}
N 920 110 1090 110 {lab=IB_VI}
N 480 110 480 160 {lab=IB_VI}
N 520 110 520 130 {lab=IB_VI}
N 920 110 920 130 {lab=IB_VI}
N 1090 110 1090 160 {lab=IB_VI}
N 1090 160 1110 160 {lab=IB_VI}
C {sky130_fd_pr/nfet3_01v8.sym} 500 160 0 0 {name=MB1,MB2 L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 160 0 0 {name=MOFF L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 190 520 500 {lab=VSSA}
N 920 190 920 500 {lab=VSSA}
T {MB1, MB2: IB_VI diode,
2 x (2/4): L 4 for mirror
accuracy, Vgs ~0.64 V} 540 240 0 0 0.2 0.2 {}
T {MOFF: holds the tail
mirror gate at VSSA
when EN low, stage off
whatever drives IB_VI} 740 240 0 0 0.2 0.2 {}

N 1360 -200 1440 -200 {lab=VRS}
N 1440 -200 1640 -200 {lab=VRS}
C {devices/lab_wire.sym} 1560 -200 0 0 {name=l15 lab=VRS}
C {devices/capa.sym} 1440 -170 0 0 {name=Cw_VRS m=1 value=1f}
C {devices/lab_pin.sym} 1440 -140 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -170 0 0 {name=RSB L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l17 lab=VSSA}
N 1640 -140 1640 -120 {lab=VRM}
N 1640 -120 1640 -100 {lab=VRM}
N 1640 -120 1780 -120 {lab=VRM}
C {devices/lab_wire.sym} 1740 -120 0 0 {name=l18 lab=VRM}
C {devices/capa.sym} 1780 -90 0 0 {name=Cw_VRM m=1 value=1f}
C {devices/lab_pin.sym} 1780 -60 0 1 {name=l19 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -70 0 0 {name=RSA L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l20 lab=VSSA}
N 1640 -40 1640 60 {lab=VR}
T {RSA, RSB: 2 x 5 um (~10 kOhm) in series with the M1 gate, pole with
Cgs near 500 MHz; their joint VRM is where the vi_loop bench opens
the loop (op-amp input, Miller loop whole)} 1700 100 0 0 0.2 0.2 {}

N 1720 -280 1800 -280 {lab=PG}
N 1800 -280 1800 -300 {lab=PG}
N 1720 -280 1720 -560 {lab=PG}
N 1720 -560 2300 -560 {lab=PG}
N 2300 -560 2500 -560 {lab=PG}
C {devices/capa.sym} 2300 -530 0 0 {name=Cw_PG m=1 value=10f}
C {devices/lab_pin.sym} 2300 -500 0 1 {name=l21 lab=VSSA}
T {Cw_PG: PG route to the M0/leg array, ~100 um} 2120 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -330 0 0 {name=RZ L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -330 0 0 {name=l22 lab=VSSA}
T {RZ: nulling resistor, 110 um of high_po (~102 kOhm) >> 1/gm(M0):
LHP zero near crossover; with five CC plates and RD 140 um, PM >= 63.7 deg
at tt VDDA 1.62 V and ff_hot (M0 units are series pairs, 43 pF on PG); a
larger RZ buys phase but leaves a slower Rz Cc doublet tail on PG after a
range switch: about 0.2 mV at ss_cold over the first converting 8-bit frame} 1760 -530 0 0 0.2 0.2 {}
N 1800 -360 1800 -440 {lab=CZ}
N 1800 -440 1880 -440 {lab=CZ}
N 1880 -440 1980 -440 {lab=CZ}
N 1980 -440 1980 -360 {lab=CZ}
C {devices/lab_wire.sym} 1840 -440 0 0 {name=l23 lab=CZ}
C {devices/capa.sym} 1880 -410 0 0 {name=Cw_CZ m=1 value=2f}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -330 0 0 {name=CC1,CC2,CC3,CC4,CC5 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
N 1980 -300 1980 60 {lab=VR}
T {CC1..CC5: Miller cap, 5 plates 26.5 x 26.5 um MIM in parallel
(~7.10 pF; plates at most 30 um, the layout generator clamps
larger ones): with RZ sets the V-to-I crossover near 80-95 kHz,
well under f_T of M0} 2100 -300 0 0 0.2 0.2 {}

N 1640 60 1820 60 {lab=VR}
N 1820 60 1980 60 {lab=VR}
N 1980 60 2200 60 {lab=VR}
N 2200 60 2360 60 {lab=VR}
N 2360 60 2500 60 {lab=VR}
C {devices/capa.sym} 2360 90 0 0 {name=Cw_VR m=1 value=10f}
C {devices/lab_pin.sym} 2360 120 0 1 {name=l25 lab=VSSA}
T {Cw_VR: VR route to the
M0 drains and the aux amp} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 90 0 0 {name=RREF1 L=139 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l26 lab=VSSA}
N 2200 120 2200 150 {lab=RR1}
C {devices/lab_pin.sym} 2200 135 0 0 {name=l27 lab=RR1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 180 0 0 {name=RREF2 L=139 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l28 lab=VSSA}
N 2200 210 2200 240 {lab=RR2}
C {devices/lab_pin.sym} 2200 225 0 0 {name=l29 lab=RR2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 270 0 0 {name=RREF3 L=139 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l30 lab=VSSA}
N 2200 300 2200 330 {lab=RR3}
C {devices/lab_pin.sym} 2200 315 0 0 {name=l31 lab=RR3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 360 0 0 {name=RREF4 L=139 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l32 lab=VSSA}
N 2200 390 2200 500 {lab=VSSA}
T {RREF1..RREF4: reference resistor VR to VSSA,
4 equal segments of 139 um (w 0.35), ~ 557 kOhm
at tt 27 C: 2.15 uA, falling 514 ppm/K with R.
With MPT's 0.71 uA, M0 carries ~ 2.86 uA (K = 16).
The length centres the slope between ss/high
and ff/low (about -23 % and +23 % at trim 128)} 2320 200 0 0 0.2 0.2 {}
T {Cw_N1, Cw_S1, Cw_S2, Cw_TAIL, Cw_VRS, Cw_VRM, Cw_CZ:
local wire loads} 1370 170 0 0 0.2 0.2 {}

N 1090 160 1090 440 {lab=IB_VI}
N 1090 440 1760 440 {lab=IB_VI}
N 1760 440 1760 260 {lab=IB_VI}
N 1760 260 1780 260 {lab=IB_VI}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 260 0 0 {name=MPT L=4 W=128 body=VSSA nf=8 mult=1 ad=18.56 pd=130.32 as=23.2 ps=162.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 230 1820 60 {lab=VR}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 320 0 0 {name=RPT1 L=132 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l34 lab=PT1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l36 lab=PTS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 380 0 0 {name=RPT2 L=132 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l35 lab=VSSA}
N 1820 410 1820 500 {lab=VSSA}
T {MPT + RPT1, RPT2: temperature correction of the slope.
MPT (128/4, 8 fingers) shares the IB_VI diode's gate;
at 0.71 uA it runs in weak inversion, at 1/90 of the
diode's current density, so its source sits
dVgs ~ 0.19 V above VSSA: Vgs(diode, moderate) minus
Vgs(MPT, weak), rising ~ 0.40 mV/K.  RPT (2 x 132 um
res_high_po, ~ 265 kOhm) makes it a current dVgs/R_PT:
+26 % over -40..105 C against -7 % of VREF/R; at 25 %
of M0's current (tt 27 C) the sum stays within 0.7 %.
Both are res_high_po: R's corner spread divides both
alike.  Drain on VR (1.2 V): saturated; the V-to-I
loop holds VR and M0 supplies the sum.  EN low: MOFF
grounds IB_VI and MPT is off.} 1250 530 0 0 0.2 0.2 {}
