v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_bias: self-biased current reference, start-up, enable, mirrored outputs} 0 -1120 0 0 0.5 0.5 {}
T {Self-biased current reference (threshold-difference beta multiplier, res_high_po), start-up, enable, mirrored outputs.
Core: M1 (nfet_01v8 diode) against 8 x M2 (nfet_01v8_lvt) with R in M2's source: I0*R = Vgs(M1) - Vgs(M2) = (Vt - Vt_lvt) + n*UT*ln 8 + ... ~ 175 mV.
The Vt difference falls with temperature and n*UT*ln 8 rises: the sum rises ~9% over -40..105 C, as R (+514 ppm/K) does, so I0 is flat in temperature (+-1%).
I0 = 1.0 uA at tt 27 C with R = 3 x 58 um res_high_po_0p35 (~175 kOhm).  Outputs over tt/ss_cold/ff_hot and 1.62-1.98 V: 1.70..2.39 uA for 2 uA (-15/+19%, mostly the resistor corner).
Outputs: IB_VI 2 uA and IB_AUX 2 uA out of VDDA (PMOS mirror, 2 unit devices each), IB_PRE 5 uA sunk to VSSA (NMOS mirror, 5 unit devices).
EN high = on. EN low: VP clamped to VDDA, VN to VSSA, start-up node SU to VSSA, start-up pull-up opened: every output zero, no node floats.
Start-up: SU is pulled up by a weak PMOS stack whose gates sit on VN; while the core is off (VN ~ 0) SU rises and MSU3 injects current from VP into VN.
Once the core runs, MSU2A/B (2 units on VN) hold SU near VSSA and the pull-up gates (VN) starve it: MSU3 is off (Vgs < 0), standing pull-up current 0.02..0.33 uA in its own branch.
VDDA current at 1.8 V 27 C: core 2 x 1.0 uA + IB_VI + IB_AUX 4.0 uA + start-up branch 0.08 uA = 6.1 uA (IB_PRE's 5.2 uA comes from the preamp's diode).
Bodies: NMOS on VSSA, PMOS on VDDA, resistors on VSSA.  Unit arrays are vector instances (one symbol, one device a name).} 0 -1050 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -760 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 -700 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 2400 -230 0 0 {name=p4 lab=IB_VI}
C {devices/opin.sym} 2400 -320 0 0 {name=p5 lab=IB_AUX}
C {devices/opin.sym} 2400 -130 0 0 {name=p6 lab=IB_PRE}
N 0 300 1200 300 {lab=VSSA}
N 1200 300 1500 300 {lab=VSSA}
N 1500 300 1900 300 {lab=VSSA}

C {sky130_fd_pr/pfet3_01v8.sym} 180 -600 0 0 {name=MI1 L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -480 0 0 {name=MI2 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 -630 200 -650 {lab=VDDA}
C {devices/lab_pin.sym} 200 -650 0 1 {name=l1 lab=VDDA}
N 200 -450 200 -430 {lab=VSSA}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l2 lab=VSSA}
N 0 -700 100 -700 {lab=EN}
N 100 -700 1060 -700 {lab=EN}
N 100 -700 100 -540 {lab=EN}
N 100 -540 160 -540 {lab=EN}
N 160 -600 160 -540 {lab=EN}
N 160 -540 160 -480 {lab=EN}
N 200 -570 200 -540 {lab=ENB}
N 200 -540 200 -510 {lab=ENB}
N 200 -540 320 -540 {lab=ENB}
N 320 -540 320 -600 {lab=ENB}
N 320 -600 460 -600 {lab=ENB}
N 320 -540 320 -300 {lab=ENB}
N 320 -300 320 0 {lab=ENB}
C {devices/lab_wire.sym} 380 -600 0 0 {name=l3 lab=ENB}
N 320 -300 280 -300 {lab=ENB}
C {devices/capa.sym} 280 -270 0 1 {name=Cw_ENB m=1 value=2f}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l4 lab=VSSA}
T {MI1/MI2: local EN inverter
from VDDA, minimum-ish size,
drives four small gates} 20 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 480 -600 0 0 {name=MSU1C L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -490 0 0 {name=MSU1B L=7.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -380 0 0 {name=MSU1A L=7.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -630 500 -650 {lab=VDDA}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l5 lab=VDDA}
N 500 -570 500 -520 {lab=SUE}
C {devices/lab_pin.sym} 500 -545 0 0 {name=l6 lab=SUE}
N 500 -460 500 -410 {lab=SUM}
C {devices/lab_pin.sym} 500 -435 0 0 {name=l7 lab=SUM}
T {MSU1C: opens the start-up
pull-up when EN is low} 640 -620 0 0 0.2 0.2 {}
T {MSU1A/B: weak start-up pull-up, 2 x L=7.5
(L=20 has no valid bin at ss), gate on VN:
full on while the core is off, starved
(0.02-0.33 uA) once it runs} 640 -500 0 0 0.2 0.2 {}
N 460 -490 400 -490 {lab=VN}
N 400 -490 400 -380 {lab=VN}
N 400 -380 460 -380 {lab=VN}
N 400 -380 400 -240 {lab=VN}
N 400 -240 400 -100 {lab=VN}
N 400 -100 460 -100 {lab=VN}

N 500 -350 500 -320 {lab=SU}
N 500 -320 500 -160 {lab=SU}
N 500 -160 500 -130 {lab=SU}
C {devices/lab_wire.sym} 540 -320 0 0 {name=l8 lab=SU}
N 500 -320 580 -320 {lab=SU}
N 580 -320 980 -320 {lab=SU}
C {devices/capa.sym} 580 -290 0 0 {name=Cw_SU m=1 value=1f}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l9 lab=VSSA}
N 500 -160 780 -160 {lab=SU}
N 780 -160 780 -130 {lab=SU}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -100 0 0 {name=MSU2A,MSU2B L=2 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -70 500 -50 {lab=VSSA}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l10 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -100 0 0 {name=MSU4 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -70 780 -50 {lab=VSSA}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l11 lab=VSSA}
N 320 0 740 0 {lab=ENB}
N 740 0 940 0 {lab=ENB}
N 740 0 740 -100 {lab=ENB}
T {MSU2A/B: start-up sense,
2 units of M1 on VN: sink
~2 uA, 6x or more the
starved pull-up at every
corner, so SU sits below
10 mV} 420 30 0 0 0.2 0.2 {}
T {MSU4: holds SU
at VSSA while
EN is low} 640 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1000 -320 0 0 {name=MSU3 L=1 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -350 1020 -460 {lab=VP}
N 1020 -290 1020 -240 {lab=VN}
T {MSU3: start-up injector VP -> VN, small (a few
uA at most) so it cannot overdrive the core;
Vgs = SU - VN < 0 once running} 660 -305 0 0 0.2 0.2 {}

N 400 -240 880 -240 {lab=VN}
N 880 -240 980 -240 {lab=VN}
N 980 -240 1020 -240 {lab=VN}
N 1020 -240 1160 -240 {lab=VN}
N 1160 -240 1200 -240 {lab=VN}
C {devices/lab_wire.sym} 700 -240 0 0 {name=l12 lab=VN}
C {devices/capa.sym} 880 -210 0 0 {name=Cw_VN m=1 value=5f}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l13 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -100 0 0 {name=MEN L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 -130 980 -240 {lab=VN}
N 940 0 940 -100 {lab=ENB}
N 980 -70 980 -50 {lab=VSSA}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l14 lab=VSSA}
T {MEN: EN low clamps
VN to VSSA (NMOS
outputs off)} 840 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1080 -560 0 0 {name=MEP L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 -700 1060 -560 {lab=EN}
N 1100 -590 1100 -610 {lab=VDDA}
C {devices/lab_pin.sym} 1100 -610 0 1 {name=l15 lab=VDDA}
N 1100 -530 1100 -460 {lab=VP}
T {MEP: EN low clamps VP to VDDA (PMOS
outputs off); small, off when EN high} 1220 -640 0 0 0.2 0.2 {}

N 1020 -460 1100 -460 {lab=VP}
N 1100 -460 1160 -460 {lab=VP}
N 1160 -460 1360 -460 {lab=VP}
N 1360 -460 1460 -460 {lab=VP}
N 1460 -460 1720 -460 {lab=VP}
N 1720 -460 1920 -460 {lab=VP}
C {devices/lab_wire.sym} 1260 -460 0 0 {name=l16 lab=VP}
C {devices/capa.sym} 1360 -430 0 0 {name=Cw_VP m=1 value=5f}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l17 lab=VSSA}
T {Cw_VP, Cw_VN: gate
lines along the mirror
rows, ~50 um of met1} 1300 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 -380 0 0 {name=M3 L=4 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1200 -410 1200 -430 {lab=VDDA}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l18 lab=VDDA}
N 1160 -460 1160 -380 {lab=VP}
N 1200 -350 1200 -240 {lab=VN}
N 1200 -240 1200 -170 {lab=VN}
N 1200 -170 1200 -130 {lab=VN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -380 0 0 {name=M4 L=4 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -410 1500 -430 {lab=VDDA}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l19 lab=VDDA}
N 1460 -460 1460 -380 {lab=VP}
N 1460 -380 1460 -320 {lab=VP}
N 1460 -320 1500 -320 {lab=VP}
N 1500 -350 1500 -320 {lab=VP}
N 1500 -320 1500 -130 {lab=VP}
T {M3: core mirror unit, lvt for Vsg 0.75-0.87 V (headroom at ss_cold
1.62 V), L=4 for output resistance (supply rejection)
M4: diode of the PMOS mirror, same unit as M3} 1600 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1180 -100 0 0 {name=M1 L=2 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 -240 1160 -100 {lab=VN}
N 1200 -70 1200 300 {lab=VSSA}
T {M1: regular-Vt NMOS diode
of the core, W/L=2 at 1 uA:
moderate inversion, Vgs
~0.6 V; 8 um2 for Vt
matching (sigma ~1% of I0)} 1220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1480 -100 0 0 {name=M2A,M2B,M2C,M2D,M2E,M2F,M2G,M2H L=2 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1200 -170 1300 -170 {lab=VN}
N 1300 -170 1730 -170 {lab=VN}
N 1300 -170 1300 -100 {lab=VN}
N 1300 -100 1460 -100 {lab=VN}
T {M2A..M2H: 8 lvt units the size of M1:
Vgs(M1) - Vgs(M2) ~ 175 mV across R at tt
(Vt step + n*UT*ln 8, opposite temperature
slopes); interleaved with M1 in layout} 1620 -50 0 0 0.2 0.2 {}

N 1500 -70 1500 -40 {lab=VS}
N 1500 -40 1500 -10 {lab=VS}
C {devices/lab_pin.sym} 1500 -55 0 1 {name=l20 lab=VS}
N 1500 -40 1400 -40 {lab=VS}
C {devices/capa.sym} 1400 -10 0 1 {name=Cw_VS m=1 value=2f}
N 1400 20 1400 40 {lab=VSSA}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l21 lab=VSSA}
T {Cw_VS, Cw_SU, Cw_ENB:
short local nets} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 20 0 0 {name=R1 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l22 lab=VSSA}
N 1500 50 1500 80 {lab=R12}
C {devices/lab_pin.sym} 1500 65 0 0 {name=l23 lab=R12}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 110 0 0 {name=R2 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l24 lab=VSSA}
N 1500 140 1500 170 {lab=R23}
C {devices/lab_pin.sym} 1500 155 0 0 {name=l25 lab=R23}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=R3 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l26 lab=VSSA}
N 1500 230 1500 300 {lab=VSSA}
T {R1..R3: 3 x 58 um res_high_po_0p35
(~175 kOhm) sets I0 = 175 mV/R = 1.0 uA
at tt; its +514 ppm/K matches the rise
of the Vgs difference} 1620 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1780 -380 0 0 {name=MO1A,MO1B L=4 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1800 -410 1800 -430 {lab=VDDA}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l27 lab=VDDA}
N 1720 -460 1720 -380 {lab=VP}
N 1720 -380 1760 -380 {lab=VP}
N 1800 -350 1800 -230 {lab=IB_VI}
N 1800 -230 2200 -230 {lab=IB_VI}
N 2200 -230 2400 -230 {lab=IB_VI}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1980 -380 0 0 {name=MO2A,MO2B L=4 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2000 -410 2000 -430 {lab=VDDA}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l28 lab=VDDA}
N 1920 -460 1920 -380 {lab=VP}
N 1920 -380 1960 -380 {lab=VP}
N 2000 -350 2000 -320 {lab=IB_AUX}
N 2000 -320 2300 -320 {lab=IB_AUX}
N 2300 -320 2400 -320 {lab=IB_AUX}
T {MO1A/B: IB_VI = 2 units = 2 uA;
Vsd >= 0.7 V into the V-to-I diode
MO2A/B: IB_AUX = 2 units = 2 uA
into the aux-amp diode} 2120 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1880 -100 0 0 {name=MO3A,MO3B,MO3C,MO3D,MO3E L=2 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1730 -170 1730 -100 {lab=VN}
N 1730 -100 1860 -100 {lab=VN}
N 1900 -130 2100 -130 {lab=IB_PRE}
N 2100 -130 2400 -130 {lab=IB_PRE}
N 1900 -70 1900 300 {lab=VSSA}
T {MO3A..MO3E: IB_PRE = 5 units of M1
= 5 uA sunk from the preamp's PMOS diode} 1930 0 0 0 0.2 0.2 {}

C {devices/capa.sym} 2300 -290 0 0 {name=Cw_IBAUX m=1 value=2f}
C {devices/lab_pin.sym} 2300 -260 0 1 {name=l29 lab=VSSA}
C {devices/capa.sym} 2200 -200 0 0 {name=Cw_IBVI m=1 value=2f}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l30 lab=VSSA}
C {devices/capa.sym} 2100 -100 0 0 {name=Cw_IBPRE m=1 value=2f}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l31 lab=VSSA}
T {Cw_IB*: output stubs to the cell edge
(the inter-block routes are in shram_analog)} 1930 80 0 0 0.2 0.2 {}
