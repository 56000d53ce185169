import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from riedge import model
from riedge.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
F_LOCK = 800e6
LSB = 5e-4
T_REF = 10e-9
LSB_PHASE = LSB * T_REF


def step_params(**changes):
    codes = np.array([96.0, 128.0, 160.0])
    params = dict(f_code_hz=(codes, F_LOCK / (1 + LSB * (codes - 128))), lsb=LSB, ratio=8, t_ref=T_REF,
                  divider_delay_s=150e-12, sampler_offset_s=50e-12, sampler_aperture_s=0.0,
                  kp_shift=7, ki_shift=7, preset_int=128, preset_frac=0)
    params.update(changes)
    return params


# LOOP FILTER MIRROR
def test_integral_follows_constant_decisions():
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=100, preset_frac=0)
    for _ in range(1000):
        loop.clock(1, kp_shift=7, ki_shift=7)
    assert loop.value == pytest.approx(100 + 1000 / 1024)
    for _ in range(500):
        loop.clock(0, kp_shift=0, ki_shift=0)
    assert loop.value == pytest.approx(100 + 1000 / 1024 - 500 / 8)


def test_proportional_step_and_dither_average():
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=128, preset_frac=0)
    codes = [loop.clock(cycle % 2, kp_shift=7, ki_shift=7) for cycle in range(4096)]
    # alternating decisions leave the integral put, and the code dithers around it by Kp
    assert loop.value == pytest.approx(128.0)
    assert np.mean(codes) == pytest.approx(128.0, abs=0.13)
    assert set(codes) <= {127, 128, 129}


def test_filter_saturates_at_the_ends():
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=1, preset_frac=0)
    loop.clock(0, kp_shift=0, ki_shift=0)
    # 1 LSB of coarse Kp's 16 fits below the code, so the integral takes 1/128 LSB
    assert loop.value == 1 - 1 / 128
    for _ in range(1500):
        loop.clock(0, kp_shift=0, ki_shift=0)
    assert loop.integral == 0 and loop.at_rail and loop.fine_code == 0
    loop.clock(0, load=True, preset_int=255, preset_frac=255)
    assert loop.integral == model.TOP
    loop.clock(1, kp_shift=0, ki_shift=0)
    assert loop.fine_code == 255 and loop.at_rail


def test_fine_defaults_are_an_eighth_and_a_1024th():
    gains = model.FINE_GAINS
    assert model.kp_lsb(gains["kp_shift"], gains["mantissa"]) == 1 / 8
    assert model.ki_lsb(gains["ki_shift"], gains["mantissa"]) == 1 / 1024
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=100, preset_frac=0)
    for _ in range(3):
        loop.clock(1, **gains)
    loop.clock(0, **gains)
    # exact in the integral: two net steps of Ki, nothing rounded
    assert loop.integral == (100 << model.FRACTION_BITS) + 2 * 2 ** (model.FRACTION_BITS - 10)
    assert loop.value == 100 + 2 / 1024


@pytest.mark.parametrize("mantissa", [1, 2, 3])
def test_mantissa_scales_both_gains(mantissa):
    kp, ki = model.gain_units(4, 6)
    assert model.gain_units(4, 6, mantissa) == ((4 + mantissa) * kp // 4, (4 + mantissa) * ki // 4)
    kp, ki = model.gain_units(15, 15, mantissa)
    assert kp == 128 * ki and ki == 4 + mantissa
    assert model.ki_lsb(15, mantissa) == (4 + mantissa) / 4 / 8 / 2 ** 15


def test_ki_above_kp_is_cut_and_stops_at_the_rail():
    kp, ki = model.gain_units(15, 0)
    assert ki == kp == 512
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=0, preset_frac=1)
    for _ in range(4):
        loop.clock(0, kp_shift=15, ki_shift=0)
    assert loop.integral == 4096 - 4 * 512
    for _ in range(6):
        loop.clock(0, kp_shift=15, ki_shift=0)
    assert loop.integral == 0 and loop.at_rail


def test_integral_settles_on_a_lock_code_near_the_top():
    # Coarse gear around a lock code of 250.3, where the output clips on early decisions.
    # The phase lead grows by the code's distance below the lock code.
    loop = model.LoopFilter()
    loop.clock(0, load=True, preset_int=250, preset_frac=0)
    lead, code, values = 0.0, 250, []
    for _ in range(1000):
        lead += 250.3 - code
        code = loop.clock(int(lead > 0), kp_shift=0, ki_shift=0)
        values.append(loop.value)
    assert np.mean(values[-256:]) == pytest.approx(250.3, abs=0.25)


def random_stimulus(rng, cycles):
    rows = []
    kp, ki, mantissa = 0, 0, 0
    for cycle in range(cycles):
        if cycle % 97 == 0:
            # coarse shifts stop at 7, fine ones at 15, where Ki can exceed Kp
            top = 8 if rng.random() < 0.5 else 16
            kp, ki, mantissa = int(rng.integers(top)), int(rng.integers(top)), int(rng.integers(4))
        load = int(rng.random() < 0.01)
        run = int(rng.random() > 0.02)
        hold = int(rng.random() < 0.05)
        # long one-sided stretches reach both rails
        bias = 0.9 if (cycle // 400) % 2 else 0.1
        early = int(rng.random() < bias)
        rows.append((early, run, hold, kp, ki, mantissa, load, int(rng.integers(256)), int(rng.integers(256))))
    return rows


def mirror_outputs(rows):
    loop = model.LoopFilter()
    outputs = []
    for early, run, hold, kp, ki, mantissa, load, preset_int, preset_frac in rows:
        code = loop.clock(early, run=run, hold=hold, kp_shift=kp, ki_shift=ki, mantissa=mantissa, load=load,
                          preset_int=preset_int, preset_frac=preset_frac)
        therm = (1 << (code >> 4)) - 1
        outputs.append((loop.integral, loop.shown, code, therm, code & 15, int(loop.at_rail)))
    return outputs


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI: iverilog is installed there")
def test_mirror_is_bit_exact_against_rtl(tmp_path):
    rng = np.random.default_rng(7)
    rows = random_stimulus(rng, 6000)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    result = tmp_path / "result.txt"
    vvp = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/loop_filter.sv"),
                    str(ROOT / "tests/model/tb_filter_replay.sv")], check=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+result={result}"], check=True,
                   capture_output=True)
    rtl = [tuple(int(v) for v in line.split()) for line in result.read_text().splitlines()]
    mirror = mirror_outputs(rows)
    assert len(rtl) == len(rows)
    codes = [row[2] for row in mirror]
    assert min(codes) == 0 and max(codes) == 255, "stimulus must reach both rails"
    mismatch = [cycle for cycle, (a, b) in enumerate(zip(rtl, mirror)) if a != b]
    assert not mismatch, f"first mismatch at cycle {mismatch[0]}: rtl {rtl[mismatch[0]]}, mirror {mirror[mismatch[0]]}"


def test_mirror_comparison_catches_a_quartered_ki():
    rows = random_stimulus(np.random.default_rng(3), 500)
    good = mirror_outputs(rows)
    original = model.KI_UNITS
    try:
        model.KI_UNITS = original // 4
        bad = mirror_outputs(rows)
    finally:
        model.KI_UNITS = original
    assert good != bad


def test_mirror_comparison_catches_a_lost_mantissa(monkeypatch):
    rows = random_stimulus(np.random.default_rng(3), 500)
    assert {row[5] for row in rows} == {0, 1, 2, 3}
    good = mirror_outputs(rows)
    plain = model.gain_units
    monkeypatch.setattr(model, "gain_units", lambda kp, ki, mantissa=0: plain(kp, ki, mantissa & 1))
    assert mirror_outputs(rows) != good


# PHASE STEP
def test_constant_decisions_give_the_linear_slope():
    # The divider starts 400 ps late, so every decision is late for 40 cycles: the code falls
    # by Kp at once and Ki a cycle, and the phase by T*LSB times the code change.
    cycles = 40
    error = model.phase_step(step_params(), 400e-12, 0.0, cycles, cycles, seed=1)
    kp, ki = model.kp_lsb(7), model.ki_lsb(7)
    code_drop = [kp + ki * (k + 1) for k in range(cycles - 2)]
    expected = 400e-12 - LSB_PHASE * np.sum(code_drop)
    assert error[0] == pytest.approx(400e-12, abs=0.01e-12)
    # the dither rounds the code to whole LSB, so the phase is off by at most one LSB
    assert abs(error[-1] - expected) <= 1.01 * LSB_PHASE
    assert error[-1] < error[0] - 20e-12


def test_step_moves_the_error_down_by_its_size():
    error = model.phase_step(step_params(), 50e-12, 20e-12, 30, 60, seed=1)
    jump = error[30] - error[29]
    assert jump == pytest.approx(-20e-12, abs=LSB_PHASE + 0.1e-12)


def test_loop_settles_at_the_sampler_offset():
    error = model.phase_step(step_params(), 90e-12, 20e-12, 70, 200, seed=2)
    final = error[-40:]
    assert abs(np.mean(final) - 50e-12) < 3 * LSB_PHASE
    assert np.ptp(final) <= 3 * LSB_PHASE


def test_filter_state_of_the_preset_changes_nothing():
    params = step_params(preset_int=128, preset_frac=64)
    loaded = model.phase_step(params, 90e-12, 20e-12, 70, 120, seed=2)
    state = (128, (128 << model.FRACTION_BITS) | (64 << model.PRESET_SHIFT), 0)
    assert np.array_equal(model.phase_step(params, 90e-12, 20e-12, 70, 120, seed=2, filter_state=state), loaded)


def test_filter_state_sets_code_integral_and_dither():
    """Half an LSB of dither already in the accumulator brings a carry sooner, so the phase
    moves one LSB at a different cycle; a code one LSB lower in the first cycle moves every
    later edge by one LSB of phase."""
    params = step_params(preset_int=128, preset_frac=64)
    integral = (128 << model.FRACTION_BITS) | (64 << model.PRESET_SHIFT)
    base = model.phase_step(params, 400e-12, 0.0, 20, 20, seed=1, filter_state=(128, integral, 0))
    dithered = model.phase_step(params, 400e-12, 0.0, 20, 20, seed=1,
                                filter_state=(128, integral, 1 << (model.FRACTION_BITS - 1)))
    assert not np.array_equal(base, dithered)
    assert np.max(np.abs(base - dithered)) == pytest.approx(LSB_PHASE, rel=0.05)
    lower = model.phase_step(params, 400e-12, 0.0, 20, 20, seed=1, filter_state=(127, integral, 0))
    assert np.allclose(lower[1:] - base[1:], -LSB_PHASE, rtol=0.05)


@pytest.mark.parametrize("state", [(256, 0, 0), (128, model.TOP + 1, 0), (128, 0, 1 << model.FRACTION_BITS),
                                   (-1, 0, 0)])
def test_filter_state_outside_the_filter_fails(state):
    with pytest.raises(ModelError, match="filter state"):
        model.phase_step(step_params(), 90e-12, 20e-12, 70, 120, seed=2, filter_state=state)


def test_wrong_sign_loop_runs_away():
    # a table whose frequency rises with code has the loop's sign wrong and is refused
    codes = np.array([96.0, 160.0])
    params = step_params(f_code_hz=(codes, F_LOCK * (1 + LSB * (codes - 128))))
    with pytest.raises(ModelError, match="fall"):
        model.phase_step(params, 70e-12, 20e-12, 70, 200, seed=1)


def test_same_seed_same_answer_with_aperture():
    params = step_params(sampler_aperture_s=10e-12)
    first = model.phase_step(params, 70e-12, 20e-12, 70, 200, seed=5)
    second = model.phase_step(params, 70e-12, 20e-12, 70, 200, seed=5)
    other = model.phase_step(params, 70e-12, 20e-12, 70, 200, seed=6)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_constant_decisions_with_a_mantissa():
    # as above, with Kp 5/128 and Ki 5/16384 in place of 1/8 and 1/1024, over 400 cycles that
    # take 200 ps of the 400
    cycles = 400
    error = model.phase_step(step_params(kp_shift=9, ki_shift=9, mantissa=1), 400e-12, 0.0, cycles, cycles, seed=1)
    kp, ki = model.kp_lsb(9, 1), model.ki_lsb(9, 1)
    assert (kp, ki) == (5 / 128, 5 / 16384)
    expected = 400e-12 - LSB_PHASE * np.sum([kp + ki * (k + 1) for k in range(cycles - 2)])
    assert abs(error[-1] - expected) <= 1.01 * LSB_PHASE
    # a mantissa of 1 in place of 5/4 falls short by more than the dither's one LSB
    plain = model.phase_step(step_params(kp_shift=9, ki_shift=9), 400e-12, 0.0, cycles, cycles, seed=1)
    assert plain[-1] - error[-1] > 1.01 * LSB_PHASE


@pytest.mark.parametrize("changes", [
    {"lsb": -5e-4},
    {"lsb": 2e-3},
    {"ratio": 9},
    {"kp_shift": 1.5},
    {"kp_shift": 16},
    {"mantissa": 4},
    {"mantissa": 0.5},
    {"preset_int": 256},
    {"t_ref": float("nan")},
    {"sampler_offset_s": "50p"},
    {"f_code_hz": ([128.0], [800e6])},
    {"f_code_hz": ([128.0, 128.0], [800e6, 799e6])},
    {"f_code_hz": None},
    {"kp": 7},
])
def test_garbled_params_fail(changes):
    with pytest.raises(ModelError):
        model.phase_step(step_params(**changes), 70e-12, 20e-12, 70, 200, seed=1)


def test_missing_param_fails():
    params = step_params()
    del params["divider_delay_s"]
    with pytest.raises(ModelError, match="missing"):
        model.phase_step(params, 70e-12, 20e-12, 70, 200, seed=1)


# RING NOISE
def test_white_fm_jitter_grows_with_time():
    noise = model.ring_noise_from_dbc(-94, None, 1e6, 800e6)
    # -94 dBc/Hz at 1 MHz from 800 MHz is 2.5 ps a reference cycle
    assert math.sqrt(noise["white_c_s"] * T_REF) == pytest.approx(2.49e-12, rel=0.01)
    rng = np.random.default_rng(1)
    ring = model.EdgeModel(0.0, 0.0, 0.0, rng, ring_noise=noise)
    ring.ring_running = True
    ends = []
    for _ in range(400):
        ring.phase, ring.time = 0.0, 0.0
        for k in range(16):
            ring.advance((k + 1) * T_REF, F_LOCK)
        ends.append(ring.phase / F_LOCK - 16 * T_REF)
    assert np.std(ends) == pytest.approx(4 * 2.49e-12, rel=0.15)


def test_flicker_source_has_one_over_f_psd():
    h = 1e-12
    rng = np.random.default_rng(2)
    source = model.FlickerSource(h, rng)
    samples = np.array([source.next() for _ in range(1 << 17)])
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples)))) ** 2
    frequency = np.fft.rfftfreq(len(samples), T_REF)
    # one-sided PSD with the Hann window's power
    psd = 2 * spectrum * T_REF / np.sum(np.hanning(len(samples)) ** 2)
    for f_centre in (1e5, 1e6, 3e6):
        near = (frequency > f_centre / 1.5) & (frequency < f_centre * 1.5)
        assert np.mean(psd[near] * frequency[near]) == pytest.approx(h, rel=0.3)


# FITTING OF THE BLOCK RUNS
from riedge import model_bench  # noqa: E402
from riedge.model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests/cases"


def synthetic_fit():
    fit = json.loads((CASES / "model_fit_synthetic.json").read_text())
    fit["divider_cycles"] = {int(ratio): tuple(cycles) for ratio, cycles in fit["divider_cycles"].items()}
    return fit


def square_wave(edges_up, edges_down, t_stop, step=5e-12, vdd=1.8):
    """A clean logic waveform with 20 ps ramps at the given rising and falling times."""
    time = np.arange(0.0, t_stop, step)
    level = np.zeros_like(time)
    for up in edges_up:
        level += np.clip((time - up) / 20e-12 + 0.5, 0, 1)
    for down in edges_down:
        level -= np.clip((time - down) / 20e-12 + 0.5, 0, 1)
    return time, vdd * level


def swapped_bits(band):
    bit3, bit4 = (band >> 3) & 1, (band >> 4) & 1
    return band & 0b00111 | bit3 << 4 | bit4 << 3


def test_band_table_in_order_passes():
    band_hz = np.array(synthetic_fit()["band_hz"])
    check = model_bench.fit_band_table(band_hz)
    assert check["rising"] == []
    # frequency goes as 1/(1 + 0.05 band), so the step shrinks to 0.05/2.5 at the top
    assert check["step_min_pct"] == pytest.approx(2.0, rel=1e-6)
    assert check["step_max_pct"] == pytest.approx(5.0, rel=1e-6)


def test_band_table_with_swapped_bits_is_caught():
    band_hz = np.array(synthetic_fit()["band_hz"])
    swapped = band_hz[[swapped_bits(band) for band in range(32)]]
    check = model_bench.fit_band_table(swapped)
    assert check["rising"] == [16]
    assert check["step_min_pct"] < 0


@pytest.mark.parametrize("table", [np.full(31, 8e8), np.array([8e8] * 31 + [float("nan")]), np.zeros(32)])
def test_garbled_band_table_fails(table):
    with pytest.raises(BenchError):
        model_bench.fit_band_table(table)


def test_fine_slope_known_answer():
    slope = 0.625e-15
    frequencies = {code: 1 / (1.25e-9 + slope * (code - 128)) for code in (0, 64, 128, 192, 255)}
    fitted, residual = model_bench.fit_fine(frequencies)
    assert fitted == pytest.approx(slope, rel=1e-6)
    assert residual < 1e-3


def test_fine_slope_with_the_wrong_sign_fails():
    frequencies = {code: 1 / (1.25e-9 - 0.6e-15 * (code - 128)) for code in (0, 64, 128, 192, 255)}
    with pytest.raises(BenchError, match="does not grow"):
        model_bench.fit_fine(frequencies)


def test_sampler_threshold_known_answer():
    offsets = np.arange(0, 200e-12, 5e-12)
    decisions = (offsets < 92e-12).astype(int)
    threshold, aperture = model_bench.sampler_threshold(offsets[::-1], decisions[::-1])
    assert threshold == pytest.approx(92.5e-12, abs=0.01e-12)
    assert aperture == pytest.approx(5e-12)


def test_sampler_decision_out_of_order_fails():
    # the fine sweep's last point, 9 ps past the threshold, decided early by a coarse step
    offsets = np.arange(70e-12, 98e-12, 1e-12)
    decisions = (offsets < 88.5e-12).astype(int)
    decisions[-1] = 1
    for order in (slice(None), slice(None, None, -1)):
        with pytest.raises(BenchError, match="out of order"):
            model_bench.sampler_threshold(offsets[order], decisions[order])
    decisions[-1] = 0
    decisions[np.isclose(offsets, 80e-12, rtol=0, atol=1e-15)] = 0
    with pytest.raises(BenchError, match="out of order"):
        model_bench.sampler_threshold(offsets, decisions)


@pytest.mark.parametrize("offsets, decisions", [
    (np.array([0.0, np.nan, 2e-12]), np.array([1, 1, 0])),
    (np.array([0.0, 1e-12, 2e-12]), np.array([1, 2, 0])),
    (np.array([0.0, 1e-12, 2e-12]), np.array([1, 0])),
    (np.array([0.0]), np.array([1])),
    (np.zeros((2, 2)), np.ones((2, 2), int)),
])
def test_garbled_sampler_sweep_fails(offsets, decisions):
    with pytest.raises(BenchError):
        model_bench.sampler_threshold(offsets, decisions)
    fine = np.arange(0, 20e-12, 1e-12)
    with pytest.raises(BenchError):
        model_bench.fine_threshold(offsets, decisions, fine, (fine < 9.5e-12).astype(int))


@pytest.mark.parametrize("decisions", [np.ones(40, int), np.zeros(40, int),
                                       (np.arange(0, 200e-12, 5e-12) > 92e-12).astype(int)])
def test_sampler_one_sided_or_swapped_fails(decisions):
    with pytest.raises(BenchError):
        model_bench.sampler_threshold(np.arange(0, 200e-12, 5e-12), decisions)


def divider_waves(ratio, first, high, delay, period=1.25e-9, release=3.1e-9, t_stop=60e-9):
    ring_up = np.arange(period, t_stop - period, period)
    time, p0 = square_wave(ring_up, ring_up + period / 2, t_stop)
    after = ring_up[ring_up > release]
    div_up = after[first - 1::ratio] + delay
    div_down = after[first - 1 + high::ratio] + delay
    _, div = square_wave(div_up, div_down[:len(div_up)], t_stop)
    _, rstb = square_wave([release], [], t_stop)
    return time, {"clk": p0, "div": div, "rstb": rstb}


@pytest.mark.parametrize("ratio,first,high", [(8, 4, 4), (7, 4, 3), (6, 3, 3)])
def test_divider_known_answer(ratio, first, high):
    time, signals = divider_waves(ratio, first, high, 160e-12)
    figures = model_bench.divider_figures(time, signals, 1.8, (2e-9, 60e-9), ratio, "test")
    assert figures == {"first": first, "high": high, "delay": pytest.approx(160e-12, abs=1e-12)}


def test_divider_miscount_fails():
    time, signals = divider_waves(7, 4, 3, 160e-12)
    with pytest.raises(BenchError, match="counted"):
        model_bench.divider_figures(time, signals, 1.8, (2e-9, 60e-9), 8, "test")


def test_ring_frequency_known_answer():
    period = 1.3e-9
    up = np.arange(1e-9, 20e-9, period)
    time, p0 = square_wave(up, up + period / 2, 20e-9)
    assert model_bench.ring_frequency(time, {"p0": p0}, 1.8, (5e-9, 15e-9), "test") == pytest.approx(1 / period)
    with pytest.raises(BenchError, match="fewer than two"):
        model_bench.ring_frequency(time, {"p0": p0}, 1.8, (5e-9, 6e-9), "test")


@pytest.mark.parametrize("period", [1.3e-9, 2.6e-9])
def test_walk_scale_known_answer(period):
    up = np.arange(0.3e-9, model_bench.SPEED_RUN, period)
    time, p0 = square_wave(up, up + period / 2, model_bench.SPEED_RUN)
    scale = model_bench.walk_scale(time, {"p0": p0}, 1.8)
    assert scale == pytest.approx(period / model_bench.tt_band_period(model_bench.START_BAND), rel=1e-3)


def test_walk_scale_without_a_running_ring_fails():
    up = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    time, p0 = square_wave(up, up + 0.5e-9, model_bench.SPEED_RUN)
    with pytest.raises(BenchError, match="fewer than two"):
        model_bench.walk_scale(time, {"p0": p0}, 1.8)
    time = np.linspace(0, model_bench.SPEED_RUN, 600)
    with pytest.raises(BenchError, match="speed run"):
        model_bench.walk_scale(time, {"p0": np.full(time.size, np.nan)}, 1.8)


def test_band_hold_follows_the_scale_up_to_its_cap():
    fast, slow = model_bench.band_period_estimate(4, 0.7), model_bench.band_period_estimate(4, 1.4)
    assert fast == pytest.approx(model_bench.HOLD_MARGIN * 0.7 * (0.9e-9 + 4 * 62e-12))
    assert slow == pytest.approx(model_bench.HOLD_MOST * (0.9e-9 + 4 * 62e-12))
    segments, windows, back, stop = model_bench.band_walk(1.8, 0.7)
    assert len(windows) == model.BANDS
    periods = [model_bench.RETURN_PERIODS] + [2] * (model.BANDS - 1)
    assert all(b - a == pytest.approx(count * model_bench.band_period_estimate(band, 0.7))
               for band, ((a, b), count) in enumerate(zip(windows, periods)))
    assert back[1] - back[0] == pytest.approx(windows[0][1] - windows[0][0])
    assert back[0] > windows[-1][1] and stop == back[1]
    assert stop < model_bench.band_walk(1.8, 1.4)[3]


def test_truncated_or_missing_ngspice_output_fails(tmp_path):
    names = ["p0", "div_clk"]
    path = tmp_path / "run.txt"
    rows = "\n".join(f"{t:.6e} 0.0 0.0" for t in np.arange(0, 5e-9, 1e-11))
    path.write_text("time v(p0) v(div_clk)\n" + rows + "\n")
    model_bench.load(path, names, 4.9e-9)
    with pytest.raises(BenchError, match="stops"):
        model_bench.load(path, names, 10e-9)
    with pytest.raises(BenchError):
        model_bench.load(tmp_path / "missing.txt", names, 1e-9)
    path.write_text("time v(p0) v(div_clk)\n" + rows.replace("0.0 0.0", "0.0 x", 1) + "\n")
    with pytest.raises(BenchError):
        model_bench.load(path, names, 4.9e-9)


# DRIFT
def test_lock_point_picks_the_band_nearest_the_centre():
    fit = synthetic_fit()
    table = model.BandTable(fit["band_hz"], fit["period_per_lsb_s"], 1.8, 25)
    band, code = model.lock_point(table, 800e6)
    assert band == 5 and code == pytest.approx(128, abs=0.01)
    band, code = model.lock_point(table, 780e6)
    assert band == 6
    assert code == pytest.approx(128 + (1 / 780e6 - 1 / 769.23e6) / fit["period_per_lsb_s"], abs=0.1)


def test_ramp_peak_rate_and_ends():
    along, duration = model.ramp([0.0, 10.0, -5.0], 2.0)
    assert duration == pytest.approx(math.pi / 2 * 25 / 2)
    times = np.linspace(0, duration, 20001)
    values = np.array([along(t) for t in times])
    assert values[0] == 0.0 and values[-1] == pytest.approx(-5.0)
    assert values.max() == pytest.approx(10.0, abs=1e-6)
    assert np.max(np.abs(np.diff(values) / np.diff(times))) == pytest.approx(2.0, rel=1e-3)


def test_hop_when_a_whole_window_sits_high():
    tracker = model.HopMirror(band=5, preset=230.0, first_step_lsb=74)
    for _ in range(model.WINDOW_CYCLES):
        tracker.clock(1)
    assert tracker.band == 5 and tracker.loop.fine_code >= 230

    # band and fine code move together on the next edge, as the sequencer loads the filter
    tracker.clock(1)
    assert tracker.band == 6 and len(tracker.hops) == 1
    assert tracker.loop.value == pytest.approx(230.0 + 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"]) - 74, abs=0.005)
    assert tracker.loop.fine_code == 156
    assert tracker.gains() == (0, 0, 0)


def test_hop_down_raises_the_integral_by_the_first_step():
    tracker = model.HopMirror(band=5, preset=20.0, first_step_lsb=66.5)
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(0)
    assert tracker.band == 4
    assert tracker.loop.value == pytest.approx(20.0 - 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"]) + 66.5, abs=0.005)


def test_no_hop_inside_the_middle_or_outside_fine_gear():
    tracker = model.HopMirror(band=5, preset=200.0, first_step_lsb=74)
    for _ in range(3 * model.WINDOW_CYCLES):
        tracker.clock(0)
    assert tracker.hops == []
    low = model.HopMirror(band=5, preset=20.0, first_step_lsb=74)
    for _ in range(model.WINDOW_CYCLES + 1):
        low.clock(0)
    assert low.band == 4
    for _ in range(model.WINDOW_CYCLES):
        low.clock(0)
    assert low.band == 4, "a second hop must wait for fine gear"


def settle_after_hop(tracker, integral_lsb):
    """Fine gear back and one whole window inside the middle at integral_lsb."""
    while not tracker.fine_gear():
        tracker.clock(0)
    tracker.loop.integral = int(integral_lsb * (1 << model.FRACTION_BITS))
    for _ in range(2 * model.WINDOW_CYCLES):
        tracker.clock(tracker.cycle % 2)


def test_measured_change_replaces_the_first_step():
    tracker = model.HopMirror(band=5, preset=230.0, first_step_lsb=74)
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(1)
    assert tracker.unresolved
    settle_after_hop(tracker, 230.0 + 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"]) - 80)
    assert not tracker.unresolved
    assert tracker.step_lsb == pytest.approx(80, abs=0.05)


def test_a_measured_change_far_from_the_first_step_is_not_taken():
    for settled in (230.0 - 30, 230.0 - 120):
        tracker = model.HopMirror(band=5, preset=230.0, first_step_lsb=74)
        for _ in range(model.WINDOW_CYCLES + 1):
            tracker.clock(1)
        settle_after_hop(tracker, settled)
        assert not tracker.unresolved and tracker.step_lsb == 74


def test_first_step_takes_the_carry_excess():
    tracker = model.HopMirror(band=5, preset=128.0)
    steps = {lower: tracker.first_step_at(lower) / 256 for lower in (6, 7, 8, 14, 15, 16, 23, 24)}
    assert steps == {6: 72, 7: 88, 8: 72, 14: 72, 15: 90, 16: 72, 23: 88, 24: 72}


@pytest.mark.parametrize("band, preset, band_after, moved", [
    (15, 230.0, 16, -90), (16, 20.0, 15, 90), (8, 20.0, 7, 88), (9, 20.0, 8, 72)])
def test_first_hop_across_each_kind_of_boundary(band, preset, band_after, moved):
    tracker = model.HopMirror(band=band, preset=preset)
    early = int(preset > 128)
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(early)
    drift = (1 if early else -1) * 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"])
    assert tracker.band == band_after
    assert tracker.loop.value == pytest.approx(preset + drift + moved, abs=0.01)


def test_measured_step_stays_with_its_boundary():
    reach = 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"])
    tracker = model.HopMirror(band=14, preset=230.0)
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(1)
    assert tracker.hops[-1][3] and tracker.gains() == (0, 0, 0)
    settle_after_hop(tracker, 230.0 + reach - 66)
    assert tracker.table == {14: pytest.approx(66 * 256, abs=13)}

    # the next boundary up is a first hop at its own design step, not the 66 just measured
    tracker.loop.integral = 230 << model.FRACTION_BITS
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(1)
    assert tracker.band == 16 and tracker.hops[-1][3]
    assert tracker.loop.value == pytest.approx(230.0 + reach - 90, abs=0.05)


def test_hop_back_takes_the_measured_step_and_the_reentry_gear():
    reach = 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"])
    tracker = model.HopMirror(band=10, preset=230.0)
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(1)
    settle_after_hop(tracker, 230.0 + reach - 66)
    tracker.loop.integral = 20 << model.FRACTION_BITS
    while len(tracker.hops) < 2:
        tracker.clock(0)
    tracker.clock(0)
    assert tracker.band == 10 and not tracker.hops[-1][3]
    assert tracker.loop.value == pytest.approx(20.0 - reach + tracker.table[10] / 256, abs=0.05)
    assert tracker.gains() == (model.REENTRY_STEP, model.REENTRY_STEP, 0)

    # the re-entry hold, then one halving of Kp and Ki every 64 cycles down to fine gear
    elapsed = 0
    while tracker.gains() == (model.REENTRY_STEP, model.REENTRY_STEP, 0):
        tracker.clock(tracker.cycle % 2)
        elapsed += 1
    # the schedule spends its own 64 cycles at the re-entry step before the first halving
    assert elapsed == model.REENTRY_CYCLES + model.SHIFT_CYCLES - 1
    assert tracker.gains() == (model.REENTRY_STEP + 1, model.REENTRY_STEP + 1, 0)
    while len(tracker.returns) < len(tracker.hops):
        tracker.clock(tracker.cycle % 2)
    assert tracker.returns[-1] - tracker.hops[-1][0] == model.REENTRY_CYCLES + model.SHIFT_CYCLES * (
        max(model.FINE_GAINS["kp_shift"], model.FINE_GAINS["ki_shift"]) - model.REENTRY_STEP)


def test_no_step_is_kept_beyond_the_table():
    tracker = model.HopMirror(band=12, preset=230.0)
    tracker.base = 10
    for _ in range(model.WINDOW_CYCLES + 1):
        tracker.clock(1)
    settle_after_hop(tracker, 230.0 + 64 * model.ki_lsb(model.FINE_GAINS["ki_shift"], model.FINE_GAINS["mantissa"]) - 70)
    assert not tracker.unresolved and tracker.table == {}


def test_hop_deviation_is_the_largest_distance_from_the_mean_before():
    errors = np.zeros(1000)
    errors[100:164] = 10e-12                     # the window before the hop sits at 10 ps
    errors[164:600] = np.linspace(10e-12, -30e-12, 436)
    errors[400] = 52e-12                         # the largest distance, above the mean
    assert model.hop_deviations(errors, [164], [300], before=64, margin=256) == [pytest.approx(42e-12)]
    # the part past fine gear's return and the margin is not judged
    assert model.hop_deviations(errors, [164], [300], before=64, margin=50) == [pytest.approx(40e-12 * 186 / 435, rel=0.02)]


def test_hop_deviation_takes_each_hop_and_a_lost_phase_is_infinite():
    errors = np.zeros(3000)
    errors[600:700] = 20e-12
    errors[1500:1600] = -35e-12
    errors[650] = np.nan                         # one edge counted in the next cycle
    errors[2050:2200] = np.nan
    deviations = model.hop_deviations(errors, [500, 1400, 2000], [800, 1700, 2300], before=64, margin=100)
    assert deviations[:2] == [pytest.approx(20e-12), pytest.approx(35e-12)]
    assert deviations[2] == math.inf


@pytest.mark.parametrize("hops, returns, length", [([500], [], 3000), ([30], [300], 3000), ([0], [300], 3000), ([500], [2990], 3000),
                                                   ([500], [400], 3000)])
def test_hop_deviation_refuses_a_record_that_does_not_hold_the_hop(hops, returns, length):
    with pytest.raises(model.ModelError):
        model.hop_deviations(np.zeros(length), hops, returns, margin=100)


def test_drift_run_holds_a_slow_ramp():
    fit = synthetic_fit()
    result = model.drift_run(fit, 8, "temperature", 0.5 * model.fine_reach_lsb_per_s(), seed=1, course=[25.0, 45.0])
    assert result["hops"] == 0 and result["slips"] == 0
    assert np.nanmax(np.abs(result["errors"] - result["offset"])) < 400e-12


@pytest.mark.parametrize("first_step_lsb, hit_range", [(None, (50e-12, 400e-12)), (108, (1e-9, 20e-9))])
def test_one_hop_hit_follows_the_first_step_error(first_step_lsb, hit_range):
    # band 4 locks 800 MHz at fine 208, so the first window hops to band 5 across an
    # ordinary boundary of 80 LSB: 72 LSB is 8 off, 108 LSB is 28 off and beyond Kp
    fit = synthetic_fit()
    result = model.drift_run(fit, 8, "supply", 80e3, seed=1, course=[1.8, 1.8], first_step_lsb=first_step_lsb,
                             start=(4, 208.0))
    assert result["hops"] == 1 and result["bands"] == [5]
    assert hit_range[0] < result["worst_hop_ps"] * 1e-12 < hit_range[1]
    assert result["lag_before_worst_hop_ps"] < 100
    if first_step_lsb is None:
        assert result["slips"] == 0


def test_drift_run_counts_slips_beyond_the_reach():
    # five times the fine gear's reach of about 98 LSB a millisecond must slip
    fit = synthetic_fit()
    result = model.drift_run(fit, 8, "temperature", 500e3, seed=1, course=[25.0, 45.0])
    assert result["slips"] > 0


def synthetic_sweeps(threshold, delay=21e-12, wobble=0.0, order=slice(None)):
    """Coarse and fine sweeps of a noiseless latch with a known threshold at the pins, where
    the pins sit delay after the nominal offsets and the coarse pins wobble by up to wobble."""
    coarse = model_bench.COARSE_OFFSETS + delay + wobble * np.sin(np.arange(len(model_bench.COARSE_OFFSETS)))
    coarse_decisions = (coarse < threshold).astype(int)
    centre, _ = model_bench.sampler_threshold(coarse, coarse_decisions)
    fine = model_bench.fine_sweep(model_bench.COARSE_OFFSETS, coarse, centre) + delay
    return coarse[order], coarse_decisions[order], fine[order], (fine < threshold).astype(int)[order]


@pytest.mark.parametrize("threshold", [91.45e-12, 97.6e-12, 85.1e-12, 110e-12])
@pytest.mark.parametrize("wobble", [0.0, 2e-12])
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_sampler_threshold_and_aperture_known_answer(threshold, wobble, order):
    found, aperture = model_bench.fine_threshold(*synthetic_sweeps(threshold, wobble=wobble, order=order))
    assert abs(found - threshold) <= model_bench.FINE_STEP / 2 + 1e-16
    assert aperture == pytest.approx(model_bench.FINE_STEP, abs=1e-16)


def recorded_sweep(name):
    case = json.loads((ROOT / "tests/cases/sampler_sweeps_tt.json").read_text())[name]
    return (np.array(case["coarse_ps"]) * 1e-12, np.array(case["coarse_decisions"]),
            np.array(case["fine_ps"]) * 1e-12, np.array(case["fine_decisions"]))


def test_recorded_tt_sweeps_at_5_and_50_ps():
    # the tt sweeps of the model bench at a 5 ps and a 50 ps step
    threshold, aperture = model_bench.fine_threshold(*recorded_sweep("step_5ps"))
    assert threshold == pytest.approx(91.962e-12, abs=0.002e-12)
    assert aperture == pytest.approx(1.001e-12, abs=0.002e-12)
    with pytest.raises(BenchError, match="out of order"):
        model_bench.fine_threshold(*recorded_sweep("step_50ps"))


def test_fine_sweep_near_its_end_or_with_a_hole_fails():
    coarse = np.arange(-400e-12, 601e-12, 25e-12)
    decisions = (coarse < 91e-12).astype(int)
    fine = np.arange(70e-12, 93e-12, 1e-12)
    with pytest.raises(BenchError, match="points below"):
        model_bench.fine_threshold(coarse, decisions, fine, (fine < 91e-12).astype(int))
    fine = np.arange(75e-12, 106e-12, 1e-12)
    holed = fine[(fine < 88.5e-12) | (fine > 91.5e-12)]
    with pytest.raises(BenchError, match="bracketed"):
        model_bench.fine_threshold(coarse, decisions, holed, (holed < 90e-12).astype(int))


def latch_waves(constant, step, early_first=True, vdd=1.8):
    """Reference edges and latch outputs of a two-point sweep: the first point decides early
    and the second late, and their outputs part as exp(t / constant) from 200 ps after the
    reference edge, sampled every step."""
    time = np.arange(0.0, model_bench.sampler_stop([0, 0]), step)
    ref = np.zeros_like(time)
    o1, o2 = np.zeros_like(time), np.zeros_like(time)
    for k, sign in enumerate((1, -1) if early_first else (-1, 1)):
        edge = model_bench.SAMPLER_WAIT + k * model_bench.REF_PERIOD
        ref = np.maximum(ref, np.clip((time - edge) / 150e-12, 0, 1) * vdd
                         * (time < edge + model_bench.REF_PERIOD / 2))
        after = (time >= edge) & (time < edge + model_bench.REF_PERIOD)
        half = 1e-3 * np.exp(np.clip((time[after] - edge - 200e-12) / constant, None, 10))
        o1[after] = np.clip(0.5 + sign * half, 0, vdd)
        o2[after] = np.clip(0.5 - sign * half, 0, vdd)
    return time, {"ref_in": ref, "xsamp.o1": o1, "xsamp.o2": o2}


@pytest.mark.parametrize("early_first", [True, False])
def test_regeneration_time_known_answer(early_first):
    time, signals = latch_waves(20e-12, 0.5e-12, early_first)
    offsets = np.array([90e-12, 91e-12]) if early_first else np.array([91e-12, 90e-12])
    constant, points = model_bench.regeneration_time(time, signals, 1.8, offsets, np.array([1, 0]) if early_first
                                                     else np.array([0, 1]))
    assert constant == pytest.approx(20e-12, rel=0.02)
    # 10 mV to 300 mV of parting is ln(30) time constants
    assert points == pytest.approx(20e-12 * math.log(30) / 0.5e-12, abs=2)
    model_bench.check_regeneration(constant, points, step=constant / 5)


def test_regeneration_check_refuses_a_coarse_step():
    with pytest.raises(BenchError, match="does not resolve"):
        model_bench.check_regeneration(20e-12, 100, step=6e-12)
    with pytest.raises(BenchError, match="does not resolve"):
        model_bench.check_regeneration(20e-12, model_bench.REGENERATION_POINTS - 1, step=1e-12)
    time, signals = latch_waves(20e-12, 20e-12)
    constant, points = model_bench.regeneration_time(time, signals, 1.8, np.array([90e-12, 91e-12]),
                                                     np.array([1, 0]))
    with pytest.raises(BenchError, match="does not resolve"):
        model_bench.check_regeneration(constant, points, step=1e-12)
    with pytest.raises(BenchError):
        model_bench.check_regeneration(-20e-12, 100)


def test_latch_outputs_that_never_part_fail():
    time, signals = latch_waves(20e-12, 1e-12)
    signals["xsamp.o2"] = signals["xsamp.o1"]
    with pytest.raises(BenchError, match="never part"):
        model_bench.regeneration_time(time, signals, 1.8, np.array([90e-12, 91e-12]), np.array([1, 0]))
    with pytest.raises(BenchError):
        model_bench.regeneration_time(time, signals, 1.8, np.array([90e-12, 91e-12]), np.array([1, 1]))


def test_sampler_deck_runs_at_the_sampler_step_and_probes_the_latch(tmp_path):
    setup = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "kit_cells": tmp_path / "k.spice",
             "vdd": 1.8}
    text = model_bench.sampler_deck(setup, np.array([0.0, 10e-12]), "sweep.txt")
    step = f"{model_bench.SAMPLER_STEP:.3e}"
    assert f"tran {step} {model_bench.sampler_stop([0, 0]):.6e} 0 {step}" in text
    assert "v(xsamp.o1) v(xsamp.o2)" in text


def test_ramp_skips_a_leg_of_no_length():
    along, duration = model.ramp([1.89, 1.89, 1.71], 0.1)
    assert duration == pytest.approx(math.pi / 2 * 0.18 / 0.1)
    assert along(0.0) == pytest.approx(1.89) and along(duration) == pytest.approx(1.71)


def test_drift_plot_draws_a_long_slipping_ramp(tmp_path):
    from riedge import model_bench
    cycles = 1_800_000
    result = {"errors": (np.arange(cycles) * 0.37e-9) % 10e-9 - 5e-9, "offset": 0.0,
              "integral": np.linspace(0, 255, cycles), "hop_cycles": [1000, 5000]}
    model_bench.plot_drift(tmp_path / "drift.png", result, "slipping ramp")
    assert (tmp_path / "drift.png").stat().st_size > 1000


def test_worst_hop_deviation_splits_first_and_measured_hops():
    runs = [{"deviations_ps": [210.0, 31.0], "first": [True, False]},
            {"deviations_ps": [44.0, 180.0], "first": [False, True]}]
    assert model_bench.worst_hop_deviation(runs, first=False) == 44.0
    assert model_bench.worst_hop_deviation(runs, first=True) == 210.0
    assert model_bench.worst_hop_deviation(runs[::-1], first=False) == 44.0
    assert model_bench.worst_hop_deviation(runs[::-1], first=True) == 210.0


def test_worst_hop_deviation_with_no_measured_hop_is_nan_and_a_slip_is_kept():
    first_only = [{"deviations_ps": [210.0], "first": [True]}]
    assert math.isnan(model_bench.worst_hop_deviation(first_only, first=False))
    slipped = [{"deviations_ps": [math.inf, 30.0], "first": [False, False]}]
    assert model_bench.worst_hop_deviation(slipped, first=False) == math.inf


@pytest.mark.parametrize("run", [{"deviations_ps": [30.0], "first": [False, True]},
                                 {"deviations_ps": [math.nan], "first": [False]}])
def test_worst_hop_deviation_refuses_a_garbled_run(run):
    with pytest.raises(BenchError):
        model_bench.worst_hop_deviation([run], first=False)


def test_fine_sweep_is_centred_on_the_coarse_threshold():
    nominal = np.arange(-50e-12, 51e-12, 25e-12)
    measured = nominal + 3e-12
    sweep = model_bench.fine_sweep(nominal, measured, 15.5e-12)
    # the measured threshold 15.5 ps is nominal 12.5 ps, half way between two coarse points
    assert sweep[len(sweep) // 2] == pytest.approx(12.5e-12)
    assert sweep[0] == pytest.approx(12.5e-12 - model_bench.FINE_SPAN)
    assert sweep[-1] == pytest.approx(12.5e-12 + model_bench.FINE_SPAN)


def test_a_fine_sweep_that_missed_the_threshold_fails():
    coarse = np.arange(-50e-12, 51e-12, 25e-12)
    decisions = (coarse < 10e-12).astype(int)
    fine = np.arange(0.5e-12, 10e-12, 1e-12)
    with pytest.raises(model_bench.BenchError, match="missed"):
        model_bench.fine_threshold(coarse, decisions, fine, np.ones(len(fine), dtype=int))
    fine = np.arange(0.5e-12, 25e-12, 1e-12)
    threshold, aperture = model_bench.fine_threshold(coarse, decisions, fine, (fine < 12e-12).astype(int))
    assert threshold == pytest.approx(12e-12) and aperture == pytest.approx(1e-12)
