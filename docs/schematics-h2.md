# Redrawn leaves: shram_bias, shram_vi, shram_th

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
    mkdir -p /tmp/h2ref && cp build/xschem/shram_{bias,vi,th}.spice /tmp/h2ref/

After the redraw:

    make netlists
    netgen -batch lvs "build/xschem/shram_bias.spice shram_bias" "/tmp/h2ref/shram_bias.spice shram_bias" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h2ref/bias_cmp.out
    netgen -batch lvs "build/xschem/shram_vi.spice shram_vi" "/tmp/h2ref/shram_vi.spice shram_vi" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h2ref/vi_cmp.out
    netgen -batch lvs "build/xschem/shram_th.spice shram_th" "/tmp/h2ref/shram_th.spice shram_th" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/h2ref/th_cmp.out
    for c in bias vi th; do diff <(grep '^.subckt' build/xschem/shram_$c.spice) <(grep '^.subckt' /tmp/h2ref/shram_$c.spice); done

and, as a stricter check than netgen (which merges parallel devices), each netlist with its continuation lines
joined and its lines sorted, against the reference the same way:

    norm(){ sed -e ':a;N;$!ba;s/\n+ / /g' "$1" | grep -v '^\*\*' | tr -s ' ' | sort; }
    for c in bias vi th; do diff <(norm /tmp/h2ref/shram_$c.spice) <(norm build/xschem/shram_$c.spice); done

Renders for review (not committed):

    xschem -x -q --svg --plotfile /tmp/h2ref/bias.svg --rcfile $XSCHEMRC --tcl 'set undo_type memory' design/shram_bias.sch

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
  the RREF1..4 chain from VR to the VSSA rail, and the PG and VR ports at the right edge.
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
