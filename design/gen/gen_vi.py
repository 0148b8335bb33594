#!/usr/bin/env python3
"""Types out design/shram_vi.sch: first stage of the V-to-I op-amp, Cc + Rz, the reference resistor."""
import sys
from schgen import Sch

OUT = sys.argv[1] if len(sys.argv) > 1 else 'shram_vi.sch'
P = dict(RSEG=4, RSEG_L=107.1, CC_N=5, CC_S=26.5, RZ_L=150, TAILN=1, TAILW=8, RD_L=100)

s = Sch('shram_vi: V-to-I op-amp first stage (NMOS pair at 1.2 V CM, lvt PMOS mirror load) whose second stage is M0 '
        'in shram_ramp; Miller Cc + nulling Rz from VR to PG; reference resistor res_high_po VR to VSSA: I_ref = VREF/R',
        [('iopin', 'VDDA'), ('iopin', 'VSSA'), ('ipin', 'EN'), ('ipin', 'VREF'), ('iopin', 'VR'),
         ('opin', 'PG'), ('ipin', 'IB_VI')])

s.section('enable: EN low pulls PG to VDDA (M0 and legs off) and the tail bias to VSSA', 0, 0)
s.mos('pfet_01v8', 'MEN_P', 'ENB', 'EN', 'VDDA', 'VDDA', 0.84, 0.15, 'MEN_P: inverter EN to ENB, minimum, static signal')
s.mos('nfet_01v8', 'MEN_N', 'ENB', 'EN', 'VSSA', 'VSSA', 0.42, 0.15, 'MEN_N: inverter EN to ENB, minimum')
s.mos('pfet_01v8', 'MPU', 'PG', 'EN', 'VDDA', 'VDDA', 0.42, 0.5,
      'MPU: PG pull-up when EN low; L 0.5 keeps its off leakage on PG in pA at ff 105 C')
s.mos('nfet_01v8', 'MOFF', 'IB_VI', 'ENB', 'VSSA', 'VSSA', 0.42, 0.15,
      'MOFF: holds the tail mirror gate at VSSA when EN low, stage off whatever drives IB_VI')

s.section('bias and tail: IB_VI 2 uA into a two-finger NMOS diode; tail 4 uA', 0, 400)
s.mos('nfet_01v8', 'MB1', 'IB_VI', 'IB_VI', 'VSSA', 'VSSA', 2, 4, 'MB1,MB2: IB_VI diode, 2 x (2/4): L 4 for mirror accuracy, Vgs ~0.64 V')
s.mos('nfet_01v8', 'MB2', 'IB_VI', 'IB_VI', 'VSSA', 'VSSA', 2, 4, '')
for i in range(P['TAILN']):
    s.mos('nfet_01v8', 'MT%d' % (i + 1), 'TAIL', 'IB_VI', 'VSSA', 'VSSA', P['TAILW'], 4,
          'MT: tail %g/4 = 2x the diode = 4 uA: 2 uA a side slews the ~25 pF of PG in a few us at start-up; Vds 0.22 V (Vdsat 0.11 V) at ss 1.62 V' % P['TAILW'])

s.section('input pair and lvt PMOS mirror load (output PG on the VREF side: VR is the non-inverting input, M0 inverts)', 0, 800)
s.mos('nfet_01v8', 'M1', 'N1', 'VRS', 'S1', 'VSSA', 8, 4, 'M1: + input (VRS = VR); 8/4 = 32 um2 for sigma Vos under 1 mV; L 4 so the Vds difference to M2 moves Vos little')
s.mos('nfet_01v8', 'M2', 'PG', 'VREF', 'S2', 'VSSA', 8, 4, 'M2: - input (VREF), matched to M1')
s.res('RD1', 'S1', 'TAIL', 'VSSA', P['RD_L'], 'RD1,RD2: source degeneration %g um (~%.0f kOhm) each: the pair keeps 2 uA a side for PG slew '
      '(start-up) while its gm drops ~6x, so a Cc of a few pF keeps the crossover under f_T of M0' % (P['RD_L'], P['RD_L'] * 1.0046))
s.res('RD2', 'S2', 'TAIL', 'VSSA', P['RD_L'], '')
s.res('RSA', 'VRM', 'VR', 'VSSA', 5, 'RSA,RSB: 2 x 5 um (~10 kOhm) in series with the M1 gate, pole with Cgs near 500 MHz; '
      'their joint VRM is where the vi_loop bench opens the loop (op-amp input, Miller loop whole)')
s.res('RSB', 'VRS', 'VRM', 'VSSA', 5, '')
s.mos('pfet_01v8_lvt', 'M3', 'N1', 'N1', 'VDDA', 'VDDA', 16, 8, 'M3: mirror diode 16/8 lvt: Vsg at 2 uA near Vsg(M0) of both ranges (PG ~ N1: low systematic offset), L 8 for gain')
s.mos('pfet_01v8_lvt', 'M4', 'PG', 'N1', 'VDDA', 'VDDA', 16, 8, 'M4: mirror output 16/8, drives PG (gates of M0 and the legs); first-stage gain ~150')

s.section('compensation: Cc + Rz from VR to PG (one Miller loop around M0)', 0, 1200)
for i in range(P['CC_N']):
    s.mim('CC%d' % (i + 1), 'CZ', 'VR', P['CC_S'], P['CC_S'],
          ('CC: Miller cap, %d plates %gx%g um MIM in parallel (~%.2f pF; plates at most 30 um, the layout generator clamps '
           'larger ones): with RZ sets the V-to-I crossover near 300 kHz, well under f_T of M0' %
           (P['CC_N'], P['CC_S'], P['CC_S'], P['CC_N'] * 2e-3 * (P['CC_S'] + 0.15) ** 2)) if i == 0 else '')
s.res('RZ', 'CZ', 'PG', 'VSSA', P['RZ_L'], 'RZ: nulling resistor, %g um of high_po (~%.0f kOhm) >> 1/gm(M0): LHP zero near crossover; with five CC plates and RD 100 um, PM >= 69 deg over the CI corners and both ranges (M0 units are series pairs, 43 pF on PG) and PG settles within 0.03 mV 11.5 us after a range switch (Rz Cc doublet)' %
      (P['RZ_L'], P['RZ_L'] * 1.0046))

s.section('reference resistor VR to VSSA: I_ref = 1.2 V / R, %d segments of %g um (w 0.35)' % (P['RSEG'], P['RSEG_L']), 0, 1600)
nodes = ['VR'] + ['RR%d' % i for i in range(1, P['RSEG'])] + ['VSSA']
for i in range(P['RSEG']):
    s.res('RREF%d' % (i + 1), nodes[i], nodes[i + 1], 'VSSA', P['RSEG_L'],
          'RREF%d: one of %d equal segments, total %.0f um ~ %.0f kOhm at tt 27 C: I_ref ~ %.2f uA (K = 16)' %
          (i + 1, P['RSEG'], P['RSEG'] * P['RSEG_L'], P['RSEG'] * P['RSEG_L'] * 1.0046,
           1.2 / (P['RSEG'] * P['RSEG_L'] * 1.0046e3) * 1e6) if i == 0 else '')

s.section('estimated wire loads', 0, 2000)
s.cw('Cw_PG', 'PG', '10f', 'Cw_PG: PG route to the M0/leg array, ~100 um')
s.cw('Cw_N1', 'N1', '2f', 'Cw_N1: local')
s.cw('Cw_VRS', 'VRS', '1f', 'Cw_VRS: local')
s.cw('Cw_VRM', 'VRM', '1f', 'Cw_VRM: local')
s.cw('Cw_TAIL', 'TAIL', '2f', 'Cw_TAIL: local')
s.cw('Cw_S1', 'S1', '2f', 'Cw_S1: local')
s.cw('Cw_S2', 'S2', '2f', 'Cw_S2: local')
s.cw('Cw_CZ', 'CZ', '2f', 'Cw_CZ: local')
s.cw('Cw_VR', 'VR', '10f', 'Cw_VR: VR route to the M0 drains and the aux amp')
s.write(OUT)
