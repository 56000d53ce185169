import numpy as np
import pytest

from riedge import loop_figures as figures
from riedge import measure
from riedge.measure import MeasurementError

T_REF = 10e-9
LSB_TT = 0.00058
OFFSET = 60e-12


PULL_IN_GAINS = [1.0] * 4 + [0.5] * 4 + [0.25] * 4
PLAN_GAINS = [1.0] * 4 + [0.5] * 2          # the plan's pull-in, four at Kp 1 and two at 1/2


def bang_bang_loop(start, lsb, judged=figures.JUDGED_CYCLES, preset_error=0.0, gains=PULL_IN_GAINS,
                   kp=figures.KP_FINE, sign=1):
    """Noiseless fine-gear loop: divider-minus-reference error, decisions and applied codes.

    The decision on edge k sets the code applied between edges k + 1 and k + 2, with the
    pull-in's gains on the first decisions and kp after them. Ki is Kp/128. The fractional
    output is dithered by a first-order accumulator, as in the logic. A sign of -1 turns
    the correction the wrong way."""
    ideal = 131.5
    integral = ideal + preset_error
    accumulator = 0.0
    error = [OFFSET + start]
    early, codes = [], []
    decision, gain = None, None
    schedule = list(gains) + [kp] * judged
    for cycle in range(len(schedule)):
        step = sign * gain if decision else -sign * gain if decision is not None else 0.0
        output = integral + step
        accumulator += output - np.floor(output)
        code = np.floor(output) + (1 if accumulator >= 1 else 0)
        accumulator -= np.floor(accumulator)
        codes.append(code)
        decision = int(error[-1] < OFFSET)
        gain = schedule[cycle]
        early.append(decision)
        integral += sign * (gain / 128 if decision else -gain / 128)
        error.append(error[-1] + lsb * T_REF * (code - ideal))
    return np.array(error[:len(schedule)]), np.array(early), np.array(codes)


def locked(error, early, codes, lsb, counts=None, pull_in=len(PULL_IN_GAINS)):
    counts = np.ones(error.size, dtype=int) if counts is None else counts
    checks = figures.transistor_checks(counts, error, early, codes, lsb, T_REF, OFFSET, pull_in=pull_in)
    return figures.transistor_locked(checks), checks


def square_wave(edges_rise, half_period, edge_time=50e-12, step=5e-12):
    """Lane-like square wave with linear edges from a list of rising edge times."""
    points_t, points_v = [edges_rise[0] - half_period], [0.0]
    for rise in edges_rise:
        fall = rise + half_period
        points_t += [rise - edge_time / 2, rise + edge_time / 2, fall - edge_time / 2, fall + edge_time / 2]
        points_v += [0.0, 1.8, 1.8, 0.0]
    t = np.arange(points_t[0], points_t[-1], step)
    return t, np.interp(t, points_t, points_v)


# FINE PRESET

def test_preset_bytes_scale():
    assert figures.preset_bytes(131.30) == (131, 77)
    assert figures.preset_bytes(131.0) == (131, 0)
    assert figures.preset_bytes(130.999) == (131, 0)
    assert figures.preset_bytes(255.0) == (255, 0)


@pytest.mark.parametrize("fine, grid", [
    (131.30, 131.3125),
    (131.28, 131.25),
    (131.03125, 131.0625),
    (131.97, 132.0),
    (7.0, 7.0),
])
def test_sixteenths_grid(fine, grid):
    assert figures.on_sixteenths(fine) == grid
    integer, fraction = figures.preset_bytes(figures.on_sixteenths(fine))
    assert fraction % 16 == 0
    assert integer + fraction / 256 == grid


@pytest.mark.parametrize("fine", [255.5, -0.5, "131.3x", float("nan")])
def test_preset_bytes_failures(fine):
    with pytest.raises(MeasurementError):
        figures.preset_bytes(fine)


def test_fitted_preset():
    lsb = 0.0006
    f_131 = 800.4e6
    f_132 = f_131 * (1 - lsb)
    assert figures.fitted_preset((131, 132), (f_131, f_132), 0.0, 800e6) == pytest.approx(
        131 + 0.4e6 / (f_131 - f_132))
    # a dither that runs the ring fast moves the preset up the code
    faster = figures.fitted_preset((131, 132), (f_131, f_132), 0.5 * (f_131 - f_132), 800e6)
    assert faster == pytest.approx(131.5 + 0.4e6 / (f_131 - f_132))
    with pytest.raises(MeasurementError, match="do not lower"):
        figures.fitted_preset((131, 132), (f_132, f_131), 0.0, 800e6)
    with pytest.raises(MeasurementError, match="not increasing"):
        figures.fitted_preset((132, 131), (f_131, f_132), 0.0, 800e6)


# FREQUENCY AND EDGES

def test_mean_frequency_whole_dither_periods():
    periods = np.tile([1.25e-9 * (1 + 3e-4), 1.25e-9 * (1 - 1e-4)], 40)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    mean_period = 1.25e-9 * (1 + 1e-4)
    assert figures.mean_frequency(edges, edges[4], edges[24]) == pytest.approx(1 / mean_period, rel=1e-12)
    assert figures.mean_frequency(edges, 0.3e-9, 0.3e-9 + 40 * mean_period) == pytest.approx(
        1 / mean_period, rel=2e-5)
    with pytest.raises(MeasurementError, match="not inside"):
        figures.mean_frequency(edges, -1e-9, 10e-9)
    with pytest.raises(MeasurementError):
        figures.mean_frequency(edges[::-1], edges[4], edges[24])


def dithered_edges(frequencies, codes, t_ref=10e-9, lag=0.4e-9):
    """Ring edges whose frequency follows each cycle's code from lag after its reference edge."""
    edges, time = [], 0.0
    changes = [k * t_ref + lag for k in range(len(codes))]
    while time < len(codes) * t_ref:
        cycle = max(int(np.searchsorted(changes, time, side="right")) - 1, 0)
        edges.append(time)
        time += 1 / frequencies[codes[cycle]]
    return np.array(edges), np.arange(len(codes) + 1) * t_ref


@pytest.mark.parametrize("low, high", [(90, 91), (91, 90)])
def test_code_frequencies_splits_a_dither(low, high):
    frequencies = {90: 800.4e6, 91: 800.0e6}
    codes = [low, high] * 3
    edges, ref_edges = dithered_edges(frequencies, codes)
    split = figures.code_frequencies(edges, ref_edges[:-1], codes[:-1], 1e-9)
    assert split[90] == pytest.approx(800.4e6, rel=2e-5)
    assert split[91] == pytest.approx(800.0e6, rel=2e-5)
    lsb = (split[90] - split[91]) / split[90]
    assert lsb == pytest.approx(5e-4, rel=0.1)


def test_code_frequencies_refuses_bad_input():
    edges, ref_edges = dithered_edges({1: 800e6, 2: 801e6}, [1, 2, 1, 2])
    with pytest.raises(MeasurementError, match="codes for"):
        figures.code_frequencies(edges, ref_edges[:-1], [1, 2], 1e-9)
    with pytest.raises(MeasurementError, match="settle"):
        figures.code_frequencies(edges, ref_edges[:-1], [1, 2, 1], 6e-9)
    with pytest.raises(MeasurementError):
        figures.code_frequencies(edges[:5], ref_edges[:-1], [1, 2, 1], 1e-9)


@pytest.mark.parametrize("rise, fall", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_transition_time(rise, fall):
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    for start in (2e-9, 12e-9):
        v += np.clip((t - start) / rise, 0, 1) - np.clip((t - start - 5e-9) / fall, 0, 1)
    v *= 1.8
    assert figures.transition_time(t, v, 0.36, 1.44, "rise") == pytest.approx(0.6 * rise, rel=1e-3)
    assert figures.transition_time(t, v, 0.36, 1.44, "fall") == pytest.approx(0.6 * fall, rel=1e-3)
    with pytest.raises(MeasurementError, match="no complete"):
        figures.transition_time(t, v, 0.36, 1.44, "rise", after=15e-9)
    with pytest.raises(MeasurementError, match="not increasing"):
        figures.transition_time(t, v, 1.44, 0.36, "rise")


def test_cycles_of_counts_and_errors():
    ref = T_REF * (np.arange(6) + 0.5)
    div = ref + np.array([5, -3, 8, 0, 2, 1]) * 1e-12
    counts, error = figures.cycles_of(ref, div)
    np.testing.assert_array_equal(counts, 1)
    np.testing.assert_allclose(error, np.array([5, -3, 8, 0, 2, 1]) * 1e-12, atol=1e-18)
    counts, error = figures.cycles_of(ref, np.delete(div, 2))
    assert counts.tolist() == [1, 1, 0, 1, 1, 1]
    assert np.isnan(error[2])
    counts, _ = figures.cycles_of(ref, np.sort(np.append(div, ref[3] + 4e-9)))
    assert counts[3] == 2


# LOCK CRITERIA

@pytest.mark.parametrize("start", [15e-12, -15e-12, 12e-12, -20e-12])
def test_good_loop_passes_at_tt(start):
    error, early, codes = bang_bang_loop(start, LSB_TT)
    passed, checks = locked(error, early, codes, LSB_TT)
    assert passed, checks
    assert checks["start_error"] == pytest.approx(start)
    assert checks["lsb_fit"] == pytest.approx(LSB_TT, rel=0.05)


@pytest.mark.parametrize("lsb, start", [(0.00042, 15e-12), (0.00091, -15e-12), (0.00042, -15e-12)])
def test_healthy_loop_started_15ps_passes(lsb, start):
    error, early, codes = bang_bang_loop(start, lsb)
    passed, checks = locked(error, early, codes, lsb)
    assert passed, checks
    assert 0 < checks["change_cycle"] <= checks["reach"]


@pytest.mark.parametrize("start", [15e-12, -15e-12])
def test_wrong_sign_correction_fails(start):
    error, early, codes = bang_bang_loop(start, LSB_TT, sign=-1)
    passed, checks = locked(error, early, codes, LSB_TT)
    assert not passed
    assert not checks["change_ok"]
    assert not checks["slope_ok"] and not checks["both_ok"]


@pytest.mark.parametrize("start", [15e-12, -15e-12])
def test_pull_in_without_raised_gains_is_too_slow(start):
    """At the judged gain alone the tt loop slews 0.73 ps a cycle and turns long after
    15 ps over Kp 1 LSB, plus three cycles."""
    error, early, codes = bang_bang_loop(start, LSB_TT, gains=[figures.KP_FINE] * len(PULL_IN_GAINS))
    passed, checks = locked(error, early, codes, LSB_TT)
    assert not passed
    assert checks["reach"] == pytest.approx(abs(start) / (LSB_TT * T_REF) + 3)
    assert not checks["change_ok"]


def test_pull_in_gains_match_the_bench():
    assert len(PULL_IN_GAINS) == figures.PULL_IN_CYCLES


@pytest.mark.parametrize("preset_error", [-0.04, 0.0, 0.04])
@pytest.mark.parametrize("start", [-20e-12, -16e-12, -13e-12, -10e-12, 10e-12, 11e-12, 14e-12, 17e-12, 20e-12])
def test_halving_pull_in_locks_from_ten_to_twenty_ps(start, preset_error):
    """Kp 1, 1/2 and 1/4 LSB for four decisions each leave the first judged edge within
    one LSB of phase of the lock phase at the tt LSB, with the preset up to a third of Kp off."""
    lsb = 0.000605
    error, early, codes = bang_bang_loop(start, lsb, preset_error=preset_error)
    passed, checks = locked(error, early, codes, lsb)
    assert passed
    assert abs(error[len(PULL_IN_GAINS)] - OFFSET) < lsb * T_REF


def test_plan_pull_in_leaves_the_judged_window_off_phase():
    """With two decisions at Kp 1/2 a start 11 ps late at the tt LSB is still 11 ps off at the
    first judged edge, and the judged decisions are all one way; the halving pull-in lands
    within 1.1 ps."""
    lsb = 0.000605
    error, early, codes = bang_bang_loop(11e-12, lsb, gains=PLAN_GAINS)
    passed, checks = locked(error, early, codes, lsb, pull_in=len(PLAN_GAINS))
    assert not passed and not checks["both_ok"]
    assert error[len(PLAN_GAINS)] - OFFSET == pytest.approx(11e-12, abs=0.2e-12)
    error, early, codes = bang_bang_loop(11e-12, lsb)
    assert abs(error[len(PULL_IN_GAINS)] - OFFSET) < 1.2e-12


@pytest.mark.parametrize("preset_error", [1.5 * figures.KP_FINE, -1.5 * figures.KP_FINE])
def test_preset_one_and_a_half_kp_off_fails(preset_error):
    error, early, codes = bang_bang_loop(15e-12, LSB_TT, preset_error=preset_error)
    passed, checks = locked(error, early, codes, LSB_TT)
    assert not passed
    assert not checks["both_ok"]
    residue = figures.residue_lsb(early[len(PULL_IN_GAINS):])
    assert np.sign(residue) == np.sign(preset_error)


def test_loop_with_preset_error_fails_slope():
    error, early, codes = bang_bang_loop(15e-12, LSB_TT, preset_error=1.0)
    passed, checks = locked(error, early, codes, LSB_TT)
    assert not passed
    assert not checks["slope_ok"]


@pytest.mark.parametrize("start", [15e-12, -15e-12])
def test_swapped_labels_fail(start):
    error, early, codes = bang_bang_loop(start, LSB_TT)
    judged = slice(len(PULL_IN_GAINS), None)
    assert figures.decisions_ordered(error[judged], early[judged])
    passed, checks = locked(error, 1 - early, codes, LSB_TT)
    assert not passed
    assert not checks["change_ok"] and not checks["ordered"]


def test_judged_phase_outside_two_lsb_fails():
    error, early, codes = bang_bang_loop(15e-12, LSB_TT)
    error = error.copy()
    error[15] += 3 * LSB_TT * T_REF
    passed, checks = locked(error, early, codes, LSB_TT)
    assert not passed and not checks["band_ok"]


def test_threshold_between():
    error = np.array([41, 36, 45, 37, 49, 38, 47]) * 1e-12
    early = [1, 1, 1, 1, 0, 1, 0]
    assert figures.threshold_between(error, early) == pytest.approx(46e-12)
    assert figures.threshold_between(error[::-1], early[::-1]) == pytest.approx(46e-12)
    assert figures.threshold_between(error, [1] * 7) is None
    assert figures.threshold_between(error, [0] * 7) is None
    with pytest.raises(MeasurementError):
        figures.threshold_between(error, early[:-1])


def test_both_values():
    assert figures.both_values([1, 0] * 10)
    assert figures.both_values([1] * 9 + [0] + [1] * 9)
    assert not figures.both_values([1] * 10 + [0] * 10)
    assert not figures.both_values([0] * 5 + [1] * 10 + [0] * 5)
    assert not figures.both_values([1, 0] * 4)


def test_decisions_ordered_tolerance():
    error = np.array([10, 11, 9, 12]) * 1e-12
    assert figures.decisions_ordered(error, [0, 0, 1, 0])
    assert figures.decisions_ordered(error, [1, 0, 1, 0], tolerance=2e-12)
    assert not figures.decisions_ordered(error, [0, 1, 1, 0], tolerance=0.5e-12)
    assert not figures.decisions_ordered(error, [0, 0, 0, 0])


def test_clean_carrier_off_frequency_fails_everything():
    """A ring 0.1% slow with the codes frozen: the divider slides 10 ps a cycle."""
    lsb = LSB_TT
    cycles = len(PULL_IN_GAINS) + figures.JUDGED_CYCLES
    error = OFFSET - 40e-12 + 0.001 * T_REF * np.arange(cycles)
    early = (error < OFFSET).astype(int)
    codes = np.full(cycles, 131)
    passed, checks = locked(error, early, codes, lsb)
    assert not passed
    assert checks["change_cycle"] == 4
    assert not checks["slope_ok"] and not checks["lsb_ok"] and not checks["band_ok"] and not checks["both_ok"]
    assert not figures.holds_phase(checks)

    # lane 0 at 0.1% off over the 20 judged reference cycles
    period = T_REF / 8 * 1.001
    rises = 1e-9 + period * np.arange(162)
    t, v = square_wave(rises, period / 2)
    start = 2e-9
    lane = rises[(rises >= start) & (rises < start + 20 * T_REF)]
    dj, spur, note = figures.lane_jitter_and_spur(t, v, lane, T_REF, start, 20, figures.holds_phase(checks))
    assert dj == pytest.approx(0.001 * T_REF / 8 * (lane.size - 1), rel=0.01)
    assert dj > 150e-12
    assert spur == 0.0 and "slope" in note

    # left ungated, the transform would have passed the row
    assert measure.spur_dbc(t, v, 800e6, 100e6, start, start + 20 * T_REF) < -32


# SPUR AND JITTER

@pytest.mark.parametrize("phase", [0.0, np.pi / 2])
@pytest.mark.parametrize("amplitude", [1e-12, 3e-12])
def test_spur_of_known_size(phase, amplitude):
    period = T_REF / 8
    nominal = 1e-9 + period * np.arange(170)
    rises = nominal + amplitude * np.sin(2 * np.pi * nominal / T_REF + phase)
    t, v = square_wave(rises, period / 2)
    start = 3e-9
    lane = rises[(rises >= start) & (rises < start + 20 * T_REF)]
    dj, spur, note = figures.lane_jitter_and_spur(t, v, lane, T_REF, start, 20, True)
    beta = 2 * np.pi * 800e6 * amplitude
    assert note is None
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
    assert dj == pytest.approx(2 * amplitude, rel=0.02)


def test_short_or_garbled_trace_fails():
    error, early, codes = bang_bang_loop(15e-12, LSB_TT)
    size = error.size
    assert not locked(error[:3], early[:3], codes[:3], LSB_TT)[0]
    assert not locked(error[:-1], early[:-1], codes[:-1], LSB_TT)[0]
    counts = np.ones(size, dtype=int)
    counts[7] = 0
    assert not locked(error, early, codes, LSB_TT, counts=counts)[0]
    counts[7] = 2
    assert not locked(error, early, codes, LSB_TT, counts=counts)[0]
    assert not locked(np.where(np.arange(size) == 5, np.nan, error), early, codes, LSB_TT)[0]
    with pytest.raises(MeasurementError, match="0 or 1"):
        locked(error, np.where(np.arange(size) == 5, 2, early), codes, LSB_TT)
    with pytest.raises(MeasurementError, match="decisions"):
        locked(error, early[:-2], codes, LSB_TT)
    with pytest.raises(MeasurementError, match="codes"):
        figures.lsb_from_advance(error, codes[:-5], T_REF)
    with pytest.raises(MeasurementError):
        figures.lane_jitter_and_spur(np.arange(5.0), np.arange(5.0), [0.0, 1e-9], T_REF, 0.0, 20, True)


# PHASE ADVANCE ON CODE

def test_regression_rejects_doubled_or_flipped_lsb():
    error, early, codes = bang_bang_loop(15e-12, LSB_TT)
    assert figures.lsb_from_advance(error, codes, T_REF) == pytest.approx(LSB_TT, rel=0.05)

    # the same run judged against a static LSB of half or twice its own
    assert not locked(error, early, codes, LSB_TT / 2)[1]["lsb_ok"]
    assert not locked(error, early, codes, 2 * LSB_TT)[1]["lsb_ok"]

    # a ring whose code raises the frequency
    flipped = np.concatenate(([error[0]], error[0] - np.cumsum(np.diff(error))))
    assert figures.lsb_from_advance(flipped, codes, T_REF) == pytest.approx(-LSB_TT, rel=0.05)
    assert not locked(flipped, early, codes, LSB_TT)[1]["lsb_ok"]

    with pytest.raises(MeasurementError, match="no regression"):
        figures.lsb_from_advance(error, np.full(error.size, 131), T_REF)


# SMALLER RULES

def test_sign_change():
    assert figures.sign_change([0, 0, 0, 1, 0]) == 3
    assert figures.sign_change([1, 1, 0, 0]) == 2
    assert figures.sign_change([1] * 12) is None
    assert figures.sign_change([0] * 10 + [1], within=9) is None
    assert figures.sign_change([0] * 9 + [1], within=9) == 9


@pytest.mark.parametrize("early, residue", [
    ([1, 1, 1, 1], -1 / 8),
    ([0, 0, 0, 0], 1 / 8),
    ([1, 0, 1, 0], 0.0),
    ([1, 1, 1, 0], -1 / 16),
    ([0, 0, 0, 1], 1 / 16),
])
def test_residue(early, residue):
    assert figures.residue_lsb(early) == pytest.approx(residue)


@pytest.mark.parametrize("start, lsb, reach", [(15e-12, 0.0005, 6.0), (-20e-12, 0.001, 5.0), (0.0, 0.0005, 3.0)])
def test_pull_in_reach(start, lsb, reach):
    assert figures.pull_in_reach(start, lsb, T_REF) == pytest.approx(reach)
    with pytest.raises(MeasurementError):
        figures.pull_in_reach(start, 0.0, T_REF)


def test_settle_locked():
    lsb = LSB_TT
    error = OFFSET + 5e-12 * np.sin(np.arange(40))
    assert figures.settle_locked(error, np.ones(100), lsb, T_REF) == (True, True)
    assert figures.settle_locked(error, np.append(np.ones(99), 0.0), lsb, T_REF) == (False, True)
    outside = error.copy()
    outside[20] += 20e-12
    assert figures.settle_locked(outside, np.ones(100), lsb, T_REF) == (False, False)
    with pytest.raises(MeasurementError):
        figures.settle_locked(error[:5], np.ones(100), lsb, T_REF)


def step_trace(zero_cycle, settle_cycle, cycles=60, step_cycle=10):
    """Error that falls linearly to below zero by zero_cycle and rings out by settle_cycle."""
    k = np.arange(cycles, dtype=float)
    error = np.zeros(cycles)
    after = k >= step_cycle
    error[after] = np.interp(k[after] - step_cycle, [0, zero_cycle, settle_cycle, settle_cycle + 1],
                             [30e-12, -10e-12, 8e-12, 0.0])
    return error


@pytest.mark.parametrize("bench_zero, model_zero, bench_settle, model_settle, expected", [
    (8, 8, 20, 20, 0.0),
    (8, 10, 20, 21, 25.0),
    (10, 8, 20, 21, 20.0),
    (8, 8, 20, 30, 50.0),
    (8, 8, 30, 20, 100 / 3),
])
def test_step_crossing_error_pct(bench_zero, model_zero, bench_settle, model_settle, expected):
    band = 5e-12
    bench = step_trace(bench_zero, bench_settle)
    model = step_trace(model_zero, model_settle)
    times = T_REF * np.arange(bench.size)
    pct, bench_response, model_response = figures.step_crossing_error_pct(
        times, bench, T_REF * 10 - 1e-12, model, 10, T_REF, band)
    ratio_zero = model_response["zero_crossing"] / bench_response["zero_crossing"]
    ratio_settle = model_response["settling"] / bench_response["settling"]
    assert pct == pytest.approx(100 * max(abs(ratio_zero - 1), abs(ratio_settle - 1)))
    assert pct == pytest.approx(expected, abs=4)


def test_step_crossing_error_pct_failures():
    bench = step_trace(8, 20)
    times = T_REF * np.arange(bench.size)
    with pytest.raises(MeasurementError):
        figures.step_crossing_error_pct(times, bench, T_REF * 10 - 1e-12, np.zeros(60), 10, T_REF, 5e-12)
    with pytest.raises(MeasurementError):
        figures.step_crossing_error_pct(times, bench, T_REF * 10 - 1e-12, bench[:5], 10, T_REF, 5e-12)


# PHASE STEP IN FINE GEAR

STEP_LSB = 12
STEP_INDEX = 48
LSB_PHASE = LSB_TT * T_REF


def slewing_cycles(fraction, kp=1 / 8, ki=1 / 1024, step_lsb=STEP_LSB):
    """Cycles in which fine gear slews back a fraction of the step: kp·n + ki·n²/2 LSB."""
    recovered = fraction * step_lsb
    return (-kp + np.sqrt(kp ** 2 + 2 * ki * recovered)) / ki


def slewing_error(kp=1 / 8, ki=1 / 1024, step_lsb=STEP_LSB, cycles=200, step_index=STEP_INDEX, lock=OFFSET):
    """Phase error a cycle of a loop at the lock phase that takes a reference step of step_lsb
    fine LSB of phase at step_index and slews it back by the fine-gear law, without dither."""
    n = np.arange(cycles) - step_index
    recovered = np.clip(kp * n + ki * n ** 2 / 2, 0, step_lsb)
    error = np.full(cycles, lock)
    after = n >= 0
    error[after] = lock - (step_lsb - recovered[after]) * LSB_PHASE
    return error


def test_centred_means():
    centres, means = figures.centred_means(np.arange(20.0), 8)
    assert centres[0] == 3.5 and centres.size == 13
    np.testing.assert_allclose(means, centres)
    with pytest.raises(MeasurementError):
        figures.centred_means(np.arange(5.0), 8)
    with pytest.raises(MeasurementError):
        figures.centred_means([1.0, np.nan] * 8, 8)


def test_recovery_cycles_of_the_slewing_law():
    """41.3 and 68.2 cycles to 50% and 90% of 12 LSB at Kp 1/8 and Ki 1/1024."""
    cycles = figures.recovery_cycles(slewing_error(), STEP_INDEX, STEP_LSB * LSB_PHASE)
    assert cycles == pytest.approx([41.3, 68.2], abs=0.1)
    assert cycles == pytest.approx([slewing_cycles(0.5), slewing_cycles(0.9)], abs=0.05)
    doubled = figures.recovery_cycles(slewing_error(kp=1 / 4, ki=4 / 1024), STEP_INDEX, STEP_LSB * LSB_PHASE)
    assert doubled == pytest.approx([c / 2 for c in cycles], abs=0.1)


def test_recovery_cycles_of_a_step_the_other_way():
    error = 2 * OFFSET - slewing_error()
    cycles = figures.recovery_cycles(error, STEP_INDEX, -STEP_LSB * LSB_PHASE)
    assert cycles == pytest.approx([41.3, 68.2], abs=0.1)


@pytest.mark.parametrize("kp, ki, expected", [
    (1.3 / 8, 1 / 1024, (slewing_cycles(0.5) / slewing_cycles(0.5, 1.3 / 8) - 1)),   # 50% rules, 23.3%
    (0.7 / 8, 1 / 1024, (1 - slewing_cycles(0.5) / slewing_cycles(0.5, 0.7 / 8))),   # 50% rules, 21.9%
    (1 / 8, 2 / 1024, (slewing_cycles(0.9) / slewing_cycles(0.9, ki=2 / 1024) - 1)),  # 90% rules, 15.4%
    (1 / 8, 1 / 1024, 0.0),
])
def test_step_error_pct_takes_the_larger_rate_difference(kp, ki, expected):
    bench = slewing_error()
    model = slewing_error(kp, ki)
    pct, cycles = figures.step_error_pct(bench, model, STEP_INDEX, STEP_LSB * LSB_PHASE)
    assert pct == pytest.approx(100 * expected, abs=0.3)
    rates = [abs(b / m - 1) for b, m in zip(cycles["bench_cycles"], cycles["model_cycles"])]
    assert pct == pytest.approx(100 * max(rates))


def test_rates_fail_a_model_30_percent_fast_that_times_would_pass():
    """In time to 50% a model with Kp 1.3 times the bench's is 18.9% off, in rate 23.3%."""
    bench = slewing_error()
    model = slewing_error(kp=1.3 / 8)
    pct, cycles = figures.step_error_pct(bench, model, STEP_INDEX, STEP_LSB * LSB_PHASE)
    time_difference = 1 - cycles["model_cycles"][0] / cycles["bench_cycles"][0]
    assert 100 * time_difference == pytest.approx(18.9, abs=0.3)
    assert pct > 20


def test_step_error_pct_fails_garbled_responses():
    step = STEP_LSB * LSB_PHASE
    bench = slewing_error()
    with pytest.raises(MeasurementError, match="NaN"):
        figures.step_error_pct(bench, np.where(np.arange(bench.size) == 90, np.nan, bench), STEP_INDEX, step)
    with pytest.raises(MeasurementError, match="90%"):
        figures.step_error_pct(bench, slewing_error()[:110], STEP_INDEX, step)
    stalled = bench.copy()
    stalled[STEP_INDEX:] = np.minimum(bench[STEP_INDEX:], OFFSET - 0.2 * step)
    with pytest.raises(MeasurementError, match="90%"):
        figures.step_error_pct(bench, stalled, STEP_INDEX, step)
    with pytest.raises(MeasurementError, match="wrong way"):
        figures.step_error_pct(bench, 2 * OFFSET - bench, STEP_INDEX, step)
    with pytest.raises(MeasurementError, match="wrong way"):
        figures.step_error_pct(bench, bench, STEP_INDEX, -step)
    with pytest.raises(MeasurementError, match="few samples"):
        figures.step_error_pct(bench[40:], bench[40:], STEP_INDEX - 40, step)
    with pytest.raises(MeasurementError, match="zero"):
        figures.step_error_pct(bench, bench, STEP_INDEX, 0.0)
    with pytest.raises(MeasurementError):
        figures.step_error_pct(bench, bench, "48x", step)
    with pytest.raises(MeasurementError, match="not resolved"):
        figures.step_error_pct(bench, slewing_error(kp=2.0), STEP_INDEX, step)


def test_step_rms_fraction():
    step = STEP_LSB * LSB_PHASE
    bench = slewing_error()
    assert figures.step_rms_fraction(bench, bench + 0.1 * step, STEP_INDEX, step) == pytest.approx(0.1)
    assert figures.step_rms_fraction(bench + 0.1 * step, bench, STEP_INDEX, -step) == pytest.approx(0.1)
    alternating = bench + 0.2 * step * (-1) ** np.arange(bench.size)
    assert figures.step_rms_fraction(bench, alternating, STEP_INDEX, step) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        figures.step_rms_fraction(bench, bench[:100], STEP_INDEX, step)
    with pytest.raises(MeasurementError):
        figures.step_rms_fraction(bench, np.where(np.arange(bench.size) == 60, np.nan, bench), STEP_INDEX, step)
    with pytest.raises(MeasurementError):
        figures.step_rms_fraction(bench, bench, STEP_INDEX, 0.0)
