# Drawn schematics: shram_preamp, shram_latch, shram_ramp

The three leaves are drawn xschem schematics: devices placed by function and joined by wires, ports at
the left and right edges, the reason for each size in a text beside the device. They replace the
device-list files of commit 23e063f; the circuits are unchanged except that shram_ramp no longer
carries estimated wire loads (it is to be drawn in layout). Each was compared with netgen against the
netlist of 23e063f.

## How the references and the comparisons were made

References, at 23e063f, before the redraw:

    mkdir -p $HOME/.xschem; make netlists
    mkdir -p /tmp/h3ref; cp build/xschem/shram_{preamp,latch,ramp}.spice /tmp/h3ref/
    grep -v '^Cw_' /tmp/h3ref/shram_ramp.spice > /tmp/h3ref/shram_ramp_nocw.spice

After the redraw:

    make netlists
    netgen -batch lvs "build/xschem/shram_preamp.spice shram_preamp" "/tmp/h3ref/shram_preamp.spice shram_preamp" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h3ref/preamp_cmp.out
    netgen -batch lvs "build/xschem/shram_latch.spice shram_latch" "/tmp/h3ref/shram_latch.spice shram_latch" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h3ref/latch_cmp.out
    netgen -batch lvs "build/xschem/shram_ramp.spice shram_ramp" "/tmp/h3ref/shram_ramp_nocw.spice shram_ramp" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h3ref/ramp_cmp.out
    xschem -x -q --svg --plotfile /tmp/h3ref/ramp.svg --rcfile $XSCHEMRC --tcl 'set undo_type memory' design/shram_ramp.sch
    (likewise preamp.svg and latch.svg; viewed as PNG after ImageMagick's convert)

Besides netgen, the device lines of old and new netlists were compared one by one: every device keeps
its model, W, L, nf, ad, as, pd, ps (and for MIMs W, L, MF); all are `m=1 mult=1`. The `.subckt` lines
are the same as before, port for port.

## shram_preamp

    sky130_fd_pr__pfet_01v8_lvt (7)        |sky130_fd_pr__pfet_01v8_lvt (7)
    c (8)                                  |c (8)
    sky130_fd_pr__nfet_01v8 (4)            |sky130_fd_pr__nfet_01v8 (4)
    sky130_fd_pr__res_high_po_0p35 (9->5)  |sky130_fd_pr__res_high_po_0p35 (9->5)
    sky130_fd_pr__nfet_01v8_lvt (2)        |sky130_fd_pr__nfet_01v8_lvt (2)
    sky130_fd_pr__cap_mim_m3_1 (2)         |sky130_fd_pr__cap_mim_m3_1 (2)
    Number of devices: 28                  |Number of devices: 28
    Number of nets: 14                     |Number of nets: 14
    Final result: Circuits match uniquely.

Drawing: bias diode MB on the left mirroring into the tail MT on top; input pair M1/M2 below it with the
NMOS loads M3/M4 facing each other at the bottom; the outputs run right to OUTP/OUTM past the sense
divider R1/R2 (midpoint VCS), the clamps MK1/MK2 and the output caps; the CMFB pair (MC, M5/M6, diodes
M7/M8, RCS) sits under the amplifier and feeds VCMFB up to the load gates; the VREF divider RD1..RD6 is
the column on the left. Wire loads Cw1..Cw8 kept, each drawn on its net.

## shram_latch

    sky130_fd_pr__pfet_01v8 (10)           |sky130_fd_pr__pfet_01v8 (10)
    sky130_fd_pr__nfet_01v8 (13)           |sky130_fd_pr__nfet_01v8 (13)
    c (9)                                  |c (9)
    sky130_fd_pr__pfet_01v8_lvt (2)        |sky130_fd_pr__pfet_01v8_lvt (2)
    sky130_fd_pr__cap_mim_m3_1 (2)         |sky130_fd_pr__cap_mim_m3_1 (2)
    Number of devices: 36                  |Number of devices: 36
    Number of nets: 17                     |Number of nets: 17
    Final result: Circuits match uniquely.

Drawing: clock inverter at the left; the StrongARM as usually drawn, upside down for PMOS input: tail MT
on top, input pair M1/M2, cross-coupled PMOS M3/M4 and NMOS M5/M6 with the crossed gate wires, reset
switches MR1..MR4 and the integration caps on the DP/DM and OP/OM lines at the sides; to the right the
NOR SR latch (MP1..MP4, MN1..MN4) with its crossed feedback, the output inverter MO1/MO2 to Q and the
dummy inverter MD1/MD2 on QI. Wire loads Cw1..Cw9 kept, each drawn on its net.

## shram_ramp

    sky130_fd_pr__pfet_01v8_lvt (143)      |sky130_fd_pr__pfet_01v8_lvt (143)
    sky130_fd_pr__pfet_01v8 (24)           |sky130_fd_pr__pfet_01v8 (24)
    sky130_fd_pr__nfet_01v8_lvt (1)        |sky130_fd_pr__nfet_01v8_lvt (1)
    sky130_fd_pr__nfet_01v8 (41)           |sky130_fd_pr__nfet_01v8 (41)
    sky130_fd_pr__res_high_po_0p35 (3->2)  |sky130_fd_pr__res_high_po_0p35 (3->2)
    sky130_fd_pr__cap_mim_m3_1 (262->10)   |sky130_fd_pr__cap_mim_m3_1 (262->10)
    Number of devices: 221                 |Number of devices: 221
    Number of nets: 127                    |Number of nets: 127
    Netlists match with 9 symmetries.
    Final result: Circuits match uniquely.

The symmetries are among identical M0 units (equal series pairs in parallel); netgen resolves them by
net name. The netlist holds all 474 devices separately (each unit and each trim cap its own mismatch
draw): the arrays are vector instances M0A[15:0]/M0B[15:0] (gate PG, inner bus MM0P[15:0]),
M0C[47:0]/M0D[47:0] (gate G48, inner bus MM0G[47:0]), legs MLA[3:0]/MLB[3:0] (inner bus MML[3:0]),
CF[5:0], CU7[127:0], CU6[63:0], CU5[31:0], CU4[15:0], CU3[7:0], CU2[3:0], CU1[1:0] and CU0. All other
internal nets keep their names.

Removed wire loads (all 21 Cw_* capacitors; the comparison was made against the 23e063f netlist with
these lines taken out): Cw_PG, Cw_G48, Cw_VR, Cw_X, Cw_VC, Cw_Y, Cw_F1, Cw_F2, Cw_D1, Cw_VRAMP,
Cw_ATAIL, Cw_XS, Cw_XM, Cw_B0 .. Cw_B7.

Drawing: left to right the M0 array with its MODE8 gate (MSWP/MSWN/MPU48, drivers IM1/IM2), the aux amp
bias from IB_AUX, the folded-cascode aux amp (VR on MA1, X through RXA/RXB on MA2, VC out), the legs
into X, the cascode MC (n-well wired to X), the steering MS1/MS2 and the reset MRST with the RST drivers,
then the capacitor: VRAMP line with Cfix and the eight trim banks, each over its bottom-plate switch;
the eight trim driver slices are the rows below, their TkD lines stepping up to the switches.

## Also run

`python3 -m pytest -q tests`: 34 passed. At tt with the new netlists, `signoff sim signoff/shram.toml
BENCH --corner tt` for rc_loop (phase margin 78.1 deg in 10-bit, 82.1 deg in 8-bit), slope and cmp: all
rows met on the schematic. ramp_bow gives no value, with the old and the new netlist alike: the bench
reads `@m.xramp.xml1`, a device that does not exist since the legs became series pairs.

## shram_latch: faster tail, buffered NAND SR latch

Two faults seen in simulation changed the circuit (not a redraw). MT went from 1/0.5 to 2/0.15: the
1/0.5 tail left both outputs near 0.8 V until the reset for inputs of a few mV; 2/0.15 pulls TL up at
once, so the cross-coupled pairs regenerate within 1.3 ns from 0.3 mV. The NOR SR latch (MP1..MP4,
MN1..MN4; QI, QB, N1, N2) loaded OP/OM with its gates by its stored state, and the Miller kick of its
falling output turned the next decision the other way (decisions alternated within ±20 mV). It is
replaced by minimum inverters MB1/MB2 (OP to OPB) and MB3/MB4 (OM to OMB), whose outputs both start
high in every strobe, and a NAND SR latch on them: MS1..MS4 give QN1 = NAND(OMB, QN2), MS5..MS8 give
QN2 = NAND(OPB, QN1) (series nodes NS1, NS2; all 1/0.15); MO1/MO2 give Q = NOT QN2, the dummy MD1/MD2
(QD = NOT QN1) loads the other node equally. Q = 1 when OM wins (INP > INM), as before. Wire loads
Cw7..Cw9 on QI, QB, QD dropped; Cw7 OPB 1 fF, Cw8 OMB 1 fF, Cw9 QN1 1 fF, Cw10 QN2 1 fF, Cw11 QD
0.5 fF. Drawn right of the StrongARM: OM rises to the upper row (MB3/MB4, QN1 NAND, dummy inverter),
OP runs to the lower row (MB1/MB2, QN2 NAND, output inverter, Q at the right edge); QN1 and QN2 cross
once between the rows. The `.subckt` line is unchanged.

After `make netlists`, netgen against a reference SPICE netlist of the new circuit:

    sky130_fd_pr__pfet_01v8 (12)           |sky130_fd_pr__pfet_01v8 (12)
    sky130_fd_pr__nfet_01v8 (15)           |sky130_fd_pr__nfet_01v8 (15)
    c (11)                                 |c (11)
    sky130_fd_pr__pfet_01v8_lvt (2)        |sky130_fd_pr__pfet_01v8_lvt (2)
    sky130_fd_pr__cap_mim_m3_1 (2)         |sky130_fd_pr__cap_mim_m3_1 (2)
    Number of devices: 42                  |Number of devices: 42
    Number of nets: 19                     |Number of nets: 19
    Final result: Circuits match uniquely.

The sorted device lines agree in nets, model, W, L, nf, ad, as, pd, ps; the only difference is the
`m=1` that xschem's capacitor symbol writes on Cw7..Cw11 (as on Cw1..Cw6). Also run: `python3 -m
pytest -q tests` (36 passed) and a scratch transient of the latch alone (tt, 27 C, CM 0.25 V, 40 ns
strobes, ±0.3, ±5 and ±20 mV in changing order): all 14 decisions right and held through the reset,
CLK to Q 1.1-1.2 ns at 0.3 mV. The cmp, conversion and signoff runs were not repeated with this latch.
