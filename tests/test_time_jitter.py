import json
import math

import numpy as np
import pytest

from riedge import fine_gains, model, noise, time_jitter
from riedge.time_jitter import TimeJitterError

SHORT = {"cycles": 1 << 13, "settle": 1 << 12, "segment": 1 << 12}


def ring(c=9.4e-18, h=7.2e-11, sampler=3e-14, lsb=6e-4):
    frequency = np.logspace(3, 9, 13)
    return {"c": c, "g": h / frequency, "frequency": frequency, "lsb": lsb, "sampler_sigma": sampler,
            "f0": 800e6, "divider_clock": {"sigma": 7e-14, "flicker": 1e-40 / frequency, "frequency": frequency}}


def fine(shift, mantissa):
    return {"kp_shift": shift, "ki_shift": shift, "mantissa": mantissa}


# FILTER

def test_vectorised_filter_equals_loop_filter_bit_for_bit():
    gains = [(9, 9, 1), (7, 7, 0), (0, 0, 3), (10, 10, 2), (4, 9, 0)]
    starts = [128 << model.FRACTION_BITS, 3 << model.FRACTION_BITS, model.TOP - 5000, 77 << model.FRACTION_BITS, 0]
    filters = []
    for start in starts:
        loop = model.LoopFilter()
        loop.integral = start
        filters.append(loop)
    units = [model.gain_units(*gain) for gain in gains]
    kp = np.array([unit[0] for unit in units])
    ki = np.array([unit[1] for unit in units])
    integral = np.array(starts, dtype=np.int64)
    dither = np.zeros(len(gains), dtype=np.int64)
    rng = np.random.default_rng(5)
    rails = 0
    for cycle in range(6000):
        # runs of one decision drive lanes into both rails as well as random decisions
        if cycle % 2000 < 1200:
            early = rng.integers(2, size=len(gains)).astype(bool)
        else:
            early = np.full(len(gains), cycle % 2000 < 1600)
        integral, dither, code = time_jitter.filter_step(early, integral, dither, kp, ki)
        for lane, (loop, gain) in enumerate(zip(filters, gains)):
            expected = loop.clock(int(early[lane]), kp_shift=gain[0], ki_shift=gain[1], mantissa=gain[2])
            assert (code[lane], integral[lane], dither[lane]) == (expected, loop.integral, loop.dither)
        rails += int(np.sum((integral == 0) | (integral == model.TOP)))
    assert rails > 0


# SPECTRUM

def test_white_phase_of_known_level_integrates_to_its_rms():
    rng = np.random.default_rng(1)
    sigma = 1e-12
    frequency, density = time_jitter.phase_spectrum(sigma * rng.standard_normal(1 << 18), segment=1 << 14)
    rms = time_jitter.band_rms(frequency, density)[0]
    assert rms == pytest.approx(sigma * math.sqrt(1 - 10e3 / 50e6), rel=0.02)


def test_tone_counts_inside_the_band_only():
    time = np.arange(1 << 17) / time_jitter.REF_HZ
    inside = 2e-12 * np.sin(2 * math.pi * 1.0e6 * time)
    below = 2e-12 * np.sin(2 * math.pi * 2.0e3 * time)
    frequency, density = time_jitter.phase_spectrum(np.stack([inside, below], axis=1))
    rms = time_jitter.band_rms(frequency, density)
    assert rms[0] == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert rms[1] < 0.05e-12


def test_spectrum_refuses_too_few_samples():
    with pytest.raises(TimeJitterError):
        time_jitter.phase_spectrum(np.zeros(100), segment=1 << 12)


# SOURCES

def test_flicker_bank_has_the_level_h_over_f():
    bank = time_jitter.FlickerBank([np.random.default_rng(seed) for seed in (1, 2)])
    frequency, density = time_jitter.phase_spectrum(bank.draw(1 << 18), segment=1 << 15)
    inside = (frequency > 3e4) & (frequency < 1e6)
    ratio = np.mean(density[inside] * frequency[inside, None])
    assert ratio == pytest.approx(1.0, rel=0.2)


def test_reference_has_the_assumed_phase_noise():
    reference = time_jitter.Reference([np.random.default_rng(3)])
    frequency, density = time_jitter.phase_spectrum(reference.draw(1 << 18), segment=1 << 15)
    expected = noise.reference_timing(frequency[1:], time_jitter.T_REF)
    for low, high in ((1e4, 3e4), (3e6, 3e7)):
        inside = (frequency[1:] > low) & (frequency[1:] < high)
        assert np.mean(density[1:][inside, 0]) / np.mean(expected[inside]) == pytest.approx(1.0, rel=0.2)


# LOOP

def test_loop_in_its_linear_regime_agrees_with_the_linear_estimate():
    # a sampler noise far above the ring's makes the sign decision a linear gain
    noisy = ring(sampler=8e-12)
    gain = fine(7, 0)
    result = time_jitter.run(noisy, time_jitter.lanes_for([gain], (1.0,), (1, 2)), seeds=(1, 2),
                             cycles=1 << 16, settle=1 << 13, segment=1 << 14)
    time_ps = time_jitter.by_gain(result, seeds=(1, 2))[((7, 7, 0), 1.0)]
    loop = dict(noise.register_loop(noisy), kp=model.kp_lsb(7, 0), ki=model.ki_lsb(7, 0))
    linear = noise.random_jitter(noisy, loop)
    # the time-domain lane carries the dither, which the linear estimate prints apart
    assert time_ps == pytest.approx(math.hypot(linear["rj_rms_ps"], linear["dither_rms_ps"]), rel=0.15)


def test_reversed_correction_runs_away_and_is_not_integrated():
    lanes = time_jitter.lanes_for([fine(9, 1)], (1.0,), (1,))
    good = time_jitter.run(ring(), lanes, seeds=(1,), **SHORT)
    reversed_sign = time_jitter.run(ring(), lanes, seeds=(1,), polarity=-1, **SHORT)
    assert not good["runaway"][0] and 0 < good["rms_s"][0] < 20e-12
    assert reversed_sign["runaway"][0] and reversed_sign["rms_s"][0] == math.inf
    assert time_jitter.by_gain(reversed_sign, seeds=(1,))[((9, 9, 1), 1.0)] == math.inf


def test_raised_ring_noise_raises_the_jitter():
    lanes = time_jitter.lanes_for([fine(8, 0)], (1.0, 4.0), (1,))
    figures = time_jitter.by_gain(time_jitter.run(ring(), lanes, seeds=(1,), **SHORT), seeds=(1,))
    assert figures[((8, 8, 0), 4.0)] > 1.3 * figures[((8, 8, 0), 1.0)]


@pytest.mark.parametrize("change", [
    {"c": None}, {"g": None}, {"lsb": None}, {"sampler_sigma": None},
    {"c": float("nan")}, {"c": -1e-18}, {"c": "loud"}, {"g": np.array([1e-20, 2e-20])},
    {"frequency": np.logspace(9, 3, 13)}, {"sampler_sigma": -1e-15}, {"lsb": 0.0}])
def test_missing_or_garbled_ring_noise_fails(change):
    garbled = ring()
    for key, value in change.items():
        if value is None:
            del garbled[key]
        else:
            garbled[key] = value
    with pytest.raises(TimeJitterError):
        time_jitter.run(garbled, time_jitter.lanes_for([fine(9, 1)], (1.0,), (1,)), seeds=(1,), **SHORT)


def test_no_ring_noise_fails():
    with pytest.raises(TimeJitterError):
        time_jitter.ring_terms(None)


# CHOICES

def test_best_gain_picks_the_least_in_both_orders_and_skips_runaways():
    assert time_jitter.best_gain({(7, 7, 0): 3.0, (8, 8, 0): 2.0}) == (8, 8, 0)
    assert time_jitter.best_gain({(7, 7, 0): 2.0, (8, 8, 0): 3.0}) == (7, 7, 0)
    assert time_jitter.best_gain({(7, 7, 0): math.inf, (8, 8, 0): 9.0}) == (8, 8, 0)
    assert time_jitter.best_gain({(7, 7, 0): math.inf}) is None
    assert time_jitter.best_gain({(8, 8, 0): 2.0, (7, 7, 0): 2.0}) == (7, 7, 0)


def row(raised, measured=1.0):
    return {"measured_ps": measured, "raised_ps": raised, "sigma_ps": 2.0}


def test_choice_takes_each_gain_at_its_worst_corner_in_both_orders():
    # gain A is best at tt and gain B at ss_hot; B's worst corner is the lesser
    a, b = (7, 7, 0), (8, 8, 3)
    tables = {"tt": {a: row(2.0), b: row(3.0)}, "ss_hot": {a: row(5.0), b: row(3.5)}}
    assert fine_gains.choose(tables) == (b, 3.5, "ss_hot")
    swapped = {"tt": {a: row(3.0), b: row(2.0)}, "ss_hot": {a: row(3.5), b: row(5.0)}}
    assert fine_gains.choose(swapped) == (a, 3.5, "ss_hot")
    reordered = {"ss_hot": swapped["ss_hot"], "tt": swapped["tt"]}
    assert fine_gains.choose(reordered) == (a, 3.5, "ss_hot")


def test_choice_refuses_a_gain_that_ran_away_anywhere():
    a, b = (7, 7, 0), (8, 8, 3)
    tables = {"tt": {a: row(1.0), b: row(3.0)}, "ff_cold": {a: row(math.inf), b: row(4.0)}}
    assert fine_gains.choose(tables)[0] == b
    with pytest.raises(TimeJitterError):
        fine_gains.choose({"tt": {a: row(math.inf)}})


GRID = np.fft.rfftfreq(1 << 12, 1e-8)


def saved(measured, raised, sigma):
    return {"measured": measured, "raised": raised, "sigma": sigma, "default": (9, 9, 1),
            "frequency": GRID, "density": 1e-30 / np.maximum(GRID, 1.0)}


def test_gain_table_round_trip_and_garbled_file(tmp_path):
    figures = saved({(7, 7, 0): 2.5, (9, 9, 1): 3.9}, {(7, 7, 0): 2.7, (9, 9, 1): math.inf},
                    {(7, 7, 0): 2.4, (9, 9, 1): 3.0})
    path = tmp_path / "time_jitter.json"
    time_jitter.save(path, figures)
    table = time_jitter.load(path)
    assert table[(7, 7, 0)] == {"measured_ps": 2.5, "raised_ps": 2.7, "sigma_ps": 2.4}
    assert table[(9, 9, 1)]["raised_ps"] == math.inf
    frequency, density = time_jitter.lane_spectrum(path)
    assert density * frequency == pytest.approx(np.full(len(frequency), 1e-30), rel=1e-3)

    path.write_text(json.dumps({"gains": [{"kp_shift": 7, "ki_shift": 7, "mantissa": 0, "measured_ps": "x",
                                           "raised_ps": 1.0, "sigma_ps": 1.0}]}))
    with pytest.raises(TimeJitterError):
        time_jitter.load(path)
    path.write_text("{")
    with pytest.raises(TimeJitterError):
        time_jitter.load(path)
    with pytest.raises(TimeJitterError):
        time_jitter.load(tmp_path / "absent.json")
    with pytest.raises(TimeJitterError):
        time_jitter.lane_spectrum(path)


def test_generator_refuses_a_corner_without_ring_noise(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    time_jitter.save(folder / "time_jitter.json", saved({(7, 7, 0): 2.5}, {(7, 7, 0): 2.7}, {(7, 7, 0): 2.4}))
    with pytest.raises(noise.NoiseError):
        fine_gains.read_corner(folder)


def test_aperture_tosses_coins_near_the_threshold():
    lanes = time_jitter.lanes_for([fine(7, 0)], (1.0,), (1,))
    plain = time_jitter.run(ring(), lanes, seeds=(1,), **SHORT)
    wide = time_jitter.run(ring(), lanes, seeds=(1,), aperture=20e-12, **SHORT)
    assert wide["rms_s"][0] > 1.5 * plain["rms_s"][0]
    assert wide["sigma_s"][0] > 3e-12


def test_generator_prints_the_choice_and_its_margin(tmp_path, capsys):
    a, b = (7, 7, 0), (9, 9, 1)
    for corner, raised in (("tt", {a: 2.4, b: 10.1}), ("ff_cold", {a: 2.1, b: 21.1})):
        folder = tmp_path / corner
        (folder / "noise").mkdir(parents=True)
        time_jitter.save(folder / "time_jitter.json", saved({a: 2.2, b: 3.7}, raised, {a: 2.2, b: 3.7}))
        noise.save(folder / "noise" / "ring_noise.json", ring())
    assert fine_gains.main([str(tmp_path / "tt"), str(tmp_path / "ff_cold")]) == 0
    printed = capsys.readouterr().out
    assert "fine_kp_shift = 7\n" in printed and "fine_mantissa = 0\n" in printed
    assert "fine_worst_3db_ps = 2.400\n" in printed and "fine_margin_3db_ps = 9.600\n" in printed
    assert "| Kp 5/128, Ki 5/16384 | 3.70 | 10.10 | 3.70 | 21.10 |" in printed
