"""Random jitter of the loop at 800 MHz, estimated from the ring's impulse sensitivity
function and its device noise at frozen bias points of the cycle, the sampler's
input-referred noise, the reference's assumed phase noise and the linearised loop.
ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from sensitivities and device noise."""

import argparse
import fractions
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from riedge import loop_bench, measure, model

ROOT = pathlib.Path(__file__).resolve().parent.parent

# OPERATING POINT
TARGET_HZ = 800e6
REF_HZ = 100e6
RATIO = 8
RING_NODES = 8
REF_SOURCE_OHMS = 200

# CODE SEARCH
# Each search run measures two cycles after SEARCH_FROM, so 9.5 ns reaches down to 375 MHz,
# below band 15 at fine 128 at ss_hot (about 440 MHz).
SEARCH_STEP = 25e-12
SEARCH_TIME = 9.5e-9
SEARCH_FROM = 1.5e-9
FINE_MID = 128
FINE_LOW = 64
FINE_HIGH = 192

# KICKS
# 5 fC is about 3% of a node's charge swing, still linear, and moves an edge by up to 4 ps
# against a fit residual near 60 fs. 64 steps a cycle keep the kick run inside the bench's
# CPU budget; the residual is printed with every run.
KICKS = 20
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_SPACING = 2.5
KICK_GUARD = 1.3
SETTLE_TIME = 6e-9
STEPS_PER_CYCLE = 64

# FROZEN BIAS POINTS
BIAS_POINTS = 32
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 2
WHITE_FROM = 1e8

# REFERENCE, ASSUMED
REF_NOISE_10K = -130.0
REF_NOISE_FLOOR = -150.0

# INTEGRATION AND GAIN CHOICE
BAND_LOW = 10e3
BAND_HIGH = 50e6
BANDWIDTH_LOW = 0.7e6
BANDWIDTH_HIGH = 1.5e6
KP_OVER_KI = 128
KP_SHIFTS = range(5, 13)            # register shifts, Kp = 16 >> shift: 1/2 LSB to 1/256 LSB
MANTISSAS = range(4)                # both gains times (4 + mantissa)/4
L_TARGET_DBC = -94.0


class NoiseError(RuntimeError):
    pass


# DECKS
BUFFER_NODES = ("m0", "p0", "aux0")
HELD_NODES = tuple(f"n{k}" for k in range(RING_NODES)) + BUFFER_NODES


def ring_top(netlist):
    """The ring, its phase buffers and their wire estimates from the analog top, with every
    auxiliary output loaded by the divider's input copy. The ring nodes and buffer 0's inner
    node (m0) and outputs are brought out."""
    text = (ROOT / "spice/riedge_analog.spice").read_text()
    body = re.search(r"^\.subckt\s+riedge_analog\s.*?^\.ends", text, re.S | re.M | re.I)
    dummy = re.search(r"^\.subckt\s+riedge_aux_dummy\s.*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not body or not dummy:
        raise NoiseError("spice/riedge_analog.spice lacks riedge_analog or riedge_aux_dummy")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()
    kept = [line for line in lines if re.match(r"(xdco|xbuf\d|cw_n\d|cw_p\d|cw_aux\d|xdum\d)\s", line, re.I)]
    if sum(line.lower().startswith("xbuf") for line in kept) != RING_NODES or not any(
            line.lower().startswith("xdco") for line in kept):
        raise NoiseError("the analog top no longer holds the ring and its eight buffers")
    kept = [re.sub(r"\sphase_buffer\s*$", " m0 phase_buffer_probe", line) if line.lower().startswith("xbuf0 ")
            else line for line in kept]
    if not any(line.endswith("m0 phase_buffer_probe") for line in kept):
        raise NoiseError("buffer 0 is not a phase_buffer instance")
    if not any(line.lower().startswith("xdum0") for line in kept):
        kept.append("xdum0 vdd vss aux0 riedge_aux_dummy")
    ports = ("vdd vss dco_en band0 band1 band2 band3 band4 " + " ".join(f"ft{i}" for i in range(15))
             + " fb0 fb1 fb2 fb3 p1 p2 p3 p4 p5 p6 p7 " + " ".join(f"n{k}" for k in range(RING_NODES))
             + " " + " ".join(BUFFER_NODES))
    return (f".subckt riedge_ring_probe {ports}\n" + "\n".join(kept) + "\n.ends riedge_ring_probe\n\n"
            + dummy.group(0) + "\n\n" + probe_cell(netlist, "phase_buffer", ["mid"]))


CODE_LINES = (["dco_en"] + [f"band{i}" for i in range(5)] + [f"ft{i}" for i in range(15)]
              + [f"fb{i}" for i in range(4)])


def deck_head(setup, title, solver="klu"):
    vdd = setup["vdd"]
    options = ".options method=trap klu" if solver == "klu" else ".options method=trap"
    buffers = "\n".join(f"xlb_{name} l_{name} vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"
                        for name in CODE_LINES)
    ports = ("dco_en band0 band1 band2 band3 band4 " + " ".join(f"ft{i}" for i in range(15))
             + " fb0 fb1 fb2 fb3 p1 p2 p3 p4 p5 p6 p7 " + " ".join(f"n{k}" for k in range(RING_NODES))
             + " " + " ".join(BUFFER_NODES))
    lanes = "\n".join(f"cl{k} p{k} vss {loop_bench.LANE_LOAD}" for k in range(8))
    return f"""{title}
.include {setup['header']}
.include {setup['netlist']}
.include {setup['kit_cells']}
.include {setup['probe']}
{options}

* SUPPLIES
vdd vdd 0 {vdd:.4g}
vdd_logic vdd_logic 0 {vdd:.4g}
vss vss 0 0

* CODES THROUGH KIT BUFFERS
{{codes}}
{buffers}

* RING, BUFFERS AND LANE LOADS
xring vdd vss {ports} riedge_ring_probe
{lanes}
"""


def code_sources(vdd, band, fine, enable_at=0.5e-9):
    """DC code sources; the ring is enabled after enable_at, because a running ring has no
    operating point that ngspice finds at every corner."""
    levels = loop_bench.code_levels(band, fine)
    if enable_at is None:
        lines = [f"vs_dco_en l_dco_en 0 {vdd:.4g}"]
    else:
        lines = [f"vs_dco_en l_dco_en 0 PWL(0 0 {enable_at:.3e} 0 {enable_at + 0.1e-9:.3e} {vdd:.4g})"]
    lines += [f"vs_{name} l_{name} 0 {vdd * levels[name]:.4g}" for name in CODE_LINES[1:]]
    return "\n".join(lines)


def run_ngspice(deck, log):
    """The loop bench's runner, which also voids a run whose own checks failed or whose noise
    analysis was skipped."""
    cpu = loop_bench.run_ngspice(deck, log)
    text = pathlib.Path(log).read_text(errors="replace")
    if re.search(r"^noise_failed|doAnalyses:|singular matrix|Timestep too small", text, re.M | re.I):
        raise NoiseError(f"ngspice failed on {deck}, see {log}")
    return cpu


# CODE SEARCH AND KICKS
def set_code_script(band_vector, fine_vector, vdd):
    """Control lines that set the code sources from two control vectors."""
    return f"""let code_band = {band_vector}
let code_fine = {fine_vector}
let bit = 0
while bit < 5
  set bit_text = "$&bit"
  let level = {vdd:.4g}*(floor(code_band/(2^bit)) - 2*floor(code_band/(2^(bit+1))))
  alter vs_band$bit_text = $&level
  let bit = bit + 1
end
let bit = 0
while bit < 15
  set bit_text = "$&bit"
  let level = {vdd:.4g}*(floor(code_fine/16) gt bit)
  alter vs_ft$bit_text = $&level
  let bit = bit + 1
end
let bit = 0
while bit < 4
  set bit_text = "$&bit"
  let level = {vdd:.4g}*(floor(code_fine/(2^bit)) - 2*floor(code_fine/(2^(bit+1))))
  alter vs_fb$bit_text = $&level
  let bit = bit + 1
end"""


def frequency_script(result, half):
    """A short run and its ring frequency over two cycles after SEARCH_FROM; -1 if it failed.
    The measures live in the run's own plot, so they are carried out as text before it is
    destroyed. The run lasts search_stop, set by the caller."""
    return f"""tran {SEARCH_STEP:.3e} $&search_stop 0 {SEARCH_STEP:.3e}
let t_first = -1
let t_last = -1
meas tran t_first when v(n0)={half:.4g} rise=1 td={SEARCH_FROM:.3e}
meas tran t_last when v(n0)={half:.4g} rise=3 td={SEARCH_FROM:.3e}
set first_text = "$&t_first"
set last_text = "$&t_last"
destroy all
let {result} = -1
if $first_text > 0 & $last_text > $first_text
  let {result} = 2/($last_text - $first_text)
end"""


def search_and_kick_deck(setup, waves):
    """One ngspice run: band by bisection at fine 128, the fine code from 128 and 64 or 192, then
    KICKS charge kicks into n0 at that code, each KICK_SPACING + 1/KICKS cycles after the one
    before, so that they walk once through the cycle. The kick phases are measured afterwards,
    so the interpolated frequency that spaces them need not be exact."""
    vdd = setup["vdd"]
    half = vdd / 2
    current = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    names = " ".join(f"v({node})" for node in HELD_NODES)
    head = deck_head(setup, "riedge ring noise: code nearest 800 MHz and charge kicks into n0")
    head = head.replace("{codes}", code_sources(vdd, 16, FINE_MID, enable_at=None))
    start = " ".join(f"v(n{k})={0 if k < RING_NODES // 2 else vdd:.4g}" for k in range(RING_NODES))
    return head + f"""
* START
* Every run starts from a snapshot of the running ring (n0 about to rise), so the ring
* oscillates at once instead of growing for 4 to 6 ns from its balanced state.
.ic {start}

* KICKS AND STEP GRID, IDLE UNTIL ALTERED
ikick 0 n0 PULSE(0 0 1 {KICK_EDGE:.3e} {KICK_EDGE:.3e} {KICK_WIDTH:.3e} 1)
vgrid grid 0 PULSE(0 1m 1 1p 1p 0 1 1)
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BAND AT FINE 128
* Once a band below the target is measured, every later band is faster than it, so the
* runs need only last 3.5 of its cycles.
let search_stop = {SEARCH_TIME:.4e}
let low = 0
let high = 31
let best_band = -1
let best_error = 1e12
while low <= high
  let band = floor((low + high)/2)
{set_code_script("band", FINE_MID, vdd)}
{frequency_script("f_band", half)}
  if f_band < 0
    echo "noise_failed band $&band"
    quit 1
  end
  if abs(f_band - {TARGET_HZ:.6e}) < best_error
    let best_error = abs(f_band - {TARGET_HZ:.6e})
    let best_band = band
    let f_mid = f_band
  end
  if f_band > {TARGET_HZ:.6e}
    let low = band + 1
  else
    let high = band - 1
    let search_stop = {SEARCH_FROM:.3e} + 3.5/f_band
  end
end

* FINE CODE FROM FINE 128 AND ONE CODE ON THE TARGET'S SIDE
* 64 codes move the ring by less than 15%.
let search_stop = {SEARCH_FROM:.3e} + 3.5/(0.85*f_mid)
let fine_low = {FINE_MID}
let f_fine_low = f_mid
let fine_high = {FINE_HIGH}
if f_mid < {TARGET_HZ:.6e}
  let fine_low = {FINE_LOW}
  let fine_high = {FINE_MID}
  let f_fine_high = f_mid
{set_code_script("best_band", FINE_LOW, vdd)}
{frequency_script("f_fine_low", half)}
else
{set_code_script("best_band", FINE_HIGH, vdd)}
{frequency_script("f_fine_high", half)}
end
if f_fine_low < 0 | f_fine_high < 0 | f_fine_high >= f_fine_low
  echo "noise_failed fine"
  quit 1
end
let fine = floor(fine_low + (f_fine_low - {TARGET_HZ:.6e})/(f_fine_low - f_fine_high)*(fine_high - fine_low) + 0.5)
if fine < 0
  let fine = 0
end
if fine > 255
  let fine = 255
end
let f_code = f_fine_low + (fine - fine_low)*(f_fine_high - f_fine_low)/(fine_high - fine_low)
{set_code_script("best_band", "fine", vdd)}
echo "noise_code $&best_band $&fine $&f_code $&fine_low $&f_fine_low $&fine_high $&f_fine_high"

* KICKS
let period = 1/f_code
let kick_period = ({KICK_SPACING} + 1/{KICKS})*period
let kick_start = {SETTLE_TIME:.4e}
let step = period/{STEPS_PER_CYCLE}
let grid_start = kick_start - 3*period
let stop = kick_start + {KICKS - 1}*kick_period + {KICK_SPACING + 1}*period
let grid_count = floor((stop - grid_start)/(2*step)) + 1
alter @ikick[pulse] = [ 0 {current:.6e} $&kick_start {KICK_EDGE:.3e} {KICK_EDGE:.3e} {KICK_WIDTH:.3e} $&kick_period ]
let grid_period = 2*step
alter @vgrid[pulse] = [ 0 1m $&grid_start $&step $&step 0 $&grid_period $&grid_count ]
echo "noise_kicks $&kick_start $&kick_period"
tran {SEARCH_STEP:.3e} $&stop 0 {SEARCH_STEP:.3e}
wrdata {waves} {names}
.endc
.end
"""


def parse_kick_log(text):
    """Band, fine code, LSB (fraction of frequency) and kick timing from the kick run's log."""
    number = r"([-+0-9.eE]+)"
    code = re.search(rf"^noise_code{7 * (chr(92) + 's+' + number)}\s*$", text, re.M)
    timing = re.search(rf"^noise_kicks\s+{number}\s+{number}\s*$", text, re.M)
    if not code or not timing:
        raise NoiseError("no code or kick timing in the kick run's log")
    try:
        band, fine, _, code_low, f_low, code_high, f_high = (float(value) for value in code.groups())
        start, spacing = (float(value) for value in timing.groups())
    except ValueError:
        raise NoiseError("garbled code or kick timing in the kick run's log") from None
    if not (0 <= band <= 31 and 0 <= fine <= 255 and code_high > code_low and f_low > f_high > 0
            and start > 0 and spacing > 0):
        raise NoiseError("code or kick timing out of range in the kick run's log")
    return int(band), int(fine), (f_low - f_high) / (code_high - code_low) / TARGET_HZ, start, spacing


def kick_run(setup, workdir):
    deck = workdir / "kicks.sp"
    waves = workdir / "kicks.txt"
    deck.write_text(search_and_kick_deck(setup, waves))
    cpu = run_ngspice(deck, workdir / "kicks.log")
    band, fine, lsb, start, spacing = parse_kick_log((workdir / "kicks.log").read_text(errors="replace"))
    names = [f"v({node})" for node in HELD_NODES]
    time, signals = measure.read_wrdata(waves, names)
    kicks = start + KICK_EDGE + KICK_WIDTH / 2 + spacing * np.arange(KICKS)
    if kicks[-1] > time[-1]:
        raise NoiseError("the kick run ended before its last kick")
    return band, fine, lsb, time, [signals[name] for name in names], kicks, cpu


def edge_classes(time, nodes, level):
    """Rising and falling crossings of every node, one array per class."""
    classes = []
    for wave in nodes:
        for edge in ("rise", "fall"):
            classes.append(measure.crossings(time, wave, level, edge))
    return classes


def impulse_sensitivity(classes, kicks, charge, guard=KICK_GUARD):
    """ISF from edge times and kick times, as the delay of later edges per unit charge.

    Around each kick k, the clean edges since the kick before and up to the kick after are
    fitted as a_c + n T + s_k [after kick k], with a_c one offset per edge class and T the
    local period, so that a slow drift of frequency over the run (a settling plate or bias)
    does not leak into the steps. Edges within `guard` cycles after a kick are left out,
    because the ring's swing is still recovering there. The phase of kick k is taken against
    the first class (n0 rising), and h[k] = s_k / charge."""
    kicks = np.asarray(kicks, dtype=float)
    if len(classes) < 1 or any(len(c) < 4 for c in classes):
        raise NoiseError("too few edges to fit the kicks")
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be at least two and increasing")
    first = np.asarray(classes[0], dtype=float)
    period = float(np.median(np.diff(first)))
    edges = []
    for index, times in enumerate(classes):
        times = np.asarray(times, dtype=float)
        if np.any(np.diff(times) < 0.5 * period) or np.any(np.diff(times) > 1.5 * period):
            raise NoiseError(f"edge class {index} skips or repeats a cycle")
        shift = round((times[0] - first[0]) / period)
        edges += [(index, cycle + shift, t) for cycle, t in enumerate(times)]
    edges = np.array(edges)

    steps, phases, residuals = [], [], []
    spacing = kicks[1] - kicks[0]
    bounds = np.concatenate(([kicks[0] - spacing], kicks, [kicks[-1] + spacing]))
    for k, kick in enumerate(kicks):
        before = (edges[:, 2] > bounds[k] + guard * period) & (edges[:, 2] < kick - 0.05 * period)
        after = (edges[:, 2] > kick + guard * period) & (edges[:, 2] < bounds[k + 2] - 0.05 * period)
        if before.sum() < 4 or after.sum() < 4:
            raise NoiseError(f"kick {k} has too few clean edges around it")
        chosen = edges[before | after]
        used = sorted(set(chosen[:, 0].astype(int)))
        column = {c: i for i, c in enumerate(used)}
        matrix = np.zeros((len(chosen), len(used) + 2))
        for row, (index, cycle, _) in enumerate(chosen):
            matrix[row, column[int(index)]] = 1.0
            matrix[row, len(used)] = cycle
        matrix[:, -1] = after[before | after]
        solution, _, rank, _ = np.linalg.lstsq(matrix, chosen[:, 2], rcond=None)
        if rank < matrix.shape[1]:
            raise NoiseError(f"the fit around kick {k} is singular")
        residuals.append(chosen[:, 2] - matrix @ solution)
        local = solution[len(used)]
        steps.append(solution[-1])
        if 0 not in column:
            raise NoiseError(f"no n0 rising edge around kick {k}")
        phases.append(np.mod((kick - solution[column[0]]) / local, 1.0))
    steps = np.array(steps)
    residual = np.concatenate(residuals)
    return {"period": period, "phase": np.array(phases), "h": steps / charge,
            "residual_rms": float(np.sqrt(np.mean(residual ** 2))), "steps": steps}


def periodic_interp(phase, x_phase, values):
    order = np.argsort(x_phase)
    xp, fp = np.asarray(x_phase)[order], np.asarray(values)[order]
    xp = np.concatenate((xp[-1:] - 1, xp, xp[:1] + 1))
    fp = np.concatenate((fp[-1:], fp, fp[:1]))
    return np.interp(np.mod(phase, 1.0), xp, fp)


# FROZEN BIAS POINTS
def bias_voltages(time, waves, rise_n0, period, start):
    """Held-node voltages at BIAS_POINTS phases of one clean cycle after start, phase 0 at n0
    rising."""
    edge = rise_n0[rise_n0 > start][0]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = edge + phases * period
    return phases, [{"node": "n0", "voltages": [float(np.interp(t, time, wave)) for wave in waves]}
                    for t in instants]


def buffer_edges(time, waves, vdd, start, period):
    """Frozen points at the mid-rail crossings of buffer 0's nodes in one clean cycle after
    start, with the window before each crossing in which charge moves it: the time from the
    rail to mid-rail, taken as 1.25 times the 10% to 50% time of the edge."""
    points = []
    for node in BUFFER_NODES:
        wave = waves[HELD_NODES.index(node)]
        for edge in ("rise", "fall"):
            crossings = measure.crossings(time, wave, vdd / 2, edge)
            crossings = crossings[(crossings > start) & (crossings < start + period)]
            if len(crossings) != 1:
                raise NoiseError(f"{node} does not cross mid-rail once on its {edge} in the clean cycle")
            cross = crossings[0]
            level = 0.1 * vdd if edge == "rise" else 0.9 * vdd
            before = (time < cross) & (time > cross - period / 2)
            outside = np.flatnonzero(((wave <= level) if edge == "rise" else (wave >= level)) & before)
            if not len(outside):
                raise NoiseError(f"{node} has no rail before its {edge}")
            t_10 = time[outside[-1]]
            points.append({"node": node, "edge": edge, "window": 1.25 * (cross - t_10),
                           "voltages": [float(np.interp(cross, time, w)) for w in waves]})
    return points


def holding_currents(log):
    """Echoed holding currents by point. ngspice's notes on stderr can land in the log before
    the echo's newline, so only the number is taken."""
    return dict(re.findall(r"^noise_hold\s+(\d+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", log, re.M))


def noise_run(setup, workdir, band, fine, points):
    """.noise at frozen points, every ring node and buffer 0's nodes held at the voltages of
    the transient. Each point names the node whose holding current is the output; that
    source takes every device's noise current into the node, and a noiseless CCVS turns it
    into a voltage. At a buffer node an op before the point gives the holding current itself,
    the node's charging current."""
    vdd = setup["vdd"]
    first = points[0]["voltages"]
    holds = "\n".join(f"vh_{node} {node} 0 dc {first[index]:.5f} ac 1" for index, node in enumerate(HELD_NODES))
    senses = "\n".join(f"hs_{node} sense_{node} 0 vh_{node} 1\nrs_{node} sense_{node} 0 1e9" for node in HELD_NODES)
    sweeps = []
    for index, point in enumerate(points):
        node = point["node"]
        alters = "\n".join(f"alter vh_{held} = {value:.5f}" for held, value in zip(HELD_NODES, point["voltages"]))
        current = "" if node.startswith("n") else f"""op
let held = i(vh_{node})
echo "noise_hold {index} $&held"
destroy all
"""
        sweeps.append(f"""{alters}
{current}noise v(sense_{node}) vh_{node} dec {NOISE_PER_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e} 1
setplot noise1
write {workdir / f'noise{index}.raw'}
destroy all""")
    deck = workdir / "noise.sp"
    head = deck_head(setup, "riedge ring noise: device noise into held nodes", solver="sparse")
    deck.write_text(head.replace("{codes}", code_sources(vdd, band, fine, enable_at=None)) + f"""
* HELD NODES AND THEIR CURRENT SENSES
{holds}
{senses}

.control
set num_threads=1
set sqrnoise
set filetype=binary
{chr(10).join(sweeps)}
.endc
.end
""")
    cpu = run_ngspice(deck, workdir / "noise.log")
    found = holding_currents((workdir / "noise.log").read_text(errors="replace"))
    currents = []
    for index, point in enumerate(points):
        if point["node"].startswith("n"):
            currents.append(None)
        elif str(index) in found:
            currents.append(float(found[str(index)]))
        else:
            raise NoiseError(f"frozen point {index} gave no holding current")
    return [read_raw(workdir / f"noise{index}.raw") for index in range(len(points))], currents, cpu


def read_raw(path):
    """Binary ngspice raw file of real vectors: {name: array}."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise NoiseError(f"{path} has no real vectors")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)
    if len(names) != count:
        raise NoiseError(f"{path} lists {len(names)} of {count} vectors")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * length:
        raise NoiseError(f"{path} holds {values.size} numbers, expected {count * length}")
    table = values.reshape(length, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds NaN or infinite noise")
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}


def split_sources(spectrum, tolerance=1e-2):
    """Flicker density of each device and the summed white density, in A^2/Hz into the node,
    and the largest negative density found, relative to the total at its frequency.

    The kit gives a fully-on switch (a ring footer at ff_cold reaches 0.35% of the node's
    total, and any nfet_g5v0d10v5) a negative thermal density. Such a term is counted as
    zero while it stays below `tolerance` of the total; a larger one voids the run."""
    if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
        raise NoiseError("a noise run holds no frequency or output spectrum")
    frequency = spectrum["frequency"]
    total = spectrum["onoise_spectrum"]
    if not np.all(total > 0):
        raise NoiseError("a noise run has a total density that is not positive")
    flicker, white, worst = {}, np.zeros_like(frequency), 0.0
    for name, values in spectrum.items():
        match = re.fullmatch(r"onoise\.(.+)\.(1overf|id|rd|rs|rg|rbdb|rbpb|rbpd|rbps|rbsb|igs|igd|igb)", name)
        if not match:
            continue
        if np.any(values < 0):
            share = float(np.max(-values / total))
            if share > tolerance:
                raise NoiseError(f"negative noise density from {match.group(1)}, {share:.2g} of the total")
            worst = max(worst, share)
            values = np.maximum(values, 0.0)
        if match.group(2) == "1overf":
            flicker[match.group(1)] = values
        else:
            white = white + values
    if not flicker:
        raise NoiseError("no device flicker noise in a noise run")
    return frequency, flicker, white, worst


# EDGE JITTER OF THE BUFFER
def edge_jitter(window, current, white, flicker):
    """Jitter of one edge from the noise into its node while it moves: charge q moves the
    crossing by q / I, with I the node's charging current at mid-rail, so a white current of
    one-sided density S_w over the window t_w gives sigma^2 = S_w t_w / (2 I^2), and a slow
    one of density S_f(f) a delay wander of density S_f(f) t_w^2 / I^2."""
    if not (window > 0 and abs(current) > 0):
        raise NoiseError("an edge has no window or no charging current")
    return {"variance": white * window / (2 * current ** 2), "flicker": np.asarray(flicker) * window ** 2 / current ** 2}


def path_jitter(edges, nodes, frequency):
    """Edge jitter of a path through the given nodes, each edge's delay the sum of its nodes',
    averaged over rising and falling edges of the output."""
    chosen = [edge for edge in edges if edge["node"] in nodes]
    if len(chosen) != 2 * len(nodes):
        raise NoiseError(f"path {nodes} lacks a rising or falling edge")
    return {"sigma": math.sqrt(sum(edge["variance"] for edge in chosen) / 2),
            "flicker": sum(edge["flicker"] for edge in chosen) / 2, "frequency": np.asarray(frequency)}


# PHASE NOISE OF THE RING
def ring_phase_noise(isf_phase, isf_h, bias_phase, white, flicker, nodes=RING_NODES):
    """Timing noise of the ring from the ISF of one node and the noise into it, all nodes alike.

    With h(tau) the delay per unit charge at phase tau, S_w(tau) the one-sided white current
    density and F_d(tau, f) the flicker density of device d:
        c = nodes * mean[h^2 S_w / 2]                  timing random walk, E[x^2] = c t
        G(f) = nodes * sum_d (mean[h sqrt(F_d)])^2      one-sided density of dx/dt
    and the phase noise at f0 is L(f) = f0^2 c / f^2 + f0^2 G(f) / (2 f^2). A device's
    flicker is a slow change of its drain current, so it keeps its sign over the cycle and
    only the cycle average of h weights it."""
    h = periodic_interp(bias_phase, isf_phase, isf_h)
    c = nodes * float(np.mean(h ** 2 * np.asarray(white) / 2))
    weighted = np.array([np.mean(h[:, None] * np.sqrt(density), axis=0) for density in flicker.values()])
    return {"c": c, "g": nodes * np.sum(weighted ** 2, axis=0)}


# REFERENCE
def reference_l(frequency):
    """Assumed reference phase noise: -130 dBc/Hz at 10 kHz falling as 1/f^2 to a -150 floor."""
    f = np.asarray(frequency, dtype=float)
    return 10 ** (REF_NOISE_10K / 10) * (10e3 / f) ** 2 + 10 ** (REF_NOISE_FLOOR / 10)


# LINEARISED LOOP
def forward(frequency, loop):
    """Output timing per decision: PI filter, one cycle of latency, and the ring's timing
    moving T_ref * lsb a cycle for each LSB of code."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * loop["t_ref"])
    filter_gain = loop["kp"] + loop["ki"] / (1 - 1 / z)
    return filter_gain / z * loop["t_ref"] * loop["lsb"] / (z - 1)


def stable(loop, kbb):
    """Roots of z (z - 1)^2 + a ((Kp + Ki) z - Kp), with a = Kbb T_ref lsb, inside the unit circle."""
    a = kbb * loop["t_ref"] * loop["lsb"]
    roots = np.roots([1.0, -2.0, 1.0 + a * (loop["kp"] + loop["ki"]), -a * loop["kp"]])
    return bool(np.all(np.abs(roots) < 1))


def bandwidth(loop, kbb):
    """-3 dB frequency of the closed loop L/(1+L), searched above its peak."""
    grid = np.logspace(2, math.log10(0.5 / loop["t_ref"]), 4000)
    gain = kbb * forward(grid, loop)
    closed = np.abs(gain / (1 + gain))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    below = below[below > np.argmax(closed)]
    if not len(below):
        return float(grid[-1])
    k = below[0]
    return float(np.exp(np.interp(1 / math.sqrt(2), [closed[k], closed[k - 1]],
                                  [math.log(grid[k]), math.log(grid[k - 1])])))


def loglog(frequency, grid, values):
    """values on grid, interpolated in log-log and extended by the end slopes."""
    grid, level = np.log10(np.asarray(grid, dtype=float)), np.log10(np.asarray(values, dtype=float))
    x = np.log10(np.asarray(frequency, dtype=float))
    out = np.interp(x, grid, level)
    out = np.where(x < grid[0], level[0] + (level[1] - level[0]) / (grid[1] - grid[0]) * (x - grid[0]), out)
    out = np.where(x > grid[-1], level[-1] + (level[-1] - level[-2]) / (grid[-1] - grid[-2]) * (x - grid[-1]), out)
    return 10 ** out


def crossover(loop, kbb):
    """Frequency at which the open-loop gain falls through one."""
    grid = np.logspace(2, math.log10(0.5 / loop["t_ref"]), 4000)
    magnitude = np.abs(kbb * forward(grid, loop))
    below = np.flatnonzero(magnitude < 1)
    if not len(below) or below[0] == 0:
        raise NoiseError("the open-loop gain does not cross one inside the analysed range")
    k = below[0]
    return float(np.exp(np.interp(0.0, [math.log(magnitude[k]), math.log(magnitude[k - 1])],
                                  [math.log(grid[k]), math.log(grid[k - 1])])))


def ring_timing(ring_noise, frequency):
    """One-sided timing densities (s^2/Hz) of the free ring: thermal 2c/(2 pi f)^2 and flicker
    G(f)/(2 pi f)^2."""
    f = np.asarray(frequency, dtype=float)
    thermal = 2 * ring_noise["c"] / (2 * np.pi * f) ** 2
    return thermal, loglog(f, ring_noise["frequency"], ring_noise["g"]) / (2 * np.pi * f) ** 2


def edge_timing(edge, frequency, rate):
    """One-sided timing density (s^2/Hz) of edges drawn at `rate` with white jitter sigma and
    a slow delay wander of density `flicker` on the noise grid."""
    white = 2 * edge["sigma"] ** 2 / rate
    return white + loglog(frequency, edge["frequency"], edge["flicker"])


def reference_timing(frequency, t_ref):
    return 2 * reference_l(frequency) * (t_ref / (2 * np.pi)) ** 2


def densities(frequency, ring_noise, loop, kbb):
    """Output timing densities by source, and the densities at the sampler's input.

    With L = Kbb P the open-loop gain and q the decision's quantisation error (variance
    1 - 2/pi, white), the output is x_ring/(1+L) + L (x_ref - n)/(1+L) - P q/(1+L), and the
    sampler sees (x_ring - x_ref + n - P q)/(1+L), n being the sampler's and divider's noise.
    The first-order sigma-delta dither of the fine LSB moves the ring's timing by T_ref lsb e,
    e white with variance 1/12, and enters where the ring's noise does."""
    t_ref = loop["t_ref"]
    p = forward(frequency, loop)
    gain = kbb * p
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(gain / (1 + gain)) ** 2
    shaped = np.abs(p / (1 + gain)) ** 2
    thermal, flicker = ring_timing(ring_noise, frequency)
    reference = reference_timing(frequency, t_ref)
    decision = 2 * ring_noise["sampler_sigma"] ** 2 * t_ref
    quantisation = 2 * (1 - 2 / math.pi) * t_ref
    dither = 2 * (t_ref * loop["lsb"]) ** 2 / 12 * t_ref
    output = {"ring_thermal": error * thermal, "ring_flicker": error * flicker,
              "reference": tracking * reference, "sampler": tracking * decision,
              "quantisation": shaped * quantisation, "dither": error * dither}
    # buffer 0's auxiliary path clocks the divider, once a reference cycle at the sampler
    if ring_noise.get("divider_clock") is not None:
        divider_clock = edge_timing(ring_noise["divider_clock"], frequency, 1 / t_ref)
        output["divider_clock"] = tracking * divider_clock
        decision = decision + divider_clock
    if ring_noise.get("lane_buffer") is not None:
        output["buffers"] = edge_timing(ring_noise["lane_buffer"], frequency, loop["f_out"])
    at_sampler = error * (thermal + flicker + reference + decision + dither) + shaped * quantisation
    return output, at_sampler


def integrate(frequency, density, low, high):
    f = np.asarray(frequency, dtype=float)
    inside = (f >= low) & (f <= high)
    return float(np.trapezoid(density[inside], f[inside]))


def sampler_sigma_for(sigma, ring_noise, loop, grid):
    """rms timing at the sampler for an assumed sigma, infinite when the loop is unstable.
    Ring noise above half the reference rate folds into the sampled error unshaped."""
    kbb = math.sqrt(2 / math.pi) / sigma
    if not stable(loop, kbb):
        return math.inf
    _, at_sampler = densities(grid, ring_noise, loop, kbb)
    nyquist = grid[-1]
    tail = np.logspace(math.log10(nyquist), math.log10(nyquist) + 3, 400)
    thermal, flicker = ring_timing(ring_noise, tail)
    variance = integrate(grid, at_sampler, grid[0], nyquist) + integrate(tail, thermal + flicker, nyquist, tail[-1])
    return math.sqrt(variance)


def fixed_points(model, trial):
    """Stable fixed points of sigma = model(sigma): where model(sigma) - sigma falls through
    zero on the trial grid, refined by bisection."""
    excess = [model(sigma) - sigma for sigma in trial]
    found = []
    for k in range(len(trial) - 1):
        if excess[k] > 0 and excess[k + 1] <= 0:
            low, high = trial[k], trial[k + 1]
            for _ in range(60):
                middle = math.sqrt(low * high)
                if model(middle) > middle:
                    low = middle
                else:
                    high = middle
            found.append(math.sqrt(low * high))
    return found


def random_jitter(ring_noise, loop):
    """Integrated random jitter at f_out through the linearised loop, by source.

    The bang-bang gain is sqrt(2/pi)/sigma, with sigma the rms timing error at the sampler
    that the same model gives. Every stable self-consistent sigma is found on a scan and the
    largest is kept, the worse case. The dither is a deterministic pattern counted with the
    deterministic jitter, so it enters sigma but is printed apart from the random total."""
    for key in ("lsb", "f_out", "t_ref", "kp", "ki"):
        if key not in loop or not loop[key] > 0:
            raise NoiseError(f"loop parameter {key} missing or not positive")
    grid = np.logspace(0, math.log10(0.5 / loop["t_ref"]), 3000)
    solutions = fixed_points(lambda sigma: sampler_sigma_for(sigma, ring_noise, loop, grid),
                             np.logspace(-14, -8, 61))
    if not solutions:
        raise NoiseError("no self-consistent sigma between 10 fs and 10 ns")
    sigma = max(solutions)
    kbb = math.sqrt(2 / math.pi) / sigma
    output, _ = densities(grid, ring_noise, loop, kbb)
    by_source = {name: math.sqrt(integrate(grid, density, BAND_LOW, BAND_HIGH)) * 1e12
                 for name, density in output.items()}
    dither = by_source.pop("dither")
    missing = ["divider_stages"] + [name for name in ("divider_clock", "buffers") if name not in by_source]
    return {"rj_by_source_ps": by_source, "not_estimated": missing, "dither_rms_ps": dither,
            "rj_rms_ps": math.sqrt(sum(value ** 2 for value in by_source.values())),
            "bandwidth_hz": bandwidth(loop, kbb), "crossover_hz": crossover(loop, kbb),
            "sigma_ps": sigma * 1e12, "kbb_per_s": kbb,
            "solutions": len(solutions), "densities": output, "frequency": grid}


def gain_text(value):
    """A gain as the fraction it is exactly (5/128), or its decimal where that is no simpler."""
    exact = fractions.Fraction(value).limit_denominator(1 << 20)
    return str(exact) if exact.denominator > 1 else f"{value:g}"


def gain_grid():
    """Fine gears that the registers can set with Kp/Ki = 128: equal shifts and every mantissa."""
    for shift in KP_SHIFTS:
        for mantissa in MANTISSAS:
            yield {"kp_shift": shift, "ki_shift": shift, "mantissa": mantissa,
                   "kp": model.kp_lsb(shift, mantissa), "ki": model.ki_lsb(shift, mantissa)}


def choose_fine_gains(ring_noise, loop):
    """Fine gains on the register grid that give the least random jitter within the allowed
    bandwidth. Every candidate is returned; chosen is None when none fits, nearest is the one
    whose bandwidth lies nearest the window's middle in log, and default is the registers'
    own setting."""
    candidates = []
    for gains in gain_grid():
        if gains["kp"] / gains["ki"] != KP_OVER_KI:
            raise NoiseError(f"Kp {gains['kp']} and Ki {gains['ki']} are not {KP_OVER_KI} apart")
        try:
            result = random_jitter(ring_noise, dict(loop, kp=gains["kp"], ki=gains["ki"]))
        except NoiseError:
            continue
        candidates.append(dict(gains, rj_rms_ps=result["rj_rms_ps"], bandwidth_hz=result["bandwidth_hz"],
                               crossover_hz=result["crossover_hz"], sigma_ps=result["sigma_ps"]))
    allowed = [c for c in candidates if BANDWIDTH_LOW <= c["bandwidth_hz"] <= BANDWIDTH_HIGH]
    chosen = min(allowed, key=lambda c: c["rj_rms_ps"]) if allowed else None
    nearest = min(candidates, key=lambda c: abs(math.log(c["bandwidth_hz"] / math.sqrt(BANDWIDTH_LOW * BANDWIDTH_HIGH))),
                  default=None)
    default = [c for c in candidates if all(c[key] == value for key, value in model.FINE_GAINS.items())]
    return {"chosen": chosen, "nearest": nearest, "default": default[0] if default else None,
            "candidates": candidates}


def print_gain_choice(ring_noise):
    """Every candidate of the fine gear, the best inside the window and the registers' default
    against it."""
    choice = choose_fine_gains(ring_noise, register_loop(ring_noise))
    for candidate in choice["candidates"]:
        print(f"# candidate Kp {gain_text(candidate['kp'])}, Ki {gain_text(candidate['ki'])} "
              f"(shift {candidate['kp_shift']}, mantissa {candidate['mantissa']}): "
              f"{candidate['bandwidth_hz'] / 1e6:.3f} MHz (unity gain {candidate['crossover_hz'] / 1e6:.3f} MHz), "
              f"{candidate['rj_rms_ps']:.3f} ps, sigma {candidate['sigma_ps']:.3f} ps")
    default = choice["default"]
    if default is None:
        raise NoiseError("the registers' default fine gains gave no loop to judge")
    print(f"fine_default_in_window = {int(BANDWIDTH_LOW <= default['bandwidth_hz'] <= BANDWIDTH_HIGH)}")
    print(f"fine_gains_in_window = {int(choice['chosen'] is not None)}")
    best = choice["chosen"] or choice["nearest"]
    if best is not None:
        print(f"# {'best inside' if choice['chosen'] else 'nearest to'} the window: Kp {gain_text(best['kp'])}, "
              f"Ki {gain_text(best['ki'])}")
        print(f"fine_best_kp_shift = {best['kp_shift']}")
        print(f"fine_best_mantissa = {best['mantissa']}")
        print(f"fine_best_bandwidth_mhz = {best['bandwidth_hz'] / 1e6:.3f}")
        print(f"fine_best_rj_rms_ps = {best['rj_rms_ps']:.3f}")
    return choice


def edge_model_terms(ring_noise, t_ref):
    """The ring's noise as the edge model draws it, from the timing densities above.

    Thermal: the timing x is a random walk, E[x^2] = c t, so each reference cycle adds an
    independent step of rms sqrt(c T_ref).
    Flicker: the fractional frequency y = dx/dt has the one-sided density S_y(f) = G(f),
    close to h_flicker / f, with h_flicker = G(1 MHz) x 1 MHz. The edge model draws y from
    a 1/f source of that level and adds y T_ref each cycle."""
    g_1mhz = 10 ** np.interp(6.0, np.log10(ring_noise["frequency"]), np.log10(ring_noise["g"]))
    return {"walk_rms_per_ref_cycle_s": math.sqrt(ring_noise["c"] * t_ref),
            "flicker_h": float(g_1mhz * 1e6),
            "flicker_slope": float(-np.polyfit(np.log10(ring_noise["frequency"]), np.log10(ring_noise["g"]), 1)[0])}


def meets_target(ring_noise):
    """Whether the free ring's L(1 MHz) at 800 MHz is at or below the ring's target."""
    return bool(phase_noise_dbc(ring_noise, np.array([1e6]), TARGET_HZ)[2][0] <= L_TARGET_DBC)


def phase_noise_dbc(ring_noise, frequency, f0=None):
    """Ring phase noise L(f) in dBc/Hz at f0 (default, its own frequency): thermal, flicker, total."""
    f0 = f0 or ring_noise["f0"]
    thermal, flicker = ring_timing(ring_noise, frequency)
    scale = (2 * np.pi * f0) ** 2 / 2
    return (10 * np.log10(thermal * scale), 10 * np.log10(flicker * scale),
            10 * np.log10((thermal + flicker) * scale))


# SAMPLER
SAMPLER_NODES = ("div3", "divd", "di1", "di2")
SAMPLER_EDGE = 150e-12
SAMPLER_REF_AT = 3e-9
SAMPLER_DIV_AT = 2e-9
SAMPLER_STOP = 4.5e-9


def probe_cell(netlist, cell, nodes):
    """A copy of a cell of the netlist, named CELL_probe, with inner nodes brought out as ports."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise NoiseError(f"no {cell} subcircuit in {netlist}")
    lines = body.group(0).splitlines()
    end = 0
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    lines[0] = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_probe", lines[0], flags=re.I)
    lines.insert(end + 1, "+ " + " ".join(nodes))
    probe = "\n".join(lines)
    for node in nodes:
        if len(re.findall(rf"\s{node}(?=\s|$)", probe, re.M)) < 2:
            raise NoiseError(f"the {cell} has no node {node}")
    return probe + "\n"


def sampler_deck(setup, probe, spectrum):
    """A transient gives the first stage's integration time and the slope of the latch's input
    difference at a divider edge; .noise then gives its input-referred noise with the latch
    frozen in evaluation, inputs balanced and first-stage outputs held at mid-rail. The holds
    are noiseless resistors, open in the transient and closed for .noise."""
    vdd = setup["vdd"]
    half = vdd / 2
    holds = "\n".join(f"rh_{node} {node} hold_{node} 1e12 noisy=0\nvh_{node} hold_{node} 0 dc {half:.4g}"
                      + (" ac 1" if node == "div3" else "") for node in SAMPLER_NODES)
    return f"""riedge ring noise: sampler integration time, input slope and input-referred noise
.include {setup['header']}
.include {setup['netlist']}
.include {setup['kit_cells']}
.include {probe}
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd:.4g}
vdd_logic vdd_logic 0 {vdd:.4g}
vss vss 0 0

* BIAS, REFERENCE AND DIVIDER EDGE
xbias vdd vss vdd vbn bias
vref ref_source 0 PWL(0 0 {SAMPLER_REF_AT:.4e} 0 {SAMPLER_REF_AT + SAMPLER_EDGE:.4e} {vdd:.4g})
rref ref_source ref_in {REF_SOURCE_OHMS}
vdiv l_div 0 PWL(0 0 {SAMPLER_DIV_AT:.4e} 0 {SAMPLER_DIV_AT + 50e-12:.4e} {vdd:.4g})
xdiv l_div vss vss vdd_logic vdd_logic div sky130_fd_sc_hd__buf_2
cdiv div vss 15f
xsamp vdd vss ref_in div vbn refclk early div3 divd di1 di2 sampler_probe
cref refclk vss 20f
cearly early vss 15f

* HOLDS
{holds}
hone sense_a 0 vh_di1 1
htwo sense sense_a vh_di2 -1
rsense sense 0 1e9

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
tran 1p {SAMPLER_STOP:.4e}
let t_ck = -1
let t_common = -1
let t_cross = -1
meas tran t_ck when v(xsamp.ck)={half:.4g} rise=1 td={SAMPLER_REF_AT - 0.5e-9:.4e}
let common = v(di1) + v(di2)
meas tran t_common when common={1.5 * vdd:.4g} fall=1 td={SAMPLER_REF_AT - 0.5e-9:.4e}
meas tran t_cross when v(divd)=v(div3) cross=1 td={SAMPLER_DIV_AT:.4e}
let difference = v(divd) - v(div3)
let slope = deriv(difference)
if t_cross > 0
  meas tran slope_cross find slope at=$&t_cross
  echo "sampler_transient $&t_ck $&t_common $&slope_cross"
end
alter rh_div3 = 1e-3
alter rh_divd = 1e-3
alter rh_di1 = 1e-3
alter rh_di2 = 1e-3
alter vref = {vdd:.4g}
noise v(sense) vh_div3 dec 5 1e3 1e11
setplot noise1
wrdata {spectrum} inoise_spectrum
.endc
.end
"""


def sampler_noise(setup, workdir):
    """rms timing error of the sampler's decision from its input-referred noise."""
    probe = workdir / "sampler_probe.spice"
    probe.write_text(probe_cell(setup["netlist"], "sampler", SAMPLER_NODES))
    deck = workdir / "sampler.sp"
    spectrum = workdir / "sampler_noise.txt"
    deck.write_text(sampler_deck(setup, probe, spectrum))
    cpu = run_ngspice(deck, workdir / "sampler.log")
    log = (workdir / "sampler.log").read_text(errors="replace")
    found = re.search(r"^sampler_transient\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not found:
        raise NoiseError(f"the sampler transient gave no integration time or slope, see {workdir / 'sampler.log'}")
    t_ck, t_common, slope = (float(value) for value in found.groups())
    frequency, values = measure.read_wrdata(spectrum, ["inoise_spectrum"])
    return sampler_sigma(t_common - t_ck, slope, frequency, values["inoise_spectrum"]), cpu


def sampler_sigma(integration, slope, frequency, input_density):
    """sigma_t = sqrt(integral of the input density from 10 kHz to 1/(2 t_int)) / |slope|, with
    t_int from the clock edge until the first stage's common mode has fallen by a quarter of
    the supply. Only the common mode is used because the losing output is held up once the
    latch decides. Flicker below 10 kHz is an offset that the loop tracks."""
    if not integration > 0:
        raise NoiseError("the sampler's first stage did not integrate after the clock edge")
    if not abs(slope) > 0:
        raise NoiseError("the latch input difference has no slope at the divider edge")
    if np.any(np.asarray(input_density) < 0):
        raise NoiseError("negative input-referred noise from the sampler")
    band = 1 / (2 * integration)
    if band > frequency[-1]:
        raise NoiseError("the sampler's noise band lies beyond the analysed range")
    grid = np.logspace(math.log10(BAND_LOW), math.log10(band), 200)
    density = 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(input_density))
    sigma_v = math.sqrt(float(np.trapezoid(density, grid)))
    return {"sampler_sigma": sigma_v / abs(slope), "integration_s": integration, "slope_v_per_s": abs(slope),
            "sigma_v": sigma_v}


# MEASUREMENT AT ONE CORNER
def measure_ring_noise(setup, workdir):
    """ISF and frozen-point device noise of the ring at the code nearest 800 MHz, and the
    sampler's decision noise, all from runs at this corner."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    probe = workdir / "riedge_ring_probe.spice"
    probe.write_text(ring_top(setup["netlist"]))
    setup = dict(setup, probe=probe)
    vdd = setup["vdd"]

    # code, kicks and ISF
    band, fine, lsb, time, nodes, kicks, cpu_kicks = kick_run(setup, workdir)
    period = float(np.median(np.diff(kicks))) / (KICK_SPACING + 1 / KICKS)
    clean_from = SETTLE_TIME - 4 * period
    classes = [edges[edges > clean_from] for edges in edge_classes(time, nodes[:RING_NODES], vdd / 2)]
    isf = impulse_sensitivity(classes, kicks, KICK_CHARGE)
    if isf["residual_rms"] > 0.1 * np.max(np.abs(isf["steps"])):
        raise NoiseError(f"kick fit residual {isf['residual_rms'] * 1e15:.0f} fs is too large")

    # device noise at frozen points of the ring's cycle and of buffer 0's edges
    clean = classes[0][classes[0] > SETTLE_TIME - 3 * isf["period"]][0]
    phases, points = bias_voltages(time, nodes, classes[0], isf["period"], SETTLE_TIME - 3 * isf["period"])
    edges = buffer_edges(time, nodes, vdd, clean, isf["period"])
    spectra, currents, cpu_noise = noise_run(setup, workdir, band, fine, points + edges)
    white, flicker, negative = [], {}, 0.0
    for index, spectrum in enumerate(spectra[:len(points)]):
        noise_frequency, device_flicker, device_white, worst = split_sources(spectrum)
        negative = max(negative, worst)
        white.append(float(np.median(device_white[noise_frequency >= WHITE_FROM])))
        for name, density in device_flicker.items():
            flicker.setdefault(name, np.zeros((len(points), len(noise_frequency))))[index] = density
    ring = ring_phase_noise(isf["phase"], isf["h"], phases, np.array(white), flicker)
    for edge, spectrum, current in zip(edges, spectra[len(points):], currents[len(points):]):
        frequency, device_flicker, device_white, worst = split_sources(spectrum)
        negative = max(negative, worst)
        edge.update(edge_jitter(edge["window"], current, float(np.median(device_white[frequency >= WHITE_FROM])),
                                sum(device_flicker.values())), current=current)
    lane = path_jitter(edges, ("m0", "p0"), noise_frequency)
    divider_clock = path_jitter(edges, ("m0", "aux0"), noise_frequency)

    sampler, cpu_sampler = sampler_noise(setup, workdir)
    return {"band": band, "fine": fine, "lsb": lsb, "f0": 1 / isf["period"], "c": ring["c"], "g": ring["g"],
            "frequency": noise_frequency, "isf_phase": isf["phase"], "isf_h": isf["h"],
            "isf_residual_s": isf["residual_rms"], "bias_phase": phases, "white": np.array(white),
            "negative_share": negative, "edges": [{key: value for key, value in edge.items() if key != "voltages"}
                                                  for edge in edges],
            "sampler_sigma": sampler["sampler_sigma"], "sampler": sampler,
            "lane_buffer": lane, "divider_clock": divider_clock,
            "cpu_s": {"kicks": cpu_kicks, "noise": cpu_noise, "sampler": cpu_sampler}}


# PLOT
def plot_phase_noise(path, ring_noise, result, corner, loop, lane=None):
    """The free ring and the locked lane by source in the linear estimate, and with lane, a
    (frequency, density, rms in ps) triple, the lane from the time-domain loop beside them."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    frequency = np.logspace(4, math.log10(BAND_HIGH), 300)
    thermal, flicker, total = phase_noise_dbc(ring_noise, frequency, TARGET_HZ)
    scale = (2 * np.pi * TARGET_HZ) ** 2 / 2
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot(1, 1, 1)
    axes.semilogx(frequency, total, color="0.6", linewidth=2, label="free ring, total")
    axes.semilogx(frequency, thermal, color="0.6", linestyle=":", label="free ring, thermal")
    axes.semilogx(frequency, flicker, color="0.6", linestyle="--", label="free ring, flicker")
    grid = result["frequency"]
    inside = (grid >= frequency[0]) & (grid <= frequency[-1])
    for name, density in result["densities"].items():
        level = 10 * np.log10(np.maximum(density[inside] * scale, 1e-30))
        axes.semilogx(grid[inside], level, label=f"locked, {name.replace('_', ' ')}")
    if lane is not None:
        lane_frequency, lane_density, lane_rms = lane
        shown = (lane_frequency >= frequency[0]) & (lane_frequency <= frequency[-1])
        axes.semilogx(lane_frequency[shown], 10 * np.log10(lane_density[shown] * scale), color="k", linewidth=1.5,
                      label=f"locked, time domain, all sources ({lane_rms:.2f} ps)")
    axes.plot([1e6], [L_TARGET_DBC], marker="v", color="k", linestyle="none", label="ring target at 1 MHz")
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner}, fine Kp {gain_text(loop['kp'])}, "
                   f"Ki {gain_text(loop['ki'])}, linear {result['bandwidth_hz'] / 1e6:.1f} MHz, "
                   f"{result['rj_rms_ps']:.2f} ps:\n"
                   "estimate from sensitivities and device noise, schematic, model", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


# DRIVER
def register_loop(ring_noise):
    """The loop at the registers' default fine gains."""
    return {"lsb": ring_noise["lsb"], "f_out": TARGET_HZ, "t_ref": 1 / REF_HZ, "ratio": RATIO,
            "kp": model.kp_lsb(model.FINE_GAINS["kp_shift"], model.FINE_GAINS["mantissa"]),
            "ki": model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"])}


def save(path, ring_noise):
    """The run's own ring noise, for the documentation plot."""
    pathlib.Path(path).write_text(json.dumps(ring_noise, indent=1, default=lambda value: value.tolist()))


def load(path):
    try:
        plain = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read ring noise from {path}: {error}") from None
    for key, value in plain.items():
        if isinstance(value, list) and all(isinstance(item, (int, float)) for item in value):
            plain[key] = np.array(value, dtype=float)
    return plain


def report(ring_noise, corner):
    """Print the figures of one corner and return the result and loop at the registers' fine gains."""
    t_ref = 1 / REF_HZ
    loop = register_loop(ring_noise)
    thermal, flicker, total = phase_noise_dbc(ring_noise, np.array([1e6]), TARGET_HZ)
    meets = meets_target(ring_noise)
    terms = edge_model_terms(ring_noise, t_ref)
    figures = {
        "ring_band": ring_noise["band"], "ring_fine": ring_noise["fine"],
        "ring_f0_mhz": ring_noise["f0"] / 1e6, "fine_lsb_pct": ring_noise["lsb"] * 100,
        "isf_fit_residual_fs": ring_noise["isf_residual_s"] * 1e15,
        "isf_peak_ps_per_fc": float(np.max(np.abs(ring_noise["isf_h"]))) * 1e-3,
        "l_1mhz_dbc": float(total[0]), "l_1mhz_thermal_dbc": float(thermal[0]),
        "l_1mhz_flicker_dbc": float(flicker[0]), "l_1mhz_meets_target": int(meets),
        "negative_noise_share": ring_noise["negative_share"],
        "sampler_sigma_fs": ring_noise["sampler_sigma"] * 1e15,
        "lane_buffer_sigma_fs": ring_noise["lane_buffer"]["sigma"] * 1e15,
        "divider_clock_sigma_fs": ring_noise["divider_clock"]["sigma"] * 1e15,
        "walk_per_ref_cycle_fs": terms["walk_rms_per_ref_cycle_s"] * 1e15,
        "flicker_h": terms["flicker_h"], "flicker_slope": terms["flicker_slope"],
    }
    result = random_jitter(ring_noise, loop)
    figures.update({f"rj_{name}_ps": value for name, value in result["rj_by_source_ps"].items()})
    figures.update({"rj_rms_ps": result["rj_rms_ps"], "dither_rms_ps": result["dither_rms_ps"],
                    "bandwidth_mhz": result["bandwidth_hz"] / 1e6, "crossover_mhz": result["crossover_hz"] / 1e6,
                    "sigma_ps": result["sigma_ps"]})
    print_gain_choice(ring_noise)
    print(f"# {corner}: estimate from sensitivities and device noise, schematic; "
          f"not estimated: {', '.join(result['not_estimated']) or 'none'}")
    figures["rj_sources_not_estimated"] = len(result["not_estimated"])
    figures.update({f"cpu_{name}_s": value for name, value in ring_noise["cpu_s"].items()})
    figures["cpu_s"] = sum(ring_noise["cpu_s"].values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return result, loop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--plot", help="also write the phase noise plot here")
    arguments = parser.parse_args(argv)
    workdir = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(workdir) or str(workdir) == ".":
        raise NoiseError("no run folder")
    workdir.mkdir(parents=True, exist_ok=True)
    setup = loop_bench.setup_from(argparse.Namespace(header=arguments.header, netlist=arguments.netlist,
                                                     behavioural=None), workdir)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    ring_noise = measure_ring_noise(setup, workdir)
    save(workdir / "ring_noise.json", ring_noise)
    result, loop = report(ring_noise, corner)
    plot_phase_noise(workdir / "phase_noise.png", ring_noise, result, corner, loop)
    if arguments.plot:
        plot_phase_noise(arguments.plot, ring_noise, result, corner, loop)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, measure.MeasurementError, loop_bench.BenchError) as error:
        print(f"ring noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
