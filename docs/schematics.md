# Redrawn leaf schematics: netgen records

Each leaf was a grid of devices joined only by net labels (review F1); each is now a drawn schematic. The
circuit did not change in the redraw: netgen matched each new netlist against the one it replaced. Circuit
changes made after the redraw, on the drawn schematics: shram_vi's RZ (250 to 150 um) and RD1/RD2
(75 to 100 um), and shram_latch's tail and SR latch (docs/design-notes.md); the latch's change was checked by
netgen against its target netlist (below). Later changes to shram_vi (RD and RZ at the supply crossings, the
temperature-correction branch MPT with RPT1/RPT2 and the longer RREF segments) are in docs/design-notes.md and
were not run through netgen against an earlier netlist.

## shram_bias, shram_vi, shram_th

The three leaves were label-joined device grids (shram_vi typed out by `design/gen/gen_vi.py`, now deleted).
They are now drawn schematics: devices placed by function and joined by wires, supplies as short VDDA/VSSA
pins at device terminals or a VSSA rail at the bottom, ports as ipin/opin/iopin at the left and right edges,
the reason for each size in a note beside each device. The circuit is unchanged: the netlists xschem writes
from the new drawings hold the same lines as before (device names, terminal order, sizes, ad/as/pd/ps, the
Cw_* wire loads, internal net names), only in another order.

## How the comparison was run

Reference netlists, built from the schematics at commit 23e063f before the redraw:

    mkdir -p $HOME/.xschem
    make netlists
    mkdir -p /tmp/ref && cp build/xschem/shram_{bias,vi,th}.spice /tmp/ref/

After the redraw:

    make netlists
    netgen -batch lvs "build/xschem/shram_bias.spice shram_bias" "/tmp/ref/shram_bias.spice shram_bias" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/bias_cmp.out
    netgen -batch lvs "build/xschem/shram_vi.spice shram_vi" "/tmp/ref/shram_vi.spice shram_vi" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/vi_cmp.out
    netgen -batch lvs "build/xschem/shram_th.spice shram_th" "/tmp/ref/shram_th.spice shram_th" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/th_cmp.out
    for c in bias vi th; do diff <(grep '^.subckt' build/xschem/shram_$c.spice) <(grep '^.subckt' /tmp/ref/shram_$c.spice); done

and, as a stricter check than netgen (which merges parallel devices), each netlist with its continuation lines
joined and its lines sorted, against the reference the same way:

    norm(){ sed -e ':a;N;$!ba;s/\n+ / /g' "$1" | grep -v '^\*\*' | tr -s ' ' | sort; }
    for c in bias vi th; do diff <(norm /tmp/ref/shram_$c.spice) <(norm build/xschem/shram_$c.spice); done

Renders for review (not committed):

    xschem -x -q --svg --plotfile /tmp/ref/bias.svg --rcfile $XSCHEMRC --tcl 'set undo_type memory' design/shram_bias.sch

(same for vi and th), then `convert` to PNG. `make netlists` exits 0 on all three (no unconnected pin).
No simulation was run: the netlists are the same, so every bench result stands.

## Results

| cell | netgen summary | .subckt line | sorted lines |
|---|---|---|---|
| shram_bias | `Netlists match uniquely.` / `Final result: Circuits match uniquely.` (26 devices, 13 nets each side) | identical | identical |
| shram_vi | `Netlists match uniquely.` / `Final result: Circuits match uniquely.` | identical | identical |
| shram_th | `Netlists match uniquely.` / `Final result: Circuits match uniquely.` | identical | identical |

## How each drawing is arranged

- **shram_bias**: EN pin and its inverter at the top left, the start-up (MSU1C/B/A pull-up stack over MSU2A/B and
  MSU4 on SU, MSU3 injecting VP into VN) in the middle left, the beta-multiplier core in the middle (M3 over the
  M1 diode, the M4 diode over the M2A..M2H array and R1..R3 down to the VSSA rail), the output mirrors
  MO1A/B, MO2A/B and MO3A..E on the right, with the VP gate line above the PMOS row and the VN line above the
  NMOS row; unit arrays are vector instances (`name=M2A,M2B,...`, one device a name).
- **shram_vi**: EN inverter and the PG pull-up MPU at the top left, the IB_VI diode MB1,MB2 with MOFF and the tail
  MT1 along the bottom, the five-transistor stage in the middle (VREF into M2 on the left, the M4/M3 lvt mirror on
  top, RD2/RD1 to TAIL), then to the right the VR feedback RSA/RSB into M1, the compensation PG-RZ-CZ-CC1..CC5-VR,
  the RREF1..4 chain from VR to the VSSA rail, and the PG and VR ports at the right edge; the temperature
  correction MPT (gate on IB_VI, drain on VR) with RPT1/RPT2 to the VSSA rail sits left of the RREF chain.
- **shram_th**: VIN and VFS enter on the left into the two mux transmission gates (drawn lying down, PMOS over
  NMOS), NX runs right into the sampling gate MSP/MSN, then VH past the shorted dummies MDN/MDP to Cw_VH, the
  hold capacitor CH1,CH2,CH3 and the VH port; the SELFS and SMP inverters sit at the top and their outputs are
  wired down to the gates.

## Left as it was

- Device names are kept (benches read `@m.xbias.xm2a`, `xmo1a`, `xmo2a`, `xmo3a`, `xmsu3`, `xm4`, `@m.xth.xmsn`,
  `xmsp`, `xmm1n`, `xmm1p`, `@m.xvi.xmt1` and `@r.xvi.xrsa`), so arrays are vector instances with a list of
  names rather than `M2[7:0]`, which would rename them.
- `tests/faults/startup_sense_gate.patch` was written against the old text of shram_bias.sch and no longer
  applies to it. In the new drawing the same fault (MSU2A/B gates on VP instead of VN) is the two VN wires
  `N 400 -240 400 -100` and `N 400 -100 460 -100` replaced by a VP pin at (460, -100).
- The `schematics` target of the Makefile, `tests/test_generated.py`, the note in `design/gen/schgen.py` and
  the README's `design/` row still name gen_vi.py as the writer of shram_vi.sch.


## shram_preamp, shram_latch, shram_ramp

The three leaves are drawn xschem schematics: devices placed by function and joined by wires, ports at
the left and right edges, the reason for each size in a text beside the device. They replace the
device-list files of commit 23e063f; the circuits are unchanged except that shram_ramp no longer
carries estimated wire loads (it is to be drawn in layout). Each was compared with netgen against the
netlist of 23e063f.

## How the references and the comparisons were made

References, at 23e063f, before the redraw:

    mkdir -p $HOME/.xschem; make netlists
    mkdir -p /tmp/ref; cp build/xschem/shram_{preamp,latch,ramp}.spice /tmp/ref/
    grep -v '^Cw_' /tmp/ref/shram_ramp.spice > /tmp/ref/shram_ramp_nocw.spice

After the redraw:

    make netlists
    netgen -batch lvs "build/xschem/shram_preamp.spice shram_preamp" "/tmp/ref/shram_preamp.spice shram_preamp" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/preamp_cmp.out
    netgen -batch lvs "build/xschem/shram_latch.spice shram_latch" "/tmp/ref/shram_latch.spice shram_latch" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/latch_cmp.out
    netgen -batch lvs "build/xschem/shram_ramp.spice shram_ramp" "/tmp/ref/shram_ramp_nocw.spice shram_ramp" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/ref/ramp_cmp.out
    xschem -x -q --svg --plotfile /tmp/ref/ramp.svg --rcfile $XSCHEMRC --tcl 'set undo_type memory' design/shram_ramp.sch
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
rows met on the schematic. ramp_bow gave no value then, with the old and the new netlist alike: the bench
read `@m.xramp.xml1`, a device gone since the legs became series pairs (the bench now probes nets only).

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
