#!/usr/bin/env python3
"""Types out design/shram_ramp.sch: M0 unit array with MODE8 switches, legs, regulated lvt cascode with
its folded-cascode aux amp, dump steering, reset switch, Cfix plates and the 8-bit unit trim array."""
import sys
from schgen import Sch

OUT = sys.argv[1] if len(sys.argv) > 1 else 'shram_ramp.sch'
K = 16                     # M0 units in the 8-bit range; 4K in the 10-bit range
UW, UL = 2, 20              # unit lvt PMOS (M0 and legs)
CF_N, CF_S = 6, 29.2       # Cfix plates (at most 30 x 30 um: Magic's MIM generator clamps larger ones)
CU_S = 4.0                 # trim unit
CCA_S = 22.0               # aux amp output cap
RB_L = 124.0               # cascode-bias resistor

TRIM = ['TRIM%d' % i for i in range(7, -1, -1)]
s = Sch('shram_ramp: ramp core. M0 (4K units in 10-bit, K in 8-bit) is the V-to-I second stage; four legs copy '
        'I_ref/(4K) each into X; lvt cascode (own n-well at X) regulated by a folded-cascode aux amp holds X = VR; '
        'RST steers the legs to VZ and ties VRAMP to VZ; C = Cfix + code*Cu',
        [('iopin', 'VDDA'), ('iopin', 'VSSA'), ('ipin', 'EN'), ('ipin', 'PG'), ('iopin', 'VR'), ('ipin', 'VZ'),
         ('ipin', 'IB_AUX'), ('ipin', 'RST'), ('ipin', 'MODE8')] + [('ipin', t) for t in TRIM] + [('opin', 'VRAMP')])

def inv(name, a, y, note):
    s.mos('pfet_01v8', name + '_P', y, a, 'VDDA', 'VDDA', 0.84, 0.15, note)
    s.mos('nfet_01v8', name + '_N', y, a, 'VSSA', 'VSSA', 0.42, 0.15, '')

s.section('local drivers from VDDA (static or slow edges: minimum inverters)', 0, 0)
inv('IEN', 'EN', 'ENB', 'IEN: EN to ENB')
inv('IR1', 'RST', 'RSTB', 'IR1: RST to RSTB (gate of the ramp-side steering switch)')
inv('IR2', 'RSTB', 'RSTD', 'IR2: RSTB to RSTD (dump switch and reset switch)')
inv('IM1', 'MODE8', 'M8B', 'IM1: MODE8 to M8B')
inv('IM2', 'M8B', 'M8D', 'IM2: M8B to M8D')
s.newrow()
for i in range(8):
    inv('IT%d1' % i, 'TRIM%d' % i, 'T%dB' % i, 'IT%d: TRIM%d to its bottom-plate switch, two inverters' % (i, i))
    inv('IT%d2' % i, 'T%dB' % i, 'T%dD' % i, '')

s.section('aux amp bias from IB_AUX (2 uA in): tail 2 uA, PMOS sources 1.5 uA, folded branches 0.5 uA', 0, 1000)
s.mos('nfet_01v8', 'MAB', 'IB_AUX', 'IB_AUX', 'VSSA', 'VSSA', 2, 4, 'MAB: IB_AUX diode 2/4, L 4 for mirror accuracy')
s.mos('nfet_01v8', 'MAOFF', 'IB_AUX', 'ENB', 'VSSA', 'VSSA', 0.42, 0.15, 'MAOFF: aux amp off when EN low')
s.mos('nfet_01v8', 'MAT', 'ATAIL', 'IB_AUX', 'VSSA', 'VSSA', 2, 4, 'MAT: tail 2 uA (1:1); Vds ~0.5 V at 1.2 V CM')
s.mos('nfet_01v8', 'MNB1', 'VBP', 'IB_AUX', 'VSSA', 'VSSA', 2, 4, 'MNB1: 2 uA into the VBP diode')
s.mos('pfet_01v8_lvt', 'MPB', 'VBP', 'VBP', 'VDDA', 'VDDA', 4, 4, 'MPB: VBP diode 4/4 at 2 uA; MP1,MP2 are 3/4 = 1.5 uA')
s.mos('nfet_01v8', 'MNB2', 'VBPC', 'IB_AUX', 'VSSA', 'VSSA', 2, 4, 'MNB2: 2 uA through RB and MPBD')
s.res('RB', 'VDDA', 'NRB', 'VSSA', RB_L, 'RB: %g um (~%.0f kOhm): 0.25 V drop sets the folding nodes ~0.25 V below VDDA at every corner' % (RB_L, RB_L * 1.0046))
s.mos('pfet_01v8_lvt', 'MPBD', 'VBPC', 'VBPC', 'NRB', 'NRB', 8, 1, 'MPBD: diode at the cascodes current density (8/1 at 2 uA vs 2/1 at 0.5 uA): VBPC = VDDA - 0.25 V - Vsg')

s.section('aux amp: NMOS-input folded cascode, output VC = cascode gate (0.2 .. 1.3 V); VR on the + side, X on the - side', 0, 1400)
s.mos('nfet_01v8', 'MA1', 'F1', 'VR', 'ATAIL', 'VSSA', 4, 1, 'MA1: + input (VR), 4/1: gm ~30 uS at 1 uA')
s.mos('nfet_01v8', 'MA2', 'F2', 'XS', 'ATAIL', 'VSSA', 4, 1, 'MA2: - input (X), matched to MA1')
s.res('RXA', 'XM', 'X', 'VSSA', 5, 'RXA,RXB: 2 x 5 um (~10 kOhm) in series with the MA2 gate, pole near 500 MHz; '
      'their joint XM is where the rc_loop bench opens the cascode loop (aux amp input)')
s.res('RXB', 'XS', 'XM', 'VSSA', 5, '')
s.mos('pfet_01v8_lvt', 'MP1', 'F1', 'VBP', 'VDDA', 'VDDA', 3, 4, 'MP1: folding source 1.5 uA, L 4 for output resistance')
s.mos('pfet_01v8_lvt', 'MP2', 'F2', 'VBP', 'VDDA', 'VDDA', 3, 4, 'MP2: folding source 1.5 uA')
s.mos('pfet_01v8_lvt', 'MPC1', 'D1', 'VBPC', 'F1', 'VDDA', 2, 1, 'MPC1: folding cascode 0.5 uA, lvt for swing')
s.mos('pfet_01v8_lvt', 'MPC2', 'VC', 'VBPC', 'F2', 'VDDA', 2, 1, 'MPC2: folding cascode, drives VC')
s.newrow()
s.mos('nfet_01v8', 'MN1', 'D1', 'D1', 'VSSA', 'VSSA', 1, 4, 'MN1: mirror diode 0.5 uA, L 4')
s.mos('nfet_01v8', 'MN2', 'VC', 'D1', 'VSSA', 'VSSA', 1, 4, 'MN2: mirror output; VC can go down to ~0.15 V')
s.mos('pfet_01v8', 'MPUC', 'VC', 'EN', 'VDDA', 'VDDA', 0.42, 0.5, 'MPUC: cascode gate to VDDA when EN low (cascode off)')
s.mim('CCA', 'VC', 'VSSA', CCA_S, CCA_S, 'CCA: %gx%g um MIM (~%.2f pF): dominant pole of the cascode loop, far below the X pole gm(MC)/C(X)' % (CCA_S, CCA_S, 2e-3 * (CCA_S + 0.15) ** 2))

s.section('M0: %d lvt units %g/%g (source VDDA, drain VR); units 0..%d always on PG, units %d..%d on G48 (10-bit only)' % (4 * K, UW, UL, K - 1, K, 4 * K - 1), 0, 1800)
def unit(name, d, g, note, ncol=8):
    # one unit = two lvt PMOS UW/UL in series (L 2 x 20: the lvt bins stop at L 20), inner node M<name>
    s.mos('pfet_01v8_lvt', name + 'A', 'M' + name, g, 'VDDA', 'VDDA', UW, UL, note, ncol)
    s.mos('pfet_01v8_lvt', name + 'B', d, g, 'M' + name, 'VDDA', UW, UL, '', ncol)

for i in range(4 * K):
    g = 'PG' if i < K else 'G48'
    unit('M0_%02d' % i, 'VR', g,
         ('M0 unit: two %g/%g in series (%g um2): K-of-4K ratio 0.27%% 1 sigma over 40 seeds (one %g/%g: 0.42%%, '
          'wider units sit nearer weak inversion and gain little); Vdsat about 0.14 V (10-bit) 0.25 V (8-bit) at '
          'ss -40 C under Vsd 0.42 V' % (UW, UL, 2 * UW * UL, UW, UL)) if i == 0 else '')
s.newrow()
s.mos('pfet_01v8', 'MSWP', 'G48', 'M8D', 'PG', 'VDDA', 1, 0.5, 'MSWP: PG-G48 gate of the 10-bit units, on where PG is high (ff); standard Vt: an lvt PMOS here leaked 0.2 uA into PG at ff 105 C in 8-bit')
s.mos('nfet_01v8_lvt', 'MSWN', 'PG', 'M8B', 'G48', 'VSSA', 0.42, 0.15, 'MSWN: lvt NMOS half of the gate, on where PG is low (ss 1.62 V: 0.9 V); no DC current flows')
s.mos('pfet_01v8', 'MPU48', 'G48', 'M8B', 'VDDA', 'VDDA', 0.42, 0.5, 'MPU48: unused units gates to VDDA in 8-bit')

s.section('legs L1..L4 (one M0 unit each, gate PG, drains joined at X = VR) and the regulated lvt cascode', 0, 2800)
for i in range(4):
    unit('ML%d' % (i + 1), 'X', 'PG', 'ML1..4: legs, one M0 unit (series pair) each: I_ramp = I_ref/K (10-bit), 4 I_ref/K (8-bit)' if i == 0 else '', ncol=6)
s.mos('pfet_01v8_lvt', 'MC', 'Y', 'VC', 'X', 'X', 4, 1, 'MC: cascode 4/1, own n-well tied to X; Vsg 0.1..0.6 V over corners keeps VC in 0.5..1.3 V')
s.newrow()
s.mos('nfet_01v8', 'MS1', 'Y', 'RSTB', 'VRAMP', 'VSSA', 0.42, 1, 'MS1: ramp-side steering switch, same size as MRST so their channel charges cancel on VRAMP')
s.mos('nfet_01v8', 'MS2', 'Y', 'RSTD', 'VZ', 'VSSA', 0.42, 1, 'MS2: dump switch: legs current into VZ during reset, cascode stays biased')
s.mos('nfet_01v8', 'MRST', 'VRAMP', 'RSTD', 'VZ', 'VSSA', 0.42, 1, 'MRST: reset switch VRAMP to VZ, carries no current; L 1 for pA leakage at ff 105 C')

s.section('capacitor: Cfix %d plates %gx%g um + 8-bit binary array of %gx%g um units (bit i = 2^i units) with bottom-plate switches' % (CF_N, CF_S, CF_S, CU_S, CU_S), 0, 3200)
for i in range(CF_N):
    s.mim('CF%d' % (i + 1), 'VRAMP', 'VSSA', CF_S, CF_S,
          'CF: Cfix plates, %d x %.2f pF = 0.70 C(128); large plates keep the edge term under 0.5%%' % (CF_N, 2e-3 * (CF_S + 0.15) ** 2) if i == 0 else '', ncol=8)
s.newrow()
SWW = [0.42, 0.42, 0.42, 0.42, 0.42, 1, 2, 4]
for b in range(8):
    s.mos('nfet_01v8', 'MT%d' % b, 'B%d' % b, 'T%dD' % b, 'VSSA', 'VSSA', SWW[b], 0.5,
          ('MT%d: bottom-plate switch, W %g/L 0.5: Ron x bank current keeps the ramp-start step under 25 uV (8-bit); '
           'off leakage ~10 pA/um at ff 105 C' % (b, SWW[b])) if b in (0, 5, 6, 7) else '', ncol=8)
s.newrow()
for b in range(7, -1, -1):
    for j in range(2 ** b):
        s.mim('CU%d_%03d' % (b, j), 'VRAMP', 'B%d' % b, CU_S, CU_S,
              'CU: trim unit %gx%g um (~%.1f fF), 128 of them = 0.30 C(128)' % (CU_S, CU_S, 2 * (CU_S + 0.15) ** 2) if (b, j) == (7, 0) else '', ncol=16)
    s.newrow()

s.section('estimated wire loads', 0, 9000)
for net, val, note in [('PG', '30f', 'PG across the 68-unit array'), ('G48', '30f', 'G48 across the array'),
                       ('VR', '30f', 'M0 drains across the array'), ('X', '20f', 'leg drains + cascode n-well'),
                       ('VC', '3f', 'local'), ('Y', '3f', 'local'), ('F1', '2f', 'local'), ('F2', '2f', 'local'),
                       ('D1', '2f', 'local'), ('VRAMP', '20f', 'top plates bus'), ('ATAIL', '2f', 'local'), ('XS', '1f', 'local'), ('XM', '1f', 'local')]:
    s.cw('Cw_' + net, net, val, 'Cw_%s: %s' % (net, note))
for b in range(8):
    s.cw('Cw_B%d' % b, 'B%d' % b, '%gf' % (1 + 0.1 * 2 ** b), 'Cw_B%d: bottom-plate route of %d units' % (b, 2 ** b))
s.write(OUT)
