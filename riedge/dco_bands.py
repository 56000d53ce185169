"""Figures of the dco_bands bench from the lines its deck echoes into run.log and the
waveforms of the whole run in plates.txt and, from the schematic only, junctions.txt."""

import os
import pathlib
import sys

import numpy as np

from riedge import measure

BANDS = 32
NODES = 8
BITS = 5
RATIOS = (8, 7, 6)
TARGET_HZ = 800e6
FINE_STEPS = 255
REFERENCE_PERIOD = 10e-9
START_WINDOW = 20e-9
STEADY_WINDOW = 10e-9
SETTLE_LIMIT_LSB = 0.02
SETTLE_SPAN = 4
SETTLE_LIMIT_CYCLES = 8
JUDGED_CYCLES = SETTLE_LIMIT_CYCLES + SETTLE_SPAN

VIEWS = ("schematic", "extracted")
SWITCHES = [f"@m.xdco.xb{node}.x{kind}{bit}.msky130_fd_pr__nfet_01v8[ibd]"
            for kind in ("ms", "mr") for node in range(NODES) for bit in range(BITS)]
EVENT_KINDS = ("enable", "carry")
NO_TARGET = "dco_bands no band holds 800 MHz"


def plate_names(instance, flat=False):
    """The band plate nodes under a dco instance. The extracted dco is flat, so there the
    band cell's node s0 of xb0 is xb0_s0."""
    joint = "_" if flat else "."
    return [f"{instance}.xb{node}{joint}s{bit}" for node in range(NODES) for bit in range(BITS)]


# RUN LOG

def _number(line, word):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"garbled line: {line!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"garbled line: {line!r}")
    return value


def parse(text):
    """Band frequencies, the divider run's times and the CPU seconds from run.log."""
    rows = {}
    schedule = None
    cpu_s = None
    events = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "dco_band":
            if len(words) != 4:
                raise ValueError(f"garbled band line: {line!r}")
            band = int(words[1])
            if band in rows:
                raise ValueError(f"band {band} reported twice")
            rows[band] = (_number(line, words[2]), _number(line, words[3]))
        elif words[0] == "dco_divider_run":
            if len(words) != 6 or schedule is not None:
                raise ValueError(f"garbled or repeated divider line: {line!r}")
            start, seven, six, hold, end = (_number(line, word) for word in words[1:])
            schedule = {"t_start": start, "t_seven": seven, "t_six": six, "t_hold": hold, "t_end": end}
        elif words[0] == "dco_event":
            if len(words) != 6 or words[1] not in EVENT_KINDS:
                raise ValueError(f"garbled event line: {line!r}")
            start, stop = _number(line, words[4]), _number(line, words[5])
            try:
                before, after = int(words[2]), int(words[3])
            except ValueError:
                raise ValueError(f"garbled event line: {line!r}") from None
            if not 0 <= before < BANDS or not 0 <= after < BANDS or not 0 <= start < stop:
                raise ValueError(f"event out of range: {line!r}")
            events.append({"kind": words[1], "before": before, "after": after, "start": start, "stop": stop})
        elif words[0] == "dco_cpu_s":
            if len(words) != 2:
                raise ValueError(f"garbled CPU line: {line!r}")
            cpu_s = _number(line, words[1])
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"expected bands 0 to {BANDS - 1}, found {sorted(rows)}")
    if schedule is None:
        raise ValueError("no divider run")
    if not schedule["t_hold"] > 0 or not (
            0 < schedule["t_start"] < schedule["t_seven"] < schedule["t_six"] < schedule["t_end"]):
        raise ValueError(f"divider run times out of order: {schedule}")
    if cpu_s is None or cpu_s <= 0:
        raise ValueError("no CPU time from the ngspice run")
    if not events:
        raise ValueError("no enable or band change recorded")
    fine0 = np.array([rows[band][0] for band in range(BANDS)])
    fine255 = np.array([rows[band][1] for band in range(BANDS)])
    if np.any(fine0 <= 0) or np.any(fine255 <= 0):
        raise ValueError("a band run gave no frequency")
    return fine0, fine255, schedule, events, cpu_s


def ring_view(text):
    """Whether the deck simulated the dco's schematic or its extraction, from its dco_view line."""
    views = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "dco_view":
            if len(words) != 2 or words[1] not in VIEWS:
                raise ValueError(f"garbled view line: {line!r}")
            views.append(words[1])
    if len(views) != 1:
        raise ValueError(f"expected one dco_view line, found {len(views)}")
    return views[0]


def target_held(text):
    """Whether the deck found a band that holds 800 MHz, and so recorded an enable there."""
    lines = [line.strip() for line in text.splitlines() if line.split()[:1] == ["dco_bands"]]
    if any(line != NO_TARGET for line in lines) or len(lines) > 1:
        raise ValueError(f"garbled or repeated target line: {lines}")
    return not lines


# FINE STEP NEAR THE TARGET

def lsb_near(fine0, fine255, target=TARGET_HZ):
    """Mean fine LSB in percent of frequency of the band that holds `target` nearest the
    middle of its fine range, with that band. A higher fine code lowers the frequency."""
    fine0 = np.asarray(fine0, dtype=float)
    fine255 = np.asarray(fine255, dtype=float)
    inside = np.flatnonzero((fine255 <= target) & (target <= fine0))
    if inside.size == 0:
        raise measure.MeasurementError(f"no band reaches {target / 1e6:.1f} MHz")
    middle = (fine0[inside] + fine255[inside]) / 2
    band = int(inside[np.argmin(np.abs(middle - target))])
    lsb_pct = 100 * (fine0[band] - fine255[band]) / FINE_STEPS / target
    return lsb_pct, band


# DIVIDER

def divider_count(t, lane, div, start, stop, level):
    """Lane cycles in one divider cycle inside [start, stop]: the lane's rising edges from
    the second rising edge of `div` in the window up to the third. Returns the whole count
    and the period ratio, which must agree with it."""
    div_edges = measure.crossings(t, div, level, "rise")
    div_edges = div_edges[(div_edges > start) & (div_edges < stop)]
    if div_edges.size < 3:
        raise measure.MeasurementError(
            f"{div_edges.size} divider edges between {start:.4g} s and {stop:.4g} s, 3 needed")
    first, second = div_edges[1], div_edges[2]
    lane_edges = measure.crossings(t, lane, level, "rise")
    count = int(np.count_nonzero((lane_edges >= first) & (lane_edges < second)))
    inside = lane_edges[(lane_edges >= first) & (lane_edges <= second)]
    if inside.size < 3:
        raise measure.MeasurementError("fewer than three lane edges in a divider cycle")
    lane_period = (inside[-1] - inside[0]) / (inside.size - 1)
    return count, (second - first) / lane_period


def wrong_ratios(counts):
    """Ratios whose divider cycle did not hold exactly that many lane cycles."""
    return [ratio for ratio, (count, _) in sorted(counts.items()) if count != ratio]


def divider_windows(schedule):
    """The time window in which each ratio runs, after its release from reset."""
    start, seven, six, hold, end = (schedule[key] for key in ("t_start", "t_seven", "t_six", "t_hold", "t_end"))
    return {8: (start + 0.1e-9, seven - 0.5e-9),
            7: (seven + hold + 0.1e-9, six - 0.5e-9),
            6: (six + hold + 0.1e-9, end)}


# PLATES AND SWITCHES

def window_of(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError(f"fewer than 10 points between {start:.4g} s and {stop:.4g} s")
    return inside


def plate_levels(t, plates, start, stop):
    """Lowest and highest voltage of any plate inside [start, stop]."""
    inside = window_of(t, start, stop)
    voltages = np.array([plates[name][inside] for name in plates])
    return float(voltages.min()), float(voltages.max())


def junction_peak(t, currents, start, stop):
    """Largest junction current of any switch drain (positive forward) inside [start, stop]."""
    inside = window_of(t, start, stop)
    return float(np.array([currents[name][inside] for name in currents]).max())


def excursion(low, high, vdd):
    """How far a plate went beyond either rail, in volts (negative while inside both)."""
    return max(-low, high - vdd)


# SETTLING

def settle_cycles(edges, start, cycles, lsb_hz, limit=SETTLE_LIMIT_LSB, span=SETTLE_SPAN,
                  period=REFERENCE_PERIOD):
    """Reference cycles after an event at `start` until the ring's frequency moves less than
    `limit` fine LSB a cycle. The rate at cycle n is taken from a quadratic fit of the lane's
    rising edge times against their count over cycles n to n + span - 1, which averages the
    edges' rounding to the time step far better than one cycle's period can. The count is the
    first n from which every rate in the record stays below the limit, so a ring still moving
    in the last span gives cycles - span + 2. Returns the count and the rates in LSB a cycle."""
    edges = np.asarray(edges, dtype=float)
    if not np.isfinite(lsb_hz) or lsb_hz <= 0:
        raise measure.MeasurementError(f"fine LSB must be positive, got {lsb_hz!r}")
    if cycles < span + 1:
        raise measure.MeasurementError(f"a record of {cycles} reference cycles, {span + 1} needed")
    rates = []
    for first in range(cycles - span + 1):
        begin = start + first * period
        inside = edges[(edges >= begin) & (edges < begin + span * period)]
        if inside.size < 3 * span or not np.all(np.isfinite(inside)):
            raise measure.MeasurementError(
                f"{inside.size} lane edges in reference cycles {first} to {first + span - 1} after {start:.4g} s")
        count = np.arange(inside.size) - (inside.size - 1) / 2
        curve, lane_period, _ = np.polyfit(count, inside - inside.mean(), 2)
        if lane_period <= 0:
            raise measure.MeasurementError("lane edges out of order")
        rates.append(-2 * curve * period / lane_period ** 3 / lsb_hz)
    rates = np.array(rates)
    moving = np.flatnonzero(np.abs(rates) >= limit)
    count = 0 if moving.size == 0 else int(moving[-1]) + 1
    return count, rates


def band_lsb_hz(fine0, fine255, band):
    return (fine0[band] - fine255[band]) / FINE_STEPS


def off_plates(band, names):
    return [name for name in names if not (band >> int(name[-1])) & 1]


def event_figures(event, t, lane, plates, level, lsb_hz, vdd, currents=None):
    """Plate extremes over the first 20 ns and the last 10 ns of an event's record, the mean
    level of the off plates over the last 10 ns (None with every bit on), the ring's
    settling and, where currents are given, the peak junction current in both windows. A
    ring too slow or too irregular for the settling fit leaves its count None and the reason
    in settle_failure, and the other figures stand."""
    start, stop = event["start"], event["stop"]
    windows = {"start": (start, min(start + START_WINDOW, stop)), "steady": (stop - STEADY_WINDOW, stop)}
    first = plate_levels(t, plates, *windows["start"])
    steady = plate_levels(t, plates, *windows["steady"])
    forward = None
    if currents is not None:
        forward = {name: junction_peak(t, currents, *window) for name, window in windows.items()}
    last = (t >= stop - STEADY_WINDOW) & (t <= stop)
    edges = measure.crossings(t, lane, level, "rise")
    cycles = int(round((stop - start) / REFERENCE_PERIOD))
    count, slopes, settle_failure = None, [], None
    if cycles >= JUDGED_CYCLES:
        try:
            count, slopes = settle_cycles(edges, start, cycles, lsb_hz)
        except measure.MeasurementError as error:
            settle_failure = str(error)
    held = off_plates(event["after"], list(plates))
    hold_v = float(np.mean([plates[name][last] for name in held])) if held else None
    return {"start": first, "steady": steady, "forward": forward, "hold_v": hold_v,
            "settle_cycles": count, "slopes": slopes, "settle_failure": settle_failure,
            "excursion_v": max(excursion(first[0], first[1], vdd), excursion(steady[0], steady[1], vdd))}


def read_waves(path, view):
    """Lane, divider and plates from plates.txt, whose plate names must be those of the view."""
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}")
    names = plate_names("xdco", flat=view == "extracted")
    t, columns = measure.read_wrdata(path, ["p0", "div_clk", "div_rstb"] + names, min_points=100)
    return t, columns["p0"], columns["div_clk"], {name: columns[name] for name in names}


def read_junctions(path, t):
    """Switch junction currents from junctions.txt, on the time points of plates.txt."""
    own_t, currents = measure.read_wrdata(path, SWITCHES, min_points=100)
    if own_t.shape != t.shape or not np.array_equal(own_t, t):
        raise measure.MeasurementError(f"{path} is not on the time points of the plates")
    return currents


# REPORT

def labels(events, near_band):
    """Names of the records' figures in the deck's order: band0, band800 and band31 for the
    enables, which the deck makes in that order, and carry_up and carry_down for the carry
    into band bit 4. A near_band of None means that no band holds 800 MHz, so the deck made
    no band800 record. The band nearest 800 MHz can be band 0 or 31 itself."""
    enables = [("band0", 0), ("band800", near_band), ("band31", BANDS - 1)]
    if near_band is None:
        del enables[1]
    carries = {(15, 16): "carry_up", (16, 15): "carry_down"}
    names = []
    for event in events:
        codes = (event["before"], event["after"])
        if event["kind"] == "carry" and codes in carries:
            names.append(carries[codes])
        elif event["kind"] == "enable" and enables and codes == (enables[0][1],) * 2:
            names.append(enables.pop(0)[0])
        else:
            raise ValueError(f"unexpected event {event}")
    return names


def failed(name, reason):
    print(f"{name} = failed ({reason})")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    fine0, fine255, schedule, events, cpu_s = parse(log)
    figures = measure.band_figures(fine0, fine255)
    if not figures["monotonic"]:
        print(f"# band frequencies not monotonic at {figures['non_monotonic_bands']}")

    # a ring that misses 800 MHz voids only the figures that need that band
    lsb_pct, lsb_band, missed = None, None, None
    try:
        lsb_pct, lsb_band = lsb_near(fine0, fine255)
    except measure.MeasurementError as error:
        missed = str(error)
    if target_held(log) != (missed is None):
        raise ValueError(f"the deck and the printed band frequencies disagree on a band that holds "
                         f"{TARGET_HZ / 1e6:.0f} MHz")
    names = labels(events, lsb_band)
    wanted = ["band0", "carry_up", "carry_down", "band800", "band31"]
    recorded = [name for name in wanted if missed is None or name != "band800"]
    if sorted(names) != sorted(recorded):
        raise ValueError(f"expected records {recorded}, found {names}")

    view = ring_view(log)
    t, lane, div, plates = read_waves(folder / "plates.txt", view)
    currents = read_junctions(folder / "junctions.txt", t) if view == "schematic" else None
    if currents is None:
        print("# no switch junction currents, as the dco was simulated from its extraction")
    level = vdd / 2
    counts = {ratio: divider_count(t, lane, div, *window, level)
              for ratio, window in divider_windows(schedule).items()}
    wrong = wrong_ratios(counts)
    records = {name: event_figures(event, t, lane, plates, level,
                                   band_lsb_hz(fine0, fine255, event["after"]), vdd, currents)
               for name, event in zip(names, events)}

    for band in range(BANDS):
        print(f"band {band:2d}: {fine0[band] / 1e6:8.2f} MHz at fine 0, {fine255[band] / 1e6:8.2f} MHz at fine 255")
    judged = ["band0", "carry_up", "carry_down"]
    for name in judged:
        if records[name]["settle_failure"]:
            continue
        if records[name]["settle_cycles"] is None:
            raise ValueError(f"the {name} record is shorter than {JUDGED_CYCLES} reference cycles")
        slopes = " ".join(f"{slope:+.3f}" for slope in records[name]["slopes"])
        print(f"{name}: frequency rate in LSB a cycle over cycles n to n+{SETTLE_SPAN - 1}: {slopes}")
    print(f"f_lowest_mhz = {figures['f_lowest_mhz']:.2f}")
    print(f"f_highest_mhz = {figures['f_highest_mhz']:.2f}")
    print(f"top_margin_pct = {(figures['f_highest_mhz'] / 800 - 1) * 100:.1f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"step_to_span_max = {figures['step_to_span_max']:.3f}")
    print(f"step_to_span_band = {figures['step_to_span_band']}")
    if missed:
        failed("lsb_800_pct", missed)
        failed("lsb_800_band", missed)
    else:
        print(f"lsb_800_pct = {lsb_pct:.4f}")
        print(f"lsb_800_band = {lsb_band}")
    for ratio in RATIOS:
        count, ratio_measured = counts[ratio]
        print(f"divider_count_r{ratio} = {count}")
        print(f"lane_cycles_per_div_r{ratio} = {ratio_measured:.3f}")
    print(f"divider_wrong_ratios = {len(wrong)}")
    for name in wanted:
        if name not in records:
            failed(f"hold_v_{name}", missed)
            for suffix in ("", "_start"):
                failed(f"plate_low_v_{name}{suffix}", missed)
                failed(f"plate_high_v_{name}{suffix}", missed)
                if currents is not None:
                    failed(f"plate_forward_na_{name}{suffix}", missed)
            continue
        record = records[name]
        if record["hold_v"] is not None:
            print(f"hold_v_{name} = {record['hold_v']:.3f}")
        for window, suffix in (("steady", ""), ("start", "_start")):
            low, high = record[window]
            print(f"plate_low_v_{name}{suffix} = {low:.3f}")
            print(f"plate_high_v_{name}{suffix} = {high:.3f}")
            if record["forward"] is not None:
                print(f"plate_forward_na_{name}{suffix} = {record['forward'][window] * 1e9:.4g}")
        if name in judged and record["settle_failure"]:
            failed(f"settle_cycles_{name}", record["settle_failure"])
        elif name in judged:
            print(f"settle_cycles_{name} = {record['settle_cycles']}")
    if missed:
        failed("plate_excursion_v", missed)
    else:
        print(f"plate_excursion_v = {max(record['excursion_v'] for record in records.values()):.3f}")
    unsettled = [f"{name}: {records[name]['settle_failure']}" for name in judged if records[name]["settle_failure"]]
    if unsettled:
        failed("settle_cycles_max", "; ".join(unsettled))
    else:
        print(f"settle_cycles_max = {max(records[name]['settle_cycles'] for name in judged)}")
    print(f"cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
