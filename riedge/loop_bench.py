"""Closed-loop bench: the transistor IP at one corner with the logic under d_cosim."""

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
FINAL_START_CYCLE = 150
FINAL_CYCLES = 40

# Sequencer of the logic: the ring is enabled by cycle 24 and the divider released at
# cycle 29. Closed runs keep the long step until cycle 26, so that the probe and the closed
# run take the same steps up to the release.
RING_ON_CYCLE = 24
GRID_START_CYCLE = 26
PROBE_CYCLES = 33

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
LOGIC_STATUS = ["lock"]

# d_cosim takes the first node of a bracket as the vector's MSB
COSIM_INPUTS = ["refclk", "rst_n", "early", "div"]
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
    fine = FINE_LOW + (f_low_code - TARGET_HZ) / (f_low_code - f_high_code) * (FINE_HIGH - FINE_LOW)
    lsb = (f_low_code - f_high_code) / (FINE_HIGH - FINE_LOW) / TARGET_HZ
    if not 1 <= fine <= 254:
        raise BenchError(f"preset fine code {fine:.2f} outside the range in band {band}")
    return band, fine, lsb, cpu, runs


def closed_run(setup, workdir, band, fine, lsb):
    vdd = setup["vdd"]
    presets = presets_for(band, fine, hold=False)

    # short run to find the starting phase
    probe_deck = workdir / "probe.sp"
    probe_waves = workdir / "probe.txt"
    write_deck(probe_deck, setup, presets, lambda k: 0.0, PROBE_CYCLES, probe_waves)
    cpu = run_ngspice(probe_deck, workdir / "probe.log")
    time, signals = load(probe_waves)
    release, first_div = release_time(time, signals, vdd)
    ref_edges = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    nearest = ref_edges[np.argmin(np.abs(ref_edges - first_div))]
    start_error = first_div - nearest
    release_cycle = int(np.floor(release / REF_PERIOD - 0.5))
    if release_cycle < 0:
        raise BenchError("the divider was released before the first reference edge")

    # shift later reference edges so the loop starts from INITIAL_ERROR, then step
    def shift(k):
        value = 0.0
        if k > release_cycle:
            value += start_error - INITIAL_ERROR
        if k >= STEP_CYCLE:
            value += PHASE_STEP
        return value

    deck = workdir / "closed.sp"
    waves = workdir / "closed.txt"
    cycles = FINAL_START_CYCLE + FINAL_CYCLES + 1
    fine_from = REF_PERIOD * (FINAL_START_CYCLE + 0.5) - 2e-9
    write_deck(deck, setup, presets, shift, cycles, waves, fine_from=fine_from)
    cpu += run_ngspice(deck, workdir / "closed.log")
    time, signals = load(waves)
    return time, signals, cpu, start_error, release_cycle


# FIGURES
def figures(time, signals, vdd, lsb):
    ref_edges = measure.crossings(time, signals["ref_in"], vdd / 2, "rise")
    div_edges = measure.crossings(time, signals["div_clk"], vdd / 2, "rise")
    error = measure.phase_error(ref_edges, div_edges)
    paired = error["ref_time"]
    final_start = REF_PERIOD * (FINAL_START_CYCLE + 0.5)
    final_stop = final_start + FINAL_CYCLES * REF_PERIOD
    final = (paired >= final_start) & (paired < final_stop)
    if final.sum() < FINAL_CYCLES - 1:
        raise BenchError("the final window has too few divider edges")
    final_error = error["error"][final]
    band = BAND_LSB * lsb * REF_PERIOD
    inside = bool(np.all(np.abs(final_error - np.mean(final_error)) <= band))

    lock_level = signals["l_lock"][(time >= final_start) & (time <= final_stop)]
    lock_held = bool(len(lock_level) and np.all(lock_level > vdd / 2))

    lane_edges = measure.crossings(time, signals["p0"], vdd / 2, "rise")
    lane_edges = lane_edges[(lane_edges >= final_start) & (lane_edges < final_stop)]
    dj = measure.dj_pp(lane_edges, REF_PERIOD / RATIO)
    spur = measure.spur_dbc(time, signals["p0"], TARGET_HZ, 1 / REF_PERIOD, final_start, final_stop)
    power = measure.average_power(time, np.full_like(time, vdd), signals["i(vdd)"], final_start, final_stop)

    # the step takes effect at the first reference edge of STEP_CYCLE
    step_edges = paired[paired > REF_PERIOD * STEP_CYCLE]
    if not len(step_edges):
        raise BenchError("no reference edge after the phase step")
    step_time = step_edges[0] - 1e-12
    after = (paired >= step_time - REF_PERIOD) & (paired < final_start)
    step = measure.step_response(paired[after], error["error"][after], step_time, band)
    return {
        "locked": int(inside and lock_held),
        "lock_held": int(lock_held),
        "phase_band_ok": int(inside),
        "static_offset_ps": float(np.mean(final_error)) * 1e12,
        "final_error_pp_ps": float(np.ptp(final_error)) * 1e12,
        "band_ps": band * 1e12,
        "dj_pp_ps": dj * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "step_zero_ns": step["zero_crossing"] * 1e9,
        "step_settle_ns": step["settling"] * 1e9,
    }, (paired, error["error"])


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
        kept = strip_subckts(models, [name for name in ("dco", "divider", "sampler") if name not in behavioural])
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
    parser.add_argument("--codes", help="band,fine,lsb from an earlier run, to skip the open runs")
    parser.add_argument("--figures-only", action="store_true",
                        help="measure the closed run already in the run folder (needs --codes)")
    arguments = parser.parse_args(argv)

    workdir = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(workdir) or str(workdir) == ".":
        raise BenchError("no run folder")
    workdir.mkdir(parents=True, exist_ok=True)
    setup = setup_from(arguments, workdir)

    if arguments.codes:
        band, fine, lsb = arguments.codes.split(",")
        band, fine, lsb, cpu, open_runs = int(band), float(fine), float(lsb), 0.0, 0
    else:
        band, fine, lsb, cpu, open_runs = choose_codes(setup, workdir)
    if arguments.figures_only:
        time, signals = load(workdir / "closed.txt")
        start_error = float("nan")
    else:
        time, signals, seconds, start_error, release_cycle = closed_run(setup, workdir, band, fine, lsb)
        cpu += seconds
    values, (cycles_time, error) = figures(time, signals, setup["vdd"], lsb)

    print(f"band = {band}")
    print(f"fine_preset = {fine:.4f}")
    print(f"fine_lsb_pct = {lsb * 100:.5f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"closed_steps = {len(time)}")
    print(f"open_runs = {open_runs}")
    print(f"cpu_s = {cpu:.1f}")

    plot = arguments.plot or workdir / "lock_transient.png"
    if plot:
        trace_cycles, trace_codes = measure_trace(workdir / setup["trace"])
        cycles = (cycles_time - REF_PERIOD / 2) / REF_PERIOD
        tracking = np.argmax(np.abs(error) < REF_PERIOD / 4)
        cycles, error = cycles[tracking:], error[tracking:]
        codes = np.interp(np.round(cycles), trace_cycles, trace_codes)
        offset = values["static_offset_ps"]
        measure.plot_lock_transient(plot, cycles, error * 1e12 - offset, codes, band_ps=values["band_ps"],
                                    title=f"800 MHz, fine gear, less {offset:.0f} ps offset")
    return 0


def measure_trace(path):
    """Per-cycle fine code written by the bench's logic wrapper: cycle, integer, fraction."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] < 3:
        raise BenchError(f"{path} has too few columns")
    return rows[:, 0], rows[:, 1] + rows[:, 2] / 4096.0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
