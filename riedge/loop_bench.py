"""Closed-loop bench at one corner, in the two-run form: a settling run with the oscillator
and divider behavioural, fitted to runs of the transistor IP at the same corner, then ten
reference cycles of the whole transistor IP started near lock, with the logic under d_cosim."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from riedge import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# REFERENCE AND TIMING
REF_PERIOD = 10e-9
REF_EDGE = 150e-12
REF_SOURCE_OHMS = 200
RATIO = 8
TARGET_HZ = RATIO / REF_PERIOD
LANE_LOAD = "50f"

# Time steps: long while the ring is still off, 50 a ring cycle while it runs and
# 200 a ring cycle over the final window. The shorter limits are forced by breakpoints.
IDLE_STEP = 250e-12
SETTLE_STEP = REF_PERIOD / RATIO / 50
FINE_STEP = REF_PERIOD / RATIO / 200

# Closed run, in reference cycles. The loop settles with the divider edge late at the
# pins by the sampler's own offset, 47 ps at tt with the transistor sampler and divider
# (loop run), so the starting error is counted from 50 ps.
SAMPLER_OFFSET = 50e-12
INITIAL_ERROR = SAMPLER_OFFSET + 20e-12
PHASE_STEP = 20e-12
STEP_CYCLE = 70
FINAL_START_CYCLE = 130
FINAL_CYCLES = 40

# Sequencer of the logic: the ring is enabled by cycle 24 and the divider released at
# cycle 29. Closed runs keep the long step until cycle 26, so that the probe and the closed
# run take the same steps up to the release.
RING_ON_CYCLE = 24
GRID_START_CYCLE = 26
PROBE_CYCLES = 33

# Transistor run: ten reference cycles from the release, started 40 ps past the
# sampler's offset
TRANSISTOR_CYCLES = 10
TRANSISTOR_ERROR = SAMPLER_OFFSET + 40e-12
DECISION_TOLERANCE = 2e-12
ONE_SIDED_MARGIN = 30e-12

# Open runs: ring cycles measured after the ring has run for START_TIME
STATIC_TIME = 30e-9
START_TIME = 8e-9
OPEN_MEASURE_CYCLES = 2
FINE_LOW = 112
FINE_HIGH = 144

# Fine-gear limit-cycle band: three fine LSB of phase per reference cycle
BAND_LSB = 3

LOGIC_OUTPUTS = (
    ["bias_en", "dco_en"]
    + [f"band{i}" for i in range(5)]
    + [f"ft{i}" for i in range(15)]
    + [f"fb{i}" for i in range(4)]
    + ["ratio0", "ratio1", "div_rstb"]
)
# d_cosim takes the first node of a bracket as the vector's MSB
COSIM_OUTPUTS = (
    ["bias_en", "dco_en"]
    + [f"band{i}" for i in reversed(range(5))]
    + [f"ft{i}" for i in reversed(range(15))]
    + [f"fb{i}" for i in reversed(range(4))]
    + ["ratio1", "ratio0", "div_rstb", "lock"]
)

# GEAR register: forced fine gear, track from presets, hold
GEAR_FINE = 2
GEAR_TRACK = 8
GEAR_HOLD = 16


class BenchError(RuntimeError):
    pass


# DECK
def kit_cell(name):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"kit cell {name} not found in {library}")
    return match.group(0) + "\n"


def strip_subckts(text, names):
    for name in names:
        text, count = re.subn(rf"^\.subckt {name} .*?^\.ends.*?$", "", text, flags=re.S | re.M | re.I)
        if count != 1:
            raise BenchError(f"cell {name} not found once in the netlist")
    return text


def reference_pwl(vdd, cycles, shift):
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = REF_PERIOD * (k + 0.5) + shift(k)
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    lines = []
    for index in range(0, len(points), 4):
        chunk = " ".join(f"{t:.6e} {v:.4g}" for t, v in points[index:index + 4])
        lines.append("+ " + chunk)
    return "\n".join(lines)


def cosim_model(vvp, plusargs, trace):
    arguments = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
    return (f'.model logic d_cosim simulation="ivlng" delay=10p\n'
            f'+ sim_args=["{vvp}" {arguments} "+trace"]')


def step_grid(name, start, step, stop):
    """A dangling source whose corners are breakpoints every step from start to stop."""
    count = max(1, int(round((stop - start) / (2 * step))))
    return (f"vgrid_{name} grid_{name} 0 PULSE(0 1m {start:.6e} {step:.4e} {step:.4e} 0 {2 * step:.4e} {count})\n"
            f"rgrid_{name} grid_{name} 0 1k")


def static_codes(codes, vdd):
    """DC sources on the logic side of the kit buffers, for runs without the logic.

    The ring is enabled after 0.5 ns, because a running ring has no operating point
    that ngspice finds at every corner."""
    lines = []
    for name in LOGIC_OUTPUTS:
        level = vdd if codes.get(name, 0) else 0
        if name == "dco_en" and level:
            lines.append(f"vs_{name} l_{name} 0 PWL(0 0 0.5n 0 0.6n {level:.4g})")
        else:
            lines.append(f"vs_{name} l_{name} 0 {level:.4g}")
    return "\n".join(lines)


def code_levels(band, fine):
    therm = fine // 16
    levels = {"bias_en": 1, "dco_en": 1, "ratio1": 1, "div_rstb": 1}
    for bit in range(5):
        levels[f"band{bit}"] = (band >> bit) & 1
    for unit in range(15):
        levels[f"ft{unit}"] = int(unit < therm)
    for bit in range(4):
        levels[f"fb{bit}"] = ((fine % 16) >> bit) & 1
    return levels


def write_deck(path, setup, presets, shift, cycles, waves, fine_from=None, codes=None, tstop=None):
    """A run of the analog top with the logic, or with fixed codes. A run on the fitted
    behavioural oscillator takes no step grid, because its edges are exact events."""
    vdd = setup["vdd"]
    logic_nodes = " ".join(f"l_{name}" for name in COSIM_OUTPUTS)
    digital_out = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    buffers = "\n".join(
        f"xlb_{name} l_{name} vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"
        for name in LOGIC_OUTPUTS)
    lanes = "\n".join(f"cl{k} p{k} vss {LANE_LOAD}" for k in range(8))
    ip_ports = " ".join(LOGIC_OUTPUTS)
    if tstop is None:
        tstop = REF_PERIOD * (cycles + 0.5)
    if codes is None:
        ring_on = REF_PERIOD * (RING_ON_CYCLE if presets.get("gear", 0) & GEAR_HOLD else GRID_START_CYCLE)
        logic = f"""alogic_in [refclk rst_n early div_clk] [d_refclk d_rst_n d_early d_div] logic_adc
alogic [d_refclk d_rst_n d_early d_div] [{digital_out}] logic
alogic_out [{digital_out}] [{logic_nodes}] logic_dac
.model logic_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model logic_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
{cosim_model(setup['vvp'], presets, setup['trace'])}"""
    else:
        ring_on = 0.0
        logic = static_codes(codes, vdd) + "\nvs_lock l_lock 0 0"
    grid_stop = tstop if fine_from is None else fine_from
    breakpoints = ""
    if not setup.get("exact_edges"):
        breakpoints = step_grid("settle", ring_on, SETTLE_STEP, grid_stop)
    if fine_from is not None:
        breakpoints += "\n" + step_grid("fine", fine_from, FINE_STEP, tstop)
    deck = f"""riedge closed loop
.include {setup['header']}
.include {setup['netlist']}
.include {setup['kit_cells']}
.include {ROOT}/spice/riedge_analog.spice
{setup['behavioural']}
.options method=trap klu

* SUPPLIES
vdd vdd 0 {{vdd}}
vdd_logic vdd_logic 0 {{vdd}}
vss vss 0 0

* REFERENCE
vref ref_source 0 PWL(
{reference_pwl(vdd, int(np.ceil(tstop / REF_PERIOD)) + 1, shift)} )
rref ref_source ref_in {REF_SOURCE_OHMS}
vreset rst_n 0 PWL(0 0 {0.6 * REF_PERIOD:.4e} 0 {0.6 * REF_PERIOD + 1e-10:.4e} {{vdd}})

* IP AND LANE LOADS
xip vdd vss ref_in {ip_ports} refclk early div_clk p0 p1 p2 p3 p4 p5 p6 p7 riedge_analog
{lanes}

* LOGIC
{logic}
{buffers}

* STEP CONTROL
{breakpoints}

.tran {SETTLE_STEP:.4e} {tstop:.6e} 0 {IDLE_STEP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {waves} {' '.join(f'v({n})' for n in WAVES[:-1])} i(vdd)
.endc
.end
"""
    pathlib.Path(path).write_text(deck)


# RUNS
def run_ngspice(deck, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=pathlib.Path(deck).parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = pathlib.Path(log).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|Simulation interrupted", text, re.M):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


WAVES = ["ref_in", "refclk", "div_clk", "early", "p0", "l_lock", "l_div_rstb", "i(vdd)"]


def load(waves):
    return measure.read_wrdata(waves, WAVES)


def presets_for(band, fine, hold):
    integer = int(np.floor(fine))
    fraction = int(round((fine - integer) * 256))
    if fraction == 256:
        integer, fraction = integer + 1, 0
    gear = GEAR_FINE | GEAR_TRACK | (GEAR_HOLD if hold else 0)
    return {"ratio": RATIO, "band": band, "fine": integer, "frac": fraction, "gear": gear}


def release_time(time, signals, vdd):
    """Times of the divider's release by the logic and of its first rising edge."""
    release = measure.crossings(time, signals["l_div_rstb"], vdd / 2, "rise")
    edges = measure.crossings(time, signals["div_clk"], vdd / 2, "rise")
    if len(release) != 1 or len(edges) < 2 or edges[0] < release[0]:
        raise BenchError("the divider was not released once, or never ran")
    return release[0], edges[0]


def ring_frequency(time, signals, vdd, start, label):
    edges = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 8:
        raise BenchError(f"too few ring edges in {label}")
    return measure.frequency(edges)


def static_run(setup, workdir, band, fine, index):
    """Oscillator block run: the analog top with fixed codes and no logic."""
    deck = workdir / f"static{index}.sp"
    waves = workdir / f"static{index}.txt"
    write_deck(deck, setup, None, lambda k: 0.0, 0, waves, codes=code_levels(band, fine), tstop=STATIC_TIME)
    cpu = run_ngspice(deck, workdir / f"static{index}.log")
    time, signals = load(waves)
    return ring_frequency(time, signals, setup["vdd"], START_TIME, deck.name), cpu


def open_run(setup, workdir, band, fine, index):
    """The whole IP with the logic holding its codes, loop open."""
    deck = workdir / f"open{index}.sp"
    waves = workdir / f"open{index}.txt"
    ring_on = REF_PERIOD * RING_ON_CYCLE
    tstop = ring_on + START_TIME + OPEN_MEASURE_CYCLES * REF_PERIOD
    write_deck(deck, setup, presets_for(band, fine, hold=True), lambda k: 0.0, 0, waves, tstop=tstop)
    cpu = run_ngspice(deck, workdir / f"open{index}.log")
    time, signals = load(waves)
    return ring_frequency(time, signals, setup["vdd"], ring_on + START_TIME, deck.name), cpu


def choose_codes(setup, workdir):
    """Band at fine 128 nearest the target from block runs, then two fine codes on the IP."""
    cpu = 0.0
    runs = 0
    low, high = 0, 31
    frequencies = {}
    while low <= high:
        band = (low + high) // 2
        frequency, seconds = static_run(setup, workdir, band, 128, runs)
        cpu += seconds
        runs += 1
        frequencies[band] = frequency
        if frequency > TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    band = min(frequencies, key=lambda b: abs(frequencies[b] - TARGET_HZ))
    f_low_code, seconds = open_run(setup, workdir, band, FINE_LOW, 0)
    cpu += seconds
    f_high_code, seconds = open_run(setup, workdir, band, FINE_HIGH, 1)
    cpu += seconds
    runs += 2
    if not f_low_code > f_high_code:
        raise BenchError("fine code does not lower the frequency")
    estimate = FINE_LOW + (f_low_code - TARGET_HZ) / (f_low_code - f_high_code) * (FINE_HIGH - FINE_LOW)
    lsb = (f_low_code - f_high_code) / (FINE_HIGH - FINE_LOW) / TARGET_HZ
    if not 1 <= estimate <= 254:
        raise BenchError(f"preset fine code {estimate:.2f} outside the range in band {band}")

    # The thermometer and binary pieces differ by a fraction of an LSB, so the preset
    # comes from the two codes either side of the estimate.
    below = int(np.floor(estimate))
    f_below, seconds = open_run(setup, workdir, band, below, 2)
    cpu += seconds
    f_above, seconds = open_run(setup, workdir, band, below + 1, 3)
    cpu += seconds
    runs += 2
    if not f_below > f_above:
        raise BenchError(f"fine codes {below} and {below + 1} are not monotonic")
    fine = below + (f_below - TARGET_HZ) / (f_below - f_above)
    slope = (f_high_code - f_low_code) / (FINE_HIGH - FINE_LOW)
    return band, fine, lsb, ((below, f_below), (below + 1, f_below + slope)), cpu, runs


def probe_run(setup, workdir, presets, name):
    """Short run up to the divider's first edges: the starting phase and the divider delay."""
    vdd = setup["vdd"]
    deck = workdir / f"{name}.sp"
    waves = workdir / f"{name}.txt"
    write_deck(deck, setup, presets, lambda k: 0.0, PROBE_CYCLES, waves)
    cpu = run_ngspice(deck, workdir / f"{name}.log")
    time, signals = load(waves)
    release, first_div = release_time(time, signals, vdd)
    ref_edges = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    nearest = ref_edges[np.argmin(np.abs(ref_edges - first_div))]
    release_cycle = int(np.floor(release / REF_PERIOD - 0.5))
    if release_cycle < 0:
        raise BenchError("the divider was released before the first reference edge")
    lane = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    divided = measure.crossings(time, signals["div_clk"], vdd / 2, "rise")
    delays = [edge - lane[lane < edge][-1] for edge in divided if np.any(lane < edge)]
    if not delays:
        raise BenchError(f"no lane edge before a divider edge in {name}")
    return {"start_error": first_div - nearest, "release_cycle": release_cycle,
            "divider_delay": float(np.median(delays)), "cpu": cpu}


def closed_run(setup, workdir, presets, probe, name, initial_error, step_cycle, cycles, fine_from=None):
    release_cycle = probe["release_cycle"]

    # shift later reference edges so the loop starts from initial_error, then step
    def shift(k):
        value = 0.0
        if k > release_cycle:
            value += probe["start_error"] - initial_error
        if step_cycle is not None and k >= step_cycle:
            value += PHASE_STEP
        return value

    deck = workdir / f"{name}.sp"
    waves = workdir / f"{name}.txt"
    write_deck(deck, setup, presets, shift, cycles, waves, fine_from=fine_from)
    cpu = run_ngspice(deck, workdir / f"{name}.log")
    time, signals = load(waves)
    return time, signals, cpu


def fitted_behavioural(setup, workdir, band, codes, divider_delay):
    """Behavioural oscillator and divider fitted to the open runs and the transistor probe."""
    (fine_low, f_low), (fine_high, f_high) = codes
    slope = (f_high - f_low) / (fine_high - fine_low)
    models = (ROOT / "benches/loop/behavioural.spice").read_text()
    fitted = strip_subckts(models, ["sampler"])
    # the ring's fit is taken at the lane, so the buffers go with it
    parameters = (f"f_mid_mhz={f_low / 1e6:.6f} band_mid={band} fine_mid={fine_low} band_step=0.06 "
                  f"fine_lsb={-slope / f_low:.6e}")
    fitted = re.sub(r"\+ params: f_mid_mhz=\S+ band_mid=\S+ fine_mid=\S+ band_step=\S+ fine_lsb=\S+",
                    "+ params: " + parameters, fitted)
    flop_delay = max((divider_delay - 30e-12) / 3, 1e-12)
    fitted = re.sub(r"d_tff\(clk_delay=\S+", f"d_tff(clk_delay={flop_delay:.4e}", fitted)
    path = workdir / "behavioural_fitted.spice"
    path.write_text(fitted)
    cells = workdir / "cells_behavioural.spice"
    cells.write_text(strip_subckts(pathlib.Path(setup["netlist"]).read_text(), ["dco", "divider", "phase_buffer"]))
    return dict(setup, netlist=cells, behavioural=f".include {path}", exact_edges=True)


# FIGURES
def phase_errors(time, signals, vdd):
    ref_edges = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    div_edges = measure.crossings(time, signals["div_clk"], vdd / 2, "rise")
    error = measure.phase_error(ref_edges, div_edges)
    return error["ref_time"], error["error"]


def settle_figures(time, signals, vdd, lsb):
    """Lock and the phase-step response of the settling run."""
    paired, error = phase_errors(time, signals, vdd)
    final_start = REF_PERIOD * (FINAL_START_CYCLE + 0.5)
    final_stop = final_start + FINAL_CYCLES * REF_PERIOD
    final = (paired >= final_start) & (paired < final_stop)
    if final.sum() < FINAL_CYCLES - 1:
        raise BenchError("the final window has too few divider edges")
    final_error = error[final]
    band = BAND_LSB * lsb * REF_PERIOD
    inside = bool(np.all(np.abs(final_error - np.mean(final_error)) <= band))
    lock_level = signals["l_lock"][(time >= final_start) & (time <= final_stop)]
    lock_held = bool(len(lock_level) and np.all(lock_level > vdd / 2))

    # the step takes effect at the first reference edge of STEP_CYCLE
    step_edges = paired[paired > REF_PERIOD * STEP_CYCLE]
    if not len(step_edges):
        raise BenchError("no reference edge after the phase step")
    step_time = step_edges[0] - 1e-12
    after = (paired >= step_time - REF_PERIOD) & (paired < final_start)
    step = measure.step_response(paired[after], error[after], step_time, band)
    return {
        "settle_locked": int(inside and lock_held),
        "settle_lock_held": int(lock_held),
        "settle_phase_band_ok": int(inside),
        "settle_static_offset_ps": float(np.mean(final_error)) * 1e12,
        "settle_final_error_pp_ps": float(np.ptp(final_error)) * 1e12,
        "band_ps": band * 1e12,
        "step_zero_ns": step["zero_crossing"] * 1e9,
        "step_settle_ns": step["settling"] * 1e9,
    }, (paired, error)


def transistor_figures(time, signals, vdd, release_cycle, trace):
    """Count, sign of the correction, jitter, spur and power over the ten transistor cycles.

    The decision on reference edge k reaches the logic at its next rising edge, so it is the
    trace's early at cycle k + 1. Decisions have the right sign when every edge called late
    has a larger phase error than every edge called early, within DECISION_TOLERANCE; the
    integral must then move by the balance of the decisions."""
    start = REF_PERIOD * (release_cycle + 1.5) - 2e-9
    stop = start + TRANSISTOR_CYCLES * REF_PERIOD
    ref_edges = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    divided = measure.crossings(time, signals["div_clk"], vdd / 2, "rise")
    count = int(np.sum((divided >= start) & (divided < stop)))

    pairs = measure.phase_error(ref_edges, divided)
    index = np.searchsorted(ref_edges, pairs["ref_time"])
    window = (pairs["ref_time"] >= start) & (pairs["ref_time"] < stop)
    cycles, integral, early = trace
    decision = {int(cycle) - 1: int(value) for cycle, value in zip(cycles, early)}
    edges = [k for k in index[window] if k in decision and k + 1 in decision]
    if len(edges) < TRANSISTOR_CYCLES - 1:
        raise BenchError("the logic trace does not cover the transistor cycles")
    error = dict(zip(index[window], pairs["error"][window]))
    called_late = [error[k] for k in edges if decision[k] == 0]
    called_early = [error[k] for k in edges if decision[k] == 1]
    if called_late and called_early:
        ordered = min(called_late) > max(called_early) - DECISION_TOLERANCE
    elif called_late:
        ordered = min(called_late) > SAMPLER_OFFSET - ONE_SIDED_MARGIN
    else:
        ordered = max(called_early) < SAMPLER_OFFSET + ONE_SIDED_MARGIN
    code = {int(cycle): value for cycle, value in zip(cycles, integral)}
    code_change = code[edges[-1] + 2] - code[edges[0] + 1]
    balance = len(called_early) - len(called_late)
    follows = np.sign(code_change) == np.sign(balance)

    lane = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    lane = lane[(lane >= start) & (lane < stop)]
    dj = measure.dj_pp(lane, 1 / measure.frequency(lane))
    spur = measure.spur_dbc(time, signals["p0"], TARGET_HZ, 1 / REF_PERIOD, start, stop)
    power = measure.average_power(time, np.full_like(time, vdd), signals["i(vdd)"], start, stop)
    return {
        "transistor_div_edges": count,
        "transistor_count_ok": int(count == TRANSISTOR_CYCLES),
        "transistor_called_early": len(called_early),
        "transistor_called_late": len(called_late),
        "transistor_decisions_ordered": int(ordered),
        "transistor_code_change_lsb": float(code_change),
        "transistor_correction_ok": int(ordered and follows),
        "dj_pp_ps": dj * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
    }


# DRIVER
def setup_from(arguments, workdir):
    header = arguments.header or os.environ.get("SIGNOFF_HEADER")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("no corner header or cell netlist: run under signoff or give --header and --netlist")
    vdd = None
    for line in pathlib.Path(header).read_text().splitlines():
        match = re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line.strip())
        if match:
            vdd = float(match.group(1))
    if vdd is None:
        raise BenchError(f"no vdd parameter in {header}")

    behavioural = [name for name in (arguments.behavioural or "").split(",") if name]
    cells_path = pathlib.Path(netlist)
    behavioural_text = ""
    if behavioural:
        cells_path = workdir / "cells_mixed.spice"
        cells_path.write_text(strip_subckts(pathlib.Path(netlist).read_text(), behavioural))
        models = (ROOT / "benches/loop/behavioural.spice").read_text()
        kept = strip_subckts(models, [name for name in ("dco", "divider", "sampler", "phase_buffer")
                                      if name not in behavioural])
        (workdir / "behavioural.spice").write_text(kept)
        behavioural_text = f".include {workdir / 'behavioural.spice'}"

    kit_cells = workdir / "kit_cells.spice"
    kit_cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    vvp = ROOT / "build/cosim/riedge.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    return {"header": header, "netlist": cells_path, "kit_cells": kit_cells, "vdd": vdd,
            "behavioural": behavioural_text, "vvp": vvp, "trace": "logic_trace.txt"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--behavioural", help="comma-separated blocks to replace: dco,divider,sampler")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--codes", help="band,fine,lsb,f_low,f_high of earlier open runs, to skip them")
    arguments = parser.parse_args(argv)

    workdir = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(workdir) or str(workdir) == ".":
        raise BenchError("no run folder")
    workdir.mkdir(parents=True, exist_ok=True)
    setup = setup_from(arguments, workdir)

    if arguments.codes:
        band, fine, lsb, low, high = arguments.codes.split(",")
        band, fine, lsb, cpu, open_runs = int(band), float(fine), float(lsb), 0.0, 0
        codes = ((FINE_LOW, float(low)), (FINE_HIGH, float(high)))
    else:
        band, fine, lsb, codes, cpu, open_runs = choose_codes(setup, workdir)
    presets = presets_for(band, fine, hold=False)
    vdd = setup["vdd"]

    # transistor probe: starting phase and divider delay
    probe = probe_run(setup, workdir, presets, "probe")
    cpu += probe["cpu"]

    # settling run on the fitted behavioural oscillator and divider
    behavioural = fitted_behavioural(setup, workdir, band, codes, probe["divider_delay"])
    settle_probe = probe_run(behavioural, workdir, presets, "settle_probe")
    time, signals, seconds = closed_run(behavioural, workdir, presets, settle_probe, "settle",
                                        INITIAL_ERROR, STEP_CYCLE, FINAL_START_CYCLE + FINAL_CYCLES + 1)
    cpu += settle_probe["cpu"] + seconds
    settle, (paired, error) = settle_figures(time, signals, vdd, lsb)
    settle_steps = len(time)
    plot_settle(workdir, arguments.plot, setup, paired, error, settle)

    # ten cycles on transistors from near lock
    release_cycle = probe["release_cycle"]
    fine_from = REF_PERIOD * (release_cycle + 1.5) - 2e-9
    time, signals, seconds = closed_run(setup, workdir, presets, probe, "transistor", TRANSISTOR_ERROR, None,
                                        release_cycle + TRANSISTOR_CYCLES + 2, fine_from=fine_from)
    cpu += seconds
    transistor = transistor_figures(time, signals, vdd, release_cycle, measure_trace(workdir / setup["trace"]))

    locked = settle["settle_locked"] and transistor["transistor_count_ok"] and transistor["transistor_correction_ok"]
    print(f"band = {band}")
    print(f"fine_preset = {fine:.4f}")
    print(f"fine_lsb_pct = {lsb * 100:.5f}")
    print(f"divider_delay_ps = {probe['divider_delay'] * 1e12:.1f}")
    print(f"start_error_ps = {probe['start_error'] * 1e12:.2f}")
    for name, value in {**settle, **transistor}.items():
        print(f"{name} = {value:.6g}")
    print(f"locked = {int(locked)}")
    print(f"settle_steps = {settle_steps}")
    print(f"transistor_steps = {len(time)}")
    print(f"open_runs = {open_runs}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


def plot_settle(workdir, path, setup, paired, error, settle):
    trace_cycles, trace_codes, _ = measure_trace(workdir / setup["trace"])
    cycles = (paired - REF_PERIOD / 2) / REF_PERIOD
    tracking = np.argmax(np.abs(error) < REF_PERIOD / 4)
    cycles, error = cycles[tracking:], error[tracking:]
    codes = np.interp(np.round(cycles), trace_cycles, trace_codes)
    offset = settle["settle_static_offset_ps"]
    measure.plot_lock_transient(path or workdir / "lock_transient.png", cycles, error * 1e12 - offset, codes,
                                band_ps=settle["band_ps"],
                                title=f"Settling run, 800 MHz, fine gear, less {offset:.0f} ps")


def measure_trace(path):
    """Per-cycle trace of the bench's logic wrapper: cycle, fine code, early."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] < 6:
        raise BenchError(f"{path} has too few columns")
    return rows[:, 0], rows[:, 1] + rows[:, 2] / 4096.0, rows[:, 3]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
