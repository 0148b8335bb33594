v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shram_ramp: ramp core. M0 (4K units in 10-bit, K in 8-bit) is the V-to-I second stage; six legs copy I_ref/(4K) each into X; lvt cascode (own n-well at X)
regulated by a folded-cascode aux amp holds X = VR; RST steers the legs to VZ and ties VRAMP to VZ; C = Cfix + code*Cu} -2300 -1480 0 0 0.5 0.5 {}
C {devices/iopin.sym} -2300 -1320 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -2300 1340 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} -2300 -500 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -2300 -1180 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} -2300 -880 0 1 {name=p5 lab=VR}
C {devices/ipin.sym} -2300 -440 0 0 {name=p6 lab=VZ}
C {devices/ipin.sym} -2300 -580 0 0 {name=p7 lab=IB_AUX}
C {devices/ipin.sym} -2300 -1220 0 0 {name=p8 lab=RST}
C {devices/ipin.sym} -2300 -700 0 0 {name=p9 lab=MODE8}
C {devices/ipin.sym} -2300 -280 0 0 {name=p10 lab=TRIM7}
C {devices/ipin.sym} -2300 -80 0 0 {name=p11 lab=TRIM6}
C {devices/ipin.sym} -2300 120 0 0 {name=p12 lab=TRIM5}
C {devices/ipin.sym} -2300 320 0 0 {name=p13 lab=TRIM4}
C {devices/ipin.sym} -2300 520 0 0 {name=p14 lab=TRIM3}
C {devices/ipin.sym} -2300 720 0 0 {name=p15 lab=TRIM2}
C {devices/ipin.sym} -2300 920 0 0 {name=p16 lab=TRIM1}
C {devices/ipin.sym} -2300 1120 0 0 {name=p17 lab=TRIM0}
C {devices/opin.sym} 3000 -600 0 0 {name=p18 lab=VRAMP}
T {M0: 64 lvt units 2/20 (source VDDA, drain VR); units 0..15
always on PG, units 16..63 on G48 (10-bit only)} -2000 -1340 0 0 0.3 0.3 {}
N -2300 -1180 -1980 -1180 {}
N -1980 -1180 -1600 -1180 {}
N -1600 -1180 660 -1180 {}
N -2300 -1220 1040 -1220 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1920 -1000 0 0 {name=M0A[15:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1920 -910 0 0 {name=M0B[15:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1900 -1030 -1900 -1050 {}
C {devices/lab_pin.sym} -1900 -1050 0 1 {name=l1 lab=VDDA}
N -1900 -970 -1900 -940 {bus=true}
C {devices/lab_pin.sym} -1900 -955 0 1 {name=l2 lab=MM0P[15:0]}
N -1980 -1180 -1980 -1000 {}
N -1980 -1000 -1980 -910 {}
N -1940 -1000 -1980 -1000 {}
N -1940 -910 -1980 -910 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1120 -1000 0 0 {name=M0C[47:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1120 -910 0 0 {name=M0D[47:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1100 -1030 -1100 -1050 {}
C {devices/lab_pin.sym} -1100 -1050 0 1 {name=l3 lab=VDDA}
N -1100 -970 -1100 -940 {bus=true}
C {devices/lab_pin.sym} -1100 -955 0 1 {name=l4 lab=MM0G[47:0]}
N -1180 -1000 -1180 -980 {}
N -1180 -980 -1180 -910 {}
N -1140 -1000 -1180 -1000 {}
N -1140 -910 -1180 -910 {}
N -2300 -880 -1900 -880 {}
N -1900 -880 -1100 -880 {}
N -1100 -880 -120 -880 {}
T {M0 units: two 2/20 in series (80 um2): K-of-4K ratio 0.27% 1 sigma
over 40 seeds (one 2/20: 0.42%, wider units sit nearer weak inversion
and gain little); Vdsat about 0.14 V (10-bit) 0.25 V (8-bit) at
ss -40 C under Vsd 0.42 V. M0A/M0B: units 0..15 on PG;
M0C/M0D: units 16..63 on G48} -2000 -860 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1720 -1010 0 0 {name=MSWP L=0.5 W=4 body=VDDA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1480 -1010 0 1 {name=MSWN L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1340 -1010 0 0 {name=MPU48 L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1700 -1040 -1600 -1040 {}
N -1600 -1040 -1500 -1040 {}
N -1600 -1180 -1600 -1040 {}
N -1700 -980 -1500 -980 {}
N -1500 -980 -1320 -980 {}
N -1320 -980 -1180 -980 {}
C {devices/lab_wire.sym} -1290 -980 2 0 {name=l5 lab=G48}
N -1320 -1040 -1320 -1060 {}
C {devices/lab_pin.sym} -1320 -1060 0 1 {name=l6 lab=VDDA}
N -1460 -1010 -1410 -1010 {}
N -1410 -1010 -1360 -1010 {}
T {MSWP: PG-G48 gate of the 10-bit units,
on where PG is high (ff); standard Vt:
an lvt PMOS here leaked 0.2 uA into PG
at ff 105 C in 8-bit; W 4: its channel
noise on G48 reaches the ramp current} -1790 -1170 0 0 0.16 0.16 {}
T {MSWN: lvt NMOS half of the gate, on where PG is low (ss 1.62 V: 0.9 V);
no DC current flows. MPU48: unused units gates to VDDA in 8-bit} -1580 -1170 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1820 -740 0 0 {name=IM1_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1820 -660 0 0 {name=IM1_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1660 -740 0 0 {name=IM2_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 -660 0 0 {name=IM2_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1800 -770 -1800 -790 {}
C {devices/lab_pin.sym} -1800 -790 0 1 {name=l7 lab=VDDA}
N -1800 -630 -1800 -610 {}
C {devices/lab_pin.sym} -1800 -610 0 1 {name=l8 lab=VSSA}
N -1640 -770 -1640 -790 {}
C {devices/lab_pin.sym} -1640 -790 0 1 {name=l9 lab=VDDA}
N -1640 -630 -1640 -610 {}
C {devices/lab_pin.sym} -1640 -610 0 1 {name=l10 lab=VSSA}
N -1860 -740 -1860 -700 {}
N -1860 -700 -1860 -660 {}
N -1840 -740 -1860 -740 {}
N -1840 -660 -1860 -660 {}
N -2300 -700 -1860 -700 {}
N -1800 -710 -1800 -700 {}
N -1800 -700 -1800 -690 {}
N -1800 -700 -1700 -700 {}
C {devices/lab_wire.sym} -1730 -700 0 0 {name=l11 lab=M8B}
N -1700 -740 -1700 -700 {}
N -1700 -700 -1700 -660 {}
N -1680 -740 -1700 -740 {}
N -1680 -660 -1700 -660 {}
N -1640 -710 -1640 -700 {}
N -1640 -700 -1640 -690 {}
N -1640 -700 -1530 -700 {}
N -1530 -700 -1530 -900 {}
N -1530 -900 -1760 -900 {}
N -1760 -900 -1760 -1010 {}
N -1760 -1010 -1740 -1010 {}
C {devices/lab_wire.sym} -1600 -900 0 0 {name=l12 lab=M8D}
N -1700 -660 -1700 -600 {}
N -1700 -600 -1410 -600 {}
N -1410 -600 -1410 -1010 {}
T {IM1: MODE8 to M8B; IM2: M8B to M8D
(minimum inverters from VDDA)} -1880 -560 0 0 0.16 0.16 {}
T {aux amp bias from IB_AUX (2 uA in): tail 2 uA,
PMOS sources 1.5 uA, folded branches 0.5 uA} -1240 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1180 -760 0 0 {name=IEN_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 -680 0 0 {name=IEN_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1160 -790 -1160 -810 {}
C {devices/lab_pin.sym} -1160 -810 0 1 {name=l20 lab=VDDA}
N -1160 -650 -1160 -630 {}
C {devices/lab_pin.sym} -1160 -630 0 1 {name=l21 lab=VSSA}
N -1200 -760 -1220 -760 {}
N -1200 -680 -1220 -680 {}
N -2300 -500 -1220 -500 {}
N -1220 -500 420 -500 {}
N -1220 -500 -1220 -680 {}
N -1220 -680 -1220 -760 {}
N -1160 -730 -1160 -720 {}
N -1160 -720 -1160 -710 {}
N -1160 -720 -1040 -720 {}
N -1040 -720 -1040 -640 {}
N -1040 -640 -1020 -640 {}
C {devices/lab_wire.sym} -1060 -720 0 0 {name=l22 lab=ENB}
T {IEN: EN to ENB} -1150 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -640 0 0 {name=MAOFF L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -980 -610 -980 -600 {}
C {devices/lab_pin.sym} -980 -600 0 1 {name=l23 lab=VSSA}
C {sky130_fd_pr/nfet3_01v8.sym} -840 -640 0 0 {name=MAB L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -820 -610 -820 -600 {}
C {devices/lab_pin.sym} -820 -600 0 1 {name=l24 lab=VSSA}
N -820 -670 -820 -700 {}
N -820 -700 -860 -700 {}
N -860 -700 -860 -640 {}
N -860 -640 -860 -580 {}
N -980 -670 -980 -700 {}
N -980 -700 -860 -700 {}
N -2300 -580 -860 -580 {}
N -860 -580 -720 -580 {}
N -720 -580 -560 -580 {}
N -560 -580 -380 -580 {}
C {devices/lab_wire.sym} -1300 -580 0 0 {name=l25 lab=IB_AUX}
C {sky130_fd_pr/nfet3_01v8.sym} -700 -640 0 0 {name=MNB1 L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 -610 -680 -600 {}
C {devices/lab_pin.sym} -680 -600 0 1 {name=l26 lab=VSSA}
N -720 -640 -720 -580 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -700 -790 0 0 {name=MPB L=4 W=4 body=VDDA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -680 -820 -680 -840 {}
C {devices/lab_pin.sym} -680 -840 0 1 {name=l27 lab=VDDA}
N -720 -790 -720 -740 {}
N -720 -740 -680 -740 {}
N -680 -760 -680 -740 {}
N -680 -740 -680 -670 {}
N -720 -790 -720 -1120 {}
N -720 -1120 20 -1120 {}
N 20 -1120 20 -1000 {}
C {devices/lab_wire.sym} -400 -1120 0 0 {name=l28 lab=VBP}
C {sky130_fd_pr/res_high_po_0p35.sym} -520 -810 0 0 {name=RB L=124 model=res_high_po_0p35 spiceprefix=X mult=1}
N -520 -840 -520 -860 {}
C {devices/lab_pin.sym} -520 -860 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} -540 -810 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -720 0 0 {name=MPBD L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -520 -780 -520 -765 {}
N -520 -765 -520 -750 {}
C {devices/lab_pin.sym} -520 -765 0 0 {name=l31 lab=NRB}
N -520 -720 -520 -750 {}
N -560 -720 -560 -680 {}
N -560 -680 -520 -680 {}
N -520 -690 -520 -680 {}
N -520 -680 -520 -670 {}
C {sky130_fd_pr/nfet3_01v8.sym} -540 -640 0 0 {name=MNB2 L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -520 -610 -520 -600 {}
C {devices/lab_pin.sym} -520 -600 0 1 {name=l32 lab=VSSA}
N -560 -640 -560 -580 {}
N -520 -680 -420 -680 {}
N -420 -680 -420 -530 {}
N -420 -530 20 -530 {}
N 20 -530 20 -700 {}
C {devices/lab_wire.sym} -300 -530 0 0 {name=l33 lab=VBPC}
C {sky130_fd_pr/nfet3_01v8.sym} -360 -790 0 0 {name=MAT L=4 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -340 -760 -340 -740 {}
C {devices/lab_pin.sym} -340 -740 0 1 {name=l34 lab=VSSA}
N -380 -790 -380 -580 {}
T {MAB: IB_AUX diode 2/4, L 4 for mirror accuracy
MAOFF: aux amp off when EN low
MNB1: 2 uA into the VBP diode
MNB2: 2 uA through RB and MPBD} -1100 -480 0 0 0.16 0.16 {}
T {MPB: VBP diode 4/4 at 2 uA;
MP1,MP2 are 3/4 = 1.5 uA} -860 -1000 0 0 0.16 0.16 {}
T {RB: 124 um (~125 kOhm): 0.25 V drop sets the folding
nodes ~0.25 V below VDDA at every corner
MPBD: diode at the cascodes current density (8/1 at
2 uA vs 2/1 at 0.5 uA): VBPC = VDDA - 0.25 V - Vsg} -640 -1000 0 0 0.16 0.16 {}
T {MAT: tail 2 uA (1:1);
Vds ~0.5 V at
1.2 V CM} -370 -725 0 0 0.16 0.16 {}
T {aux amp: NMOS-input folded cascode, output VC = cascode
gate (0.2 .. 1.3 V); VR on the + side, X on the - side} -440 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -1000 0 1 {name=MP1 L=4 W=3 body=VDDA nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -1000 0 0 {name=MP2 L=4 W=3 body=VDDA nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -180 -1030 -180 -1050 {}
C {devices/lab_pin.sym} -180 -1050 0 0 {name=l35 lab=VDDA}
N 220 -1030 220 -1050 {}
C {devices/lab_pin.sym} 220 -1050 0 1 {name=l36 lab=VDDA}
N -140 -1000 20 -1000 {}
N 20 -1000 180 -1000 {}
N -180 -970 -180 -940 {}
N -180 -940 -80 -940 {}
N 220 -970 220 -940 {}
N 120 -940 220 -940 {}
C {devices/lab_wire.sym} -110 -940 0 0 {name=l37 lab=F1}
C {devices/lab_wire.sym} 190 -940 0 0 {name=l38 lab=F2}
C {sky130_fd_pr/nfet3_01v8.sym} -100 -880 0 0 {name=MA1 L=1 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -880 0 1 {name=MA2 L=1 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 -940 -80 -910 {}
N 120 -940 120 -910 {}
N -80 -850 -80 -830 {}
N 120 -850 120 -830 {}
N -340 -830 -80 -830 {}
N -80 -830 120 -830 {}
N -340 -830 -340 -820 {}
C {devices/lab_wire.sym} -240 -830 0 0 {name=l39 lab=ATAIL}
N -180 -940 -180 -730 {}
N 220 -940 220 -730 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -700 0 1 {name=MPC1 L=1 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -700 0 0 {name=MPC2 L=1 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -140 -700 20 -700 {}
N 20 -700 180 -700 {}
C {sky130_fd_pr/nfet3_01v8.sym} -160 -600 0 1 {name=MN1 L=4 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -600 0 0 {name=MN2 L=4 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -570 -180 -550 {}
C {devices/lab_pin.sym} -180 -550 0 0 {name=l40 lab=VSSA}
N 220 -570 220 -550 {}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l41 lab=VSSA}
N -180 -670 -180 -645 {}
N -180 -645 -180 -630 {}
N -140 -600 -140 -645 {}
N -140 -645 -180 -645 {}
N -140 -600 180 -600 {}
C {devices/lab_wire.sym} 100 -600 0 0 {name=l42 lab=D1}
N 220 -670 220 -650 {}
N 220 -650 220 -630 {}
T {MP1: folding source 1.5 uA, L 4 for output resistance
MP2: folding source 1.5 uA} -440 -1105 0 0 0.16 0.16 {}
T {MA1: + input (VR), 4/1: gm ~30 uS at 1 uA
MA2: - input (X), matched to MA1} -150 -815 0 0 0.16 0.16 {}
T {MPC1: folding cascode 0.5 uA, lvt for swing
MPC2: folding cascode, drives VC} -150 -770 0 0 0.16 0.16 {}
T {MN1: mirror diode 0.5 uA, L 4
MN2: mirror output; VC can go
down to ~0.15 V} 30 -590 0 0 0.16 0.16 {}
N 160 -880 330 -880 {}
N 330 -880 330 -1060 {}
N 330 -1060 520 -1060 {}
N 520 -1060 520 -1020 {}
C {devices/lab_wire.sym} 420 -1060 0 0 {name=l50 lab=XS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -990 0 0 {name=RXB L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -910 0 0 {name=RXA L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -990 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 500 -910 0 0 {name=l52 lab=VSSA}
N 520 -960 520 -950 {}
N 520 -950 520 -940 {}
C {devices/lab_pin.sym} 520 -950 0 0 {name=l53 lab=XM}
N 520 -880 740 -880 {}
C {devices/lab_wire.sym} 660 -880 0 0 {name=l54 lab=X}
T {RXA,RXB: 2 x 5 um (~10 kOhm) in series with
the MA2 gate, pole near 500 MHz; their joint XM
is where the rc_loop bench opens the cascode
loop (aux amp input)} 340 -1160 0 0 0.16 0.16 {}
N 220 -650 330 -650 {}
N 330 -650 480 -650 {}
N 480 -650 630 -650 {}
N 630 -650 630 -800 {}
N 630 -800 700 -800 {}
C {devices/lab_wire.sym} 610 -650 0 0 {name=l55 lab=VC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -620 0 0 {name=CCA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 330 -590 330 -570 {}
C {devices/lab_pin.sym} 330 -570 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -720 0 0 {name=MPUC L=0.5 W=0.42 body=VDDA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 480 -750 480 -770 {}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l57 lab=VDDA}
N 480 -690 480 -650 {}
N 420 -500 420 -720 {}
N 420 -720 440 -720 {}
T {CCA: 22x22 um MIM (~0.98 pF): dominant
pole of the cascode loop, far below the
X pole gm(MC)/C(X)} 230 -535 0 0 0.16 0.16 {}
T {MPUC: cascode gate to VDDA
when EN low (cascode off)} 450 -630 0 0 0.16 0.16 {}
T {legs L1..L6 (one M0 unit each, gate PG, drains joined at
X = VR) and the regulated lvt cascode} 300 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 -1000 0 0 {name=MLA[5:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 -910 0 0 {name=MLB[5:0] L=20 W=2 body=VDDA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 -1030 740 -1050 {}
C {devices/lab_pin.sym} 740 -1050 0 1 {name=l58 lab=VDDA}
N 740 -970 740 -940 {bus=true}
C {devices/lab_pin.sym} 740 -955 0 1 {name=l59 lab=MML[5:0]}
N 660 -1180 660 -1000 {}
N 660 -1000 660 -910 {}
N 700 -1000 660 -1000 {}
N 700 -910 660 -910 {}
T {ML1..6 (MLA/MLB): legs, one M0 unit
(series pair) each: I_ramp = 1.5 I_ref/K
(10-bit), 6 I_ref/K (8-bit); six legs and
C 1.5x (not four) for ramp-current noise:
the legs' channel noise goes as 1/C at a
fixed slope (design notes)} 840 -1000 0 0 0.16 0.16 {}
N 740 -880 740 -830 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -800 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 740 -800 740 -830 {}
T {MC: cascode 4/1, own n-well tied
to X; Vsg 0.1..0.6 V over corners
keeps VC in 0.5..1.3 V} 840 -840 0 0 0.16 0.16 {}
N 740 -770 740 -730 {}
N 740 -730 980 -730 {}
N 740 -730 740 -710 {}
N 980 -730 980 -710 {}
C {devices/lab_wire.sym} 940 -730 0 0 {name=l60 lab=Y}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -680 0 1 {name=MS2 L=1 W=0.63 body=VSSA nf=1 mult=1 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -680 0 1 {name=MS1 L=1 W=1.26 body=VSSA nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -570 0 0 {name=MRST L=1 W=1.26 body=VSSA nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -760 800 -680 {}
N 800 -680 800 -570 {}
N 800 -570 820 -570 {}
N 780 -680 800 -680 {}
N 740 -650 740 -540 {}
N 740 -540 860 -540 {}
N 740 -540 740 -440 {}
N -2300 -440 740 -440 {}
C {devices/lab_wire.sym} 660 -440 0 0 {name=l61 lab=VZ}
N 980 -650 980 -600 {}
N 860 -600 980 -600 {}
T {MS1: ramp-side steering switch, same size as MRST
so their channel charges cancel on VRAMP
MS2: dump switch: legs current into VZ during reset,
cascode stays biased (W 1.5x with the six legs)
MRST: reset switch VRAMP to VZ, carries no current;
L 1 for pA leakage at ff 105 C; W 1.26: brings VRAMP
(C 1.5x) back from 0.6 V within the 8-bit frame's 30 clocks} 1000 -575 0 0 0.16 0.16 {}
T {local drivers from VDDA (static or
slow edges: minimum inverters)} 1000 -1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -900 0 0 {name=IR1_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -820 0 0 {name=IR1_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -900 0 0 {name=IR2_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -820 0 0 {name=IR2_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -930 1100 -950 {}
C {devices/lab_pin.sym} 1100 -950 0 1 {name=l62 lab=VDDA}
N 1100 -790 1100 -770 {}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l63 lab=VSSA}
N 1280 -930 1280 -950 {}
C {devices/lab_pin.sym} 1280 -950 0 1 {name=l64 lab=VDDA}
N 1280 -790 1280 -770 {}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=l65 lab=VSSA}
N 1040 -1220 1040 -900 {}
N 1040 -900 1040 -860 {}
N 1040 -860 1040 -820 {}
N 1060 -900 1040 -900 {}
N 1060 -820 1040 -820 {}
N 1100 -870 1100 -860 {}
N 1100 -860 1100 -850 {}
N 1100 -860 1220 -860 {}
N 1220 -900 1220 -860 {}
N 1220 -860 1220 -820 {}
N 1240 -900 1220 -900 {}
N 1240 -820 1220 -820 {}
N 1220 -820 1220 -680 {}
N 1220 -680 1020 -680 {}
C {devices/lab_wire.sym} 1140 -680 0 0 {name=l66 lab=RSTB}
N 1280 -870 1280 -860 {}
N 1280 -860 1280 -850 {}
N 1280 -860 1390 -860 {}
N 1390 -860 1390 -760 {}
N 1390 -760 800 -760 {}
C {devices/lab_wire.sym} 1000 -760 0 0 {name=l67 lab=RSTD}
T {IR1: RST to RSTB (gate of the ramp-side steering switch)
IR2: RSTB to RSTD (dump switch and reset switch)} 1060 -1040 0 0 0.16 0.16 {}
T {capacitor: Cfix 9 plates 28.5x28.1 um + 8-bit binary array of 4.95x4.95 um units (bit i = 2^i units) with bottom-plate switches} 1400 -820 0 0 0.3 0.3 {}
N 980 -600 1360 -600 {}
N 1360 -600 1560 -600 {}
N 1560 -600 1740 -600 {}
N 1740 -600 1920 -600 {}
N 1920 -600 2100 -600 {}
N 2100 -600 2280 -600 {}
N 2280 -600 2460 -600 {}
N 2460 -600 2640 -600 {}
N 2640 -600 2820 -600 {}
N 2820 -600 3000 -600 {}
C {devices/lab_wire.sym} 1300 -600 0 0 {name=l70 lab=VRAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -570 0 0 {name=CF[8:0] model=cap_mim_m3_1 W=28.5 L=28.1 MF=1 spiceprefix=X}
N 1360 -540 1360 -520 {}
C {devices/lab_pin.sym} 1360 -520 0 1 {name=l71 lab=VSSA}
T {CF: Cfix plates, 9 x 1.62 pF = 0.64 C(128): 28.5 x 28.1 um, so that with the
drawn core's wiring, shields and off bits' lines (extracted)
the slope at code 128 lies about 22 % slow at ss_cold and 14 % fast at ff_hot,
slow enough that the trim still reaches the fast crossings (docs/design-notes.md);
large plates keep the edge term under 0.5%} 1320 -700 0 0 0.16 0.16 {}
T {CU: trim unit 4.95x4.95 um (~52.3 fF), 128 of them = 0.29 C(128);
bank k = 2^k units between VRAMP and its bottom plate Bk
MT0..MT7: bottom-plate switches, W 0.42 (MT0..MT4), 1, 2, 4 / L 0.5:
Ron x bank current keeps the ramp-start step under 25 uV (8-bit; sized with
the 4 um unit, the bank currents 1.5x since, the step not re-measured);
off leakage ~10 pA/um at ff 105 C} 1560 -700 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -570 0 0 {name=CU7[127:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 1560 -540 1560 -525 {}
N 1560 -525 1560 -510 {}
C {devices/lab_pin.sym} 1560 -525 0 1 {name=l100 lab=B7}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 -480 0 0 {name=MT7 L=0.5 W=4 body=VSSA nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -450 1560 -430 {}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l101 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -570 0 0 {name=CU6[63:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 1740 -540 1740 -525 {}
N 1740 -525 1740 -510 {}
C {devices/lab_pin.sym} 1740 -525 0 1 {name=l102 lab=B6}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 -480 0 0 {name=MT6 L=0.5 W=2 body=VSSA nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1740 -450 1740 -430 {}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l103 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -570 0 0 {name=CU5[31:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 1920 -540 1920 -525 {}
N 1920 -525 1920 -510 {}
C {devices/lab_pin.sym} 1920 -525 0 1 {name=l104 lab=B5}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -480 0 0 {name=MT5 L=0.5 W=1 body=VSSA nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 -450 1920 -430 {}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l105 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -570 0 0 {name=CU4[15:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 2100 -540 2100 -525 {}
N 2100 -525 2100 -510 {}
C {devices/lab_pin.sym} 2100 -525 0 1 {name=l106 lab=B4}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 -480 0 0 {name=MT4 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2100 -450 2100 -430 {}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l107 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -570 0 0 {name=CU3[7:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 2280 -540 2280 -525 {}
N 2280 -525 2280 -510 {}
C {devices/lab_pin.sym} 2280 -525 0 1 {name=l108 lab=B3}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 -480 0 0 {name=MT3 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2280 -450 2280 -430 {}
C {devices/lab_pin.sym} 2280 -430 0 1 {name=l109 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -570 0 0 {name=CU2[3:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 2460 -540 2460 -525 {}
N 2460 -525 2460 -510 {}
C {devices/lab_pin.sym} 2460 -525 0 1 {name=l110 lab=B2}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 -480 0 0 {name=MT2 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2460 -450 2460 -430 {}
C {devices/lab_pin.sym} 2460 -430 0 1 {name=l111 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -570 0 0 {name=CU1[1:0] model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 2640 -540 2640 -525 {}
N 2640 -525 2640 -510 {}
C {devices/lab_pin.sym} 2640 -525 0 1 {name=l112 lab=B1}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -480 0 0 {name=MT1 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2640 -450 2640 -430 {}
C {devices/lab_pin.sym} 2640 -430 0 1 {name=l113 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -570 0 0 {name=CU0 model=cap_mim_m3_1 W=4.95 L=4.95 MF=1 spiceprefix=X}
N 2820 -540 2820 -525 {}
N 2820 -525 2820 -510 {}
C {devices/lab_pin.sym} 2820 -525 0 1 {name=l114 lab=B0}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -480 0 0 {name=MT0 L=0.5 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 -450 2820 -430 {}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l115 lab=VSSA}
T {trim drivers: TRIMk to its bottom-plate switch, two inverters (ITk1, ITk2) per bit} 300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -320 0 0 {name=IT71_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -240 0 0 {name=IT71_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -320 0 0 {name=IT72_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -240 0 0 {name=IT72_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -350 1100 -370 {}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l200 lab=VDDA}
N 1100 -210 1100 -190 {}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l201 lab=VSSA}
N 1280 -350 1280 -370 {}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l202 lab=VDDA}
N 1280 -210 1280 -190 {}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l203 lab=VSSA}
N -2300 -280 1040 -280 {}
N 1040 -320 1040 -280 {}
N 1040 -280 1040 -240 {}
N 1060 -320 1040 -320 {}
N 1060 -240 1040 -240 {}
N 1100 -290 1100 -280 {}
N 1100 -280 1100 -270 {}
N 1100 -280 1220 -280 {}
C {devices/lab_wire.sym} 1200 -280 0 0 {name=l204 lab=T7B}
N 1220 -320 1220 -280 {}
N 1220 -280 1220 -240 {}
N 1240 -320 1220 -320 {}
N 1240 -240 1220 -240 {}
N 1280 -290 1280 -280 {}
N 1280 -280 1280 -270 {}
N 1280 -280 1520 -280 {}
C {devices/lab_wire.sym} 1420 -280 0 0 {name=l205 lab=T7D}
N 1520 -280 1520 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -120 0 0 {name=IT61_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -40 0 0 {name=IT61_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -120 0 0 {name=IT62_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -40 0 0 {name=IT62_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -150 1100 -170 {}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l210 lab=VDDA}
N 1100 -10 1100 10 {}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l211 lab=VSSA}
N 1280 -150 1280 -170 {}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l212 lab=VDDA}
N 1280 -10 1280 10 {}
C {devices/lab_pin.sym} 1280 10 0 1 {name=l213 lab=VSSA}
N -2300 -80 1040 -80 {}
N 1040 -120 1040 -80 {}
N 1040 -80 1040 -40 {}
N 1060 -120 1040 -120 {}
N 1060 -40 1040 -40 {}
N 1100 -90 1100 -80 {}
N 1100 -80 1100 -70 {}
N 1100 -80 1220 -80 {}
C {devices/lab_wire.sym} 1200 -80 0 0 {name=l214 lab=T6B}
N 1220 -120 1220 -80 {}
N 1220 -80 1220 -40 {}
N 1240 -120 1220 -120 {}
N 1240 -40 1220 -40 {}
N 1280 -90 1280 -80 {}
N 1280 -80 1280 -70 {}
N 1280 -80 1700 -80 {}
C {devices/lab_wire.sym} 1420 -80 0 0 {name=l215 lab=T6D}
N 1700 -80 1700 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 80 0 0 {name=IT51_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 160 0 0 {name=IT51_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 80 0 0 {name=IT52_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 160 0 0 {name=IT52_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 50 1100 30 {}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l220 lab=VDDA}
N 1100 190 1100 210 {}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l221 lab=VSSA}
N 1280 50 1280 30 {}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l222 lab=VDDA}
N 1280 190 1280 210 {}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l223 lab=VSSA}
N -2300 120 1040 120 {}
N 1040 80 1040 120 {}
N 1040 120 1040 160 {}
N 1060 80 1040 80 {}
N 1060 160 1040 160 {}
N 1100 110 1100 120 {}
N 1100 120 1100 130 {}
N 1100 120 1220 120 {}
C {devices/lab_wire.sym} 1200 120 0 0 {name=l224 lab=T5B}
N 1220 80 1220 120 {}
N 1220 120 1220 160 {}
N 1240 80 1220 80 {}
N 1240 160 1220 160 {}
N 1280 110 1280 120 {}
N 1280 120 1280 130 {}
N 1280 120 1880 120 {}
C {devices/lab_wire.sym} 1420 120 0 0 {name=l225 lab=T5D}
N 1880 120 1880 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 280 0 0 {name=IT41_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 360 0 0 {name=IT41_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 280 0 0 {name=IT42_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 360 0 0 {name=IT42_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 250 1100 230 {}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l230 lab=VDDA}
N 1100 390 1100 410 {}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l231 lab=VSSA}
N 1280 250 1280 230 {}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l232 lab=VDDA}
N 1280 390 1280 410 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l233 lab=VSSA}
N -2300 320 1040 320 {}
N 1040 280 1040 320 {}
N 1040 320 1040 360 {}
N 1060 280 1040 280 {}
N 1060 360 1040 360 {}
N 1100 310 1100 320 {}
N 1100 320 1100 330 {}
N 1100 320 1220 320 {}
C {devices/lab_wire.sym} 1200 320 0 0 {name=l234 lab=T4B}
N 1220 280 1220 320 {}
N 1220 320 1220 360 {}
N 1240 280 1220 280 {}
N 1240 360 1220 360 {}
N 1280 310 1280 320 {}
N 1280 320 1280 330 {}
N 1280 320 2060 320 {}
C {devices/lab_wire.sym} 1420 320 0 0 {name=l235 lab=T4D}
N 2060 320 2060 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 480 0 0 {name=IT31_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 560 0 0 {name=IT31_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 480 0 0 {name=IT32_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 560 0 0 {name=IT32_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 450 1100 430 {}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l240 lab=VDDA}
N 1100 590 1100 610 {}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l241 lab=VSSA}
N 1280 450 1280 430 {}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l242 lab=VDDA}
N 1280 590 1280 610 {}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l243 lab=VSSA}
N -2300 520 1040 520 {}
N 1040 480 1040 520 {}
N 1040 520 1040 560 {}
N 1060 480 1040 480 {}
N 1060 560 1040 560 {}
N 1100 510 1100 520 {}
N 1100 520 1100 530 {}
N 1100 520 1220 520 {}
C {devices/lab_wire.sym} 1200 520 0 0 {name=l244 lab=T3B}
N 1220 480 1220 520 {}
N 1220 520 1220 560 {}
N 1240 480 1220 480 {}
N 1240 560 1220 560 {}
N 1280 510 1280 520 {}
N 1280 520 1280 530 {}
N 1280 520 2240 520 {}
C {devices/lab_wire.sym} 1420 520 0 0 {name=l245 lab=T3D}
N 2240 520 2240 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 680 0 0 {name=IT21_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 760 0 0 {name=IT21_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 680 0 0 {name=IT22_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 760 0 0 {name=IT22_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 650 1100 630 {}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l250 lab=VDDA}
N 1100 790 1100 810 {}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l251 lab=VSSA}
N 1280 650 1280 630 {}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l252 lab=VDDA}
N 1280 790 1280 810 {}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l253 lab=VSSA}
N -2300 720 1040 720 {}
N 1040 680 1040 720 {}
N 1040 720 1040 760 {}
N 1060 680 1040 680 {}
N 1060 760 1040 760 {}
N 1100 710 1100 720 {}
N 1100 720 1100 730 {}
N 1100 720 1220 720 {}
C {devices/lab_wire.sym} 1200 720 0 0 {name=l254 lab=T2B}
N 1220 680 1220 720 {}
N 1220 720 1220 760 {}
N 1240 680 1220 680 {}
N 1240 760 1220 760 {}
N 1280 710 1280 720 {}
N 1280 720 1280 730 {}
N 1280 720 2420 720 {}
C {devices/lab_wire.sym} 1420 720 0 0 {name=l255 lab=T2D}
N 2420 720 2420 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 880 0 0 {name=IT11_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 960 0 0 {name=IT11_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 880 0 0 {name=IT12_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 960 0 0 {name=IT12_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 850 1100 830 {}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l260 lab=VDDA}
N 1100 990 1100 1010 {}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l261 lab=VSSA}
N 1280 850 1280 830 {}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l262 lab=VDDA}
N 1280 990 1280 1010 {}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l263 lab=VSSA}
N -2300 920 1040 920 {}
N 1040 880 1040 920 {}
N 1040 920 1040 960 {}
N 1060 880 1040 880 {}
N 1060 960 1040 960 {}
N 1100 910 1100 920 {}
N 1100 920 1100 930 {}
N 1100 920 1220 920 {}
C {devices/lab_wire.sym} 1200 920 0 0 {name=l264 lab=T1B}
N 1220 880 1220 920 {}
N 1220 920 1220 960 {}
N 1240 880 1220 880 {}
N 1240 960 1220 960 {}
N 1280 910 1280 920 {}
N 1280 920 1280 930 {}
N 1280 920 2600 920 {}
C {devices/lab_wire.sym} 1420 920 0 0 {name=l265 lab=T1D}
N 2600 920 2600 -480 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 1080 0 0 {name=IT01_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 1160 0 0 {name=IT01_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 1080 0 0 {name=IT02_P L=0.15 W=0.84 body=VDDA nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1160 0 0 {name=IT02_N L=0.15 W=0.42 body=VSSA nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 1050 1100 1030 {}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l270 lab=VDDA}
N 1100 1190 1100 1210 {}
C {devices/lab_pin.sym} 1100 1210 0 1 {name=l271 lab=VSSA}
N 1280 1050 1280 1030 {}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l272 lab=VDDA}
N 1280 1190 1280 1210 {}
C {devices/lab_pin.sym} 1280 1210 0 1 {name=l273 lab=VSSA}
N -2300 1120 1040 1120 {}
N 1040 1080 1040 1120 {}
N 1040 1120 1040 1160 {}
N 1060 1080 1040 1080 {}
N 1060 1160 1040 1160 {}
N 1100 1110 1100 1120 {}
N 1100 1120 1100 1130 {}
N 1100 1120 1220 1120 {}
C {devices/lab_wire.sym} 1200 1120 0 0 {name=l274 lab=T0B}
N 1220 1080 1220 1120 {}
N 1220 1120 1220 1160 {}
N 1240 1080 1220 1080 {}
N 1240 1160 1220 1160 {}
N 1280 1110 1280 1120 {}
N 1280 1120 1280 1130 {}
N 1280 1120 2780 1120 {}
C {devices/lab_wire.sym} 1420 1120 0 0 {name=l275 lab=T0D}
N 2780 1120 2780 -480 {}
