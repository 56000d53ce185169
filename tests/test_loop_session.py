"""The loop bench's staged ngspice run: reference shifts, register-write files and failures."""

import pathlib
import shutil

import numpy as np
import pytest

from riedge import loop_bench, measure
from riedge.loop_bench import REF_EDGE, REF_PERIOD, BenchError, Session

VDD = 1.8


def deck(vdd=VDD, extra=""):
    """The reference PULSE of a session deck into an RC, with no run in its control block."""
    return f"""staged reference
vref ref_source 0 PULSE({loop_bench.pulse_values(vdd, 0.0)})
rref ref_source ref_in 200
cref ref_in 0 5f
{extra}
.tran 10p {40 * REF_PERIOD:.6e} 0 100p
.control
set noaskquit
.endc
.end
"""


def rising(time, signals):
    return measure.crossings(time, signals["ref_in"], VDD / 2, "rise")


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_pulse_matches_the_pwl_reference():
    shift = 37e-12
    values = [float(v) for v in loop_bench.pulse_values(VDD, shift).split()]
    low, high, delay, rise, fall, width, period = values
    assert (low, high, rise, fall, period) == (0.0, VDD, REF_EDGE, REF_EDGE, REF_PERIOD)
    pwl = " ".join(line[1:] for line in loop_bench.reference_pwl(VDD, 3, lambda k: shift).splitlines()).split()
    points = np.array(pwl, dtype=float).reshape(-1, 2)
    # first rise starts at delay, the fall starts width after the rise ends
    assert points[1][0] == pytest.approx(delay)
    assert points[3][0] == pytest.approx(delay + rise + width)
    assert points[5][0] == pytest.approx(delay + period)


def test_preset_writes_stage_the_fraction_before_the_load():
    writes = loop_bench.preset_writes(40, 131.3)
    assert [cycle for cycle, _, _ in writes] == [40, 41, 43, 47, 48, 51, 52, 55, 56]
    assert [address for _, address, _ in writes] == [10, 3, 4, 5, 6, 5, 6, 5, 6]
    assert writes[0][2] == 77 and writes[1][2] == 131
    assert writes[2][2] == loop_bench.GEAR_FINE | loop_bench.GEAR_TRACK
    assert [data for _, _, data in writes[3:]] == [0x50, 0x50, 0x60, 0x60, 0x70, 0x70]


def test_pull_in_gains_reach_the_right_decisions():
    """A write at edge n acts on the decision of edge n + 1: GEAR on the run's first edge,
    Kp 1/2 on its fifth, Kp 1/4 on its ninth and Kp 1/8 on its thirteenth."""
    writes = loop_bench.preset_writes(40, 131.3)
    start = 40 + loop_bench.START_AFTER_WRITE
    acting = {(address, data): cycle + 1 for cycle, address, data in writes}
    assert acting[(4, loop_bench.GEAR_FINE | loop_bench.GEAR_TRACK)] == start
    assert acting[(5, loop_bench.KP_HALF)] == start + 4
    assert acting[(5, loop_bench.KP_QUARTER)] == start + 8
    assert acting[(5, loop_bench.KP_FINE)] == start + 12
    assert acting[(6, loop_bench.KI_FINE)] == start + 13


def test_kp_bytes_give_the_pull_in_gains():
    for byte, gain in [(loop_bench.KP_PULL_IN, 1.0), (loop_bench.KP_HALF, 0.5), (loop_bench.KP_QUARTER, 0.25),
                       (loop_bench.KP_FINE, 1 / 8)]:
        assert 16 / 2 ** (byte >> 4) == gain
    assert 16 / 2 ** (loop_bench.KP_FINE >> 4) == loop_bench.figures.KP_FINE


def test_session_deck_fills_every_field(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
             "kit_cells": tmp_path / "kit.spice", "vdd": VDD, "vvp": tmp_path / "riedge.vvp"}
    text = loop_bench.session_deck(setup, {"band": 8, "fine": 94, "writes": 1}, 500e-9, 12.5e-12)
    assert "@" not in text
    assert text.splitlines()[0].startswith("riedge")
    assert f"PULSE({loop_bench.pulse_values(VDD, 0.0)})" in text
    assert '"+band=8" "+fine=94" "+writes=1" "+trace"' in text
    assert ".tran 25p 5.000000e-07 0 1.2500e-11" in text
    assert "pwl(0 0\n+" not in text.lower() and "vgrid" not in text.lower()


def test_wait_byte_covers_the_bias_and_the_presets():
    """The bias wait (two cycles a step) outlasts the bias's 87.8 ns start at ss_hot and the
    six preset writes that follow CTRL, and stays below the register default; the ring wait
    is the register default."""
    presets = loop_bench.presets_for(8, 94.5)
    bias_cycles = 2 * (presets["wait"] & 0xF)
    assert presets["wait"] >> 4 == loop_bench.register_default("RING_WAIT_DEFAULT") == 4
    assert bias_cycles * REF_PERIOD > 87.8e-9
    assert presets["wait"] & 0xF < loop_bench.register_default("BIAS_WAIT_DEFAULT") == 8
    writes_after_ctrl = len([key for key in ("kp", "ki", "band", "frac", "fine", "gear") if key in presets])
    assert bias_cycles > writes_after_ctrl
    deck = loop_bench.session_deck({"header": "h", "netlist": "n", "kit_cells": "k", "vdd": VDD, "vvp": "v"},
                                   presets, 100e-9, 12.5e-12)
    assert '"+wait=69"' in deck


def test_wait_byte_takes_the_ring_wait_of_the_register_block():
    cases = pathlib.Path(__file__).parent / "cases"
    assert loop_bench.register_default("RING_WAIT_DEFAULT", cases / "regs_wait_plain.sv") == 6
    assert loop_bench.register_default("BIAS_WAIT_DEFAULT", cases / "regs_wait_plain.sv") == 3
    assert loop_bench.wait_byte(cases / "regs_wait_plain.sv") == (6 << 4) | loop_bench.BIAS_WAIT_STEPS


@pytest.mark.parametrize("name", ["regs_wait_missing.sv", "regs_wait_twice.sv", "regs_wait_hex.sv",
                                  "regs_wait_wide.sv", "regs_wait_absent.sv"])
def test_wait_byte_fails_on_a_garbled_register_block(name):
    with pytest.raises(BenchError):
        loop_bench.wait_byte(pathlib.Path(__file__).parent / "cases" / name)


def trace_rows(codes, integral=128 << 20, dither=0):
    """Logic trace rows as the wrapper writes them: row n holds the code applied after edge n - 1."""
    rows = []
    for cycle in range(len(codes) + 1):
        code = 128 if cycle == 0 else codes[cycle - 1]
        rows.append([cycle, 128, 0, 0, 0, 1, code, integral + cycle, dither + 2 * cycle])
    return np.array(rows)


def test_filter_state_takes_the_row_after_the_edge():
    codes = [120, 121, 122, 123, 124, 125, 126, 127, 128, 129]
    rows = trace_rows(codes)
    assert loop_bench.filter_state(rows, codes, 4) == (124, (128 << 20) + 5, 10)
    assert loop_bench.filter_state(rows, codes, 0) == (120, (128 << 20) + 1, 2)


def test_filter_state_fails_on_a_trace_one_cycle_off():
    codes = [120, 121, 122, 123, 124, 125, 126, 127, 128, 129]
    with pytest.raises(BenchError, match="differs"):
        loop_bench.filter_state(trace_rows(codes), [119] + codes[:-1], 4)
    with pytest.raises(BenchError, match="differs"):
        loop_bench.filter_state(trace_rows(codes), codes[1:] + [130], 4)


def test_filter_state_fails_on_a_short_or_garbled_trace():
    codes = [120, 121, 122, 123, 124, 125, 126, 127, 128, 129]
    rows = trace_rows(codes)
    with pytest.raises(BenchError, match="columns"):
        loop_bench.filter_state(rows[:, :6], codes, 4)
    with pytest.raises(BenchError, match="one row a cycle"):
        loop_bench.filter_state(np.delete(rows, 3, axis=0), codes, 4)
    with pytest.raises(BenchError, match="too short"):
        loop_bench.filter_state(rows[:5], codes[:4], 2)
    with pytest.raises(BenchError, match="outside"):
        loop_bench.filter_state(rows, codes, 10)


def gear_rows(cycles, left_at=None):
    """Logic trace rows in fine gear, out of it from row left_at on."""
    rows = trace_rows([128] * (cycles - 1))
    if left_at is not None:
        rows[left_at:, 5] = 0
    return rows


def test_held_fine_gear_passes_a_steady_response():
    loop_bench.held_fine_gear(gear_rows(200), np.full(200, 9), 60, 156)
    # the gear left after the response, and the band changed just before and just after it
    loop_bench.held_fine_gear(gear_rows(200, left_at=158), np.full(200, 9), 60, 156)
    bands = np.full(200, 9)
    bands[:60], bands[157:] = 8, 10
    loop_bench.held_fine_gear(gear_rows(200), bands, 60, 156)


def test_held_fine_gear_fails_a_gear_change_or_a_hop_inside():
    with pytest.raises(BenchError, match="fine gear at edge 156"):
        loop_bench.held_fine_gear(gear_rows(200, left_at=157), np.full(200, 9), 60, 156)
    with pytest.raises(BenchError, match="fine gear at edge 60"):
        loop_bench.held_fine_gear(gear_rows(200, left_at=61), np.full(200, 9), 60, 156)
    bands = np.full(200, 9)
    bands[100:] = 10
    with pytest.raises(BenchError, match="band changed from 9 at edge 100"):
        loop_bench.held_fine_gear(gear_rows(200), bands, 60, 156)
    bands = np.full(200, 9)
    bands[60] = 8
    with pytest.raises(BenchError, match="band changed"):
        loop_bench.held_fine_gear(gear_rows(200), bands, 60, 156)


def test_held_fine_gear_fails_a_short_or_garbled_trace():
    with pytest.raises(BenchError, match="outside"):
        loop_bench.held_fine_gear(gear_rows(150), np.full(200, 9), 60, 156)
    with pytest.raises(BenchError, match="outside"):
        loop_bench.held_fine_gear(gear_rows(200), np.full(150, 9), 60, 156)
    with pytest.raises(BenchError, match="columns"):
        loop_bench.held_fine_gear(gear_rows(200)[:, :5], np.full(200, 9), 60, 156)


def test_kit_buffer_gets_junctions():
    cell = """.subckt buf A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""
    lines = loop_bench.with_junctions(cell).splitlines()
    assert lines[1].endswith("ad=0.17225 as=0.17225 pd=1.83 ps=1.83")
    assert lines[2].endswith("ad=0.265 as=0.265 pd=2.53 ps=2.53")
    assert lines[0] == cell.splitlines()[0] and lines[3] == ".ends"


@pytest.mark.parametrize("drift, expected", [
    ([0.5, 0.2, 0.1, 0.01, 0.01, 0.0], 3),
    ([0.5, 0.01, 0.3, 0.01, 0.01, 0.0], 3),
    ([-0.5, -0.2, -0.01, 0.015, 0.0, 0.0], 2),
])
def test_settled_period_takes_two_quiet_periods(drift, expected):
    """Per-cycle frequencies whose dither-period means drift by the given LSB a cycle."""
    lsb, f0 = 0.0005, 800e6
    periods = f0 * np.cumprod([1.0] + [1 + 2 * lsb * d for d in drift])
    frequency = np.repeat(periods, 2) * np.tile([1 + lsb / 2, 1 - lsb / 2], periods.size)
    settled, measured = loop_bench.settled_period(frequency, lsb)
    assert settled == expected
    np.testing.assert_allclose(measured, drift, atol=2e-3)


def test_settled_period_none_while_drifting():
    lsb, f0 = 0.0005, 800e6
    frequency = f0 * (1 + 0.05 * lsb * np.arange(20))
    assert loop_bench.settled_period(frequency, lsb)[0] is None


def test_session_moves_only_the_edges_after_each_move(tmp_path, ngspice):
    """Short moves, a long one in two steps, and one that goes the shorter way round."""
    session = Session(tmp_path, "staged", deck(), VDD, waves=["ref_in"])
    moves = []
    try:
        session.until(2.25 * REF_PERIOD)
        for target in (50e-12, -30e-12, 4e-9, 11e-9):
            session.move_reference(target)
            moves.append((session.next_edge(), session.shift))
        session.write_registers([(30, 10, 77), (31, 3, 131)])
        session.write_registers([(33, 4, 10)])
        time, signals = session.until(REF_PERIOD * (moves[-1][0] + 3.25) + session.shift)
    finally:
        session.close()
    # the shorter way: 11 ns from 4 ns is -3 ns, so the last shift is 1 ns
    assert [shift for _, shift in moves] == pytest.approx([50e-12, -30e-12, 4e-9, 1e-9], abs=1e-15)
    edges = rising(time, signals)
    intervals = np.diff(edges)
    assert np.all((intervals > 0.5 * REF_PERIOD) & (intervals < 1.5 * REF_PERIOD)), "an edge was lost or doubled"
    # Edges 0 to 2 come before the first move. The move to -30 ps waits for the low half of
    # cycle 3, after edge 3, and the long move of 4.03 ns makes both its steps in the low half
    # of that same cycle, so edge 3 keeps the first move's 50 ps. The last move takes -1.5 ns
    # before edge 5 and another -1.5 ns after it.
    delay = edges[0] - 0.5 * REF_PERIOD
    moved = edges - delay - (np.arange(len(edges)) + 0.5) * REF_PERIOD
    expected = [0, 0, 0, 50e-12, 4e-9, 2.5e-9] + [1e-9] * (len(edges) - 6)
    assert moved == pytest.approx(expected, abs=0.5e-12)
    assert [edge for edge, _ in moves] == [3, 4, 4, 6]
    assert (session.workdir / "logic_writes_1.txt").read_text() == "30 10 77\n31 3 131\n"
    assert (session.workdir / "logic_writes_2.txt").read_text() == "33 4 10\n"
    assert session.steps["staged"] == len(time) and session.cpu > 0


def test_wrapped_takes_the_shorter_way():
    assert loop_bench.wrapped(3e-9) == pytest.approx(3e-9)
    assert loop_bench.wrapped(7e-9) == pytest.approx(-3e-9)
    assert loop_bench.wrapped(-7e-9) == pytest.approx(3e-9)
    assert loop_bench.wrapped(-3e-9) == pytest.approx(-3e-9)


def test_session_fails_on_a_deck_that_does_not_run(tmp_path, ngspice):
    session = Session(tmp_path, "broken", deck(extra="xmissing ref_in 0 no_such_subckt"), VDD, waves=["ref_in"])
    try:
        with pytest.raises(BenchError):
            session.until(2.25 * REF_PERIOD)
    finally:
        session.close()


def test_session_fails_on_a_stop_past_the_end(tmp_path, ngspice):
    session = Session(tmp_path, "short", deck(), VDD, waves=["ref_in"])
    try:
        with pytest.raises(BenchError, match="stopped at"):
            session.until(45 * REF_PERIOD)
    finally:
        session.close()


def test_session_fails_on_a_missing_vector(tmp_path, ngspice):
    session = Session(tmp_path, "novector", deck(), VDD, waves=["ref_in", "no_such_node"])
    try:
        with pytest.raises((BenchError, measure.MeasurementError)):
            session.until(2.25 * REF_PERIOD)
    finally:
        session.close()


def test_measure_trace_reads_the_rows_it_is_given():
    codes = list(range(120, 132))
    rows = trace_rows(codes)
    cycles, fine, early = loop_bench.measure_trace(rows)
    assert np.array_equal(cycles, rows[:, 0])
    assert np.allclose(fine, rows[:, 1] + rows[:, 2] / 4096.0)
    assert np.array_equal(early, rows[:, 3])


def test_measure_trace_fails_on_too_few_columns():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.measure_trace(trace_rows(list(range(120, 132)))[:, :5])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.measure_trace(np.arange(6.0))
