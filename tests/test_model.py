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
    for _ in range(20):
        loop.clock(0, kp_shift=0, ki_shift=0)
    assert loop.integral == 0 and loop.at_rail and loop.fine_code == 0
    loop.clock(0, load=True, preset_int=255, preset_frac=255)
    assert loop.integral == model.TOP
    loop.clock(1, kp_shift=0, ki_shift=0)
    assert loop.fine_code == 255 and loop.at_rail


def random_stimulus(rng, cycles):
    rows = []
    kp, ki = 0, 0
    for cycle in range(cycles):
        if cycle % 97 == 0:
            kp, ki = int(rng.integers(8)), int(rng.integers(8))
        load = int(rng.random() < 0.01)
        run = int(rng.random() > 0.02)
        hold = int(rng.random() < 0.05)
        # long one-sided stretches reach both rails
        bias = 0.9 if (cycle // 400) % 2 else 0.1
        early = int(rng.random() < bias)
        rows.append((early, run, hold, kp, ki, load, int(rng.integers(256)), int(rng.integers(256))))
    return rows


def mirror_outputs(rows):
    loop = model.LoopFilter()
    outputs = []
    for early, run, hold, kp, ki, load, preset_int, preset_frac in rows:
        code = loop.clock(early, run=run, hold=hold, kp_shift=kp, ki_shift=ki, load=load,
                          preset_int=preset_int, preset_frac=preset_frac)
        therm = (1 << (code >> 4)) - 1
        outputs.append((loop.integral, code, therm, code & 15, int(loop.at_rail)))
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
    codes = [row[1] for row in mirror]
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


@pytest.mark.parametrize("changes", [
    {"lsb": -5e-4},
    {"lsb": 2e-3},
    {"ratio": 9},
    {"kp_shift": 1.5},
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
