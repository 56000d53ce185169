"""Self-checking logic bench: riedge_ctrl under cocotb in Icarus around the edge model."""

import argparse
import json
import math
import os
import pathlib
import resource
import sys

import numpy as np

from riedge import logic_checks as checks
from riedge import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
REF_PERIOD = model.REF_PERIOD

LOCK_LIMIT_S = 25e-6
LOCK_CYCLES = int(round(LOCK_LIMIT_S / REF_PERIOD)) + 100
COARSE_HOLD = 384                    # the sequencer's hold after a search or from presets
TRACK_STATE = 8
GEAR_STEP_CYCLES = 64
SCHEDULE = model.FINE_GAINS["kp_shift"] * GEAR_STEP_CYCLES
FINE_KP_LSB = model.kp_lsb(model.FINE_GAINS["kp_shift"], model.FINE_GAINS["mantissa"])
FINE_REACH_LSB_PER_CYCLE = model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"])
BEYOND_CYCLES = 6000
SWEEP_POINTS = 5
HOLD_CYCLES = 8000
GEAR_PHASES = 3                      # random ring phases for each corner and residual sign
WIDE_WINDOW_COUNTS = 280             # divider edges in the search's 140-cycle windows
# The search's last window may read up to FAIL_COUNTS - 1 counts off, and its last step of
# 8 LSB then moves the code toward the target.
SEARCH_LAST_COUNTS = 5
SEARCH_LAST_STEP = 8
SETTLED_CYCLES = 200

# Without ring noise the fine gear holds its phase within the sampler's aperture, where its
# decisions are random, widened by three fine LSB of phase on either side, the tolerance
# that the transistor loop bench gives its settling run.
FINE_BAND_LSB = 3


class BenchError(RuntimeError):
    pass


# PARAMETER SETS
def load_fits(folder=CASES):
    fits, sources = {}, {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / f"logic_fit_{corner}.json"
        if not path.exists():
            raise BenchError(f"no parameter set {path}")
        try:
            saved = json.loads(path.read_text())
            fit = saved["fit"]
            model.check_fit(fit)
            model.BandTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"])
        except (ValueError, KeyError, TypeError, model.ModelError) as problem:
            raise BenchError(f"{path} is not a usable parameter set: {problem}") from None
        fits[corner] = fit
        sources[corner] = saved.get("source", "")
    return fits, sources


def scaled(fit, scale):
    """The fit with every frequency multiplied by scale, as the cases see it."""
    result = dict(fit)
    result["band_hz"] = [value * scale for value in fit["band_hz"]]
    result["period_per_lsb_s"] = fit["period_per_lsb_s"] / scale
    return result


def frequency(fit, band, code):
    return 1 / (1 / fit["band_hz"][band] + fit["period_per_lsb_s"] * (code - model.FINE_CENTRE))


def lsb_fraction(fit, target_hz):
    """Fine LSB as a fraction of frequency at the target."""
    return fit["period_per_lsb_s"] * target_hz


def natural_lock(fit, target_hz):
    table = model.BandTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"])
    return model.lock_point(table, target_hz)


# CASES
def case_list(fits, workdir):
    cases = []

    def add(name, kind, corner, seed, **fields):
        cases.append(dict(name=name, kind=kind, corner=corner, seed=seed,
                          trace=str(workdir / f"{name}.npz"), **fields))

    # cold starts at typical
    for seed, ratio in enumerate(model.RATIOS, start=1):
        add(f"cold_ratio{ratio}", "cold", "tt", seed, ratio=ratio, max_cycles=LOCK_CYCLES, hold_cycles=256)

    # start-up waits of 2 bias cycles and 1 ring cycle, as a bench whose bias already runs would
    # write them; the model's bias still starts from discharged nodes, so the sampler decides at
    # random through the first cycles of the search, which counts only divider edges
    add("short_waits", "cold", "tt", 4, ratio=8, waits=0x11, max_cycles=LOCK_CYCLES, hold_cycles=256)

    # targets across one band at the smallest and the largest LSB of any corner
    smallest = min(CORNERS, key=lambda corner: lsb_fraction(fits[corner], 600e6))
    largest = max(CORNERS, key=lambda corner: lsb_fraction(fits[corner], 800e6))
    for label, corner, ratio in (("small_lsb", smallest, 6), ("large_lsb", largest, 8)):
        fit = fits[corner]
        target = ratio / REF_PERIOD
        band, _ = natural_lock(fit, target)
        band = min(band, model.BANDS - 2)
        upper, lower = frequency(fit, band, 128), frequency(fit, band + 1, 128)
        for point in range(SWEEP_POINTS):
            reached = upper * (lower / upper) ** ((point + 0.5) / SWEEP_POINTS)
            add(f"sweep_{label}_{point}", "cold", corner, 10 + point, ratio=ratio, scale=target / reached,
                max_cycles=LOCK_CYCLES, hold_cycles=128)

    # gear shift after the coarse hold, from a preset off by the largest error that the
    # search's last window passes either way and a random ring phase; ring and reference are
    # noiseless so that the phase band is the gear's own
    for index, corner in enumerate(CORNERS):
        fit = fits[corner]
        band, code = natural_lock(fit, 800e6)
        residual = SEARCH_LAST_COUNTS / WIDE_WINDOW_COUNTS / lsb_fraction(fit, 800e6) - SEARCH_LAST_STEP
        for sign, label in ((1, "slow"), (-1, "fast")):
            for draw in range(GEAR_PHASES):
                seed = 100 + 20 * index + 10 * (sign > 0) + draw
                phase = float(np.random.default_rng(seed).uniform())
                add(f"gear_shift_{corner}_{label}_{draw}", "gear_shift", corner, seed, ratio=8, band=band,
                    preset=min(max(code + sign * residual, 0.0), 255.0), residual_lsb=sign * residual,
                    phase_cycles=phase, run_cycles=COARSE_HOLD + SCHEDULE + 800, noiseless=True)

    # targets beyond either end of the range
    fit = fits["tt"]
    add("beyond_top", "beyond", "tt", 30, ratio=8, scale=0.98 * 800e6 / frequency(fit, 0, 0),
        max_cycles=BEYOND_CYCLES, hold_cycles=64)
    add("beyond_bottom", "beyond", "tt", 31, ratio=6, scale=1.02 * 600e6 / frequency(fit, 31, 255),
        max_cycles=BEYOND_CYCLES, hold_cycles=64)

    # drift past the top of the last band at half the fine gear's reach, the same target
    # held without drift, and a frozen filter with the ring 0.5% fast
    lsb = lsb_fraction(fit, 800e6)
    preset, needed = 250.0, 265.0
    ramp_cycles = int((needed - preset) / (0.5 * FINE_REACH_LSB_PER_CYCLE))
    add("drift_out_of_range", "drift", "tt", 32, ratio=8, cold=True,
        scale=800e6 / frequency(fit, 31, preset), factor=frequency(fit, 31, preset) / frequency(fit, 31, needed),
        ramp_cycles=ramp_cycles, lock_cycles=LOCK_CYCLES, run_cycles=ramp_cycles + 2000, stop_on_cal_fail=True,
        hold_cycles=64)
    add("top_edge_hold", "cold", "tt", 34, ratio=8, scale=800e6 / frequency(fit, 31, preset), edge=True,
        max_cycles=LOCK_CYCLES, hold_cycles=4000)
    band, code = natural_lock(fit, 800e6)
    add("slip_half_percent", "drift", "tt", 33, ratio=8, band=band, preset=code, factor=1.005,
        ramp_cycles=0, lock_cycles=2000, run_cycles=1500, hold_filter=True)

    # long holds at each corner's ring noise
    for seed, corner in enumerate(CORNERS, start=40):
        band, code = natural_lock(fits[corner], 800e6)
        add(f"noisy_hold_{corner}", "long_hold", corner, seed, ratio=8, band=band, preset=code,
            lock_cycles=2000, hold_cycles=HOLD_CYCLES)

    # tracking from presets released on a rising edge, about 4 ns of phase off
    band, code = natural_lock(fit, 800e6)
    add("presets_schedule", "long_hold", "tt", 45, ratio=8, band=band, preset=code, lock_cycles=2000,
        hold_cycles=3000)

    # ratio change, then restart
    add("ratio_change_restart", "ratio_change", "tt", 50, ratios=[8, 6, 6], max_cycles=LOCK_CYCLES,
        hold_cycles=128)

    # ramps at half the fine gear's reach from a lock code just inside the middle of the range,
    # at each ratio
    ramps = [(quantity, ratio) for ratio in (8, 6, 7) for quantity in ("supply", "temperature")]
    for seed, (quantity, ratio) in enumerate(ramps, start=60):
        sensitivity, value = ((fit["per_volt"], fit["vdd"]) if quantity == "supply"
                              else (fit["per_degree"], fit["temp"]))
        target = ratio / REF_PERIOD
        band, _ = natural_lock(fit, target)
        preset = 202.0
        lsb_here = lsb_fraction(fit, target)
        rate = 0.5 * FINE_REACH_LSB_PER_CYCLE / REF_PERIOD * lsb_here / abs(sensitivity)
        travel = 5 * lsb_here / sensitivity     # needed code up by 5 LSB: the ring faster
        name = f"ramp_{quantity}" if ratio == 8 else f"ramp_{quantity}_ratio{ratio}"
        add(name, "ramp", "tt", seed, ratio=ratio, band=band, preset=preset,
            scale=target / frequency(fit, band, preset), quantity=quantity, course=[value, value + travel],
            rate_per_s=rate, lock_cycles=2000,
            settle_cycles=COARSE_HOLD + SCHEDULE + 1200)

    # hops up across one boundary of each kind at its design step, then back down across the
    # same boundary at the step just measured; the lock code is moved with the ring's frequency
    # so that each hop comes at once, and the ring's own step at that boundary is the fit's
    for seed, (label, lower) in enumerate((("ordinary", 10), ("carry3", 7), ("carry4", 15)), start=70):
        add(f"hop_{label}", "hops", "tt", seed, ratio=8, band=lower, preset=190.0, lower=lower,
            scale=800e6 / frequency(fit, lower, 190.0),
            steps=[{"code": 215.0}, {"code": 40.0}], lock_cycles=2000, hop_cycles=400,
            max_cycles=3000, settle_cycles=300)

    # request mode: a granted hop, then a hop at the measured step with a grant written again
    # while its re-entry gear runs, which must do nothing
    add("hop_grant_in_reentry", "hops", "tt", 73, ratio=8, band=10, preset=190.0, lower=10, request=True,
        scale=800e6 / frequency(fit, 10, 190.0),
        steps=[{"code": 215.0}, {"code": 40.0, "grant_in_gear": True}], lock_cycles=2000, hop_cycles=400,
        max_cycles=3000, settle_cycles=300)

    # request mode with no grant: the ring then speeds up at 0.6 of the fine gear's reach until
    # the integral passes the deadline
    add("hop_deadline", "hops", "tt", 74, ratio=8, band=10, preset=190.0, lower=10, request=True,
        scale=800e6 / frequency(fit, 10, 190.0),
        steps=[{"code": 229.75, "deadline": 0.6 * FINE_REACH_LSB_PER_CYCLE * lsb}], lock_cycles=2000,
        hop_cycles=6000, max_cycles=3000, settle_cycles=300)

    # a request pending at a ratio change, and a grant written during the search that follows
    add("hop_ratio_change", "hops", "tt", 75, ratio=8, band=10, preset=190.0, lower=10, request=True,
        scale=800e6 / frequency(fit, 10, 190.0),
        steps=[{"code": 215.0, "ratio": 6}], lock_cycles=2000, hop_cycles=400, max_cycles=LOCK_CYCLES,
        settle_cycles=128)
    return cases


def design_step(lower):
    """The logic's design step across the boundary above band lower."""
    if lower % 8 != 7:
        return model.DESIGN_HOP_LSB
    return model.DESIGN_HOP_LSB + model.CARRY_EXTRA_LSB[4 if lower & 8 else 3]


def judge_hops(case, summary, trace):
    marks = summary["marks"]
    if "lock" not in trace.marks:
        return checks.Verdict(False, None, "", "no lock before the hops")
    lock = trace.mark("lock")
    lower = case["lower"]
    if case["steps"][0].get("ratio"):
        if "relock0" not in trace.marks:
            return checks.Verdict(False, None, "", "no lock at the new ratio")
        change, grant = trace.mark("change0"), trace.mark("grant0")
        searching = checks.Verdict(trace["lock"][grant] < 1 and trace["seq_state"][grant] in checks.SEARCH_STATES,
                                   None, "", f"state {trace['seq_state'][grant]:.0f} at the grant")
        return checks.every(checks.request_dropped(trace, change + 2, trace.length), searching,
                            checks.search_ran(trace, trace.mark("grant0"), trace.mark("relock0")),
                            checks.lock_within(trace, "grant0", LOCK_LIMIT_S))
    if case["steps"][0].get("deadline"):
        if "fine0" not in trace.marks:
            return checks.Verdict(False, None, "", "no return to fine gear after the deadline hop")
        return checks.every(checks.deadline_hop(trace, lock, trace.mark("fine0"), marks["status"]),
                            checks.busy_spans(trace, lock, trace.length),
                            checks.held_lock(trace, lock, trace.length))
    if "end" not in trace.marks:
        return checks.Verdict(False, None, "", "the hops did not finish")
    hops = checks.hop_cycles(trace, lock, trace.length)
    if len(hops) != 2:
        return checks.Verdict(False, len(hops), "hops", f"{len(hops)} hops, expected two")
    verdicts = [checks.hop_taken(trace, hops[0], lower + 1, design_step(lower), first=True),
                checks.hop_taken(trace, hops[1], lower, marks["step0"], first=False, tolerance_lsb=1.0),
                checks.busy_spans(trace, lock, trace.length),
                checks.held_lock(trace, lock, trace.length)]
    if "late_grant1" in trace.marks:
        late = trace.mark("late_grant1")
        verdicts.append(checks.Verdict(trace["seq_state"][late] == checks.REENTRY_STATE, None, "",
                                       f"grant written in state {trace['seq_state'][late]:.0f}"))
    flagged = (int(marks["status"]) >> 6 & 1, int(marks["status"]) >> 7 & 1)
    verdicts.append(checks.Verdict(flagged == (1, 0), None, "", f"STATUS first hop {flagged[0]}, deadline {flagged[1]}"))
    return checks.every(*verdicts)


# JUDGING
def load_trace(case, summary):
    path = pathlib.Path(case["trace"])
    if not path.exists():
        raise checks.CheckError(f"no trace {path.name}")
    with np.load(path) as data:
        columns = {name: data[name] for name in data.files}
    return checks.Trace(columns, summary["marks"])


def judge(case, summary, fits):
    if summary.get("error"):
        return checks.Verdict(False, None, "", f"run stopped: {summary['error']}")
    trace = load_trace(case, summary)
    fit = scaled(fits[case["corner"]], case.get("scale", 1.0))
    kind = case["kind"]

    if kind == "cold":
        target = case["ratio"] / REF_PERIOD
        timing = checks.lock_within(trace, "start", LOCK_LIMIT_S)
        if not timing.passed:
            return checks.every(timing, checks.never_fails(trace))
        lock = trace.mark("lock")
        held = [checks.never_fails(trace), checks.held_lock(trace, lock, trace.length)]
        if "waits" in case:
            enable = trace.mark("enable")
            held += [checks.state_cycles(trace, checks.BIAS_STATE, enable, 2 * (case["waits"] & 0xF)),
                     checks.state_cycles(trace, checks.RING_STATE, enable, case["waits"] >> 4)]
        if case.get("edge"):
            return checks.every(timing, *held)
        return checks.every(timing, checks.band_right(trace, fit, target, lock), *held)

    if kind == "beyond":
        return checks.fails_within(trace, "start", case["max_cycles"])

    if kind == "gear_shift":
        shift = checks.first_cycle(trace["seq_state"] == TRACK_STATE, trace.mark("enable"))
        if shift is None:
            return checks.Verdict(False, None, "cycles", "the schedule never started")
        first = shift + SCHEDULE + 64
        fine = checks.first_cycle(trace["fine_gear"], shift)
        if fine is None or fine > first:
            return checks.Verdict(False, fine, "cycles", "fine gear not reached after the schedule")
        band_s = (fit["sampler_aperture_s"] / 2
                  + FINE_BAND_LSB * lsb_fraction(fit, case["ratio"] / REF_PERIOD) * REF_PERIOD)
        return checks.every(checks.phase_within(trace, first, trace.length, band_s),
                            checks.integral_settled(trace, fine, fine + 128, trace.length - SETTLED_CYCLES,
                                                    FINE_KP_LSB))

    if kind == "long_hold":
        held = checks.held_lock(trace, trace.mark("lock"), trace.length)
        held.text += f", longest run of equal decisions {checks.longest_run(trace['early'], trace.mark('lock'), trace.length)}"
        return held

    if kind == "drift":
        if "drift" not in trace.marks:
            return checks.Verdict(False, None, "", "no lock before the drift")
        if case.get("hold_filter"):
            return checks.caught(trace, "drift", sticky=True)
        return checks.every(checks.caught(trace, "drift", sticky=False),
                            checks.fails_within(trace, "drift", case["run_cycles"]))

    if kind == "ramp":
        begin, end = trace.mark("ramp"), trace.mark("end")
        verdict = checks.every(checks.held_lock(trace, begin, end),
                               checks.hops_counted(trace, begin, end, summary["marks"]["status"],
                                                   summary["marks"]["hops_read"]))
        phase = trace.phase(begin, end)
        if len(phase):
            verdict.text += f"; worst phase {np.max(np.abs(phase - np.median(phase))) * 1e12:.0f} ps from median"
        return verdict

    if kind == "ratio_change":
        verdicts = []
        for index, ratio in enumerate(case["ratios"]):
            target = ratio / REF_PERIOD
            timing = checks.lock_within(trace, f"start{index}", LOCK_LIMIT_S)
            verdicts.append(timing)
            if index:
                verdicts.append(checks.search_ran(trace, trace.mark(f"change{index}"), trace.length))
            if not timing.passed:
                break
            verdicts.append(checks.band_right(trace, fit, target, trace.mark(f"lock{index}")))
        return checks.every(*verdicts)

    if kind == "hops":
        return judge_hops(case, summary, trace)

    raise checks.CheckError(f"unknown case kind {kind}")


# PLOTS
def plot_case(trace, title, path_png):
    """Phase error, fine code and the sequencer's state against reference cycles."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 6), dpi=100)
    FigureCanvasAgg(figure)
    phase_axes, code_axes, state_axes = figure.subplots(3, 1, sharex=True)
    phase_axes.plot(trace.cycle_of_time(trace.error_ref), trace.error * 1e12, ",")
    phase_axes.set_ylabel("div - ref (ps)")
    phase_axes.set_title(title)
    code_axes.plot(trace["fine"], linewidth=0.5, label="fine code")
    code_axes.plot(trace.series("integral") / 4096, linewidth=1, label="integral")
    code_axes.plot(trace["band"] * 8, linewidth=1, label="band x 8")
    code_axes.set_ylabel("LSB")
    code_axes.legend(fontsize=7)
    for name in ("seq_state", "lock", "fine_gear", "cal_fail", "lock_lost", "hop_count"):
        state_axes.step(range(trace.length), trace.series(name), where="post", label=name)
    state_axes.set_xlabel("reference cycle")
    state_axes.legend(fontsize=7, ncol=3)
    for axes in (phase_axes, code_axes, state_axes):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path_png)


# RUNNING
def run_in_icarus(job, workdir, sources):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    job_path = workdir / "logic_bench_job.json"
    job_path.write_text(json.dumps(job))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources], hdl_toplevel="riedge_ctrl",
                 build_dir=str(workdir / "sim_build"), timescale=("1ps", "1ps"), always=True,
                 log_file=str(workdir / "build.log"))
    xml = runner.test(test_module="riedge.logic_cases", hdl_toplevel="riedge_ctrl",
                      build_dir=str(workdir / "sim_build"), test_dir=str(workdir),
                      results_xml=str(workdir / "results.xml"), seed=1,
                      extra_env={"RIEDGE_LOGIC_BENCH_JOB": str(job_path)}, log_file=str(workdir / "logic.log"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    total, failed = get_results(xml)
    if total < 1 or failed:
        raise BenchError(f"the cocotb run failed, see {workdir / 'logic.log'}")
    result = pathlib.Path(job["result"])
    if not result.exists():
        raise BenchError("the cocotb run wrote no results")
    return json.loads(result.read_text()), cpu


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    started = cpu_seconds()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    parser.add_argument("--fits", default=str(CASES), help="folder of the per-corner parameter sets")
    parser.add_argument("--plots", action="store_true", help="write a PNG of every case into the run folder")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder")
    workdir = pathlib.Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise BenchError("no RTL under rtl/")

    fits, sources = load_fits(arguments.fits)
    for corner in CORNERS:
        print(f"# {corner} parameters: {sources[corner]}")
    cases = case_list(fits, workdir)
    if arguments.only:
        cases = [case for case in cases if case["name"] in arguments.only]
        if not cases:
            raise BenchError("no case left to run")
    result_path = workdir / "logic_bench_result.json"
    result_path.unlink(missing_ok=True)
    job = {"fits": {corner: fits[corner] for corner in CORNERS}, "cases": cases, "result": str(result_path)}
    summaries, cpu = run_in_icarus(job, workdir, RTL)
    if [summary["name"] for summary in summaries] != [case["name"] for case in cases]:
        raise BenchError("the cocotb run returned other cases than it was given")

    failures = 0
    for case, summary in zip(cases, summaries):
        try:
            verdict = judge(case, summary, fits)
        except checks.CheckError as problem:
            verdict = checks.Verdict(False, None, "", f"cannot judge: {problem}")
        if arguments.plots:
            plot_case(load_trace(case, summary), f"{case['name']} ({case['corner']})", workdir / f"{case['name']}.png")
        failures += not verdict.passed
        figure = "none" if verdict.figure is None else f"{verdict.figure:.4g} {verdict.unit}".strip()
        print(f"{'PASS' if verdict.passed else 'FAIL'} {case['name']} ({case['corner']}, {summary['cycles']} cycles): "
              f"{figure}; {verdict.text}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"logic_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except BenchError as error:
        sys.exit(f"logic bench failed: {error}")
    sys.exit(status)
