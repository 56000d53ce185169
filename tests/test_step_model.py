"""The step figure on responses of the edge model itself, and the model's own pull-in."""

import numpy as np
import pytest

from riedge import loop_bench, model
from riedge import loop_figures as figures
from riedge.model import phase_step

T_REF = 10e-9
LOCK = 60e-12
CORNER_LSB = {"tt": 0.00058, "ss_hot": 0.00078, "ff_cold": 0.00045}
CYCLES = 244                    # the settling run up to the end of its final window


def params_at(lsb, fraction=80):
    """A ring whose target lies fraction/256 of an LSB above code 131, preset there. The
    bench's presets are whole sixteenths of an LSB."""
    f_131 = 800e6 * (1 + fraction / 256 * lsb)
    return {"f_code_hz": ((131, 132), (f_131, f_131 * (1 - lsb))), "lsb": lsb, "ratio": 8, "t_ref": T_REF,
            "divider_delay_s": 300e-12, "sampler_offset_s": LOCK, "sampler_aperture_s": 0.0,
            "kp_shift": 7, "ki_shift": 7, "preset_int": 131, "preset_frac": fraction}


def settling_run(lsb, fraction=80, kp_scale=1.0, monkeypatch=None):
    """The settling run as the edge model gives it: from SETTLE_START after the lock phase,
    with the bench's step at the bench's cycle, and fine Kp scaled with Ki held."""
    step = loop_bench.STEP_LSB * lsb * T_REF
    if kp_scale != 1.0:
        monkeypatch.setattr(model, "KP_UNITS", int(round(model.KP_UNITS * kp_scale)))
    try:
        return phase_step(params_at(lsb, fraction), LOCK + loop_bench.SETTLE_START, step, loop_bench.STEP_AFTER,
                          CYCLES, 1), step
    finally:
        if kp_scale != 1.0:
            monkeypatch.undo()


def test_kp_scale_reaches_the_model_with_ki_held(monkeypatch):
    monkeypatch.setattr(model, "KP_UNITS", int(round(model.KP_UNITS * 1.3)))
    kp, ki = model.gain_units(7, 7)
    assert kp / (1 << model.FRACTION_BITS) == pytest.approx(1.3 / 8, rel=1e-5)
    assert ki / (1 << model.FRACTION_BITS) == 1 / 1024


@pytest.mark.parametrize("corner", CORNER_LSB)
def test_moving_one_carry_by_a_cycle_barely_moves_the_figure(corner):
    """Each carry of the response moved one cycle either way (two neighbouring phase advances
    swapped) changes the figure by less than 5 points."""
    lsb = CORNER_LSB[corner]
    error, step = settling_run(lsb)
    advance = np.diff(error)
    moved = 0
    for cycle in range(loop_bench.STEP_AFTER, loop_bench.STEP_AFTER + figures.RESPONSE_CYCLES):
        if abs(advance[cycle] - advance[cycle + 1]) < 0.5 * lsb * T_REF:
            continue
        other = error.copy()
        other[cycle + 1] = error[cycle] + advance[cycle + 1]
        for bench, compared in ((error, other), (other, error)):
            pct, _ = figures.step_error_pct(bench, compared, loop_bench.STEP_AFTER, step)
            assert pct < 5
        moved += 1
    assert moved > 40


@pytest.mark.parametrize("corner", CORNER_LSB)
@pytest.mark.parametrize("kp_scale", [1.3, 0.7])
def test_kp_30_percent_off_fails_at_the_bench_start(corner, kp_scale, monkeypatch):
    nominal, step = settling_run(CORNER_LSB[corner])
    scaled, _ = settling_run(CORNER_LSB[corner], kp_scale=kp_scale, monkeypatch=monkeypatch)
    pct, _ = figures.step_error_pct(nominal, scaled, loop_bench.STEP_AFTER, step)
    assert pct > 20


@pytest.mark.parametrize("kp_scale", [1.3, 0.7])
def test_kp_30_percent_off_over_the_presets(kp_scale, monkeypatch):
    """Where the step lands in the limit cycle moves the recovery by up to half an LSB, so
    over the 16 presets of each corner's LSB a few Kp errors of 30% read 17 to 20%."""
    figures_read = []
    for lsb in CORNER_LSB.values():
        for fraction in range(0, 256, 16):
            nominal, step = settling_run(lsb, fraction)
            scaled, _ = settling_run(lsb, fraction, kp_scale, monkeypatch)
            figures_read.append(figures.step_error_pct(nominal, scaled, loop_bench.STEP_AFTER, step)[0])
    figures_read = np.array(figures_read)
    assert figures_read.min() > 17
    assert np.count_nonzero(figures_read > 20) >= 45


def test_the_model_against_itself_reads_zero():
    error, step = settling_run(CORNER_LSB["tt"])
    assert figures.step_error_pct(error, error.copy(), loop_bench.STEP_AFTER, step)[0] == 0.0
    assert figures.step_rms_fraction(error, error.copy(), loop_bench.STEP_AFTER, step) == 0.0


# PULL-IN FROM THE TRANSISTOR RUN'S STATE

STATE = (131, (131 << 20) + 300000, 12345)


def test_pull_in_at_fixed_gains_is_the_phase_step():
    params = params_at(CORNER_LSB["tt"])
    expected = phase_step(params, LOCK + 15e-12, 0.0, 0, 32, 1, STATE)
    pulled = loop_bench.model_pull_in(params, LOCK + 15e-12, STATE, [(7, 7)] * 32)
    np.testing.assert_array_equal(pulled, expected)


def test_decision_gains_follow_the_preset_writes():
    writes = loop_bench.preset_writes(40, 131.3)
    start = 40 + loop_bench.START_AFTER_WRITE
    gains = loop_bench.decision_gains(writes, start, 16)
    assert [kp for kp, _ in gains] == [4] * 4 + [5] * 4 + [6] * 4 + [7] * 4
    assert [ki for _, ki in gains] == [4] * 5 + [5] * 4 + [6] * 4 + [7] * 3


def test_pull_in_gains_reach_the_lock_phase_sooner():
    params = params_at(CORNER_LSB["tt"])
    writes = loop_bench.preset_writes(40, 131.3)
    gains = loop_bench.decision_gains(writes, 40 + loop_bench.START_AFTER_WRITE, 32)
    scheduled = loop_bench.model_pull_in(params, LOCK + 15e-12, STATE, gains)
    fixed = loop_bench.model_pull_in(params, LOCK + 15e-12, STATE, [(7, 7)] * 32)
    crossed = [int(np.argmax(error < LOCK)) for error in (scheduled, fixed)]
    assert 2 <= crossed[0] <= 5 and crossed[1] > 2 * crossed[0]
    assert np.max(np.abs(scheduled[12:] - LOCK)) < 2 * CORNER_LSB["tt"] * T_REF


def test_pull_in_fails_on_a_missing_or_garbled_state():
    params = params_at(CORNER_LSB["tt"])
    for state in (None, (131, 0), (300, 0, 0), (131, -1, 0), (131, 0, 1 << 20)):
        with pytest.raises(loop_bench.BenchError):
            loop_bench.model_pull_in(params, LOCK, state, [(7, 7)] * 8)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.model_pull_in(params, float("nan"), STATE, [(7, 7)] * 8)
