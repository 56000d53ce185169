import math
import os
import re
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from riedge import noise
from riedge.noise import NoiseError

CASES = Path(__file__).parent / "cases"
F0 = 800e6
T_REF = 10e-9
LOOP = {"lsb": 5e-4, "f_out": F0, "t_ref": T_REF, "ratio": 8, "kp": 1 / 8, "ki": 1 / 1024}


def quiet_ring(c=1e-17, flicker=1e-30, **extra):
    """Ring noise with a known thermal level and, by default, negligible flicker."""
    frequency = np.logspace(3, 9, 13)
    ring = {"f0": F0, "c": c, "g": flicker / frequency, "frequency": frequency, "lsb": LOOP["lsb"],
            "sampler_sigma": 0.0}
    ring.update(extra)
    return ring


# PHASE NOISE AND INTEGRATION

def test_thermal_phase_noise_integrates_to_closed_form():
    level = 10 ** (-100 / 10)
    c = level * (1e6) ** 2 / F0 ** 2
    ring = quiet_ring(c)
    _, _, total = noise.phase_noise_dbc(ring, np.array([1e6, 1e7]))
    assert total == pytest.approx([-100, -120], abs=1e-6)

    grid = np.logspace(4, math.log10(50e6), 20000)
    thermal, _ = noise.ring_timing(ring, grid)
    jitter = math.sqrt(noise.integrate(grid, thermal, 10e3, 50e6))
    expected = math.sqrt(2 * level * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * F0)
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(28.1e-12, rel=0.01)


def test_ring_target_at_1mhz():
    at_target = 10 ** (-94 / 10) * (1e6) ** 2 / F0 ** 2
    assert noise.meets_target(quiet_ring(0.9 * at_target))
    assert not noise.meets_target(quiet_ring(1.1 * at_target))
    assert noise.meets_target(quiet_ring(1e-30, flicker=0.6 * 2 * at_target * 1e6))
    assert not noise.meets_target(quiet_ring(0.6 * at_target, flicker=0.6 * 2 * at_target * 1e6))


def test_flicker_level_follows_g():
    ring = quiet_ring(c=1e-30, flicker=1e-9)
    _, flicker, _ = noise.phase_noise_dbc(ring, np.array([1e5, 1e6]))
    expected = 10 * np.log10(F0 ** 2 * 1e-9 / np.array([1e5, 1e6]) ** 3 / 2)
    assert flicker == pytest.approx(expected, abs=1e-3)
    assert flicker[0] - flicker[1] == pytest.approx(30, abs=1e-3)


def test_reference_assumption():
    level = 10 * np.log10(noise.reference_l(np.array([10e3, 10e6])))
    assert level[0] == pytest.approx(-130, abs=0.05)
    assert level[1] == pytest.approx(-150, abs=0.01)


def test_edge_model_terms():
    ring = quiet_ring(c=4e-18, flicker=3e-10)
    terms = noise.edge_model_terms(ring, T_REF)
    assert terms["walk_rms_per_ref_cycle_s"] == pytest.approx(math.sqrt(4e-18 * T_REF))
    assert terms["flicker_h"] == pytest.approx(3e-10, rel=1e-6)
    assert terms["flicker_slope"] == pytest.approx(1, abs=1e-6)


# RING NOISE FROM ISF AND DEVICE NOISE

def test_thermal_term_from_isf_and_white_noise():
    phases = np.arange(32) / 32
    h = np.full(32, 500.0)
    ring = noise.ring_phase_noise(phases, h, phases, np.full(32, 4e-23), {"m1": np.full((32, 3), 1e-20)})
    assert ring["c"] == pytest.approx(8 * 500 ** 2 * 4e-23 / 2)
    assert ring["g"] == pytest.approx(np.full(3, 8 * 500 ** 2 * 1e-20))


def test_flicker_cancels_only_within_one_device():
    phases = np.arange(32) / 32
    h = np.where(phases < 0.5, 500.0, -500.0)
    on_first_half = np.where(phases < 0.5, 1e-20, 0.0)[:, None] * np.ones((1, 2))
    on_both = np.full((32, 2), 1e-20)
    one_sided = noise.ring_phase_noise(phases, h, phases, np.zeros(32), {"pull_up": on_first_half})
    balanced = noise.ring_phase_noise(phases, h, phases, np.zeros(32), {"both": on_both})
    assert one_sided["g"] == pytest.approx(np.full(2, 8 * (250 * 1e-10) ** 2))
    assert balanced["g"] == pytest.approx(np.zeros(2), abs=1e-40)


# IMPULSE SENSITIVITY FUNCTION

def synthetic_ring(isf, charge, kicks_count=24, period=1.25e-9, drift=0.0):
    """Edges of 16 classes of a ring kicked at known times, with a disturbed edge just after
    every kick and a slow drift of frequency."""
    spacing = (3 + 1 / kicks_count) * period
    kicks = 10e-9 + 0.37 * period + spacing * np.arange(kicks_count)
    offsets = np.arange(16) / 16 * period
    cycles = np.arange(int((kicks[-1] + 4 * period - 5e-9) / period))
    truth_phase, steps = [], []
    for kick in kicks:
        elapsed = kick - 5e-9 - sum(steps)
        elapsed -= drift * elapsed ** 2
        truth_phase.append(np.mod(elapsed / period, 1.0))
        steps.append(float(isf(truth_phase[-1])) * charge)
    truth_phase, steps = np.array(truth_phase), np.array(steps)
    classes = []
    for offset in offsets:
        ideal = 5e-9 + offset + cycles * period + drift * (cycles * period) ** 2
        shifted = ideal + np.array([steps[kicks < t].sum() for t in ideal])
        after = np.array([np.any((t > kicks) & (t - kicks < 0.6 * period)) for t in ideal])
        shifted[after] += 0.3e-12
        classes.append(shifted)
    return classes, kicks, truth_phase


def test_isf_recovered_from_synthetic_ring():
    def isf(phase):
        return 400 * np.sin(2 * np.pi * phase) + 150 * np.cos(4 * np.pi * phase) - 60

    classes, kicks, truth = synthetic_ring(isf, 5e-15, drift=2e4)
    result = noise.impulse_sensitivity(classes, kicks, 5e-15)
    assert result["phase"] == pytest.approx(truth, abs=1e-3)
    assert result["h"] == pytest.approx(isf(truth), abs=0.01 * 600)
    assert result["residual_rms"] < 100e-15
    steady, _, steady_truth = synthetic_ring(isf, 5e-15)
    exact = noise.impulse_sensitivity(steady, kicks, 5e-15)
    assert exact["h"] == pytest.approx(isf(steady_truth), abs=1e-3 * 600)
    assert exact["residual_rms"] < 5e-15

    doubled = noise.impulse_sensitivity(classes, kicks, 10e-15)
    assert doubled["h"] == pytest.approx(result["h"] / 2)
    flipped, _, flipped_truth = synthetic_ring(lambda phase: -isf(phase), 5e-15, drift=2e4)
    assert noise.impulse_sensitivity(flipped, kicks, 5e-15)["h"] == pytest.approx(-isf(flipped_truth), abs=6)


def test_isf_rejects_missing_or_garbled_edges():
    classes, kicks, _ = synthetic_ring(lambda phase: 300 * np.sin(2 * np.pi * phase), 5e-15)
    skipped = [c.copy() for c in classes]
    skipped[3] = np.delete(skipped[3], 20)
    with pytest.raises(NoiseError, match="skips"):
        noise.impulse_sensitivity(skipped, kicks, 5e-15)
    cut = [c[c < kicks[5]] for c in classes]
    with pytest.raises(NoiseError, match="clean edges"):
        noise.impulse_sensitivity(cut, kicks, 5e-15)
    with pytest.raises(NoiseError):
        noise.impulse_sensitivity(classes, kicks[::-1], 5e-15)
    with pytest.raises(NoiseError):
        noise.impulse_sensitivity([c[:2] for c in classes], kicks, 5e-15)


# LINEARISED LOOP

def test_loop_transfer_at_dc_and_far_above():
    kbb = 2e11
    low, high = np.array([1e2]), np.array([40e6])
    gain_low = kbb * noise.forward(low, LOOP)
    gain_high = kbb * noise.forward(high, LOOP)
    # two integrators well below the zero at Ki/Kp
    expected = kbb * LOOP["lsb"] * T_REF * LOOP["ki"] / (2 * math.pi * low[0] * T_REF) ** 2
    assert abs(gain_low[0]) == pytest.approx(expected, rel=0.01)
    assert abs(gain_low[0] / (1 + gain_low[0])) == pytest.approx(1, abs=1e-4)
    assert abs(1 / (1 + gain_low[0])) < 1e-4
    assert abs(1 / (1 + gain_high[0])) == pytest.approx(1, abs=0.1)
    assert abs(gain_high[0] / (1 + gain_high[0])) < 0.1


def test_bandwidth_of_a_proportional_loop():
    loop = dict(LOOP, ki=1e-9)
    a = 0.005
    kbb = a / (T_REF * loop["lsb"] * loop["kp"])
    assert noise.bandwidth(loop, kbb) == pytest.approx(a / (2 * math.pi * T_REF), rel=0.03)
    assert noise.bandwidth(loop, 2 * kbb) == pytest.approx(2 * a / (2 * math.pi * T_REF), rel=0.03)
    assert noise.crossover(loop, kbb) == pytest.approx(a / (2 * math.pi * T_REF), rel=0.03)
    # with a cycle of latency a faster loop peaks, so its -3 dB point passes its unity-gain point
    fast = 0.3 / (T_REF * loop["lsb"] * loop["kp"])
    assert noise.bandwidth(loop, fast) > 1.3 * noise.crossover(loop, fast)
    with pytest.raises(NoiseError):
        noise.crossover(loop, 1e-3)


def test_stability_bound():
    assert noise.stable(LOOP, 1e11)
    assert not noise.stable(LOOP, 1e14)


def test_fixed_points_keep_every_stable_root():
    trial = np.logspace(-14, -8, 61)
    two = noise.fixed_points(lambda s: s * (1 + 0.5 * math.sin(math.log(s / 1e-12) * 2)), trial)
    assert len(two) >= 2
    assert all(abs(s * (1 + 0.5 * math.sin(math.log(s / 1e-12) * 2)) - s) < 1e-3 * s for s in two)
    assert noise.fixed_points(lambda s: 2 * s, trial) == []
    assert noise.fixed_points(lambda s: 3e-12, trial) == pytest.approx([3e-12], rel=1e-6)


def test_random_jitter_keeps_the_larger_sigma(monkeypatch):
    ring = quiet_ring(3e-17)
    for order in ([2e-12, 5e-12], [5e-12, 2e-12]):
        monkeypatch.setattr(noise, "fixed_points", lambda model, trial, order=order: list(order))
        assert noise.random_jitter(ring, LOOP)["sigma_ps"] == pytest.approx(5)


def test_random_jitter_of_a_thermal_ring():
    ring = quiet_ring(3e-17)
    result = noise.random_jitter(ring, LOOP)
    kbb = math.sqrt(2 / math.pi) / (result["sigma_ps"] * 1e-12)
    assert result["kbb_per_s"] == pytest.approx(kbb)
    by_source = result["rj_by_source_ps"]
    assert result["rj_rms_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in by_source.values())))
    free = math.sqrt(2 * 3e-17 / (2 * math.pi) ** 2 * (1 / 10e3 - 1 / 50e6)) * 1e12
    assert by_source["ring_thermal"] < free
    assert result["not_estimated"] == ["divider_stages", "divider_clock", "buffers"]
    assert "dither" not in by_source and result["dither_rms_ps"] > 0
    with pytest.raises(NoiseError, match="lsb"):
        noise.random_jitter(ring, dict(LOOP, lsb=0))


def test_quieter_ring_gives_less_jitter_and_more_bandwidth():
    quiet = noise.random_jitter(quiet_ring(1e-17), LOOP)
    loud = noise.random_jitter(quiet_ring(1e-16), LOOP)
    assert quiet["rj_rms_ps"] < loud["rj_rms_ps"]
    assert quiet["bandwidth_hz"] > loud["bandwidth_hz"]
    assert quiet["sigma_ps"] < loud["sigma_ps"]


def test_gain_choice_respects_the_bandwidth(monkeypatch):
    ring = quiet_ring(3e-17)
    choice = noise.choose_fine_gains(ring, LOOP)
    for candidate in choice["candidates"]:
        assert candidate["kp"] / candidate["ki"] == 128
        assert candidate["kp"] == (4 + candidate["mantissa"]) / 4 * 16 / 2 ** candidate["kp_shift"]
    assert {c["mantissa"] for c in choice["candidates"]} == {0, 1, 2, 3}
    by_kp = {c["kp"]: c for c in choice["candidates"]}
    pair = [by_kp[1 / 4], by_kp[1 / 16]]
    assert pair[0]["rj_rms_ps"] != pair[1]["rj_rms_ps"]
    monkeypatch.setattr(noise, "BANDWIDTH_LOW", min(c["bandwidth_hz"] for c in pair) * 0.999)
    monkeypatch.setattr(noise, "BANDWIDTH_HIGH", max(c["bandwidth_hz"] for c in pair) * 1.001)
    inside = [c for c in choice["candidates"]
              if noise.BANDWIDTH_LOW <= c["bandwidth_hz"] <= noise.BANDWIDTH_HIGH]
    assert len(inside) >= 2
    assert noise.choose_fine_gains(ring, LOOP)["chosen"]["kp"] == min(inside, key=lambda c: c["rj_rms_ps"])["kp"]
    widest = max(choice["candidates"], key=lambda c: c["bandwidth_hz"])
    monkeypatch.setattr(noise, "BANDWIDTH_LOW", 1e12)
    monkeypatch.setattr(noise, "BANDWIDTH_HIGH", 2e12)
    outside = noise.choose_fine_gains(ring, LOOP)
    assert outside["chosen"] is None
    assert outside["nearest"]["kp"] == widest["kp"]


def test_gain_choice_takes_a_mantissa_between_octaves(monkeypatch):
    ring = quiet_ring(3e-17)
    choice = noise.choose_fine_gains(ring, LOOP)
    by_kp = {c["kp"]: c for c in choice["candidates"]}
    between = by_kp[5 / 128]
    assert by_kp[3 / 64]["bandwidth_hz"] > between["bandwidth_hz"] > by_kp[1 / 32]["bandwidth_hz"]
    monkeypatch.setattr(noise, "BANDWIDTH_LOW", between["bandwidth_hz"] * 0.999)
    monkeypatch.setattr(noise, "BANDWIDTH_HIGH", between["bandwidth_hz"] * 1.001)
    chosen = noise.choose_fine_gains(ring, LOOP)["chosen"]
    assert (chosen["kp_shift"], chosen["mantissa"], chosen["ki"]) == (9, 1, 5 / 16384)


def test_gain_choice_finds_the_register_default(monkeypatch, capsys):
    ring = quiet_ring(3e-17)
    default = noise.choose_fine_gains(ring, LOOP)["default"]
    assert (default["kp"], default["ki"]) == (1 / 8, 1 / 1024)
    monkeypatch.setattr(noise, "BANDWIDTH_LOW", default["bandwidth_hz"] * 1.01)
    monkeypatch.setattr(noise, "BANDWIDTH_HIGH", default["bandwidth_hz"] * 2)
    noise.print_gain_choice(ring)
    printed = capsys.readouterr().out
    assert "fine_default_in_window = 0" in printed
    assert "# candidate Kp 1/8, Ki 1/1024 (shift 7, mantissa 0)" in printed
    monkeypatch.setattr(noise.model, "FINE_GAINS", {"kp_shift": 20, "ki_shift": 20, "mantissa": 0})
    with pytest.raises(NoiseError, match="default"):
        noise.print_gain_choice(ring)


# EDGE JITTER

def test_edge_jitter_of_a_known_edge():
    edge = noise.edge_jitter(40e-12, 2e-3, 1e-22, np.array([1e-19, 1e-20]))
    assert edge["variance"] == pytest.approx(1e-22 * 40e-12 / (2 * 4e-6))
    assert edge["flicker"] == pytest.approx(np.array([1e-19, 1e-20]) * (40e-12) ** 2 / 4e-6)
    assert noise.edge_jitter(40e-12, -2e-3, 1e-22, 0.0)["variance"] == pytest.approx(edge["variance"])
    with pytest.raises(NoiseError):
        noise.edge_jitter(40e-12, 0.0, 1e-22, 0.0)
    with pytest.raises(NoiseError):
        noise.edge_jitter(0.0, 2e-3, 1e-22, 0.0)


def test_path_jitter_sums_nodes_and_averages_edges():
    frequency = np.array([1e3, 1e6])
    edges = [{"node": node, "edge": edge, "variance": variance, "flicker": np.full(2, variance)}
             for node, edge, variance in (("m0", "rise", 1e-27), ("m0", "fall", 3e-27),
                                          ("p0", "rise", 2e-27), ("p0", "fall", 6e-27),
                                          ("aux0", "rise", 5e-27), ("aux0", "fall", 5e-27))]
    lane = noise.path_jitter(edges, ("m0", "p0"), frequency)
    assert lane["sigma"] == pytest.approx(math.sqrt(6e-27))
    assert lane["flicker"] == pytest.approx(np.full(2, 6e-27))
    aux = noise.path_jitter(edges, ("m0", "aux0"), frequency)
    assert aux["sigma"] == pytest.approx(math.sqrt(7e-27))
    with pytest.raises(NoiseError, match="lacks"):
        noise.path_jitter(edges[:3], ("m0", "p0"), frequency)


def test_edge_timing_is_white_at_its_rate():
    edge = {"sigma": 1e-12, "flicker": np.full(3, 1e-40), "frequency": np.array([1e3, 1e6, 1e9])}
    density = noise.edge_timing(edge, np.array([1e4, 1e7]), 800e6)
    assert density == pytest.approx(np.full(2, 2e-24 / 800e6), rel=1e-6)
    grid = np.linspace(0, 400e6, 100001)
    assert noise.integrate(grid, noise.edge_timing(dict(edge, flicker=np.full(3, 1e-60)), grid + 1, 800e6),
                           0, 400e6) == pytest.approx(1e-24, rel=1e-4)


# SAMPLER

def test_sampler_sigma_of_a_flat_density():
    frequency = np.logspace(3, 11, 41)
    density = np.full(41, 1e-16)
    result = noise.sampler_sigma(25e-12, 5e10, frequency, density)
    sigma_v = math.sqrt(1e-16 * (1 / 50e-12 - 10e3))
    assert result["sigma_v"] == pytest.approx(sigma_v, rel=1e-3)
    assert result["sampler_sigma"] == pytest.approx(sigma_v / 5e10, rel=1e-3)
    assert noise.sampler_sigma(25e-12, -5e10, frequency, density)["sampler_sigma"] == pytest.approx(
        result["sampler_sigma"])
    with pytest.raises(NoiseError):
        noise.sampler_sigma(-1e-12, 5e10, frequency, density)
    with pytest.raises(NoiseError):
        noise.sampler_sigma(25e-12, 0.0, frequency, density)
    with pytest.raises(NoiseError):
        noise.sampler_sigma(25e-12, 5e10, frequency, -density)


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    """noise_inverter.cir run through ngspice, and three bad copies of the raw file it writes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        pytest.fail(f"no sky130A models under {kit}")
    folder = tmp_path_factory.mktemp("noise_raw")
    deck = (CASES / "noise_inverter.cir").read_text().replace("KIT", str(kit))
    (folder / "noise_inverter.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "noise_inverter.cir"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(folder)), timeout=120)
    good = folder / "noise_inverter.raw"
    if result.returncode != 0 or not good.exists():
        pytest.fail(f"ngspice did not write the raw file:\n{result.stdout}{result.stderr}")
    data = good.read_bytes()

    # cut 200 bytes off the end of the binary values
    (folder / "noise_inverter_truncated.raw").write_bytes(data[:-200])

    # negate the nfet flicker density at the sixth frequency: values are doubles, point by point
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    names = re.findall(rb"^\t(\d+)\t(\S+)", data[:header], re.M)
    index = [name for _, name in names].index(b"onoise.m.xmn.msky130_fd_pr__nfet_01v8.1overf")
    at = header + 8 * (5 * len(names) + index)
    value = struct.unpack("<d", data[at:at + 8])[0]
    assert value > 0
    (folder / "noise_inverter_negative.raw").write_bytes(data[:at] + struct.pack("<d", -value) + data[at + 8:])

    (folder / "noise_garbled.raw").write_text("Title: not a raw file\nNo. Variables: 2\nValues:\n 0 1\n")
    return folder


def test_noise_raw_and_sources(raw_files):
    spectrum = noise.read_raw(raw_files / "noise_inverter.raw")
    frequency, flicker, white, negative = noise.split_sources(spectrum)
    assert negative == 0
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    assert sorted(flicker) == ["m.xmn.msky130_fd_pr__nfet_01v8", "m.xmp.msky130_fd_pr__pfet_01v8"]
    assert np.all(flicker["m.xmn.msky130_fd_pr__nfet_01v8"][:-1] > flicker["m.xmn.msky130_fd_pr__nfet_01v8"][1:])
    total = spectrum["onoise_spectrum"]
    assert total == pytest.approx(white + sum(flicker.values()), rel=1e-6)
    assert 1e-24 < white[-1] < 1e-21


@pytest.mark.parametrize("name", ["noise_inverter_truncated.raw", "noise_garbled.raw", "no_such_file.raw"])
def test_noise_raw_rejects_bad_files(raw_files, name):
    with pytest.raises(NoiseError):
        noise.read_raw(raw_files / name)


def test_negative_noise_density_fails(raw_files):
    with pytest.raises(NoiseError, match="negative"):
        noise.split_sources(noise.read_raw(raw_files / "noise_inverter_negative.raw"))
    spectrum = noise.read_raw(raw_files / "noise_inverter.raw")
    tiny = dict(spectrum)
    key = "onoise.m.xmn.msky130_fd_pr__nfet_01v8.rd"
    tiny[key] = -1e-6 * spectrum["onoise_spectrum"]
    _, _, white, negative = noise.split_sources(tiny)
    assert negative == pytest.approx(1e-6)
    assert white == pytest.approx(noise.split_sources(spectrum)[2] - spectrum[key], rel=1e-9)
    tiny[key] = -2e-2 * spectrum["onoise_spectrum"]
    with pytest.raises(NoiseError, match="negative"):
        noise.split_sources(tiny)
    without = {k: v for k, v in spectrum.items() if not k.endswith("1overf")}
    with pytest.raises(NoiseError, match="flicker"):
        noise.split_sources(without)
    with pytest.raises(NoiseError):
        noise.split_sources({"frequency": spectrum["frequency"]})


def test_kick_log_parsing():
    text = "junk\nnoise_code 6 131 7.987e+08 128 8.05e+08 192 7.75e+08\nnoise_kicks 1e-08 3.8e-09\n"
    band, fine, lsb, start, spacing = noise.parse_kick_log(text)
    assert (band, fine) == (6, 131)
    assert lsb == pytest.approx((8.05e8 - 7.75e8) / 64 / 800e6)
    assert (start, spacing) == (1e-08, 3.8e-09)
    for bad in ("noise_kicks 1e-08 3.8e-09\n",
                "noise_code 6 131 7.987e+08 128 7.75e+08 192 8.05e+08\nnoise_kicks 1e-08 3.8e-09\n",
                "noise_code 6 131 7.987e+08 192 8.05e+08 128 7.75e+08\nnoise_kicks 1e-08 3.8e-09\n",
                "noise_code 6 131 7.987e+08 128 8.05e+08 192 nan\nnoise_kicks 1e-08 3.8e-09\n",
                "noise_code 6 131 7.987e+08 128 8.05e+08 192 7.75e+08\nnoise_kicks 1e-08\n"):
        with pytest.raises(NoiseError):
            noise.parse_kick_log(bad)


def test_ring_top_holds_the_ring_and_its_loads():
    text = noise.ring_top(CASES / "cells_phase_buffer.spice")
    assert text.count("\nxbuf") == 8
    assert "xdum0 vdd vss aux0 riedge_aux_dummy" in text
    assert ".subckt riedge_ring_probe" in text and "n0 n1 n2 n3 n4 n5 n6 n7" in text
    assert "xdiv" not in text and "xsamp" not in text
    assert "xbuf0 vdd vss n0 p0 aux0 m0 phase_buffer_probe" in text
    assert ".subckt phase_buffer_probe vdd vss in out aux\n+ mid" in text
    with pytest.raises(NoiseError, match="no sampler"):
        noise.probe_cell(CASES / "cells_phase_buffer.spice", "sampler", ["di1"])
    with pytest.raises(NoiseError, match="no node"):
        noise.probe_cell(CASES / "cells_phase_buffer.spice", "phase_buffer", ["nodeless"])


def test_holding_currents_take_the_number_before_an_interleaved_note():
    log = ("noise_hold 3 -1.25e-06\n"
           "noise_hold 32 0.000Note: Starting dynamic gmin stepping\n"
           "noise_hold 7 nan\n"
           "noise_hold 9 Note: Starting dynamic gmin stepping\n")
    assert noise.holding_currents(log) == {"3": "-1.25e-06", "32": "0.000"}
