import json
import math
from pathlib import Path

import numpy as np
import pytest

from riedge import model, model_bench
from riedge.model import ModelError
from riedge.model_bench import BenchError
from test_model import square_wave

CASES = Path(__file__).resolve().parent / "cases"
T_REF = model.REF_PERIOD


def quiet_fit(**changes):
    fit = json.loads((CASES / "model_fit_synthetic.json").read_text())
    fit["divider_cycles"] = {int(ratio): tuple(cycles) for ratio, cycles in fit["divider_cycles"].items()}
    fit.update(ring_noise={}, ref_jitter_s=0.0, ring_start_s=0.0, bias_start_s=0.0)
    fit.update(changes)
    return fit


def transient(**kinds):
    table = {kind: [0.0] for kind in model.TRANSIENT_KINDS}
    table.update(kinds)
    return table


def ring_phase_after(fit, bands, half_cycles=False, fines=None):
    """Ring phase at the end of one reference cycle per band in `bands`, fine 128 unless given,
    ring running."""
    plant = model.Plant(fit, seed=1)
    plant.start(0.0)
    outputs = {"bias_en": 1, "dco_en": 1, "ratio": 8, "div_rstb": 0, "fine": model.FINE_CENTRE}
    fines = fines or [model.FINE_CENTRE] * len(bands)
    for cycle, (band, fine) in enumerate(zip(bands, fines)):
        outputs["band"], outputs["fine"] = band, fine
        start = cycle * T_REF
        if half_cycles:
            plant.interval(start, start + T_REF / 2, outputs)
            plant.interval(start + T_REF / 2, start + T_REF, outputs)
        else:
            plant.interval(start, start + T_REF, outputs)
    return plant.ring.phase, plant


# BAND CHANGE KINDS
@pytest.mark.parametrize("before, after, kind", [
    (3, 4, "up_ordinary"), (4, 3, "down_ordinary"), (7, 8, "up_bit3"), (8, 7, "down_bit3"),
    (23, 24, "up_bit3"), (24, 23, "down_bit3"), (15, 16, "up_bit4"), (16, 15, "down_bit4"), (16, 24, "up_bit3")])
def test_band_change_kinds(before, after, kind):
    assert model.band_change_kind(before, after) == kind


@pytest.mark.parametrize("before, after", [(5, 5), (-1, 0), (31, 32)])
def test_no_band_change_fails(before, after):
    with pytest.raises(ModelError):
        model.band_change_kind(before, after)


# PLANT TRANSIENT
def test_transient_moves_the_phase_by_its_integral():
    errors = [0.004, -0.001, 0.0005]
    bands = [3] * 2 + [4] * 6
    immediate, plant = ring_phase_after(quiet_fit(), bands)
    carried, _ = ring_phase_after(quiet_fit(band_transient=transient(up_ordinary=errors)), bands)
    settled = plant.table.frequency(4, model.FINE_CENTRE)
    assert carried - immediate == pytest.approx(settled * T_REF * sum(errors), rel=1e-6)


def test_transient_counts_reference_cycles_not_intervals():
    errors = [0.003, 0.002]
    bands = [3] * 2 + [4] * 5
    fit = quiet_fit(band_transient=transient(up_ordinary=errors))
    whole, _ = ring_phase_after(fit, bands)
    halves, _ = ring_phase_after(fit, bands, half_cycles=True)
    assert halves == pytest.approx(whole, rel=1e-12)


def test_up_and_down_take_their_own_kind():
    fit = quiet_fit(band_transient=transient(up_bit4=[0.002], down_bit4=[-0.003]))
    base = quiet_fit()
    up, plant = ring_phase_after(fit, [15, 16, 16])
    up_plain, _ = ring_phase_after(base, [15, 16, 16])
    down, _ = ring_phase_after(fit, [16, 15, 15])
    down_plain, _ = ring_phase_after(base, [16, 15, 15])
    assert up - up_plain == pytest.approx(0.002 * plant.table.frequency(16, 128) * T_REF, rel=1e-6)
    assert down - down_plain == pytest.approx(-0.003 * plant.table.frequency(15, 128) * T_REF, rel=1e-6)


def test_fit_without_transient_keeps_the_immediate_step():
    fit = quiet_fit()
    plain, plant = ring_phase_after(fit, [3, 4, 4])
    expected = T_REF * (plant.table.frequency(3, 128) + 2 * plant.table.frequency(4, 128))
    assert plain == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("table", [
    {kind: [0.0] for kind in model.TRANSIENT_KINDS[:-1]},
    transient(up_ordinary=[]),
    transient(up_ordinary=[float("nan")]),
    transient(up_ordinary=["0.001"]),
    transient(up_ordinary=[0.2]),
    transient(up_ordinary=0.001),
    dict(transient(), extra=[0.0]),
    [0.0] * 6,
])
def test_garbled_transient_fails(table):
    with pytest.raises(ModelError):
        model.Plant(quiet_fit(band_transient=table), seed=1)


# PLANT CODE RESPONSE
def test_code_response_delays_the_phase_by_its_sum():
    response = [0.5, 0.1]
    fines = [128, 128, 136, 136, 136, 136]
    bands = [5] * len(fines)
    immediate, plant = ring_phase_after(quiet_fit(), bands, fines=fines)
    lagging, _ = ring_phase_after(quiet_fit(code_response=response), bands, fines=fines)
    owed = plant.table.frequency(5, 128) - plant.table.frequency(5, 136)
    assert owed > 0
    assert lagging - immediate == pytest.approx(owed * T_REF * 0.6, rel=1e-6)


def test_code_response_of_a_step_down_has_the_other_sign():
    response = [0.3]
    fines = [136, 136, 128, 128]
    bands = [5] * len(fines)
    immediate, plant = ring_phase_after(quiet_fit(), bands, fines=fines, half_cycles=True)
    lagging, _ = ring_phase_after(quiet_fit(code_response=response), bands, fines=fines, half_cycles=True)
    owed = plant.table.frequency(5, 136) - plant.table.frequency(5, 128)
    assert owed < 0
    assert lagging - immediate == pytest.approx(owed * T_REF * 0.3, rel=1e-6)


def test_a_balanced_dither_owes_nothing_over_its_period():
    fines = [128, 129] * 6 + [128, 128]
    bands = [5] * len(fines)
    immediate, _ = ring_phase_after(quiet_fit(), bands, fines=fines)
    lagging, plant = ring_phase_after(quiet_fit(code_response=[0.05, 0.01]), bands, fines=fines)
    step = plant.table.frequency(5, 128) - plant.table.frequency(5, 129)
    assert abs(lagging - immediate) < 1e-3 * step * T_REF


@pytest.mark.parametrize("response", [[], [float("inf")], [1.2], ["0.1"], 0.1, [True]])
def test_garbled_code_response_fails(response):
    with pytest.raises(ModelError):
        model.Plant(quiet_fit(code_response=response), seed=1)


def dither_phase(fit, fraction, cycles=32):
    numerator, denominator = fraction
    fines = model_bench.dither_codes(numerator, denominator, cycles)
    return ring_phase_after(fit, [5] * cycles, fines=fines)


@pytest.mark.parametrize("fraction, changes", [((1, 2), 32), ((1, 4), 16), ((1, 16), 4)])
def test_code_kick_adds_its_share_at_every_change(fraction, changes):
    kick = 2e-5
    plain, plant = dither_phase(quiet_fit(), fraction)
    kicked, _ = dither_phase(quiet_fit(code_kick=kick), fraction)
    # the pattern's last change back to the base code would fall after the run
    assert kicked - plain == pytest.approx((changes - 1) * kick * plant.table.frequency(5, 128) * T_REF, rel=2e-3)


@pytest.mark.parametrize("kick", [float("nan"), 0.2, "1e-5"])
def test_garbled_code_kick_fails(kick):
    with pytest.raises(ModelError):
        model.Plant(quiet_fit(code_kick=kick), seed=1)


# RING MEASUREMENTS
def edges_of(steps, stop):
    """Rising edges of a ring that runs at each (start time, frequency) of steps until the next."""
    edges, phase = [], 0.0
    for index, (begin, frequency) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else stop
        count = math.floor(phase) + 1
        while count <= phase + frequency * (end - begin):
            edges.append(begin + (count - phase) / frequency)
            count += 1
        phase += frequency * (end - begin)
    return np.array(edges)


def ring_edges(frequencies, period=T_REF, settled_hz=800e6, cycles_after=4, start=0.0):
    """Rising edges of a ring that runs at frequencies[k] in reference cycle k from start, then at
    settled_hz, with one settled cycle before start."""
    steps = [(start - period, settled_hz)] + [(start + k * period, f) for k, f in enumerate(frequencies)]
    steps.append((start + len(frequencies) * period, settled_hz))
    return edges_of(steps, start + (len(frequencies) + cycles_after) * period)


def test_cycle_errors_known_answer():
    settled = 800e6
    wanted = [3e-4, -1e-4, 2e-5]
    edges = ring_edges([settled * (1 + e) for e in wanted], settled_hz=settled)
    errors = model_bench.cycle_errors(edges, 0.0, 6, 2)
    assert errors[:3] == pytest.approx(wanted, abs=2e-7)
    assert errors[3:] == pytest.approx([0, 0, 0], abs=2e-7)


def test_step_response_of_a_slow_ring_is_positive_and_sums_its_lag():
    settled = 780e6
    edges = ring_edges([settled * 1.001, settled * 1.0005], settled_hz=settled, cycles_after=9)
    errors = model_bench.cycle_errors(edges, 0.0, 10, 3)
    assert np.sum(errors) == pytest.approx(0.0015, abs=5e-5)
    assert errors[0] > errors[1] > 0


@pytest.mark.parametrize("edges", [np.array([]), np.array([1e-9]), np.array([2e-9, 1e-9, 3e-9]),
                                   np.array([0.0, np.nan, 2e-9])])
def test_garbled_edges_fail(edges):
    with pytest.raises(BenchError):
        model_bench.ring_phase(edges, [0.5e-9])


def test_record_outside_the_edges_fails():
    edges = ring_edges([800e6] * 2, cycles_after=1)
    with pytest.raises(BenchError):
        model_bench.cycle_errors(edges, 0.0, 5, 2)


def test_stopped_ring_fails():
    edges = np.concatenate([np.arange(-10e-9, 10e-9, 1.25e-9), np.arange(30e-9, 60e-9, 1.25e-9)])
    with pytest.raises(BenchError):
        model_bench.cycle_errors(edges, 0.0, 5, 2)


def test_a_period_that_straddles_the_change_goes_to_the_change():
    # the ring switches 0.3 ns late, so the first cycle keeps the old frequency for 3% of it
    old, new = 800e6, 760e6
    edges = edges_of([(-10e-9, old), (0.3e-9, new)], 60e-9)
    errors = model_bench.cycle_errors(edges, 0.0, 5, 2)
    assert errors[0] == pytest.approx((old / new - 1) * 0.03, rel=0.02)
    assert errors[1:] == pytest.approx([0, 0, 0, 0], abs=1e-6)


def test_record_without_a_settled_lead_fails():
    edges = np.arange(0, 60e-9, 1.25e-9)
    with pytest.raises(BenchError):
        model_bench.cycle_errors(edges, 0.0, 4, 2)


def test_mean_frequency_known_answer():
    edges = np.arange(0, 50e-9, 1.25e-9)
    assert model_bench.mean_frequency(edges, 3.3e-9, 43.3e-9) == pytest.approx(800e6, rel=1e-9)


# DITHER AND WALKS
def test_dither_codes_follow_a_first_order_accumulator():
    assert model_bench.dither_codes(1, 2, 4) == [128, 129, 128, 129]
    assert model_bench.dither_codes(1, 4, 8) == [128, 128, 128, 129] * 2
    assert model_bench.dither_codes(1, 16, 16) == [128] * 15 + [129]


def test_dither_error_known_answer():
    low, high = 800e6, 799.5e6
    assert model_bench.dither_error(799.875e6, low, high, 0.25) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.dither_error(799.9e6, low, high, 0.25) == pytest.approx(0.05, rel=1e-6)
    assert model_bench.dither_error(799.7e6, low, high, 0.5) == pytest.approx(-0.1, rel=1e-6)


def test_dither_error_with_the_codes_swapped_fails():
    with pytest.raises(BenchError):
        model_bench.dither_error(799.75e6, 799.5e6, 800e6, 0.5)


@pytest.mark.parametrize("fraction", [0.0, 1.0, float("nan")])
def test_dither_error_outside_a_fraction_fails(fraction):
    with pytest.raises(BenchError):
        model_bench.dither_error(799.75e6, 800e6, 799.5e6, fraction)


def test_toggles_per_cycle_of_each_fraction():
    assert model_bench.toggles_per_cycle(1, 2) == 1.0
    assert model_bench.toggles_per_cycle(1, 4) == 0.5
    assert model_bench.toggles_per_cycle(1, 16) == 0.125


def test_dither_kick_known_answer_and_sign():
    kick = 0.04
    errors = {"half": kick * 1.0, "quarter": kick * 0.5, "sixteenth": kick * 0.125}
    assert model_bench.dither_kick(errors) == pytest.approx(kick)
    assert model_bench.dither_kick({name: -value for name, value in errors.items()}) == pytest.approx(-kick)


@pytest.mark.parametrize("errors", [{"half": 0.01, "quarter": 0.01}, {"half": 0.01, "quarter": float("nan"),
                                                                       "sixteenth": 0.0}])
def test_dither_kick_without_every_fraction_fails(errors):
    with pytest.raises(BenchError):
        model_bench.dither_kick(errors)


def test_walk_drift_known_answer():
    assert model_bench.walk_drift(800e6, 800.004e6, 400e3, 20) == pytest.approx(0.0005)
    assert model_bench.walk_drift(800.004e6, 800e6, 400e3, 20) == pytest.approx(0.0005)


@pytest.mark.parametrize("arguments", [(800e6, 800e6, 0.0, 20), (800e6, 800e6, 400e3, 0), (0.0, 800e6, 400e3, 20)])
def test_walk_drift_without_its_inputs_fails(arguments):
    with pytest.raises(BenchError):
        model_bench.walk_drift(*arguments)


@pytest.mark.parametrize("drifts", [{"bands": 0.005, "codes": 0.03}, {"bands": 0.03, "codes": 0.005}])
def test_walk_gate_rejects_the_worst_in_either_place(drifts):
    with pytest.raises(BenchError):
        model_bench.check_block_figures({"walk_drift_lsb_per_cycle": drifts})


def test_walk_gate_passes_settled_walks():
    worst = model_bench.check_block_figures({"walk_drift_lsb_per_cycle": {"bands": 0.004, "codes": 0.012}})
    assert worst == 0.012


def test_walk_gate_without_figures_fails():
    with pytest.raises((BenchError, ValueError)):
        model_bench.check_block_figures({"walk_drift_lsb_per_cycle": {}})


def test_band_steps_in_lsb_known_answer():
    period_per_lsb = 1e-12
    periods = 1.25e-9 + np.array([0.0, 80e-12, 160e-12, 264e-12])
    steps = model_bench.band_steps_lsb(1 / periods, period_per_lsb)
    assert steps == pytest.approx([80, 80, 104], rel=1e-9)


# DIVIDER ACROSS A BAND CHANGE
@pytest.mark.parametrize("slow_first", [True, False])
def test_divider_high_count_across_a_band_change(slow_first):
    # a slow band for 40 ns, then one 1.9 times faster, as at the band walk's start
    slow, fast = 2.4e-9, 1.26e-9
    periods = (slow, fast) if slow_first else (fast, slow)
    ring = list(np.arange(periods[0], 40e-9, periods[0]))
    ring += list(np.arange(ring[-1] + periods[1], 110e-9, periods[1]))
    ring = np.array(ring)
    time, clock = square_wave(ring, ring + 0.5e-9, 110e-9)
    after = ring[ring > 3.1e-9]
    ups, downs = after[2::8] + 200e-12, after[6::8] + 240e-12
    _, divider = square_wave(ups, downs[:len(ups)], 110e-9)
    _, reset = square_wave([3.1e-9], [], 110e-9)
    figures = model_bench.divider_figures(time, {"clk": clock, "div": divider, "rstb": reset}, 1.8,
                                          (2e-9, 105e-9), 8, "test")
    assert figures["high"] == 4
    assert figures["first"] == 3


# PLATE PROBES OF EITHER VIEW
SCHEMATIC_DCO = """.subckt dco vdd vss en n0
xs0 vdd vss en n3 n7 n0 n4 dco_stage
xb0 vdd vss n0 ground0 ground1 ground2 ground3 ground4 tie0 tie1 tie2 tie3 tie4 dco_band
.ends
"""
EXTRACTED_DCO = """.subckt dco vdd vss en n0
X1 n0 xb0_s4 sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1
C5 xb0_s0 vss 2.3f
.ends
"""


def test_plate_nodes_follow_the_view_of_the_ring():
    nested = model_bench.plate_nodes(SCHEMATIC_DCO)
    flat = model_bench.plate_nodes(".subckt other a\nxb0_s0 a b c\n.ends\n" + EXTRACTED_DCO)
    assert nested[0] == "xip.xdco.xb0.s0" and nested[-1] == "xip.xdco.xb7.s4" and len(nested) == 40
    assert flat[0] == "xip.xdco.xb0_s0" and flat[-1] == "xip.xdco.xb7_s4"


@pytest.mark.parametrize("netlist", ["", ".subckt dco a\nm1 a b c d nfet\n.ends\n",
                                     SCHEMATIC_DCO.replace(".ends", "C1 xb0_s0 vss 1f\n.ends")])
def test_plate_nodes_of_a_garbled_netlist_fail(netlist):
    with pytest.raises(BenchError):
        model_bench.plate_nodes(netlist)
