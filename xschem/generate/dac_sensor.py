"""Device lists of gotrim_dac and gotrim_sensor."""
import sys
from pathlib import Path

from schematic_writer import Cell

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent)
LSEG = 9.65      # 2.5 kOhm unit, res_high_po 1.41 um wide
LSENSE = 8.7     # sets the trip, half an LSB above 12 dB at tt
NTAP = 4
CFILTER = 22    # about 1 pF of cap_mim_m3_1 on SNS and on TAP
NSENSE = 2
REPLICA = 4      # units in each replica; sets the pair's matching
LNC2 = 11.5      # 12.5 kOhm
LNC3 = 6.8       # 7.5 kOhm
LNC = 11.5       # 12.5 kOhm, res_high_po 0.35 um wide
LBIAS = 13.9     # 15 kOhm, res_high_po 0.35 um wide
DAC_WS, DAC_LS, DAC_WC, DAC_LC = 4, 0.25, 4, 0.15
DAC_LRB = 4.5


def sensor():
    c = Cell('gotrim_sensor', 'replica-pair transconductance sensor')
    for net, kind in [('VDD', 'io'), ('VSS', 'io'), ('VBN', 'in'), ('VCAS', 'in'), ('IDIV', 'in'),
                      ('EN', 'in'), ('SNS', 'out'), ('TAP', 'out')]:
        c.port(net, kind)

    c.group('enable buffer')
    c.mos('p', 'MEN1P', 'ENB', 'EN', 'VDD', 'VDD', 1, 0.15, why='CMOS load on EN')
    c.mos('n', 'MEN1N', 'ENB', 'EN', 'VSS', 'VSS', 0.5, 0.15)
    c.mos('p', 'MEN2P', 'ENP', 'ENB', 'VDD', 'VDD', 2, 0.15)
    c.mos('n', 'MEN2N', 'ENP', 'ENB', 'VSS', 'VSS', 1, 0.15)

    c.group('cascode gate gating')
    c.mos('n', 'MTGN', 'VCAS', 'ENP', 'VCE', 'VSS', 1, 0.15, why='passes VCAS while searching')
    c.mos('p', 'MTGP', 'VCE', 'ENB', 'VCAS', 'VDD', 2, 0.15)
    c.mos('n', 'MCOFF', 'VCE', 'ENB', 'VSS', 'VSS', 0.5, 0.15, why='cuts both replicas when idle')

    c.group('replica pair, %d units each' % REPLICA)
    why = '%d units of MB at its current density, area set by matching' % REPLICA
    c.mos('n', 'MRA', 'SA', 'GA', 'VSS', 'VSS', 8 * REPLICA, 0.15, 2 * REPLICA, why=why)
    c.mos('n', 'MRCA', 'XA', 'VCE', 'SA', 'VSS', 8 * REPLICA, 0.15, 2 * REPLICA, why='copies of MCB, hold Vds of M1')
    c.mos('n', 'MRB', 'SB', 'GB', 'VSS', 'VSS', 8 * REPLICA, 0.15, 2 * REPLICA, why=why)
    c.mos('n', 'MRCB', 'XB', 'VCE', 'SB', 'VSS', 8 * REPLICA, 0.15, 2 * REPLICA, why='copies of MCB, hold Vds of M1')

    c.group('current subtraction')
    c.mos('p', 'MPB', 'YB', 'XB', 'VDD', 'VDD', 96 * REPLICA, 0.15, 16 * REPLICA, why='low-voltage cascode diode of I_B')
    c.mos('p', 'MPCB', 'XB', 'VCP', 'YB', 'VDD', 96 * REPLICA, 0.15, 16 * REPLICA)
    c.mos('p', 'MPA', 'YA', 'XB', 'VDD', 'VDD', 96 * REPLICA, 0.15, 16 * REPLICA, why='copy of I_B at the same Vsd')
    c.mos('p', 'MPCA', 'XA', 'VCP', 'YA', 'VDD', 96 * REPLICA, 0.15, 16 * REPLICA)
    c.mos('n', 'MCG', 'SNS', 'ENP', 'XA', 'VSS', 32 * REPLICA, 0.15, 8 * REPLICA, why='common gate, passes I_A - I_B to R_sense')
    for i in range(NSENSE * REPLICA):
        c.res('RS%d' % i, 'VDD', 'SNS', LSENSE, why='R_sense, units in parallel, L trims the trip' if i == 0 else '')

    c.group('comparator input filters')
    c.mim('CSNS', 'SNS', 'VDD', CFILTER, CFILTER, why='equal capacitance on both comparator inputs, so kickback stays common mode')
    c.mim('CTAP', 'TAP', 'VDD', CFILTER, CFILTER, why='matched to CSNS')

    c.group('IDIV input, self-biased cascode mirror')
    c.res('RN', 'IDIV', 'NG', LNC, '0p35', why='IDIV x RN sets Vds of the mirror')
    c.mos('n', 'MNDC', 'NG', 'IDIV', 'ND0', 'VSS', 32, 0.5, 4)
    c.mos('n', 'MND', 'ND0', 'NG', 'VSS', 'VSS', 32, 2, 4, why='long for output resistance')
    c.mos('n', 'MNOFF', 'NG', 'ENB', 'VSS', 'VSS', 0.5, 0.15)
    c.mos('n', 'MNOFC', 'IDIV', 'ENB', 'VSS', 'VSS', 1, 0.15, why='takes IDIV when idle')
    for name, out, why in [('S', 'GB', 'string sink at the lower gate'), ('R', 'VPS', 'feeds the string source replica')]:
        c.mos('n', 'MN%sC' % name, out, 'IDIV', 'N%s' % name, 'VSS', 32, 0.5, 4)
        c.mos('n', 'MN%s' % name, 'N%s' % name, 'NG', 'VSS', 'VSS', 32, 2, 4, why=why)

    c.group('pfet cascode bias')
    c.mos('n', 'MNV', 'VCS', 'NG', 'VSS', 'VSS', 32, 2, 4, why='bias only, needs no cascode')
    c.mos('p', 'MPV', 'VPV', 'VPV', 'VDD', 'VDD', 6, 0.15, why='MPB density at mid-scale')
    c.res('RV1', 'VPV', 'VCP', LNC2, '0p35', why='sets Vsd of MPA and MPB')
    c.res('RV2', 'VCP', 'VCS', LNC3, '0p35', why='sets Vsd of MPR and MPS')

    c.group('divider string')
    for i in range(NTAP):
        top = 'VDD' if i == 0 else 'TR%d' % i
        bot = 'TR' if i == NTAP - 1 else 'TR%d' % (i + 1)
        c.res('RR%d' % i, top, bot, LSEG, why='replica of the tap units' if i == 0 else '')
    c.mos('p', 'MPR', 'TRC', 'VPS', 'TR', 'VDD', 20, 0.15, 2, why='sets the string source to IDIV')
    c.mos('p', 'MPRC', 'VPS', 'VCS', 'TRC', 'VDD', 20, 0.15, 2)
    for i in range(NTAP):
        top = 'VDD' if i == 0 else 'TT%d' % i
        bot = 'TAP' if i == NTAP - 1 else 'TT%d' % (i + 1)
        c.res('RT%d' % i, top, bot, LSEG, why='n = %d tap units' % NTAP if i == 0 else '')
    c.mos('p', 'MPS', 'TAPC', 'VPS', 'TAP', 'VDD', 20, 0.15, 2, why='string source at the Vsd of MPR')
    c.mos('p', 'MPSC', 'GA', 'VCS', 'TAPC', 'VDD', 20, 0.15, 2, why='takes up the swing of VBN')
    c.res('RGA', 'GA', 'VBN', LSEG, why='half of dV above VBN')
    c.res('RGB', 'VBN', 'GB', LSEG, why='half of dV below VBN')
    return c


def dac():
    c = Cell('gotrim_dac', 'five-bit cascode pfet bias current DAC')
    for net, kind in [('VDD', 'io'), ('VSS', 'io'), ('IREF', 'io'), ('D0', 'in'), ('D1', 'in'), ('D2', 'in'),
                      ('D3', 'in'), ('D4', 'in'), ('IB', 'out'), ('IDIV', 'out')]:
        c.port(net, kind)
    ws, ls, wc, lc = DAC_WS, DAC_LS, DAC_WC, DAC_LC

    c.group('reference, self-biased wide-swing cascode')
    c.mos('p', 'MR1', 'Y0', 'VPG', 'VDD', 'VDD', ws, ls, mult=2, why='two units for IREF')
    c.mos('p', 'MR2', 'VPG', 'IREF', 'Y0', 'VDD', wc, lc, mult=2, why='short L, so its Vsg sits below the source')
    c.res('RB', 'VPG', 'IREF', DAC_LRB, '0p35', why='IREF x RB adds to Vsd of the sources')

    c.group('fixed part, twelve units')
    c.mos('p', 'MSF', 'YF', 'VPG', 'VDD', 'VDD', ws, ls, mult=12, why='unit 10 uA')
    c.mos('p', 'MCF', 'IB', 'IREF', 'YF', 'VDD', wc, lc, mult=12)

    c.group('IDIV copy')
    c.mos('p', 'MSD', 'YD', 'VPG', 'VDD', 'VDD', ws, ls, mult=2, why='20 uA for the sensor string')
    c.mos('p', 'MCD', 'IDIV', 'IREF', 'YD', 'VDD', wc, lc, mult=2)

    for i in range(5):
        w = 2 ** i
        c.group('bit %d' % i)
        c.mos('p', 'MI1P%d' % i, 'DN%d' % i, 'D%d' % i, 'VDD', 'VDD', 1, 0.15, why='CMOS load on the code pin')
        c.mos('n', 'MI1N%d' % i, 'DN%d' % i, 'D%d' % i, 'VSS', 'VSS', 0.5, 0.15)
        c.mos('p', 'MI2P%d' % i, 'DP%d' % i, 'DN%d' % i, 'VDD', 'VDD', 1, 0.15)
        c.mos('n', 'MI2N%d' % i, 'DP%d' % i, 'DN%d' % i, 'VSS', 'VSS', 0.5, 0.15)
        c.mos('p', 'MGP%d' % i, 'CG%d' % i, 'DP%d' % i, 'VDD', 'VDD', 1, 0.15, why='cascode gate to VDD, bit clear')
        c.mos('n', 'MGN%d' % i, 'CG%d' % i, 'DP%d' % i, 'IREF', 'VSS', 0.5, 0.15, why='cascode gate to bias, bit set')
        c.mos('p', 'MXP%d' % i, 'CX%d' % i, 'DN%d' % i, 'VDD', 'VDD', 1, 0.15)
        c.mos('n', 'MXN%d' % i, 'CX%d' % i, 'DN%d' % i, 'IREF', 'VSS', 0.5, 0.15)
        c.mos('p', 'MS%d' % i, 'Y%d' % (i + 1), 'VPG', 'VDD', 'VDD', ws, ls, mult=w, why='%d units' % w)
        c.mos('p', 'MC%d' % i, 'IB', 'CG%d' % i, 'Y%d' % (i + 1), 'VDD', wc, lc, mult=w,
              why='cascode and switch, steers to IB')
        c.mos('p', 'MX%d' % i, 'VSS', 'CX%d' % i, 'Y%d' % (i + 1), 'VDD', wc, lc, mult=w, why='dump when clear')
    return c


if __name__ == '__main__':
    s = sensor()
    s.write_sch(OUT + '/gotrim_sensor.sch')
    s.write_sym(OUT + '/gotrim_sensor.sym')
    d = dac()
    d.write_sch(OUT + '/gotrim_dac.sch')
    d.write_sym(OUT + '/gotrim_dac.sym')
