import numpy as np

from riedge import measure
from riedge.measure import MeasurementError

KP_FINE = 1 / 8             # judged fine-gear proportional step, LSB
KP_PULL_IN = 1.0            # first pull-in gain, LSB
PULL_IN_STAGE_CYCLES = 4    # decisions at each of Kp 1, 1/2 and 1/4 LSB
PULL_IN_CYCLES = 3 * PULL_IN_STAGE_CYCLES
JUDGED_CYCLES = 20
REACH_EXTRA_CYCLES = 3
SLOPE_FRACTION = 0.5        # of Kp·LSB·T_ref a cycle
JUDGED_BAND_LSB = 2         # of LSB·T_ref about the mean phase
BOTH_VALUES_CYCLES = 10
LSB_TOLERANCE = 0.30
BAND_LSB = 3                # settling run's phase band, fine LSB of phase
STEP_AVERAGE = 8            # reference cycles in each centred mean of a step response
STEP_BEFORE = 16            # cycles before a step that give the phase the loop returns to
RECOVERY_FRACTIONS = (0.5, 0.9)
RESPONSE_CYCLES = 96        # cycles after a step over which model and bench are compared
DECISION_TOLERANCE = 2e-12


# FINE PRESET

def preset_bytes(fine):
    """FINE and FRAC register bytes of a fractional fine code."""
    fine = measure._number("fine", fine)
    if not 0 <= fine <= 255:
        raise MeasurementError(f"fine code {fine!r} is outside 0 to 255")
    units = int(round(fine * 256))
    integer, fraction = divmod(units, 256)
    if integer == 255 and fraction:
        raise MeasurementError(f"fine code {fine!r} has a fraction above 255")
    return integer, fraction


def on_sixteenths(fine):
    """Fine code rounded to the nearest sixteenth of an LSB, halves away from zero."""
    fine = measure._number("fine", fine)
    return np.floor(fine * 16 + 0.5) / 16


def transition_time(t, v, low, high, edge, after=None):
    """Median time from the low to the high level on rising edges, or high to low on falling ones."""
    t, v = measure._waveform(t, v)
    if not high > low:
        raise MeasurementError(f"levels {low!r} and {high!r} are not increasing")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, second, edge)
    if after is not None:
        starts = starts[starts > after]
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasurementError(f"no complete {edge} edge between {low:.4g} and {high:.4g}")
    return float(np.median(times))


def mean_frequency(edges, t_start, t_stop):
    """Cycles per second between two instants, with the edge count interpolated at both ends."""
    edges = measure._edges("edges", edges, 3)
    t_start, t_stop = measure._number("t_start", t_start), measure._number("t_stop", t_stop)
    if not edges[0] <= t_start < t_stop <= edges[-1]:
        raise MeasurementError(f"window [{t_start:.6g}, {t_stop:.6g}] s is not inside the edges")
    count = np.interp([t_start, t_stop], edges, np.arange(edges.size))
    return (count[1] - count[0]) / (t_stop - t_start)


def code_frequencies(edges, ref_edges, codes, settle):
    """Mean ring frequency at each code of a dithered run.

    codes[k] is applied from ref_edges[k] to ref_edges[k + 1]; each cycle is measured from
    settle after its reference edge, so the code change and its edge are left out."""
    ref_edges = measure._edges("ref_edges", ref_edges, 2)
    codes = np.asarray(codes)
    if codes.size != ref_edges.size - 1:
        raise MeasurementError(f"{codes.size} codes for {ref_edges.size - 1} reference cycles")
    if not 0 < settle < np.min(np.diff(ref_edges)) / 2:
        raise MeasurementError(f"settle time {settle:.3g} s does not fit a reference cycle")
    cycles = {}
    for code, start, stop in zip(codes, ref_edges[:-1] + settle, ref_edges[1:]):
        cycles.setdefault(int(code), []).append(mean_frequency(edges, start, stop))
    return {code: float(np.mean(values)) for code, values in cycles.items()}


def fitted_preset(codes, frequencies, shift_hz, target_hz):
    """Fine code at which the static curve, moved by the dither's shift, reaches the target.

    The fine trim lowers the frequency, so the two codes must give falling frequencies."""
    (low, high), (f_low, f_high) = codes, frequencies
    if not high > low:
        raise MeasurementError(f"codes {low} and {high} are not increasing")
    if not f_low > f_high:
        raise MeasurementError(f"fine codes {low} and {high} do not lower the frequency")
    moved_low = f_low + shift_hz
    return low + (moved_low - target_hz) / (f_low - f_high) * (high - low)


# TRANSISTOR RUN

def cycles_of(ref_edges, div_edges):
    """Per reference cycle: the divider edges counted in it and the phase error at its start.

    A cycle runs from half a period before its reference edge to half a period after."""
    ref = measure._edges("ref_edges", ref_edges, 3)
    div = measure._edges("div_edges", div_edges, 1)
    period = float(np.median(np.diff(ref)))
    counts = np.array([np.count_nonzero((div >= edge - period / 2) & (div < edge + period / 2))
                       for edge in ref])
    error = np.full(ref.size, np.nan)
    for index, edge in enumerate(ref):
        near = div[np.abs(div - edge) < period / 2]
        if near.size == 1:
            error[index] = near[0] - edge
    return counts, error


def sign_change(early, within=None):
    """Index of the first decision that differs from the first one, or None within the limit."""
    early = _decisions(early)
    changed = np.flatnonzero(early != early[0])
    if changed.size == 0 or (within is not None and changed[0] > within):
        return None
    return int(changed[0])


def decisions_ordered(error, early, tolerance=DECISION_TOLERANCE):
    """Every edge called late lies later than every edge called early, within the tolerance."""
    error = measure._series("error", error, 2)
    early = _decisions(early)
    if early.size != error.size:
        raise MeasurementError(f"{error.size} errors and {early.size} decisions")
    late_errors, early_errors = error[early == 0], error[early == 1]
    if not late_errors.size or not early_errors.size:
        return False
    return bool(late_errors.min() > early_errors.max() - tolerance)


def threshold_between(error, early):
    """Phase error halfway between the latest edge called early and the earliest called late,
    or None when the decisions are all one way."""
    error = measure._series("error", error, 1)
    early = _decisions(early)
    if early.size != error.size:
        raise MeasurementError(f"{error.size} errors and {early.size} decisions")
    if early.all() or not early.any():
        return None
    return float(error[early == 1].max() + error[early == 0].min()) / 2


def both_values(early, span=BOTH_VALUES_CYCLES):
    """Every run of span consecutive decisions holds both values."""
    early = _decisions(early)
    if early.size < span:
        return False
    return all(0 < early[index:index + span].sum() < span for index in range(early.size - span + 1))


def phase_slope(error):
    """Least-squares slope of the phase error, seconds a cycle."""
    error = measure._series("error", error, 3)
    return float(np.polyfit(np.arange(error.size), error, 1)[0])


def lsb_from_advance(error, codes, t_ref):
    """Fine LSB, as a fraction of the frequency, from the phase advance regressed on the code.

    error[k] is the phase error at reference edge k and codes[k] the fine code applied
    between edges k and k + 1. A higher code slows the ring, so the divider edge falls
    later and the slope is +LSB·T_ref."""
    error = measure._series("error", error, 4)
    codes = measure._series("codes", codes, error.size - 1)
    t_ref = measure._positive("t_ref", t_ref)
    if codes.size not in (error.size - 1, error.size):
        raise MeasurementError(f"{error.size} errors and {codes.size} codes")
    advance = np.diff(error)
    applied = codes[:advance.size]
    values, counts = np.unique(applied, return_counts=True)
    if values.size < 2 or np.sort(counts)[-2] < 2:
        raise MeasurementError(f"codes {values.tolist()} give no regression of two codes seen twice")
    return float(np.polyfit(applied, advance, 1)[0]) / t_ref


def residue_lsb(early, kp=KP_FINE):
    """Preset minus the code that holds the phase, in LSB: -Kp times the mean decision (+1 early)."""
    early = _decisions(early)
    return -kp * float(np.mean(2 * early - 1))


def pull_in_reach(start_error, lsb, t_ref, kp=KP_PULL_IN):
    """Cycles within which early must first change: the start error over Kp·LSB·T_ref, plus three."""
    return abs(start_error) / (kp * measure._positive("lsb", lsb) * t_ref) + REACH_EXTRA_CYCLES


def transistor_checks(counts, error, early, codes, lsb, t_ref, offset, pull_in=PULL_IN_CYCLES,
                      kp_pull_in=KP_PULL_IN, kp=KP_FINE):
    """Every test that the transistor run must pass for the loop to count as locked.

    The run opens with pull_in cycles at raised gains and judges the cycles after them.
    early is 1 where the divider edge came before the lock phase (offset)."""
    counts = np.asarray(counts)
    error = np.asarray(error, dtype=float)
    early = _decisions(early)
    lsb = measure._positive("lsb", lsb)
    offset = measure._number("offset", offset)
    slew = kp * lsb * t_ref
    checks = {"count_ok": bool(counts.size >= pull_in + JUDGED_CYCLES and np.all(counts == 1)
                               and np.all(np.isfinite(error))),
              "start_error": float("nan"), "reach": float("nan"), "change_cycle": -1, "change_ok": False,
              "slope_ps": float("nan"), "slope_ok": False, "spread_ps": float("nan"), "band_ok": False,
              "both_ok": False, "ordered": False, "lsb_fit": float("nan"), "lsb_ok": False}
    if not checks["count_ok"]:
        return checks
    if early.size != error.size:
        raise MeasurementError(f"{error.size} errors and {early.size} decisions")

    # pull-in
    start = error[0] - offset
    checks["start_error"] = float(start)
    checks["reach"] = pull_in_reach(start, lsb, t_ref, kp_pull_in)
    change = sign_change(early)
    if change is not None:
        checks["change_cycle"] = change
        agrees = early[0] == int(start < 0)
        moved = (error[0] - error[change]) * np.sign(start) >= abs(start) / 2
        checks["change_ok"] = bool(agrees and moved and change <= checks["reach"])

    # judged cycles
    judged = slice(pull_in, None)
    slope = phase_slope(error[judged])
    checks["slope_ps"] = slope * 1e12
    checks["slope_ok"] = bool(abs(slope) <= SLOPE_FRACTION * slew)
    spread = np.max(np.abs(error[judged] - np.mean(error[judged])))
    checks["spread_ps"] = float(spread) * 1e12
    checks["band_ok"] = bool(spread <= JUDGED_BAND_LSB * lsb * t_ref)
    checks["both_ok"] = both_values(early[judged])
    checks["ordered"] = decisions_ordered(error[judged], early[judged])
    try:
        checks["lsb_fit"] = lsb_from_advance(error, codes, t_ref)
    except MeasurementError:
        pass
    checks["lsb_ok"] = bool(np.isfinite(checks["lsb_fit"]) and abs(checks["lsb_fit"] - lsb) <= LSB_TOLERANCE * lsb)
    return checks


def holds_phase(checks):
    """The judged cycles hold their phase: slope, band and both decisions."""
    return all(checks[name] for name in ("count_ok", "slope_ok", "band_ok", "both_ok"))


def transistor_locked(checks):
    return holds_phase(checks) and checks["change_ok"] and checks["lsb_ok"]


# SETTLING RUN

def settle_locked(error, lock_level, lsb, t_ref):
    """Lock held, with the phase inside three fine LSB of phase of its mean."""
    error = measure._series("error", error, 8)
    lock_level = measure._series("lock_level", lock_level, 1)
    band = BAND_LSB * measure._positive("lsb", lsb) * t_ref
    inside = bool(np.all(np.abs(error - error.mean()) <= band))
    return inside and bool(np.all(lock_level > 0.5)), inside


def step_crossing_error_pct(bench_times, bench_error, step_time, model_error, step_cycle, t_ref, band):
    """Larger relative difference, model against bench, in the time to the first zero
    crossing and in the settling time after a phase step, percent.

    step_time is just before the bench's first reference edge after the step, and the
    model's step falls on its sample step_cycle, so both times run from the same edge."""
    bench = measure.step_response(bench_times, bench_error, step_time, band)
    model_error = measure._series("model_error", model_error, 8)
    model_times = t_ref * np.arange(model_error.size)
    model = measure.step_response(model_times, model_error, t_ref * step_cycle - 1e-12, band)
    differences = [abs(model[key] - bench[key]) / bench[key] for key in ("zero_crossing", "settling")]
    return 100 * max(differences), bench, model


def centred_means(values, width=STEP_AVERAGE):
    """Mean of every run of width consecutive samples, and the place of its centre in samples."""
    values = measure._series("values", values, width)
    if int(width) != width or width < 1:
        raise MeasurementError(f"averaging width {width!r} is not a whole number of samples")
    means = np.convolve(values, np.ones(int(width)) / width, mode="valid")
    return np.arange(means.size) + (width - 1) / 2, means


def recovery_cycles(error, step_index, step, fractions=RECOVERY_FRACTIONS):
    """Cycles from a phase step until the centred means of the error have recovered each
    fraction of it.

    error holds one sample a reference cycle, and from sample step_index on the reference
    lies step later, so the error falls by step there (a negative step raises it). The loop
    returns to the mean of the STEP_BEFORE samples before the step. Only means whose samples
    all come after the step are searched, and each crossing is interpolated between them."""
    error = measure._series("error", error, 2)
    step = measure._number("step", step)
    step_index = measure._number("step_index", step_index)
    if step == 0:
        raise MeasurementError("the step is zero")
    if int(step_index) != step_index or not STEP_BEFORE <= step_index <= error.size - STEP_AVERAGE - 1:
        raise MeasurementError(f"step at sample {step_index!r} leaves too few samples on either side of "
                               f"{error.size} (at least {STEP_BEFORE} before it and {STEP_AVERAGE + 1} after)")
    step_index = int(step_index)
    settled = float(np.mean(error[step_index - STEP_BEFORE:step_index]))
    moved = (settled - error[step_index]) / step
    if moved < 0.5:
        raise MeasurementError(f"the error moved {moved:.2f} of the step at the step, the wrong way or too little")

    centres, means = centred_means(error[step_index:])
    recovered = 1 - (settled - means) / step
    cycles = []
    for fraction in fractions:
        if recovered[0] >= fraction:
            raise MeasurementError(f"the first mean after the step has recovered {recovered[0]:.2f} of it, "
                                   f"so the time to {fraction:.0%} is not resolved")
        reached = np.flatnonzero(recovered >= fraction)
        if reached.size == 0:
            raise MeasurementError(f"the error never recovers {fraction:.0%} of the step")
        k = reached[0]
        cycles.append(float(centres[k - 1] + (fraction - recovered[k - 1]) / (recovered[k] - recovered[k - 1])))
    return cycles


def step_error_pct(bench_error, model_error, step_index, step, fractions=RECOVERY_FRACTIONS):
    """Larger relative difference, model against bench, in the mean recovery rate to each
    fraction of a phase step, percent.

    Both errors hold one sample a reference cycle with the step at step_index. A rate is
    the recovered phase over the cycles taken, so the ratio of rates is the inverse ratio
    of the cycles."""
    bench = recovery_cycles(bench_error, step_index, step, fractions)
    model = recovery_cycles(model_error, step_index, step, fractions)
    differences = [abs(bench_cycles / model_cycles - 1) for bench_cycles, model_cycles in zip(bench, model)]
    return 100 * max(differences), {"bench_cycles": bench, "model_cycles": model}


def step_rms_fraction(bench_error, model_error, step_index, step, cycles=RESPONSE_CYCLES):
    """Rms difference of model and bench over the cycles that follow a phase step, as a
    fraction of the step."""
    bench_error = measure._series("bench_error", bench_error, 1)
    model_error = measure._series("model_error", model_error, 1)
    step = measure._number("step", step)
    step_index = measure._number("step_index", step_index)
    if step == 0:
        raise MeasurementError("the step is zero")
    if int(step_index) != step_index or step_index < 0:
        raise MeasurementError(f"step index {step_index!r} is not a sample")
    stop = int(step_index) + cycles
    if bench_error.size < stop or model_error.size < stop:
        raise MeasurementError(f"the response needs {stop} samples, the bench has {bench_error.size} "
                               f"and the model {model_error.size}")
    difference = bench_error[int(step_index):stop] - model_error[int(step_index):stop]
    return float(np.sqrt(np.mean(difference ** 2))) / abs(step)


# LANE 0

def lane_jitter_and_spur(time, lane, edges, t_ref, start, cycles, held):
    """dj_pp against T_ref/8 with only the mean removed, and the reference sideband over
    whole reference cycles. A run that does not hold its phase gets a spur of 0 dBc and the reason."""
    dj = measure.dj_pp(edges, t_ref / 8)
    if not held:
        return dj, 0.0, "the judged cycles failed their slope, band or decision test, so the sideband includes frequency error"
    spur = measure.spur_dbc(time, lane, 8 / t_ref, 1 / t_ref, start, start + cycles * t_ref)
    return dj, spur, None


def _decisions(early):
    early = measure._series("early", early, 1)
    if not np.all((early == 0) | (early == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    return early.astype(int)
