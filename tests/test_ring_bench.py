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


# BAND SEARCH

TARGET = 1 / 800e6


def control_result(tmp_path, lines):
    """Run control lines on an idle circuit and return the process and the band_code they leave."""
    deck = tmp_path / "search.sp"
    deck.write_text(f"""search
v1 a 0 1
r1 a 0 1k
.control
{lines}
echo "band_at $&band_code"
quit
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = [int(float(line.split()[1])) for line in done.stdout.splitlines() if line.startswith("band_at")]
    return done, found


def nearest(tmp_path, first, second):
    (band_a, period_a), (band_b, period_b) = first, second
    return control_result(tmp_path, f"""let band_a = {band_a}
let period_a = {period_a:.9e}
let band_b = {band_b}
let period_b = {period_b:.9e}
{ring_bench.nearest_band(TARGET, ("band_a", "period_a"), ("band_b", "period_b"))}""")


def affine(band, start=1.0e-9, per_band=0.065e-9):
    return start + per_band * band


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("first, second, start, per_band, band", [
    (8, 6, 1.0e-9, 0.065e-9, 4),       # 800 MHz at band 3.85, reached from a slower pair
    (6, 8, 1.0e-9, 0.065e-9, 4),       # the same pair in the other order
    (8, 10, 0.7e-9, 0.035e-9, 16),     # 800 MHz at band 15.7, from a faster pair
    (10, 8, 0.7e-9, 0.035e-9, 16),
    (5, 7, 1.0e-9, 0.04e-9, 6),        # 800 MHz at band 6.25, between the two
    (8, 6, 1.3e-9, 0.065e-9, 0),       # every band too slow: clipped to the fastest
    (8, 10, 0.5e-9, 0.015e-9, 31),     # every band too fast: clipped to the slowest
])
def test_nearest_band_known(tmp_path, first, second, start, per_band, band):
    done, found = nearest(tmp_path, (first, affine(first, start, per_band)), (second, affine(second, start, per_band)))
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr, done.stdout[-1500:]
    assert found == [band]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("second", [
    (6, affine(8)),               # no change across two codes
    (6, affine(10)),              # the faster band timed slower
    (6, affine(6) / 2),           # timed on a wrong edge: half a period
    (10, 2 * affine(10)),         # or two periods
    (8, affine(8)),               # the same band twice
    (6, -affine(6)),              # no period at all
])
def test_garbled_band_probe_is_rejected(tmp_path, second):
    done, found = nearest(tmp_path, (8, affine(8)), second)
    assert done.returncode != 0 and found == []
    with pytest.raises(ring_bench.BenchError, match="band step out of bounds"):
        ring_bench.parse_log(done.stdout)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("first, period, band", [
    (8, 1.3e-9, 6),      # slow: toward the faster bands
    (8, 1.2e-9, 10),     # fast: toward the slower bands
    (1, 1.3e-9, 3),      # the range ends below band 0, so away from the target
    (30, 1.2e-9, 28),    # and above band 31
])
def test_step_band_goes_toward_the_target(tmp_path, first, period, band):
    done, found = control_result(tmp_path, f"let band_first = {first}\nlet period_first = {period:.6e}\n"
                                           f"{ring_bench.step_band(TARGET)}")
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr
    assert found == [band]


def search_deck(tmp_path, start, per_band, per_fine):
    """The whole search around a stand-in ring of period start + per_band*band + per_fine*fine,
    with the lanes and ring nodes as delayed copies of lane 0."""
    vdd = 1.8
    band = " + ".join(f"{2 ** bit}*v(l_band{bit})" for bit in range(5))
    fine = " + ".join([f"16*v(l_ft{unit})" for unit in range(15)] + [f"{2 ** bit}*v(l_fb{bit})" for bit in range(4)])
    period = f"({start:.6e} + {per_band:.6e}*({band})/{vdd} + {per_fine:.6e}*({fine})/{vdd})"
    sources = [f"vs_{name} l_{name} 0 0" for name in ring_bench.LOGIC_OUTPUTS if name[:2] in ("ba", "ft", "fb")]
    lanes = [f"bp{k} p{k} 0 v = {vdd / 2} - {vdd / 2}*cos(6.283185307*(v(phase) - {k / 8}))" for k in range(8)]
    nodes = [f"bn{k} n{k} 0 v = {vdd / 2} - {vdd / 2}*cos(6.283185307*(v(phase) - {k / 8} + 0.02))" for k in range(8)]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(["search stand-in", *sources, f"bf 0 phase i = 1/{period}", "cphase phase 0 1",
                               "rphase phase 0 1e15", ".ic v(phase)=0", ".subckt standin_nodes phase", *nodes,
                               ".ends", "xip phase standin_nodes", *lanes, ".control",
                               ring_bench.control(vdd, False, tmp_path / "lanes.txt"), ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    return ring_bench.parse_log(done.stdout)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("start, probes, nearest_code", [
    # 800 MHz at band 5.25 and fine 159.4: the step band 6 is passed and band 5 probed
    (1.0e-9, [("start", 8, 128), ("step", 6, 128), ("band", 5, 128), ("fine", 5, 192)], (5, 159)),
    # 800 MHz at band 6.2 and fine 153.7: the step band holds it, so no band is probed again
    (0.9618e-9, [("start", 8, 128), ("step", 6, 128), ("fine", 6, 192)], (6, 154)),
])
def test_search_finds_the_known_code(tmp_path, start, probes, nearest_code):
    found = search_deck(tmp_path, start, 0.04e-9, 0.08e-9 / 255)
    assert [probe[:3] for probe in found["probes"]] == probes
    assert found["windows"]["nearest"][:2] == nearest_code
    band = nearest_code[0]
    assert ring_bench.fine_lsb(found["probes"], band) == pytest.approx(
        TARGET / (start + 0.04e-9 * band + 0.08e-9 * 128 / 255) * 0.08e-9 / 255 / (start + 0.04e-9 * band + 0.08e-9 * 192 / 255),
        rel=0.02)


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
