"""Closed-loop bench at one corner: static runs of the analog top, a dither run of the whole
transistor IP, a settling run on a behavioural oscillator and divider fitted to them, and
twenty reference cycles of the whole transistor IP from the fitted preset."""

import argparse
import os
import pathlib
import re
import resource
import time as time_module
import subprocess
import sys

import numpy as np

from riedge import loop_figures as figures
from riedge import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# REFERENCE AND TIMING
REF_PERIOD = 10e-9
REF_EDGE = 150e-12
REF_SOURCE_OHMS = 200
RATIO = 8
TARGET_HZ = RATIO / REF_PERIOD
LANE_LOAD = "50f"

# Time steps: long while the ring is off and about 60 a ring cycle while it runs, from a
# grid of breakpoints 100 ps apart, after each of which ngspice takes about four shrinking
# steps. The ring's frequency depends on the step (1.7% between this grid and a uniform
# 20 ps limit), so every frequency that is compared with another, static, dithered or
# tracking, is taken on this one grid. Its edges scatter by about 0.4 ps rms a period.
IDLE_STEP = 250e-12
PRINT_STEP = 25e-12
COARSE_PITCH = 100e-12

# ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit when it
# holds any XSPICE device (the logic's bridges), which doubles the time points of a run of
# the whole IP and moves its ring against the static runs, which have none. Every deck
# keeps ngspice's own 7. On the static deck of band 8, fine 94 at tt the ring ran 0.08%
# slower at 7 than at 1 and its period scattered by 0.49 ps rms against 0.29 ps, which
# only adds to dj_pp_ps (side runs, doc/notes.md).
TRTOL = 7

# The sequencer's timing comes from a short behavioural run, and every run checks it. The
# step grid starts one cycle before the ring is enabled.
TIMING_CYCLES = 60

# Ring settling. With en low the ring holds n0 low and the other nodes high, so at enable
# every off band plate and mid-rail are pulled away from their running level, and they
# recharge with a time constant near 45 ns (ss_hot). The ring's frequency creeps by about
# 3% over its first 150 ns and still by 0.1 LSB a reference cycle at 100 ns, which the
# fine gear cannot follow. Every window on the whole transistor IP therefore opens
# SETTLE_CYCLES after enable.
SETTLE_CYCLES = 30

# Static runs: each code is measured over the last STATIC_WINDOW of its hold. The band comes
# from short runs at fine 128, on a ring that has not settled, and the fine estimate from
# a settled run that walks x, y, x, so that what is left of the creep shows as drift.
BAND_HOLD = 16e-9
STATIC_SETTLE = 100e-9
WIDE_HOLD = 10e-9
STATIC_WINDOW = 8e-9
STATIC_DRIFT_LSB = 3.0
FINE_LOW = 112
FINE_HIGH = 144

# Dither run: fraction 1/2, measured over whole dither periods. Each cycle's frequency is
# taken from DITHER_SETTLE after its reference edge, when its code has reached the ring.
DITHER_CYCLES = 4
DITHER_SETTLE = 1.5e-9

# Settling run on the fitted behavioural oscillator and divider, in cycles after the
# release. The probe acquires with Kp raised to 1 LSB to find the sampler's offset.
PROBE_CYCLES = 3
OFFSET_CYCLES = 40
OFFSET_AVERAGE = 16
OFFSET_PROBE_START = 50e-12
# The bench runs the fine gear at Kp 1/8 and Ki 1/1024, 3.2 times the register defaults,
# where the dither's and the limit cycle's steps are largest.
KP_FINE = 7 << 4 | 0
KI_FINE = 7 << 4 | 0
KP_ACQUIRE = 4 << 4 | 0
SETTLE_START = 20e-12
STEP_LSB = 4
STEP_AFTER = 48
# The lock detector declares lock after two whole 64-cycle windows in fine gear, which
# begin when tracking does, so the final window opens after both and a few cycles more.
FINAL_AFTER = 140
FINAL_CYCLES = 40

# Transistor run: the session goes on from the dither run's pause; three register writes
# load the preset and drop the hold, and the preset reaches the ring CODE_AFTER cycles after
# the first write. The host reads the writes at the first reference edge after the pause, so
# they begin an edge later. Two cycles after the code's arrival the reference is moved so that
# the window opens at the wanted phase error.
TRANSISTOR_CYCLES = 20
TRANSISTOR_START = 1e-12
CODE_AFTER = 3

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
CODE_NODES = [f"ft{i}" for i in range(15)] + [f"fb{i}" for i in range(4)]
WAVES = ["ref_in", "refclk", "div_clk", "early", "p0", "l_lock", "l_div_rstb", "l_dco_en"] + CODE_NODES + ["i(vdd)"]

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


def pulse_values(vdd, shift):
    """PULSE parameters whose rising edges start at (k + 1/2)·T_ref + shift, for every k
    whose edge lies after the first period: the edges of reference_pwl with a constant
    shift. A session moves the edges still to come by altering the delay."""
    delay = (REF_PERIOD / 2 + shift) % REF_PERIOD
    return (f"0 {vdd:.4g} {delay:.6e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e}")


def wrapped(shift):
    """A shift taken into (-T_ref/2, T_ref/2]."""
    return -((-shift + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2)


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


def cosim_model(vvp, plusargs):
    arguments = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
    return (f'.model logic d_cosim simulation="ivlng" delay=10p\n'
            f'+ sim_args=["{vvp}" {arguments} "+trace"]')


def step_grid(name, start, pitch, stop):
    """A dangling PWL source with a breakpoint every pitch from start to stop.

    A PULSE source with zero width is not used, because ngspice drops its breakpoints."""
    count = int(np.ceil((stop - start) / pitch)) + 1
    points = [f"{start + k * pitch:.6e} {k % 2}" for k in range(count)]
    lines = [" ".join(points[index:index + 8]) for index in range(0, count, 8)]
    return (f"vgrid_{name} grid_{name} 0 PWL(0 0\n+ " + "\n+ ".join(lines) + ")\n"
            f"rgrid_{name} grid_{name} 0 1k")


def code_levels(band, fine):
    levels = {"bias_en": 1, "dco_en": 1, "ratio1": 1, "div_rstb": 1}
    for bit in range(5):
        levels[f"band{bit}"] = (band >> bit) & 1
    for unit in range(15):
        levels[f"ft{unit}"] = int(unit < fine // 16)
    for bit in range(4):
        levels[f"fb{bit}"] = ((fine % 16) >> bit) & 1
    return levels


def static_sources(schedule, vdd):
    """PWL sources on the logic side of the kit buffers that walk through fixed codes.

    The ring is enabled after 0.5 ns, because a running ring has no operating point that
    ngspice finds at every corner."""
    lines = []
    for name in LOGIC_OUTPUTS:
        points = [(0.0, 0.0)] if name == "dco_en" else []
        for start, levels in schedule:
            level = vdd if levels.get(name, 0) else 0.0
            start = max(start, 0.6e-9 if name == "dco_en" else 0.0)
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points += [(start - 100e-12, points[-1][1]), (start, level)]
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        lines.append(f"vs_{name} l_{name} 0 PWL({text})")
    return "\n".join(lines)


def write_deck(path, setup, waves, tstop, presets=None, schedule=None, shift=None, grids=(), session=False):
    """A run of the analog top with the logic under d_cosim, or with a schedule of fixed codes.

    A session deck has a PULSE reference and no run in its control block: a Session runs it."""
    vdd = setup["vdd"]
    logic_nodes = " ".join(f"l_{name}" for name in COSIM_OUTPUTS)
    digital_out = " ".join(f"d_{name}" for name in COSIM_OUTPUTS)
    buffers = "\n".join(
        f"xlb_{name} l_{name} vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"
        for name in LOGIC_OUTPUTS)
    lanes = "\n".join(f"cl{k} p{k} vss {LANE_LOAD}" for k in range(8)) if setup.get("lanes", True) else ""
    if presets is not None:
        logic = f"""alogic_in [refclk rst_n early div_clk] [d_refclk d_rst_n d_early d_div] logic_adc
alogic [d_refclk d_rst_n d_early d_div] [{digital_out}] logic
alogic_out [{digital_out}] [{logic_nodes}] logic_dac
.model logic_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model logic_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
{cosim_model(setup['vvp'], presets)}"""
    else:
        logic = static_sources(schedule, vdd) + "\nvs_lock l_lock 0 0"
    shift = shift or (lambda k: 0.0)
    if session:
        reference = f"vref ref_source 0 PULSE({pulse_values(vdd, 0.0)})"
        commands = "set noaskquit"
    else:
        reference = f"vref ref_source 0 PWL(\n{reference_pwl(vdd, int(np.ceil(tstop / REF_PERIOD)) + 1, shift)} )"
        commands = f"run\nwrdata {waves} {wave_vectors(WAVES)}"
    breakpoints = "\n".join(step_grid(*grid) for grid in grids)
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
{reference}
rref ref_source ref_in {REF_SOURCE_OHMS}
vreset rst_n 0 PWL(0 0 {0.6 * REF_PERIOD:.4e} 0 {0.6 * REF_PERIOD + 1e-10:.4e} {{vdd}})

* IP AND LANE LOADS
xip vdd vss ref_in {' '.join(LOGIC_OUTPUTS)} refclk early div_clk p0 p1 p2 p3 p4 p5 p6 p7 riedge_analog
{lanes}

* LOGIC
{logic}
{buffers}

* STEP CONTROL
{breakpoints}

.tran {PRINT_STEP:.4e} {tstop:.6e} 0 {IDLE_STEP:.4e}
.control
set num_threads=1
set xtrtol={TRTOL}
set wr_singlescale
set wr_vecnames
{commands}
.endc
.end
"""
    pathlib.Path(path).write_text(deck)


def wave_vectors(names):
    """ngspice's names for the waves: a node as v(node), a current as given."""
    return " ".join(n if n.startswith("i(") else f"v({n})" for n in names)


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


class Runs:
    """Runs one deck after another and books their CPU time and time steps."""

    def __init__(self, setup, workdir, reuse=False):
        self.setup, self.workdir, self.reuse = setup, workdir, reuse
        self.cpu, self.steps, self.reused = 0.0, {}, []
        self.ring_cycle = self.release_cycle = None

    def __call__(self, name, setup=None, **deck):
        setup = setup or self.setup
        path = self.workdir / f"{name}.sp"
        waves = self.workdir / f"{name}.txt"
        write_deck(path, setup, waves, **deck)

        # While working, a deck whose text and behavioural models are unchanged since its
        # last complete run in this folder need not run again, because every run is exact.
        key = path.read_text() + setup.get("models_text", "")
        stored = self.workdir / f"{name}.done"
        if self.reuse and waves.exists() and stored.exists() and stored.read_text() == key:
            self.reused.append(name)
        else:
            stored.unlink(missing_ok=True)
            self.cpu += run_ngspice(path, self.workdir / f"{name}.log")
            trace = self.workdir / setup["trace"]
            if trace.exists():
                trace.replace(self.workdir / f"{name}_trace.txt")
            stored.write_text(key)
        time, signals = measure.read_wrdata(waves, WAVES)
        self.steps[name] = len(time)
        return time, signals


class Session:
    """One ngspice process in pipe mode that runs a deck in stages.

    At the end of each stage ngspice pauses. The bench reads the waveform so far, may move
    the reference edges still to come (by altering the delay of the PULSE source vref) and
    may leave the co-simulation's host a file of later register writes; then the run
    resumes. So the transistor run goes on from the dither run's state, and its repeat from
    its own, with no second settling of the ring. The deck's control block must not run it."""

    def __init__(self, folder, name, deck, vdd, waves=WAVES):
        self.name, self.vdd, self.waves = name, vdd, list(waves)
        # a folder of its own, because the settling runs write their logic trace while it waits
        self.workdir = pathlib.Path(folder) / name
        self.workdir.mkdir(parents=True, exist_ok=True)
        for stale in list(self.workdir.glob("logic_writes_*")) + list(self.workdir.glob(f"{name}_*")):
            stale.unlink()
        self.path = self.workdir / f"{name}.sp"
        self.path.write_text(deck)
        self.stage = self.writes = 0
        self.steps, self.cpu = {}, 0.0
        self.shift, self.now = 0.0, 0.0
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.path)], stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, cwd=self.workdir, text=True)

    def command(self, *lines):
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise BenchError(f"ngspice ended during {self.name}, see {self.log.name}") from None

    def until(self, stop):
        """Run or resume to the first time point past stop, and read the waveform so far."""
        self.stage += 1
        waves = self.workdir / f"{self.name}_{self.stage}.txt"
        part, done = waves.with_suffix(".part"), waves.with_suffix(".done")
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if self.now == 0 else "resume",
                     f"wrdata {part} {wave_vectors(self.waves)}", f"shell mv {part} {waves}", f"shell touch {done}")
        self.wait_for(done)
        self.check_log()
        if not waves.exists():
            raise BenchError(f"{self.name} wrote no waveform in its stage {self.stage}, see {self.log.name}")
        time, signals = measure.read_wrdata(waves, self.waves)
        if time[-1] < stop:
            raise BenchError(f"{self.name} stopped at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
        self.steps[f"{self.name}_{self.stage}"] = len(time)
        self.now = time[-1]
        return time, signals

    def next_edge(self):
        """The host's count of the first reference edge after the pause."""
        return int(np.floor((self.now - self.shift) / REF_PERIOD - 0.5)) + 1

    def move_reference(self, target):
        """Move the reference edges still to come to target's place modulo a period, by the
        shorter way round, in steps of at most a quarter period. Each step waits for a pause
        in the low half of a cycle of both the old and the new waveform, so that no edge is
        skipped or made twice. The host counts the edges that come, so its cycle k rises at
        (k + 1/2)·T_ref + shift with the shift reached here."""
        delta = wrapped(target - self.shift)
        steps = 1 if abs(delta) <= REF_PERIOD / 4 else 2
        for _ in range(steps):
            new = self.shift + delta / steps
            cycle = self.next_edge() - 1
            while True:
                lower = (cycle + 1) * REF_PERIOD + max(self.shift, new) + 0.2e-9
                upper = (cycle + 1.5) * REF_PERIOD + min(self.shift, new) - 0.1e-9
                if lower > self.now + 0.02e-9:
                    break
                cycle += 1
            self.pause(lower, upper)
            self.command(f"alter @vref[pulse] = [ {pulse_values(self.vdd, new)} ]")
            self.shift = new

    def pause(self, stop, latest):
        """Resume to the first time point past stop, which must come before latest."""
        self.stage += 1
        mark = self.workdir / f"{self.name}_{self.stage}.time"
        part = mark.with_suffix(".part")
        mark.unlink(missing_ok=True)
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if self.now == 0 else "resume",
                     f"let pause_time = time[length(time) - 1]", f"wrdata {part} pause_time",
                     f"shell mv {part} {mark}")
        self.wait_for(mark)
        self.check_log()
        reached = float(mark.read_text().split()[-1])
        if not stop < reached <= latest:
            raise BenchError(f"{self.name} paused at {reached * 1e9:.4f} ns, outside {stop * 1e9:.4f} to "
                             f"{latest * 1e9:.4f} ns")
        self.now = reached

    def wait_for(self, path):
        while not path.exists():
            ended, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if ended:
                self.process.returncode = os.waitstatus_to_exitcode(status)
                self.cpu += usage.ru_utime + usage.ru_stime
                raise BenchError(f"ngspice ended during {self.name}, see {self.log.name}")
            time_module.sleep(0.2)

    def write_registers(self, writes):
        """Register writes (cycle, address, data) that the host reads at its next reference edge."""
        self.writes += 1
        path = self.workdir / f"logic_writes_{self.writes}.txt"
        part = path.with_suffix(".part")
        part.write_text("".join(f"{cycle} {address} {data}\n" for cycle, address, data in writes))
        part.replace(path)

    def check_log(self):
        self.log.flush()
        text = pathlib.Path(self.log.name).read_text(errors="replace")
        if re.search(r"^Error|simulation interrupted due to error|timestep too small|aborted|cosim_top:|"
                     r"no such vector|cannot open", text, re.M | re.I):
            raise BenchError(f"ngspice reported an error in {self.name}, see {self.log.name}")

    def close(self):
        """End ngspice and book its own CPU time (other runs may have ended while it waited)."""
        if self.process.returncode is None:
            try:
                self.command("quit")
                self.process.stdin.close()
            except BenchError:
                pass
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu += usage.ru_utime + usage.ru_stime
        self.log.close()


def presets_for(band, fine, hold=False, kp=KP_FINE):
    """Register presets. KP and KI are always written, so every run starts on the same cycle."""
    integer, fraction = figures.preset_bytes(fine)
    gear = GEAR_FINE | GEAR_TRACK | (GEAR_HOLD if hold else 0)
    return {"ratio": RATIO, "band": band, "fine": integer, "frac": fraction, "gear": gear, "kp": kp, "ki": KI_FINE}


def rising(time, signals, name, vdd):
    return measure.crossings(time, signals[name], vdd / 2, "rise")


def sampled(time, signals, name, instants, vdd):
    return (np.interp(instants, time, signals[name]) > vdd / 2).astype(int)


def fine_codes(time, signals, instants, vdd):
    """Fine code on the IP's ports at the given instants."""
    therm = sum(sampled(time, signals, f"ft{i}", instants, vdd) for i in range(15))
    binary = sum(sampled(time, signals, f"fb{i}", instants, vdd) << i for i in range(4))
    return 16 * therm + binary


def edge_before(instant):
    """Index of the last reference edge before an instant."""
    return int(np.floor(instant / REF_PERIOD - 0.5))


def sequencer_timing(runs, band):
    """Reference edges that enable the ring and release the divider, from a behavioural run."""
    models = ROOT / "benches/loop/settling.spice"
    behavioural = dict(runs.setup, behavioural=f".include {models}", lanes=False, models_text=models.read_text(),
                       netlist=runs.workdir / "cells_behavioural.spice")
    behavioural["netlist"].write_text(
        strip_subckts(pathlib.Path(runs.setup["netlist"]).read_text(), ["dco", "divider", "phase_buffer"]))
    time, signals = runs("timing", behavioural, tstop=REF_PERIOD * TIMING_CYCLES,
                         presets=presets_for(band, 128.5, hold=True))
    vdd = runs.setup["vdd"]
    ring_on = measure.crossings(time, signals["l_dco_en"], vdd / 2, "rise")
    release = measure.crossings(time, signals["l_div_rstb"], vdd / 2, "rise")
    if len(ring_on) != 1 or len(release) != 1:
        raise BenchError(f"the sequencer did not enable the ring and release the divider in {TIMING_CYCLES} cycles")
    runs.ring_cycle, runs.release_cycle = edge_before(ring_on[0]), edge_before(release[0])


def start_of(runs, time, signals):
    """Ring enable, divider release, and the first divider edge paired with the edge after the release."""
    vdd = runs.setup["vdd"]
    ring_on = measure.crossings(time, signals["l_dco_en"], vdd / 2, "rise")
    release = measure.crossings(time, signals["l_div_rstb"], vdd / 2, "rise")
    divided = rising(time, signals, "div_clk", vdd)
    ref_edges = rising(time, signals, "ref_in", vdd)
    if len(ring_on) != 1 or len(release) != 1:
        raise BenchError("the ring was not enabled once, or the divider not released once")
    if edge_before(ring_on[0]) != runs.ring_cycle or edge_before(release[0]) != runs.release_cycle:
        raise BenchError(f"the ring started at {ring_on[0] * 1e9:.1f} ns and the divider was released at "
                         f"{release[0] * 1e9:.1f} ns, not after edges {runs.ring_cycle} and {runs.release_cycle}")

    # The reference edge that releases the divider must not move, so the shift starts at
    # the next edge. Its divider edge is the first one that the shift can reach without
    # moving the edge before the previous falling edge.
    first = runs.release_cycle + 1
    if first >= len(ref_edges):
        raise BenchError("the run ended at the divider's release")
    after = divided[(divided > release[0]) & (divided > ref_edges[first] - REF_PERIOD / 2 + 1e-9)]
    if len(after) < 1:
        raise BenchError("the divider never ran after its release")
    return {"ring_on": ring_on[0], "release": release[0], "first_div": after[0],
            "first_cycle": first, "start_error": after[0] - ref_edges[first]}


def shift_from(first_cycle, start_error, wanted, step_cycle=None, step=0.0):
    """Reference shift that moves the first divider edge to the wanted error, then a step."""
    def shift(k):
        value = start_error - wanted if k >= first_cycle else 0.0
        if step_cycle is not None and k >= step_cycle:
            value += step
        return value
    return shift


# STATIC RUNS
def static_walk(runs, name, band, holds, grids):
    """Ring frequency over the last window of each (fine code, hold) in turn."""
    vdd = runs.setup["vdd"]
    schedule, start = [], 0.0
    for fine, hold in holds:
        schedule.append((start, code_levels(band, fine)))
        start += hold
    time, signals = runs(name, tstop=start, schedule=schedule, grids=grids(start))
    lane = rising(time, signals, "p0", vdd)
    frequencies = []
    for stop, _ in schedule[1:] + [(start, None)]:
        stop = min(stop - 0.2e-9, lane[-1])
        frequencies.append(figures.mean_frequency(lane, stop - STATIC_WINDOW, stop))
    return frequencies


def choose_band(runs):
    """Band at fine 128 nearest the target, by bisection on the band code."""
    low, high = 0, 31
    frequencies = {}
    while low <= high:
        band = (low + high) // 2
        (frequency,) = static_walk(runs, f"band{band}", band, [(128, BAND_HOLD)],
                                   lambda stop: [("ring", 0.5e-9, COARSE_PITCH, stop)])
        frequencies[band] = frequency
        if frequency > TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    return min(frequencies, key=lambda b: abs(frequencies[b] - TARGET_HZ))


# DITHER RUN
def window_cycle(runs):
    """Reference edge that opens the dither window, once the ring has settled."""
    return runs.ring_cycle + SETTLE_CYCLES


def dither_run(runs, band, integer):
    """Whole transistor IP held at integer + 1/2: each code's frequency, the divider and the phase.

    The run is the first stage of the session that the transistor run and its repeat go on
    from. Soon after the divider's release the session pauses and moves the reference onto
    the divider, so that every later move is short; it pauses again after edge `load`."""
    vdd = runs.setup["vdd"]
    first = window_cycle(runs)
    load = first + DITHER_CYCLES + 1
    # room for the transistor run and its repeat, each after up to two moves of the reference
    longest = load + 2 * (CODE_AFTER + TRANSISTOR_CYCLES + 10) + 8
    tstop = REF_PERIOD * longest
    deck = runs.workdir / "loop.sp"
    write_deck(deck, runs.setup, None, tstop=tstop, presets=dict(presets_for(band, integer + 0.5, hold=True), writes=1),
               grids=[("ring", REF_PERIOD * runs.ring_cycle, COARSE_PITCH, tstop)], session=True)
    session = Session(runs.workdir, "loop", deck.read_text(), vdd)
    try:
        time, signals = session.until(REF_PERIOD * (runs.release_cycle + 2.25))
        start = start_of(runs, time, signals)
        session.move_reference(start["start_error"])
        if session.next_edge() >= first:
            raise BenchError(f"the reference was moved onto the divider only at edge {session.next_edge()}")
        time, signals = session.until(REF_PERIOD * (load + 1.25) + session.shift)
        return session, dither_figures(runs, time, signals, integer, first, load)
    except BaseException:
        session.close()
        raise


def dither_figures(runs, time, signals, integer, first, load):
    vdd = runs.setup["vdd"]
    start = start_of(runs, time, signals)
    ref_edges = rising(time, signals, "ref_in", vdd)
    if load >= len(ref_edges):
        raise BenchError("the dither run ended before its window")
    window = ref_edges[first:first + DITHER_CYCLES + 1]
    lane = rising(time, signals, "p0", vdd)
    frequency = figures.mean_frequency(lane, window[0] + REF_PERIOD / 2, window[-1] + REF_PERIOD / 2)

    codes = fine_codes(time, signals, window[:-1] + REF_PERIOD / 2, vdd)
    if sorted(set(codes.tolist())) != [integer, integer + 1] or abs(np.mean(codes) - integer - 0.5) > 0.01:
        raise BenchError(f"the dither run applied codes {codes.tolist()}, not {integer} and {integer + 1} in turn")
    split = figures.code_frequencies(lane, window, codes, DITHER_SETTLE)

    # the divider kept one edge a cycle through the window
    ref_times, error = phase_errors(time, signals, vdd)
    held = (ref_times > window[0] - REF_PERIOD / 4) & (ref_times < ref_edges[load] + REF_PERIOD / 4)
    if held.sum() < DITHER_CYCLES + 1:
        raise BenchError("the dither run lost divider edges in its window")

    divided = rising(time, signals, "div_clk", vdd)
    divided = divided[divided > start["first_div"]]
    delays = [edge - lane[lane < edge][-1] for edge in divided]
    rise = figures.transition_time(time, signals["div_clk"], 0.2 * vdd, 0.8 * vdd, "rise", after=start["first_div"])
    fall = figures.transition_time(time, signals["div_clk"], 0.2 * vdd, 0.8 * vdd, "fall", after=start["first_div"])
    return dict(start, frequency=frequency, f_integer=split[integer], f_next=split[integer + 1],
                divider_delay=float(np.median(delays)), div_rise=rise / 0.6, div_fall=fall / 0.6)


# BEHAVIOURAL OSCILLATOR AND DIVIDER
def fitted_behavioural(setup, workdir, band, integer, f_integer, lsb, dither):
    """Oscillator at the static curve moved by the dither's shift, divider with the
    transistor divider's delay and edges. Only the divider is loaded."""
    models = (ROOT / "benches/loop/settling.spice").read_text()
    parameters = (f"f_mid_mhz={f_integer / 1e6:.6f} band_mid={band} fine_mid={integer} band_step=0.06 "
                  f"fine_lsb={lsb:.6e} ratio={RATIO}")
    fitted, count = re.subn(r"\+ params: f_mid_mhz=.*$", "+ params: " + parameters, models, flags=re.M)

    # the divider's output ramp is linear, so its 20-80% time is 0.6 of the full edge
    delay = max(dither["divider_delay"] - dither["div_rise"] / 2, 1e-12)
    fitted, delays = re.subn(r"d_buffer\(rise_delay=\S+ fall_delay=\S+\)",
                             f"d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})", fitted)
    divider = fitted.index(".subckt divider")
    edited, edges = re.subn(r"t_rise=\S+ t_fall=\S+\)",
                            f"t_rise={dither['div_rise']:.4e} t_fall={dither['div_fall']:.4e})", fitted[divider:])
    if count != 1 or delays != 1 or edges != 1:
        raise BenchError("benches/loop/settling.spice has lost a parameter line that the fit writes")
    path = workdir / "settling_fitted.spice"
    path.write_text(fitted[:divider] + edited)
    cells = workdir / "cells_behavioural.spice"
    cells.write_text(strip_subckts(pathlib.Path(setup["netlist"]).read_text(), ["dco", "divider", "phase_buffer"]))
    return dict(setup, netlist=cells, behavioural=f".include {path}", lanes=False, models_text=path.read_text())


# SETTLING RUN
def settle_runs(runs, behavioural, presets, lsb):
    """Probe, offset acquisition with Kp raised, and the settling run with its phase step."""
    vdd = runs.setup["vdd"]
    tstop = REF_PERIOD * (runs.release_cycle + PROBE_CYCLES + 0.5)
    time, signals = runs("settle_probe", behavioural, tstop=tstop, presets=presets)
    start = start_of(runs, time, signals)
    first = start["first_cycle"]

    # sampler offset with Kp raised
    tstop = REF_PERIOD * (first + OFFSET_CYCLES + 0.5)
    time, signals = runs("settle_offset", behavioural, tstop=tstop, presets=dict(presets, kp=KP_ACQUIRE),
                         shift=shift_from(first, start["start_error"], OFFSET_PROBE_START))
    ref_times, error = phase_errors(time, signals, vdd)
    tail = error[ref_times > REF_PERIOD * (first + OFFSET_CYCLES - OFFSET_AVERAGE)]
    if len(tail) < OFFSET_AVERAGE - 1:
        raise BenchError("the offset probe lost its divider edges")
    offset_estimate = float(np.mean(tail))

    # settling run from a phase error, with a step of STEP_LSB fine LSB of phase
    step = STEP_LSB * lsb * REF_PERIOD
    step_cycle = first + STEP_AFTER
    final_start = REF_PERIOD * (first + FINAL_AFTER)
    final_stop = final_start + FINAL_CYCLES * REF_PERIOD
    time, signals = runs("settle", behavioural, tstop=final_stop + REF_PERIOD, presets=presets,
                         shift=shift_from(first, start["start_error"], offset_estimate + SETTLE_START,
                                          step_cycle, step))
    ref_times, error = phase_errors(time, signals, vdd)

    # the edge that released the divider keeps its place, so its pairing is no phase error
    kept = ref_times > REF_PERIOD * first
    ref_times, error = ref_times[kept], error[kept]
    final = (ref_times >= final_start) & (ref_times < final_stop)
    if final.sum() < FINAL_CYCLES - 1:
        raise BenchError("the settling run's final window has too few divider edges")
    lock_level = signals["l_lock"][(time >= final_start) & (time <= final_stop)] / vdd
    locked, inside = figures.settle_locked(error[final], lock_level, lsb, REF_PERIOD)
    result = {
        "settle_locked": int(locked),
        "settle_lock_held": int(np.all(lock_level > 0.5)),
        "settle_phase_band_ok": int(inside),
        "settle_offset_estimate_ps": offset_estimate * 1e12,
        "sampler_offset_ps": float(np.mean(error[final])) * 1e12,
        "settle_final_error_pp_ps": float(np.ptp(error[final])) * 1e12,
        "band_ps": figures.BAND_LSB * lsb * REF_PERIOD * 1e12,
        "step_ps": step * 1e12,
    }

    # the step takes effect at the first reference edge of step_cycle
    step_time = ref_times[ref_times > REF_PERIOD * step_cycle][0] - 1e-12
    after = (ref_times >= step_time - REF_PERIOD) & (ref_times < final_start)
    band = figures.BAND_LSB * lsb * REF_PERIOD
    try:
        response = measure.step_response(ref_times[after], error[after], step_time, band)
        result["step_zero_ns"] = response["zero_crossing"] * 1e9
        result["step_settle_ns"] = response["settling"] * 1e9
        step_note = None
    except measure.MeasurementError as error_text:
        step_note = str(error_text)
    trace = measure_trace(runs.workdir / "settle_trace.txt")
    return result, (ref_times, error, step_time, band, step, step_cycle - first), start, trace, step_note


def phase_errors(time, signals, vdd):
    ref_edges = rising(time, signals, "ref_in", vdd)
    div_edges = rising(time, signals, "div_clk", vdd)
    paired = measure.phase_error(ref_edges, div_edges)
    return paired["ref_time"], paired["error"]


# TRANSISTOR RUN
def preset_writes(cycle, preset):
    """FINE's fraction, FINE (which loads the filter) and GEAR (tracking, hold off) on three edges."""
    integer_byte, fraction = figures.preset_bytes(preset)
    return [(cycle, 10, fraction), (cycle + 1, 3, integer_byte), (cycle + 2, 4, GEAR_FINE | GEAR_TRACK)]


def transistor_run(runs, session, name, preset, wanted, lsb):
    """Load the preset and track; once the new code runs the ring, move the reference so
    that the window's first edge sits at the wanted phase error.

    The phase error is carried on from the last three edges before the move, whose mean
    slope over two cycles takes out the dither's alternation. Up to the preset's arrival
    the phase moves with the old code, and for a cycle or two after it with the ring's own
    response, which an earlier prediction from the dither run's slope missed by 14 to 30 ps
    (doc/notes.md)."""
    vdd = session.vdd
    first_write = session.next_edge() + 1
    session.write_registers(preset_writes(first_write, preset))
    last = first_write + CODE_AFTER + 2
    time, signals = session.until(REF_PERIOD * (last + 1.25) + session.shift)
    ref_edges = rising(time, signals, "ref_in", vdd)
    ref_times, error = phase_errors(time, signals, vdd)
    recent = []
    for edge in ref_edges[last - 2:last + 1]:
        paired = np.abs(ref_times - edge) < REF_PERIOD / 4
        if paired.sum() != 1:
            raise BenchError(f"{name} lost its divider edge near {edge * 1e9:.2f} ns before the window")
        recent.append(float(error[paired][0]))
    slope = (recent[2] - recent[0]) / 2

    def predicted(edge):
        return recent[2] + slope * (edge - last)

    before = session.shift
    session.move_reference(before + predicted(session.next_edge() + 1) - wanted)
    first = session.next_edge()
    expected = wrapped(predicted(first) - (session.shift - before))
    window_start = REF_PERIOD * (first + 0.5) + session.shift
    time, signals = session.until(window_start + (TRANSISTOR_CYCLES + 0.7) * REF_PERIOD)
    start_of(runs, time, signals)
    result = transistor_figures(time, signals, vdd, window_start, lsb, name)
    result["predicted_error"] = expected
    return result


def transistor_figures(time, signals, vdd, window_start, lsb, name):
    ref_edges = rising(time, signals, "ref_in", vdd)
    ref_edges = ref_edges[ref_edges > window_start - REF_PERIOD / 4][:TRANSISTOR_CYCLES]
    if len(ref_edges) < TRANSISTOR_CYCLES:
        raise BenchError(f"{name} has {len(ref_edges)} reference edges in its window")
    divided = rising(time, signals, "div_clk", vdd)
    counts, error = figures.cycles_of(ref_edges, divided)
    early = sampled(time, signals, "early", ref_edges + 0.8 * REF_PERIOD, vdd)
    codes = fine_codes(time, signals, ref_edges + REF_PERIOD / 2, vdd)
    checks = figures.transistor_checks(counts, error, early, codes, lsb, REF_PERIOD)

    # residue over the cycles after the sign change, or over all of them when there is none
    settled = max(checks["change_cycle"], 0)
    slope = figures.phase_slope(error[settled:]) if len(error) - settled >= 3 and checks["count_ok"] else 0.0
    t_start = window_start
    t_stop = t_start + TRANSISTOR_CYCLES * REF_PERIOD
    lane = rising(time, signals, "p0", vdd)
    lane = lane[(lane >= t_start) & (lane < t_stop)]
    dj, spur, spur_note = figures.lane_jitter_and_spur(time, signals["p0"], lane, REF_PERIOD, t_start,
                                                       TRANSISTOR_CYCLES, checks["slope_ok"])
    power = measure.average_power(time, np.full_like(time, vdd), signals["i(vdd)"], t_start, t_stop)
    return {
        "checks": checks, "error": error, "early": early, "codes": codes, "counts": counts,
        "residue": figures.residue_lsb(early[settled:], slope, lsb, REF_PERIOD), "dj": dj,
        "crossing": figures.crossing_error(error, early) if checks["count_ok"] else None, "spur": spur, "spur_note": spur_note,
        "power": power, "lane": lane, "t_start": t_start,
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
    kit_cells = workdir / "kit_cells.spice"
    kit_cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    vvp = ROOT / "build/cosim/riedge.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    return {"header": header, "netlist": pathlib.Path(netlist), "kit_cells": kit_cells, "vdd": vdd,
            "behavioural": "", "vvp": vvp, "trace": "logic_trace.txt"}


def model_step(params, initial_error, step, step_cycle, cycles):
    """The edge model's response to the settling run's step."""
    from riedge.model import phase_step
    return np.asarray(phase_step(params, initial_error, step, step_cycle, cycles, 1), dtype=float)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    parser.add_argument("--static", help="band and three frequencies of an earlier static run, to skip it while working")
    parser.add_argument("--reuse", action="store_true", help="keep the results of unchanged decks in the run folder")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder")
    workdir = pathlib.Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    setup = setup_from(arguments, workdir)
    runs = Runs(setup, workdir, arguments.reuse)
    figures_out = {}
    notes = []

    # static runs: band, then the fine estimate on a settled ring
    if arguments.static:
        band, f_low, f_high, f_again = (float(value) for value in arguments.static.split(","))
        band = int(band)
    else:
        band = choose_band(runs)
        f_low, f_high, f_again = static_walk(
            runs, "fine_wide", band,
            [(128, STATIC_SETTLE), (FINE_LOW, 2 * WIDE_HOLD), (FINE_HIGH, WIDE_HOLD), (FINE_LOW, WIDE_HOLD)],
            lambda stop: [("ring", 0.5e-9, COARSE_PITCH, stop)])[1:]
    print(f"static = {band},{f_low:.1f},{f_high:.1f},{f_again:.1f}", file=sys.stderr)
    if not f_low > f_high:
        raise BenchError(f"fine codes {FINE_LOW} and {FINE_HIGH} do not lower the frequency")
    lsb_wide = (f_low - f_high) / (FINE_HIGH - FINE_LOW) / f_low
    drift = abs(f_again - f_low) / (lsb_wide * f_low)
    if drift > STATIC_DRIFT_LSB:
        raise BenchError(f"the ring had not settled in the static runs: {drift:.2f} LSB between the two holds of {FINE_LOW}")
    estimate = figures.fitted_preset((FINE_LOW, FINE_HIGH), ((f_low + f_again) / 2, f_high), 0.0, TARGET_HZ)
    if not 1 <= estimate <= 253:
        raise BenchError(f"fine code {estimate:.2f} for the target is outside the range in band {band}")
    integer = int(np.floor(estimate))

    # dither run at integer + 1/2, which measures both codes as the loop runs them
    sequencer_timing(runs, band)
    session, dither = dither_run(runs, band, integer)
    try:
        finish(arguments, runs, session, dither, band, integer, estimate, lsb_wide, drift, figures_out, notes)
    finally:
        session.close()
        runs.cpu += session.cpu
        runs.steps.update(session.steps)
    report(runs, figures_out, notes)
    return 0


def finish(arguments, runs, session, dither, band, integer, estimate, lsb_wide, drift, figures_out, notes):
    """The rest of the bench, while the session waits after its dither run: fills figures_out."""
    setup, workdir = runs.setup, runs.workdir
    f_integer, f_next = dither["f_integer"], dither["f_next"]
    if not f_integer > f_next:
        raise BenchError(f"fine codes {integer} and {integer + 1} do not lower the frequency in the dither run")
    lsb = (f_integer - f_next) / f_integer
    preset = figures.on_sixteenths(figures.fitted_preset((integer, integer + 1), (f_integer, f_next), 0.0, TARGET_HZ))
    presets = settle_presets = presets_for(band, preset)

    # settling run on the fitted behavioural oscillator and divider
    behavioural = fitted_behavioural(setup, workdir, band, integer, f_integer, lsb, dither)
    settle, (ref_times, settle_error, step_time, step_band, step, step_after), settle_start, trace, step_note = \
        settle_runs(runs, behavioural, presets, lsb)
    if step_note:
        notes.append(f"step_error_pct not measured: {step_note}")
    plot_settle(arguments.plot or workdir / "lock_transient.png", ref_times, settle_error, trace, settle)
    offset = settle["sampler_offset_ps"] * 1e-12

    # transistor run from the preset, started at the offset plus a small error: the session
    # goes on from the dither run, whose phase error carried on at its own slope gives the
    # error at the edge where the new code reaches the ring
    transistor = transistor_run(runs, session, "transistor", preset, offset + TRANSISTOR_START, lsb)

    # The run is repeated when the preset was off by more than Kp/4, or when its start missed
    # the sampler's offset so far that early did not turn within ten cycles. The repeat goes
    # on from the first run's end with the corrected preset, and starts from the offset where
    # its decisions turned, or from past its last edge when they never turned.
    repeated = 0
    checks = transistor["checks"]
    if abs(transistor["residue"]) > figures.RESIDUE_LIMIT or checks["change_cycle"] < 0:
        figures_out["first_residue_lsb"] = transistor["residue"]
        figures_out["first_start_error_ps"] = (transistor["error"][0] - offset) * 1e12
        if transistor["crossing"] is not None:
            offset = transistor["crossing"]
        elif transistor["checks"]["count_ok"]:
            # When the phase slid the way the decisions pushed it, the offset lies beyond the
            # last edge, and the repeat starts one cycle's slide past it.
            error, pushed = transistor["error"], 1 if transistor["early"][0] else -1
            if (error[-1] - error[0]) * pushed > 0:
                offset = error[-1] + (error[-1] - error[-2])
        if not transistor["checks"]["count_ok"]:
            raise BenchError("the transistor run lost divider edges, so its repeat has no phase to start from")
        figures_out["transistor_offset_ps"] = offset * 1e12
        preset = figures.on_sixteenths(preset - transistor["residue"])
        presets = presets_for(band, preset)
        transistor = transistor_run(runs, session, "transistor_repeat", preset, offset + TRANSISTOR_START, lsb)
        repeated = 1
    plot_transistor(workdir / "transistor.png", transistor, lsb)
    checks = transistor["checks"]
    if transistor["spur_note"]:
        notes.append(f"spur_dbc not judged: {transistor['spur_note']}")

    # model against the settling run
    params = {
        "f_code_hz": ((integer, integer + 1), (f_integer, f_next)),
        "lsb": lsb, "ratio": RATIO, "t_ref": REF_PERIOD, "divider_delay_s": dither["divider_delay"],
        "sampler_offset_s": offset, "sampler_aperture_s": 0.0, "kp_shift": 7, "ki_shift": 7,
        "preset_int": settle_presets["fine"], "preset_frac": settle_presets["frac"],
    }
    step_error = None
    if not step_note:
        cycles = len(settle_error)
        try:
            model = model_step(params, settle_error[0], step, step_after, cycles)
        except ValueError as error_text:
            model = None
            notes.append(f"step_error_pct not printed: the edge model refused the fit: {error_text}")
        if model is not None:
            try:
                step_error, _, _ = figures.step_error_pct(ref_times, settle_error, step_time, model,
                                                          step_after, REF_PERIOD, step_band)
            except measure.MeasurementError as error_text:
                notes.append(f"step_error_pct not measured: {error_text}")

    locked = bool(settle["settle_locked"]) and figures.transistor_locked(checks)
    figures_out.update({
        "band": band, "fine_preset": presets["fine"] + presets["frac"] / 256, "fine_preset_int": presets["fine"], "fine_preset_frac": presets["frac"],
        "fine_lsb_pct": lsb * 100, "fine_lsb_wide_pct": lsb_wide * 100, "static_drift_lsb": drift,
        "fine_estimate": estimate,
        "f_integer_mhz": f_integer / 1e6, "f_next_mhz": f_next / 1e6,
        "f_dither_mhz": dither["frequency"] / 1e6,
        "transistor_predicted_error_ps": transistor["predicted_error"] * 1e12,
        "divider_delay_ps": dither["divider_delay"] * 1e12, "div_edge_ps": dither["div_rise"] * 1e12,
        **settle,
        "transistor_start_error_ps": (transistor["error"][0] - offset) * 1e12,
        "transistor_div_edges": int(np.sum(transistor["counts"])),
        "transistor_count_ok": int(checks["count_ok"]),
        "transistor_sign_change_cycle": checks["change_cycle"],
        "transistor_slope_ps": checks["slope_ps"],
        "transistor_slope_limit_ps": figures.SLOPE_FRACTION * figures.KP_FINE * lsb * REF_PERIOD * 1e12,
        "transistor_slope_ok": int(checks["slope_ok"]),
        "transistor_decisions_ordered": int(checks["ordered"]),
        "transistor_lsb_fit_pct": checks["lsb_fit"] * 100,
        "transistor_lsb_ok": int(checks["lsb_ok"]),
        "transistor_called_early": int(np.sum(transistor["early"])),
        "residue_lsb": transistor["residue"],
        "residue_repeated": repeated,
        "dj_pp_ps": transistor["dj"] * 1e12,
        "spur_dbc": transistor["spur"],
        "power_mw": transistor["power"] * 1e3,
        "locked": int(locked),
    })
    if step_error is not None:
        figures_out["step_error_pct"] = step_error


def report(runs, figures_out, notes):
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, steps in runs.steps.items():
        print(f"steps_{name} = {steps}")
    print(f"runs = {len(runs.steps)}")
    if runs.reused:
        print(f"note: kept from an earlier run in this folder: {', '.join(runs.reused)}")
    print(f"cpu_s = {runs.cpu:.1f}")
    for note in notes:
        print(f"note: {note}")


# PLOTS
def plot_settle(path, ref_times, error, trace, settle):
    trace_cycles, trace_codes, _ = trace
    cycles = (ref_times - REF_PERIOD / 2) / REF_PERIOD
    tracking = np.argmax(np.abs(error) < REF_PERIOD / 4)
    cycles, error = cycles[tracking:], error[tracking:]
    codes = np.interp(np.round(cycles), trace_cycles, trace_codes)
    offset = settle["sampler_offset_ps"]
    measure.plot_lock_transient(path, cycles, error * 1e12 - offset, codes, band_ps=settle["band_ps"],
                                title=f"Settling run, 800 MHz, fine gear, less {offset:.0f} ps")


def plot_transistor(path, transistor, lsb):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.0, 6.0), dpi=100)
    FigureCanvasAgg(figure)
    phase_axes, code_axes, tie_axes = figure.subplots(3, 1)
    cycles = np.arange(len(transistor["error"]))
    phase_axes.plot(cycles, transistor["error"] * 1e12, ".-")
    for cycle, (value, early) in enumerate(zip(transistor["error"], transistor["early"])):
        phase_axes.annotate("E" if early else "L", (cycle, value * 1e12), fontsize=6)
    phase_axes.set_ylabel("div - ref (ps)")
    phase_axes.set_title(f"Transistor run, LSB {lsb * 100:.4f}%")
    phase_axes.grid(True, linewidth=0.3)
    code_axes.step(cycles, transistor["codes"], where="post")
    code_axes.set_ylabel("fine code")
    code_axes.grid(True, linewidth=0.3)
    tie = measure.tie(transistor["lane"], REF_PERIOD / 8)
    tie_axes.plot((transistor["lane"] - transistor["t_start"]) / REF_PERIOD, tie * 1e12, ".-", markersize=2)
    tie_axes.set_ylabel("lane 0 TIE (ps)")
    tie_axes.set_xlabel("reference cycle")
    tie_axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def measure_trace(path):
    """Per-cycle trace of the bench's logic wrapper: cycle, fine code, early."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] < 6:
        raise BenchError(f"{path} has too few columns")
    return rows[:, 0], rows[:, 1] + rows[:, 2] / 4096.0, rows[:, 3]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
