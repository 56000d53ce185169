"""The loop logic under cocotb in Icarus, closed around the edge model's plant."""

import json
import os
import pathlib
import resource

import numpy as np

from riedge import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
JOB_VARIABLE = "RIEDGE_LOGIC_JOB"
PS = 1e-12

# REGISTER MAP
CTRL, STATUS, BAND, FINE, GEAR, KP, KI, FREQ_LOW, FREQ_HIGH, DCM, FINE_FRAC, HOPS, HOP_STEP, WAIT, STATE = range(15)
GEAR_COARSE, GEAR_FINE, GEAR_SCHEDULE, GEAR_TRACK, GEAR_HOLD, GEAR_REQUEST, GEAR_GRANT = 1, 2, 4, 8, 16, 32, 64
RATIO_CODES = {6: 0, 7: 1, 8: 2}
RATIO_OF_CODE = {0: 6, 1: 7, 2: 8}


class HarnessError(RuntimeError):
    pass


def ctrl_byte(enable=True, ratio=8, restart=False, monitor=False):
    return int(enable) | RATIO_CODES[ratio] << 1 | int(restart) << 3 | int(monitor) << 4


class LogicHarness:
    """Drives riedge_ctrl from the plant one reference cycle at a time.

    clk rises at each reference edge. After the edge settles, the logic's outputs set the
    plant's codes for the interval to the next edge, the plant gives the divider's edges, and
    the sampler's decision on this edge is driven on early at the falling edge, as the
    retiming flop does. Register transfers are driven at the falling edge too."""

    def __init__(self, dut, plant):
        from cocotb.triggers import ReadOnly, Timer
        from cocotb.simtime import get_sim_time
        self.dut = dut
        self.plant = plant
        self._read_only, self._timer, self._now = ReadOnly, Timer, get_sim_time
        self.cycle = 0
        self.pending = []
        self.bus = []
        self.read_back = None
        self.trace = {name: [] for name in ("time", "band", "fine", "lock", "early", "div_rstb")}
        self.rising = []
        self.ref_times = []
        self.ref_next = None

    # SIGNALS
    def get(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise HarnessError(f"{name} is unknown ({value}) at cycle {self.cycle}")
        return int(value)

    def _set(self, name, value):
        getattr(self.dut, name).value = int(value)

    def internal(self, path):
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        value = handle.value
        if not value.is_resolvable:
            raise HarnessError(f"{path} is unknown at cycle {self.cycle}")
        return int(value)

    def outputs(self):
        therm = self.get("fine_therm")
        ratio_code = self.get("ratio")
        if ratio_code not in RATIO_OF_CODE:
            raise HarnessError(f"ratio code {ratio_code} is not 6, 7 or 8")
        return {
            "band": self.get("band"),
            "fine": 16 * bin(therm).count("1") + self.get("fine_bin"),
            "ratio": RATIO_OF_CODE[ratio_code],
            "div_rstb": self.get("div_rstb"),
            "bias_en": self.get("bias_en"),
            "dco_en": self.get("dco_en"),
            "lock": self.get("lock"),
        }

    async def _until(self, time):
        now = self._now("ps")
        steps = max(1, int(round(time / PS - now)))
        await self._timer(steps, unit="ps")

    # STARTING
    async def reset(self, cycles=3):
        """Logic in reset while the reference runs, plant restarted from the present time."""
        await self._timer(1, unit="ns")
        for name in ("clk", "early", "div_clk", "reg_sel", "reg_write", "reg_addr", "reg_wdata"):
            self._set(name, 0)
        self._set("rst_n", 1)
        await self._timer(1, unit="ns")
        self._set("rst_n", 0)
        await self._timer(1, unit="ns")
        self.plant.start(self._now("ps") * PS + self.plant.ref_period)
        self.cycle = 0
        self.pending = []
        self.ref_next = self.plant.reference_edge(0)
        for _ in range(cycles):
            await self.step(reset=True)
        await self._timer(1, unit="ps")
        self._set("rst_n", 1)

    # ONE REFERENCE CYCLE
    async def step(self, reset=False):
        t_edge = self.ref_next
        t_fall = t_edge + self.plant.ref_period / 2
        await self._play_until(t_edge)
        await self._until(t_edge)
        self._set("clk", 1)
        outputs = await self._settled_outputs(reset, rising=True)
        self.ref_next = self.plant.reference_edge(self.cycle + 1)
        self._schedule(self.plant.interval(t_edge, t_fall, outputs))
        early = self.plant.decide(t_edge)

        self.ref_times.append(t_edge)
        for name in ("band", "fine", "lock", "div_rstb"):
            self.trace[name].append(outputs[name])
        self.trace["time"].append(t_edge)
        self.trace["early"].append(early)

        # falling edge: the retimed decision, the bus, and outputs that change on it
        await self._play_until(t_fall)
        await self._until(t_fall)
        self._set("clk", 0)
        self._set("early", early)
        self._drive_bus()
        falling = await self._settled_outputs(reset, rising=False)
        self._schedule(self.plant.interval(t_fall, self.ref_next, falling))
        self.cycle += 1
        return outputs

    async def _settled_outputs(self, reset, rising):
        await self._read_only()
        if rising and self.read_back is not None and not reset:
            self.read_back.append(self.get("reg_rdata"))
            self.read_back = None
        if reset:
            return {"band": 16, "fine": 128, "ratio": 8, "div_rstb": 0, "bias_en": 0, "dco_en": 0, "lock": 0}
        return self.outputs()

    def _schedule(self, edges):
        self.pending = sorted(self.pending + edges)
        self.rising += [time for time, level in edges if level]

    async def _play_until(self, t_stop):
        """Divider edges before t_stop, in time order."""
        while self.pending and self.pending[0][0] < t_stop:
            time, level = self.pending.pop(0)
            await self._until(time)
            self._set("div_clk", level)

    def _drive_bus(self):
        if self.bus:
            kind, address, data, done = self.bus.pop(0)
            self._set("reg_sel", 1)
            self._set("reg_write", int(kind == "write"))
            self._set("reg_addr", address)
            self._set("reg_wdata", data)
            if kind == "read":
                self.read_back = done
        else:
            self._set("reg_sel", 0)
            self._set("reg_write", 0)

    # REGISTERS
    async def write(self, address, data):
        """Write one register; returns the time of the reference edge that latches it."""
        self.bus.append(("write", address, data, None))
        while self.bus:
            await self.step()
        latched = self.ref_next
        await self.step()
        return latched

    async def read(self, address):
        result = []
        self.bus.append(("read", address, 0, result))
        while self.bus or not result:
            await self.step()
        return result[0]

    # FIGURES
    def phase_errors(self):
        """Each divider rising edge against its nearest reference edge: (reference time, error)."""
        references = np.array(self.ref_times)
        rising = np.array(self.rising)
        if not len(rising):
            return np.array([]), np.array([])
        index = np.clip(np.searchsorted(references, rising), 1, len(references) - 1)
        nearest = np.where(rising - references[index - 1] < references[index] - rising, index - 1, index)
        return references[nearest], rising - references[nearest]


# RUNS
HELD_CYCLES = 2000       # a lock counts once it has held this long with no slip


class LockScore:
    """Lock time of a start: the first lock that then holds HELD_CYCLES reference cycles with
    lock asserted and exactly one divider edge in every cycle. An earlier lock that falls or
    slips is a false lock and is kept, so that the start is scored at its later lock. Only a
    new rise of lock starts a new trial, so a lock that slips and stays asserted is never
    scored."""

    def __init__(self, held_cycles=HELD_CYCLES):
        if held_cycles < 1:
            raise HarnessError(f"a lock must hold at least one cycle, not {held_cycles}")
        self.held_cycles = held_cycles
        self.since = None             # cycle of the lock now on trial
        self.was_locked = False
        self.false_locks = []
        self.held = None

    def update(self, cycle, lock, edges):
        """One reference cycle: lock as the logic shows it, divider edges counted within half a
        period of the edge. Returns the cycle of the held lock once there is one."""
        if self.held is not None:
            return self.held
        if lock not in (0, 1) or not isinstance(edges, int) or edges < 0:
            raise HarnessError(f"cycle {cycle}: lock {lock!r} and {edges!r} divider edges are not a count")
        if lock and not self.was_locked:
            self.since = cycle
        self.was_locked = bool(lock)
        if self.since is not None and (not lock or edges != 1):
            self.false_locks.append(self.since)
            self.since = None
        if self.since is not None and cycle - self.since + 1 >= self.held_cycles:
            self.held = self.since
        return self.held


def edges_near(rising, t_edge, half_period):
    """Divider rising edges within half a period of a reference edge."""
    return sum(1 for time in rising if t_edge - half_period <= time < t_edge + half_period)


async def wait_for_lock(harness, ratio, max_cycles, held_cycles=HELD_CYCLES, on_first_lock=None):
    """Enable and run until a lock has held held_cycles or max_cycles have run. Lock time is
    counted from the edge that sets enable to the first cycle of the lock that held.
    on_first_lock(harness) runs once when lock first rises."""
    enabled = await harness.write(CTRL, ctrl_byte(enable=True, ratio=ratio))
    score = LockScore(held_cycles)
    half = harness.plant.ref_period / 2
    times, first_seen = [], None
    recent = 0
    while harness.cycle < max_cycles:
        outputs = await harness.step()
        t_edge = harness.trace["time"][-1]
        times.append(t_edge)
        # edges are scheduled up to the next reference edge, so this cycle's window is complete
        while recent < len(harness.rising) and harness.rising[recent] < t_edge - half:
            recent += 1
        edges = edges_near(harness.rising[recent:], t_edge, half)
        if outputs["lock"] and first_seen is None:
            first_seen = t_edge
            if on_first_lock is not None:
                on_first_lock(harness)
        held = score.update(len(times) - 1, outputs["lock"], edges)
        if held is not None:
            return {"enable_s": enabled, "lock_s": times[held], "lock_us": (times[held] - enabled) / 1e-6,
                    "first_lock_us": (first_seen - enabled) / 1e-6,
                    "false_locks_us": [(times[cycle] - enabled) / 1e-6 for cycle in score.false_locks],
                    "cycles": harness.cycle, "band": harness.trace["band"][held - len(times)],
                    "fine": harness.trace["fine"][held - len(times)]}
    return {"enable_s": enabled, "lock_s": None, "lock_us": None,
            "first_lock_us": None if first_seen is None else (first_seen - enabled) / 1e-6,
            "false_locks_us": [(times[cycle] - enabled) / 1e-6 for cycle in score.false_locks],
            "cycles": harness.cycle, "band": harness.trace["band"][-1], "fine": harness.trace["fine"][-1]}


async def cold_start(harness, ratio, max_cycles, held_cycles=HELD_CYCLES, on_first_lock=None):
    """Enable from reset and wait for a lock that holds."""
    await harness.reset()
    return await wait_for_lock(harness, ratio, max_cycles, held_cycles, on_first_lock)


async def tracking(harness, ratio, band, fine, max_cycles, gear=GEAR_SCHEDULE | GEAR_TRACK, held_cycles=HELD_CYCLES):
    """Track from presets without a search, through the gear schedule by default."""
    await harness.reset()
    whole = int(fine)
    await harness.write(BAND, band)
    await harness.write(FINE_FRAC, int(round((fine - whole) * 256)) & 0xFF)
    await harness.write(FINE, whole)
    await harness.write(GEAR, gear)
    return await wait_for_lock(harness, ratio, max_cycles, held_cycles)


def write_trace(harness, path):
    references, errors = harness.phase_errors()
    np.savez(path, **{name: np.array(values) for name, values in harness.trace.items()},
             error_ref=references, error=errors)


def speed_up(plant, factor):
    """Every code of the plant's ring runs factor times faster from now on."""
    base = type(plant.table)

    def frequency(table, band, fine):
        return factor * base.frequency(table, band, fine)
    plant.table.__class__ = type(f"Scaled{base.__name__}", (base,), {"frequency": frequency})


async def run_job(dut):
    job = json.loads(pathlib.Path(os.environ[JOB_VARIABLE]).read_text())
    results = []
    for run in job["runs"]:
        plant = model.Plant(job["fit"], run["seed"])
        harness = LogicHarness(dut, plant)
        held = run.get("held_cycles", HELD_CYCLES)
        if run["kind"] == "cold":
            # a ring that turns fast as lock rises makes that lock false
            factor = run.get("fast_at_first_lock")
            hook = None if factor is None else (lambda harness, factor=factor: speed_up(harness.plant, factor))
            result = await cold_start(harness, run["ratio"], run["max_cycles"], held, hook)
        elif run["kind"] == "track":
            result = await tracking(harness, run["ratio"], run["band"], run["fine"], run["max_cycles"],
                                    held_cycles=held)
        else:
            raise HarnessError(f"unknown run kind {run['kind']}")
        result.update(name=run["name"], ratio=run["ratio"], seed=run["seed"])
        if run.get("trace"):
            write_trace(harness, run["trace"])
        results.append(result)
    pathlib.Path(job["result"]).write_text(json.dumps(results, indent=1))


def run_in_icarus(fit, runs, workdir, sources=None):
    """Compile the logic once and run every run in one Icarus process. Returns results and CPU s."""
    from cocotb_tools.runner import get_runner
    from cocotb_tools.check_results import get_results

    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / "logic_job.json"
    result_path = workdir / "logic_result.json"
    result_path.unlink(missing_ok=True)
    job = {"fit": {key: (list(map(float, value)) if key == "band_hz" else value) for key, value in fit.items()},
           "runs": runs, "result": str(result_path)}
    job_path.write_text(json.dumps(job))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    try:
        xml = _build_and_run(runner, sources, workdir, job_path)
    except SystemExit:
        raise HarnessError(f"the logic run failed, see {workdir / 'logic.log'}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    total, failed = get_results(xml)
    if total < 1 or failed:
        raise HarnessError(f"the logic run failed, see {workdir / 'logic.log'}")
    if not result_path.exists():
        raise HarnessError("the logic run wrote no results")
    return json.loads(result_path.read_text()), cpu


def _build_and_run(runner, sources, workdir, job_path):
    runner.build(sources=[str(path) for path in (sources or RTL)], hdl_toplevel="riedge_ctrl",
                 build_dir=str(workdir / "sim_build"), timescale=("1ps", "1ps"), always=True,
                 log_file=str(workdir / "build.log"))
    return runner.test(test_module="riedge.logic_runs", hdl_toplevel="riedge_ctrl", build_dir=str(workdir / "sim_build"),
                      test_dir=str(workdir), results_xml=str(workdir / "results.xml"), seed=1,
                      extra_env={JOB_VARIABLE: str(job_path), "PYTHONPATH": str(ROOT)},
                      log_file=str(workdir / "logic.log"))
