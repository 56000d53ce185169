import os

from common import generator_note, output_folder

OUT = output_folder()

# SIZES
S = dict(
    # ring stage
    main_n_w=6.18, main_p_w=12.39, main_l=0.15, main_nf=2,
    latch_n_w=4.12, latch_p_w=8.26, latch_l=0.15, latch_nf=2,
    foot_w=44.0, foot_nf=4,
    hold_w=0.42,
    # band bank, per node: MIM side of each bit's units, switch width of each bit
    band_side=[2.18, 2.14, 2.10, 2.10, 2.10], band_sw_w=[1.6, 2.4, 4.0, 6.0, 8.0], band_sw_nf=2, tie_w=0.42,
    # band gate drivers: quick to switch on, slow to switch off
    band_inv_n_w=0.42, band_inv_p_w=0.84, ground_p_w=2.0, ground_n_l=1.0, tie_p_w=1.0, tie_n_l=1.0,
    dwell_w=2.0,  # diode and its switch: bit 4's 16 gates down to one threshold in under 1 ns
    # fine trim pieces, 2 LSB and 1 LSB
    therm_w=0.42, therm_l=1.45, unit_w=0.42, unit_l=0.71,
    # phase buffer
    buf1_n_w=4.0, buf1_n_l=0.5, buf1_p_w=6.3, buf1_p_l=0.32,
    buf2_n_w=3.0, buf2_p_w=6.0, buf2_l=0.15,
)

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def fmt(v):
    return ("%.4f" % v).rstrip("0").rstrip(".")


# DRAWING
class Sheet:
    def __init__(self):
        self.lines = [HEAD.rstrip("\n")]
        self.count = {}

    def uid(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return "%s%d" % (prefix, self.count[prefix])

    def label(self, x, y, net):
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=%s sig_type=std_logic lab=%s}"
                          % (x, y, self.uid("l"), net))

    def pin(self, kind, x, y, net):
        self.lines.append("C {devices/%s.sym} %d %d 0 0 {name=%s lab=%s}" % (kind, x, y, self.uid("p"), net))

    def text(self, x, y, words, size=0.3):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))

    def fet(self, kind, name, x, y, w, l, d, g, s, b, nf=1):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 model=%s spiceprefix=X}"
                          % (model, x, y, name, fmt(w), fmt(l), nf, model))
        # pins: n has D on top, p has S on top
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)

    def res(self, name, x, y, length, a, b, body, model="res_xhigh_po_0p35"):
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s model=%s spiceprefix=X mult=1}"
                          % (model, x, y, name, fmt(length), model))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        self.label(x - 20, y, body)

    def mim(self, name, x, y, w, l, a, b):
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s W=%s L=%s MF=1 model=cap_mim_m3_1 spiceprefix=X}"
                          % (x, y, name, fmt(w), fmt(l)))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)

    def inst(self, cell, name, x, y, nets):
        """nets: list of nets in the symbol's pin order."""
        ports = SYMS[cell]
        self.lines.append("C {%s.sym} %d %d 0 0 {name=%s}" % (cell, x, y, name))
        for i, (port, side) in enumerate(ports):
            px, py = pin_xy(ports, i)
            self.label(x + px, y + py, nets[i])

    def save(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines + [generator_note(self.lines, __file__)]) + "\n")


# symbol pins: (name, dir); inputs on the left, the rest on the right
SYMS = {}


def pin_xy(ports, i):
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    p = ports[i]
    if p[1] == "in":
        return -80, -10 * len(left) + 20 * left.index(p) + 10 - 10
    return 80, -10 * len(right) + 20 * right.index(p) + 10 - 10


def symbol(cell, ports):
    SYMS[cell] = ports
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    h = 10 * max(len(left), len(right)) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           "L 4 -60 %d 60 %d {}" % (-h, -h), "L 4 -60 %d 60 %d {}" % (h, h),
           "L 4 -60 %d -60 %d {}" % (-h, h), "L 4 60 %d 60 %d {}" % (-h, h)]
    for i, (name, direction) in enumerate(ports):
        x, y = pin_xy(ports, i)
        out.append("B 5 %s %s %s %s {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, direction))
        if x < 0:
            out.append("L 4 -80 %d -60 %d {}" % (y, y))
            out.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (name, y - 6))
        else:
            out.append("L 4 60 %d 80 %d {}" % (y, y))
            out.append("T {%s} 55 %d 0 1 0.2 0.2 {}" % (name, y - 6))
    out.append("T {@symname} -50 %d 0 0 0.25 0.25 {}" % (-h - 20))
    out.append("T {@name} -50 %d 0 0 0.25 0.25 {}" % (h + 5))
    with open(os.path.join(OUT, cell + ".sym"), "w") as f:
        f.write("\n".join(out) + "\n")


def pins(sheet, ports):
    for i, (name, direction) in enumerate(ports):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        sheet.pin(kind, -400, -1200 + 30 * i, name)


# RING STAGE
STAGE = [("vdd", "inout"), ("vss", "inout"), ("en", "in"), ("a", "in"), ("b", "in"),
         ("y", "out"), ("z", "out")]
symbol("dco_stage", STAGE)
sh = Sheet()
pins(sh, STAGE)
sh.text(-400, -1260, "Pseudo-differential stage: y = not a, z = not b, with the latch holding y and z apart")
for i, (inp, outp) in enumerate((("a", "y"), ("b", "z"))):
    x = 200 * i
    sh.fet("p", "MP%d" % i, x, -1000, S["main_p_w"], S["main_l"], outp, inp, "vdd", "vdd", nf=S["main_nf"])
    sh.fet("n", "MN%d" % i, x, -900, S["main_n_w"], S["main_l"], outp, inp, "foot_" + outp, "vss", nf=S["main_nf"])
    sh.fet("n", "MF%d" % i, x + 1000, -900, S["foot_w"], 0.15, "foot_" + outp, "en", "vss", "vss", nf=S["foot_nf"])
sh.text(-100, -1110, "Main inverters at 2.2 times the first cut, so that band 0 reaches 1000 MHz at ss_hot with 15 fF of wiring and the larger buffer. Two fingers share each drain, which keeps the added drain capacitance small")
sh.text(-100, -1080, "L = 0.15 because L = 0.3 would quadruple the gate load for the same drive")
for i, (inp, outp) in enumerate((("z", "y"), ("y", "z"))):
    x = 500 + 200 * i
    sh.fet("p", "MLP%d" % i, x, -1000, S["latch_p_w"], S["latch_l"], outp, inp, "vdd", "vdd", nf=S["latch_nf"])
    sh.fet("n", "MLN%d" % i, x, -900, S["latch_n_w"], S["latch_l"], outp, inp, "foot_" + outp, "vss", nf=S["latch_nf"])
sh.text(950, -1000, "Footers, one per output node: with en low the held node must not reach the other pull-downs through a shared foot, or the ring runs from the hold device")
sh.text(400, -1080, "Latch at 2/3 of the main drive. At 1/2 the state n0 = n4 held for good at every corner, so the latch must win over a main device in triode")
sh.save(os.path.join(OUT, "dco_stage.sch"))

# BAND BANK, ONE NODE
BAND = [("vdd", "inout"), ("vss", "inout"), ("x", "inout")] + [("b%d" % i, "in") for i in range(5)] + \
       [("bn%d" % i, "in") for i in range(5)]
symbol("dco_band", BAND)
sh = Sheet()
pins(sh, BAND)
for i in range(5):
    x = 250 * i
    side = S["band_side"][i]
    sh.mim("C0" if i == 0 else "C%d[%d:0]" % (i, 2 ** i - 1), x, -1000, side, side, "x", "s%d" % i)
    sh.fet("n", "MS%d" % i, x - 20, -900, S["band_sw_w"][i], 0.15, "s%d" % i, "b%d" % i, "vss", "vss",
           nf=S["band_sw_nf"])
    sh.fet("n", "MR%d" % i, x - 20, -800, S["tie_w"], 0.15, "s%d" % i, "bn%d" % i, "x", "vss")
    sh.fet("p", "MRP%d" % i, x + 100, -800, S["tie_w"], 0.15, "s%d" % i, "b%d" % i, "x", "vdd")
sh.text(-100, -1130, "Bit i is 2^i MIMs in parallel, because the MIM edge allowance moves by 0.1 um between cap corners and would break scaled sizes")
sh.text(-100, -1100, "Sides fall from bit 0 to bit 2 to even out the steps, which the plates' fixed parasitics make unequal at equal sides")
sh.text(-100, -1070, "A grounded plate swings below ground through its switch at the node's falling edge, most at the fastest band that turns its bit on (band 2^i). Each switch is sized for -0.2 V or better there at ss_hot, with 1.6 um of width per MIM unit for bit 0, 1.2 for bit 1, 1.0 for bit 2, 0.75 for bit 3 and 0.5 for bit 4, whose bands run slowest")
sh.text(-100, -1040, "Two fingers share the plate-side drain, so the drain junction that an off bit hangs on its node is half that of one finger. With one finger and 0.5 um per unit (0.6 um for bit 0) the on plates reached -0.36 V at ss_hot, band 2, and with one finger and twice that band 0 fell to 936 MHz at ss_hot")
sh.text(-100, -740, "An off plate is tied to its own ring node by MR and MRP, so it never leaves the rails, needs no hold level and has no charge to recover when its bit turns off or the ring starts")
sh.text(-100, -710, "The tie is minimum size for every bit: it only carries the plate's parasitic charge, and the MIM itself moves the plate with the node. Ties at 2^(i-1) times minimum for bits 2 to 4 cost 5% of frequency and left the carry's dip within 0.1 V of the minimum ones. MRP passes the top of the swing, which MR alone left short, so that a plate held with en low fell to -0.29 V at enable (ss_hot)")
sh.save(os.path.join(OUT, "dco_band.sch"))

# FINE TRIM, ONE NODE
FINE = [("vdd", "inout"), ("x", "inout")] + [("t%d" % i, "in") for i in range(15)] + \
       [("u0", "in"), ("u1", "in")]
symbol("dco_fine", FINE)
sh = Sheet()
pins(sh, FINE)
for i in range(15):
    x = 150 * i
    sh.fet("p", "MT%d" % i, x, -1000, S["therm_w"], S["therm_l"], "t%d" % i, "x", "t%d" % i, "vdd")
for i in range(2):
    x = 150 * i
    sh.fet("p", "MU%d" % i, x, -850, S["unit_w"], S["unit_l"], "u%d" % i, "x", "u%d" % i, "vdd")
sh.text(-100, -1130, "Thermometer pieces, 2 LSB each: gate on the ring node, channel on the bit line, so a high bit inverts the channel and adds capacitance. Long and narrow to keep the unswitched overlap small")
sh.text(-100, -1100, "Lengths scale with the node capacitance of the doubled core, for an LSB near 0.05% at 800 MHz")
sh.text(-100, -930, "Binary pieces, 1 LSB each, at about half the switched gate length: u0 takes fb3, u1 takes fb2, fb1, fb0 or a tie-off, so every node carries the same devices")
sh.save(os.path.join(OUT, "dco_fine.sch"))

# DCO
FT = ["ft%d" % i for i in range(15)]
DCO = [("vdd", "inout"), ("vss", "inout"), ("en", "in")] + [("band%d" % i, "in") for i in range(5)] + \
      [(f, "in") for f in FT] + [("fb%d" % i, "in") for i in range(4)] + \
      [("n%d" % i, "out") for i in range(8)]
symbol("dco", DCO)
sh = Sheet()
pins(sh, DCO)
# stage k: y = n_k, z = n_{k+4}; stage 0 takes n3 straight and the others cross
for k in range(4):
    a = "n%d" % ((k + 3) % 8) if k else "n3"
    b = "n%d" % (k - 1) if k else "n7"
    sh.inst("dco_stage", "xs%d" % k, 300 * k, -900, ["vdd", "vss", "en", a, b, "n%d" % k, "n%d" % (k + 4)])
sh.text(-100, -1020, "Stage k drives n_k from n_(k+3) and n_(k+4) from n_(k-1), so n0..n7 lag by 45 degrees in order")
sh.fet("p", "MEP", 1550, -1000, 0.42, 0.15, "enb", "en", "vdd", "vdd")
sh.fet("n", "MEN", 1550, -900, 0.42, 0.15, "enb", "en", "vss", "vss")
for i in range(8):
    x = 1800 + 120 * i
    sh.fet("n", "MH%d" % i, x, -900, S["hold_w"], 0.15, "n%d" % i, "enb" if i == 0 else "vss", "vss", "vss")
sh.text(1500, -1000, "Hold: en low pulls n0 down so the ring starts from a differential state. MH1 to MH7 are off copies that keep every node's load equal")

binary = {0: "fb2", 2: "fb2", 4: "fb2", 6: "fb2", 1: "fb1", 5: "fb1", 3: "fb0", 7: "vss"}
for i in range(8):
    sh.inst("dco_band", "xb%d" % i, 300 * i, -600, ["vdd", "vss", "n%d" % i] + ["ground%d" % j for j in range(5)] +
            ["tie%d" % j for j in range(5)])
    sh.inst("dco_fine", "xf%d" % i, 300 * i, -250, ["vdd", "n%d" % i] + FT + ["fb3", binary[i]])
sh.text(-100, -700, "One band bank and one fine trim on every node")

# band gate drivers
for j in range(5):
    x = 2800 + 300 * j
    sh.fet("p", "MBP%d" % j, x, -1000, S["band_inv_p_w"], 0.15, "bandn%d" % j, "band%d" % j, "vdd", "vdd")
    sh.fet("n", "MBN%d" % j, x, -900, S["band_inv_n_w"], 0.15, "bandn%d" % j, "band%d" % j, "vss", "vss")
    sh.fet("p", "MGP%d" % j, x, -800, S["ground_p_w"], 0.15, "ground%d" % j, "bandn%d" % j, "vdd", "vdd")
    sh.fet("n", "MGN%d" % j, x, -700, S["band_inv_n_w"], S["ground_n_l"], "ground%d" % j, "bandn%d" % j, "vss", "vss")
    sh.fet("n", "MGD%d" % j, x, -1300, S["dwell_w"], 0.15, "ground%d" % j, "ground%d" % j, "dwell%d" % j, "vss")
    sh.fet("n", "MGS%d" % j, x, -1200, S["dwell_w"], 0.15, "dwell%d" % j, "bandn%d" % j, "vss", "vss")
    sh.fet("p", "MTP%d" % j, x + 150, -800, S["tie_p_w"], 0.15, "tie%d" % j, "band%d" % j, "vdd", "vdd")
    sh.fet("n", "MTN%d" % j, x + 150, -700, S["band_inv_n_w"], S["tie_n_l"], "tie%d" % j, "band%d" % j, "vss", "vss")
sh.text(2800, -1160, "Each bit's ground switches (MS, gate ground_j) and plate ties (MR, gate tie_j, and MRP, gate ground_j) overlap at every change, so that a plate is never left floating at a random point of its node's swing")
sh.text(2800, -1130, "Both drivers pull up hard. tie_j pulls down through a long NMOS in about 0.5 ns with 8 minimum gates")
sh.text(2800, -1100, "ground_j falls through the diode MGD, switched by MGS, to about one threshold in under 1 ns, and from there to ground through the long MGN in about 5 ns (ss_hot, bit 4). Near its threshold a released switch conducts mainly when its plate dips below ground, so it pulls the plate up while the tie brings the plate's mean to the node's")
sh.text(2800, -1070, "At the carry into bit 4 (ss_hot) the plates fell 0.43 to 0.48 V below ground with MGN alone at L = 0.5, 0.72 to 0.77 V with a quick pull-down, 0.31 to 0.39 V with the diode and MGN at L = 1, and 0.27 to 0.33 V at L = 2. A low-Vt diode or a wider one did no better. Only stronger ties did, at 5 to 7% of top frequency")
sh.text(-100, -100, "fb3 on every node, fb2 on n0 n2 n4 n6, fb1 on n1 n5, fb0 on n3, n7 tied off: no two nodes differ by more than 1 LSB")
sh.save(os.path.join(OUT, "dco.sch"))

# PHASE BUFFER
PB = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out"), ("aux", "out")]
symbol("phase_buffer", PB)
sh = Sheet()
pins(sh, PB)
sh.fet("p", "MP1", 0, -1000, S["buf1_p_w"], S["buf1_p_l"], "mid", "in", "vdd", "vdd")
sh.fet("n", "MN1", 0, -900, S["buf1_n_w"], S["buf1_n_l"], "mid", "in", "vss", "vss")
sh.text(-100, -1100, "First stage 2 um2 of gate per device for its share of the phase spacing mismatch. Lengths above minimum keep the Miller overlap on the ring node small")
for i, o in enumerate(("out", "aux")):
    x = 250 + 200 * i
    sh.fet("p", "MP%s" % o, x, -1000, S["buf2_p_w"], S["buf2_l"], o, "mid", "vdd", "vdd")
    sh.fet("n", "MN%s" % o, x, -900, S["buf2_n_w"], S["buf2_l"], o, "mid", "vss", "vss")
sh.text(250, -1100, "Lane and aux drivers alike: fanout about 2.7 from the first stage and 5 into the 50 fF lane, edges near 80 ps at tt")
sh.save(os.path.join(OUT, "phase_buffer.sch"))
