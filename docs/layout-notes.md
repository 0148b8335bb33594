# Layout notes: shram_ramp (the ramp core)

`layout/shram_ramp.tcl` draws the ramp core in one Magic Tcl script: the kit's device generators
(`magic::gencell_makecell` on `sky130::*_draw`) place the devices, and the script paints every wire,
via, guard ring and label.  Device sizes are read from the schematic's netlist
(`build/xschem/shram_ramp.spice`), and so are the nets each terminal is wired to.  `make layout` runs
it headless and writes `build/layout/shram_ramp.mag` (with the generated device cells beside it),
`build/layout/shram_ramp.gds`, and `build/lvs/shram_ramp.spice` (the schematic without the wire-load
estimates `Cw_*`, which the drawn wiring replaces).  Plot: `docs/plots/shram_ramp_layout.png`
(`$PYTHON_EXE layout/plot_layout.py`).

Cell: **259.4 x 181.4 um** (47 049 um², signoff's `shram_ramp.area_um2`).

## Floorplan

```
 y 181 +-------------------------------------------------------------------------------------+
       | resistors RB (4 x 31 um), RXA, RXB | CCA 22 um |                                   |
       | PMOS row: MPBD well | MPB MP1 MP2 MPC1 MPC2 MPUC | MC well | drivers' PMOS, MSWP MPU48 |
       | channel: 27 m3 tracks (one net each)              | Cfix: 6 x 29.2 um MIM (2 rows)   |
       | NMOS row: bias mirror, MN1/2, MA1/2, MSWN, drivers' NMOS, MS2 MS1 MRST                |
 y 127 +-------------------------------+---+ VRAMP spine (m4) ---------------------+         |
       | M0/leg array                  | V |  trim array: 18 x 18 MIM sites       bit  TRIM  |
       | 2 columns x 36 units          | R |  (255 units 4 x 4 um, 69 dummies)    lines drivers|
       | lvt PMOS 2/20 + 2/20 series   | A |                                      B0..B7 + MT0..7|
       | n-well, ntap ring + strips    | M |                                            |      |
 y 0   +-------------------------------+-P-+--------------------------------------------------+
        x 0                         x 94 x 100                                    x 237      x 259
```

- **M0/leg array** (left, bottom; 92 x 122 um).  One unit is the schematic's series pair, drawn as
  one two-finger lvt PMOS (W 2, L 20 per finger): the fingers share the middle diffusion, which is
  the inner node; the outer diffusions are VDDA and the drain.  Two columns of 36 units at 3.35 um
  pitch; column 1 is mirrored so that both columns' drains face the channel between them (VR lines
  and the X line, m2) and their sources face the n-well ring, whose metal 1 is the VDDA strap.  The
  gates of each column run on two m2 lines (PG, G48).  An ntap strip lies between every two rows:
  every unit sees the same taps above and below, and no diffusion is more than 15 um from a tap.
- **Aux amp, bias, switches and drivers** (left, top): an NMOS row (gates on top) in a ptap ring, a
  channel of m3 tracks, a PMOS row (gates below) in n-wells with ntap rings, and a band with the
  poly resistors in a ptap ring and CCA.  Every terminal reaches its net's track by a vertical m2
  stub; sources on a supply go to their ring in metal 1.  Each inverter's NMOS and PMOS stand on
  one vertical line, so its input and output stubs meet on their tracks.  The cascode MC has its
  own n-well and ring tied to X (its source), MPBD its own tied to NRB.  The pairs sit side by
  side: MA1/MA2, MN1/MN2, MP1/MP2, MPC1/MPC2, the bias mirror MAB/MNB1/MAT/MNB2.  RB (124 um) is
  four 31 um segments in series; RXA and RXB (X - XM - XS) lie on a fifth row.
- **Trim array** (middle, bottom), **Cfix** above it (six plates over one bottom plate, VSSA), and
  **VRAMP** in m4: the array's top plates join a bus at its left edge, which runs up to a spine
  between the array and Cfix and on up to the channel's VRAMP track (MS1, MRST).
- **Bottom-plate switches and TRIM drivers** (right), beside the array's middle rows where the
  small bits leave it: eight slices, bottom to top B7 B5 B3 B1 B0 B2 B4 B6.
- A ptap ring (VSSA, metal 1) goes round the whole cell; the substrate rings and the MIM bottom
  plates' metal-3 polygon (trim dummies, Cfix, CCA) are tied to it.

Layers: m1 device contacts and short jogs; m2 vertical stubs and the M0 array's lines; m3 routing
tracks and MIM bottom plates; m4 MIM top plates and VRAMP.  No m5.

## M0 / leg pattern

Rows 0 and 35 of both columns are dummy units with every terminal on VDDA (LVS drops them).  The
active rows are point-symmetric about the array centre, (column, row) -> (1 - column, 35 - row):

| group | units | rows (both columns) |
|---|---|---|
| PG (M0_00..15) | 16 | 2 6 10 14 21 25 29 33 |
| legs (ML1..ML4) | 4 | 17 18 (the centre quad) |
| G48 (M0_16..63) | 48 | all other rows 1..34 |

The script checks every unit against the schematic (A from VDDA to the inner node, B from there to
VR or X, both gates on the group's net) and prints the centroids, which coincide:

```
M0 array centroid PG   (16 units): x = 48.690 um, y = 66.625 um
M0 array centroid G48  (48 units): x = 48.690 um, y = 66.625 um
M0 array centroid LEG  ( 4 units): x = 48.690 um, y = 66.625 um
```

## Capacitor pattern

18 x 18 sites at 7.1 x 5.7 um; the ring of sites and one inner site are dummies (both plates
VSSA, their top plates strapped to their own bottom-plate contacts).  The pitch is set by the MIM
rule that a plate keeps 1.34 um from any other net's metal 3 (capm.11), with the kit unit's
bottom-plate contact on its right.  Inner rows by bit (row 0 at the bottom):

| bit | units | inner rows |
|---|---|---|
| B7 | 128 | 0 2 4 6 9 11 13 15 |
| B6 | 64 | 1 5 10 14 |
| B5 | 32 | 3 12 |
| B4, B3, B2, B1, B0 | 16, 8, 4, 2, 1 | 7 and 8: `4 3 4 4 3 4 2 0 1 2 4 3 4 4 3 4` and its mirror image, B0 -> dummy |

Every bit is point-symmetric about the array centre except B0, whose single unit sits at a
centre site with the dummy at its mirror image: B0's centroid is half a site off diagonally
(printed: B1..B7 at x = 162.930, y = 56.450 um, the array centre; B0 at 159.380, 53.600 um).
Each unit's bottom plate goes through a via2 beside the plate to a track under its row (m2; in the
two mixed rows B3 and B1 run in m1 between the m2 tracks of B4, B2 and B0), and the tracks end on
the bit lines (m3) right of the array, 1.4 um apart.  Top plates: one m4 stripe per inner column,
joined by three bars in the row gaps, which leave the array on the left to the VRAMP bus.
The script measures every MIM plate it draws against the netlist's W and L (262: 255 units, Cfix
CF1..CF6, CCA) after the kit's own parameter check, and stops on any difference.

## Results (commands run, all from the project's root)

```
mkdir -p $HOME/.xschem; make netlists; make layout
signoff run signoff/shram_ramp.toml --only drc,lvs,pex     # SIGNOFF PARTIAL, as expected
signoff extract signoff/shram_ramp.toml shram_ramp         # build/extracted/shram_ramp.spice
signoff run signoff/shram_ramp.toml --only faults
```

- DRC: Magic's full rules **0**, KLayout's deck **0** ("no violation").
- LVS: **match**, "474 devices and 18 ports match" (the dummies are dropped as shorted).
- PEX: 4436 fF of wiring capacitance in all (Magic, `parasitics = "c"`, no resistance).
- Not run: the spec group (ramp_bow on the extracted core).

Extracted wiring capacitance (sum of the `Cw` elements on the net, fF; the largest partners):

| net | total | largest parts | schematic estimate |
|---|---|---|---|
| VRAMP | 1142 | VSSA 543, B7 291, B6 146, B5 79, ... | 20 |
| X | 24.3 | VSSA 7.9, VR 6.2, VDDA 4.7 | 20 |
| PG | 391 | VDDA 264, G48 105 | 30 |
| G48 | 778 | VDDA 632, PG 105 | 30 |
| VR | 57.8 | VDDA 29.8, G48 11.1 | 30 |
| VC | 64.2 | VSSA 48.8 | 3 |

PG and G48 are against the M0 gates' own capacitance (tens of pF), so their wiring hardly counts.
Most of VRAMP's is not wiring: Magic extracts, beside each MIM device, a capacitance between its
two plates.  The kit's cell extracted alone gives 74.9 fF beside its device for a 29.2 um plate
(0.088 fF/um² of plate, 4.4 % of the plate's 1.71 pF) and 1.74 fF for a 4 um unit (5.4 %); its
size matches a metal-4 to metal-3 overlap counted across the plate.  This is why VRAMP-VSSA (Cfix)
and VRAMP-Bi (units) scale with the plate areas.  At code 128 the extracted core carries some
0.85 pF more on VRAMP than the schematic (about 6 % of C(128)), so its simulated slope will be
lower by about as much.

## Planted fault

`tests/faults/layout_cascode_well.patch` (in `signoff/shram_ramp.toml`, `build = "make layout"`,
`fails = "lvs"`): the stub that ties the cascode MC's n-well ring to its net goes to the VDDA track
instead of X; MC's source is strapped to that ring, so X and VDDA become one net.  Applied with
`patch -p1` in a copy of the project, `make layout` built and LVS failed there ("port VDDA also has
1 pfet_01v8_lvt body, 1 pfet_01v8_lvt source/drain; unmatched nets ... x"); `signoff run ... --only
faults` reports it caught (PASS).

## Failures met while drawing (symptom, cause, fix)

- **Ring corners, mcon.2.**  Symptom: mcon spacing errors at every guard-ring corner.  Cause: the
  contact rows of two sides met at the corner.  Fix: the metal-1 straps' mcon rows stop 0.45 um
  short of the corners.
- **M0 array, LU.3.**  Symptom: "P-diff distance to N-tap must be < 15 um" at the units'
  middle diffusions.  Cause: a unit is 41 um long, so its middle lies 21 um from the ring.  Fix:
  an ntap strip between every two rows (pitch 3.0 -> 3.35 um), which also gives every unit the same
  surroundings.
- **Tap strips, licon.2.**  Symptom: diffusion contact spacing where a strip meets the ring.  Cause:
  the strip's contact row reached the ring's.  Fix: strip contacts start 0.5 um in.
- **MPBD twice as wide.**  Symptom: MPBD reached into its ring; nwell spacing errors.  Cause: drawn
  as two fingers of the schematic's W = 8 (16 um in all).  Fix: a parallel device's W is split over
  its fingers (2 x 4 um; LVS merges them).
- **n-well spacing between PMOS groups.**  Cause: the groups were placed 4 um apart, less than two
  rings and 1.27 um of well spacing.  Fix: 5 um between groups.
- **met2.2 at MSWN, via2.2 on tracks.**  Cause: an L = 0.15 um device's source and drain stubs are
  0.44 um apart and the via pads were wider than the stubs; two pins of one net landed 0.4 um apart
  on a track.  Fix: via pads drawn along the stubs (0.26/0.28 um across), stubs 0.26 um, and
  nearby via2s of one net joined into one via.
- **capm.11 and met3.3d at CCA.**  Cause: CCA's bottom plate stood 0.3 um from Cfix's (same net,
  separate polygons, so "unrelated" metal 3 to the rule).  Fix: the two plates are joined over
  CCA's whole height.
- **met3.6 (minimum area).**  Cause: a lone via stack (CCA's top-plate drop) and a bit line with a
  single track.  Fix: a metal-3 pad; the bit lines run on to their switches.
- **Labels on vias.**  Symptom: Magic moved the port labels to via2.  Cause: labels were placed at a
  track's first via, and before the tracks were painted.  Fix: tracks are painted first and extend
  0.5 um past their first via, where the label sits.
- **Script errors returned 0.**  Cause: Magic exits 0 after an error in a command-line script.
  Fix: the script runs inside `catch` and exits 1 with the message; `make layout` also checks that
  a fresh GDS was written.
- **GDS top cell named by its path.**  Cause: `save build/layout/shram_ramp` names the cell after the
  path.  Fix: the script saves and writes the GDS from inside `build/layout`.
- **Trim bit lines (design, not DRC).**  Symptom: in the first extraction the small bits' lines had
  26 fF (B0), 48 fF (B1), 64 fF (B2) of parasitic capacitance against 32, 64 and 128 fF of units.
  Cause: an off bit's bottom plate floats, so its line's parasitic stays in series with its units on
  VRAMP; the switches stood above the array, so B0..B4 ran half the array's width and then 60 to
  110 um up to them, 0.8 um from each other.  Fix: the switches and drivers moved beside the
  array's middle rows, the bit lines 1.4 um apart, the small bits next to the centre column, and
  B3/B1 in metal 1 between the other tracks.  Now B0 18.2, B1 30.9, B2 42.1, B3 54.9, B4 67.3 fF; B5..B7
  are about 6 % of their weight (mostly each plate's own metal 3 to the substrate, which only scales
  the trim).  What remains is open: an estimate from these capacitances (not simulated) puts the
  127 -> 128 trim step at about 4.5 average steps (the small bits lose 20 to 40 % of their step).
  Within the layout, only giving up the common centroid of B0..B2 (moving their 7 units beside the
  switches) would shorten their lines much further; in the circuit, an off bit's bottom plate held
  at a defined potential would remove the effect.  The choice is the schematic's.
