from pathlib import Path

import numpy as np
import pytest

from riedge import measure
from riedge.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
NAMES = ["v(a)", "v(b)", "i(v1)"]


def uneven_time(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# WRDATA

@pytest.mark.parametrize("name", [
    "wrdata_single_names.txt", "wrdata_single.txt",
    "wrdata_plain_names.txt", "wrdata_plain.txt"])
def test_read_wrdata_layouts(name):
    t, data = measure.read_wrdata(CASES / name, NAMES)
    assert t.size == 21
    assert t[-1] == pytest.approx(1e-9)
    np.testing.assert_allclose(data["v(a)"], t / 1e-9, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(data["v(b)"], data["v(a)"] / 2, rtol=1e-6)
    np.testing.assert_allclose(data["i(v1)"], -data["v(a)"] / 2000, rtol=1e-6)


def test_read_wrdata_header_names():
    t, data = measure.read_wrdata(CASES / "wrdata_single_names.txt", ["a", "V(B)", "v1#branch"])
    assert data["V(B)"][-1] == pytest.approx(0.5)
    assert data["v1#branch"][-1] == pytest.approx(-0.5e-3)
    with pytest.raises(MeasurementError, match="holds vectors"):
        measure.read_wrdata(CASES / "wrdata_single_names.txt", ["v(b)", "v(a)", "i(v1)"])
    with pytest.raises(MeasurementError, match="holds vectors"):
        measure.read_wrdata(CASES / "wrdata_plain_names.txt", ["v(a)", "i(v1)", "v(b)"])


@pytest.mark.parametrize("name, names, message", [
    ("wrdata_missing.txt", NAMES, "cannot read"),
    ("wrdata_ragged.txt", NAMES, "rows of"),
    ("wrdata_text.txt", NAMES, "non-numeric"),
    ("wrdata_time.txt", NAMES, "not strictly increasing"),
    ("wrdata_nan.txt", NAMES, "NaN"),
    ("wrdata_short.txt", NAMES, "at least 3"),
    ("wrdata_scales.txt", NAMES, "time columns disagree"),
    ("wrdata_single.txt", NAMES + ["v(c)", "v(d)"], "columns"),
    ("wrdata_single.txt", [], "no vector names"),
])
def test_read_wrdata_failures(name, names, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, names)


# CROSSINGS

def test_crossings_sine_edges():
    f = 100e6
    t = uneven_time(50e-9, 10e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * (t - 1e-9))
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(rise, 1e-9 + np.arange(5) / f, atol=0.1e-12)
    np.testing.assert_allclose(fall, 6e-9 + np.arange(5) / f, atol=0.1e-12)


def test_crossings_noisy_edge_counted_once():
    t = np.arange(0, 40e-9, 2e-12)
    triangle = 1.8 * (1 - np.abs(((t / 10e-9) % 1) * 2 - 1))
    v = triangle + 0.01 * np.sin(2 * np.pi * 20e9 * t)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(rise, 2.5e-9 + 10e-9 * np.arange(4), atol=30e-12)
    np.testing.assert_allclose(fall, 7.5e-9 + 10e-9 * np.arange(4), atol=30e-12)
    assert measure.crossings(t, v, 0.9, "rise", hysteresis=0).size > 4


def test_crossings_no_edge_at_start():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.9 + 0.9 * np.cos(2 * np.pi * 100e6 * t)
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([7.5e-9], abs=1e-13)
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([2.5e-9], abs=1e-13)
    assert measure.crossings(t, np.full_like(t, 0.3), 0.9, "rise").size == 0


def test_crossings_failures():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.8, 11)
    with pytest.raises(MeasurementError, match="points"):
        measure.crossings(t, v[:-1], 0.9, "rise")
    with pytest.raises(MeasurementError, match="NaN"):
        measure.crossings(t, np.where(t > 0.5e-9, np.nan, v), 0.9, "rise")
    with pytest.raises(MeasurementError, match="increasing"):
        measure.crossings(t[::-1], v, 0.9, "rise")
    with pytest.raises(MeasurementError, match="edge"):
        measure.crossings(t, v, 0.9, "up")
    with pytest.raises(MeasurementError, match="hysteresis"):
        measure.crossings(t, v, 0.9, "rise", hysteresis=-0.1)


# FREQUENCY AND JITTER

def test_frequency():
    edges = 3.3e-9 + 1.25e-9 * np.arange(9)
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-12)
    assert measure.frequency(edges[::2]) == pytest.approx(400e6, rel=1e-12)


def test_frequency_failures():
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.frequency([0.0, 1e-9])
    with pytest.raises(MeasurementError, match="increasing"):
        measure.frequency([0.0, 2e-9, 1e-9])
    with pytest.raises(MeasurementError, match="NaN"):
        measure.frequency([0.0, np.nan, 2e-9])
    with pytest.raises(MeasurementError, match="numeric"):
        measure.frequency(["0", "1n", "2n"])


@pytest.mark.parametrize("pattern", [
    [0.0, 3.0, 0.0, 0.0, -1.0, 0.0],
    [0.0, -1.0, 0.0, 0.0, 3.0, 0.0],
])
def test_tie_and_dj_pp(pattern):
    period = 1.25e-9
    error = np.array(pattern) * 1e-12
    edges = 7e-9 + period * np.arange(error.size) + error
    np.testing.assert_allclose(measure.tie(edges, period), error - error.mean(), atol=1e-18)
    assert measure.dj_pp(edges, period) == pytest.approx(4e-12, rel=1e-9)


def test_tie_keeps_frequency_error():
    period = 1.25e-9
    edges = period * 1.001 * np.arange(11)
    tie = measure.tie(edges, period)
    np.testing.assert_allclose(np.diff(tie), period * 0.001, rtol=1e-9)
    assert abs(tie.mean()) < 1e-20
    assert measure.dj_pp(edges, period) == pytest.approx(10 * period * 0.001, rel=1e-9)


def test_tie_failures():
    period = 1.25e-9
    edges = period * np.arange(10)
    with pytest.raises(MeasurementError, match="missed or extra"):
        measure.tie(np.delete(edges, 4), period)
    with pytest.raises(MeasurementError, match="missed or extra"):
        measure.dj_pp(np.sort(np.append(edges, 3.1 * period)), period)
    with pytest.raises(MeasurementError, match="period"):
        measure.tie(edges, 0)
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.dj_pp(edges[:2], period)


# PHASE ERROR

def test_phase_error_sign_and_pairing():
    ref = 10e-9 * np.arange(6)
    offset = np.array([20e-12, -30e-12, 5e-12, 0.0, -1e-9, 2e-9])
    div = ref + offset
    paired = measure.phase_error(ref, div)
    np.testing.assert_array_equal(paired["ref_time"], ref)
    np.testing.assert_allclose(paired["error"], offset, atol=1e-21)

    paired = measure.phase_error(ref, np.delete(div, 2))
    np.testing.assert_array_equal(paired["ref_time"], np.delete(ref, 2))
    np.testing.assert_allclose(paired["error"], np.delete(offset, 2), atol=1e-21)


def test_phase_error_skips_far_edges():
    ref = 10e-9 * np.arange(4)
    div = np.array([0.1e-9, 34e-9])
    paired = measure.phase_error(ref, div)
    np.testing.assert_allclose(paired["ref_time"], [0.0, 30e-9])
    np.testing.assert_allclose(paired["error"], [0.1e-9, 4.0e-9], atol=1e-21)
    paired = measure.phase_error(ref, div, period=20e-9)
    np.testing.assert_allclose(paired["ref_time"], [0.0, 10e-9, 30e-9])
    np.testing.assert_allclose(paired["error"], [0.1e-9, -9.9e-9, 4.0e-9], atol=1e-21)


def test_phase_error_failures():
    ref = 10e-9 * np.arange(4)
    with pytest.raises(MeasurementError, match="no divider edge"):
        measure.phase_error(ref, [-50e-9, -40e-9])
    with pytest.raises(MeasurementError, match="no divider edge"):
        measure.phase_error(ref, [100e-9, 110e-9])
    with pytest.raises(MeasurementError, match="div_edges"):
        measure.phase_error(ref, [])
    with pytest.raises(MeasurementError, match="increasing"):
        measure.phase_error(ref[::-1], ref)


# SPUR

F_CARRIER = 800e6
F_OFFSET = 100e6
SPUR_TIME = uneven_time(420e-9, 10e-12, seed=2)


def modulated(beta, square=False):
    phase = (2 * np.pi * F_CARRIER * SPUR_TIME
             + beta * np.sin(2 * np.pi * F_OFFSET * SPUR_TIME + 0.3))
    if square:
        return 0.9 + 0.9 * np.tanh(4 * np.sin(phase))
    return np.sin(phase)


def sideband_db(beta):
    j0 = 1 - beta ** 2 / 4 + beta ** 4 / 64
    j1 = beta / 2 - beta ** 3 / 16
    return 20 * np.log10(j1 / j0)


@pytest.mark.parametrize("beta", [0.02, 0.04])
@pytest.mark.parametrize("square", [False, True])
def test_spur_phase_modulation(beta, square):
    spur = measure.spur_dbc(SPUR_TIME, modulated(beta, square), F_CARRIER, F_OFFSET, 10e-9, 410e-9)
    assert spur == pytest.approx(sideband_db(beta), abs=0.05)


@pytest.mark.parametrize("upper, lower, expected", [
    (0.01, 0.003, -40.0),
    (0.003, 0.01, -40.0),
    (0.001, 0.0003, -60.0),
])
def test_spur_larger_sideband(upper, lower, expected):
    t = SPUR_TIME
    v = (2 * np.sin(2 * np.pi * F_CARRIER * t)
         + 2 * upper * np.cos(2 * np.pi * (F_CARRIER + F_OFFSET) * t)
         + 2 * lower * np.sin(2 * np.pi * (F_CARRIER - F_OFFSET) * t + 1.0))
    spur = measure.spur_dbc(t, v, F_CARRIER, F_OFFSET, 10e-9, 410e-9)
    assert spur == pytest.approx(expected, abs=0.01)


def test_spur_failures():
    v = modulated(0.02)
    with pytest.raises(MeasurementError, match="carrier periods"):
        measure.spur_dbc(SPUR_TIME, v, F_CARRIER, F_OFFSET, 10e-9, 410.4e-9)
    with pytest.raises(MeasurementError, match="offset periods"):
        measure.spur_dbc(SPUR_TIME, v, F_CARRIER, F_OFFSET, 10e-9, 415e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.spur_dbc(SPUR_TIME, v, F_CARRIER, F_OFFSET, 30e-9, 430e-9)
    with pytest.raises(MeasurementError, match="no carrier"):
        measure.spur_dbc(SPUR_TIME, v, 700e6, F_OFFSET, 10e-9, 410e-9)
    with pytest.raises(MeasurementError, match="not below the carrier"):
        measure.spur_dbc(SPUR_TIME, v, F_CARRIER, 900e6, 10e-9, 410e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.spur_dbc(SPUR_TIME, np.where(SPUR_TIME > 200e-9, np.nan, v),
                         F_CARRIER, F_OFFSET, 10e-9, 410e-9)


# STEP RESPONSE

def step_series(sign=1.0, final=3.0):
    deviation = [100, 80, 60, 40, 20, -10, -8, 6, -4] + [(-1) ** k for k in range(31)]
    pre = np.zeros(10)
    times = 10e-9 * np.arange(pre.size + len(deviation))
    error = np.concatenate((pre + final, final + sign * np.array(deviation, dtype=float)))
    return times, error


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_response(sign):
    times, error = step_series(sign)
    result = measure.step_response(times, error, 95e-9, 5.0)
    assert result["final_value"] == pytest.approx(3.0, abs=1e-12)
    assert result["zero_crossing"] == pytest.approx(45e-9 + 10e-9 * 2 / 3, abs=1e-15)
    assert result["settling"] == pytest.approx(76e-9, abs=1e-15)


def test_step_response_failures():
    times, error = step_series()
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.step_response(times, 100 * np.exp(-times / 150e-9), 95e-9, 5.0)
    with pytest.raises(MeasurementError, match="still outside"):
        measure.step_response(times, error, 95e-9, 0.5)
    with pytest.raises(MeasurementError, match="too small"):
        measure.step_response(times, error, 95e-9, 200.0)
    with pytest.raises(MeasurementError, match="at least 8"):
        measure.step_response(times, error, times[-5], 5.0)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.step_response(times, np.where(times > 200e-9, np.nan, error), 95e-9, 5.0)
    with pytest.raises(MeasurementError, match="band"):
        measure.step_response(times, error, 95e-9, 0.0)


# POWER

def test_average_power_constant():
    t = np.linspace(0, 100e-9, 101)
    power = measure.average_power(t, np.full_like(t, 1.8), np.full_like(t, -1e-3), 10e-9, 90e-9)
    assert power == pytest.approx(1.8e-3, rel=1e-12)


def test_average_power_correlated():
    t = uneven_time(100e-9, 5e-12, seed=3)
    wave = np.sin(2 * np.pi * 100e6 * t)
    v = 1.8 + 0.1 * wave
    i = -(2e-3 + 1e-3 * wave)
    power = measure.average_power(t, v, i, 13.3e-9, 63.3e-9)
    assert power == pytest.approx(1.8 * 2e-3 + 0.1 * 1e-3 / 2, rel=1e-5)


def test_average_power_failures():
    t = np.linspace(0, 100e-9, 101)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -1e-3)
    with pytest.raises(MeasurementError, match="absorbs"):
        measure.average_power(t, v, -i, 10e-9, 90e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure.average_power(t, v, i, 10e-9, 110e-9)
    with pytest.raises(MeasurementError, match="empty"):
        measure.average_power(t, v, i, 50e-9, 50e-9)
    with pytest.raises(MeasurementError, match="points"):
        measure.average_power(t, v, i[:-1], 10e-9, 90e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.average_power(t, v, np.where(t > 50e-9, np.nan, i), 10e-9, 90e-9)


# BAND FIGURES

def bank(raise_bottom=None):
    top = 1000e6 - 12e6 * np.arange(32)
    bottom = top - 20e6
    for band, shift in (raise_bottom or {}).items():
        bottom[band] += shift
    return top, bottom


def test_band_figures_nominal():
    figures = measure.band_figures(*bank())
    assert figures["f_lowest_mhz"] == pytest.approx(608.0)
    assert figures["f_highest_mhz"] == pytest.approx(1000.0)
    assert figures["overlap_min_pct"] == pytest.approx(40.0)
    assert figures["step_to_span_max"] == pytest.approx(0.6)
    assert figures["monotonic"] and figures["non_monotonic_bands"] == []
    assert figures["overlap_pct_by_band"].size == 31


@pytest.mark.parametrize("worse, better", [(5, 20), (20, 5)])
def test_band_figures_worst_band(worse, better):
    figures = measure.band_figures(*bank({worse: 4e6, better: 2e6}))
    assert figures["overlap_min_pct"] == pytest.approx(25.0)
    assert figures["overlap_min_band"] == worse
    assert figures["overlap_pct_by_band"][better] == pytest.approx(100 * 6 / 18)
    assert figures["step_to_span_max"] == pytest.approx(0.75)
    assert figures["step_to_span_band"] == worse
    assert figures["step_to_span_by_band"][better] == pytest.approx(12 / 18)


def test_band_figures_swapped_bits():
    top, bottom = bank()
    code = np.arange(32)
    swapped = (code & 0b00111) | ((code & 0b01000) << 1) | ((code & 0b10000) >> 1)
    figures = measure.band_figures(top[swapped], bottom[swapped])
    assert not figures["monotonic"]
    assert figures["non_monotonic_bands"] == [15]
    assert figures["overlap_min_pct"] < 0
    # band 15 switches 23 units and band 16 eight, so the walk steps back by 15 units of 12 MHz
    # over a span of 20 MHz
    assert figures["step_to_span_band"] == 15
    assert figures["step_to_span_max"] == pytest.approx(15 * 12 / 20)


def test_band_figures_failures():
    top, bottom = bank()
    with pytest.raises(MeasurementError, match="bands but"):
        measure.band_figures(top, bottom[:-1])
    inverted = bottom.copy()
    inverted[7] = top[7] + 1e6
    with pytest.raises(MeasurementError, match=r"bands \[7\]"):
        measure.band_figures(top, inverted)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.band_figures(np.where(np.arange(32) == 3, np.nan, top), bottom)
    with pytest.raises(MeasurementError, match="in Hz"):
        measure.band_figures(top / 1e6, bottom / 1e6)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.band_figures(top[:1], bottom[:1])


# PLOT

def test_plot_lock_transient(tmp_path):
    cycles = np.arange(200)
    phase = 50 * np.exp(-cycles / 30) * np.cos(cycles / 5)
    codes = 131 + np.cumsum(np.sign(-phase)) / 1024
    path = tmp_path / "lock.png"
    measure.plot_lock_transient(path, cycles, phase, codes, band_ps=5.0, title="tt 800 MHz")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 200_000


def test_plot_lock_transient_failures(tmp_path):
    cycles = np.arange(10)
    with pytest.raises(MeasurementError, match="points"):
        measure.plot_lock_transient(tmp_path / "bad.png", cycles, cycles[:-1], cycles)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.plot_lock_transient(tmp_path / "bad.png", cycles, cycles * np.nan, cycles)
    assert not (tmp_path / "bad.png").exists()


def test_read_wrdata_keeps_later_repeated_row():
    # ngspice writes some breakpoints twice; the later row stands
    time, signals = measure.read_wrdata(CASES / "wrdata_repeat.txt", NAMES)
    assert np.all(np.diff(time) > 0)
    index = int(np.argmin(np.abs(time - 1.6e-12)))
    assert signals[NAMES[0]][index] == pytest.approx(9.99e-4)
    assert len(time) == len(open(CASES / "wrdata_repeat.txt").read().splitlines()) - 2
