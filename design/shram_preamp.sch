v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_preamp: lvt PMOS-input preamp, NMOS loads with CMFB, output CM set by VREF = VDDA/6 from a resistor divider (no IB_PRE in it);
12 um2 input pair and an output clamp, so the load on VRAMP stays 20-30 fF and nearly flat over the ramp; gain 9-15;
about 43 uA from VDDA with the 5 uA of IB_PRE} -1000 -880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1000 -680 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -1000 540 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -1000 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1000 -600 0 0 {name=p4 lab=INM}
C {devices/opin.sym} 1060 -250 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 1060 -130 0 0 {name=p6 lab=OUTM}
C {devices/iopin.sym} -1000 -390 0 1 {name=p7 lab=IB_PRE}
T {bias: IB_PRE (5 uA pulled by shram_bias) into a PMOS diode; the tail and the CMFB tail mirror it} -640 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -380 -440 0 1 {name=MB L=2 W=8 body=VDDA nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -400 -470 -400 -490 {}
C {devices/lab_pin.sym} -400 -490 0 0 {name=l1 lab=VDDA}
N -360 -440 -340 -440 {}
N -340 -440 -40 -440 {}
N -400 -410 -400 -390 {}
N -400 -390 -340 -390 {}
N -340 -390 -340 -440 {}
N -1000 -390 -520 -390 {}
N -520 -390 -400 -390 {}
T {MB: bias diode, the mirror unit; W/L=4 keeps IB_PRE
above 0.75 V for the bias NMOS; L=2 as MT and MC} -640 -540 0 0 0.16 0.16 {}
N -520 -390 -520 -200 {}
N -520 -200 -520 120 {}
N -520 120 -240 120 {}
N -520 -200 -460 -200 {}
C {devices/capa.sym} -460 -170 0 0 {name=Cw6 m=1 value=3f}
N -460 -140 -460 -120 {}
C {devices/lab_pin.sym} -460 -120 0 1 {name=l2 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -440 0 0 {name=MT L=2 W=48 body=VDDA nf=6 mult=1 ad=6.96 pd=49.74 as=9.28 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 0 -470 0 -490 {}
C {devices/lab_pin.sym} 0 -490 0 1 {name=l3 lab=VDDA}
T {MT: tail, six units of MB: 30 uA, the most the budget
allows, for the pair gm (noise); Vdsat 0.15 V under the
0.24 V left at CM 0.6 V, ss_cold 1.62 V; L=2 for ro, so
the tail current holds over the input CM} 300 -560 0 0 0.16 0.16 {}
N 0 -410 0 -380 {}
N -160 -380 0 -380 {}
N 0 -380 160 -380 {}
C {devices/lab_wire.sym} -100 -380 0 0 {name=l4 lab=TAIL}
C {devices/capa.sym} 0 -350 0 0 {name=Cw1 m=1 value=5f}
N 0 -320 0 -300 {}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l5 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -180 -320 0 0 {name=M1 L=0.5 W=24 body=VDDA nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -320 0 1 {name=M2 L=0.5 W=24 body=VDDA nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -160 -380 -160 -350 {}
N 160 -380 160 -350 {}
N -1000 -320 -200 -320 {}
N -1000 -600 280 -600 {}
N 280 -600 280 -320 {}
N 280 -320 200 -320 {}
T {M1: input pair (INP = VRAMP), 24/0.5: gate area 12 um2, so its gate
charge, which moves with the pair state, is 20-30 fF against the
14.75 pF ramp cap (the former 120 um2 pair changed the ramp slope
3.6 %); W/L=48 in four fingers for gm at 15 uA (noise); its Vsg,
0.5-0.8 V, keeps it saturated at CM 0.1 V ff_hot} -505 -378 0 0 0.16 0.16 {}
T {M2: input pair (INM = VH), matched to M1, four fingers} 300 -345 0 0 0.16 0.16 {}
N -160 -290 -160 -130 {}
N -160 -130 -160 -70 {}
N 160 -290 160 -250 {}
N 160 -250 160 -70 {}
C {sky130_fd_pr/nfet3_01v8.sym} -140 -40 0 1 {name=M3 L=4 W=12 body=VSSA nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -40 0 0 {name=M4 L=4 W=12 body=VSSA nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 -10 -160 10 {}
C {devices/lab_pin.sym} -160 10 0 0 {name=l6 lab=VSSA}
N 160 -10 160 10 {}
C {devices/lab_pin.sym} 160 10 0 1 {name=l7 lab=VSSA}
N -120 -40 0 -40 {}
N 0 -40 120 -40 {}
T {M3: load, 12/4: Vdsat about 0.19 V at 15 uA,
the lowest gm (load noise) the 0.27 V output
CM allows; L=4 for ro (gain)} -470 -70 0 0 0.16 0.16 {}
T {M4: load, matched to M3} 210 20 0 0 0.16 0.16 {}
N -160 -130 300 -130 {}
N 300 -130 480 -130 {}
N 480 -130 520 -130 {}
N 520 -130 700 -130 {}
N 700 -130 800 -130 {}
N 800 -130 940 -130 {}
N 940 -130 1060 -130 {}
N 160 -250 300 -250 {}
N 300 -250 520 -250 {}
N 520 -250 660 -250 {}
N 660 -250 700 -250 {}
N 700 -250 800 -250 {}
N 800 -250 940 -250 {}
N 940 -250 1060 -250 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -220 0 0 {name=R1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -160 2 0 {name=R2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l9 lab=VSSA}
T {R1: differential load and CM sense, 300 um (about 279 kOhm):
with ro of M1 and M3 the gain is 11-16
R2: matched to R1; their midpoint VCS is the output CM} 300 -310 0 0 0.16 0.16 {}
N 300 -190 380 -190 {}
N 380 -190 380 20 {}
N 380 20 380 60 {}
N 380 60 380 170 {}
C {devices/lab_pin.sym} 380 20 0 1 {name=l10 lab=VCS}
N 380 60 440 60 {}
C {devices/capa.sym} 440 90 0 0 {name=Cw5 m=1 value=2f}
N 440 120 440 140 {}
C {devices/lab_pin.sym} 440 140 0 1 {name=l11 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -190 2 1 {name=MK1 L=0.15 W=45 body=VSSA nf=6 mult=1 ad=6.525 pd=46.74 as=8.7 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 520 -250 520 -220 {}
N 520 -160 520 -130 {}
N 480 -190 480 -130 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 680 -190 0 0 {name=MK2 L=0.15 W=45 body=VSSA nf=6 mult=1 ad=6.525 pd=46.74 as=8.7 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 700 -250 700 -220 {}
N 700 -160 700 -130 {}
N 660 -190 660 -250 {}
T {MK1: output clamp, lvt NMOS diode OUTM to OUTP, 45/0.15
in six fingers: passes the excess of the tail current when
VRAMP is far below VH, so OUTM stays under TAIL - Vdsat and
M1 does not go into triode (its Cgd would load VRAMP by a
level-dependent 40 fF at ff_hot); wide for the 15 uA it
passes at ff_hot with under 0.45 V; off near balance.
MK2: output clamp, OUTP to OUTM, matched to MK1} 460 -112 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -280 2 0 {name=CO1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 800 -310 800 -330 {}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CO2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 800 -70 800 -50 {}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l13 lab=VSSA}
C {devices/capa.sym} 940 -280 2 0 {name=Cw2 m=1 value=3f}
N 940 -310 940 -330 {}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l14 lab=VSSA}
C {devices/capa.sym} 940 -100 0 0 {name=Cw3 m=1 value=3f}
N 940 -70 940 -50 {}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l15 lab=VSSA}
T {CO1: output cap, 12x12 um (about 0.3 pF): time constant 15-36 ns
over corners, which bounds the noise (<= 87 uV); its lag is
0.2-0.4 mV at the 10-bit slope and varies by <= 0.06 mV over CM
0.1-0.6 V (ro of M1); CMFB dominant pole. CO2: matched to CO1} 780 -20 0 0 0.16 0.16 {}
T {CMFB: PMOS pair compares VCS with VREF; VCMFB sets the loads} -300 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -220 120 0 0 {name=MC L=2 W=8 body=VDDA nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -200 90 -200 70 {}
C {devices/lab_pin.sym} -200 70 0 1 {name=l16 lab=VDDA}
N -200 150 -200 190 {}
T {MC: CMFB tail, one unit of MB: 5 uA} -470 80 0 0 0.16 0.16 {}
N -200 190 -140 190 {}
N -140 190 80 190 {}
N 80 190 140 190 {}
C {devices/lab_wire.sym} -60 190 0 0 {name=l17 lab=CTAIL}
C {devices/capa.sym} 80 160 2 0 {name=Cw8 m=1 value=1f}
N 80 130 80 110 {}
C {devices/lab_pin.sym} 80 110 0 1 {name=l18 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 260 0 0 {name=M6 L=2 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 260 0 1 {name=M5 L=2 W=1 body=VDDA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -140 190 -140 230 {}
N 140 190 140 230 {}
T {M6: CMFB pair, reference side; a rising
output CM steers current here and
raises VCMFB} -380 212 0 0 0.16 0.16 {}
T {M5: CMFB pair, sense side; W/L=1/2: gm low against the pole
of the load gates (CM step rings down by 0.25 a half period),
Vov high enough to steer most of the CMFB tail when the output
CM rises by 0.1 V} 200 275 0 0 0.16 0.16 {}
N -140 290 -140 310 {}
N -140 310 -140 340 {}
N -140 340 -140 370 {}
N -140 310 -40 310 {}
N -40 310 0 310 {}
N 0 310 0 -40 {}
C {devices/lab_wire.sym} -80 310 0 0 {name=l19 lab=VCMFB}
C {devices/capa.sym} -40 340 0 0 {name=Cw4 m=1 value=2f}
N -40 370 -40 390 {}
C {devices/lab_pin.sym} -40 390 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} -160 400 0 0 {name=M8 L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 400 -180 340 {}
N -180 340 -140 340 {}
N -140 430 -140 450 {}
C {devices/lab_pin.sym} -140 450 0 1 {name=l21 lab=VSSA}
T {M8: CMFB diode, 1/6 of a load at the same L (mirror
ratio holds over corners): 2.5 uA, half the CMFB
tail, sets the 15 uA of each load} -470 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet3_01v8.sym} 160 400 0 1 {name=M7 L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 400 180 340 {}
N 180 340 140 340 {}
N 140 290 140 340 {}
N 140 340 140 370 {}
N 140 430 140 450 {}
C {devices/lab_pin.sym} 140 450 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 180 370 0 1 {name=l23 lab=CDUMP}
T {M7: diode on the sense side, same as M8 so
the CMFB pair sees equal drains} 240 395 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 200 2 0 {name=RCS L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 200 0 1 {name=l24 lab=VSSA}
N 380 230 380 260 {}
N 380 260 180 260 {}
C {devices/lab_wire.sym} 300 260 0 0 {name=l25 lab=VCSG}
T {RCS: 5 um of high_po (~5 kOhm) into the M5 gate,
pole above 1 GHz; VCS and VCSG are where the
cm_loop bench opens the CM loop} 470 160 0 0 0.16 0.16 {}
T {CM reference VREF = VDDA/6 from a res_high_po divider:
no IB_PRE in it, so the output CM holds over corners} -1000 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -100 0 0 {name=RD1 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -20 0 0 {name=RD2 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 60 0 0 {name=RD3 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 140 0 0 {name=RD4 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 220 0 0 {name=RD5 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 300 0 0 {name=RD6 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} -720 -20 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} -720 60 0 0 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} -720 140 0 0 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} -720 220 0 0 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} -720 300 0 0 {name=l31 lab=VSSA}
N -700 -130 -700 -150 {}
C {devices/lab_pin.sym} -700 -150 0 1 {name=l32 lab=VDDA}
N -700 -70 -700 -50 {}
C {devices/lab_pin.sym} -700 -60 0 0 {name=l33 lab=VD1}
N -700 10 -700 30 {}
C {devices/lab_pin.sym} -700 20 0 0 {name=l34 lab=VD2}
N -700 90 -700 110 {}
C {devices/lab_pin.sym} -700 100 0 0 {name=l35 lab=VD3}
N -700 170 -700 190 {}
C {devices/lab_pin.sym} -700 180 0 0 {name=l36 lab=VD4}
N -700 250 -700 260 {}
N -700 260 -700 270 {}
N -700 330 -700 350 {}
C {devices/lab_pin.sym} -700 350 0 1 {name=l37 lab=VSSA}
N -700 260 -400 260 {}
N -400 260 -180 260 {}
C {devices/lab_wire.sym} -460 260 0 0 {name=l38 lab=VREF}
C {devices/capa.sym} -400 290 0 0 {name=Cw7 m=1 value=2f}
N -400 320 -400 340 {}
C {devices/lab_pin.sym} -400 340 0 1 {name=l39 lab=VSSA}
T {RD1..RD6: 6 equal segments of 170 um, about
0.95 MOhm in all: VREF = VDDA/6 = 0.30 V at
1.8 V (0.27-0.33 V over the supply range)
for 1.9 uA} -995 -110 0 0 0.16 0.16 {}
T {Cw1..Cw8: estimated wire loads: Cw1 tail to the pair, Cw2 Cw3 output routing in the cell,
Cw4 CMFB gate line to the loads, Cw5 CM sense, Cw6 mirror gate line, Cw7 CM reference, Cw8 CMFB tail} 200 470 0 0 0.16 0.16 {}
