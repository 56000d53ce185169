import re

import numpy as np


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give a trustworthy figure."""


# CHECKS

def _series(name, values, min_points=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_points:
        raise MeasurementError(f"{name} has {array.size} points, at least {min_points} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})")
    return array


def _waveform(t, v, min_points=2, v_name="v"):
    t = _increasing("time", _series("time", t, min_points))
    v = _series(v_name, v, min_points)
    if v.size != t.size:
        raise MeasurementError(f"time has {t.size} points but {v_name} has {v.size}")
    return t, v


def _edges(name, edges, min_edges):
    return _increasing(name, _series(name, edges, min_edges))


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value!r}")
    return value


def _window(t, t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasurementError(f"window [{t_start!r}, {t_stop!r}] is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s lies outside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return t_start, t_stop


# NGSPICE WRDATA

def _vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    if match:
        return match.group(1)
    match = re.fullmatch(r"(.*)#branch", key)
    return f"i({match.group(1)})" if match else key


def read_wrdata(path, names, min_points=3):
    """Read an ngspice wrdata text file into (time, {name: values}).

    The expected form is written with `set wr_singlescale` and
    `set wr_vecnames`: one header line, then one time column and one column
    per vector. The default form, a time column before every vector, is also
    read, and its time columns must agree. Without the header the column
    order is taken on trust from `names`, in the order given to wrdata. With
    it, the header must name the same vectors. Case is ignored, a node `a`
    matches `v(a)` and `v1#branch` matches `i(v1)`, as in ngspice.
    """
    names = [str(name) for name in names]
    if not names:
        raise MeasurementError("no vector names given")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # header
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path} holds no data rows")

    # layout
    count = len(names)
    widths = {len(row) for row in lines}
    if len(widths) != 1:
        raise MeasurementError(f"{path} has rows of {sorted(widths)} columns")
    width = widths.pop()
    if width == count + 1:
        single_scale = True
    elif width == 2 * count:
        single_scale = False
    else:
        raise MeasurementError(
            f"{path} has {width} columns, expected {count + 1} (wr_singlescale) "
            f"or {2 * count} for {count} vectors")

    if header is not None:
        if len(header) != width:
            raise MeasurementError(f"{path} header has {len(header)} names for {width} columns")
        found = header[1:] if single_scale else header[1::2]
        if [_vector_key(name) for name in found] != [_vector_key(name) for name in names]:
            raise MeasurementError(f"{path} holds vectors {found}, expected {names}")

    # numbers
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} contains non-numeric data: {error}") from None
    if table.shape[0] < min_points:
        raise MeasurementError(f"{path} has {table.shape[0]} points, at least {min_points} needed")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} contains NaN or infinite values")

    time = table[:, 0]
    if single_scale:
        columns = table[:, 1:]
    else:
        if np.any(table[:, 0::2] != time[:, None]):
            raise MeasurementError(f"{path} time columns disagree")
        columns = table[:, 1::2]
    # ngspice can write a breakpoint's time twice; the later row is kept
    if np.any(np.diff(time) < 0):
        _increasing(f"time in {path}", time)
    keep = np.append(np.diff(time) > 0, True)
    time, columns = time[keep], columns[keep]
    _increasing(f"time in {path}", _series(f"time in {path}", time, min_points))
    return time, {name: columns[:, index].copy() for index, name in enumerate(names)}


# EDGES

def crossings(t, v, level, edge, hysteresis=None):
    """Times at which v crosses level on the given edge ('rise' or 'fall').

    An edge counts once the signal has gone from one side of a band of width
    `hysteresis` centred on `level` to the other. Its time is the last
    crossing of `level` itself before the signal leaves the band, found by
    linear interpolation. The default band is 2% of the peak-to-peak swing.
    The result is empty when no edge completes.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if hysteresis is None:
        hysteresis = 0.02 * float(np.ptp(v))
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasurementError(f"hysteresis must be zero or positive, got {hysteresis!r}")

    # side of the band, held through it
    side = np.zeros(v.size, dtype=int)
    side[v > level + hysteresis / 2] = 1
    side[v < level - hysteresis / 2] = -1
    index = np.where(side != 0, np.arange(v.size), 0)
    np.maximum.accumulate(index, out=index)
    held = side[index]
    arrivals = np.flatnonzero((held[1:] == 1) & (held[:-1] == -1)) + 1

    # interpolate the last level crossing
    at_or_below = np.where(v <= level, np.arange(v.size), -1)
    np.maximum.accumulate(at_or_below, out=at_or_below)
    below = at_or_below[arrivals - 1]
    above = below + 1
    fraction = (level - v[below]) / (v[above] - v[below])
    return t[below] + fraction * (t[above] - t[below])


def frequency(edges):
    """Mean frequency in Hz of a list of same-polarity edge times."""
    edges = _edges("edges", edges, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie(edges, period):
    """Time interval error of each edge against an ideal clock of the given
    period, with the least-squares phase removed (the result has zero mean).

    Every interval must lie within half a period of `period`, so a missed or
    extra edge fails rather than shifting the count.
    """
    edges = _edges("edges", edges, 3)
    period = _positive("period", period)
    intervals = np.diff(edges)
    if np.any(np.abs(intervals - period) >= period / 2):
        index = int(np.argmax(np.abs(intervals - period) >= period / 2))
        raise MeasurementError(
            f"interval {intervals[index]:.6g} s after edge {index} is not within half "
            f"a period of {period:.6g} s (missed or extra edge)")
    error = edges - np.arange(edges.size) * period
    return error - error.mean()


def dj_pp(edges, period):
    """Peak-to-peak time interval error, the deterministic jitter of a
    noiseless run."""
    return float(np.ptp(tie(edges, period)))


def phase_error(ref_edges, div_edges, period=None):
    """Pair every reference edge with the nearest divider edge.

    Returns {"ref_time", "error"}, where error is the divider edge minus the
    reference edge, positive when the divider is late. Reference edges with no divider
    edge closer than half a reference period are left out. The period
    defaults to the median reference interval.
    """
    ref = _edges("ref_edges", ref_edges, 1 if period is not None else 2)
    div = _edges("div_edges", div_edges, 1)
    period = _positive("period", np.median(np.diff(ref)) if period is None else period)

    index = np.searchsorted(div, ref)
    after = np.clip(index, 0, div.size - 1)
    before = np.clip(index - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)
    paired = np.abs(error) < period / 2
    if not np.any(paired):
        raise MeasurementError("no divider edge lies within half a period of any reference edge")
    return {"ref_time": ref[paired], "error": error[paired]}


# PHASE SPACING

def phase_spacing(lane_edges, t_start, t_stop):
    """Spacing error of each adjacent pair of lanes, over the whole cycles of the
    first lane that lie in [t_start, t_stop].

    lane_edges holds each lane's rising edge times, in phase order. Pair k runs from
    lane k to lane k + 1, and the last pair from the last lane to the first lane's
    next edge. Every other lane must rise exactly once in each cycle of the first,
    and after the lane before it. Returns (errors, periods): for each cycle, each
    pair's error against the period over the lane count, positive when the later
    lane is late, and the period of each cycle.
    """
    lanes = [_edges(f"edges of lane {k}", edges, 1) for k, edges in enumerate(lane_edges)]
    if len(lanes) < 2:
        raise MeasurementError(f"{len(lanes)} lanes given, at least 2 needed")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    first = lanes[0][(lanes[0] >= t_start) & (lanes[0] <= t_stop)]
    if first.size < 2:
        raise MeasurementError(
            f"lane 0 rises {first.size} times in [{t_start:.6g}, {t_stop:.6g}] s, "
            "so there is no whole cycle")

    errors = []
    for start, stop in zip(first[:-1], first[1:]):
        times = [start]
        for k, edges in enumerate(lanes[1:], start=1):
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size != 1:
                raise MeasurementError(
                    f"lane {k} rises {inside.size} times in the cycle of lane 0 from {start:.6g} s")
            times.append(inside[0])
        times.append(stop)
        steps = np.diff(times)
        if np.any(steps <= 0):
            late = int(np.argmax(steps <= 0))
            raise MeasurementError(
                f"lane {late + 1} rises before lane {late} in the cycle of lane 0 from {start:.6g} s")
        errors.append(steps - (stop - start) / len(lanes))
    return np.array(errors), np.diff(first)


def worst_pair(errors):
    """Index and signed value of the pair error of largest magnitude."""
    errors = _series("errors", errors, 2)
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


# SPECTRUM

def spur_dbc(t, v, f_carrier, f_offset, t_start, t_stop, points=None):
    """Larger sideband at f_carrier +/- f_offset relative to the carrier, in dBc.

    The window must hold a whole number of periods of both frequencies,
    within 1e-3 of a cycle. The waveform is resampled uniformly over it and
    each line is taken by a single-bin DFT at its exact frequency.
    """
    t, v = _waveform(t, v)
    f_carrier = _positive("f_carrier", f_carrier)
    f_offset = _positive("f_offset", f_offset)
    if f_offset >= f_carrier:
        raise MeasurementError(f"offset {f_offset:.6g} Hz is not below the carrier {f_carrier:.6g} Hz")
    t_start, t_stop = _window(t, t_start, t_stop)
    duration = t_stop - t_start

    # whole periods
    for name, f in (("carrier", f_carrier), ("offset", f_offset)):
        cycles = duration * f
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
            raise MeasurementError(
                f"window of {duration:.6g} s holds {cycles:.6f} {name} periods, not a whole number")

    # resample
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if points is None:
        points = max(64 * int(np.ceil(duration * f_carrier)), 4 * inside)
    points = int(points)
    if points < 4 * duration * (f_carrier + f_offset):
        raise MeasurementError(f"{points} points are too few for {f_carrier + f_offset:.6g} Hz")
    offset = np.arange(points) * (duration / points)
    samples = np.interp(t_start + offset, t, v)

    # single-bin DFT
    def amplitude(f):
        return 2 * abs(np.dot(samples, np.exp(-2j * np.pi * f * offset))) / points

    carrier = amplitude(f_carrier)
    if carrier < 0.1 * np.sqrt(2) * np.std(samples):
        raise MeasurementError(f"no carrier at {f_carrier:.6g} Hz in the window")
    sideband = max(amplitude(f_carrier - f_offset), amplitude(f_carrier + f_offset))
    if sideband == 0:
        raise MeasurementError("both sidebands are exactly zero")
    return 20 * np.log10(sideband / carrier)


# LOOP RESPONSE

def step_response(times, error, t_step, band):
    """Time to the first zero crossing and settling time after a step.

    Only samples after t_step are used, so t_step must be when the step
    takes effect. The final value is the mean over the last quarter of those
    samples. zero_crossing is from t_step to where error - final first
    changes sign, which must happen before that last quarter. settling is
    from t_step to where the error last enters +/- band around the final
    value. Both are interpolated linearly between samples. Returns
    {"zero_crossing", "settling", "final_value"}.
    """
    times, error = _waveform(times, error, v_name="error")
    band = _positive("band", band)
    t_step = _number("t_step", t_step)
    after = times > t_step
    if np.count_nonzero(after) < 8:
        raise MeasurementError(f"only {np.count_nonzero(after)} samples after the step, at least 8 needed")
    times = times[after]
    error = error[after]
    tail = error.size - error.size // 4
    final = float(error[tail:].mean())
    deviation = error - final

    # first zero crossing
    # A crossing inside the last quarter is only the averaging itself, so it
    # counts as no crossing.
    start = deviation[0]
    if start == 0:
        raise MeasurementError("error already sits at its final value just after the step")
    crossed = np.flatnonzero(np.sign(deviation[:tail]) != np.sign(start))
    if crossed.size == 0:
        raise MeasurementError("error never crosses its final value before the last quarter of the run")
    k = crossed[0]
    fraction = deviation[k - 1] / (deviation[k - 1] - deviation[k])
    zero_crossing = times[k - 1] + fraction * (times[k] - times[k - 1]) - t_step

    # settling
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        raise MeasurementError(f"error never leaves the +/-{band:.6g} band, so the step is too small")
    k = outside[-1]
    if k == deviation.size - 1:
        raise MeasurementError(f"error is still outside the +/-{band:.6g} band at the end of the run")
    edge = np.copysign(band, deviation[k])
    fraction = (deviation[k] - edge) / (deviation[k] - deviation[k + 1])
    settling = times[k] + fraction * (times[k + 1] - times[k]) - t_step
    return {"zero_crossing": zero_crossing, "settling": settling, "final_value": final}


# POWER

def average_power(t, v, i, t_start, t_stop):
    """Mean power in W delivered by a supply source over [t_start, t_stop].

    Pass the source voltage and its current exactly as ngspice reports it,
    i(vname), which flows into the positive terminal and so is negative
    while the source delivers power. The result is -mean(v * i), positive
    for a supply. A source that absorbs power on average fails, because
    that almost always means a current whose sign was flipped.
    """
    t, v = _waveform(t, v)
    t, i = _waveform(t, i, v_name="i")
    t_start, t_stop = _window(t, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.interp(grid, t, v) * np.interp(grid, t, i)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    delivered = -energy / (t_stop - t_start)
    if delivered <= 0:
        raise MeasurementError(
            f"source absorbs {-delivered:.6g} W on average; pass i(vsource) as ngspice reports it")
    return delivered


# OSCILLATOR BANDS

def band_figures(f_fine0, f_fine255):
    """Coverage figures of the band bank from each band's frequency in Hz
    at fine 0 (top of the band) and fine 255 (bottom), indexed by band code.

    A higher band code gives a lower frequency. Overlap is taken between
    codes b and b+1 as a percentage of the smaller span, and the step to
    span ratio as |f(b, 0) - f(b+1, 0)| / (f(b, 0) - f(b, 255)), so that a
    band that runs faster than the one before counts as a step of its size.
    The worst of each is returned with its band b, and the per-pair arrays
    alongside.
    """
    top = _series("f_fine0", f_fine0, 2)
    bottom = _series("f_fine255", f_fine255, 2)
    if top.size != bottom.size:
        raise MeasurementError(f"f_fine0 has {top.size} bands but f_fine255 has {bottom.size}")
    if np.min(bottom) < 1e6:
        raise MeasurementError("band frequencies must be in Hz, found values below 1 MHz")
    inverted = np.flatnonzero(bottom >= top)
    if inverted.size:
        raise MeasurementError(f"fine 255 is not below fine 0 in bands {inverted.tolist()}")

    # adjacent pairs
    span = top - bottom
    overlap = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    overlap_pct = 100 * overlap / np.minimum(span[:-1], span[1:])
    step_to_span = np.abs(top[:-1] - top[1:]) / span[:-1]
    non_monotonic = np.flatnonzero((top[1:] >= top[:-1]) | (bottom[1:] >= bottom[:-1]))

    least = int(np.argmin(overlap_pct))
    worst = int(np.argmax(step_to_span))
    return {
        "f_lowest_mhz": float(np.min(bottom)) / 1e6,
        "f_highest_mhz": float(np.max(top)) / 1e6,
        "overlap_min_pct": float(overlap_pct[least]),
        "overlap_min_band": least,
        "step_to_span_max": float(step_to_span[worst]),
        "step_to_span_band": worst,
        "monotonic": non_monotonic.size == 0,
        "non_monotonic_bands": non_monotonic.tolist(),
        "overlap_pct_by_band": overlap_pct,
        "step_to_span_by_band": step_to_span,
    }


# PLOTS

def plot_lock_transient(path_png, cycles, phase_error_ps, codes, band_ps=None,
                        title="Lock transient"):
    """Phase error at the sampler and fine code (integer plus fraction,
    in LSB) against reference cycles, as a small PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    cycles = _series("cycles", cycles, 2)
    phase_error_ps = _series("phase_error_ps", phase_error_ps, 2)
    codes = _series("codes", codes, 2)
    if not cycles.size == phase_error_ps.size == codes.size:
        raise MeasurementError(
            f"cycles, phase_error_ps and codes have {cycles.size}, "
            f"{phase_error_ps.size} and {codes.size} points")

    figure = Figure(figsize=(6.0, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    phase_axes, code_axes = figure.subplots(2, 1, sharex=True)
    phase_axes.plot(cycles, phase_error_ps, ".-", markersize=2, linewidth=0.8)
    if band_ps is not None:
        band_ps = _positive("band_ps", band_ps)
        for bound in (-band_ps, band_ps):
            phase_axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    phase_axes.set_ylabel("phase error (ps)")
    phase_axes.set_title(title)
    phase_axes.grid(True, linewidth=0.3)
    code_axes.plot(cycles, codes, linewidth=0.8, color="tab:orange")
    code_axes.set_ylabel("fine code (LSB)")
    code_axes.set_xlabel("reference cycle")
    code_axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path_png)
