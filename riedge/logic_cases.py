"""Logic bench cases driven under cocotb: riedge_ctrl in Icarus around the edge model's plant."""

import json
import math
import os
import pathlib

import cocotb
import numpy as np

from riedge import model
from riedge.logic_harness import (BAND, CTRL, FINE, FINE_FRAC, GEAR, GEAR_GRANT, GEAR_HOLD, GEAR_REQUEST,
                                  GEAR_SCHEDULE, GEAR_TRACK, HOP_STEP, HOPS, STATUS, WAIT, HarnessError,
                                  LogicHarness, ctrl_byte)

JOB_VARIABLE = "RIEDGE_LOGIC_BENCH_JOB"

# GEAR register bits
SHIFT_ENABLE = GEAR_SCHEDULE
TRACK_PRESETS = GEAR_TRACK
HOLD = GEAR_HOLD
STICKY = 0xCA                        # loss of lock, hop, first hop and deadline flags

INTERNAL = ("cal_fail", "seq_state", "fine_gear", "lock_lost", "hop_count", "integral", "lock", "hop_req",
            "hop_busy", "kp_shift")


class DriftedTable(model.BandTable):
    """Band table whose frequency is scaled by a factor that the case sets cycle by cycle."""

    factor = 1.0

    def frequency(self, band, fine):
        return self.factor * super().frequency(band, fine)


def plant_for(fit, seed):
    plant = model.Plant(fit, seed)
    drifted = DriftedTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"],
                           fit["per_volt"], fit["per_degree"])
    plant.table = drifted
    return plant


class Recorder:
    """Per-cycle record of the logic's state next to the harness's own trace."""

    def __init__(self, harness):
        self.harness = harness
        self.columns = {name: [] for name in INTERNAL + ("factor", "vdd", "temp")}
        self.marks = {}

    async def step(self):
        outputs = await self.harness.step()
        for name in INTERNAL:
            self.columns[name].append(self.harness.internal(name))
        plant = self.harness.plant
        self.columns["factor"].append(plant.table.factor)
        self.columns["vdd"].append(plant.table.vdd)
        self.columns["temp"].append(plant.table.temp)
        return outputs

    async def write(self, address, data):
        self.harness.bus.append(("write", address, data, None))
        while self.harness.bus:
            await self.step()
        await self.step()

    async def read(self, address):
        result = []
        self.harness.bus.append(("read", address, 0, result))
        while self.harness.bus or not result:
            await self.step()
        return result[0]

    def mark(self, name):
        self.marks[name] = self.harness.cycle

    async def run(self, cycles, until=None):
        """Up to cycles reference cycles; stops early when until(outputs, recorder) holds."""
        for _ in range(cycles):
            outputs = await self.step()
            if until is not None and until(outputs, self):
                return True
        return False

    def last(self, name):
        return self.columns[name][-1]

    def save(self, path, extra):
        harness = self.harness
        references = np.array(harness.ref_times)
        rising = np.array(harness.rising)
        # each rising divider edge is counted at its nearest reference edge
        nearest = np.searchsorted(references + harness.plant.ref_period / 2, rising)
        counts = np.bincount(nearest[nearest < len(references)], minlength=len(references))
        error_ref, error = harness.phase_errors()
        arrays = {name: np.array(values) for name, values in harness.trace.items()}
        # cycles spent in reset carry the first recorded value
        for name, values in self.columns.items():
            missing = len(harness.ref_times) - len(values)
            arrays[name] = np.array(values[:1] * missing + values) if values else np.zeros(missing)
        np.savez(path, rising_per_cycle=counts, error_ref=error_ref, error=error, **arrays)
        summary = dict(extra, marks=self.marks, cycles=harness.cycle)
        return summary


def locked(outputs, recorder):
    return bool(outputs["lock"])


def unlocked(outputs, recorder):
    return not outputs["lock"]


def failed(outputs, recorder):
    return bool(recorder.last("cal_fail"))


# STARTS
async def enable(recorder, ratio, waits=None):
    await recorder.harness.reset()
    if waits is not None:
        await recorder.write(WAIT, waits)
    recorder.mark("enable")
    await recorder.write(CTRL, ctrl_byte(enable=True, ratio=ratio))


async def from_presets(recorder, case, gear=TRACK_PRESETS | SHIFT_ENABLE):
    """Track from BAND and FINE presets; the sequencer holds coarse gear before the schedule."""
    await recorder.harness.reset()
    recorder.harness.plant.ring.phase += case.get("phase_cycles", 0.0)
    whole = int(math.floor(case["preset"]))
    await recorder.write(BAND, case["band"])
    await recorder.write(FINE_FRAC, int((case["preset"] - whole) * 256))
    await recorder.write(FINE, whole)
    await recorder.write(GEAR, gear)
    recorder.mark("enable")
    await recorder.write(CTRL, ctrl_byte(enable=True, ratio=case["ratio"]))


# CASES
async def start_until(recorder, case, event, name):
    """Enable from reset, run until the event, then hold."""
    await enable(recorder, case["ratio"], case.get("waits"))
    recorder.mark("start")
    if await recorder.run(case["max_cycles"], event):
        recorder.mark(name)
        await recorder.run(case["hold_cycles"])


async def cold(recorder, case):
    await start_until(recorder, case, locked, "lock")


async def beyond(recorder, case):
    await start_until(recorder, case, failed, "cal_fail")


async def gear_shift(recorder, case):
    await from_presets(recorder, case)
    await recorder.run(case["run_cycles"])


async def long_hold(recorder, case):
    await from_presets(recorder, case)
    if await recorder.run(case["lock_cycles"], locked):
        recorder.mark("lock")
        await recorder.run(case["hold_cycles"])


async def drift(recorder, case):
    """Lock from a cold start or from presets, then move the ring's frequency linearly to a
    factor, or step it there."""
    if case.get("cold"):
        await enable(recorder, case["ratio"])
    else:
        await from_presets(recorder, case)
    if not await recorder.run(case["lock_cycles"], locked):
        return
    recorder.mark("lock")
    if case.get("hold_filter"):
        await recorder.write(GEAR, TRACK_PRESETS | SHIFT_ENABLE | HOLD)
        recorder.mark("hold")
    table = recorder.harness.plant.table
    start, stop, ramp = 1.0, case["factor"], case["ramp_cycles"]
    recorder.mark("drift")
    for cycle in range(case["run_cycles"]):
        fraction = min(cycle / ramp, 1.0) if ramp else 1.0
        table.factor = start + (stop - start) * fraction
        await recorder.step()
        if case.get("stop_on_cal_fail") and recorder.last("cal_fail"):
            recorder.mark("cal_fail")
            await recorder.run(case["hold_cycles"])
            return


async def ramp(recorder, case):
    """Lock from presets, then ramp supply or temperature along a raised-cosine course."""
    await from_presets(recorder, case)
    if not await recorder.run(case["lock_cycles"], locked):
        return
    recorder.mark("lock")
    await recorder.write(STATUS, 0x0A)
    await recorder.write(HOPS, 0)
    plant = recorder.harness.plant
    along, duration = model.ramp(case["course"], case["rate_per_s"])
    period = plant.ref_period
    begin = recorder.harness.cycle
    recorder.mark("ramp")
    name = "supply" if case["quantity"] == "supply" else "temperature"
    run_cycles = int(math.ceil(duration / period)) + case["settle_cycles"]
    for _ in range(run_cycles):
        value = along((recorder.harness.cycle - begin) * period)
        setattr(plant, name, lambda time, value=value: value)
        await recorder.step()
    recorder.mark("end")
    recorder.marks["status"] = await recorder.read(STATUS)
    recorder.marks["hops_read"] = await recorder.read(HOPS)


async def ratio_change(recorder, case):
    """Cold start, then a new ratio, then a restart; each must search again and relock."""
    await enable(recorder, case["ratios"][0])
    for index, ratio in enumerate(case["ratios"]):
        if index:
            recorder.mark(f"change{index}")
            restart = ratio == case["ratios"][index - 1]
            await recorder.write(CTRL, ctrl_byte(enable=True, ratio=ratio, restart=restart))
            if recorder.last("lock") and not await recorder.run(case["max_cycles"], unlocked):
                return
        recorder.mark(f"start{index}")
        if not await recorder.run(case["max_cycles"], locked):
            return
        recorder.mark(f"lock{index}")
        await recorder.run(case["hold_cycles"])


async def jump(recorder, code):
    """Move the ring so that the loop needs fine code code at its present band, on the same edge
    as a FINE write loads the filter there, so that a case reaches a hop without a long drift."""
    harness = recorder.harness
    table = harness.plant.table
    whole = int(math.floor(code))
    await recorder.write(FINE_FRAC, int((code - whole) * 256))
    harness.bus.append(("write", FINE, whole, None))
    while not harness.internal("fine_load"):
        await recorder.step()
    band = harness.trace["band"][-1]
    needed = harness.internal("integral") / (1 << model.SHOWN_FRACTION_BITS)
    table.factor = table.factor * model.BandTable.frequency(table, band, needed) \
        / model.BandTable.frequency(table, band, code)
    await recorder.step()


def hop_seen(outputs, recorder):
    return recorder.last("hop_count") > recorder.marks.get("hops_before", 0)


def fine_back(outputs, recorder):
    return bool(recorder.last("fine_gear")) and recorder.last("seq_state") == 8


async def hops(recorder, case):
    """Lock from presets, then for each step jump the lock code, wait for the hop (granting it in
    request mode), and run until fine gear is back."""
    request = case.get("request", False)
    await from_presets(recorder, case, TRACK_PRESETS | SHIFT_ENABLE | (GEAR_REQUEST if request else 0))
    if not await recorder.run(case["lock_cycles"], locked):
        return
    recorder.mark("lock")
    await recorder.write(STATUS, STICKY)
    for index, step in enumerate(case["steps"]):
        recorder.marks["hops_before"] = recorder.last("hop_count")
        recorder.mark(f"jump{index}")
        await jump(recorder, step["code"])
        if request:
            if not await recorder.run(case["hop_cycles"], lambda outputs, rec: rec.last("hop_req") > 0):
                return
            recorder.mark(f"request{index}")
            if step.get("ratio"):
                # the new ratio must search, so presets are turned off first
                await recorder.write(GEAR, SHIFT_ENABLE | GEAR_REQUEST)
                recorder.mark(f"change{index}")
                await recorder.write(CTRL, ctrl_byte(enable=True, ratio=step["ratio"]))
                await recorder.run(32)
                await recorder.write(GEAR, SHIFT_ENABLE | GEAR_REQUEST | GEAR_GRANT)
                recorder.mark(f"grant{index}")
                if await recorder.run(case["max_cycles"], locked):
                    recorder.mark(f"relock{index}")
                    await recorder.run(case["settle_cycles"])
                continue
            if step.get("deadline"):
                ramp_per_cycle = step["deadline"]
                for _ in range(case["hop_cycles"]):
                    recorder.harness.plant.table.factor *= 1 + ramp_per_cycle
                    await recorder.step()
                    if hop_seen(None, recorder):
                        break
            else:
                await recorder.write(GEAR, TRACK_PRESETS | SHIFT_ENABLE | GEAR_REQUEST | GEAR_GRANT)
        if not hop_seen(None, recorder) and not await recorder.run(case["hop_cycles"], hop_seen):
            return
        recorder.mark(f"hop{index}")
        if step.get("grant_in_gear"):
            await recorder.run(16)
            await recorder.write(GEAR, TRACK_PRESETS | SHIFT_ENABLE | GEAR_REQUEST | GEAR_GRANT)
            recorder.mark(f"late_grant{index}")
        if not await recorder.run(case["max_cycles"], fine_back):
            return
        recorder.mark(f"fine{index}")
        await recorder.run(case["settle_cycles"])
        recorder.marks[f"step{index}"] = await recorder.read(HOP_STEP)
    recorder.mark("end")
    recorder.marks["status"] = await recorder.read(STATUS)


DRIVERS = {"cold": cold, "beyond": beyond, "gear_shift": gear_shift, "long_hold": long_hold, "drift": drift,
           "ramp": ramp, "ratio_change": ratio_change, "hops": hops}


@cocotb.test()
async def cases(dut):
    job = json.loads(pathlib.Path(os.environ[JOB_VARIABLE]).read_text())
    summaries = []
    for case in job["cases"]:
        fit = dict(job["fits"][case["corner"]])
        scale = case.get("scale", 1.0)
        fit["band_hz"] = [value * scale for value in fit["band_hz"]]
        fit["period_per_lsb_s"] = fit["period_per_lsb_s"] / scale
        fit["divider_cycles"] = {int(ratio): tuple(cycles) for ratio, cycles in fit["divider_cycles"].items()}
        if case.get("noiseless"):
            fit["ring_noise"], fit["ref_jitter_s"] = {}, 0.0
        harness = LogicHarness(dut, plant_for(fit, case["seed"]))
        recorder = Recorder(harness)
        try:
            await DRIVERS[case["kind"]](recorder, case)
            error = None
        except (HarnessError, model.ModelError) as problem:
            error = str(problem)
        summaries.append(recorder.save(case["trace"], {"name": case["name"], "error": error}))
    pathlib.Path(job["result"]).write_text(json.dumps(summaries, indent=1))
