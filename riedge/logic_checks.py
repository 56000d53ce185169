"""Pass criteria of the logic bench, judged on the per-cycle traces of one case."""

import math

import numpy as np

from riedge import model

REF_PERIOD = model.REF_PERIOD
MIDDLE_LOW, MIDDLE_HIGH = model.MIDDLE_LOW, model.MIDDLE_HIGH
BIAS_STATE, RING_STATE, FAIL_STATE = 1, 2, 9
COARSE_STATE, TRACK_STATE, REENTRY_STATE = 7, 8, 10
SEARCH_STATES = (3, 4, 5)
COLUMNS = ("lock", "cal_fail", "seq_state", "fine_gear", "lock_lost", "hop_count", "band", "fine", "early",
           "integral", "rising_per_cycle", "time")
INTEGRAL_ONE = 1 << model.SHOWN_FRACTION_BITS


class CheckError(ValueError):
    pass


class Verdict:
    def __init__(self, passed, figure, unit, text):
        self.passed = bool(passed)
        self.figure = figure
        self.unit = unit
        self.text = text

    def __repr__(self):
        return f"Verdict({self.passed}, {self.figure!r} {self.unit}, {self.text!r})"


class Trace:
    """One case's columns, all of one length, with its marks (cycle numbers of events)."""

    def __init__(self, columns, marks):
        lengths = set()
        self.columns = {}
        for name in COLUMNS:
            if name not in columns:
                raise CheckError(f"trace has no column {name}")
            values = np.asarray(columns[name], dtype=float)
            if values.ndim != 1 or not np.all(np.isfinite(values)):
                raise CheckError(f"column {name} is not a finite series")
            self.columns[name] = values
            lengths.add(len(values))
        if len(lengths) != 1 or not lengths.pop():
            raise CheckError("trace columns are empty or of unequal length")
        self.length = len(self.columns["lock"])
        self.marks = {}
        for name, cycle in marks.items():
            if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)):
                continue
            if not 0 <= cycle <= self.length:
                raise CheckError(f"mark {name} at cycle {cycle} lies outside the trace")
            self.marks[name] = int(cycle)
        self.values = {name: value for name, value in marks.items() if name not in self.marks}
        self.extra = {name: np.asarray(values, dtype=float) for name, values in columns.items()
                      if name not in self.columns and name not in ("error", "error_ref")}
        self.error_ref = np.asarray(columns.get("error_ref", []), dtype=float)
        self.error = np.asarray(columns.get("error", []), dtype=float)
        if self.error.shape != self.error_ref.shape:
            raise CheckError("phase errors and their reference times differ in length")

    def __getitem__(self, name):
        return self.columns[name]

    def series(self, name):
        """A judged column or one of the others that the trace carries."""
        if name in self.columns:
            return self.columns[name]
        if name in self.extra and len(self.extra[name]) == self.length:
            return self.extra[name]
        raise CheckError(f"trace has no column {name}")

    def mark(self, name):
        if name not in self.marks:
            raise CheckError(f"trace has no mark {name}")
        return self.marks[name]

    def cycle_of_time(self, time):
        return np.searchsorted(self.columns["time"], time, side="right") - 1

    def phase(self, first, last):
        """Divider edge minus nearest reference edge (s) for edges in cycles first to last.

        The last cycle is left out, because its edges have no later reference edge to be
        compared with."""
        last = min(last, self.length - 1)
        cycles = self.cycle_of_time(self.error_ref)
        chosen = (cycles >= first) & (cycles < last)
        return self.error[chosen]


def first_cycle(values, start=0):
    """First cycle at or after start where values is set, or None."""
    hits = np.flatnonzero(np.asarray(values)[start:] > 0)
    return int(start + hits[0]) if len(hits) else None


def slip_cycles(rising_per_cycle, start, stop):
    """Largest count of divider cycles gained or lost against the reference from start to stop,
    from the rising divider edges counted at their nearest reference edge."""
    counts = np.asarray(rising_per_cycle[start:stop], dtype=float)
    if not len(counts):
        return 0.0
    return float(np.max(np.abs(np.cumsum(counts - 1))))


def longest_run(decisions, start, stop):
    """Longest run of equal decisions from start to stop."""
    values = np.asarray(decisions[start:stop])
    if not len(values):
        return 0
    changes = np.flatnonzero(np.diff(values) != 0)
    bounds = np.concatenate(([-1], changes, [len(values) - 1]))
    return int(np.max(np.diff(bounds)))


def lock_code(fit, band, target_hz):
    """Fine code at which band runs at target_hz, from the fit's linear period law."""
    period = 1 / fit["band_hz"][band]
    return model.FINE_CENTRE + (1 / target_hz - period) / fit["period_per_lsb_s"]


# CRITERIA
def lock_within(trace, start_mark, limit_s):
    """Lock within limit_s of the mark, in fine gear at the cycle lock rises."""
    start = trace.mark(start_mark)
    cycle = first_cycle(trace["lock"], start)
    if cycle is None:
        return Verdict(False, None, "us", f"no lock in {(trace.length - start) * REF_PERIOD * 1e6:.1f} us")
    time_us = (cycle - start) * REF_PERIOD * 1e6
    fine = trace["fine_gear"][cycle] > 0
    passed = time_us <= limit_s * 1e6 and fine
    return Verdict(passed, time_us, "us",
                   f"lock after {time_us:.2f} us" + ("" if fine else ", not in fine gear"))


def band_right(trace, fit, target_hz, cycle):
    """The band in use at cycle puts the target's lock code in the middle 60% of the fine range."""
    band = int(trace["band"][cycle])
    code = lock_code(fit, band, target_hz)
    passed = MIDDLE_LOW <= code <= MIDDLE_HIGH
    return Verdict(passed, code, "LSB", f"band {band}, lock code {code:.1f}")


def never_fails(trace, start=0):
    cycle = first_cycle(trace["cal_fail"], start)
    return Verdict(cycle is None, 0 if cycle is None else 1, "",
                   "no cal_fail" if cycle is None else f"cal_fail at cycle {cycle}")


def fails_within(trace, start_mark, limit_cycles):
    """cal_fail rises within limit_cycles, and the sequencer is stopped unlocked at the end."""
    start = trace.mark(start_mark)
    cycle = first_cycle(trace["cal_fail"], start)
    if cycle is None:
        return Verdict(False, None, "cycles", f"no cal_fail in {trace.length - start} cycles")
    stopped = trace["seq_state"][-1] == FAIL_STATE and trace["cal_fail"][-1] > 0 and trace["lock"][-1] == 0
    held = np.all(trace["cal_fail"][cycle:] > 0)
    passed = cycle - start <= limit_cycles and stopped and held
    text = f"cal_fail after {cycle - start} cycles"
    if not stopped or not held:
        text += ", but the sequencer did not stay stopped"
    return Verdict(passed, cycle - start, "cycles", text)


def phase_within(trace, first, last, limit_s):
    """Every divider edge from first to last within limit_s of the run's median phase, no slip."""
    phase = trace.phase(first, last)
    if len(phase) < 0.9 * (last - first):
        return Verdict(False, None, "ps", f"{len(phase)} divider edges in {last - first} cycles")
    worst = float(np.max(np.abs(phase - np.median(phase))))
    slips = slip_cycles(trace["rising_per_cycle"], first, last)
    passed = worst <= limit_s and slips < 1
    return Verdict(passed, worst * 1e12, "ps",
                   f"worst phase {worst * 1e12:.1f} ps from median against {limit_s * 1e12:.1f}, slip count {slips:.0f}")


def integral_settled(trace, first, last, settled_from, limit_lsb):
    """The integral from first to last within limit_lsb of its median from settled_from on.

    Fine gear holds the phase only while the integral's error stays below fine Kp, so this
    tells a schedule that hands over a converged integral from one that froze its error."""
    integral = trace["integral"] / INTEGRAL_ONE
    if not 0 <= first < last <= settled_from < trace.length:
        return Verdict(False, None, "LSB", "no settled part of the run to compare with")
    settled = float(np.median(integral[settled_from:]))
    error = integral[first:last] - settled
    worst = float(error[np.argmax(np.abs(error))])
    passed = abs(worst) <= limit_lsb
    return Verdict(passed, worst, "LSB", f"integral {worst:+.3f} LSB from settled against {limit_lsb:.3f}")


def held_lock(trace, first, last):
    """Lock asserted in every cycle from first to last, no loss of lock and no slip."""
    lock = trace["lock"][first:last]
    if not len(lock):
        return Verdict(False, 0, "cycles", "nothing to judge")
    dropped = first_cycle(lock < 1)
    lost = first_cycle(trace["lock_lost"][first:last])
    slips = slip_cycles(trace["rising_per_cycle"], first, last)
    passed = dropped is None and lost is None and slips < 1
    if passed:
        text = f"lock held {last - first} cycles"
    elif dropped is not None:
        text = f"lock dropped after {dropped} cycles"
    else:
        text = f"loss of lock after {lost} cycles" if lost is not None else f"slip count {slips:.0f}"
    return Verdict(passed, last - first if passed else (dropped if dropped is not None else lost or 0),
                   "cycles", text)


def caught(trace, start_mark, sticky=True):
    """Lock falls before the divider has slipped two whole cycles since the mark.

    With sticky, the loss-of-lock flag must be what brought it down, not a stop with cal_fail."""
    start = trace.mark(start_mark)
    counts = np.asarray(trace["rising_per_cycle"][start:], dtype=float)
    slipped = np.abs(np.cumsum(counts - 1))
    dropped = first_cycle(trace["lock"][start:] < 1)
    too_far = first_cycle(slipped >= 2)
    if dropped is None:
        return Verdict(False, float(slipped.max()) if len(slipped) else 0.0, "slips",
                       f"lock held through {float(slipped.max()) if len(slipped) else 0:.0f} slipped cycles")
    at_drop = float(slipped[:dropped + 1].max())
    in_time = too_far is None or dropped < too_far
    by_loss = trace["lock_lost"][start + dropped:].max() > 0
    stopped = trace["cal_fail"][start + dropped:].max() > 0
    passed = in_time and (by_loss if sticky else (by_loss or stopped))
    how = "loss of lock" if by_loss else "cal_fail" if stopped else "lock fell alone"
    return Verdict(passed, at_drop, "slips", f"{how} {dropped} cycles after the mark, {at_drop:.0f} slipped")


def state_cycles(trace, state, start, expected):
    """The sequencer's first stay in state at or after start lasts exactly expected cycles."""
    states = trace["seq_state"]
    begin = first_cycle(states == state, start)
    if begin is None:
        return Verdict(False, None, "cycles", f"never in state {state}")
    end = first_cycle(states != state, begin)
    if end is None:
        return Verdict(False, None, "cycles", f"still in state {state} at the end")
    return Verdict(end - begin == expected, end - begin, "cycles",
                   f"{end - begin} cycles in state {state} against {expected}")


def search_ran(trace, first, last):
    states = trace["seq_state"][first:last]
    ran = bool(np.isin(states, SEARCH_STATES).any())
    return Verdict(ran, int(ran), "", "search ran again" if ran else "no search after the change")


def hops_counted(trace, first, last, status, hops_read):
    """At least one hop, counted in HOPS and flagged in STATUS bit 3."""
    counted = int(trace["hop_count"][last - 1] - trace["hop_count"][first])
    flagged = bool(status >> 3 & 1)
    passed = counted >= 1 and flagged and hops_read == int(trace["hop_count"][last - 1])
    return Verdict(passed, counted, "hops", f"{counted} hops, HOPS reads {hops_read}, STATUS bit 3 {int(flagged)}")


def hop_cycles(trace, first, last):
    """Cycles in first to last at which the hop count moved, the first cycle of each hop's gear."""
    counts = trace["hop_count"][first:last]
    return [first + int(index) + 1 for index in np.nonzero(np.diff(counts) > 0)[0]]


def hop_taken(trace, cycle, band_after, step_lsb, first, tolerance_lsb=0.1):
    """One hop at cycle: the band moved by one to band_after, the integral by step_lsb toward the
    centre, and the sequencer took the coarse hold for a first hop or the re-entry gear for a hop
    at a measured step."""
    if not 1 <= cycle < trace.length - 2:
        raise CheckError(f"hop at cycle {cycle} lies outside the trace")
    band_before, band_now = trace["band"][cycle - 1], trace["band"][cycle + 1]
    # the filter loads the new preset on the edge after the hop count moves
    moved = (trace["integral"][cycle - 1] - trace["integral"][cycle + 1]) / INTEGRAL_ONE
    direction = band_now - band_before
    state = trace["seq_state"][cycle + 1]
    wanted_state = COARSE_STATE if first else REENTRY_STATE
    problems = []
    if band_now != band_after or abs(direction) != 1:
        problems.append(f"band {band_before:.0f} to {band_now:.0f}, expected {band_after}")
    if abs(direction * moved - step_lsb) > tolerance_lsb:
        problems.append(f"integral moved {direction * moved:.2f} LSB against the band, expected {step_lsb:.2f}")
    if state != wanted_state:
        problems.append(f"state {state:.0f} after the hop, expected {wanted_state}")
    kind = "first hop" if first else "hop at a measured step"
    text = f"{kind} to band {band_now:.0f}, integral moved {direction * moved:.2f} LSB"
    return Verdict(not problems, direction * moved, "LSB", "; ".join([text] + problems))


def busy_spans(trace, first, last, slack=2):
    """hop_busy rises with every hop and falls when fine gear returns after it, within slack
    cycles each way, and is low everywhere else."""
    busy = trace.series("hop_busy")[first:last] > 0
    hops = [cycle - first for cycle in hop_cycles(trace, first, last)]
    if not hops:
        return Verdict(False, 0, "hops", "no hop to judge hop_busy by")
    settled = (trace["fine_gear"][first:last] > 0) & (trace["seq_state"][first:last] == TRACK_STATE)
    expected = np.zeros(len(busy), dtype=bool)
    spans = []
    for hop in hops:
        back = first_cycle(settled, hop + 2)
        if back is None:
            return Verdict(False, len(hops), "hops", f"fine gear never returned after the hop at cycle {first + hop}")
        expected[hop:back] = True
        spans.append(back - hop)
    wrong = busy != expected
    for hop, span in zip(hops, spans):
        for edge in (hop, hop + span):
            wrong[max(edge - slack, 0):edge + slack + 1] = False
    bad = first_cycle(wrong)
    passed = bad is None
    text = f"hop_busy over {len(hops)} hops for {', '.join(str(span) for span in spans)} cycles"
    if not passed:
        text += f"; hop_busy {int(busy[bad])} at cycle {first + bad}, expected {int(expected[bad])}"
    return Verdict(passed, max(spans), "cycles", text)


def deadline_hop(trace, first, last, status, low=25, high=230):
    """A hop taken without a grant once the integral passed the deadline: exactly one hop, the
    integral's integer part at or beyond the deadline when it went, hop_req held from the
    request to the hop, and STATUS bit 7 set."""
    hops = hop_cycles(trace, first, last)
    if len(hops) != 1:
        return Verdict(False, len(hops), "hops", f"{len(hops)} hops, expected one at the deadline")
    hop = hops[0]
    whole = np.floor(trace["integral"][hop - 1] / INTEGRAL_ONE)
    request = trace.series("hop_req")[first:hop] > 0
    asked = first_cycle(request)
    held = asked is not None and bool(request[asked:hop - first - 1].all())
    past = whole >= high or whole <= low
    flagged = bool(int(status) >> 7 & 1)
    passed = past and held and flagged
    return Verdict(passed, float(whole), "LSB",
                   f"hop at integral {whole:.0f}, request held {int(held)}, STATUS bit 7 {int(flagged)}")


def request_dropped(trace, change, last, slack=4):
    """A request pending at a ratio change is dropped within slack cycles, and no hop follows."""
    request = trace.series("hop_req")
    if change < 1 or not request[change - 1] > 0:
        return Verdict(False, None, "", "no request was pending at the change")
    cleared = first_cycle(request[change:last] < 1)
    hops = hop_cycles(trace, change, last)
    again = first_cycle(request[change + slack:last] > 0)
    passed = cleared is not None and cleared <= slack and not hops and again is None
    return Verdict(passed, len(hops), "hops",
                   f"request cleared after {cleared} cycles, {len(hops)} hops, request again {again is not None}")


def every(*verdicts):
    """All verdicts together; the figure of the first that fails, else of the first."""
    if not verdicts:
        raise CheckError("no criteria")
    failing = [verdict for verdict in verdicts if not verdict.passed]
    lead = failing[0] if failing else verdicts[0]
    return Verdict(not failing, lead.figure, lead.unit, "; ".join(verdict.text for verdict in verdicts))


def worst(values, key=lambda value: value):
    """The value with the largest key; the first one of equal keys."""
    if not values:
        raise CheckError("nothing to pick from")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def finite(value):
    return value is not None and isinstance(value, (int, float)) and math.isfinite(value)
