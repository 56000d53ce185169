"""Closed-loop bench at one corner: static runs of the analog top, a hold run of the whole
transistor IP, a settling run on a behavioural oscillator and divider fitted to it, and the
whole transistor IP pulled in from a deliberate start error."""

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

# Every run of the whole IP and every static run is bounded by one uniform maximum step of
# T/100 of the lane period, with no breakpoint grid. ngspice restarts at first order after
# each breakpoint, and a 100 ps grid left the ring 0.087% slow with 0.48 ps rms of period
# scatter, against 0.042% and 0.07 ps at T/100 (doc/notes.md). The behavioural runs
# keep a long step, because their ring is an event source.
STEPS_PER_PERIOD = 100
BEHAVIOURAL_STEP = 250e-12
PRINT_STEP = 25e-12

# ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit when it
# holds any XSPICE device (the logic's bridges), which doubles the time points of a run of
# the whole IP and moves its ring against the static runs, which have none. Every deck
# keeps ngspice's own 7.
TRTOL = 7

TIMING_CYCLES = 60

# Static runs: each code is measured over the last STATIC_WINDOW of its hold. The band comes
# from short runs at fine 128 and the fine estimate from a run that walks x, y, x.
BAND_HOLD = 16e-9
STATIC_SETTLE = 100e-9
WIDE_HOLD = 10e-9
STATIC_WINDOW = 8e-9
STATIC_DRIFT_LSB = 3.0
FINE_LOW = 112
FINE_HIGH = 144

# Hold run: GEAR hold at integer + 1/2, with the reference kept at the lock phase. Each
# cycle is measured from DITHER_SETTLE after its reference edge. The wait after enable ends
# at the first dither period from which the frequency drifts less than DRIFT_LIMIT_LSB a
# cycle over the next two periods, which are the window. A target code outside the two
# held codes is held again, so that the preset is never extrapolated across a carry of the
# fine trim, which measured 1.16 LSB at tt (doc/notes.md).
DITHER_SETTLE = 1.5e-9
DRIFT_LIMIT_LSB = 0.02
WINDOW_PERIODS = 2
RECENTRE_CYCLES = 4
HOLD_LIMIT_CYCLES = 60
LOCK_PHASE_TOLERANCE = 2e-12
THRESHOLD_REACH = 10e-12

# Settling run on the fitted behavioural oscillator and divider, in cycles after the
# release. The offset probe acquires with Kp raised to 1 LSB.
PROBE_CYCLES = 3
OFFSET_CYCLES = 40
OFFSET_AVERAGE = 16
OFFSET_PROBE_START = 50e-12
SETTLE_START = 20e-12
# The step is twelve carries of the dither tall, so that moving one carry by a cycle barely
# moves the recovery rates. Fine gear slews it back in 80 to 90 cycles. The pull-in from
# SETTLE_START (4.4 LSB at ff_cold) reaches the lock phase by cycle 34, before the 16 cycles
# that give the phase the loop returns to. A later step lets the pull-in's integral unwind,
# and the edge model then tells Kp 30% high from the nominal less often.
STEP_LSB = 12
STEP_AFTER = 48
# The lock detector declares lock after two good 64-cycle windows in fine gear, which
# begin when tracking does. The first can open before the released divider's first edges
# (125 edges against 128 at ss_hot), so the final window opens after three and a few
# cycles more. The step's response ends by STEP_AFTER + RESPONSE_CYCLES, 60 cycles before it.
FINAL_AFTER = 204
FINAL_CYCLES = 40

# KP and KI bytes: fine shift in [7:4], Kp = 16 >> shift LSB and Ki = Kp/128
KP_PULL_IN = 4 << 4                 # Kp 1 LSB
KP_HALF = 5 << 4                    # Kp 1/2
KP_QUARTER = 6 << 4                 # Kp 1/4
KP_FINE = 7 << 4                    # Kp 1/8, the judged gain
KI_PULL_IN, KI_HALF, KI_QUARTER, KI_FINE = KP_PULL_IN, KP_HALF, KP_QUARTER, KP_FINE
KP_ACQUIRE = KP_PULL_IN

# Transistor run, in reference edges after the first register write W: FRAC at W, FINE at
# W + 1 (still in hold), GEAR at W + 3, so the first tracked decision is that of edge W + 4.
START_AFTER_WRITE = 4
START_ERROR = 15e-12
START_SIGN = {"tt": 1, "ss_hot": -1, "ff_cold": 1}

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
BAND_NODES = [f"band{i}" for i in range(5)]
WAVES = ["ref_in", "refclk", "div_clk", "early", "p0", "l_lock", "l_div_rstb", "l_dco_en"] + CODE_NODES + ["i(vdd)"]
RUN_WAVES = WAVES + BAND_NODES      # the runs of write_deck, whose band shows any hop
HOLD_WAVES = ["ref_in", "div_clk", "early", "p0", "l_div_rstb", "l_dco_en"] + CODE_NODES

# WAIT register for every run with the logic. The bench shortens the bias wait from the
# register default of 8 steps (16 cycles) to 5 (10 cycles, 100 ns), because every cycle before
# the ring's enable costs about 15 CPU s of the whole-IP run at the uniform step, and 100 ns
# still covers the bias's 87.8 ns start from discharged nodes at ss_hot. The default keeps
# margin for the product, and the hold run's measured drift shows whether the bias had
# settled here. The ring wait is the register default, read from the register block.
BIAS_WAIT_STEPS = 5
REGISTERS = ROOT / "rtl/regs.sv"

# GEAR register: forced fine gear, track from presets, hold
GEAR_FINE = 2
GEAR_TRACK = 8
GEAR_HOLD = 16


class BenchError(RuntimeError):
    pass


# DECK
# Junction geometry for the kit cell's MOSFETs. The kit's CDL of sky130_fd_sc_hd__buf_2 gives
# sa = sb = 0.265 um from gate to diffusion edge, so every source and drain is taken as an
# unshared end diffusion of that length (area w x 0.265 um, perimeter 2 (w + 0.265) um).
# The kit's models set scale=1u, so areas are written in um^2 and perimeters in um.
DIFFUSION_LENGTH = 0.265


def kit_cell(name):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"kit cell {name} not found in {library}")
    return with_junctions(match.group(0)) + "\n"


def with_junctions(cell):
    """The cell with ad, as, pd and ps on every MOSFET that has none."""
    lines = []
    for line in cell.splitlines():
        width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
        if re.match(r"^X\S*\s", line) and "fet_" in line and width and " ad=" not in line:
            w = float(width.group(1)) * 1e-6        # w=650000u is 0.65 um under scale=1u
            area = w * DIFFUSION_LENGTH
            perimeter = 2 * (w + DIFFUSION_LENGTH)
            line += f" ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}"
        lines.append(line)
    return "\n".join(lines)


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


def cosim_arguments(vvp, plusargs):
    arguments = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
    return f'"{vvp}" {arguments} "+trace"'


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


def write_deck(path, setup, waves, tstop, presets=None, schedule=None, shift=None, max_step=None):
    """A run of the analog top with the logic under d_cosim, or with a schedule of fixed codes."""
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
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=[{cosim_arguments(setup['vvp'], presets)}]"""
    else:
        logic = static_sources(schedule, vdd) + "\nvs_lock l_lock 0 0"
    shift = shift or (lambda k: 0.0)
    reference = f"vref ref_source 0 PWL(\n{reference_pwl(vdd, int(np.ceil(tstop / REF_PERIOD)) + 1, shift)} )"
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

.tran {PRINT_STEP:.4e} {tstop:.6e} 0 {(max_step or BEHAVIOURAL_STEP):.4e}
.control
set num_threads=1
set xtrtol={TRTOL}
set wr_singlescale
set wr_vecnames
run
wrdata {waves} {wave_vectors(RUN_WAVES)}
.endc
.end
"""
    pathlib.Path(path).write_text(deck)


def session_deck(setup, presets, tstop, max_step):
    """The whole transistor IP from benches/loop/transistor.spice, with the presets and the
    reference's timing filled in."""
    template = (ROOT / "benches/loop/transistor.spice").read_text()
    values = {
        "header": setup["header"], "netlist": setup["netlist"], "kit_cells": setup["kit_cells"],
        "analog": ROOT / "spice/riedge_analog.spice", "reference": pulse_values(setup["vdd"], 0.0),
        "logic": cosim_arguments(setup["vvp"], presets), "tstop": f"{tstop:.6e}", "max_step": f"{max_step:.4e}",
    }
    deck = template
    for key, value in values.items():
        if f"@{key}@" not in deck:
            raise BenchError(f"benches/loop/transistor.spice has no @{key}@")
        deck = deck.replace(f"@{key}@", str(value))
    if "@" in deck:
        raise BenchError("benches/loop/transistor.spice has a field that the bench does not fill")
    return deck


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
        time, signals = measure.read_wrdata(waves, RUN_WAVES)
        self.steps[name] = len(time)
        return time, signals


class Session:
    """One ngspice process in pipe mode that runs a deck in stages.

    At the end of each stage ngspice pauses. The bench reads the waveform so far, may move
    the reference edges still to come (by altering the delay of the PULSE source vref) and
    may leave the co-simulation's host a file of later register writes; then the run
    resumes. So the transistor run goes on from the hold run's state with no second settling
    of the ring. The deck's control block must not run it."""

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

    def until(self, stop, waves=None):
        """Run or resume to the first time point past stop, and read the waveform so far."""
        names = list(waves or self.waves)
        self.stage += 1
        waves = self.workdir / f"{self.name}_{self.stage}.txt"
        part, done = waves.with_suffix(".part"), waves.with_suffix(".done")
        self.command("delete all", f"stop when time > {stop:.6e}", "run" if self.now == 0 else "resume",
                     f"wrdata {part} {wave_vectors(names)}", f"shell mv {part} {waves}", f"shell touch {done}")
        self.wait_for(done)
        self.check_log()
        if not waves.exists():
            raise BenchError(f"{self.name} wrote no waveform in its stage {self.stage}, see {self.log.name}")
        time, signals = measure.read_wrdata(waves, names)
        if time[-1] < stop:
            raise BenchError(f"{self.name} stopped at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
        self.steps[self.name] = len(time)            # the whole session so far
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


def register_default(name, path=REGISTERS):
    """A 4-bit reset value that the register block states as a localparam."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    values = re.findall(rf"^\s*localparam\s+logic\s*\[3:0\]\s*{name}\s*=\s*4'd(\d+)\s*;", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{path} states {name} as a 4-bit decimal localparam {len(values)} times, not once")
    value = int(values[0])
    if value > 15:
        raise BenchError(f"{name} = {value} in {path} does not fit four bits")
    return value


def wait_byte(path=REGISTERS):
    return (register_default("RING_WAIT_DEFAULT", path) << 4) | BIAS_WAIT_STEPS


def presets_for(band, fine, hold=False, kp=KP_FINE, ki=KI_FINE):
    """Register presets. KP and KI are always written, so every run starts on the same cycle."""
    integer, fraction = figures.preset_bytes(fine)
    gear = GEAR_FINE | GEAR_TRACK | (GEAR_HOLD if hold else 0)
    return {"ratio": RATIO, "band": band, "fine": integer, "frac": fraction, "gear": gear, "kp": kp, "ki": ki,
            "wait": wait_byte()}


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
def static_walk(runs, name, band, holds):
    """Ring frequency over the last window of each (fine code, hold) in turn, and the divider's
    delay and edges over the whole run."""
    vdd = runs.setup["vdd"]
    schedule, start = [], 0.0
    for fine, hold in holds:
        schedule.append((start, code_levels(band, fine)))
        start += hold
    time, signals = runs(name, tstop=start, schedule=schedule, max_step=runs.max_step)
    lane = rising(time, signals, "p0", vdd)
    frequencies = []
    for stop, _ in schedule[1:] + [(start, None)]:
        stop = min(stop - 0.2e-9, lane[-1])
        frequencies.append(figures.mean_frequency(lane, stop - STATIC_WINDOW, stop))
    return frequencies, (time, signals)


def choose_band(runs):
    """Band at fine 128 nearest the target, by bisection on the band code."""
    low, high = 0, 31
    frequencies = {}
    while low <= high:
        band = (low + high) // 2
        (frequency,), _ = static_walk(runs, f"band{band}", band, [(128, BAND_HOLD)])
        frequencies[band] = frequency
        if frequency > TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    return min(frequencies, key=lambda b: abs(frequencies[b] - TARGET_HZ))


def divider_figures(time, signals, vdd, after):
    """Median delay from a lane edge to the divider's edge, and the divider's full edges."""
    lane = rising(time, signals, "p0", vdd)
    divided = rising(time, signals, "div_clk", vdd)
    divided = divided[divided > max(after, lane[0])]
    if divided.size < 3:
        raise BenchError("the divider gave fewer than three edges")
    delays = [edge - lane[lane < edge][-1] for edge in divided]
    rise = figures.transition_time(time, signals["div_clk"], 0.2 * vdd, 0.8 * vdd, "rise", after=after)
    fall = figures.transition_time(time, signals["div_clk"], 0.2 * vdd, 0.8 * vdd, "fall", after=after)
    # the ramp is linear, so its 20-80% time is 0.6 of the full edge
    return {"divider_delay": float(np.median(delays)), "div_rise": rise / 0.6, "div_fall": fall / 0.6}


# HOLD RUN
def cycle_frequencies(time, signals, vdd, ref_edges, first):
    """Mean lane frequency and fine code of every whole reference cycle from edge first on."""
    lane = rising(time, signals, "p0", vdd)
    starts, stops = ref_edges[first:-1], ref_edges[first + 1:]
    stops = stops[stops <= lane[-1]]
    starts = starts[:stops.size]
    frequency = np.array([figures.mean_frequency(lane, start + DITHER_SETTLE, stop)
                          for start, stop in zip(starts, stops)])
    codes = fine_codes(time, signals, starts + REF_PERIOD / 2, vdd)
    return frequency, codes, lane


def settled_period(frequency, lsb):
    """First dither period (two cycles) from which the frequency drifts less than
    DRIFT_LIMIT_LSB a reference cycle over the next two periods, or None."""
    periods = frequency[:2 * (frequency.size // 2)].reshape(-1, 2).mean(axis=1)
    drift = np.diff(periods) / 2 / (lsb * periods[:-1])
    for index in range(drift.size - 1):
        if abs(drift[index]) < DRIFT_LIMIT_LSB and abs(drift[index + 1]) < DRIFT_LIMIT_LSB:
            return index, drift
    return None, drift


def hold_run(runs, band, integer, lsb_wide, lock_phase, options):
    """Whole transistor IP held at integer + 1/2 with the divider kept at hold_error from the
    reference: the wait after enable, each code's frequency and the divider's edges.

    The run is the first part of the session that the transistor run goes on from. It pauses
    every dither period, moves the reference back to the wanted phase, and stops once the
    frequency has settled and a window of WINDOW_PERIODS periods is measured."""
    vdd = runs.setup["vdd"]
    hold_error = lock_phase if options.hold_error_ps is None else options.hold_error_ps * 1e-12
    tstop = REF_PERIOD * (runs.ring_cycle + HOLD_LIMIT_CYCLES + 2 * WINDOW_PERIODS + 60)
    presets = dict(presets_for(band, integer + 0.5, hold=True, kp=KP_PULL_IN, ki=KI_PULL_IN), writes=1)
    session = Session(runs.workdir, "loop", session_deck(runs.setup, presets, tstop, runs.max_step), vdd)
    try:
        time, signals = session.until(REF_PERIOD * (runs.release_cycle + 2.25), HOLD_WAVES)
        start = start_of(runs, time, signals)
        session.move_reference(start["start_error"] - hold_error)
        # Until the divider's release the filter holds the integer code with no dither, so
        # the dither periods start at the first cycle after it.
        first = runs.ring_cycle + 1
        dithered = runs.release_cycle + 1 - first
        recentred, window, settled = False, None, None
        edge = session.next_edge() + 1
        while True:
            time, signals = session.until(REF_PERIOD * (edge + 0.5) + session.shift + 0.4e-9, HOLD_WAVES)
            ref_edges = rising(time, signals, "ref_in", vdd)
            frequency, codes, lane = cycle_frequencies(time, signals, vdd, ref_edges, first)
            if not recentred:
                settled, drift = settled_period(frequency[dithered:], lsb_wide)
                if options.hold_wait is not None:
                    settled = (options.hold_wait - 1 - dithered) // 2
                opens = dithered + 2 * settled + 2 if settled is not None else None
                if opens is not None and frequency.size >= opens + 2 * WINDOW_PERIODS:
                    window = slice(opens, opens + 2 * WINDOW_PERIODS)
            elif frequency.size >= recentred_from + 2 * WINDOW_PERIODS:
                window = slice(recentred_from, recentred_from + 2 * WINDOW_PERIODS)

            if window is not None:
                held = codes[window]
                if sorted(set(held.tolist())) != [integer, integer + 1] or abs(np.mean(held) - integer - 0.5) > 0.01:
                    raise BenchError(f"the hold run applied codes {held.tolist()}, not {integer} and {integer + 1} in turn")
                window_edges = ref_edges[first + window.start:first + window.stop + 1]
                split = figures.code_frequencies(lane, window_edges, held, DITHER_SETTLE)
                f_integer, f_next = split[integer], split[integer + 1]
                if not f_integer > f_next:
                    raise BenchError(f"fine codes {integer} and {integer + 1} do not lower the frequency in the hold run")
                target = figures.fitted_preset((integer, integer + 1), (f_integer, f_next), 0.0, TARGET_HZ)
                if recentred or integer <= target <= integer + 1:
                    break

                # Hold again nearer the target, so that the preset is interpolated, not extrapolated.
                integer = int(np.floor(target))
                recentred, window = True, None
                writes_at = session.next_edge() + 1
                _, fraction = figures.preset_bytes(integer + 0.5)
                session.write_registers([(writes_at, 10, fraction), (writes_at + 1, 3, integer)])
                recentred_from = writes_at + 1 + RECENTRE_CYCLES - first

            limit = HOLD_LIMIT_CYCLES + (2 * WINDOW_PERIODS + RECENTRE_CYCLES + 2 if recentred else 0)
            if edge - runs.ring_cycle > limit:
                raise BenchError(f"the ring still drifted by {drift[-1]:.3f} LSB a cycle {edge - runs.ring_cycle} "
                                 f"cycles after enable")

            # Keep the divider at the wanted phase over the next dither period. The held code
            # drifts the phase by up to 13 ps a cycle (ss_hot), so the move aims the next
            # period's mean, 1.5 cycles of the last period's drift after the last edge.
            ref_times, error = phase_errors(time, signals, vdd)
            if ref_times.size and frequency.size >= 2:
                drift_per_cycle = RATIO / np.mean(frequency[-2:]) - REF_PERIOD
                placed = error[-1] + 1.5 * drift_per_cycle
                if abs(placed - hold_error) > LOCK_PHASE_TOLERANCE:
                    session.move_reference(session.shift + placed - hold_error)
            edge = max(edge + 2, session.next_edge())
        ref_times, error = phase_errors(time, signals, vdd)
        in_window = (ref_times > window_edges[0] - REF_PERIOD / 4) & (ref_times < window_edges[-1] + REF_PERIOD / 4)
        if in_window.sum() < window_edges.size:
            raise BenchError("the hold run lost divider edges in its window")

        # The sampler still decides while the filter ignores it, so the held edges around
        # the lock phase bracket its threshold on transistors.
        placed = (ref_times > window_edges[0] - REF_PERIOD / 4) & (ref_times + 0.8 * REF_PERIOD < time[-1])
        early = sampled(time, signals, "early", ref_times[placed] + 0.8 * REF_PERIOD, vdd)
        threshold = figures.threshold_between(error[placed], early)
        if threshold is not None and abs(threshold - hold_error) > THRESHOLD_REACH:
            threshold = None
        hold = {"wait_cycles": opens - 1,
                "integer": integer, "f_integer": f_integer, "f_next": f_next, "recentred": int(recentred),
                "frequency": figures.mean_frequency(lane, window_edges[0], window_edges[-1]),
                "hold_error": hold_error, "window_error": float(np.mean(error[in_window])),
                "window_error_pp": float(np.ptp(error[in_window])), "drift": drift, "threshold": threshold,
                **divider_figures(time, signals, vdd, start["first_div"])}
        return session, hold
    except BaseException:
        session.close()
        raise


# BEHAVIOURAL OSCILLATOR AND DIVIDER
def fitted_behavioural(setup, workdir, name, band, integer, f_integer, lsb, divider):
    """Oscillator at the measured curve, divider with the transistor divider's delay and
    edges. Only the divider is loaded."""
    models = (ROOT / "benches/loop/settling.spice").read_text()
    parameters = (f"f_mid_mhz={f_integer / 1e6:.6f} band_mid={band} fine_mid={integer} band_step=0.06 "
                  f"fine_lsb={lsb:.6e} ratio={RATIO}")
    fitted, count = re.subn(r"\+ params: f_mid_mhz=.*$", "+ params: " + parameters, models, flags=re.M)

    delay = max(divider["divider_delay"] - divider["div_rise"] / 2, 1e-12)
    fitted, delays = re.subn(r"d_buffer\(rise_delay=\S+ fall_delay=\S+\)",
                             f"d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})", fitted)
    split = fitted.index(".subckt divider")
    edited, edges = re.subn(r"t_rise=\S+ t_fall=\S+\)",
                            f"t_rise={divider['div_rise']:.4e} t_fall={divider['div_fall']:.4e})", fitted[split:])
    if count != 1 or delays != 1 or edges != 1:
        raise BenchError("benches/loop/settling.spice has lost a parameter line that the fit writes")
    path = workdir / f"{name}.spice"
    path.write_text(fitted[:split] + edited)
    cells = workdir / "cells_behavioural.spice"
    cells.write_text(strip_subckts(pathlib.Path(setup["netlist"]).read_text(), ["dco", "divider", "phase_buffer"]))
    return dict(setup, netlist=cells, behavioural=f".include {path}", lanes=False, models_text=path.read_text())


# SETTLING RUN
def offset_probe(runs, behavioural, presets, name):
    """The sampler's offset: the mean phase error after an acquisition with Kp raised to 1 LSB."""
    vdd = runs.setup["vdd"]
    tstop = REF_PERIOD * (runs.release_cycle + PROBE_CYCLES + 0.5)
    time, signals = runs(f"{name}_probe", behavioural, tstop=tstop, presets=presets)
    start = start_of(runs, time, signals)
    first = start["first_cycle"]
    tstop = REF_PERIOD * (first + OFFSET_CYCLES + 0.5)
    time, signals = runs(f"{name}_offset", behavioural, tstop=tstop,
                         presets=dict(presets, kp=KP_ACQUIRE, ki=KI_PULL_IN),
                         shift=shift_from(first, start["start_error"], OFFSET_PROBE_START))
    ref_times, error = phase_errors(time, signals, vdd)
    tail = error[ref_times > REF_PERIOD * (first + OFFSET_CYCLES - OFFSET_AVERAGE)]
    if len(tail) < OFFSET_AVERAGE - 1:
        raise BenchError("the offset probe lost its divider edges")
    return float(np.mean(tail)), start


def settle_runs(runs, behavioural, presets, lsb, offset_estimate):
    """Settling run from a phase error, with its phase step of STEP_LSB fine LSB of phase."""
    vdd = runs.setup["vdd"]
    tstop = REF_PERIOD * (runs.release_cycle + PROBE_CYCLES + 0.5)
    time, signals = runs("settle_probe", behavioural, tstop=tstop, presets=presets)
    start = start_of(runs, time, signals)
    first = start["first_cycle"]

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
        "settle_mean_error_ps": float(np.mean(error[final])) * 1e12,
        "settle_final_error_pp_ps": float(np.ptp(error[final])) * 1e12,
        "band_ps": figures.BAND_LSB * lsb * REF_PERIOD * 1e12,
        "step_ps": step * 1e12,
    }

    # the step takes effect at the first reference edge of step_cycle
    step_time = ref_times[ref_times > REF_PERIOD * step_cycle][0] - 1e-12
    after = (ref_times >= step_time - REF_PERIOD) & (ref_times < final_start)
    band = figures.BAND_LSB * lsb * REF_PERIOD
    crossing_note = None
    try:
        response = measure.step_response(ref_times[after], error[after], step_time, band)
        result["step_zero_ns"] = response["zero_crossing"] * 1e9
        result["step_settle_ns"] = response["settling"] * 1e9
    except measure.MeasurementError as error_text:
        crossing_note = str(error_text)
    rows = np.loadtxt(runs.workdir / "settle_trace.txt", ndmin=2)
    trace = measure_trace(rows)
    all_edges = rising(time, signals, "ref_in", vdd)
    codes = fine_codes(time, signals, all_edges[:-1] + REF_PERIOD / 2, vdd)
    start_edge = int(np.argmin(np.abs(all_edges - ref_times[0])))
    step_edge = int(np.argmin(np.abs(all_edges - step_time)))

    # Only the model comparison is voided by a trace that does not line up with the
    # waveform, by lost divider edges, or by a response that left fine gear or its band.
    state, step_note = None, None
    try:
        if np.searchsorted(ref_times, step_time) != STEP_AFTER or step_edge - start_edge != STEP_AFTER:
            raise BenchError("the settling run does not hold one divider edge a cycle up to its step")
        state = filter_state(rows, codes, start_edge)
        bands = band_codes(time, signals, all_edges[:-1] + REF_PERIOD / 2, vdd)
        held_fine_gear(rows, bands, step_edge, step_edge + figures.RESPONSE_CYCLES)
    except BenchError as error_text:
        step_note = str(error_text)
    step_run = {"ref_times": ref_times, "error": error, "step_time": step_time, "band": band, "step": step,
                "step_index": STEP_AFTER, "state": state, "crossing_note": crossing_note}
    return result, step_run, trace, step_note


def band_codes(time, signals, instants, vdd):
    """Band code on the IP's ports at the given instants."""
    return sum(sampled(time, signals, f"band{i}", instants, vdd) << i for i in range(5))


def held_fine_gear(rows, bands, first, stop):
    """Fails unless the logic was in fine gear and the ports held one band from edge first
    to edge stop. Trace row n holds the gear that the decision of edge n - 1 was taken in,
    and bands[n] the band applied after edge n."""
    rows, bands = np.asarray(rows), np.asarray(bands)
    if rows.ndim != 2 or rows.shape[1] < 6:
        raise BenchError("the logic trace has too few columns for the gear")
    if not 0 <= first < stop < min(rows.shape[0] - 1, bands.size):
        raise BenchError(f"edges {first} to {stop} lie outside the logic trace or the waveform")
    gear = rows[first + 1:stop + 2, 5]
    if not np.all(gear == 1):
        changed = first + int(np.flatnonzero(gear != 1)[0])
        raise BenchError(f"the logic left fine gear at edge {changed}, inside the step's response")
    if np.unique(bands[first:stop + 1]).size != 1:
        changed = first + int(np.flatnonzero(bands[first:stop + 1] != bands[first])[0])
        raise BenchError(f"the band changed from {bands[first]} at edge {changed}, inside the step's response")


def phase_errors(time, signals, vdd):
    ref_edges = rising(time, signals, "ref_in", vdd)
    div_edges = rising(time, signals, "div_clk", vdd)
    paired = measure.phase_error(ref_edges, div_edges)
    return paired["ref_time"], paired["error"]


# TRANSISTOR RUN
def preset_writes(cycle, preset):
    """FRAC, FINE (which loads the filter in hold) and GEAR (tracking, hold off) from edge
    cycle, then the pull-in's gains stepped down to the judged ones.

    A write listed at edge n takes effect on the decision of edge n + 1, so the first
    tracked decision is that of edge cycle + START_AFTER_WRITE. Four decisions each run at
    Kp 1, 1/2 and 1/4 LSB and the rest at 1/8, halving Kp and Ki together as the logic's
    gear shift does, each Ki write one edge after its Kp."""
    integer_byte, fraction = figures.preset_bytes(preset)
    start = cycle + START_AFTER_WRITE
    stage = figures.PULL_IN_STAGE_CYCLES
    return [(cycle, 10, fraction), (cycle + 1, 3, integer_byte), (start - 1, 4, GEAR_FINE | GEAR_TRACK),
            (start + stage - 1, 5, KP_HALF), (start + stage, 6, KI_HALF),
            (start + 2 * stage - 1, 5, KP_QUARTER), (start + 2 * stage, 6, KI_QUARTER),
            (start + 3 * stage - 1, 5, KP_FINE), (start + 3 * stage, 6, KI_FINE)]


def transistor_run(runs, session, preset, lock_phase, sign, lsb):
    """Load the preset and track from a deliberate start error.

    Just before the first tracked edge the reference is moved once, so that the edge's
    phase error is wanted. The error is carried on from the last two edges, which already
    run the preset in hold."""
    vdd = session.vdd
    wanted = lock_phase + sign * START_ERROR
    writes_at = session.next_edge() + 1
    writes = preset_writes(writes_at, preset)
    session.write_registers(writes)
    start = writes_at + START_AFTER_WRITE
    time, signals = session.until(REF_PERIOD * (start - 0.5) + session.shift + 0.4e-9)
    ref_edges = rising(time, signals, "ref_in", vdd)
    ref_times, error = phase_errors(time, signals, vdd)
    recent = []
    for edge in ref_edges[start - 2:start]:
        paired = np.abs(ref_times - edge) < REF_PERIOD / 4
        if paired.sum() != 1:
            raise BenchError(f"the transistor run lost its divider edge near {edge * 1e9:.2f} ns before its start")
        recent.append(float(error[paired][0]))
    predicted = 2 * recent[1] - recent[0]
    session.move_reference(session.shift + predicted - wanted)
    if session.next_edge() != start:
        raise BenchError(f"the reference was moved only before edge {session.next_edge()}, not {start}")
    window_start = REF_PERIOD * (start + 0.5) + session.shift
    cycles = figures.PULL_IN_CYCLES + figures.JUDGED_CYCLES
    time, signals = session.until(window_start + (cycles + 0.7) * REF_PERIOD)
    start_of(runs, time, signals)
    result = transistor_figures(time, signals, vdd, window_start, lsb, lock_phase)
    result["predicted_error"] = predicted
    result["gains"] = decision_gains(writes, start, cycles)

    # the logic's state at the first tracked edge, for the model's own pull-in
    result["state"], result["state_note"] = None, None
    try:
        rows = np.loadtxt(session.workdir / runs.setup["trace"], ndmin=2)
        all_edges = rising(time, signals, "ref_in", vdd)
        codes = fine_codes(time, signals, all_edges[:-1] + REF_PERIOD / 2, vdd)
        if start >= all_edges.size or abs(all_edges[start] - window_start) > REF_PERIOD / 4:
            raise BenchError(f"reference edge {start} is not the first tracked edge")
        result["state"] = filter_state(rows, codes, start)
    except (BenchError, ValueError, OSError) as error_text:
        result["state_note"] = f"the logic trace does not give the state at the first tracked edge: {error_text}"
    return result


def transistor_figures(time, signals, vdd, window_start, lsb, lock_phase):
    cycles = figures.PULL_IN_CYCLES + figures.JUDGED_CYCLES
    ref_edges = rising(time, signals, "ref_in", vdd)
    ref_edges = ref_edges[ref_edges > window_start - REF_PERIOD / 4][:cycles + 1]
    if len(ref_edges) < cycles + 1:
        raise BenchError(f"the transistor run has {len(ref_edges)} reference edges in its window")
    edges, judged_start, judged_stop = ref_edges[:cycles], ref_edges[figures.PULL_IN_CYCLES], ref_edges[cycles]
    divided = rising(time, signals, "div_clk", vdd)
    counts, error = figures.cycles_of(edges, divided)
    early = sampled(time, signals, "early", edges + 0.8 * REF_PERIOD, vdd)
    codes = fine_codes(time, signals, edges + REF_PERIOD / 2, vdd)
    checks = figures.transistor_checks(counts, error, early, codes, lsb, REF_PERIOD, lock_phase)

    lane = rising(time, signals, "p0", vdd)
    lane = lane[(lane >= judged_start) & (lane < judged_stop)]
    dj, spur, spur_note = figures.lane_jitter_and_spur(time, signals["p0"], lane, REF_PERIOD, judged_start,
                                                       figures.JUDGED_CYCLES, figures.holds_phase(checks))
    power = measure.average_power(time, np.full_like(time, vdd), signals["i(vdd)"], judged_start, judged_stop)
    return {
        "checks": checks, "error": error, "early": early, "codes": codes, "counts": counts,
        "residue": figures.residue_lsb(early[figures.PULL_IN_CYCLES:]), "dj": dj,
        "spur": spur, "spur_note": spur_note, "power": power, "lane": lane, "t_start": judged_start,
        "lock_phase": lock_phase,
    }


# DRIVER
def setup_from(arguments, workdir):
    header = arguments.header or os.environ.get("SIGNOFF_HEADER")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("no corner header or cell netlist: run under signoff or give --header and --netlist")
    text = pathlib.Path(header).read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    corner = re.match(r"\*\s*(\S+)", text)
    if vdd is None:
        raise BenchError(f"no vdd parameter in {header}")
    kit_cells = workdir / "kit_cells.spice"
    kit_cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    vvp = ROOT / "build/cosim/riedge.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    return {"header": header, "netlist": pathlib.Path(netlist), "kit_cells": kit_cells, "vdd": float(vdd.group(1)),
            "corner": corner.group(1) if corner else None, "behavioural": "", "vvp": vvp, "trace": "logic_trace.txt"}


def model_step(params, initial_error, step, step_cycle, cycles, state=None):
    """The edge model's response to the settling run's step, from the logic's filter state."""
    from riedge.model import phase_step
    return np.asarray(phase_step(params, initial_error, step, step_cycle, cycles, 1, state), dtype=float)


def decision_gains(writes, start, cycles, kp=KP_PULL_IN, ki=KI_PULL_IN):
    """Kp and Ki shifts of the decisions of edges start to start + cycles - 1, from the KP and
    KI bytes before the writes and the writes (cycle, address, data) themselves."""
    gains = []
    for edge in range(start, start + cycles):
        kp_byte, ki_byte = kp, ki
        for cycle, address, data in writes:
            if cycle < edge and address == 5:
                kp_byte = data
            elif cycle < edge and address == 6:
                ki_byte = data
        gains.append((kp_byte >> 4, ki_byte >> 4))
    return gains


def model_pull_in(params, initial_error, state, gains, seed=1):
    """Phase error of the edge model at each reference edge from the logic's filter state at
    the first, with the decision of edge k taken at gains[k] (Kp and Ki shifts)."""
    from riedge.model import phase_step
    if state is None or len(state) != 3:
        raise BenchError("the pull-in needs the logic's code, integral and dither")
    try:
        return np.asarray(phase_step(params, initial_error, 0.0, len(gains), len(gains), seed, state,
                                     schedule=gains), dtype=float)
    except ValueError as error_text:
        raise BenchError(f"the edge model refused the pull-in: {error_text}") from None


def start_sign(arguments, setup):
    if arguments.start_sign is not None:
        return arguments.start_sign
    if setup["corner"] not in START_SIGN:
        raise BenchError(f"no start sign for corner {setup['corner']}: give --start-sign")
    return START_SIGN[setup["corner"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    parser.add_argument("--static", help="band and three frequencies of an earlier static run, to skip it while working")
    parser.add_argument("--reuse", action="store_true", help="keep the results of unchanged decks in the run folder")
    parser.add_argument("--steps-per-period", type=int, default=STEPS_PER_PERIOD,
                        help="uniform maximum steps a lane period (200 for the convergence run)")
    parser.add_argument("--start-sign", type=int, choices=(-1, 1), help="sign of the transistor run's start error")
    parser.add_argument("--hold-error-ps", type=float,
                        help="divider minus reference during the hold run (default: the lock phase)")
    parser.add_argument("--hold-wait", type=int, help="open the hold window this many cycles after enable")
    parser.add_argument("--hold-only", action="store_true", help="stop after the hold run")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder")
    workdir = pathlib.Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    setup = setup_from(arguments, workdir)
    runs = Runs(setup, workdir, arguments.reuse)
    runs.max_step = REF_PERIOD / RATIO / arguments.steps_per_period
    sign = start_sign(arguments, setup)
    figures_out = {}
    notes = []

    # static runs: band, then the fine estimate and the divider's edges
    if arguments.static:
        band, f_low, f_high, f_again = (float(value) for value in arguments.static.split(","))
        band = int(band)
        static_wave = None
    else:
        band = choose_band(runs)
        (_, f_low, f_high, f_again), static_wave = static_walk(
            runs, "fine_wide", band,
            [(128, STATIC_SETTLE), (FINE_LOW, 2 * WIDE_HOLD), (FINE_HIGH, WIDE_HOLD), (FINE_LOW, WIDE_HOLD)])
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
    figures_out.update({"band": band, "fine_estimate": estimate, "fine_lsb_wide_pct": lsb_wide * 100,
                        "static_drift_lsb": drift})

    # sampler offset on the behavioural ring fitted to the static runs
    sequencer_timing(runs, band)
    if static_wave is not None:
        divider = divider_figures(*static_wave, setup["vdd"], 2e-9)
    else:
        divider = {"divider_delay": 300e-12, "div_rise": 200e-12, "div_fall": 100e-12}
        notes.append("the nominal fit took the divider's edges as 300 ps and 200/100 ps, because the static runs were given")
    f_at_integer = f_low - (integer - FINE_LOW) * lsb_wide * f_low
    nominal = fitted_behavioural(setup, workdir, "settling_nominal", band, integer, f_at_integer, lsb_wide, divider)
    lock_phase, _ = offset_probe(runs, nominal, presets_for(band, estimate), "nominal")
    figures_out["lock_phase_nominal_ps"] = lock_phase * 1e12

    # hold run at the lock phase, which the session goes on from
    session, hold = hold_run(runs, band, integer, lsb_wide, lock_phase, arguments)
    try:
        finish(arguments, runs, session, hold, band, sign, figures_out, notes)
    finally:
        session.close()
        runs.cpu += session.cpu
        runs.steps.update(session.steps)
    report(runs, figures_out, notes)
    return 0


def finish(arguments, runs, session, hold, band, sign, figures_out, notes):
    """The rest of the bench, while the session waits after its hold run: fills figures_out."""
    setup, workdir = runs.setup, runs.workdir
    integer, f_integer, f_next = hold["integer"], hold["f_integer"], hold["f_next"]
    lsb = (f_integer - f_next) / f_integer
    preset = figures.on_sixteenths(figures.fitted_preset((integer, integer + 1), (f_integer, f_next), 0.0, TARGET_HZ))
    presets = presets_for(band, preset)
    figures_out.update({
        "wait_byte": presets["wait"],
        "wait_after_enable_cycles": hold["wait_cycles"], "hold_recentred": hold["recentred"],
        "fine_lsb_pct": lsb * 100, "fine_preset": preset,
        "f_integer_mhz": f_integer / 1e6, "f_next_mhz": f_next / 1e6, "f_hold_mhz": hold["frequency"] / 1e6,
        "hold_error_ps": hold["hold_error"] * 1e12, "hold_window_error_ps": hold["window_error"] * 1e12,
        "hold_window_error_pp_ps": hold["window_error_pp"] * 1e12,
        "divider_delay_ps": hold["divider_delay"] * 1e12, "div_edge_ps": hold["div_rise"] * 1e12,
    })
    print("hold run, drift of each dither period (LSB a cycle): "
          + " ".join(f"{value:+.3f}" for value in hold["drift"]), file=sys.stderr)
    if arguments.hold_only:
        return

    # settling run on the behavioural oscillator and divider fitted to the hold run
    behavioural = fitted_behavioural(setup, workdir, "settling_fitted", band, integer, f_integer, lsb, hold)
    probed, _ = offset_probe(runs, behavioural, presets, "fitted")
    settle, step_run, trace, step_note = settle_runs(runs, behavioural, presets, lsb, probed)

    # The behavioural probes missed the transistor sampler's threshold by up to 6 ps, so the
    # start is taken from the threshold that the hold run bracketed, where it did.
    figures_out["lock_phase_probe_ps"] = probed * 1e12
    if hold["threshold"] is not None:
        lock_phase = hold["threshold"]
        figures_out["lock_phase_from_hold"] = 1
    else:
        lock_phase = probed
        figures_out["lock_phase_from_hold"] = 0
        notes.append("the hold run's decisions did not bracket the sampler's threshold, so the start uses the probe")
    plot_settle(arguments.plot or workdir / "lock_transient.png", step_run["ref_times"], step_run["error"], trace,
                settle)

    # transistor run from a deliberate start error
    transistor = transistor_run(runs, session, preset, lock_phase, sign, lsb)
    transistor_plot(workdir / "transistor.png", transistor, lsb)
    checks = transistor["checks"]
    if transistor["spur_note"]:
        notes.append(f"spur_dbc not judged: {transistor['spur_note']}")

    # model against the settling run
    params = {
        "f_code_hz": ((integer, integer + 1), (f_integer, f_next)),
        "lsb": lsb, "ratio": RATIO, "t_ref": REF_PERIOD, "divider_delay_s": hold["divider_delay"],
        "sampler_offset_s": settle["settle_mean_error_ps"] * 1e-12, "sampler_aperture_s": 0.0, "kp_shift": 7, "ki_shift": 7,
        "preset_int": presets["fine"], "preset_frac": presets["frac"],
    }
    step_error = None
    if step_note:
        notes.append(f"step_error_pct not measured: {step_note}")
    else:
        step_error = compare_step(params, step_run, workdir, figures_out, notes)

    # model through the transistor run's own pull-in
    compare_pull_in(dict(params, sampler_offset_s=lock_phase), transistor, workdir, figures_out, notes)

    locked = bool(settle["settle_locked"]) and figures.transistor_locked(checks)
    slew = figures.KP_FINE * lsb * REF_PERIOD
    figures_out.update({
        **settle,
        "lock_phase_ps": lock_phase * 1e12,
        "transistor_wanted_error_ps": sign * START_ERROR * 1e12,
        "transistor_start_error_ps": checks["start_error"] * 1e12,
        "transistor_reach_cycles": checks["reach"],
        "transistor_div_edges": int(np.sum(transistor["counts"])),
        "transistor_count_ok": int(checks["count_ok"]),
        "transistor_sign_change_cycle": checks["change_cycle"],
        "transistor_change_ok": int(checks["change_ok"]),
        "transistor_slope_ps": checks["slope_ps"],
        "transistor_slope_limit_ps": figures.SLOPE_FRACTION * slew * 1e12,
        "transistor_slope_ok": int(checks["slope_ok"]),
        "transistor_spread_ps": checks["spread_ps"],
        "transistor_spread_limit_ps": figures.JUDGED_BAND_LSB * lsb * REF_PERIOD * 1e12,
        "transistor_band_ok": int(checks["band_ok"]),
        "transistor_both_ok": int(checks["both_ok"]),
        "transistor_decisions_ordered": int(checks["ordered"]),
        "transistor_lsb_fit_pct": checks["lsb_fit"] * 100,
        "transistor_lsb_ok": int(checks["lsb_ok"]),
        "transistor_called_early": int(np.sum(transistor["early"][figures.PULL_IN_CYCLES:])),
        "residue_lsb": transistor["residue"],
        "dj_pp_ps": transistor["dj"] * 1e12,
        "spur_dbc": transistor["spur"],
        "power_mw": transistor["power"] * 1e3,
        "locked": int(locked),
    })
    print("transistor run, cycle by cycle: error - lock phase (ps), early, code", file=sys.stderr)
    for cycle, (error, early, code) in enumerate(zip(transistor["error"], transistor["early"], transistor["codes"])):
        print(f"  {cycle:2d} {(error - lock_phase) * 1e12:+8.2f} {early} {code}", file=sys.stderr)
    if step_error is not None:
        figures_out["step_error_pct"] = step_error


def compare_step(params, step_run, workdir, figures_out, notes):
    """The edge model's response to the settling run's step, from the logic's state at the
    run's first edge: step_error_pct, or None where it cannot be measured."""
    error, step, step_index = step_run["error"], step_run["step"], step_run["step_index"]
    try:
        model = model_step(params, error[0], step, step_index, len(error), step_run["state"])
    except ValueError as error_text:
        notes.append(f"step_error_pct not printed: the edge model refused the fit: {error_text}")
        return None
    bench_means = np.full(error.size, np.nan)
    model_means = np.full(error.size, np.nan)
    centres, means = figures.centred_means(error)
    bench_means[centres.astype(int)] = means
    model_means[centres.astype(int)] = figures.centred_means(model)[1]
    np.savetxt(workdir / "step_compare.txt",
               np.column_stack([np.arange(error.size) - step_index, error * 1e12, model * 1e12,
                                bench_means * 1e12, model_means * 1e12]),
               fmt="%.4f", header="cycle_after_step settling_run_ps model_ps settling_run_mean8_ps model_mean8_ps "
                                  "(each mean over the cycle, the 3 before and the 4 after)")

    if step_run["crossing_note"]:
        notes.append(f"step_crossing_error_pct not measured: {step_run['crossing_note']}")
    else:
        try:
            crossing, _, model_response = figures.step_crossing_error_pct(
                step_run["ref_times"], error, step_run["step_time"], model, step_index, REF_PERIOD, step_run["band"])
            figures_out["step_crossing_error_pct"] = crossing
            figures_out["step_model_zero_ns"] = model_response["zero_crossing"] * 1e9
            figures_out["step_model_settle_ns"] = model_response["settling"] * 1e9
        except measure.MeasurementError as error_text:
            notes.append(f"step_crossing_error_pct not measured: {error_text}")
    try:
        figures_out["step_rms_fraction"] = figures.step_rms_fraction(error, model, step_index, step)
        step_error, cycles = figures.step_error_pct(error, model, step_index, step)
    except measure.MeasurementError as error_text:
        notes.append(f"step_error_pct not measured: {error_text}")
        return None
    for fraction, bench_cycles, model_cycles in zip(figures.RECOVERY_FRACTIONS, cycles["bench_cycles"],
                                                    cycles["model_cycles"]):
        figures_out[f"step_run_cycles_{fraction * 100:.0f}"] = bench_cycles
        figures_out[f"step_model_cycles_{fraction * 100:.0f}"] = model_cycles
    return step_error


def compare_pull_in(params, transistor, workdir, figures_out, notes):
    """The edge model through the transistor run's pull-in and judged cycles, from the
    logic's state at its first tracked edge: transistor_model_rms_ps, a printed figure."""
    error = transistor["error"]
    if transistor["state_note"]:
        notes.append(f"transistor_model_rms_ps not printed: {transistor['state_note']}")
        return
    if not np.all(np.isfinite(error)):
        notes.append("transistor_model_rms_ps not printed: the transistor run lost divider edges")
        return
    try:
        model = model_pull_in(params, error[0], transistor["state"], transistor["gains"])
    except (ValueError, BenchError) as error_text:
        notes.append(f"transistor_model_rms_ps not printed: the edge model refused the fit: {error_text}")
        return
    figures_out["transistor_model_rms_ps"] = float(np.sqrt(np.mean((model - error) ** 2))) * 1e12
    np.savetxt(workdir / "transistor_compare.txt",
               np.column_stack([np.arange(error.size), error * 1e12, model * 1e12, transistor["codes"]]),
               fmt="%.4f", header="cycle transistor_run_ps model_ps transistor_code")


def report(runs, figures_out, notes):
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, steps in runs.steps.items():
        print(f"steps_{name} = {steps}")
    print(f"time_points = {sum(runs.steps.values())}")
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
    offset = settle["settle_mean_error_ps"]
    measure.plot_lock_transient(path, cycles, error * 1e12 - offset, codes, band_ps=settle["band_ps"],
                                title=f"Settling run, 800 MHz, fine gear, less {offset:.0f} ps")


def transistor_plot(path, transistor, lsb):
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


def filter_state(rows, codes, edge):
    """The logic's fine code, raw integral and dither as the model must start from them at a
    reference edge, from the trace, whose row n holds the state just before edge n.

    The code applied after edge n - 1 must be the code on the IP's ports in that cycle, or
    the trace and the waveform are not aligned."""
    rows = np.asarray(rows)
    if rows.ndim != 2 or rows.shape[1] < 9:
        raise BenchError("the logic trace has too few columns for the filter state")
    cycles = rows[:, 0].astype(int)
    if not np.array_equal(cycles, np.arange(cycles.size)):
        raise BenchError("the logic trace does not hold one row a cycle from cycle 0")
    codes = np.asarray(codes)
    compared = np.arange(1, min(cycles.size, codes.size + 1))
    if compared.size < 8:
        raise BenchError("the logic trace is too short to check against the waveform")
    mismatched = np.flatnonzero(rows[compared, 6] != codes[compared - 1])
    if mismatched.size:
        raise BenchError(f"the trace's fine code differs from the waveform's in {mismatched.size} cycles, "
                         f"first after edge {compared[mismatched[0]] - 1}")
    if not 0 <= edge < cycles.size - 1:
        raise BenchError(f"edge {edge} lies outside the logic trace")
    code, integral, dither = rows[edge + 1, 6:9]
    return int(code), int(integral), int(dither)


def measure_trace(rows):
    """Per-cycle trace of the bench's logic wrapper, as read from settle_trace.txt: cycle,
    fine code, early."""
    rows = np.asarray(rows)
    if rows.ndim != 2 or rows.shape[1] < 6:
        raise BenchError("the logic trace has too few columns")
    return rows[:, 0], rows[:, 1] + rows[:, 2] / 4096.0, rows[:, 3]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
