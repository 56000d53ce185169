import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from riedge import measure
from riedge.loop_bench import LOGIC_OUTPUTS, code_levels, kit_cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
LANES = 8
TARGET_HZ = 800e6
LANE_LOAD = "50f"
REF_SOURCE_OHMS = 200

# TIME STEPS AND SEGMENTS
# At 100 steps a cycle the period reads 0.05% (one fine LSB) long and a spacing
# scatters by 0.1 ps. At 50 steps a cycle the period reads 0.23% long, and the
# Newton iterations cost more than the steps saved.
STEP = 12.5e-12
# the divider's reset needs four clock cycles with the ring running
DIVIDER_RELEASE = 8e-9
START_AFTER = 0.1e-9
START_AGREEMENT = 0.005
# The tied band plates switch within about a nanosecond of a band change, and the
# first cycles after it run slow (band 2 read 706 against 796 MHz at ss_hot 0.3 ns
# after the change), so a probe waits this long before it times a period. The first
# whole cycle after a fine code change runs within 0.02% of the next, so a fine probe
# waits only for the kit buffers.
SETTLE = 3e-9
FINE_SETTLE = 0.2e-9
# Every poll past an edge is simulated time that a sample pays for, so the run jumps
# to the earliest time an edge can come and then polls finely.
POLL = 0.05e-9
POLLS = 200
RUN_LIMIT = 200e-9
FINISH = 0.25e-9

# CODE SEARCH
FIRST_BAND = 8
# The period is nearly affine in the band code, so the band step is measured over this
# many codes toward the target and the band nearest the target interpolated from it.
BAND_SPAN = 2
# Band step as a fraction of the faster band's period. The dco_bands bench gave 2.0 to
# 6.5% a code over every band at tt (schematic), while a probe timed on a wrong edge
# reads half or twice a period and lands far outside these bounds.
BAND_STEP_MIN = 0.01
BAND_STEP_MAX = 0.2
MID_FINE = 128
# Plates still settling after a band change moved the frequency by about 0.7% between
# two fine probes at ss_hot, so the fine secant spans 64 codes (about 4%).
FINE_STEP = 64
# The window is taken again at a corrected code when the first one lands this many
# LSB away, as the plates were still settling at ss_hot.
RETRY_LSB = 2
# The correction takes its slope from the fine probe and the first window, where both
# lie this far apart. A band probe taken one cycle after a band change read 7% fast
# at tt, while the later probes in the same band had settled.
MIN_SLOPE_SPAN = 16
# The settling plates left the window up to 0.2% off 800 MHz at ss_hot even after the
# second window. A wider miss than this means the search itself went wrong.
FINE_TOLERANCE = 0.02

# Nominal runs also time both sides of the thermometer boundary. Fine 127 leaves
# node 7 one binary piece short, while 128 puts one piece of each unit on every node.
SYSTEMATIC_CODES = (127, 128)
WINDOW_CYCLES = 2
# largest change of a pair between the cycles of one window
SETTLED = 0.5e-12


# lanes, then the ring nodes that drive their buffers
WAVES = [f"v(p{k})" for k in range(LANES)] + [f"v(xip.n{k})" for k in range(LANES)]


class BenchError(RuntimeError):
    pass


# DECK
def code_sources(vdd):
    levels = code_levels(FIRST_BAND, MID_FINE)
    lines = []
    for name in LOGIC_OUTPUTS:
        if name == "dco_en":
            lines.append(f"vs_{name} l_{name} 0 {vdd:.4g}")
        elif name == "div_rstb":
            lines.append(f"vs_{name} l_{name} 0 PWL(0 0 {DIVIDER_RELEASE:.3e} 0 {DIVIDER_RELEASE + 0.1e-9:.3e} {vdd:.4g})")
        else:
            lines.append(f"vs_{name} l_{name} 0 {vdd * levels.get(name, 0):.4g}")
    buffers = [f"xlb_{name} l_{name} vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"
               for name in LOGIC_OUTPUTS]
    return "\n".join(lines + buffers)


def set_code(vdd):
    """Control lines that drive the logic side of the kit buffers from the vectors
    band_code and fine_code."""
    lines = ["let therm = floor(fine_code/16)", "let binary = fine_code - 16*therm"]
    for bit in range(5):
        lines.append(f"let level = {vdd:.4g}*(floor(band_code/{2 ** bit}) - 2*floor(band_code/{2 ** (bit + 1)}))")
        lines.append(f"alter vs_band{bit} dc = $&level")
    for unit in range(15):
        lines.append(f"let level = {vdd:.4g}*(therm gt {unit})")
        lines.append(f"alter vs_ft{unit} dc = $&level")
    for bit in range(4):
        lines.append(f"let level = {vdd:.4g}*(floor(binary/{2 ** bit}) - 2*floor(binary/{2 ** (bit + 1)}))")
        lines.append(f"alter vs_fb{bit} dc = $&level")
    return "\n".join(lines)


def run_to_edge(vdd, count, edge="rise", earliest="t_from"):
    """Control lines that run on until lane 0 has crossed mid-rail `count` times on
    the given edge ('rise' or 'cross') after t_from, polling every POLL from the
    time `earliest` (an expression), and leave the time in t_edge."""
    edge = f"meas tran t_edge when v(p0)={vdd / 2:.4g} {edge}={count} td=$&t_from"
    # A stop at an exact time is a breakpoint, which restarts the integration at
    # first order, so the run stops at the first step past each poll instead.
    return f"""let t_next = {earliest}
if t_next gt time[length(time)-1]
  delete all
  stop when time gt $&t_next
  resume
end
let t_edge = -1
{edge}
let polls = 0
while t_edge lt 0
  let polls = polls + 1
  if polls gt {POLLS}
    echo "ring_error lane 0 stopped rising after $&t_from s"
    quit 1
  end
  let t_next = time[length(time)-1] + {POLL:.3e}
  delete all
  stop when time gt $&t_next
  resume
  let t_edge = -1
  {edge}
end"""


def probe(vdd, label, settle=f"{SETTLE:.3e}"):
    """Apply band_code and fine_code, let them act for settle (an expression), then
    time one period of lane 0 from its next edge of either sense."""
    return f"""{set_code(vdd)}
let t_from = time[length(time)-1] + {settle}
{run_to_edge(vdd, 1, "cross")}
let t_first = t_edge
{run_to_edge(vdd, 3, "cross", "t_first + 0.5*period")}
let period = t_edge - t_first
echo "ring_probe {label} $&band_code $&fine_code $&t_first $&t_edge"
"""


def window(vdd, label):
    """Apply band_code and fine_code, let them act for one period, then keep the
    following whole cycles of lane 0 for the spacing."""
    return f"""{set_code(vdd)}
let t_from = time[length(time)-1] + period
{run_to_edge(vdd, 1)}
let t_first = t_edge
{run_to_edge(vdd, WINDOW_CYCLES + 1, earliest=f"t_first + {WINDOW_CYCLES - 0.5}*period")}
let period = (t_edge - t_first)/{WINDOW_CYCLES}
echo "ring_window {label} $&band_code $&fine_code $&t_first $&t_edge"
"""


def clip(name, low, high):
    return f"""if {name} lt {low}
  let {name} = {low}
end
if {name} gt {high}
  let {name} = {high}
end"""


def step_band(target):
    """Control lines that set band_code BAND_SPAN codes from band_first toward the target,
    or away from it where the range ends."""
    return f"""let band_code = band_first + {BAND_SPAN}
if period_first gt {target:.6e}
  let band_code = band_first - {BAND_SPAN}
end
if band_code lt 0
  let band_code = band_first + {BAND_SPAN}
end
if band_code gt 31
  let band_code = band_first - {BAND_SPAN}
end"""


def nearest_band(target, first, second):
    """Control lines that set band_code to the band nearest the target period on the line
    through two timed bands, each given as the names of its band and period vectors. A pair
    whose band step is out of bounds stops the run with a ring_error."""
    (band_a, period_a), (band_b, period_b) = first, second
    return f"""let band_span = {band_b} - {band_a}
let period_low = {period_a}
if {band_b} lt {band_a}
  let period_low = {period_b}
end
let step_fraction = 0
if band_span ne 0 & period_low gt 0
  let step_fraction = ({period_b} - {period_a})/band_span/period_low
end
if not (step_fraction ge {BAND_STEP_MIN} & step_fraction le {BAND_STEP_MAX})
  echo "ring_error band $&{band_b} timed at $&{period_b} s and band $&{band_a} at $&{period_a} s give a band step out of bounds"
  quit 1
end
let band_code = floor({band_a} + ({target:.6e} - {period_a})/(step_fraction*period_low) + 0.5)
{clip("band_code", 0, 31)}"""


def control(vdd, nominal, waves):
    target = 1 / TARGET_HZ
    # The band comes from secants through bands timed at fine 128, since the period is
    # nearly affine in the band's capacitance. The first secant runs through the start
    # band and a band BAND_SPAN away, and the second through the band it gives and that
    # second band, so that the last band probed holds the result. The fine code then
    # comes from a secant through fine 128 and a code FINE_STEP away toward the target,
    # both timed in that band. Every probe times one period in the same transient, the
    # codes changing under a running ring, so the start-up is paid once.
    parts = [f"""set num_threads=1
set wr_singlescale
set wr_vecnames
let band_code = {FIRST_BAND}
let fine_code = {MID_FINE}
{set_code(vdd)}
delete all
let t_next = {START_AFTER:.3e}
stop when time gt $&t_next
tran {STEP:.4e} {RUN_LIMIT:.4e} 0 {STEP:.4e}
let t_from = {START_AFTER:.3e}
{run_to_edge(vdd, 1)}
let t_first = t_edge
{run_to_edge(vdd, 2)}
let period = t_edge - t_first
let previous = 0
let starts = 0
while abs(period - previous) gt {START_AGREEMENT}*period
  let starts = starts + 1
  if starts gt 8
    echo "ring_error the ring did not settle after its start"
    quit 1
  end
  let previous = period
  let t_from = t_edge - {STEP:.4e}
  let t_first = t_edge
{run_to_edge(vdd, 2)}
  let period = t_edge - t_first
end
echo "ring_probe start $&band_code $&fine_code $&t_first $&t_edge"
let band_first = band_code
let period_first = period
{step_band(target)}
{probe(vdd, "step")}
let band_second = band_code
let period_second = period
{nearest_band(target, ("band_first", "period_first"), ("band_second", "period_second"))}
if band_code ne band_second
{probe(vdd, "band")}
let band_guess = band_code
let period_guess = period
{nearest_band(target, ("band_second", "period_second"), ("band_guess", "period_guess"))}
if band_code ne band_guess
{probe(vdd, "band")}
end
end
let period_mid = period
let fine_code = {MID_FINE + FINE_STEP}
if period_mid gt {target:.6e}
  let fine_code = {MID_FINE - FINE_STEP}
end
{probe(vdd, "fine", f"{FINE_SETTLE:.3e}")}
let period_fine = period
let fine_probe = fine_code
let slope = (period - period_mid)/(fine_code - {MID_FINE})
let fine_code = floor({MID_FINE} + ({target:.6e} - period_mid)/slope + 0.5)
{clip("fine_code", 0, 255)}
{window(vdd, "trial")}
let fine_trial = fine_code
if abs(fine_probe - fine_trial) ge {MIN_SLOPE_SPAN}
  let slope = (period_fine - period)/(fine_probe - fine_trial)
end
let fine_code = floor(fine_code + ({target:.6e} - period)/slope + 0.5)
{clip("fine_code", 0, 255)}
if abs(fine_code - fine_trial) ge {RETRY_LSB}
{window(vdd, "nearest")}
else
let fine_code = fine_trial
echo "ring_window nearest $&band_code $&fine_code $&t_first $&t_edge"
end"""]
    if nominal:
        for code in reversed(SYSTEMATIC_CODES):
            parts.append(f"let fine_code = {code}\n{window(vdd, f'fine{code}')}")
    # The last edge must complete its swing, or it will not count as an edge.
    parts.append(f"""let t_next = time[length(time)-1] + {FINISH:.3e}
delete all
stop when time gt $&t_next
resume
wrdata {waves} {' '.join(WAVES)}
echo ring_done""")
    return "\n".join(parts)


def write_deck(path, setup, nominal, waves):
    vdd = setup["vdd"]
    lanes = "\n".join(f"cl{k} p{k} vss {LANE_LOAD}" for k in range(LANES))
    start = " ".join(f"v(xip.n{k})={0 if k < LANES // 2 else vdd:.4g}" for k in range(LANES))
    deck = f"""riedge lane phase spacing
.include {setup['header']}
.include {setup['netlist']}
.include {setup['kit_cells']}
.include {ROOT}/spice/riedge_analog.spice
* Source stepping finds the operating point in about 300 iterations, gmin stepping in 1800.
.options method=trap klu gminsteps=0

* SUPPLIES
vdd vdd 0 {{vdd}}
vdd_logic vdd_logic 0 {{vdd}}
vss vss 0 0

* CODES FROM THE LOGIC
{code_sources(vdd)}

* QUIET REFERENCE
vref ref_source 0 0
rref ref_source ref_in {REF_SOURCE_OHMS}

* START
* The ring starts from a snapshot of its running state (n0 about to rise) with dco_en
* high, so it oscillates at once instead of growing for 4 to 8 ns from its balanced state.
.ic {start}

* IP AND LANE LOADS
xip vdd vss ref_in {' '.join(LOGIC_OUTPUTS)} refclk early div_clk {' '.join(f'p{k}' for k in range(LANES))} riedge_analog
{lanes}

.control
{control(vdd, nominal, waves)}
.endc
.end
"""
    pathlib.Path(path).write_text(deck)


# LOG
def parse_log(text):
    """Probes and windows that the deck's search echoes, as
    {"probes": [(label, band, fine, t_first, t_last)], "windows": {label: (band, fine, t_first, t_last)}}."""
    probes, windows, done = [], {}, False
    for line in text.splitlines():
        # ngspice's progress lines carry no line end, so a report can follow one
        match = re.search(r"\bring_\w+.*", line)
        if not match:
            continue
        words = match.group(0).split()
        if words[0] == "ring_error":
            raise BenchError(" ".join(words[1:]))
        if words[0] == "ring_done":
            done = True
        if words[0] not in ("ring_probe", "ring_window"):
            continue
        if len(words) != 6:
            raise BenchError(f"garbled line: {line!r}")
        try:
            band, fine = (float(word) for word in words[2:4])
            t_first, t_last = (float(word) for word in words[4:6])
        except ValueError:
            raise BenchError(f"garbled line: {line!r}") from None
        if band != int(band) or fine != int(fine) or not (0 <= band <= 31 and 0 <= fine <= 255):
            raise BenchError(f"code out of range: {line!r}")
        if not t_last > t_first > 0:
            raise BenchError(f"edge times out of order: {line!r}")
        row = (int(band), int(fine), t_first, t_last)
        if words[0] == "ring_probe":
            probes.append((words[1],) + row)
        elif words[1] in windows:
            raise BenchError(f"window {words[1]} reported twice")
        else:
            windows[words[1]] = row
    if not done:
        raise BenchError("the deck stopped before it wrote its waveforms")
    if not probes or "nearest" not in windows:
        raise BenchError("no probe or no window at the nearest code")
    return {"probes": probes, "windows": windows}


# FIGURES
def window_spacing(time, lanes, vdd, span):
    """Pair errors (s) and mean frequency (Hz) over the whole cycles of lane 0 in span."""
    edges = [measure.crossings(time, lanes[k], vdd / 2, "rise") for k in range(LANES)]
    errors, periods = measure.phase_spacing(edges, span[0] - STEP, span[1] + STEP)
    if periods.size != WINDOW_CYCLES:
        raise BenchError(f"{periods.size} cycles of lane 0 in a window of {WINDOW_CYCLES}")
    spread = np.ptp(errors, axis=0).max()
    if spread > SETTLED:
        raise BenchError(f"a pair moved by {spread * 1e12:.2f} ps between the cycles of a window, so the ring had not settled")
    return errors.mean(axis=0), 1 / np.mean(periods)


def node_span(time, node, vdd, span):
    """The edges of ring node 0 that drive the lane edges bounding span."""
    edges = measure.crossings(time, node, vdd / 2, "rise")
    bounds = []
    for edge in span:
        before = edges[edges <= edge]
        if before.size == 0 or not 0 < edge - before[-1] < 0.5 / TARGET_HZ:
            raise BenchError(f"no ring node edge within half a period before the lane edge at {edge:.6g} s")
        bounds.append(before[-1])
    return bounds


def spacing_figure(errors):
    """The worst pair's error in ps, as a magnitude.

    The row's 3 sigma is taken about the mean under a lone maximum, so a signed
    figure would let a large early pair pass by its sign, while the mean of the
    magnitude carries the systematic part into the figure."""
    pair, error = measure.worst_pair(errors)
    return abs(error) * 1e12, pair, error * 1e12


def fine_lsb(probes, band):
    """Relative frequency step of one fine code, from the two fine probes in the band."""
    inside = [(fine, 1 / (t_last - t_first)) for label, b, fine, t_first, t_last in probes
              if b == band and label in ("step", "band", "fine")]
    codes = {fine: frequency for fine, frequency in inside}
    if len(codes) < 2:
        raise BenchError(f"fewer than two fine codes were timed in band {band}")
    (low, f_low), (high, f_high) = sorted(codes.items())[:1] + sorted(codes.items())[-1:]
    if not f_low > f_high:
        raise BenchError(f"fine {high} is not slower than fine {low} in band {band}")
    return (f_low - f_high) / (high - low) / TARGET_HZ


# DRIVER
def setup_from(arguments):
    if not (arguments.dir and arguments.header and arguments.netlist):
        raise BenchError("no run folder, corner header or cell netlist: run under signoff or give --dir, --header and --netlist")
    workdir = pathlib.Path(arguments.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(arguments.header).read_text())
    if not found:
        raise BenchError(f"no vdd parameter in {arguments.header}")
    kit_cells = workdir / "kit_cells.spice"
    kit_cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    return workdir, {"header": arguments.header, "netlist": arguments.netlist, "kit_cells": kit_cells,
                     "vdd": float(found[-1])}


def run_ngspice(deck, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(log.with_suffix(".err"), "w") as err:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=err, cwd=deck.parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    both = text + log.with_suffix(".err").read_text(errors="replace")
    if "ring_error" in both:
        parse_log(both)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    if re.search(r"(?m)^\s*(Error|ERROR)\b(?!: measure)|PPerror|Timestep too small|simulation\(s\) aborted", both):
        raise BenchError(f"ngspice reported an error on {deck}, see {log}")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adjacent lane spacing at the code nearest 800 MHz")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--nominal", action="store_true",
                        help="also time fine 127 and 128 (the default where $SIGNOFF_SEED is empty)")
    arguments = parser.parse_args(argv)
    workdir, setup = setup_from(arguments)
    vdd = setup["vdd"]
    nominal = arguments.nominal or not os.environ.get("SIGNOFF_SEED")

    deck, waves = workdir / "ring.sp", workdir / "ring_lanes.txt"
    write_deck(deck, setup, nominal, waves)
    text, cpu = run_ngspice(deck, workdir / "ring.log")
    found = parse_log(text)
    time, signals = measure.read_wrdata(waves, WAVES)
    lanes = [signals[name] for name in WAVES[:LANES]]
    nodes = [signals[name] for name in WAVES[LANES:]]
    for label, band, fine, t_first, t_last in found["probes"]:
        print(f"probe {label}: band {band}, fine {fine}, {1e-6 / (t_last - t_first):.2f} MHz")

    # nearest code
    band, fine, *span = found["windows"]["nearest"]
    errors, frequency = window_spacing(time, lanes, vdd, span)
    if abs(frequency / TARGET_HZ - 1) > FINE_TOLERANCE:
        raise BenchError(f"the search ended at {frequency / 1e6:.2f} MHz, over {FINE_TOLERANCE:.1%} from the target")
    lsb = fine_lsb(found["probes"], band)
    figure, pair, signed = spacing_figure(errors)
    figures = {"band": band, "fine": fine, "frequency_mhz": frequency / 1e6, "fine_lsb_pct": lsb * 100,
               "frequency_error_pct": (frequency / TARGET_HZ - 1) * 100}
    figures |= {f"pair{k}_error_ps": errors[k] * 1e12 for k in range(LANES)}
    figures |= {"worst_pair": pair, "worst_pair_signed_ps": signed, "spacing_error_ps": figure}

    # the ring's own share, at the buffer inputs
    node_errors, _ = window_spacing(time, nodes, vdd, node_span(time, nodes[0], vdd, span))
    figures |= {f"node_pair{k}_error_ps": node_errors[k] * 1e12 for k in range(LANES)}
    figures["node_spacing_error_ps"] = spacing_figure(node_errors)[0]

    # thermometer boundary, nominal run only
    if nominal:
        for code in SYSTEMATIC_CODES:
            if f"fine{code}" not in found["windows"]:
                raise BenchError(f"no window at fine {code}")
            _, _, *span = found["windows"][f"fine{code}"]
            errors, frequency = window_spacing(time, lanes, vdd, span)
            value, pair, _ = spacing_figure(errors)
            figures |= {f"systematic_{code}_ps": value, f"systematic_{code}_pair": pair,
                        f"systematic_{code}_mhz": frequency / 1e6}
        figures["systematic_error_ps"] = max(figures[f"systematic_{code}_ps"] for code in SYSTEMATIC_CODES)

    figures |= {"time_steps": time.size, "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
