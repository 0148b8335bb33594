# Layout notes: shram_ramp (the ramp core)

`layout/shram_ramp.tcl` draws the ramp core in one Magic Tcl script: the kit's device generators
(`magic::gencell_makecell` on `sky130::*_draw`) place the devices, and the script paints every wire,
via, guard ring and label.  Device sizes are read from the schematic's netlist
(`build/xschem/shram_ramp.spice`), and so are the nets each terminal is wired to.  `make layout` runs
it headless and writes `build/layout/shram_ramp.mag` (with the generated device cells beside it)
and `build/layout/shram_ramp.gds`.  The schematic has no wire-load capacitors, so
`signoff/shram_ramp.toml` compares the layout with `build/xschem/shram_ramp.spice` itself.  Plot:
`docs/plots/shram_ramp_layout.png` (`$PYTHON_EXE layout/plot_layout.py`).

Cell: **279.9 x 209.6 um** (58 666 um², signoff's `shram_ramp.area_um2`).  Two changes made it grow
from 262.3 x 181.4 um (47 575 um²): the trim array's row and bit-line shields (section "Trim bit
lines and step linearity"; 262.3 x 193.0 um, 50 621 um², with the 4 um unit) and the ramp's
capacitance and current together 1.5x for its noise (six legs, trim unit 4.95 um, nine Cfix plates;
docs/design-notes.md "Ramp-current noise").

## Floorplan

```
 y 210 +------------------------------------------+--------------------------------------------+
       |                                          | Cfix: 9 MIM plates 28.5 x 28.1 um,          |
       | resistors RB (4 x 31 um), RXA, RXB | CCA |   five below, four above                   |
       | PMOS row: MPBD well | MPB MP1 MP2 MPC1 MPC2 MPUC | MC well | drivers' PMOS, MSWP MPU48  |
       | channel: 27 m3 tracks (one net each)     |                                            |
       | NMOS row: bias mirror, MN1/2, MA1/2, MSWN, drivers' NMOS, MS2 MS1 MRST                  |
 y 132 +-------------------------------+---+  VRAMP spine (m4), y 146 -----------+            |
       | M0/leg array                  | V |  trim array: 19 x 18 MIM sites    B3..B7  MT0..7  |
       | 2 columns x 37 units          | R |  B3..B7: 16 x 16 block            bit     + TRIM  |
       | lvt PMOS 2/20 + 2/20 series   | A |  B0..B2: edge column (right)      lines   drivers |
       | n-well, ntap ring + strips    | M |  (255 units 4.95 x 4.95 um, 87 dummies,            |
       |                               | P |   a VSSA shield in every row gap)                  |
 y 0   +-------------------------------+---+---------------------------------------------------+
        x 0                         x 94 x 100                                    x 257      x 280
```
```

- **M0/leg array** (left, bottom; 92 x 125 um).  One unit is the schematic's series pair, drawn as
  one two-finger lvt PMOS (W 2, L 20 per finger): the fingers share the middle diffusion, which is
  the inner node; the outer diffusions are VDDA and the drain.  Two columns of 37 units at 3.35 um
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
- **Trim array** (middle, bottom; 153 x 143 um), **Cfix** above it (nine plates in two rows, five
  and four, over one bottom plate, VSSA; it reaches above the left half's resistor band, which sets
  the cell's height), and
  **VRAMP** in m4: the array's top plates join a bus at its left edge, which runs up to a spine
  between the array and Cfix and on up to the channel's VRAMP track (MS1, MRST).
- **Bottom-plate switches and TRIM drivers** (right): eight slices at the rows' pitch (7.95 um), bottom to top
  B2 B0 B1 B4 B3 B7 B5 B6; B0..B2's slices stand where their tracks leave the array's edge
  column, B3 and B4 beside the mixed rows.  In each slice the switch MTi and the drivers' NMOS
  stand in the substrate column next to the bit lines, the drivers' PMOS in an n-well column right
  of it, so each Bi's own track in the slice is a few um long.
- A ptap ring (VSSA, metal 1) goes round the whole cell; the substrate rings and the MIM bottom
  plates' metal-3 polygon (trim dummies, Cfix, CCA) are tied to it.

Layers: m1 device contacts, short jogs and the trim array's mixed-row tracks; m2 vertical stubs, the
M0 array's lines and the trim array's row tracks; m3 routing tracks, bit lines and MIM bottom plates;
m4 MIM top plates and VRAMP.  No m5.

## M0 / leg pattern

Rows 0 and 36 of both columns are dummy units with every terminal on VDDA (LVS drops them).  The
active rows are point-symmetric about the array centre, (column, row) -> (1 - column, 36 - row):

| group | units | rows (both columns) |
|---|---|---|
| PG (M0_00..15) | 16 | 2 6 10 14 22 26 30 34 |
| legs (ML1..ML6) | 6 | 17 18 19 (the centre block) |
| G48 (M0_16..63) | 48 | all other rows 1..35 |

The script checks every unit against the schematic (A from VDDA to the inner node, B from there to
VR or X, both gates on the group's net) and prints the centroids, which coincide:

```
M0 array centroid PG   (16 units): x = 48.690 um, y = 68.300 um
M0 array centroid G48  (48 units): x = 48.690 um, y = 68.300 um
M0 array centroid LEG  ( 6 units): x = 48.690 um, y = 68.300 um
```

## Capacitor pattern

19 x 18 sites at 8.05 x 7.95 um for the 4.95 um unit (7.1 x 7.0 um for the kit's 4 um unit: the
script moves every offset taken from the 4 um cell by half the difference, du = 0.475 um, since
the generator centres its cell).  Across, the pitch is set by the MIM rule that a plate keeps
1.34 um from any other net's metal 3 (capm.11), with the kit unit's bottom-plate contact on its
right.  Up the array it holds a shield in every gap between two rows: a VSSA metal-3 line 0.3 um wide, 1.35 um
from the plates above and below, from the ring's left column (where it joins the ring's metal 3) to
the block's right edge, and under it a metal-2 line between the rows' metal-2 tracks, tied to it by
a via in the ring's column.  The row under the block's first row carries its shield on under the
edge column to the bit lines, where four more VSSA metal-3 lines run up between neighbouring bit
lines (B7|B6|B5|B4|B3, 0.35 um from each).  Why: section "Trim bit lines and step linearity".  The ring of
sites is dummies (both plates VSSA, their top plates strapped to their own bottom-plate contacts).
Inside the ring: a 16 x 16 block for B3..B7 and, on its right, one edge column for B0..B2, next to
their switches.

**B3..B7, common centroid.**  Inner rows of the block by bit (row 0 at the bottom):

| bit | units | inner rows |
|---|---|---|
| B7 | 128 | 0 2 4 6 9 11 13 15 |
| B6 | 64 | 1 5 10 14 |
| B5 | 32 | 3 12 |
| B4, B3 | 16, 8 | 7: `D D D D 4 4 4 4 4 4 4 4 3 3 3 3`, 8: its mirror image (D: dummy) |

Every bit is point-symmetric about the block's centre.  Each unit's bottom plate goes through a via2
beside the plate to a track under its row (m2 in the plain rows; m1 in rows 7 and 8, B4 0.8 um below
the row's centre, B3 0.8 um above), and the tracks end on the bit lines (m3) right of the array,
1.4 um apart, B7 nearest.  A track runs from the bit's leftmost unit in its row to the bit line, so a
block of k units and its mirror image need 16 + k sites of track wherever they stand, 16 - k of them
under other bits' or dummies' plates: in rows 7 and 8 each bit therefore stands in one block a row
(B4 8, B3 4), and the 8 dummies stand at the row ends, where their bottom plates join the ring of
dummies in metal 3 (no track).  Metal 1 instead of metal 2 in those two rows took B3's line from 37.7
to 32.9 fF and B4's from 42.6 to 38.3 fF (extracted).

**B0..B2, beside their switches.**  They give up the common centroid (7 units, 0.2 % of the array):
B2 in site rows 1-4 of the edge column, B0 in 5, B1 in 6-7; the column's other nine sites are
dummies, joined to the ring in metal 3.  A bit's plates are joined in metal 3 on their right side,
and one straight m2 track at its slice's height (B2 38.25 um, B0 46.2 um, B1 54.15 um, each 1.55
um below a row's track) takes it
under the ring of dummies and across the B3..B7 bit lines to its switch: 16 um of track.

Top plates: one m4 stripe per inner column over each run of active sites, joined by three bars in
row gaps (4, 8, 12), which leave the array on the left to the VRAMP bus.  The script checks every
unit against the schematic, that every run reaches a bar and every dummy inside the ring reaches the
ring, and that B0..B2's tracks keep 0.8 um from the row tracks that pass under the edge column; it
measures every MIM plate it draws against the netlist's W and L (265: 255 units, Cfix CF1..CF9,
CCA) after the kit's own parameter check, and stops on any difference.  Centroids printed (`make layout`):

```
trim array centroid B0 (  1 units): x = 239.430 um, y = 47.750 um
trim array centroid B1 (  2 units): x = 239.430 um, y = 59.675 um
trim array centroid B2 (  4 units): x = 239.430 um, y = 27.875 um
trim array centroid B3 (  8 units): x = 171.005 um, y = 75.575 um
trim array centroid B4 ( 16 units): x = 171.005 um, y = 75.575 um
trim array centroid B5 ( 32 units): x = 171.005 um, y = 75.575 um
trim array centroid B6 ( 64 units): x = 171.005 um, y = 75.575 um
trim array centroid B7 (128 units): x = 171.005 um, y = 75.575 um
trim array: B3..B7 block centre x = 171.005 um, y = 75.575 um; 87 dummy units
```

B0..B2 sit 68 um right of the block's centre.  A gradient of 1 % across the array (153 um) would
move their 7 units by about 0.45 % of their own capacitance, 0.03 of a unit in all: nothing against
the parasitic effects below.

## Results (commands run, all from the project's root)

```
mkdir -p $HOME/.xschem; make netlists; make layout
signoff run signoff/shram_ramp.toml --only drc,lvs,pex     # SIGNOFF PARTIAL, as expected
signoff extract signoff/shram_ramp.toml shram_ramp         # build/extracted/shram_ramp.spice
signoff run signoff/shram_ramp.toml --only faults
```

Figures of the layout drawn now (shields, six legs, 4.95 um units, nine Cfix plates; the first
three lines as signoff printed them, the table and the network figures from
`build/extracted/shram_ramp.spice` by a short script that is not part of the project):

- DRC: Magic's full rules **0** ("No errors found"), KLayout's deck **0**.
- LVS: **match**, "481 devices and 18 ports match" (the dummies are dropped as shorted; 474 with
  four legs and six Cfix plates).
- PEX: 5274 fF of wiring capacitance in all (Magic, `parasitics = "c"`, no resistance; 4379 fF
  with the first array, 4588 fF with its shields and the 4 um unit).
- The spec group (ramp_bow on the extracted core) runs in CI; its figure is in the README.

Extracted wiring capacitance (sum of the `Cw` elements on the net, fF; the largest partners):

| net | total | largest parts | schematic estimate |
|---|---|---|---|
| VRAMP | 1719 | VSSA 899, B7 404, B6 205, B5 105, ... | 20 |
| X | 26.1 | VSSA 7.9, VR 6.7, VDDA 5.5 | 20 |
| PG | 419 | VDDA 290, G48 106 | 30 |
| G48 | 779 | VDDA 632, PG 106 | 30 |
| VR | 58.7 | VDDA 30.0, G48 11.1 | 30 |
| VC | 64.2 | VSSA 48.9 | 3 |

PG and G48 are against the M0 gates' own capacitance (tens of pF), so their wiring hardly counts.
Most of VRAMP's is not wiring (next section).  At code 128 (off bits floating, as in the network
figure below) the extracted core carries 22.92 pF on VRAMP against the schematic's 21.27 pF (nine
plates and 128 units of 52.26 fF), 1.65 pF or 7.7 % more: Magic's plate-to-plate term (about 5 %
of the MIM, next section) and the wiring, shields and off bits' lines.  History of C(128), network
figure at tt: 15.37 pF with the first 4 um array; the shields added about 0.13 pF (the m4 top
plates and bars over them, and the off bits' lines now loaded by ground), and Cfix plates of 28.5 x
28.1 um instead of 28.5 um square took 0.14 pF off again (15.36 pF; slope_uncal -22.90 % at ss_cold
and +13.79 % at ff_hot against -22.99 % and +13.87 %); the 1.5x core gives 22.92 pF, 0.5 % less than
1.5 x 15.36 pF, since the wiring did not grow with the MIM: slope_uncal -22.29 % at ss_cold and
+14.37 % at ff_hot (slope bench, `signoff sim signoff/shram.toml slope --corner C`, extracted core;
the V-to-I before its temperature correction, docs/design-notes.md).

## MIM plates: the device and Magic's extra term

Between a MIM's two plates the extracted netlist holds two things.  The MIM **device**
(`sky130_fd_pr__cap_mim_m3_1 w=4 l=4`) is the kit's model: 34.62 fF for a unit at tt (2.00 fF/um²
on 3.975 um squared after m3_dw, plus 0.19 fF/um of edge).  Beside it Magic puts a **`Cw` element
between the same two nets**: extracting the kit's 4 um unit cell alone gives 1.744 fF there (5.0 %
of the device; an earlier extraction of the 29.2 um plate gave 74.9 fF, 4.4 %; the 4.95 um unit was
not extracted alone).  That is about what
Magic's metal-4 to metal-3 overlap (84 aF/um² over the unit's 13 um² of top-plate metal 4, 1.09 fF)
and part of its fringe give: Magic counts metal 4 over the bottom plate through the MIM's own top
plate, which lies between them on the metal-4 net.  The model's edge term already covers the
plate's fringe, so this term is counted twice; the weights below are given with and without it.
VRAMP-Bi in the extraction is therefore n x 1.744 fF of that term plus the real wiring coupling
(top-plate stripes and bars over the bit's tracks).

## Trim bit lines and step linearity

An off bit's bottom plate floats: its line's capacitance to everything but VRAMP stays in series
with its units.  From `build/extracted/shram_ramp.spice`, for each bit: C(Bi-rest) = the sum of Bi's
`Cw` elements to every net but VRAMP; on = units (34.62 fF each) + C(VRAMP-Bi) (Bi held at VSSA);
off = on in series with C(Bi-rest) (Bi floating); w = on - off.  (A short script computed this; it is
not part of the project.)

The tables below trace the array through three layouts: "before" (B0..B4 in two mixed rows at the
array's centre, tracks across the whole array), "edge column" (B0..B2 beside their switches, 5.7 um
row pitch, no shields) and, in the last subsection, the layout drawn now (row and bit-line shields).

C(Bi-rest), fF:

| bit | units | before | edge column | largest parts, edge column |
|---|---|---|---|---|
| B0 | 1 | 18.2 | **5.7** | VSSA 3.2, B7 1.2, T0D 0.4, B1 0.4 |
| B1 | 2 | 30.9 | **7.4** | VSSA 3.8, B6 1.1, B7 1.1, T1D 0.4 |
| B2 | 4 | 42.1 | **11.2** | VSSA 6.1, B7 1.9, B5 1.3, B6 0.9 |
| B3 | 8 | 54.9 | **32.9** | VSSA 21.1, B4 8.1, B7 3.0 |
| B4 | 16 | 67.3 | **38.3** | VSSA 23.9, B3 8.1, B7 5.2 |
| B5 | 32 | 64.4 | 64.5 | VSSA 35.9, B7 22.9, B6 3.1 |
| B6 | 64 | 123.2 | 125.9 | VSSA 68.8, B7 51.0, B5 3.1 |
| B7 | 128 | 237.0 | 244.7 | VSSA 157.8, B6 51.0, B5 22.9 |

Each unit's own bottom plate has 1.36 fF to the substrate (the kit cell extracted alone), so B0's
5.7 fF is its plate, 16 um of m2 track, the row track of B7 that passes under its plate, and the
slice's few um of m3.  C(VRAMP-Bi), edge column: B0 1.92 (1.74 of Magic's term + 0.17 wiring), B1 4.27,
B2 8.37, B3 19.1, B4 39.4, B5 79.1, B6 146.3, B7 290.8 fF.

Weights w_i / (2^i x 34.62 fF):

| bit | before, with Magic's term | edge column, with | edge column, without |
|---|---|---|---|
| B0 | 0.726 | 0.913 | 0.864 |
| B1 | 0.757 | 0.965 | 0.915 |
| B2 | 0.835 | 0.985 | 0.935 |
| B3 | 0.906 | 0.962 | 0.912 |
| B4 | 0.962 | 1.006 | 0.956 |
| B5 | 1.016 | 1.016 | 0.966 |
| B6 | 1.013 | 1.012 | 0.962 |
| B7 | 1.015 | 1.013 | 0.963 |

Code steps from C(code) = the sum of each bit's on or off capacitance, in average steps over 0..255:

| | before | edge column, with Magic's term | edge column, without |
|---|---|---|---|
| largest step error | +3.32 (127 -> 128) | +0.92 (95 -> 96) | +0.96 (95 -> 96) |
| step 127 -> 128 | 4.32 | 1.79 | 1.82 |
| smallest step | 0.73 | 0.90 | 0.90 |
| largest INL, end points | 2.83 | 0.72 | 0.75 |

What is left is B3 (5 % short of the large bits: its far block's track runs 14 sites under other
plates, which the symmetry requires) and the three small bits (B2 3 %, B1 5 %, B0 10 % short, mostly
their plates' own capacitance to the substrate); B4..B7 agree within 1 %.  Two further figures,
computed from the same extraction:
- The off switches' own drain (ngspice, tt, at 0.3 V): 0.36 fF for MT0..MT4, 0.83, 1.64, 2.86 fF for
  MT5..MT7.  Added to C(Bi-rest), the largest step error becomes +0.94 (with Magic's term) and +0.98
  (without).
- The bits also couple to each other (B6-B7 51 fF, B5-B7 23 fF, B3-B4 8 fF, from plates in
  neighbouring rows and tracks under other bits), and two off bits float together, so a bit's loss
  depends on its neighbours' states.  Solved as the whole capacitance network (off bits floating,
  every other net AC ground), the largest step error is +1.05 (31 -> 32; steps 0.60 to 2.05, INL
  2.8) with the edge column, against +1.48 (31 -> 32; steps 0.71 to 2.48, INL 3.4) before (with Magic's term; without
  it +1.10 and +1.54).  The sum-of-bits figure above is the one the bit lines set; the rest is the
  coupling between bits.  Grouping the rows by bit (B7 in four adjacent rows at each end) was tried
  (network, without Magic's term): INL 1.6 against 3.0, but the largest step error +1.32 against
  +1.10, so the interleaved rows stay.

### Row and bit-line shields (the layout drawn now)

The model bench measured what the network figure predicted: with the edge column, 1/slope at the 16
knots bent 0.61-0.77 % from the line through codes 0 and 255 (`trim_law_bend_pct`, tt / ss_cold /
ff_hot), and the four low bits set at code 0 missed code 255 by 0.16-0.21 % (`trim_law_resid_pct`).
The network said why: an off bit's plate follows VRAMP to within a few per cent (its units against a
few per cent of ground), so a coupling C_ij between two bits adds about C_ij to VRAMP's load whenever
one of them is on and the other off, and nothing when both are alike; 51 fF between B6 and B7 is
then a bump of a unit and a half over codes 64..191.  Taking each coupling out of the network one at
a time (moved to ground) showed the row gaps (B6-B7, B5-B7, B5-B6, B4-B7, B3-B7) carry the bend;
B3-B4 (their metal-1 tracks side by side in the mixed rows) hardly moves it.  The mend is the
shields of section "Capacitor pattern", at the cost of the row pitch (5.7 -> 7.0 um, the cell
181.4 -> 193.0 um tall):

| step | B6-B7 | B5-B7 | bend, network (tt) |
|---|---|---|---|
| edge column, no shields | 51.0 fF | 22.9 fF | 0.685 % |
| metal-3 shield in every row gap | 15.4 | 4.8 | 0.261 % |
| + shields between the bit lines | 10.6 | 4.8 | 0.216 % |
| + metal-2 line under each row shield | 2.9 | 1.0 | 0.163 % |
| the same with the 1.5x core (4.95 um unit, 8.05 x 7.95 um sites) | 2.9 | 1.0 | 0.124 % |

(A scratch layout with B6's row tracks cut back to the edge column showed where the 10.6 fF stood
after the first two steps: 7 fF of it was B6's metal-2 row tracks against B7's, seen past the
metal-3 shield.)  C(Bi-rest) and C(VRAMP-Bi) with the shields and the 4 um unit, fF:

| bit | units | C(Bi-rest) | largest parts | C(VRAMP-Bi) |
|---|---|---|---|---|
| B0 | 1 | 5.7 | VSSA 3.2, B7 1.2, T0D 0.4 | 2.13 |
| B1 | 2 | 7.7 | VSSA 4.5, B6 1.3, B7 1.0 | 4.16 |
| B2 | 4 | 11.8 | VSSA 7.0, B7 1.9, B5 1.2 | 8.64 |
| B3 | 8 | 34.9 | VSSA 26.0, B4 7.6, B7 0.6 | 17.6 |
| B4 | 16 | 47.6 | VSSA 38.6, B3 7.6, B7 0.6 | 37.6 |
| B5 | 32 | 75.1 | VSSA 71.7, B2 1.2, B7 1.0 | 75.2 |
| B6 | 64 | 141.4 | VSSA 135.4, B7 2.9, B1 1.3 | 145.5 |
| B7 | 128 | 260.6 | VSSA 250.8, B6 2.9, B2 1.9 | 286.0 |

With the 1.5x core (4.95 um unit) the same list reads B0 6.3, B1 8.8, B2 13.7, B3 40.4, B4 55.8,
B5 88.7, B6 167.7, B7 311.0 fF (C(VRAMP-Bi) 3.0 ... 404 fF), the couplings between bits as above
(B3-B4 8.8, B6-B7 2.9 fF), and the network's bend 0.124 %, INL -0.24 to +0.56 average steps, steps
0.56 to 1.61.  With the 4 um unit:

Whole network (with Magic's term): 1/slope's bend 0.163 % (0.685 % with the edge column), INL
between the end points -0.31 to +0.75 average steps (-0.11 to +2.82), steps 0.45 to 1.83 (0.60 to
2.05).  What is left is the bits' ground capacitance per unit, which is no longer equal: B7 1.96 fF,
B6 2.12, B5 2.24, B4 2.41, B3 3.25 (the mixed rows' tracks under other plates), so the upper bits
weigh up to 1-6 % more per unit than the lower ones and the largest steps stand where an upper bit
turns on: 127 -> 128 1.83, 191 -> 192 and 223 -> 224 1.53 average steps (the edge column had its
largest at 31 -> 32, 2.05, and 95 -> 96, 2.00).

Simulated (model bench, `signoff sim signoff/shram.toml model --corner C`, extracted core), with
the shields and the 4 um unit, and with the 1.5x core drawn now:

| corner | trim_law_bend_pct, 4 um / 4.95 um | trim_law_resid_pct | model's calibration code | fs_error |
|---|---|---|---|---|
| tt | 0.164 / 0.124 (0.61-0.77 without shields) | 0.144 / 0.114 | 97 / 100 | -1.35 / -1.37 LSB |
| ss_cold | 0.149 / 0.112 | 0.130 / 0.102 | 30 / 34 | -1.50 / +1.50 LSB |
| ff_hot | 0.197 / 0.148 | 0.169 / 0.132 | 192 / 192 | -1.65 / +0.87 LSB |

fs_error moves with the steps at the codes where each corner's calibration ends: -1.28 / -1.63 /
-1.33 LSB at tt / ss_cold / ff_hot without the shields (CI run at b547b55); its worst is 1.50 LSB
now (row +-2).

## Planted fault

`tests/faults/layout_cascode_well.patch` (in `signoff/shram_ramp.toml`, `build = "make layout"`,
`fails = "lvs"`): the stub that ties the cascode MC's n-well ring to its net goes to the VDDA track
instead of X; MC's source is strapped to that ring, so X and VDDA become one net.  Applied with
`patch -p1` in a copy of the project (its hunk header names the script's line as it stands now),
`make layout` built and LVS failed there ("port VDDA also has 1 pfet_01v8_lvt body,
1 pfet_01v8_lvt source/drain; unmatched nets ... x"); `signoff run ... --only faults` reports it
caught (PASS).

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
  110 um up to them, 0.8 um from each other.  First fix: the switches and drivers moved beside the
  array's middle rows, the bit lines 1.4 um apart: B0 18.2, B1 30.9, B2 42.1, B3 54.9, B4 67.3 fF,
  still an estimated 127 -> 128 step of 4.3 to 4.5 average steps.  Fix: B0..B2 left the common
  centroid for an edge column beside their switches (one straight track each), B3 and B4 stand in
  one block a row with their tracks in metal 1, and the switch in each slice moved next to the bit
  lines: B0 5.7, B1 7.4, B2 11.2, B3 32.9, B4 38.3 fF, largest step error +0.92 average steps (sum
  of bits) or +1.05 (whole network).  (Holding an off bit's bottom plate at a fixed potential is
  no way out: the plate is then AC ground and the bit is on.)
- **Bits that did not add (design, not DRC).**  Symptom: the model bench's 1/slope bent 0.61-0.77 %
  from its line through codes 0 and 255.  Cause: neighbouring rows' bottom plates (other bits)
  coupled sideways, 51 fF between B6 and B7, and two off bits float together.  Fix: a VSSA shield
  in every row gap (metal 3 and metal 2) and between the bit lines; row pitch 5.7 -> 7.0 um; bend
  0.15-0.20 % (section "Trim bit lines and step linearity").
- **A MOS cell read at half its size.**  Symptom: with MS2 at W 0.63 um, "STUB CLASH RSTD / VZ /
  Y": MS2's gate, source and drain stubs 0.32 um apart.  Cause: Magic saves a cell on the coarsest
  grid its shapes allow; the 0.63 um device's cell came out on a 10 nm grid, with no `magscale`
  line, and the script read every cell's coordinates as 5 nm units.  Fix: `shapes` reads the
  cell's `magscale` (none: 10 nm) and converts.
- **Cfix top plates left open.**  Symptom: LVS, six MIM top plates on nets of their own, when the
  plates went from 28.5 to 28.1 um.  Cause: the straps to them stopped a fixed 14.0 um from the
  plate's centre, past the smaller plate's top-plate contact.  Fix: they reach 0.25 um into the MIM
  from the plate's L in the netlist.
