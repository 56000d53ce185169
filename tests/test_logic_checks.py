import numpy as np
import pytest

from riedge import logic_checks as checks
from riedge.logic_checks import CheckError

T = checks.REF_PERIOD


def make_trace(cycles=1000, marks=None, phase_ps=50.0, **columns):
    base = {name: np.zeros(cycles) for name in checks.COLUMNS}
    base["time"] = np.arange(cycles) * T
    base["rising_per_cycle"] = np.ones(cycles)
    base["fine_gear"] = np.ones(cycles)
    base.update({name: np.asarray(values, dtype=float) for name, values in columns.items()})
    phase = np.broadcast_to(np.asarray(phase_ps, dtype=float) * 1e-12, (cycles,))
    base["error_ref"] = base["time"].copy()
    base["error"] = phase.copy()
    return checks.Trace(base, marks or {})


def steps(cycles, at, before=0, after=1):
    values = np.full(cycles, float(before))
    values[at:] = after
    return values


def fit_table():
    # band b runs at 1 GHz / (1 + 0.05 b) at fine 128, 0.05% a fine LSB at 800 MHz
    return {"band_hz": [1e9 / (1 + 0.05 * band) for band in range(32)], "period_per_lsb_s": 5e-4 / 800e6}


# LOCK TIME
def test_lock_time_reads_the_cycles_from_the_mark():
    trace = make_trace(3000, {"start": 100}, lock=steps(3000, 1900))
    verdict = checks.lock_within(trace, "start", 25e-6)
    assert verdict.passed and verdict.figure == pytest.approx(18.0)


def test_lock_after_the_limit_fails():
    trace = make_trace(3000, {"start": 100}, lock=steps(3000, 2700))
    verdict = checks.lock_within(trace, "start", 25e-6)
    assert not verdict.passed and verdict.figure == pytest.approx(26.0)


def test_no_lock_and_lock_outside_fine_gear_fail():
    assert not checks.lock_within(make_trace(3000, {"start": 0}), "start", 25e-6).passed
    trace = make_trace(3000, {"start": 0}, lock=steps(3000, 500), fine_gear=np.zeros(3000))
    assert not checks.lock_within(trace, "start", 25e-6).passed


def test_missing_mark_fails():
    with pytest.raises(CheckError):
        checks.lock_within(make_trace(100), "start", 25e-6)


# BAND
def test_band_with_code_in_the_middle_passes_and_a_neighbour_fails():
    fit = fit_table()
    # 800 MHz lies at fine 128 of band 5
    target = 1e9 / 1.25
    right = make_trace(10, band=np.full(10, 5))
    verdict = checks.band_right(right, fit, target, 3)
    assert verdict.passed and verdict.figure == pytest.approx(128.0)
    # band 4 is 50 ps short of the 1.25 ns period, 80 LSB of 0.625 ps
    wrong = make_trace(10, band=np.full(10, 4))
    verdict = checks.band_right(wrong, fit, target, 3)
    assert not verdict.passed and verdict.figure == pytest.approx(208.0)
    assert not checks.band_right(make_trace(10, band=np.full(10, 6)), fit, target, 3).passed


# CAL_FAIL
def test_cal_fail_within_the_bound_and_stopped_passes():
    trace = make_trace(2000, {"start": 10}, cal_fail=steps(2000, 1210), seq_state=steps(2000, 1210, 5, 9))
    verdict = checks.fails_within(trace, "start", 6000)
    assert verdict.passed and verdict.figure == 1200


def test_cal_fail_missing_late_or_not_held_fails():
    assert not checks.fails_within(make_trace(2000, {"start": 0}), "start", 6000).passed
    late = make_trace(2000, {"start": 0}, cal_fail=steps(2000, 1500), seq_state=steps(2000, 1500, 5, 9))
    assert not checks.fails_within(late, "start", 1000).passed
    # the sequencer leaves the failure state again: a loop, not a stop
    loop = make_trace(2000, {"start": 0}, cal_fail=steps(2000, 500) - steps(2000, 700),
                      seq_state=steps(2000, 500, 5, 9) - steps(2000, 700, 0, 6))
    assert not checks.fails_within(loop, "start", 6000).passed
    locked = make_trace(2000, {"start": 0}, cal_fail=steps(2000, 500), seq_state=steps(2000, 500, 5, 9),
                        lock=np.ones(2000))
    assert not checks.fails_within(locked, "start", 6000).passed


def test_never_fails_rejects_any_cal_fail():
    assert checks.never_fails(make_trace(100)).passed
    assert not checks.never_fails(make_trace(100, cal_fail=steps(100, 99))).passed


# PHASE BAND
def test_phase_inside_the_band_passes_with_its_worst_figure():
    phase = 50 + 4 * np.sin(np.arange(1000) / 7)
    trace = make_trace(1000, phase_ps=phase)
    verdict = checks.phase_within(trace, 100, 1000, 15e-12)
    assert verdict.passed and verdict.figure == pytest.approx(np.max(np.abs(phase[100:999] - np.median(phase[100:999]))), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_leaving_the_band_either_way_fails(sign):
    phase = np.full(1000, 50.0)
    phase[600:700] += sign * 20
    verdict = checks.phase_within(make_trace(1000, phase_ps=phase), 100, 1000, 15e-12)
    assert not verdict.passed and verdict.figure == pytest.approx(20.0)


def test_slip_inside_the_phase_band_fails():
    rising = np.ones(1000)
    rising[500] = 0
    trace = make_trace(1000, rising_per_cycle=rising)
    assert not checks.phase_within(trace, 100, 1000, 15e-12).passed


def test_missing_edges_fail_the_phase_band():
    base = make_trace(1000)
    base.error_ref, base.error = base.error_ref[:100], base.error[:100]
    assert not checks.phase_within(base, 100, 1000, 15e-12).passed


# INTEGRAL AT THE SHIFT
ONE = checks.INTEGRAL_ONE


def converging(error_lsb, settle=135.5, cycles=1000, tau=64):
    decay = np.exp(-np.arange(cycles) / tau)
    return (settle + error_lsb * decay) * ONE


def test_integral_converged_at_the_handover_passes_with_its_error():
    trace = make_trace(1000, integral=converging(0.05))
    verdict = checks.integral_settled(trace, 0, 128, 800, 0.125)
    assert verdict.passed and verdict.figure == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_integral_left_beyond_fine_kp_fails_either_way(sign):
    trace = make_trace(1000, integral=converging(sign * 0.2))
    verdict = checks.integral_settled(trace, 0, 128, 800, 0.125)
    assert not verdict.passed and verdict.figure == pytest.approx(sign * 0.2, abs=1e-6)


def test_integral_without_a_settled_part_fails():
    trace = make_trace(1000, integral=converging(0.0))
    assert not checks.integral_settled(trace, 0, 128, 1000, 0.125).passed
    assert not checks.integral_settled(trace, 900, 1000, 950, 0.125).passed


# HELD LOCK
def test_held_lock_passes_only_without_drop_loss_or_slip():
    assert checks.held_lock(make_trace(500, lock=np.ones(500)), 0, 500).passed
    dropped = np.ones(500)
    dropped[300] = 0
    assert not checks.held_lock(make_trace(500, lock=dropped), 0, 500).passed
    assert not checks.held_lock(make_trace(500, lock=np.ones(500), lock_lost=steps(500, 400)), 0, 500).passed
    rising = np.ones(500)
    rising[250] = 2
    assert not checks.held_lock(make_trace(500, lock=np.ones(500), rising_per_cycle=rising), 0, 500).passed


def test_slip_count_reads_the_largest_excursion_either_way():
    gained = np.ones(100)
    gained[[10, 20]] = 2
    lost = np.ones(100)
    lost[[10, 20, 30]] = 0
    assert checks.slip_cycles(gained, 0, 100) == 2
    assert checks.slip_cycles(lost, 0, 100) == 3
    # an edge counted late and then early nets to nothing
    wobble = np.ones(100)
    wobble[40], wobble[41] = 0, 2
    assert checks.slip_cycles(wobble, 0, 100) == 1
    assert checks.slip_cycles(wobble, 42, 100) == 0


def test_longest_run_counts_equal_decisions_of_either_sign():
    decisions = np.array([1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0])
    assert checks.longest_run(decisions, 0, 12) == 4
    assert checks.longest_run(1 - decisions, 0, 12) == 4
    assert checks.longest_run(decisions, 0, 6) == 3
    assert checks.longest_run(np.ones(50), 0, 50) == 50
    assert checks.longest_run(decisions, 5, 5) == 0


# CAUGHT
def slipping(cycles, every, start):
    rising = np.ones(cycles)
    rising[start + every::every] = 2
    return rising


def test_slip_caught_by_loss_of_lock_in_time_passes():
    rising = slipping(2000, 200, 500)
    lock = 1 - steps(2000, 500 + 220)
    trace = make_trace(2000, {"drift": 500}, lock=lock, lock_lost=steps(2000, 720), rising_per_cycle=rising)
    verdict = checks.caught(trace, "drift")
    assert verdict.passed and verdict.figure == 1


def test_slip_caught_late_or_never_fails():
    rising = slipping(2000, 200, 500)
    late = make_trace(2000, {"drift": 500}, lock=1 - steps(2000, 950), lock_lost=steps(2000, 950),
                      rising_per_cycle=rising)
    assert not checks.caught(late, "drift").passed
    never = make_trace(2000, {"drift": 500}, lock=np.ones(2000), rising_per_cycle=rising)
    verdict = checks.caught(never, "drift")
    assert not verdict.passed and verdict.figure == 7


def test_caught_by_cal_fail_counts_only_when_allowed():
    rising = slipping(2000, 200, 500)
    trace = make_trace(2000, {"drift": 500}, lock=1 - steps(2000, 650), cal_fail=steps(2000, 650),
                       rising_per_cycle=rising)
    assert checks.caught(trace, "drift", sticky=False).passed
    assert not checks.caught(trace, "drift", sticky=True).passed


# START-UP WAITS
def start_states(bias, ring, cycles=100, enable=10):
    states = np.full(cycles, 3.0)
    states[:enable + 2] = 0
    states[enable + 2:enable + 2 + bias] = checks.BIAS_STATE
    states[enable + 2 + bias:enable + 2 + bias + ring] = checks.RING_STATE
    return make_trace(cycles, seq_state=states)


def test_state_cycles_reads_the_stay_after_the_start():
    trace = start_states(2, 1)
    bias = checks.state_cycles(trace, checks.BIAS_STATE, 10, 2)
    ring = checks.state_cycles(trace, checks.RING_STATE, 10, 1)
    assert bias.passed and bias.figure == 2
    assert ring.passed and ring.figure == 1


def test_state_cycles_one_off_either_way_fails():
    assert not checks.state_cycles(start_states(3, 1), checks.BIAS_STATE, 10, 2).passed
    assert not checks.state_cycles(start_states(1, 1), checks.BIAS_STATE, 10, 2).passed
    assert not checks.state_cycles(start_states(16, 4), checks.RING_STATE, 10, 1).passed
    assert checks.state_cycles(start_states(16, 4), checks.RING_STATE, 10, 4).figure == 4


def test_state_cycles_missing_or_unfinished_stay_fails():
    assert not checks.state_cycles(start_states(2, 0), checks.RING_STATE, 10, 0).passed
    assert not checks.state_cycles(start_states(2, 1), checks.BIAS_STATE, 20, 2).passed
    unfinished = start_states(2, 200, cycles=100)
    verdict = checks.state_cycles(unfinished, checks.RING_STATE, 10, 88)
    assert not verdict.passed and "at the end" in verdict.text


# SEARCH, HOPS
def test_search_must_run_after_a_change():
    states = np.full(300, 8.0)
    assert not checks.search_ran(make_trace(300, seq_state=states), 0, 300).passed
    states[100:150] = 3
    assert checks.search_ran(make_trace(300, seq_state=states), 0, 300).passed
    assert not checks.search_ran(make_trace(300, seq_state=states), 200, 300).passed


def test_hops_must_be_counted_and_flagged():
    counts = steps(1000, 600, 0, 1)
    trace = make_trace(1000, hop_count=counts)
    verdict = checks.hops_counted(trace, 0, 1000, status=0x89, hops_read=1)
    assert verdict.passed and verdict.figure == 1
    assert not checks.hops_counted(trace, 0, 1000, status=0x81, hops_read=1).passed
    assert not checks.hops_counted(trace, 0, 1000, status=0x89, hops_read=0).passed
    assert not checks.hops_counted(make_trace(1000), 0, 1000, status=0x89, hops_read=0).passed


# HOPS
ONE = checks.INTEGRAL_ONE


def hop_trace(hops, cycles=3000, integral_before=215.0, step=72.0, states=None, busy=None, fine_from=None):
    """Hops up at the given cycles, each moving the integral down by step, with hop_busy from the hop
    until fine gear returns at fine_from[i]."""
    count = np.zeros(cycles)
    band = np.full(cycles, 10.0)
    integral = np.full(cycles, integral_before * ONE)
    state = np.full(cycles, float(checks.TRACK_STATE))
    fine = np.ones(cycles)
    hop_busy = np.zeros(cycles)
    for index, hop in enumerate(hops):
        count[hop:] += 1
        band[hop + 1:] += 1
        integral[hop + 1:] -= step * ONE
        back = fine_from[index] if fine_from else hop + 700
        state[hop + 1:back] = (states or [checks.COARSE_STATE] * len(hops))[index]
        fine[hop + 1:back] = 0
        hop_busy[hop:back] = 1
    if busy is not None:
        hop_busy = busy
    return make_trace(cycles, hop_count=count, band=band, integral=integral, seq_state=state, fine_gear=fine,
                      hop_busy=hop_busy)


def test_first_hop_at_its_design_step_passes():
    verdict = checks.hop_taken(hop_trace([1000]), 1000, 11, 72.0, first=True)
    assert verdict.passed and verdict.figure == pytest.approx(72.0)


def test_hop_with_the_wrong_step_sign_band_or_gear_fails():
    trace = hop_trace([1000])
    assert not checks.hop_taken(trace, 1000, 11, 88.0, first=True).passed
    assert not checks.hop_taken(trace, 1000, 11, 72.0, first=False).passed, "a first hop is not a re-entry"
    assert not checks.hop_taken(trace, 1000, 9, 72.0, first=True).passed
    backwards = hop_trace([1000], step=-72.0)
    assert not checks.hop_taken(backwards, 1000, 11, 72.0, first=True).passed
    with pytest.raises(CheckError):
        checks.hop_taken(trace, 2999, 11, 72.0, first=True)


def test_measured_hop_needs_the_reentry_state():
    trace = hop_trace([1000], states=[checks.REENTRY_STATE])
    assert checks.hop_taken(trace, 1000, 11, 72.0, first=False).passed
    assert not checks.hop_taken(trace, 1000, 11, 72.0, first=True).passed


def test_hop_cycles_finds_each_hop():
    assert checks.hop_cycles(hop_trace([500, 1800]), 0, 3000) == [500, 1800]
    assert checks.hop_cycles(hop_trace([500, 1800]), 600, 3000) == [1800]


def test_busy_from_hop_to_fine_gear_passes():
    verdict = checks.busy_spans(hop_trace([500, 1800], fine_from=[1717, 2504]), 0, 3000)
    assert verdict.passed and verdict.figure == 1217


def test_busy_that_clears_early_late_or_never_rises_fails():
    early = np.zeros(3000)
    early[500:1000] = 1
    assert not checks.busy_spans(hop_trace([500], busy=early), 0, 3000).passed
    late = np.zeros(3000)
    late[500:1300] = 1
    assert not checks.busy_spans(hop_trace([500], busy=late), 0, 3000).passed
    assert not checks.busy_spans(hop_trace([500], busy=np.zeros(3000)), 0, 3000).passed
    stray = np.zeros(3000)
    stray[500:1200] = 1
    stray[2000:2100] = 1
    assert not checks.busy_spans(hop_trace([500], busy=stray), 0, 3000).passed
    assert not checks.busy_spans(hop_trace([]), 0, 3000).passed


def deadline_trace(integral_at_hop, request_from=200, hop=800):
    trace = hop_trace([hop], integral_before=integral_at_hop)
    request = np.zeros(3000)
    request[request_from:hop] = 1
    trace.extra["hop_req"] = request
    return trace


def test_deadline_hop_passes_at_230_and_fails_before():
    assert checks.deadline_hop(deadline_trace(230.2), 0, 3000, status=0x89).passed
    assert not checks.deadline_hop(deadline_trace(229.6), 0, 3000, status=0x89).passed
    assert not checks.deadline_hop(deadline_trace(230.2), 0, 3000, status=0x09).passed, "STATUS bit 7 must be set"
    assert not checks.deadline_hop(deadline_trace(230.2, request_from=3000), 0, 3000, status=0x89).passed
    low = hop_trace([800], integral_before=24.5, step=-72.0)
    request = np.zeros(3000)
    request[100:800] = 1
    low.extra["hop_req"] = request
    assert checks.deadline_hop(low, 0, 3000, status=0x80).passed


def test_request_dropped_at_a_ratio_change():
    trace = hop_trace([])
    request = np.zeros(3000)
    request[100:502] = 1
    trace.extra["hop_req"] = request
    assert checks.request_dropped(trace, 501, 3000).passed
    assert not checks.request_dropped(trace, 300, 3000).passed, "a request that outlives the change must fail"
    assert not checks.request_dropped(trace, 800, 3000).passed, "no request pending is nothing to judge"
    hopped = hop_trace([900])
    hopped.extra["hop_req"] = request
    assert not checks.request_dropped(hopped, 501, 3000).passed


# PICKING AND INPUTS
def test_every_reports_the_first_failing_figure():
    good = checks.Verdict(True, 1.0, "us", "a")
    bad = checks.Verdict(False, 7.0, "ps", "b")
    assert checks.every(good, bad).figure == 7.0 and not checks.every(good, bad).passed
    assert checks.every(bad, good).figure == 7.0
    assert checks.every(good).passed
    with pytest.raises(CheckError):
        checks.every()


def test_worst_picks_the_largest_in_either_order():
    assert checks.worst([3.0, 9.0]) == 9.0
    assert checks.worst([9.0, 3.0]) == 9.0
    assert checks.worst([-9.0, 3.0], key=abs) == -9.0
    with pytest.raises(CheckError):
        checks.worst([])


def test_garbled_traces_are_refused():
    good = {name: np.zeros(10) for name in checks.COLUMNS}
    for name in ("lock", "rising_per_cycle"):
        broken = dict(good)
        del broken[name]
        with pytest.raises(CheckError):
            checks.Trace(broken, {})
    short = dict(good, lock=np.zeros(9))
    with pytest.raises(CheckError):
        checks.Trace(short, {})
    nan = dict(good, fine=np.full(10, np.nan))
    with pytest.raises(CheckError):
        checks.Trace(nan, {})
    with pytest.raises(CheckError):
        checks.Trace(good, {"lock": 11})
    with pytest.raises(CheckError):
        checks.Trace(dict(good, error=np.zeros(3), error_ref=np.zeros(4)), {})
    with pytest.raises(CheckError):
        checks.Trace({name: np.zeros(0) for name in checks.COLUMNS}, {})
