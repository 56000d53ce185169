"""Model bench at one corner: block runs, the edge model fitted to them, cold start through the
logic under cocotb, drift after lock, and the random-jitter estimate."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from riedge import dco_bands, measure, model
from riedge.loop_bench import kit_cell

ROOT = pathlib.Path(__file__).resolve().parent.parent

LINES = (["bias_en", "dco_en"] + [f"band{i}" for i in range(5)] + [f"ft{i}" for i in range(15)]
         + [f"fb{i}" for i in range(4)] + ["ratio0", "ratio1", "div_rstb"])
LANE_LOAD = "50f"
LINE_EDGE = 50e-12
MAX_STEP = 25e-12          # 50 steps a ring cycle at 800 MHz
SUPPLY_LOW, SUPPLY_HIGH = 1.71, 1.89
TEMP_LOW, TEMP_HIGH = -40.0, 125.0

# Ring walks: every code is held for STEP and measured over its last MEASURE. A band is held
# for two periods of an estimate of its period after the ring has settled. The estimate is
# the tt schematic's period (0.9 ns at band 0 plus 62 ps a band) scaled by a short run at the
# start band, with a margin for bands that scale less than the start band, and never above
# the 1.55 times that ss_hot needs. A whole-top run costs about 1.7 CPU s a ring cycle at tt,
# so every cycle of the walk counts.
START_BAND = 16
ENABLE_TIME = 1e-9
START_CYCLES = 6           # three rate windows, so a start within two reference cycles can be shown
START_HOLD = ENABLE_TIME + START_CYCLES * model.REF_PERIOD + 2e-9
STEP = 5.5e-9
MEASURE = 3.5e-9
BAND_SETTLE = 2e-9
RETURN_BAND = 0
RETURN_PERIODS = 10        # the walk's first and last band, long enough to show a drift of 0.02 LSB a cycle
SPEED_RUN = 8e-9
SPEED_FROM = 2e-9
HOLD_MARGIN = 1.3
HOLD_MOST = 1.55


def tt_band_period(band):
    return 0.9e-9 + 62e-12 * band


def band_period_estimate(band, scale):
    return min(HOLD_MARGIN * scale, HOLD_MOST) * tt_band_period(band)


RELEASE_TIME = 12e-9       # the divider's reset needs four clock cycles with the ring running
FINE_POINTS = (0, 64, 192, 255)

# Settled code runs start from a running snapshot, hold each code a whole reference cycle
# before measuring, and return to their first code to show the drift that is left.
TEMP_RUN = 20e-9
SETTLE = model.REF_PERIOD
SUPPLY_HOLD = 2 * model.REF_PERIOD
STATIC_CYCLES = 4          # the dither's static codes, measured over their last three cycles
STEP_CODE = 192
STEP_CYCLES = 10
STEP_SETTLED = 3           # last cycles of the step record taken as the new code's settled frequency
DITHER_FRACTIONS = {"half": (1, 2, 4), "quarter": (1, 4, 4), "sixteenth": (1, 16, 16)}   # (numerator, denominator, cycles)
RECORD_MARGIN = 4e-9       # the code holds this long past a record, over a period of band 24 at ss_hot
LOOKBACK = 10e-9           # the settled code's edges before a record, over three periods of band 24 at ss_hot
WALK_DRIFT_LIMIT_LSB = 0.02
EFFECT_LIMIT_LSB = 0.05

# Band changes: each kind both ways from a running snapshot, three reference cycles each, the
# last two of which give the new band's settled frequency.
TRANSIENT_CYCLES = 3
TRANSIENT_SETTLED = 2
HOP_START_BAND = 16
HOP_SEQUENCE = (("down_bit4", 15), ("up_bit4", 16), ("up_ordinary", 17), ("down_ordinary", 16),
                (None, 24), ("down_bit3", 23), ("up_bit3", 24))

# Sampler sweeps
REF_PERIOD = model.REF_PERIOD
REF_EDGE = 150e-12
REF_SOURCE_OHMS = 200
SAMPLER_WAIT = 150e-9
COARSE_OFFSETS = np.arange(-400e-12, 601e-12, 25e-12)
FINE_SPAN = 15e-12         # the coarse threshold is known to half of the coarse step
FINE_STEP = 1e-12
BRACKET_POINTS = 3         # fine points at the pins on either side of the threshold
BRACKET_GAP = 1.5 * FINE_STEP

# The latch outputs of two sweep points either side of the threshold part with a time constant
# of 26 ps at tt, 35 ps at ss_hot and 19.8 ps at ff_cold. The trapezoidal rule turns a growing
# mode's sign once the step passes twice its time constant, and a 50 ps limit let the decision
# through in 30 to 40 ps steps, so the sweeps run at a fifth of the shortest time constant.
# Every corner measures its own and fails where the step is coarser than a quarter of it.
SAMPLER_STEP = 4e-12
REGENERATION_STEPS = 4
REGENERATION_LOW, REGENERATION_HIGH = 0.01, 0.3   # V, parting of the latch outputs fitted
REGENERATION_POINTS = 8
LATCH = ("xsamp.o1", "xsamp.o2")

WAVES = ["p0", "div_clk", "div_rstb", "dco_en", "bias_en", "xip.vbn"]
SAMPLER_WAVES = ["ref_in", "div", "early", "vbn", *LATCH]


class BenchError(RuntimeError):
    pass


# CODES AND SUPPLIES
def line_levels(settings):
    """Logic levels of every control line for band, fine, ratio and the enables."""
    fine, band = settings["fine"], settings["band"]
    levels = {"bias_en": settings["bias_en"], "dco_en": settings["dco_en"], "div_rstb": settings["div_rstb"]}
    for bit in range(5):
        levels[f"band{bit}"] = (band >> bit) & 1
    for unit in range(15):
        levels[f"ft{unit}"] = int(unit < fine // 16)
    for bit in range(4):
        levels[f"fb{bit}"] = ((fine % 16) >> bit) & 1
    code = {6: 0, 7: 1, 8: 2}[settings["ratio"]]
    levels["ratio0"], levels["ratio1"] = code & 1, code >> 1
    return levels


def pwl(points):
    text = " ".join(f"{time:.6e} {value:.5g}" for time, value in points)
    return f"PWL({text})"


def walk_sources(segments):
    """PWL sources and kit buffers for a list of (start time, settings) segments."""
    supply = []
    lines = {name: [] for name in LINES}
    for index, (start, settings) in enumerate(segments):
        levels = line_levels(settings)
        vdd = settings["vdd"]
        if index == 0:
            supply.append((0.0, vdd))
            for name in LINES:
                lines[name].append((0.0, levels[name] * vdd))
            continue
        supply += [(start, supply[-1][1]), (start + 1e-9, vdd)]
        for name in LINES:
            previous = lines[name][-1][1]
            level = levels[name] * vdd
            if (previous > 0) != (level > 0) or level != previous:
                lines[name] += [(start, previous), (start + LINE_EDGE, level)]
    text = [f"vdd vdd 0 {pwl(supply)}", f"vdd_logic vdd_logic 0 {pwl(supply)}", "vss vss 0 0"]
    for name in LINES:
        text.append(f"vs_{name} l_{name} 0 {pwl(lines[name])}")
        text.append(f"xlb_{name} l_{name} vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(text)


def deck_head(setup, title):
    # Gmin stepping never finds the whole top's operating point at -40 C, where it spent 14 s
    # before source stepping or the transient op took over, so it is skipped.
    return "\n".join([f"riedge model: {title}", f".include {setup['header']}", f".include {setup['netlist']}",
                      f".include {setup['kit_cells']}", ".options method=trap klu gminsteps=0"])


def control_block(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines,
                      "quit", ".endc", ".end"])


def wrdata(path, names):
    return f"wrdata {path} " + " ".join(f"v({name})" for name in names)


def top_deck(setup, title, segments, analyses, initial="", names=WAVES):
    """The analog top with codes walked through the kit buffers. analyses: (stop, uic, temp, waves).
    initial: a .ic line, if any."""
    lanes = "\n".join(f"cl{k} p{k} vss {LANE_LOAD}" for k in range(8))
    control = []
    for stop, uic, temp, waves in analyses:
        control.append(f"option temp={temp:g}")
        control.append(f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}{' uic' if uic else ''}")
        control.append(wrdata(waves, names))
        control.append("destroy all")
    return f"""{deck_head(setup, title)}
.include {ROOT}/spice/riedge_analog.spice

* SUPPLIES AND CODES
{walk_sources(segments)}

* IP WITH A QUIET REFERENCE AND ITS LANE LOADS
vref ref_source 0 0
rref ref_source ref_in {REF_SOURCE_OHMS}
xip vdd vss ref_in {' '.join(LINES)} refclk early div_clk p0 p1 p2 p3 p4 p5 p6 p7 riedge_analog
{lanes}
{initial}

{control_block(control)}
"""


def sampler_stop(offsets):
    return SAMPLER_WAIT + (len(offsets) + 1) * REF_PERIOD


def sampler_deck(setup, offsets, waves, step=SAMPLER_STEP, names=SAMPLER_WAVES):
    """Bias and sampler with the reference through its source resistance and div from a kit
    buffer. Reference edge k rises at SAMPLER_WAIT + k T, and div rises offsets[k] later."""
    vdd = setup["vdd"]
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = SAMPLER_WAIT + k * REF_PERIOD
        ref += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + REF_PERIOD / 2, vdd),
                (rise + REF_PERIOD / 2 + REF_EDGE, 0.0)]
        div += [(rise + offset, 0.0), (rise + offset + LINE_EDGE, vdd), (rise + offset + REF_PERIOD / 2, vdd),
                (rise + offset + REF_PERIOD / 2 + LINE_EDGE, 0.0)]
    stop = sampler_stop(offsets)
    return f"""{deck_head(setup, "sampler offset and aperture")}

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd:.5g}
vss vss 0 0
vs_en l_en 0 PWL(0 0 1n 0 1.05n {vdd:.5g})
xlb_en l_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* REFERENCE AND DIVIDER OUTPUT
vref ref_source 0 {pwl(ref)}
rref ref_source ref_in {REF_SOURCE_OHMS}
vs_div l_div 0 {pwl(div)}
xlb_div l_div vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* SAMPLER, BIAS AND THE LOGIC'S INPUT PINS
xbias vdd vss en vbn bias
xsamp vdd vss ref_in div vbn refclk early sampler
xload_clk refclk vss vss vdd vdd refclk_load sky130_fd_sc_hd__buf_2
xload_early early vss vss vdd vdd early_load sky130_fd_sc_hd__buf_2

{control_block([f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", wrdata(waves, names)])}
"""


DIVIDER_SEGMENT = 34e-9
DIVIDER_RELEASE = 8e-9
DIVIDER_WAVES = ["clk", "div", "rstb"]


def divider_deck(setup, waves):
    """The divider clocked at 800 MHz from a kit buffer and released at ratios 8, 7 and 6 in
    turn, loaded by the sampler's div input and a logic pin."""
    vdd = setup["vdd"]
    period = 1 / 800e6
    stop = 3 * DIVIDER_SEGMENT
    clock = [(0.0, 0.0)]
    time = 0.5e-9
    while time < stop:
        clock += [(time, 0.0), (time + LINE_EDGE, vdd), (time + period / 2, vdd), (time + period / 2 + LINE_EDGE, 0.0)]
        time += period
    rstb, ratio0, ratio1 = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd)]
    for index, ratio in enumerate((8, 7, 6)):
        start = index * DIVIDER_SEGMENT
        code = {6: 0, 7: 1, 8: 2}[ratio]
        if index:
            rstb += [(start, vdd), (start + LINE_EDGE, 0.0)]
            ratio0 += [(start, ratio0[-1][1]), (start + LINE_EDGE, vdd * (code & 1))]
            ratio1 += [(start, ratio1[-1][1]), (start + LINE_EDGE, vdd * (code >> 1))]
        rstb += [(start + DIVIDER_RELEASE, 0.0), (start + DIVIDER_RELEASE + LINE_EDGE, vdd)]
    return f"""{deck_head(setup, "divider at each ratio")}

* SUPPLIES
vdd vdd 0 {vdd:.5g}
vss vss 0 0

* CLOCK AND CONTROL LINES THROUGH KIT BUFFERS
vs_clk l_clk 0 {pwl(clock)}
xlb_clk l_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vs_rstb l_rstb 0 {pwl(rstb)}
xlb_rstb l_rstb vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
vs_ratio0 l_ratio0 0 {pwl(ratio0)}
xlb_ratio0 l_ratio0 vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_2
vs_ratio1 l_ratio1 0 {pwl(ratio1)}
xlb_ratio1 l_ratio1 vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_2

* DIVIDER WITH THE SAMPLER AND A LOGIC PIN AS ITS LOAD
xdiv vdd vss clk ratio0 ratio1 rstb div divider
vs_en l_en 0 {vdd:.5g}
xlb_en l_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd vss en vbn bias
vref ref_in 0 0
xsamp vdd vss ref_in div vbn refclk early sampler
xload_div div vss vss vdd vdd div_load sky130_fd_sc_hd__buf_2

{control_block([f"tran 10p {stop:.6e} 0 20p", wrdata(waves, DIVIDER_WAVES)])}
"""


# RUNS
def run_deck(deck_path, text):
    """One ngspice run; returns its CPU seconds."""
    deck_path = pathlib.Path(deck_path)
    deck_path.write_text(text)
    log = deck_path.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=deck_path.parent)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted|timestep too small",
                                            output, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path}, see {log}")
    seconds = usage.ru_utime + usage.ru_stime
    print(f"# {deck_path.stem}: {seconds:.1f} CPU s")
    return seconds


# WALKS
def settings(**changes):
    base = {"band": START_BAND, "fine": model.FINE_CENTRE, "ratio": 8, "bias_en": 0, "dco_en": 0, "div_rstb": 0}
    base.update(changes)
    return base


def snapshot(vdd):
    """A running state of the ring (n0 about to rise), so that it oscillates at once."""
    return ".ic " + " ".join(f"v(xip.n{k})={0 if k < 4 else vdd:.4g}" for k in range(8))


def speed_deck(setup, waves):
    """The ring at the start band from a snapshot of its running state."""
    vdd = setup["vdd"]
    return top_deck(setup, "ring speed at the start band", [(0.0, settings(vdd=vdd, bias_en=1, dco_en=1))],
                    [(SPEED_RUN, False, setup["temp"], waves)], initial=snapshot(vdd))


def walk_scale(time, signals, vdd):
    """The start band's period over the tt schematic's, from the speed run."""
    try:
        edges = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    except measure.MeasurementError as error:
        raise BenchError(f"speed run: {error}") from None
    edges = edges[edges >= SPEED_FROM]
    if len(edges) < 2:
        raise BenchError("the ring gave fewer than two edges in the speed run")
    return float(np.mean(np.diff(edges))) / tt_band_period(START_BAND)


def band_walk(vdd, scale):
    """From discharged nodes: bias and ring enabled at band 16 and held while they start, then
    every band at fine 128 and band 0 again. Returns the segments, the window of every band,
    the return window and the stop."""
    segments = [(0.0, settings(vdd=vdd)),
                (ENABLE_TIME, settings(vdd=vdd, bias_en=1, dco_en=1)),
                (RELEASE_TIME, settings(vdd=vdd, bias_en=1, dco_en=1, div_rstb=1))]
    windows = []
    start = START_HOLD
    bands = list(range(model.BANDS)) + [RETURN_BAND]
    for index, band in enumerate(bands):
        segments.append((start, settings(vdd=vdd, band=band, bias_en=1, dco_en=1, div_rstb=1)))
        periods = RETURN_PERIODS if index in (0, len(bands) - 1) else 2
        stop = start + BAND_SETTLE + periods * band_period_estimate(band, scale)
        windows.append((start + BAND_SETTLE, stop))
        start = stop
    return segments, windows[:-1], windows[-1], start


def dither_codes(numerator, denominator, cycles, base=model.FINE_CENTRE):
    """Fine code of each reference cycle under a first-order accumulator from zero."""
    codes, accumulator = [], 0
    for _ in range(cycles):
        accumulator += numerator
        carry = accumulator >= denominator
        accumulator -= denominator * carry
        codes.append(base + int(carry))
    return codes


def code_walk(vdd, band):
    """At one band, from a running snapshot: the centre code, the code above it, the dither at
    each fraction and the centre again, then a fine step held ten reference cycles, the other
    fine codes and the supply's ends. Every code change falls on a reference-cycle boundary.
    Returns the segments, the static windows, the records and the stop."""
    on = {"band": band, "bias_en": 1, "dco_en": 1}
    period = model.REF_PERIOD
    segments = [(0.0, settings(vdd=vdd, **on))]
    windows = {"centre": (SETTLE, 2 * period)}
    records = {}
    time = 2 * period
    segments.append((time, settings(vdd=vdd, fine=model.FINE_CENTRE + 1, **on)))
    windows["above"] = (time + SETTLE, time + STATIC_CYCLES * period)
    time += STATIC_CYCLES * period
    for name, (numerator, denominator, cycles) in DITHER_FRACTIONS.items():
        records[name] = (time, cycles)
        for code in dither_codes(numerator, denominator, cycles):
            segments.append((time, settings(vdd=vdd, fine=code, **on)))
            time += period
    segments.append((time, settings(vdd=vdd, **on)))
    windows["return"] = (time + SETTLE, time + STATIC_CYCLES * period)
    time += STATIC_CYCLES * period

    segments.append((time, settings(vdd=vdd, fine=STEP_CODE, **on)))
    records["step"] = (time, STEP_CYCLES)
    time += STEP_CYCLES * period
    windows[f"fine{STEP_CODE}"] = (time - STEP_SETTLED * period, time)
    time += RECORD_MARGIN
    for fine in FINE_POINTS:
        if fine == STEP_CODE:
            continue
        segments.append((time, settings(vdd=vdd, fine=fine, **on)))
        windows[f"fine{fine}"] = (time + STEP - MEASURE, time + STEP)
        time += STEP
    for name, supply in (("low", SUPPLY_LOW), ("high", SUPPLY_HIGH)):
        segments.append((time, settings(vdd=supply, **on)))
        windows[f"supply_{name}"] = (time + SUPPLY_HOLD - period, time + SUPPLY_HOLD)
        time += SUPPLY_HOLD
    return segments, windows, records, time


def hop_walk(vdd):
    """Band changes of every kind both ways at fine 128, from a running snapshot. Returns the
    segments, the records {kind: (start, before, after)}, the windows of the start band at the
    start and on its return, and the stop."""
    on = {"bias_en": 1, "dco_en": 1}
    period = model.REF_PERIOD
    segments = [(0.0, settings(vdd=vdd, band=HOP_START_BAND, **on))]
    first = (SETTLE, 3 * period)
    time, band, records, back = 3 * period, HOP_START_BAND, {}, None
    for kind, after in HOP_SEQUENCE:
        segments.append((time, settings(vdd=vdd, band=after, **on)))
        if kind is None:
            time += 2 * period
        else:
            records[kind] = (time, band, after)
            time += TRANSIENT_CYCLES * period
            if kind == "down_ordinary":
                back = (time - TRANSIENT_SETTLED * period, time)
            time += RECORD_MARGIN
        band = after
    return segments, records, (first, back), time


# FITTING
def ring_frequency(time, signals, vdd, window, label):
    """Mean frequency over a window from a straight line through its rising edges, which averages
    the edges' rounding to the time step better than the first and last edge alone."""
    edges = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < 2:
        raise BenchError(f"fewer than two ring edges in {label}")
    period = np.polyfit(np.arange(len(edges), dtype=float), edges, 1)[0] if len(edges) > 2 else edges[1] - edges[0]
    return 1 / period


def ring_phase(edges, times):
    """Ring cycles counted from the first edge at each time, interpolated between rising edges."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("ring edges missing, not finite or out of order")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise BenchError(f"ring edges cover {edges[0]:.4e} to {edges[-1]:.4e} s, not {times.min():.4e} to "
                         f"{times.max():.4e} s")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def phase_before(edges, time, lookback=LOOKBACK):
    """The ring's phase at time from a straight line through its edges over the lookback before it."""
    edges = np.asarray(edges, dtype=float)
    inside = np.flatnonzero((edges >= time - lookback) & (edges < time))
    if len(inside) < 3:
        raise BenchError(f"{len(inside)} ring edges in the {lookback:.3g} s before {time:.4e} s, 3 needed")
    slope, intercept = np.polyfit(edges[inside], inside.astype(float), 1)
    return slope * time + intercept


def cycle_errors(edges, start, cycles, settled, period=model.REF_PERIOD):
    """Fractional frequency error of each reference cycle from start against the mean frequency
    of the last `settled` cycles. The errors' sum times the period is the phase that an
    immediate change would gain over the record.

    The phase at start is extrapolated from the settled code before it, because a ring period
    that straddles the change would otherwise be split as if its frequency were constant. The
    code must hold past the record's end for the same reason."""
    if not 0 < settled < cycles:
        raise BenchError(f"{settled} settled cycles of {cycles}")
    bounds = start + period * np.arange(cycles + 1)
    phase = ring_phase(edges, bounds)
    phase[0] = phase_before(edges, start)
    per_cycle = np.diff(phase)
    counts = np.histogram(edges, bounds)[0]
    if np.any(counts < 2):
        raise BenchError(f"the ring stopped inside a record: {counts.tolist()} edges a reference cycle")
    final = per_cycle[-settled:].mean()
    return per_cycle / final - 1


def mean_frequency(edges, start, stop):
    phase = ring_phase(edges, [start, stop])
    return float(phase[1] - phase[0]) / (stop - start)


def walk_drift(first_hz, return_hz, lsb_hz, cycles):
    """Drift between a code's first and return measurement in fine LSB a reference cycle."""
    if not lsb_hz > 0 or not cycles > 0 or not (first_hz > 0 and return_hz > 0):
        raise BenchError("walk drift needs two frequencies, a positive LSB and a positive span")
    return abs(return_hz - first_hz) / lsb_hz / cycles


def dither_error(dithered_hz, low_hz, high_hz, fraction):
    """Mean frequency under the dither less the static codes' mean, in LSB of the two codes.
    low_hz is the base code's frequency and high_hz that of the code above, which runs slower."""
    if not 0 < fraction < 1 or not low_hz > high_hz > 0:
        raise BenchError("the dither needs a fraction inside (0, 1) and the code above slower than the base")
    expected = (1 - fraction) * low_hz + fraction * high_hz
    return (dithered_hz - expected) / (low_hz - high_hz)


def one_crossing(time, signal, level, edge, label, after=0.0):
    found = measure.crossings(time, signal, level, edge)
    found = found[found > after]
    if not len(found):
        raise BenchError(f"no {edge} of {label}")
    return float(found[0])


def divider_figures(time, signals, vdd, window, ratio, label):
    """Clock edges from release to the first divider edge, high cycles and delay, for one ratio.
    signals: clk (the ring's phase or the divider's clock), div and rstb."""
    release = one_crossing(time, signals["rstb"], vdd / 2, "rise", f"rstb in {label}", window[0] - 1e-9)
    ring = measure.crossings(time, signals["clk"], vdd / 2, "rise")
    rises = measure.crossings(time, signals["div"], vdd / 2, "rise")
    falls = measure.crossings(time, signals["div"], vdd / 2, "fall")
    rises = rises[(rises > release) & (rises < window[1])]
    if len(rises) < 3:
        raise BenchError(f"the divider gave fewer than three edges in {label}")
    counts = [int(np.sum((ring > a) & (ring < b))) for a, b in zip(rises[:-1], rises[1:])]
    if any(count != ratio for count in counts):
        raise BenchError(f"the divider counted {counts} ring edges at ratio {ratio} in {label}")
    delays = [rise - ring[ring < rise][-1] for rise in rises]
    delay = float(np.median(delays))
    # The high time in clock periods, rounded, because the falling delay differs from the rising
    # one. Each divider cycle gives its own clock period, since the band walk changes band
    # inside the window.
    highs = [round((falls[falls > rise][0] - rise) * ratio / (after - rise)) for rise, after in zip(rises[:-1], rises[1:])]
    return {"first": int(np.sum((ring > release) & (ring < rises[0]))), "high": int(np.median(highs)),
            "delay": delay}


def start_times(time, signals, vdd, stop):
    """Bias and ring start after their enables, from discharged nodes."""
    bias_on = one_crossing(time, signals["bias_en"], vdd / 2, "rise", "bias_en")
    ring_on = one_crossing(time, signals["dco_en"], vdd / 2, "rise", "dco_en")
    vbn = signals["xip.vbn"]
    settled = vbn[time > time[-1] - 10e-9]
    final = float(np.mean(settled))
    if final <= 0.05 or np.ptp(settled) > 0.05 * final:
        raise BenchError(f"vbn has not settled by the end of the band walk ({final:.3f} V)")
    outside = np.flatnonzero(np.abs(vbn - final) > 0.02 * final)
    bias_start = time[outside[-1]] - bias_on

    edges = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    edges = edges[(edges > ring_on) & (edges < stop)]
    if len(edges) < 5:
        raise BenchError("the ring gave fewer than five edges before the band walk")
    periods = np.diff(edges)
    steady = np.median(periods[-3:])
    wrong = np.flatnonzero(np.abs(periods - steady) > 0.02 * steady)
    first_steady = edges[wrong[-1] + 1] if len(wrong) else edges[0]
    return bias_start, max(first_steady - ring_on - steady, 0.0)


def sampler_decisions(time, signals, vdd, count):
    """Offset at the pins (div minus ref_in) and the retimed decision for each reference edge."""
    refs = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    divs = measure.crossings(time, signals["div"], vdd / 2, "rise")
    refs = refs[refs > SAMPLER_WAIT - 1e-9]
    if len(refs) < count or len(divs) < count:
        raise BenchError("the sampler run lacks reference or divider edges")
    offsets, decisions = [], []
    for k in range(count):
        div = divs[np.argmin(np.abs(divs - refs[k]))]
        sample = SAMPLER_WAIT + (k + 0.9) * REF_PERIOD
        level = np.interp(sample, time, signals["early"])
        if vdd * 0.2 < level < vdd * 0.8:
            raise BenchError(f"early is between levels ({level:.2f} V) at reference edge {k}")
        offsets.append(div - refs[k])
        decisions.append(int(level > vdd / 2))
    return np.array(offsets), np.array(decisions)


def sampler_sweep(offsets, decisions):
    """Offsets and decisions as arrays sorted by offset, refused if garbled."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or len(offsets) < 2:
        raise BenchError(f"a sampler sweep needs one decision for each of two or more offsets, got "
                         f"{offsets.shape} and {decisions.shape}")
    if not np.all(np.isfinite(offsets)) or not np.all((decisions == 0) | (decisions == 1)):
        raise BenchError("a sampler sweep holds an offset that is not a number or a decision other than 0 or 1")
    order = np.argsort(offsets, kind="stable")
    return offsets[order], decisions[order].astype(int)


def sampler_threshold(offsets, decisions):
    """Offset at which decisions turn from early (1) to late (0), and the gap between the two
    points that bracket it. A noiseless latch at a step that resolves its decision calls every
    offset below the threshold early and every one above it late, so a decision out of that
    order was made by the time step and fails the sweep."""
    offsets, decisions = sampler_sweep(offsets, decisions)
    if not decisions.any() or decisions.all():
        raise BenchError("the sampler gave one decision over the whole sweep")
    last_early = offsets[decisions == 1].max()
    first_late = offsets[decisions == 0].min()
    if offsets[decisions == 1].min() > first_late:
        raise BenchError("the sampler calls the divider early only when it is late: decision sign swapped")
    if last_early > first_late:
        mixed = offsets[(offsets >= first_late) & (offsets <= last_early)]
        raise BenchError(f"{len(mixed)} sampler decisions from {first_late * 1e12:.2f} to {last_early * 1e12:.2f} ps "
                         f"at the pins are out of order, so the time step decides them")
    return 0.5 * (last_early + first_late), first_late - last_early


def fine_sweep(nominal, measured, coarse):
    """Nominal offsets of the fine sweep around the coarse threshold, which lies between two
    measured offsets of the coarse sweep."""
    order = np.argsort(measured)
    centre = float(np.interp(coarse, measured[order], np.asarray(nominal)[order]))
    return centre + np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)


def fine_threshold(offsets, decisions, fine_offsets, fine_decisions):
    """Threshold and aperture from both sweeps. The fine sweep must hold BRACKET_POINTS points
    on either side of the threshold and bracket it within BRACKET_GAP, or the aperture would
    read the gap to the coarse sweep or a hole in the fine one."""
    offsets, decisions = sampler_sweep(offsets, decisions)
    fine_offsets, fine_decisions = sampler_sweep(fine_offsets, fine_decisions)
    if not fine_decisions.any() or fine_decisions.all():
        raise BenchError("the fine sampler sweep holds one decision throughout, so it missed the threshold")
    threshold, aperture = sampler_threshold(np.concatenate([offsets, fine_offsets]),
                                            np.concatenate([decisions, fine_decisions]))
    below, above = np.sum(fine_offsets < threshold), np.sum(fine_offsets > threshold)
    if min(below, above) < BRACKET_POINTS:
        raise BenchError(f"the fine sampler sweep holds {below} points below and {above} above the threshold "
                         f"at {threshold * 1e12:.2f} ps, {BRACKET_POINTS} needed on each side")
    if aperture > BRACKET_GAP:
        raise BenchError(f"the sampler's threshold is bracketed by points {aperture * 1e12:.2f} ps apart at the "
                         f"pins, more than {BRACKET_GAP * 1e12:.2f} ps")
    return threshold, aperture


def regeneration_time(time, signals, vdd, offsets, decisions):
    """Time constant with which the latch outputs' difference (o1 - o2) of the two sweep points
    that bracket the threshold part, and the fewest solver points inside the fitted span. Each
    trace is timed from its own reference edge at the pins."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    early = np.flatnonzero(decisions == 1)
    late = np.flatnonzero(decisions == 0)
    if not len(early) or not len(late):
        raise BenchError("the regeneration needs an early and a late decision")
    pair = (early[np.argmax(offsets[early])], late[np.argmin(offsets[late])])
    refs = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    refs = refs[refs > SAMPLER_WAIT - 1e-9]
    if len(refs) < len(offsets):
        raise BenchError("the sampler run lacks reference edges for the regeneration")
    grid = np.arange(0.0, REF_PERIOD / 2, FINE_STEP / 10)
    difference = signals[LATCH[0]] - signals[LATCH[1]]
    traces = [np.interp(refs[k] + grid, time, difference) for k in pair]
    parting = np.abs(traces[0] - traces[1])
    beyond = np.flatnonzero(parting > REGENERATION_HIGH)
    if not len(beyond):
        raise BenchError(f"the latch outputs of the bracketing points never part by {REGENERATION_HIGH} V")
    inside = np.flatnonzero(parting[:beyond[0]] < REGENERATION_LOW)
    if not len(inside):
        raise BenchError(f"the latch outputs of the bracketing points part by {REGENERATION_LOW} V at once")
    span = slice(inside[-1] + 1, beyond[0])
    if span.stop - span.start < 3:
        raise BenchError("the latch outputs part too fast to fit")
    slope = np.polyfit(grid[span], np.log(parting[span]), 1)[0]
    if not slope > 0:
        raise BenchError("the latch outputs of the bracketing points do not part")
    window = (grid[span.start], grid[span.stop - 1])
    points = min(int(np.sum((time >= refs[k] + window[0]) & (time <= refs[k] + window[1]))) for k in pair)
    return 1 / slope, points


def check_regeneration(constant, points, step=SAMPLER_STEP):
    """The sweep's step against the latch's regeneration at this corner."""
    if not constant > 0 or not step > 0:
        raise BenchError("the regeneration check needs a positive time constant and step")
    if step > constant / REGENERATION_STEPS or points < REGENERATION_POINTS:
        raise BenchError(f"the sampler sweep's {step * 1e12:.1f} ps step does not resolve the latch's regeneration "
                         f"({constant * 1e12:.1f} ps, {points} solver points while its outputs part), which needs "
                         f"a step of at most {constant / REGENERATION_STEPS * 1e12:.1f} ps and {REGENERATION_POINTS} "
                         f"points")


def fit_band_table(band_hz):
    """Band frequencies at the centre code, with any band that fails to fall listed."""
    band_hz = np.asarray(band_hz, dtype=float)
    if band_hz.shape != (model.BANDS,) or np.any(~np.isfinite(band_hz)) or np.any(band_hz <= 0):
        raise BenchError("band table needs a positive frequency for every band")
    steps = band_hz[:-1] / band_hz[1:] - 1
    return {"rising": [band + 1 for band in range(model.BANDS - 1) if steps[band] <= 0],
            "step_min_pct": float(steps.min() * 100), "step_max_pct": float(steps.max() * 100)}


def fit_fine(frequencies):
    """Period against fine code: the slope in seconds per LSB, which must be positive."""
    codes = np.array(sorted(frequencies), dtype=float)
    periods = np.array([1 / frequencies[int(code)] for code in codes])
    if len(codes) < 3:
        raise BenchError("fewer than three fine codes")
    slope, intercept = np.polyfit(codes, periods, 1)
    if not slope > 0:
        raise BenchError("the ring period does not grow with the fine code")
    residual = periods - (intercept + slope * codes)
    return float(slope), float(np.max(np.abs(residual)) / slope)


# BLOCK RUNS AND FIT
def corner_setup(workdir):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("no corner header or cell netlist: run under signoff")
    text = pathlib.Path(header).read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.M)
    if not vdd or not temp:
        raise BenchError(f"no vdd parameter or temperature in {header}")
    kit_cells = workdir / "kit_cells.spice"
    kit_cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    return {"header": header, "netlist": netlist, "kit_cells": kit_cells,
            "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def load(path, names, stop):
    try:
        time, signals = measure.read_wrdata(path, names)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} stops at {time[-1]:.4e} s, before {stop:.4e} s")
    return time, signals


def rising_edges(time, signals, vdd):
    try:
        return measure.crossings(time, signals["p0"], vdd / 2, "rise")
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None


def lsb_hz_at(frequency, period_per_lsb):
    return period_per_lsb * frequency ** 2


def ring_runs(setup, workdir):
    """The whole top from discharged nodes through every band, then codes at the lock band."""
    vdd, temp = setup["vdd"], setup["temp"]
    period = model.REF_PERIOD
    run_deck(workdir / "ring_speed.sp", speed_deck(setup, "ring_speed.txt"))
    time, signals = load(workdir / "ring_speed.txt", WAVES, SPEED_RUN)
    scale = walk_scale(time, signals, vdd)

    # BAND WALK FROM ENABLE
    segments, band_windows, return_window, band_stop = band_walk(vdd, scale)
    run_deck(workdir / "ring_bands.sp", top_deck(setup, "ring at every band", segments,
                                                  [(band_stop, True, temp, "ring_bands.txt")]))
    time, signals = load(workdir / "ring_bands.txt", WAVES, band_stop)
    band_hz = np.array([ring_frequency(time, signals, vdd, window, f"band {band}")
                        for band, window in enumerate(band_windows)])
    return_hz = ring_frequency(time, signals, vdd, return_window, "the return to band 0")
    band_edges = rising_edges(time, signals, vdd)
    ring_on = one_crossing(time, signals["dco_en"], vdd / 2, "rise", "dco_en")
    bias_start, ring_start = start_times(time, signals, vdd, START_HOLD)
    lanes = {"clk": signals["p0"], "div": signals["div_clk"], "rstb": signals["div_rstb"]}
    divider = divider_figures(time, lanes, vdd, (RELEASE_TIME, band_windows[4][1]), 8, "the band walk")
    band = int(np.argmin(np.abs(band_hz - 800e6)))

    # CODES AT THE LOCK BAND
    segments, windows, records, code_stop = code_walk(vdd, band)
    run_deck(workdir / "ring_codes.sp", top_deck(setup, f"ring codes at band {band}", segments, [
        (TEMP_RUN, False, TEMP_LOW, "ring_cold.txt"), (TEMP_RUN, False, TEMP_HIGH, "ring_hot.txt"),
        (code_stop, False, temp, "ring_codes.txt")], initial=snapshot(vdd)))
    time, signals = load(workdir / "ring_codes.txt", WAVES, code_stop)
    at = {name: ring_frequency(time, signals, vdd, window, name) for name, window in windows.items()}
    for name, value in (("cold", TEMP_LOW), ("hot", TEMP_HIGH)):
        t_run, s_run = load(workdir / f"ring_{name}.txt", WAVES, TEMP_RUN)
        at[value] = ring_frequency(t_run, s_run, vdd, windows["centre"], f"{name} run")
    code_edges = rising_edges(time, signals, vdd)
    period_per_lsb, _ = fit_fine({model.FINE_CENTRE: at["centre"], **{fine: at[f"fine{fine}"] for fine in FINE_POINTS}})

    # SETTLING AND WALK DRIFT
    lsb_start = lsb_hz_at(band_hz[START_BAND], period_per_lsb)
    try:
        settle, rates = dco_bands.settle_cycles(band_edges, ring_on, START_CYCLES, lsb_start,
                                                limit=WALK_DRIFT_LIMIT_LSB, period=period)
    except measure.MeasurementError as error:
        raise BenchError(f"ring start: {error}") from None
    if settle > START_CYCLES - dco_bands.SETTLE_SPAN:
        raise BenchError(f"the ring still moves {START_CYCLES} reference cycles after enable: rates {rates}")
    drifts = {
        "bands": walk_drift(band_hz[RETURN_BAND], return_hz, lsb_hz_at(band_hz[RETURN_BAND], period_per_lsb),
                            (return_window[1] - band_windows[RETURN_BAND][0]) / period),
        "codes": walk_drift(at["centre"], at["return"], lsb_hz_at(at["centre"], period_per_lsb),
                            (windows["return"][1] - windows["centre"][0]) / period),
    }

    # STEP AND DITHER
    start, cycles = records["step"]
    step_lsb = STEP_CODE - model.FINE_CENTRE
    lsb_step = (at["centre"] - at[f"fine{STEP_CODE}"]) / step_lsb
    errors = cycle_errors(code_edges, start, cycles, STEP_SETTLED, period)
    # fraction of the step not yet followed in each cycle, positive while the ring lags
    step_response = errors * at[f"fine{STEP_CODE}"] / (lsb_step * step_lsb)
    # Each dither window runs whole patterns from mid-cycle, so that no ring period that
    # straddles a code change is split at its ends.
    dither = {}
    static = 0.5 * (at["centre"] + at["return"])
    for name, (numerator, denominator, cycles) in DITHER_FRACTIONS.items():
        start, _ = records[name]
        dithered = mean_frequency(code_edges, start + period / 2, start + period / 2 + cycles * period)
        dither[name] = dither_error(dithered, static, at["above"], numerator / denominator)
    return {"band_hz": band_hz, "bias_start": bias_start, "ring_start": ring_start, "divider8": divider, "scale": scale,
            "band": band, "at": at, "start_settle_cycles": settle, "start_rates": rates, "drifts": drifts,
            "step_response": step_response, "dither": dither}


def plate_nodes(netlist):
    """Band plates of the ring inside the analog top. An extracted dco is flat, so its plate
    s0 of xb0 is the net xb0_s0, where the schematic has the instance xb0."""
    body = re.search(r"^\.subckt\s+dco\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise BenchError("no dco subcircuit in the cell netlist")
    flat = re.search(r"\bxb0_s0\b", body.group(0)) is not None
    nested = re.search(r"^xb0\s", body.group(0), re.M | re.I) is not None
    if flat == nested:
        raise BenchError("the dco subcircuit has neither or both of the plate forms xb0_s0 and xb0")
    return dco_bands.plate_names("xip.xdco", flat=flat)


def hop_runs(setup, workdir):
    """Every kind of band change both ways, with the plates' extremes over each record."""
    vdd, temp = setup["vdd"], setup["temp"]
    period = model.REF_PERIOD
    segments, records, (first, back), stop = hop_walk(vdd)
    plate_probes = plate_nodes(pathlib.Path(setup["netlist"]).read_text())
    names = WAVES + plate_probes
    run_deck(workdir / "ring_hops.sp", top_deck(setup, "ring at band changes", segments,
                                                [(stop, False, temp, "ring_hops.txt")], initial=snapshot(vdd),
                                                names=names))
    time, signals = load(workdir / "ring_hops.txt", names, stop)
    edges = rising_edges(time, signals, vdd)
    transient, plates, settled = {}, {}, {}
    for kind, (start, before, after) in records.items():
        if model.band_change_kind(before, after) != kind:
            raise BenchError(f"the change from band {before} to {after} is not {kind}")
        transient[kind] = [float(value) for value in
                           cycle_errors(edges, start, TRANSIENT_CYCLES, TRANSIENT_SETTLED, period)]
        inside = (time >= start) & (time <= start + TRANSIENT_CYCLES * period)
        levels = np.array([signals[name][inside] for name in plate_probes])
        plates[kind] = (float(levels.min()), float(levels.max()))
        settled[after] = mean_frequency(edges, start + (TRANSIENT_CYCLES - TRANSIENT_SETTLED) * period,
                                        start + TRANSIENT_CYCLES * period)
    # Both windows end where the band changes, so they take only the edges inside them.
    first_hz = ring_frequency(time, signals, vdd, first, "band 16 at the start")
    back_hz = ring_frequency(time, signals, vdd, back, "band 16 on its return")
    return {"transient": transient, "plates": plates, "settled": settled,
            "return": (first_hz, back_hz, (back[1] - first[0]) / period)}


def side_runs(setup, workdir, with_noise):
    """Sampler sweeps, the divider at each ratio, and the ring's and sampler's noise."""
    vdd = setup["vdd"]
    run_deck(workdir / "sampler_coarse.sp", sampler_deck(setup, COARSE_OFFSETS, "sampler_coarse.txt"))
    time, signals = load(workdir / "sampler_coarse.txt", SAMPLER_WAVES, sampler_stop(COARSE_OFFSETS))
    offsets, decisions = sampler_decisions(time, signals, vdd, len(COARSE_OFFSETS))
    coarse, _ = sampler_threshold(offsets, decisions)
    fine_offsets = fine_sweep(COARSE_OFFSETS, offsets, coarse)
    run_deck(workdir / "sampler_fine.sp", sampler_deck(setup, fine_offsets, "sampler_fine.txt"))
    time, signals = load(workdir / "sampler_fine.txt", SAMPLER_WAVES, sampler_stop(fine_offsets))
    fine_measured, fine_decisions = sampler_decisions(time, signals, vdd, len(fine_offsets))
    offset, aperture = fine_threshold(offsets, decisions, fine_measured, fine_decisions)
    regeneration, points = regeneration_time(time, signals, vdd, fine_measured, fine_decisions)
    check_regeneration(regeneration, points)

    run_deck(workdir / "divider.sp", divider_deck(setup, "divider.txt"))
    time, signals = load(workdir / "divider.txt", DIVIDER_WAVES, 3 * DIVIDER_SEGMENT)
    divider = {ratio: divider_figures(time, signals, vdd, (index * DIVIDER_SEGMENT + DIVIDER_RELEASE,
                                                           (index + 1) * DIVIDER_SEGMENT), ratio, f"ratio {ratio}")
               for index, ratio in enumerate((8, 7, 6))}

    ring_noise = measure_noise(workdir / "noise") if with_noise else None
    return {"offset": offset, "aperture": aperture, "regeneration": regeneration, "regeneration_points": points,
            "divider": divider, "ring_noise": ring_noise}


def measure_noise(workdir):
    """The ring's and sampler's noise from the noise runs, or None with the reason printed, so
    that the cold start still runs and rj_rms_ps goes unprinted."""
    from riedge import loop_bench, noise
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        setup = loop_bench.setup_from(argparse.Namespace(header=None, netlist=None, behavioural=None), workdir)
        return noise.measure_ring_noise(setup, workdir)
    except (noise.NoiseError, measure.MeasurementError, loop_bench.BenchError) as error:
        print(f"# ring noise not measured: {error}")
        return None


def block_runs(setup, workdir, with_noise=True):
    """Ring, divider, bias and sampler runs at the corner, two at a time, and the model's
    parameters from them."""
    # Two runs at a time, the longest chain first.
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring_future = pool.submit(ring_runs, setup, workdir)
        side_future = pool.submit(side_runs, setup, workdir, False)
        hop_future = pool.submit(hop_runs, setup, workdir)
        noise_future = pool.submit(measure_noise, workdir / "noise") if with_noise else None
        ring, side, hops = ring_future.result(), side_future.result(), hop_future.result()
        side["ring_noise"] = noise_future.result() if noise_future else None

    at, centre = ring["at"], ring["at"]["centre"]
    period_per_lsb, fine_residual = fit_fine({model.FINE_CENTRE: centre,
                                              **{fine: at[f"fine{fine}"] for fine in FINE_POINTS}})
    # A clock edge just after the release may or may not count, so the first count can differ by one
    # between runs. The block run's clean clock sets the model, and the band walk must agree within that.
    block8, walk8 = side["divider"][8], ring["divider8"]
    if abs(block8["first"] - walk8["first"]) > 1 or block8["high"] != walk8["high"]:
        raise BenchError(f"the divider block run ({block8}) and the band walk ({walk8}) disagree at ratio 8")
    fit = {
        "band_hz": [float(value) for value in ring["band_hz"]],
        "period_per_lsb_s": period_per_lsb,
        "vdd": setup["vdd"],
        "temp": setup["temp"],
        "per_volt": (at["supply_high"] - at["supply_low"]) / (centre * (SUPPLY_HIGH - SUPPLY_LOW)),
        "per_degree": (at[TEMP_HIGH] - at[TEMP_LOW]) / (centre * (TEMP_HIGH - TEMP_LOW)),
        "divider_delay_s": walk8["delay"],
        "divider_cycles": {ratio: (figures["first"], figures["high"]) for ratio, figures in side["divider"].items()},
        "sampler_offset_s": side["offset"],
        "sampler_aperture_s": side["aperture"],
        "bias_start_s": ring["bias_start"],
        "ring_start_s": ring["ring_start"],
        "ring_noise": ASSUMED_RING_NOISE,
        "ref_jitter_s": REF_JITTER,
        "band_transient": hops["transient"],
    }
    # The model carries a code effect only where it reaches the limit.
    lsb = period_per_lsb * centre
    if abs(float(np.sum(ring["step_response"]))) > EFFECT_LIMIT_LSB:
        fit["code_response"] = [float(value) for value in ring["step_response"][:STEP_CYCLES - STEP_SETTLED]]
    kick_lsb = dither_kick(ring["dither"])
    if max(abs(error) for error in ring["dither"].values()) > EFFECT_LIMIT_LSB:
        fit["code_kick"] = kick_lsb * lsb
    first_hz, back_hz, span = hops["return"]
    drifts = dict(ring["drifts"], hops=walk_drift(first_hz, back_hz, lsb_hz_at(first_hz, period_per_lsb), span))
    walk_settled = {band: (frequency - ring["band_hz"][band]) / lsb_hz_at(frequency, period_per_lsb)
                    for band, frequency in hops["settled"].items()}
    extra = {"walk_drift_lsb_per_cycle": drifts, "walk_vs_settled_lsb": walk_settled, "dither_kick_lsb": kick_lsb,
             "start_settle_cycles": ring["start_settle_cycles"],
             "start_rates_lsb_per_cycle": [float(rate) for rate in ring["start_rates"]],
             "code_step_response": [float(value) for value in ring["step_response"]],
             "dither_error_lsb": ring["dither"], "transient_plates_v": hops["plates"],
             "band_steps_lsb": band_steps_lsb(ring["band_hz"], period_per_lsb),
             "lock_band": ring["band"], "centre_hz": centre, "fine_residual_lsb": fine_residual,
             "walk_scale": ring["scale"],
             "band_check": fit_band_table(ring["band_hz"]), "lsb": period_per_lsb * centre,
             "divider_block_delay_s": block8["delay"], "sampler_step_s": SAMPLER_STEP,
             "sampler_regeneration_s": side["regeneration"], "sampler_regeneration_points": side["regeneration_points"]}
    return fit, extra, side["ring_noise"]


def toggles_per_cycle(numerator, denominator):
    """Fine-code changes a reference cycle in one period of a first-order accumulator's pattern."""
    codes = dither_codes(numerator, denominator, 2 * denominator)
    return sum(a != b for a, b in zip(codes[denominator - 1:], codes[denominator:])) / denominator


def dither_kick(errors):
    """The mean dither errors (LSB) as one kick a code change: the least-squares slope through
    zero against the changes a cycle, in LSB cycles."""
    if set(errors) != set(DITHER_FRACTIONS):
        raise BenchError(f"dither errors for {sorted(errors)}, not {sorted(DITHER_FRACTIONS)}")
    rates = np.array([toggles_per_cycle(*DITHER_FRACTIONS[name][:2]) for name in DITHER_FRACTIONS])
    values = np.array([errors[name] for name in DITHER_FRACTIONS], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a dither error is not a number")
    return float(np.dot(rates, values) / np.dot(rates, rates))


def band_steps_lsb(band_hz, period_per_lsb):
    """Period step from each band to the next at the centre code in fine LSB."""
    band_hz = np.asarray(band_hz, dtype=float)
    return [float(step) for step in np.diff(1 / band_hz) / period_per_lsb]


def check_block_figures(extra):
    """The settled-walk gate: every walk's return within the drift limit."""
    worst = max(extra["walk_drift_lsb_per_cycle"].values())
    if not worst < WALK_DRIFT_LIMIT_LSB:
        raise BenchError(f"a walk drifted {worst:.4f} LSB a reference cycle between its first and return "
                         f"measurement, limit {WALK_DRIFT_LIMIT_LSB}")
    return worst


# Until the ring's own noise is measured, the cold start carries the plan's ring requirement
# (-94 dBc/Hz at 1 MHz from 800 MHz), split evenly between white and flicker FM, and the
# reference floor of -150 dBc/Hz over the reference's Nyquist band.
ASSUMED_RING_NOISE = model.ring_noise_from_dbc(-97.0, -97.0, 1e6, 800e6)
REF_JITTER = math.sqrt(2 * 10 ** (-150 / 10) * 50e6) / (2 * math.pi * 100e6)


# MODEL RUNS
RATIO_SEEDS = tuple(range(1, 9))
# a start that falls from its first lock searches again, about 2200 cycles, before its held lock
COLD_LIMIT_CYCLES = 9000
FALSE_LOCK_FACTOR = 1.005


def cold_starts(fit, workdir):
    """Cold starts over ratios and seeds, each scored at its first lock that holds 2000 cycles,
    and a start whose ring turns 0.5% fast as lock rises, which must show one false lock.
    A start that never holds lock reads as the run's length."""
    from riedge import logic_harness
    runs = [{"name": f"ratio{ratio}_seed{seed}", "kind": "cold", "ratio": ratio, "seed": seed,
             "max_cycles": COLD_LIMIT_CYCLES, "trace": str(workdir / f"cold_ratio{ratio}_seed{seed}.npz")}
            for ratio in model.RATIOS for seed in RATIO_SEEDS]
    runs.append({"name": "false_lock_case", "kind": "cold", "ratio": 8, "seed": 1, "max_cycles": COLD_LIMIT_CYCLES,
                 "fast_at_first_lock": FALSE_LOCK_FACTOR, "trace": str(workdir / "false_lock_case.npz")})
    results, cpu = logic_harness.run_in_icarus(fit, runs, workdir / "logic")
    if [result["name"] for result in results] != [run["name"] for run in runs]:
        raise BenchError(f"the logic run returned {len(results)} of {len(runs)} cold starts")
    case = results.pop()
    limit_us = COLD_LIMIT_CYCLES * REF_PERIOD / 1e-6
    per_ratio = {}
    for result in results:
        lock_us = result["lock_us"] if result["lock_us"] is not None else limit_us
        per_ratio.setdefault(result["ratio"], []).append(lock_us)
    never = sum(result["lock_us"] is None for result in results)
    false_locks = sum(len(result["false_locks_us"]) for result in results)
    return per_ratio, never, false_locks, results, case, cpu


def print_false_lock_case(case):
    """The case must fall from its first lock and be scored at a later one, or the scoring is broken."""
    print(f"false_lock_case_first_us = {case['first_lock_us']}")
    print(f"false_lock_case_lock_us = {case['lock_us']}")
    print(f"false_lock_case_false_locks = {len(case['false_locks_us'])}")
    if (len(case["false_locks_us"]) != 1 or case["lock_us"] is None or case["first_lock_us"] is None
            or not case["lock_us"] > case["first_lock_us"]):
        raise BenchError("a ring 0.5% fast from its first lock was not scored as one false lock and a later lock")


def plot_cold_start(path, trace_path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = np.load(trace_path)
    start = result["enable_s"]
    figure, axes = plt.subplots(3, 1, figsize=(10, 7), sharex=True)
    axes[0].step((trace["time"] - start) * 1e6, trace["band"], where="post")
    axes[0].set_ylabel("band")
    axes[1].plot((trace["time"] - start) * 1e6, trace["fine"], lw=0.5)
    axes[1].set_ylabel("fine code")
    axes[2].plot((trace["error_ref"] - start) * 1e6, trace["error"] * 1e12, ".", ms=1)
    axes[2].set_ylabel("divider minus reference (ps)")
    axes[2].set_xlabel("time from enable (us)")
    if result["lock_us"] is not None:
        for axis in axes:
            axis.axvline(result["lock_us"], color="r", lw=0.8)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def print_fit(fit, extra):
    for band, frequency in enumerate(fit["band_hz"]):
        print(f"band {band:2d}: {frequency / 1e6:8.2f} MHz at fine 128")
    check = extra["band_check"]
    print(f"band_rising_count = {len(check['rising'])}")
    if check["rising"]:
        print(f"# bands whose frequency rises over the band below: {check['rising']}")
    print(f"band_step_min_pct = {check['step_min_pct']:.3f}")
    print(f"band_step_max_pct = {check['step_max_pct']:.3f}")
    if "walk_scale" in extra:
        print(f"band_walk_scale = {extra['walk_scale']:.3f}")
    print(f"lock_band = {extra['lock_band']}")
    print(f"lock_band_centre_mhz = {extra['centre_hz'] / 1e6:.3f}")
    print(f"fine_lsb_pct = {extra['lsb'] * 100:.5f}")
    print(f"fine_period_per_lsb_fs = {fit['period_per_lsb_s'] * 1e15:.3f}")
    print(f"fine_fit_residual_lsb = {extra['fine_residual_lsb']:.2f}")
    print(f"supply_pct_per_pct = {fit['per_volt'] * fit['vdd']:.3f}")
    print(f"temp_pct_per_degree = {fit['per_degree'] * 100:.4f}")
    print(f"divider_delay_ps = {fit['divider_delay_s'] * 1e12:.1f}")
    for ratio, (first, high) in sorted(fit["divider_cycles"].items()):
        print(f"divider_ratio{ratio}_first_cycles = {first}")
        print(f"divider_ratio{ratio}_high_cycles = {high}")
    print(f"sampler_offset_ps = {fit['sampler_offset_s'] * 1e12:.2f}")
    print(f"sampler_aperture_ps = {fit['sampler_aperture_s'] * 1e12:.2f}")
    if "sampler_regeneration_s" in extra:
        print(f"sampler_step_ps = {extra['sampler_step_s'] * 1e12:.1f}")
        print(f"sampler_regeneration_ps = {extra['sampler_regeneration_s'] * 1e12:.2f}")
        print(f"sampler_regeneration_points = {extra['sampler_regeneration_points']}")
    print(f"bias_start_ns = {fit['bias_start_s'] * 1e9:.2f}")
    print(f"ring_start_ns = {fit['ring_start_s'] * 1e9:.2f}")
    if "walk_drift_lsb_per_cycle" in extra:
        print_settled(fit, extra)


def print_settled(fit, extra):
    period = model.REF_PERIOD
    print(f"bias_start_cycles = {math.ceil(fit['bias_start_s'] / period)}")
    rates = " ".join(f"{rate:+.3f}" for rate in extra["start_rates_lsb_per_cycle"])
    print(f"# ring rate after enable in LSB a cycle over cycles n to n+{dco_bands.SETTLE_SPAN - 1}: {rates}")
    print(f"ring_settle_cycles = {extra['start_settle_cycles']}")
    for name, drift in extra["walk_drift_lsb_per_cycle"].items():
        print(f"walk_drift_{name}_lsb_per_cycle = {drift:.4f}")
    print(f"walk_drift_lsb_per_cycle = {max(extra['walk_drift_lsb_per_cycle'].values()):.4f}")
    for band, difference in sorted(extra["walk_vs_settled_lsb"].items(), key=lambda item: int(item[0])):
        print(f"walk_vs_settled_band{band}_lsb = {difference:+.3f}")
    steps = extra["band_steps_lsb"]
    print("# band steps in fine LSB, band k to k+1: " + " ".join(f"{step:.1f}" for step in steps))
    ordinary = [step for band, step in enumerate(steps) if (band + 1) % 8]
    for name, boundary in (("7_8", 7), ("15_16", 15), ("23_24", 23)):
        print(f"band_step_{name}_lsb = {steps[boundary]:.1f}")
    print(f"band_step_ordinary_min_lsb = {min(ordinary):.1f}")
    print(f"band_step_ordinary_max_lsb = {max(ordinary):.1f}")

    response = extra["code_step_response"]
    print("# fine step 128 to 192, share not followed in each reference cycle: "
          + " ".join(f"{value:+.4f}" for value in response))
    lag = float(np.sum(response))
    print(f"code_step_lag_lsb = {lag:+.4f}")
    effects = {"code_step_lag_lsb": lag}
    for name, error in extra["dither_error_lsb"].items():
        print(f"dither_error_{name}_lsb = {error:+.4f}")
        effects[f"dither_error_{name}_lsb"] = error
    for kind, errors in fit["band_transient"].items():
        text = " ".join(f"{error * 1e6:+.1f}" for error in errors)
        print(f"# {kind}: frequency error in ppm of each reference cycle: {text}")
        lsb = extra["lsb"]
        print(f"transient_{kind}_phase_lsb = {sum(errors) / lsb:+.3f}")
        low, high = extra["transient_plates_v"][kind]
        print(f"transient_{kind}_plate_low_v = {low:.3f}")
        print(f"transient_{kind}_plate_high_v = {high:.3f}")
    print(f"dither_kick_lsb = {extra['dither_kick_lsb']:+.4f}")
    over = [name for name, value in effects.items() if abs(value) > EFFECT_LIMIT_LSB]
    print(f"code_effects_over_limit = {len(over)}")
    print(f"code_response_carried = {int('code_response' in fit)}")
    print(f"code_kick_carried = {int('code_kick' in fit)}")
    if over:
        print(f"# above {EFFECT_LIMIT_LSB} LSB, carried by the model: {', '.join(over)}")
    else:
        print(f"# no code step or dither effect reaches {EFFECT_LIMIT_LSB} LSB, so the model applies fine codes at once")


def noise_figures(ring_noise, fit):
    """The ring's measured noise into the fit, and the random-jitter estimates, linear and in
    the time domain, at the measured ring noise and 3 dB above it."""
    from riedge import noise, time_jitter
    terms = noise.edge_model_terms(ring_noise, REF_PERIOD)
    fit["ring_noise"] = {"white_c_s": terms["walk_rms_per_ref_cycle_s"] ** 2 / REF_PERIOD,
                         "flicker_h": terms["flicker_h"]}
    jitter = noise.random_jitter(ring_noise, noise.register_loop(ring_noise))
    noise.print_gain_choice(ring_noise)
    print(f"ring_walk_per_cycle_ps = {terms['walk_rms_per_ref_cycle_s'] * 1e12:.3f}")
    print(f"ring_flicker_h = {terms['flicker_h']:.4g}")
    thermal, flicker, total = noise.phase_noise_dbc(ring_noise, np.array([1e6]), f0=800e6)
    print(f"ring_l_1mhz_thermal_dbc = {thermal[0]:.1f}")
    print(f"ring_l_1mhz_flicker_dbc = {flicker[0]:.1f}")
    print(f"ring_l_1mhz_dbc = {total[0]:.1f}")
    for name, value in jitter["rj_by_source_ps"].items():
        print(f"rj_{name}_ps = {value:.3f}")
    if jitter["not_estimated"]:
        print(f"# not estimated: {', '.join(jitter['not_estimated'])}")
    print(f"fine_bandwidth_mhz = {jitter['bandwidth_hz'] / 1e6:.3f}")
    print(f"sampler_sigma_ps = {jitter['sigma_ps']:.3f}")
    linear_raised = noise.random_jitter(time_jitter.raised(ring_noise), noise.register_loop(ring_noise))
    print(f"rj_linear_ps = {jitter['rj_rms_ps']:.3f}")
    print(f"rj_linear_3db_ps = {linear_raised['rj_rms_ps']:.3f}")

    # time-domain loop
    start = resource.getrusage(resource.RUSAGE_SELF)
    table = model.BandTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"])
    lock_code = model.lock_point(table, noise.TARGET_HZ)[1]
    figures = time_jitter.corner_figures(ring_noise, lock_code=lock_code)
    for key in sorted(figures["measured"], key=lambda key: -model.kp_lsb(key[0], key[2])):
        print(f"# time domain, {time_jitter.gain_name(key)}: {figures['measured'][key]:.3f} ps, "
              f"{figures['raised'][key]:.3f} ps at +3 dB, sigma {figures['sigma'][key]:.3f} ps")
    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"rj_time_cpu_s = {used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    best = figures["best"]
    if best is not None:
        print(f"# least time-domain jitter at +3 dB: {time_jitter.gain_name(best)}")
        print(f"fine_time_best_kp_shift = {best[0]}")
        print(f"fine_time_best_ki_shift = {best[1]}")
        print(f"fine_time_best_mantissa = {best[2]}")
        print(f"fine_time_best_3db_ps = {figures['raised'][best]:.3f}")
    default = figures["default"]
    if not (math.isfinite(figures["measured"][default]) and math.isfinite(figures["raised"][default])):
        print("# the time-domain loop ran away at the register gains: rj_time_ps and rj_rms_ps are not printed")
        return figures
    print(f"rj_time_ps = {figures['measured'][default]:.3f}")
    print(f"rj_time_3db_ps = {figures['raised'][default]:.3f}")
    print(f"rj_rms_ps = {max(jitter['rj_rms_ps'], figures['measured'][default]):.3f}")
    return figures


DRIFT_RATE = 0.8 * model.fine_reach_lsb_per_s()   # LSB a second at the peak of each leg


def plot_drift(path, result, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # A ramp that hops often draws a million-point line that Agg refuses in one piece.
    matplotlib.rcParams["agg.path.chunksize"] = 10000
    time = np.arange(len(result["errors"])) * REF_PERIOD * 1e3
    figure, axes = plt.subplots(2, 1, figsize=(10, 6), sharex=True)
    axes[0].plot(time, (result["errors"] - result["offset"]) * 1e12, lw=0.3)
    axes[0].set_ylabel("phase error less offset (ps)")
    axes[1].plot(time, result["integral"], lw=0.6)
    axes[1].set_ylabel("integral (fine LSB)")
    axes[1].set_xlabel("time (ms)")
    for cycle in result["hop_cycles"]:
        for axis in axes:
            axis.axvline(cycle * REF_PERIOD * 1e3, color="r", lw=0.6)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def worst_hop_deviation(results, first):
    """Largest deviation over the hops of one kind in every run, or nan when there is none."""
    for result in results:
        if len(result["deviations_ps"]) != len(result["first"]):
            raise BenchError("every hop needs its deviation and its kind")
    values = [deviation for result in results for deviation, kind in zip(result["deviations_ps"], result["first"])
              if kind == first]
    if any(math.isnan(value) for value in values):
        raise BenchError("a hop's deviation is not a number")
    return max(values) if values else math.nan


def drift_figures(fit, workdir):
    results = []
    for ratio in model.RATIOS:
        for quantity in ("supply", "temperature"):
            result = model.drift_run(fit, ratio, quantity, DRIFT_RATE, seed=ratio)
            results.append(result)
            name = f"drift_ratio{ratio}_{quantity}"
            if ratio == 8:
                plot_drift(workdir / f"drift_{quantity}.png", result,
                           f"{quantity.capitalize()} over its whole range after lock, 800 MHz (model, hops in red)")
            for cycle, band, first, deviation in zip(result["hop_cycles"], result["bands"], result["first"],
                                                     result["deviations_ps"]):
                kind = "first" if first else "measured"
                print(f"# {name}: hop at cycle {cycle} to band {band}, {kind} step, deviation {deviation:.1f} ps")
            print(f"{name}_hops = {result['hops']}")
            print(f"{name}_slips = {result['slips']}")
            excursion = np.nanmax(np.abs(result["errors"] - result["offset"]))
            print(f"{name}_worst_phase_ps = {excursion * 1e12:.1f}")
    print(f"drift_slips = {max(result['slips'] for result in results)}")
    print(f"hop_first_deviation_ps = {worst_hop_deviation(results, True):.1f}")
    # nan fails the row when no run crossed a boundary twice
    print(f"hop_deviation_ps = {worst_hop_deviation(results, False):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--fit", help="fitted parameters of an earlier run, to skip the block runs")
    arguments = parser.parse_args(argv)
    workdir = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(workdir) or str(workdir) == ".":
        raise BenchError("no run folder")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    ring_noise = None
    if arguments.fit:
        saved = json.loads(pathlib.Path(arguments.fit).read_text())
        fit, extra = saved["fit"], saved["extra"]
        fit["divider_cycles"] = {int(ratio): tuple(cycles) for ratio, cycles in fit["divider_cycles"].items()}
        if (pathlib.Path(arguments.fit).parent / "noise/ring_noise.json").exists():
            from riedge import noise
            ring_noise = noise.load(pathlib.Path(arguments.fit).parent / "noise/ring_noise.json")
            (workdir / "noise").mkdir(exist_ok=True)
            noise.save(workdir / "noise/ring_noise.json", ring_noise)
    else:
        setup = corner_setup(workdir)
        fit, extra, ring_noise = block_runs(setup, workdir)
        (workdir / "fit.json").write_text(json.dumps({"fit": fit, "extra": extra}, indent=1))
        if ring_noise is not None:
            from riedge import noise
            noise.save(workdir / "noise/ring_noise.json", ring_noise)
    print_fit(fit, extra)
    if "walk_drift_lsb_per_cycle" in extra:
        check_block_figures(extra)
    if ring_noise is None:
        print("# ring noise not measured: the cold start carries the assumed ring noise and rj_rms_ps is not printed")
    else:
        figures = noise_figures(ring_noise, fit)
        from riedge import time_jitter
        time_jitter.save(workdir / "time_jitter.json", figures)
    # the fit as the model runs it, for the logic bench's parameter sets
    (workdir / "model_fit.json").write_text(json.dumps({"fit": fit, "extra": extra}, indent=1,
                                                       default=lambda value: list(value)))

    per_ratio, never, false_locks, results, case, _ = cold_starts(fit, workdir)
    worst = max(results, key=lambda result: math.inf if result["lock_us"] is None else result["lock_us"])
    plot_cold_start(workdir / "cold_start_worst.png", workdir / f"cold_{worst['name']}.npz", worst,
                    f"Slowest cold start, {worst['name'].replace('_', ', ')} (model)")
    for ratio, values in sorted(per_ratio.items()):
        print(f"cold_lock_ratio{ratio}_us = {max(values):.3f}")
    print(f"cold_lock_never = {never}")
    print(f"cold_false_locks = {false_locks}")
    print(f"cold_lock_us = {max(max(values) for values in per_ratio.values()):.3f}")
    print_false_lock_case(case)
    drift_figures(fit, workdir)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
