import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from riedge import measure, ring_bench
from riedge.loop_bench import code_levels
from riedge.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
LANES = 8


def lane_edges(pair_errors, cycles=3, start=2e-9):
    """Rising edges of eight lanes whose adjacent pairs carry the given errors."""
    pair_errors = np.asarray(pair_errors, dtype=float)
    assert abs(pair_errors.sum()) < 1e-18
    offsets = np.concatenate(([0.0], np.cumsum(PERIOD / LANES + pair_errors[:-1])))
    return [start + np.arange(cycles + 1) * PERIOD + offsets[k] for k in range(LANES)]


def one_pair(pair, error):
    errors = np.full(LANES, -error / (LANES - 1))
    errors[pair] = error
    return errors


def lane_waveform(time, rises, vdd=1.8):
    """A lane with 80 ps edges, high for half a period after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 80e-12 + 0.5, 0, 1)
        level -= np.clip((time - rise - PERIOD / 2) / 80e-12 + 0.5, 0, 1)
    return vdd * level


def window_of(edges):
    return edges[0][0] - 1e-12, edges[0][-1] + 1e-12


# KNOWN ANSWERS

@pytest.mark.parametrize("pair", range(LANES))
@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_one_pair_error_found_with_sign(pair, error):
    edges = lane_edges(one_pair(pair, error))
    errors, periods = measure.phase_spacing(edges, *window_of(edges))
    assert errors.shape == (3, LANES)
    np.testing.assert_allclose(periods, PERIOD, rtol=1e-9)
    np.testing.assert_allclose(errors.mean(axis=0), one_pair(pair, error), atol=1e-16)
    found, value = measure.worst_pair(errors.mean(axis=0))
    assert found == pair
    assert value == pytest.approx(error, abs=1e-16)


@pytest.mark.parametrize("first, second, pair, value", [
    (3e-12, -5e-12, 5, -5e-12),
    (-5e-12, 3e-12, 2, -5e-12),
    (5e-12, -3e-12, 2, 5e-12),
    (-3e-12, 5e-12, 5, 5e-12),
])
def test_unequal_errors_both_orders(first, second, pair, value):
    errors = np.full(LANES, -(first + second) / (LANES - 2))
    errors[2], errors[5] = first, second
    edges = lane_edges(errors)
    mean = measure.phase_spacing(edges, *window_of(edges))[0].mean(axis=0)
    assert measure.worst_pair(mean) == (pair, pytest.approx(value, abs=1e-16))


def test_figure_is_the_magnitude():
    figure, pair, signed = ring_bench.spacing_figure(one_pair(6, -4e-12))
    assert figure == pytest.approx(4.0)
    assert pair == 6
    assert signed == pytest.approx(-4.0)


def test_window_excludes_cycles_outside():
    edges = lane_edges(one_pair(1, 2e-12), cycles=5)
    errors, periods = measure.phase_spacing(edges, edges[0][1] - 1e-12, edges[0][3] + 1e-12)
    assert periods.size == 2


def test_spacing_from_waveforms():
    errors = one_pair(4, 2e-12)
    edges = lane_edges(errors, cycles=ring_bench.WINDOW_CYCLES + 2, start=1e-9)
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(6e-12, 14e-12, 800))
    lanes = [lane_waveform(time, rises) for rises in edges]
    span = (edges[0][1], edges[0][1 + ring_bench.WINDOW_CYCLES])
    mean, frequency = ring_bench.window_spacing(time, lanes, 1.8, span)
    np.testing.assert_allclose(mean, errors, atol=0.02e-12)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-5)


# MUST FAIL

def test_missing_edge_fails():
    edges = lane_edges(one_pair(0, 1e-12))
    edges[3] = np.delete(edges[3], 1)
    with pytest.raises(MeasurementError, match="lane 3 rises 0 times"):
        measure.phase_spacing(edges, *window_of(edges))


def test_extra_edge_fails():
    edges = lane_edges(one_pair(0, 1e-12))
    edges[6] = np.sort(np.append(edges[6], edges[6][1] + 0.3e-9))
    with pytest.raises(MeasurementError, match="lane 6 rises 2 times"):
        measure.phase_spacing(edges, *window_of(edges))


def test_swapped_lanes_fail():
    edges = lane_edges(one_pair(0, 1e-12))
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(MeasurementError, match="lane 4 rises before lane 3"):
        measure.phase_spacing(edges, *window_of(edges))


def test_no_whole_cycle_fails():
    edges = lane_edges(one_pair(0, 1e-12))
    with pytest.raises(MeasurementError, match="no whole cycle"):
        measure.phase_spacing(edges, edges[0][0] - 1e-12, edges[0][0] + 1e-12)


def test_wrong_cycle_count_fails():
    edges = lane_edges(one_pair(0, 1e-12), cycles=ring_bench.WINDOW_CYCLES + 1)
    time = np.linspace(0, 8e-9, 4000)
    lanes = [lane_waveform(time, rises) for rises in edges]
    with pytest.raises(ring_bench.BenchError, match="cycles of lane 0"):
        ring_bench.window_spacing(time, lanes, 1.8, (edges[0][0], edges[0][-1]))


def test_unsettled_window_fails():
    edges = lane_edges(one_pair(2, 1e-12), cycles=ring_bench.WINDOW_CYCLES)
    edges[3][1:] += 1e-12
    time = np.linspace(1e-9, 6e-9, 4000)
    lanes = [lane_waveform(time, rises) for rises in edges]
    with pytest.raises(ring_bench.BenchError, match="had not settled"):
        ring_bench.window_spacing(time, lanes, 1.8, (edges[0][0], edges[0][-1]))


def test_worst_pair_needs_numbers():
    with pytest.raises(MeasurementError):
        measure.worst_pair([1e-12, float("nan"), 0.0])
    with pytest.raises(MeasurementError):
        measure.worst_pair([1e-12])


@pytest.mark.parametrize("name, message", [
    ("ring_lanes_garbled.txt", "non-numeric"),
    ("ring_lanes_short.txt", "columns"),
    ("ring_lanes_missing.txt", "cannot read"),
])
def test_bad_waveform_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, [f"v(p{k})" for k in range(LANES)])


# LOG OF THE SEARCH

def test_log_known():
    found = ring_bench.parse_log((CASES / "ring_log.txt").read_text())
    assert [probe[:3] for probe in found["probes"]] == [
        ("start", 8, 128), ("band", 2, 128), ("band", 6, 128), ("fine", 6, 144)]
    band, fine, t_first, t_last = found["windows"]["nearest"]
    assert (band, fine) == (6, 128)
    assert t_last - t_first == pytest.approx(2.5e-9, rel=1e-3)
    assert ring_bench.fine_lsb(found["probes"], 6) == pytest.approx(5.50e-4, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ring_done\n", ""), "stopped before"),
    (lambda text: text.replace("ring_window nearest", "ring_window other"), "nearest"),
    (lambda text: text + "ring_window nearest 6 128 1.3e-08 1.5e-08\n", "twice"),
    (lambda text: text.replace("ring_probe fine 6 144 ", "ring_probe fine 6 x144 "), "garbled"),
    (lambda text: text.replace("ring_probe fine 6 144 ", "ring_probe fine 6 "), "garbled"),
    (lambda text: text.replace("ring_probe band 2 128", "ring_probe band 2 300"), "out of range"),
    (lambda text: text.replace("1.01332E-08 1.13946E-08", "1.13946E-08 1.01332E-08"), "out of order"),
    (lambda text: text.replace("ring_done", "ring_error lane 0 stopped rising"), "stopped rising"),
])
def test_log_faults_fail(change, message):
    text = change((CASES / "ring_log.txt").read_text())
    with pytest.raises(ring_bench.BenchError, match=message):
        ring_bench.parse_log(text)


def test_fine_lsb_needs_falling_frequency():
    probes = [("band", 6, 128, 0.0, 1.25e-9), ("fine", 6, 144, 0.0, 1.24e-9)]
    with pytest.raises(ring_bench.BenchError, match="not slower"):
        ring_bench.fine_lsb(probes, 6)
    with pytest.raises(ring_bench.BenchError, match="fewer than two"):
        ring_bench.fine_lsb(probes[:1], 6)


# CODES IN THE CONTROL SCRIPT

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("band, fine", [(21, 139), (6, 127), (10, 128), (0, 255), (31, 0)])
def test_control_sets_codes(tmp_path, band, fine):
    sources = "\n".join(f"vs_{name} l_{name} 0 0\nr_{name} l_{name} 0 1k"
                        for name in ring_bench.LOGIC_OUTPUTS if name[:2] in ("ba", "ft", "fb"))
    deck = tmp_path / "codes.sp"
    deck.write_text(f"""codes
{sources}
.control
let band_code = {band}
let fine_code = {fine}
{ring_bench.set_code(1.8)}
op
print all
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "-n", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr
    levels = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.startswith("l_"))
    wanted = code_levels(band, fine)
    assert len(levels) == 24
    for name, value in levels.items():
        assert float(value) == pytest.approx(1.8 * wanted[name[2:]]), name


# SECOND BAND

def guessed_band(tmp_path, period, first=8):
    deck = tmp_path / "guess.sp"
    deck.write_text(f"""guess
v1 a 0 1
r1 a 0 1k
.control
let period = {period:.6e}
let band_first = {first}
{ring_bench.second_band(1 / 800e6)}
echo "band_at $&band_code"
quit
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr
    found = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("band_at")]
    assert len(found) == 1
    return int(float(found[0]))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("period, band", [
    (1.3266e-9, 7),      # band 8 at tt in the model bench's table, 800 MHz in band 7
    (1.7661e-9, 2),      # ss_hot, band 2
    (1.0016e-9, 15),     # ff_cold, band 15
    (1.26e-9, 7),        # a guess of band 8 itself steps toward a slower band
    (1.24e-9, 9),        # or toward a faster one
    (10e-9, 0),          # far too slow: clipped to the fastest band
    (0.3e-9, 31),        # far too fast: clipped to the slowest band
])
def test_second_band_guess(tmp_path, period, band):
    assert guessed_band(tmp_path, period) == band


# RING NODES

def test_node_span_takes_the_driving_edges():
    time = np.linspace(0, 8e-9, 6000)
    rises = 1e-9 + np.arange(5) * PERIOD
    node = lane_waveform(time, rises)
    span = (rises[1] + 140e-12, rises[3] + 140e-12)
    assert ring_bench.node_span(time, node, 1.8, span) == pytest.approx([rises[1], rises[3]], abs=1e-13)


def test_node_span_without_a_near_edge_fails():
    time = np.linspace(0, 8e-9, 6000)
    node = lane_waveform(time, 1e-9 + np.arange(5) * PERIOD)
    with pytest.raises(ring_bench.BenchError, match="no ring node edge"):
        ring_bench.node_span(time, node, 1.8, (1e-9 + PERIOD + 0.9e-9, 1e-9 + 3 * PERIOD))
    with pytest.raises(ring_bench.BenchError, match="no ring node edge"):
        ring_bench.node_span(time, node, 1.8, (0.5e-9, 1e-9 + 3 * PERIOD))


# EDGE POLLING IN THE CONTROL SCRIPT

def edge_deck(tmp_path, count, edge, period, stop_after=None):
    """A stand-in lane 0 rising through mid-rail at (k + 1/4) periods, run to an edge from
    t_from = 3.3 periods with a period estimate 5% long."""
    wave = f"0.9 - 0.9*cos(6.283185307*time/{period:.6e})"
    if stop_after is not None:
        wave = f"({wave})*(time < {stop_after:.6e})"
    deck = tmp_path / "edge.sp"
    deck.write_text(f"""edge
bp p0 0 v = {wave}
rp p0 0 1k
.control
let period = {1.05 * period:.6e}
let t_next = 1e-9
stop when time gt $&t_next
tran 10p 100n 0 10p
let t_from = {3.3 * period:.6e}
{ring_bench.run_to_edge(1.8, count, edge)}
echo "edge_at $&t_edge"
.endc
.end
""")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("count, edge, wanted", [(1, "rise", 4.25), (3, "rise", 6.25), (3, "cross", 4.75), (2, "cross", 4.25)])
def test_run_to_edge_finds_the_counted_edge(tmp_path, count, edge, wanted):
    period = 1.25e-9
    done = edge_deck(tmp_path, count, edge, period)
    assert done.returncode == 0, done.stdout[-1500:]
    found = [float(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("edge_at")]
    assert found and found[0] == pytest.approx(wanted * period, abs=2e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_to_edge_fails_where_the_lane_stops(tmp_path):
    done = edge_deck(tmp_path, 3, "rise", 1.25e-9, stop_after=6.5e-9)
    assert done.returncode != 0
    assert "ring_error" in done.stdout
    with pytest.raises(ring_bench.BenchError, match="stopped"):
        ring_bench.parse_log(done.stdout)
