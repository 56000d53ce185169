import textwrap

from common import generator_note, output_folder

PIN_OFFSETS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
}
SYMBOLS = {
    'nfet': 'sky130_fd_pr/nfet_01v8.sym',
    'pfet': 'sky130_fd_pr/pfet_01v8.sym',
}
PORT_SYMBOLS = {'in': 'devices/ipin.sym', 'out': 'devices/opin.sym', 'io': 'devices/iopin.sym'}


# DRAWING
class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net, right):
        self.label_count += 1
        rot, flip = (0, 1) if right else (2, 0)
        self.lines.append('C {devices/lab_pin.sym} %g %g %d %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, rot, flip, self.label_count, net))

    def text(self, x, y, words, size=0.25):
        lines = textwrap.wrap(words, 64)
        top = y - 12 * (len(lines) - 1)
        self.lines.append('T {%s} %g %g 0 0 %g %g {}' % ('\n'.join(lines), x, top, size, size))

    def ports(self, ports):
        for index, (net, kind) in enumerate(ports):
            self.label_count += 1
            self.lines.append('C {%s} %g %g 0 0 {name=p%d lab=%s}'
                              % (PORT_SYMBOLS[kind], -200, index * 30, self.label_count, net))

    def fet(self, kind, name, x, y, d, g, s, b, w, l, nf=1):
        props = 'name=%s W=%g L=%g nf=%d mult=1 model=%s_01v8 spiceprefix=X' % (name, w, l, nf, kind)
        self.lines.append('C {%s} %g %g 0 0 {%s}' % (SYMBOLS[kind], x, y, props))
        for pin, net in zip('DGSB', (d, g, s, b)):
            dx, dy = PIN_OFFSETS[kind][pin]
            self.label(x + dx, y + dy, net, right=(pin != 'G'))

    def res(self, model, name, x, y, p, m, b, l):
        props = 'name=%s L=%g model=%s spiceprefix=X mult=1' % (name, l, model)
        self.lines.append('C {sky130_fd_pr/%s.sym} %g %g 0 0 {%s}' % (model, x, y, props))
        for pin, net in zip('PMB', (p, m, b)):
            dx, dy = PIN_OFFSETS['res'][pin]
            self.label(x + dx, y + dy, net, right=(pin != 'B'))

    def write(self, path):
        with open(path, 'w') as handle:
            handle.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            handle.write('\n'.join(self.lines + [generator_note(self.lines, __file__)]) + '\n')


def symbol(path, ports, title):
    left = [p for p in ports if p[1] != 'out']
    right = [p for p in ports if p[1] == 'out']
    height = max(len(left), len(right)) * 20 + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -60 -10 60 -10 {}', 'L 4 -60 %d 60 %d {}' % (height - 10, height - 10),
           'L 4 -60 -10 -60 %d {}' % (height - 10), 'L 4 60 -10 60 %d {}' % (height - 10)]
    pins = []
    for net, kind in ports:
        side = right if kind == 'out' else left
        row = side.index((net, kind))
        y = row * 20 + 10
        x = 80 if kind == 'out' else -80
        pins.append((net, kind, x, y))
    for net, kind, x, y in pins:
        direction = {'in': 'in', 'out': 'out', 'io': 'inout'}[kind]
        out.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, net, direction))
        if x < 0:
            out.append('L 4 -80 %d -60 %d {}' % (y, y))
            out.append('T {%s} -55 %d 0 0 0.2 0.2 {}' % (net, y - 6))
        else:
            out.append('L 4 60 %d 80 %d {}' % (y, y))
            out.append('T {%s} 55 %d 0 1 0.2 0.2 {}' % (net, y - 6))
    out.append('T {@symname} -40 -30 0 0 0.25 0.25 {}')
    out.append('T {@name} -40 %d 0 0 0.2 0.2 {}' % (height - 5))
    with open(path, 'w') as handle:
        handle.write('\n'.join(out) + '\n')


# SIZES
SIZES = {
    'buffer': [(0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)], 'clock_out': (4.0, 8.0), 'div_dummy': (6.0, 0.15),
    'input': (2.0, 0.15), 'precharge': (0.5, 0.15), 'switch': (6.0, 0.15), 'tail': (48.0, 0.3, 12),
    'regen': (1.0, 2.0), 'regen_tail': (4.0, 0.15), 'release': (1.0, 0.15), 'keeper': (0.42, 0.15),
    'nor': (0.5, 2.0), 'flop_n': 0.5, 'flop_p': 1.0, 'out': (1.0, 2.0),
    'bias_n': (2.0, 1.0), 'bias_k': 4, 'bias_p': (4.0, 1.0), 'bias_r': 20.0, 'bias_decap': (8.0, 8.0),
    'start_pullup': (0.42, 16.0), 'start_inject': (0.42, 1.0),
}


# GATES
def inverter(sheet, name, x, y, a, z, wn, wp, l=0.15):
    sheet.fet('pfet', 'MP' + name, x, y, z, a, 'vdd', 'vdd', wp, l)
    sheet.fet('nfet', 'MN' + name, x, y + 100, z, a, 'vss', 'vss', wn, l)


def clocked_inverter(sheet, name, x, y, a, z, ck_n, ck_p, wn, wp):
    sheet.fet('pfet', 'MP%sa' % name, x, y, 'p' + name, a, 'vdd', 'vdd', wp, 0.15)
    sheet.fet('pfet', 'MP%sb' % name, x, y + 80, z, ck_p, 'p' + name, 'vdd', wp, 0.15)
    sheet.fet('nfet', 'MN%sb' % name, x, y + 160, z, ck_n, 'n' + name, 'vss', wn, 0.15)
    sheet.fet('nfet', 'MN%sa' % name, x, y + 240, 'n' + name, a, 'vss', 'vss', wn, 0.15)


def gate_pass(sheet, name, x, y, a, z, ck_n, ck_p, wn, wp):
    sheet.fet('nfet', 'MN' + name, x, y, z, ck_n, a, 'vss', wn, 0.15)
    sheet.fet('pfet', 'MP' + name, x, y + 80, z, ck_p, a, 'vdd', wp, 0.15)


# SAMPLER
def sampler(folder):
    ports = [('vdd', 'io'), ('vss', 'io'), ('ref_in', 'in'), ('div', 'in'), ('vbn', 'in'),
             ('refclk', 'out'), ('early', 'out')]
    sheet = Sheet('sampler')
    sheet.ports(ports)

    # reference buffer
    chain = ['ref_in', 'ref1', 'ref2', 'ref3']
    for stage, (wn, wp) in enumerate(SIZES['buffer'][:3]):
        inverter(sheet, 'R%d' % stage, stage * 140, 0, chain[stage], chain[stage + 1], wn, wp)
    wn, wp = SIZES['buffer'][3]
    inverter(sheet, 'RL', 420, 0, 'ref3', 'ck', wn, wp)
    wn, wp = SIZES['clock_out']
    inverter(sheet, 'RO', 560, 0, 'ref3', 'refclk', wn, wp)
    wi, li = SIZES['input']
    sheet.fet('nfet', 'MRD', 700, 100, 'vss', 'ref3', 'vss', 'vss', wi, li)
    sheet.text(0, -80, 'Reference buffer. Fanout of two per stage from a small first gate, so the 200 ohm board source sees little load. '
               'RL clocks the latch alone and RO drives refclk and the flop, so the wire load on refclk does not move the sampling instant. '
               'MRD copies the MIN2 gate that div3 carries.')

    # div buffer
    chain = ['div', 'div1', 'div2', 'div3']
    for stage, (wn, wp) in enumerate(SIZES['buffer'][:3]):
        inverter(sheet, 'D%d' % stage, stage * 140, 320, chain[stage], chain[stage + 1], wn, wp)
    wn, wp = SIZES['buffer'][3]
    inverter(sheet, 'DL', 420, 320, 'div3', 'divd', wn, wp)
    wn, wp = SIZES['clock_out']
    inverter(sheet, 'DO', 560, 320, 'div3', 'divo', wn, wp)
    sheet.fet('pfet', 'MDP', 840, 320, 'vdd', 'div3', 'vdd', 'vdd', *SIZES['regen_tail'])
    wd, ld = SIZES['div_dummy']
    sheet.fet('nfet', 'MDD', 700, 420, 'vss', 'divd', 'vss', 'vss', wd, ld)
    sheet.text(0, 250, 'Replica of the reference path on div, so both inputs reach the latch through the same delay. '
               'DO and MDP match the refclk driver and the MLT gate on ref3, and MDD makes up the clock gates that divd does not see. The chain also keeps latch kickback off the divider.')

    # double-tail latch, input stage
    x0 = 1000
    y0 = 300
    wi, li = SIZES['input']
    sheet.fet('nfet', 'MIN1', x0, y0 + 120, 'di1', 'divd', 'tail', 'vss', wi, li)
    sheet.fet('nfet', 'MIN2', x0 + 200, y0 + 120, 'di2', 'div3', 'tail', 'vss', wi, li)
    wr, lr = SIZES['precharge']
    sheet.fet('pfet', 'MPC1', x0, y0, 'di1', 'ck', 'vdd', 'vdd', wr, lr)
    sheet.fet('pfet', 'MPC2', x0 + 200, y0, 'di2', 'ck', 'vdd', 'vdd', wr, lr)
    ws, ls = SIZES['switch']
    sheet.fet('nfet', 'MSW', x0 + 100, y0 + 240, 'tail', 'ck', 'foot', 'vss', ws, ls)
    wt, lt, nt = SIZES['tail']
    sheet.fet('nfet', 'MTL', x0 + 100, y0 + 340, 'foot', 'vbn', 'vss', 'vss', wt, lt, nt)
    sheet.text(x0 - 60, y0 - 120, 'Double-tail latch, input stage. divd against its complement div3, so both inputs swing rail to rail '
               'and both decisions start equally fast. di1 falls first when div was high at the rising ck edge.')
    sheet.text(x0 - 60, y0 + 440, 'Input pair 2/0.15 keeps offset near 10 mV, well under 1 ps on a full-swing edge. '
               'Tail source is 48/0.3, about 0.4 mA while the stage evaluates and nothing once di1 and di2 are down. '
               'MSW is only 6/0.15 because a light tail node lets di fall sooner, which pulled the sampling instant about 20 ps closer to ck than a 16 um switch.')

    # double-tail latch, regenerative stage
    x0 = 1450
    wn, wp = SIZES['regen']
    sheet.fet('pfet', 'MLT', x0 + 100, y0 - 100, 'ltop', 'ref3', 'vdd', 'vdd', *SIZES['regen_tail'])
    sheet.fet('pfet', 'MLP1', x0, y0, 'o1', 'o2', 'ltop', 'vdd', wp, 0.15)
    sheet.fet('pfet', 'MLP2', x0 + 200, y0, 'o2', 'o1', 'ltop', 'vdd', wp, 0.15)
    sheet.fet('nfet', 'MLN1', x0, y0 + 120, 'o1', 'o2', 'vss', 'vss', wn, 0.15)
    sheet.fet('nfet', 'MLN2', x0 + 200, y0 + 120, 'o2', 'o1', 'vss', 'vss', wn, 0.15)
    wz, lz = SIZES['release']
    sheet.fet('nfet', 'MRL1', x0, y0 + 240, 'o1', 'di1', 'vss', 'vss', wz, lz)
    sheet.fet('nfet', 'MRL2', x0 + 200, y0 + 240, 'o2', 'di2', 'vss', 'vss', wz, lz)
    sheet.fet('nfet', 'MK1', x0 + 400, y0 + 120, 'di1', 'o1', 'tail', 'vss', *SIZES['keeper'])
    sheet.fet('nfet', 'MK2', x0 + 400, y0 + 240, 'di2', 'o2', 'tail', 'vss', *SIZES['keeper'])
    sheet.text(x0 + 380, y0 + 330, 'MK1 and MK2 finish discharging the winning side once its output is high. They return to tail, so the clocked switch frees di1 and di2 for precharge. '
               'Without them a div edge just after the decision turns the input device off, di stalls near mid-rail '
               'and MRL fights MLP for the rest of the high phase.')
    sheet.text(x0 - 60, y0 - 220, 'Regenerative stage. di1 and di2 hold o1 and o2 low until they fall, and the side released first wins. '
               'Once latched, nothing from the inputs can reach o1 or o2, so a div edge later in the high phase cannot overwrite the decision. '
               'MLT is enabled from ref3, one stage ahead of ck. '
               'MLP 2/0.15 and MLN 1/0.15 regenerate in a few tens of ps, MRL 1/0.15 hold o1 and o2 low through reset, '
               'and MLT 4/0.15 carries both PMOS without limiting them.')

    # sr latch
    x0 = 2150
    y0 = 300
    wn, wp = SIZES['nor']
    for index, (inp, fb, out) in enumerate([('o2', 'qb', 'q'), ('o1', 'q', 'qb')]):
        x = x0 + index * 200
        sheet.fet('pfet', 'MSP%da' % index, x, y0, 'sr%d' % index, inp, 'vdd', 'vdd', wp, 0.15)
        sheet.fet('pfet', 'MSP%db' % index, x, y0 + 100, out, fb, 'sr%d' % index, 'vdd', wp, 0.15)
        sheet.fet('nfet', 'MSN%da' % index, x, y0 + 220, out, inp, 'vss', 'vss', wn, 0.15)
        sheet.fet('nfet', 'MSN%db' % index, x + 100, y0 + 220, out, fb, 'vss', 'vss', wn, 0.15)
    sheet.text(x0 - 40, y0 - 120, 'NOR SR latch holds the decision while o1 and o2 are reset low. q high means early. '
               'The series PMOS are 2 um against 0.5 um NMOS so q rises and falls at similar rates, well inside the half period.')

    # retiming flop
    x0 = 2650
    y0 = 300
    wn, wp = SIZES['flop_n'], SIZES['flop_p']
    inverter(sheet, 'CK', x0, y0, 'refclk', 'ckb', wn, wp)
    gate_pass(sheet, 'T1', x0 + 150, y0, 'q', 'm1', 'refclk', 'ckb', wn, wp)
    inverter(sheet, 'M1', x0 + 300, y0, 'm1', 'm2', wn, wp)
    clocked_inverter(sheet, 'MF', x0 + 450, y0, 'm2', 'm1', 'ckb', 'refclk', wn, wp)
    gate_pass(sheet, 'T2', x0 + 600, y0, 'm2', 's1', 'ckb', 'refclk', wn, wp)
    inverter(sheet, 'S1', x0 + 750, y0, 's1', 's2', wn, wp)
    clocked_inverter(sheet, 'SF', x0 + 900, y0, 's2', 's1', 'refclk', 'ckb', wn, wp)
    wn, wp = SIZES['out']
    inverter(sheet, 'OUT', x0 + 1050, y0, 's1', 'early', wn, wp)
    sheet.text(x0 - 40, y0 - 120, 'Static master-slave flop on the falling refclk edge. The master is open while refclk is high, '
               'so it follows q as soon as the latch resolves and closes half a period later. Minimum devices except the early driver, sized for 5 fF.')

    sheet.write(folder + '/sampler.sch')
    symbol(folder + '/sampler.sym', ports, 'sampler')


# BIAS
def bias(folder):
    ports = [('vdd', 'io'), ('vss', 'io'), ('en', 'in'), ('vbn', 'out')]
    sheet = Sheet('bias')
    sheet.ports(ports)
    wn, ln = SIZES['bias_n']
    k = SIZES['bias_k']
    wp, lp = SIZES['bias_p']

    # beta multiplier
    sheet.fet('pfet', 'MP1', 0, 0, 'vbn', 'vp', 'vdd', 'vdd', wp, lp)
    sheet.fet('pfet', 'MP2', 200, 0, 'vp', 'vp', 'vdd', 'vdd', wp, lp)
    sheet.fet('nfet', 'MN1', 0, 140, 'vbn', 'vbn', 'vss', 'vss', wn, ln)
    sheet.fet('nfet', 'MN2', 200, 140, 'vp', 'vbn', 'nr', 'vss', wn * k, ln, k)
    sheet.res('res_high_po_0p69', 'RB', 220, 260, 'nr', 'vss', 'vss', SIZES['bias_r'])
    sheet.text(-60, -120, 'Beta multiplier. MN2 is %d fingers of the MN1 diode, and RB sets the current. '
               'Long channels keep the mirror ratio close to one over the supply range.' % k)
    wd, ld = SIZES['bias_decap']
    sheet.fet('nfet', 'MCB', 400, 140, 'vss', 'vbn', 'vss', 'vss', wd, ld)
    sheet.text(380, 260, 'vbn decap, about 0.5 pF. The sampler tail couples its foot swing onto vbn every cycle, and this keeps the ripple below 30 mV pk-pk for the other mirrors on vbn.')

    # start-up
    wu, lu = SIZES['start_pullup']
    sheet.fet('pfet', 'MU1', 700, 0, 'st', 'enb', 'vdd', 'vdd', wu, lu)
    sheet.fet('nfet', 'MU2', 700, 140, 'st', 'vbn', 'vss', 'vss', wn, ln)
    sheet.fet('nfet', 'MU3', 900, 80, 'vp', 'st', 'vss', 'vss', *SIZES['start_inject'])
    sheet.fet('nfet', 'MU4', 900, 220, 'st', 'enb', 'vss', 'vss', 0.42, 0.15)
    sheet.text(640, -120, 'Start-up. A weak pull-up holds st high while vbn is low, so MU3 pulls vp down and the PMOS mirror charges vbn. '
               'MU2 is a copy of the MN1 diode, so it sinks the full reference current against about 0.5 uA from MU1 and releases st at every corner. '
               'MU3 goes to vss rather than to vbn, because a vp-to-vbn injector clamps vp to vbn and stalls at slow-cold.')

    # power-down
    sheet.fet('nfet', 'MD1', 1200, 140, 'vbn', 'enb', 'vss', 'vss', 0.42, 0.15)
    sheet.fet('pfet', 'MD2', 1200, 0, 'vp', 'en', 'vdd', 'vdd', 0.42, 0.15)
    sheet.fet('pfet', 'MPE', 1400, 0, 'enb', 'en', 'vdd', 'vdd', 0.84, 0.15)
    sheet.fet('nfet', 'MNE', 1400, 140, 'enb', 'en', 'vss', 'vss', 0.42, 0.15)
    sheet.text(1140, -120, 'Power-down. With en low vbn is grounded, vp goes to vdd and st is grounded, so no branch conducts.')

    sheet.write(folder + '/bias.sch')
    symbol(folder + '/bias.sym', ports, 'bias')


if __name__ == '__main__':
    folder = output_folder()
    sampler(folder)
    bias(folder)
