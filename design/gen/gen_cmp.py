#!/usr/bin/env python3
"""Types out design/shram_preamp.sch and design/shram_latch.sch, the comparator's two leaves.
Usage (from design/gen): python3 gen_cmp.py [PREAMP_OUT [LATCH_OUT]]"""
import sys
from schgen import Sch

PL, PF, NF = 'pfet_01v8_lvt', 'pfet_01v8', 'nfet_01v8'

# preamp sizes (um); the reasons are in the notes below
P = dict(WI=24, LI=0.5, WL=12, LL=4, RL=300, CO=12, RDIV=170, NDIV=6, WC=1, LC=2, WK=45, LK=0.15, KM=6, LB=2)


def mosf(s, kind, name, d, g, src, b, w, l, nf, note):
    """A MOS of nf fingers, junction areas per the kit's template: int((nf+1)/2) drain and
    int((nf+2)/2) source diffusions of W/nf each."""
    kd, ks = (nf + 1) // 2, (nf + 2) // 2
    ad, as_ = round(kd * w / nf * 0.29, 4), round(ks * w / nf * 0.29, 4)
    pd, ps = round(2 * kd * (w / nf + 0.29), 4), round(2 * ks * (w / nf + 0.29), 4)
    s.dev(kind, name, {'D': d, 'G': g, 'S': src, 'B': b},
          'L=%g W=%g nf=%d mult=1 ad=%g pd=%g as=%g ps=%g nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X'
          % (l, w, nf, ad, pd, as_, ps, kind), note)


def preamp(out):
    s = Sch('shram_preamp: lvt PMOS-input preamp, NMOS loads with CMFB, output CM set by VREF = VDDA/6 from a resistor '
            'divider (no IB_PRE in it); 12 um2 input pair and an output clamp, so the load on VRAMP stays 20-30 fF and '
            'nearly flat over the ramp; gain 9-15; about 43 uA from VDDA with the 5 uA of IB_PRE',
            [('iopin', 'VDDA'), ('iopin', 'VSSA'), ('ipin', 'INP'), ('ipin', 'INM'), ('opin', 'OUTP'),
             ('opin', 'OUTM'), ('iopin', 'IB_PRE')])
    s.section('bias: IB_PRE (5 uA pulled by shram_bias) into a PMOS diode; the tail and the CMFB tail mirror it', 0, 0)
    s.mos(PL, 'MB', 'IB_PRE', 'IB_PRE', 'VDDA', 'VDDA', 4 * P['LB'], P['LB'],
          'MB: bias diode, the mirror unit; W/L=4 keeps IB_PRE above 0.75 V for the bias NMOS; L=%g as MT and MC' % P['LB'])
    mosf(s, PL, 'MT', 'TAIL', 'IB_PRE', 'VDDA', 'VDDA', 24 * P['LB'], P['LB'], 6,
         'MT: tail, six units of MB: 30 uA, the most the budget allows, for the pair gm (noise); Vdsat 0.15 V under the '
         '0.24 V left at CM 0.6 V, ss_cold 1.62 V; L=%g for ro, so the tail current holds over the input CM' % P['LB'])
    s.section('input pair, loads, differential load, output clamp, output caps', 0, 400)
    mosf(s, PL, 'M1', 'OUTM', 'INP', 'TAIL', 'VDDA', P['WI'], P['LI'], 4,
          'M1: input pair (INP = VRAMP), %g/%g: gate area %g um2, so its gate charge, which moves with the pair state, '
          'is 20-30 fF against the 14.75 pF ramp cap (the former 120 um2 pair changed the ramp slope 3.6 %%); '
          'W/L=%g in four fingers for gm at 15 uA (noise); its Vsg, 0.5-0.8 V, keeps it saturated at CM 0.1 V ff_hot'
          % (P['WI'], P['LI'], P['WI'] * P['LI'], P['WI'] / P['LI']))
    mosf(s, PL, 'M2', 'OUTP', 'INM', 'TAIL', 'VDDA', P['WI'], P['LI'], 4, 'M2: input pair (INM = VH), matched to M1, four fingers')
    s.mos(NF, 'M3', 'OUTM', 'VCMFB', 'VSSA', 'VSSA', P['WL'], P['LL'],
          'M3: load, %g/%g: Vdsat about 0.19 V at 15 uA, the lowest gm (load noise) the 0.27 V output CM allows; '
          'L=%g for ro (gain)' % (P['WL'], P['LL'], P['LL']))
    s.mos(NF, 'M4', 'OUTP', 'VCMFB', 'VSSA', 'VSSA', P['WL'], P['LL'], 'M4: load, matched to M3')
    s.res('R1', 'OUTP', 'VCS', 'VSSA', P['RL'],
          'R1: differential load and CM sense, %g um (about %.0f kOhm): with ro of M1 and M3 the gain is 11-16' % (P['RL'], P['RL'] * 0.93))
    s.res('R2', 'OUTM', 'VCS', 'VSSA', P['RL'], 'R2: matched to R1; their midpoint VCS is the output CM')
    mosf(s, 'nfet_01v8_lvt', 'MK1', 'OUTM', 'OUTM', 'OUTP', 'VSSA', P['WK'], P['LK'], 6,
          'MK1: output clamp, lvt NMOS diode OUTM to OUTP, %g/%g in six fingers: passes the excess of the tail current when VRAMP is far '
          'below VH, so OUTM stays under TAIL - Vdsat and M1 does not go into triode (its Cgd would load VRAMP by a '
          'level-dependent 40 fF at ff_hot); wide for the 15 uA it passes at ff_hot with under 0.45 V; off near balance' % (P['WK'], P['LK']))
    mosf(s, 'nfet_01v8_lvt', 'MK2', 'OUTP', 'OUTP', 'OUTM', 'VSSA', P['WK'], P['LK'], 6, 'MK2: output clamp, OUTP to OUTM, matched to MK1')
    s.mim('CO1', 'OUTP', 'VSSA', P['CO'], P['CO'],
          'CO1: output cap, %gx%g um (about 0.3 pF): time constant 15-36 ns over corners, which bounds the noise (<= 87 uV); '
          'its lag is 0.2-0.4 mV at the 10-bit slope and varies by <= 0.06 mV over CM 0.1-0.6 V (ro of M1); CMFB dominant pole'
          % (P['CO'], P['CO']))
    s.mim('CO2', 'OUTM', 'VSSA', P['CO'], P['CO'], 'CO2: matched to CO1')
    s.section('CMFB: PMOS pair compares VCS with VREF; VCMFB sets the loads', 0, 800)
    s.mos(PL, 'MC', 'CTAIL', 'IB_PRE', 'VDDA', 'VDDA', 4 * P['LB'], P['LB'], 'MC: CMFB tail, one unit of MB: 5 uA')
    s.mos(PL, 'M5', 'CDUMP', 'VCSG', 'CTAIL', 'VDDA', P['WC'], P['LC'],
          'M5: CMFB pair, sense side; W/L=%g/%g: gm low against the pole of the load gates (CM step rings down by 0.25 a '
          'half period), Vov high enough to steer most of the CMFB tail when the output CM rises by 0.1 V' % (P['WC'], P['LC']))
    s.res('RCS', 'VCSG', 'VCS', 'VSSA', 5, 'RCS: 5 um of high_po (~5 kOhm) into the M5 gate, pole above 1 GHz; '
          'VCS and VCSG are where the cm_loop bench opens the CM loop')
    s.mos(PL, 'M6', 'VCMFB', 'VREF', 'CTAIL', 'VDDA', P['WC'], P['LC'],
          'M6: CMFB pair, reference side; a rising output CM steers current here and raises VCMFB')
    s.mos(NF, 'M7', 'CDUMP', 'CDUMP', 'VSSA', 'VSSA', P['WL'] / P['KM'], P['LL'],
          'M7: diode on the sense side, same as M8 so the CMFB pair sees equal drains')
    s.mos(NF, 'M8', 'VCMFB', 'VCMFB', 'VSSA', 'VSSA', P['WL'] / P['KM'], P['LL'],
          'M8: CMFB diode, 1/%d of a load at the same L (mirror ratio holds over corners): 2.5 uA, half the CMFB tail, '
          'sets the 15 uA of each load' % P['KM'])
    n = int(P['NDIV'])
    s.section('CM reference VREF = VDDA/%d from a res_high_po divider: no IB_PRE in it, so the output CM holds over corners' % n, 0, 1200)
    nodes = ['VDDA'] + ['VD%d' % i for i in range(1, n - 1)] + ['VREF', 'VSSA']
    for i in range(n):
        s.res('RD%d' % (i + 1), nodes[i], nodes[i + 1], 'VSSA', P['RDIV'],
              'RD1..RD%d: %d equal segments of %g um, about %.2f MOhm in all: VREF = VDDA/%d = %.2f V at 1.8 V '
              '(0.27-0.33 V over the supply range) for %.1f uA'
              % (n, n, P['RDIV'], n * P['RDIV'] * 0.93e-3, n, 1.8 / n, 1.8 / (n * P['RDIV'] * 0.93e3) * 1e6) if i == 0 else '')
    s.section('estimated wire loads', 0, 1600)
    s.cw('Cw1', 'TAIL', '5f', 'Cw1: wire load, tail to the pair')
    s.cw('Cw2', 'OUTP', '3f', 'Cw2: wire load, output routing in the cell')
    s.cw('Cw3', 'OUTM', '3f', 'Cw3: wire load, output routing in the cell')
    s.cw('Cw4', 'VCMFB', '2f', 'Cw4: wire load, CMFB gate line to the loads')
    s.cw('Cw5', 'VCS', '2f', 'Cw5: wire load, CM sense')
    s.cw('Cw6', 'IB_PRE', '3f', 'Cw6: wire load, mirror gate line')
    s.cw('Cw7', 'VREF', '2f', 'Cw7: wire load, CM reference')
    s.cw('Cw8', 'CTAIL', '1f', 'Cw8: wire load, CMFB tail')
    s.write(out)


def latch(out):
    s = Sch('shram_latch: PMOS-input StrongARM (evaluates while CLK is high) and NOR SR latch holding Q through reset; '
            'Q = 1 when INP > INM',
            [('iopin', 'VDDA'), ('iopin', 'VSSA'), ('ipin', 'INP'), ('ipin', 'INM'), ('ipin', 'CLK'), ('opin', 'Q')])
    s.section('StrongARM: clock inverter, tail, input pair, integration caps, cross-coupled pair, resets', 0, 0)
    s.mim('CI1', 'DP', 'VSSA', 4, 4, 'CI1: integration cap, about 35 fF: integration about 2 ns, so the latch noise stays near 0.25 mV')
    s.mim('CI2', 'DM', 'VSSA', 4, 4, 'CI2: matched to CI1')
    s.mos(PF, 'MI1', 'CLKB', 'CLK', 'VDDA', 'VDDA', 1, 0.15, 'MI1: clock inverter, drives tail and four resets')
    s.mos(NF, 'MI2', 'CLKB', 'CLK', 'VSSA', 'VSSA', 0.5, 0.15, 'MI2: clock inverter pull-down')
    s.mos(PF, 'MT', 'TL', 'CLKB', 'VDDA', 'VDDA', 2, 0.15,
          'MT: tail switch, on while CLK is high; 2/0.15 pulls TL up at once, so DP/DM rise ahead of OP/OM and the cross-coupled '
          'pairs regenerate within 1.3 ns from 0.3 mV (a 1/0.5 tail left both outputs near 0.8 V until the reset for inputs of a few mV)')
    s.mos(PL, 'M1', 'DP', 'INP', 'TL', 'VDDA', 4, 0.35,
          'M1: input pair, lvt for the 0.25 V input CM; W/L=11 for Vov near 0.2-0.3 V; offset and noise are divided by the preamp gain')
    s.mos(PL, 'M2', 'DM', 'INM', 'TL', 'VDDA', 4, 0.35, 'M2: input pair, matched to M1')
    s.mos(PF, 'M3', 'OP', 'OM', 'DP', 'VDDA', 1, 0.15, 'M3: cross-coupled PMOS, regeneration')
    s.mos(PF, 'M4', 'OM', 'OP', 'DM', 'VDDA', 1, 0.15, 'M4: cross-coupled PMOS, matched to M3')
    s.mos(NF, 'M5', 'OP', 'OM', 'VSSA', 'VSSA', 0.5, 0.15, 'M5: cross-coupled NMOS, regeneration')
    s.mos(NF, 'M6', 'OM', 'OP', 'VSSA', 'VSSA', 0.5, 0.15, 'M6: cross-coupled NMOS, matched to M5')
    s.mos(NF, 'MR1', 'DP', 'CLKB', 'VSSA', 'VSSA', 0.42, 0.15, 'MR1: reset of DP while CLK is low, minimum size')
    s.mos(NF, 'MR2', 'DM', 'CLKB', 'VSSA', 'VSSA', 0.42, 0.15, 'MR2: reset of DM')
    s.mos(NF, 'MR3', 'OP', 'CLKB', 'VSSA', 'VSSA', 0.42, 0.15, 'MR3: reset of OP')
    s.mos(NF, 'MR4', 'OM', 'CLKB', 'VSSA', 'VSSA', 0.42, 0.15, 'MR4: reset of OM')
    s.section('NOR SR latch and output inverter: Q holds the decision through reset', 0, 600)
    s.mos(PF, 'MP1', 'N1', 'OP', 'VDDA', 'VDDA', 1, 0.15, 'MP1: NOR SR latch, Q side: series PMOS')
    s.mos(PF, 'MP2', 'QI', 'QB', 'N1', 'VDDA', 1, 0.15, 'MP2: NOR SR latch, Q side: series PMOS')
    s.mos(NF, 'MN1', 'QI', 'OP', 'VSSA', 'VSSA', 0.42, 0.15, 'MN1: NOR SR latch: OP high resets QI')
    s.mos(NF, 'MN2', 'QI', 'QB', 'VSSA', 'VSSA', 0.42, 0.15, 'MN2: NOR SR latch, hold')
    s.mos(PF, 'MP3', 'N2', 'OM', 'VDDA', 'VDDA', 1, 0.15, 'MP3: NOR SR latch, QB side: series PMOS')
    s.mos(PF, 'MP4', 'QB', 'QI', 'N2', 'VDDA', 1, 0.15, 'MP4: NOR SR latch, QB side: series PMOS')
    s.mos(NF, 'MN3', 'QB', 'OM', 'VSSA', 'VSSA', 0.42, 0.15, 'MN3: NOR SR latch: OM high clears QB, sets QI')
    s.mos(NF, 'MN4', 'QB', 'QI', 'VSSA', 'VSSA', 0.42, 0.15, 'MN4: NOR SR latch, hold')
    s.mos(PF, 'MO1', 'Q', 'QB', 'VDDA', 'VDDA', 1, 0.15, 'MO1: output inverter from QB, drives a flip-flop D input and wire')
    s.mos(NF, 'MO2', 'Q', 'QB', 'VSSA', 'VSSA', 0.5, 0.15, 'MO2: output inverter pull-down')
    s.mos(PF, 'MD1', 'QD', 'QI', 'VDDA', 'VDDA', 1, 0.15, 'MD1: dummy inverter on QI, loads it as MO1 MO2 load QB')
    s.mos(NF, 'MD2', 'QD', 'QI', 'VSSA', 'VSSA', 0.5, 0.15, 'MD2: dummy inverter pull-down')
    s.section('estimated wire loads', 0, 1000)
    for n, net, val, what in [('Cw1', 'CLKB', '1f', 'local clock line'), ('Cw2', 'TL', '1f', 'tail node'),
                              ('Cw3', 'DP', '0.5f', 'integration node'), ('Cw4', 'DM', '0.5f', 'integration node'),
                              ('Cw5', 'OP', '1f', 'latch output to SR'), ('Cw6', 'OM', '1f', 'latch output to SR'),
                              ('Cw7', 'QI', '1f', 'SR node'), ('Cw8', 'QB', '1f', 'SR node'), ('Cw9', 'QD', '0.5f', 'dummy output')]:
        s.cw(n, net, val, '%s: wire load, %s' % (n, what))
    s.write(out)


if __name__ == '__main__':
    preamp(sys.argv[1] if len(sys.argv) > 1 else '../shram_preamp.sch')
    latch(sys.argv[2] if len(sys.argv) > 2 else '../shram_latch.sch')
