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
