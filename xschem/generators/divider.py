import os

from common import generator_note, output_folder

OUT = output_folder()

PDK = "sky130_fd_pr"
TEMPLATE = ('nf=1 mult=1 '
            'ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# widths in um, L = 0.15 throughout
SIZES = {
    'ff_p1': 0.84, 'ff_n1': 0.42, 'ff_p2': 0.64, 'ff_n2': 0.84, 'ff_p3': 0.84, 'ff_n3': 0.42,
    'ck_p': 2.0, 'ck_n': 1.0,
    'f1_p1': 1.26, 'f1_n1': 0.84, 'f1_n2': 1.26,
    'fb_p': 0.42, 'fb_n': 0.84,
    'out_p': 2.0, 'out_n': 1.0,
}


# DRAWING
class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net, rot=0, flip=0):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def fet(self, kind, name, x, y, d, g, s, w, l=0.15, b=None):
        model = f"{kind}fet_01v8"
        body = b or ("vss" if kind == "n" else "vdd")
        self.lines.append(f"C {{{PDK}/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} {TEMPLATE} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x - 20, y, g, 0, 0)
        self.label(x + 20, y - 30, top, 0, 1)
        self.label(x + 20, y + 30, bottom, 0, 1)
        self.label(x + 20, y, body, 0, 1)

    def pin(self, kind, x, y, net, n):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}")

    def text(self, x, y, s, size=0.3):
        s = s.replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, path):
        with open(path, "w") as f:
            f.write("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
            f.write("\n".join(self.lines + [generator_note(self.lines, __file__)]) + "\n")


def write_symbol(path, left, right):
    n = max(len(left), len(right))
    h = 20 * n + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -80 -{h//2} 80 -{h//2} {{}}", f"L 4 80 -{h//2} 80 {h//2} {{}}",
           f"L 4 80 {h//2} -80 {h//2} {{}}", f"L 4 -80 {h//2} -80 -{h//2} {{}}"]
    for i, (name, d) in enumerate(left):
        y = -h // 2 + 20 + 20 * i
        out += [f"B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={name} dir={d}}}",
                f"L 4 -100 {y} -80 {y} {{}}",
                f"T {{{name}}} -75 {y-6} 0 0 0.2 0.2 {{}}"]
    for i, (name, d) in enumerate(right):
        y = -h // 2 + 20 + 20 * i
        out += [f"B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={name} dir={d}}}",
                f"L 4 80 {y} 100 {y} {{}}",
                f"T {{{name}}} 75 {y-6} 0 1 0.2 0.2 {{}}"]
    out += [f"T {{@symname}} -40 {h//2 + 5} 0 0 0.25 0.25 {{}}", f"T {{@name}} -40 {-h//2 - 25} 0 0 0.25 0.25 {{}}"]
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


# TSPC FLOP
f = Sheet()
f.pin("iopin", 0, -100, "vdd", 1)
f.pin("iopin", 0, -60, "vss", 2)
f.pin("ipin", 0, -20, "ck", 3)
f.pin("ipin", 0, 20, "d", 4)
f.pin("opin", 0, 60, "qb", 5)
f.fet("p", "MP1", 200, -200, "p1", "d", "vdd", SIZES["ff_p1"])
f.fet("p", "MP2", 200, -60, "x", "ck", "p1", SIZES["ff_p1"])
f.fet("n", "MN1", 200, 80, "x", "d", "vss", SIZES["ff_n1"])
f.text(120, 140, "input stage, transparent while ck is low;\nclocked PMOS next to x keeps the data\nstack off x while ck is high")
f.fet("p", "MP3", 500, -200, "y", "ck", "vdd", SIZES["ff_p2"])
f.fet("n", "MN2", 500, -60, "y", "x", "n2", SIZES["ff_n2"])
f.fet("n", "MN3", 500, 80, "n2", "ck", "vss", SIZES["ff_n2"])
f.text(420, 140, "precharge and evaluate; the pull-down stack\nis wider than the next stage's so y falls\nbefore qb can dip far")
f.fet("p", "MP4", 800, -200, "qb", "y", "vdd", SIZES["ff_p3"])
f.fet("n", "MN4", 800, -60, "qb", "ck", "n3", SIZES["ff_n3"])
f.fet("n", "MN5", 800, 80, "n3", "y", "vss", SIZES["ff_n3"])
f.text(720, 140, "output stage, holds while ck is low;\nnarrow stack limits the dip on qb\nat a rising edge that keeps it high")
f.write(os.path.join(OUT, "divider_tspc.sch"))
write_symbol(os.path.join(OUT, "divider_tspc.sym"),
             [("vdd", "inout"), ("vss", "inout"), ("ck", "in"), ("d", "in")], [("qb", "out")])

# DIVIDER
t = Sheet()
for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "ratio0"),
                                 ("ipin", "ratio1"), ("ipin", "rstb"), ("opin", "div")]):
    t.pin(kind, -300, -200 + 40 * i, net, i + 1)

# clock buffer
t.fet("p", "MPC0", 0, -200, "ckb", "clk", "vdd", 0.84)
t.fet("n", "MNC0", 0, -60, "ckb", "clk", "vss", 0.42)
t.fet("p", "MPC1", 200, -200, "ck", "ckb", "vdd", SIZES["ck_p"])
t.fet("n", "MNC1", 200, -60, "ck", "ckb", "vss", SIZES["ck_n"])
t.text(-60, 0, "clock input is one 0.42/0.84 inverter,\nthe load copied on the unused phases;\nMPC1/MNC1 drive the 16 clocked gates")

# ratio decode
t.fet("p", "MPD1", 0, 200, "nd", "ratio0", "vdd", 0.42)
t.fet("p", "MPD2", 0, 340, "b", "ratio1", "nd", 0.42)
t.fet("n", "MND1", 200, 200, "b", "ratio0", "vss", 0.42)
t.fet("n", "MND2", 200, 340, "b", "ratio1", "vss", 0.42)
t.text(-60, 400, "b = nor(ratio0, ratio1), static,\nminimum size")

# reset inverter
t.fet("p", "MPR", 0, 520, "rst", "rstb", "vdd", 0.42)
t.fet("n", "MNR", 200, 520, "rst", "rstb", "vss", 0.42)
t.text(-60, 580, "rst for the output gate, static")

# first stage with feedback
x0 = 500
t.fet("p", "MP1A", x0, -340, "pa", "q3", "vdd", SIZES["f1_p1"])
t.fet("p", "MP1B", x0, -200, "p1", "ratio1", "pa", SIZES["f1_p1"])
t.fet("p", "MP1C", x0 + 200, -340, "pb", "q4", "vdd", SIZES["f1_p1"])
t.fet("p", "MP1D", x0 + 200, -200, "p1", "b", "pb", SIZES["f1_p1"])
t.fet("p", "MP1E", x0 + 100, -60, "x1", "ck", "p1", SIZES["f1_p1"])
t.fet("n", "MN1A", x0, 80, "x1", "q3", "n1", SIZES["f1_n1"])
t.fet("n", "MN1B", x0 + 200, 80, "x1", "ratio1", "n1", SIZES["f1_n1"])
t.fet("n", "MN1C", x0, 220, "n1", "q4", "vss", SIZES["f1_n1"])
t.fet("n", "MN1D", x0 + 200, 220, "n1", "b", "vss", SIZES["f1_n1"])
t.text(x0 - 60, 280, "x1 = not((q3 | ratio1) & (q4 | b)), sampled by ck;\n3 PMOS in series, so the pull-up is 1.5x wider\nto rise within the low half of the clock")

x1 = 1000
t.fet("p", "MP2", x1, -200, "y1", "ck", "vdd", SIZES["ff_p2"])
t.fet("n", "MN2A", x1, -60, "y1", "x1", "n2", SIZES["f1_n2"])
t.fet("n", "MN2B", x1, 80, "n2", "ck", "n2r", SIZES["f1_n2"])
t.fet("n", "MN2C", x1, 220, "n2r", "rstb", "vss", SIZES["f1_n2"])
t.text(x1 - 60, 280, "MN2C holds y1 high while rstb is low,\nso q1 clears at every rising ck edge;\nthree in series, so 1.5x the plain flop")
t.fet("p", "MP3", x1 + 250, -200, "q1", "y1", "vdd", SIZES["ff_p3"])
t.fet("n", "MN3A", x1 + 250, -60, "q1", "ck", "n3", SIZES["ff_n3"])
t.fet("n", "MN3B", x1 + 250, 80, "n3", "y1", "vss", SIZES["ff_n3"])
t.text(x1 + 190, 140, "output stage\nas in divider_tspc")

# shift chain
for i, (name, d, q) in enumerate([("XF2", "q1", "q2b"), ("XF3", "q2b", "q3"), ("XF4", "q3", "q4b")]):
    x, y = 1700 + 300 * i, -100
    t.lines.append(f"C {{divider_tspc.sym}} {x} {y} 0 0 {{name={name}}}")
    for j, net in enumerate(["vdd", "vss", "ck", d]):
        t.label(x - 100, y - 30 + 20 * j, net, 0, 0)
    t.label(x + 100, y - 30, q, 0, 1)
t.text(1600, 0, "shift chain, every flop inverts;\nq1 = Q1, q2b = !Q2, q3 = Q3, q4b = !Q4")

# feedback inverter
t.fet("p", "MPF", 1700, 200, "q4", "q4b", "vdd", SIZES["fb_p"])
t.fet("n", "MNF", 1900, 200, "q4", "q4b", "vss", SIZES["fb_n"])
t.text(1640, 260, "Q4 for the feedback; strong NMOS, weak PMOS\nputs the threshold low, so the dip on q4b\nat a rising edge does not reach x1")

# reset PMOS and output gate
t.fet("p", "MPO1", 2200, 200, "po", "rst", "vdd", SIZES["out_p"])
t.fet("p", "MPO2", 2200, 340, "div", "q4b", "po", SIZES["out_p"])
t.fet("n", "MNO1", 2400, 200, "div", "q4b", "vss", SIZES["out_n"])
t.fet("n", "MNO2", 2400, 340, "div", "rst", "vss", SIZES["out_n"])
t.text(2140, 400, "div = nor(q4b, rst) drives the sampler, the logic\nand 15 fF of route; rst holds div low\neven with ck stopped")
t.write(os.path.join(OUT, "divider.sch"))
write_symbol(os.path.join(OUT, "divider.sym"),
             [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("ratio0", "in"), ("ratio1", "in"), ("rstb", "in")],
             [("div", "out")])
