"""Figures of the dco_bands bench from the lines its deck echoes into run.log and the
waveforms of its divider run in plates.txt."""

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

PLATES = [f"xip.xdco.xb{node}.s{bit}" for node in range(NODES) for bit in range(BITS)]
SWITCHES = [f"@m.xip.xdco.xb{node}.xms{bit}.msky130_fd_pr__nfet_01v8[ibd]"
            for node in range(NODES) for bit in range(BITS)]
WAVES = ["p0", "div_clk", "div_rstb", "xip.xdco.mid"] + PLATES + SWITCHES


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
            if len(words) != 5 or schedule is not None:
                raise ValueError(f"garbled or repeated divider line: {line!r}")
            seven, six, hold, end = (_number(line, word) for word in words[1:])
            schedule = {"t_seven": seven, "t_six": six, "t_hold": hold, "t_end": end}
        elif words[0] == "dco_cpu_s":
            if len(words) != 2:
                raise ValueError(f"garbled CPU line: {line!r}")
            cpu_s = _number(line, words[1])
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"expected bands 0 to {BANDS - 1}, found {sorted(rows)}")
    if schedule is None:
        raise ValueError("no divider run")
    if not schedule["t_hold"] > 0 or not 8e-9 < schedule["t_seven"] < schedule["t_six"] < schedule["t_end"]:
        raise ValueError(f"divider run times out of order: {schedule}")
    if cpu_s is None or cpu_s <= 0:
        raise ValueError("no CPU time from the ngspice run")
    fine0 = np.array([rows[band][0] for band in range(BANDS)])
    fine255 = np.array([rows[band][1] for band in range(BANDS)])
    if np.any(fine0 <= 0) or np.any(fine255 <= 0):
        raise ValueError("a band run gave no frequency")
    return fine0, fine255, schedule, cpu_s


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
    seven, six, hold, end = (schedule[key] for key in ("t_seven", "t_six", "t_hold", "t_end"))
    return {8: (8.1e-9, seven - 0.5e-9),
            7: (seven + hold + 0.1e-9, six - 0.5e-9),
            6: (six + hold + 0.1e-9, end)}


# OFF PLATES

def plate_levels(t, plates, currents, start, stop):
    """Lowest and highest voltage of any plate and the largest junction current of any
    switch drain (positive forward) inside [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError(f"fewer than 10 points between {start:.4g} s and {stop:.4g} s")
    voltages = np.array([plates[name][inside] for name in plates])
    junction = np.array([currents[name][inside] for name in currents])
    return float(voltages.min()), float(voltages.max()), float(junction.max())


def read_waves(path):
    t, columns = measure.read_wrdata(path, WAVES, min_points=100)
    plates = {name: columns[name] for name in PLATES}
    currents = {name: columns[name] for name in SWITCHES}
    return t, columns["p0"], columns["div_clk"], columns["xip.xdco.mid"], plates, currents


# REPORT

def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    fine0, fine255, schedule, cpu_s = parse((folder / "run.log").read_text(errors="replace"))
    figures = measure.band_figures(fine0, fine255)
    if not figures["monotonic"]:
        raise measure.MeasurementError(f"band frequencies not monotonic at {figures['non_monotonic_bands']}")
    lsb_pct, lsb_band = lsb_near(fine0, fine255)

    t, lane, div, mid, plates, currents = read_waves(folder / "plates.txt")
    level = vdd / 2
    counts = {ratio: divider_count(t, lane, div, *window, level)
              for ratio, window in divider_windows(schedule).items()}
    wrong = wrong_ratios(counts)

    lane_edges = measure.crossings(t, lane, level, "rise")
    lane_edges = lane_edges[lane_edges > schedule["t_end"] - 10 / fine0[0]]
    settled_hz = measure.frequency(lane_edges)
    last_two = lane_edges[-1] - 2 * (lane_edges[-1] - lane_edges[-2])
    low, high, forward = plate_levels(t, plates, currents, last_two, t[-1])
    low_start, high_start, forward_start = plate_levels(t, plates, currents, 0, t[-1])
    mid_v = float(np.mean(mid[t >= last_two]))

    for band in range(BANDS):
        print(f"band {band:2d}: {fine0[band] / 1e6:8.2f} MHz at fine 0, {fine255[band] / 1e6:8.2f} MHz at fine 255")
    print(f"f_lowest_mhz = {figures['f_lowest_mhz']:.2f}")
    print(f"f_highest_mhz = {figures['f_highest_mhz']:.2f}")
    print(f"top_margin_pct = {(figures['f_highest_mhz'] / 800 - 1) * 100:.1f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"step_to_span_max = {figures['step_to_span_max']:.3f}")
    print(f"step_to_span_band = {figures['step_to_span_band']}")
    print(f"lsb_800_pct = {lsb_pct:.4f}")
    print(f"lsb_800_band = {lsb_band}")
    print(f"f_top_settled_mhz = {settled_hz / 1e6:.2f}")
    print(f"top_settling_pct = {(settled_hz / fine0[0] - 1) * 100:.3f}")
    for ratio in RATIOS:
        count, ratio_measured = counts[ratio]
        print(f"divider_count_r{ratio} = {count}")
        print(f"lane_cycles_per_div_r{ratio} = {ratio_measured:.3f}")
    print(f"divider_wrong_ratios = {len(wrong)}")
    print(f"plate_mid_v = {mid_v:.3f}")
    print(f"plate_low_v = {low:.3f}")
    print(f"plate_high_v = {high:.3f}")
    print(f"plate_forward_na = {forward * 1e9:.4g}")
    print(f"plate_low_start_v = {low_start:.3f}")
    print(f"plate_high_start_v = {high_start:.3f}")
    print(f"plate_forward_start_na = {forward_start * 1e9:.4g}")
    print(f"cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
