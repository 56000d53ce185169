import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from riedge import dco_bands
from riedge.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SCHEDULE = "dco_divider_run 1.2e-07 1.4e-07 1.7e-07 4e-09 2e-07"
EVENTS = ["dco_event enable 0 0 2e-10 1.202e-07", "dco_event carry 15 16 3e-07 4.2e-07",
          "dco_event carry 16 15 4.3e-07 5.5e-07", "dco_event enable 8 8 7e-07 7.3e-07",
          "dco_event enable 31 31 7.4e-07 7.7e-07"]


def log_text(fine0, fine255, skip=None, divider=SCHEDULE, cpu="dco_cpu_s 301.5", events=EVENTS):
    lines = ["Circuit: riedge oscillator bands"]
    for band, (high, low) in enumerate(zip(fine0, fine255)):
        if band != skip:
            lines.append(f"dco_band {band} {high:.6E} {low:.6E}")
        if band == 0 and divider:
            lines.append(divider)
    lines += events
    if cpu:
        lines.append(cpu)
    return "\n".join(lines)


def falling_bands():
    fine0 = 1.3e9 / (1 + 0.05 * np.arange(32))
    return fine0, fine0 * 0.85


# RUN LOG

def test_parse_known_bands():
    fine0, fine255 = falling_bands()
    high, low, schedule, events, cpu_s = dco_bands.parse(log_text(fine0, fine255))
    assert high == pytest.approx(fine0, rel=1e-6)
    assert low == pytest.approx(fine255, rel=1e-6)
    assert schedule == {"t_start": 1.2e-07, "t_seven": 1.4e-07, "t_six": 1.7e-07, "t_hold": 4e-09, "t_end": 2e-07}
    assert cpu_s == 301.5
    assert [(event["kind"], event["before"], event["after"]) for event in events] == [
        ("enable", 0, 0), ("carry", 15, 16), ("carry", 16, 15), ("enable", 8, 8), ("enable", 31, 31)]
    assert events[1]["start"] == pytest.approx(3e-7) and events[1]["stop"] == pytest.approx(4.2e-7)


def test_columns_not_swapped():
    high, low, _, _, _ = dco_bands.parse(log_text([2e9] * 32, [1e9] * 32))
    assert np.all(high == 2e9) and np.all(low == 1e9)


def test_missing_band_fails():
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError, match="expected bands"):
        dco_bands.parse(log_text(fine0, fine255, skip=17))


def test_band_without_edges_fails():
    fine0, fine255 = falling_bands()
    text = log_text(fine0, fine255).replace(f"dco_band 9 {fine0[9]:.6E} {fine255[9]:.6E}", "dco_band 9 no edges")
    with pytest.raises(ValueError, match="garbled"):
        dco_bands.parse(text)


def test_failed_measure_fails():
    fine0, fine255 = falling_bands()
    fine255[3] = -1
    with pytest.raises(ValueError, match="no frequency"):
        dco_bands.parse(log_text(fine0, fine255))


def test_garbled_line_fails():
    fine0, fine255 = falling_bands()
    text = log_text(fine0, fine255).replace("dco_band 5 ", "dco_band 5 x ", 1)
    with pytest.raises(ValueError):
        dco_bands.parse(text)


def test_missing_divider_run_fails():
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError, match="divider"):
        dco_bands.parse(log_text(fine0, fine255, divider=None))


def test_divider_times_out_of_order_fail():
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError, match="order"):
        dco_bands.parse(log_text(fine0, fine255, divider="dco_divider_run 1.2e-07 1.7e-07 1.4e-07 4e-09 2e-07"))


@pytest.mark.parametrize("cpu", [None, "dco_cpu_s none", "dco_cpu_s 0"])
def test_missing_cpu_time_fails(cpu):
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError):
        dco_bands.parse(log_text(fine0, fine255, cpu=cpu))


@pytest.mark.parametrize("line", ["dco_event enable 0 0 2e-10", "dco_event hop 15 16 3e-07 4.2e-07",
                                  "dco_event carry 15 x 3e-07 4.2e-07", "dco_event carry 15 32 3e-07 4.2e-07",
                                  "dco_event carry 15 16 4.2e-07 3e-07", "dco_event carry 15 16 nan 4.2e-07"])
def test_garbled_event_fails(line):
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError):
        dco_bands.parse(log_text(fine0, fine255, events=EVENTS[:2] + [line]))


def test_missing_events_fail():
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError, match="no enable"):
        dco_bands.parse(log_text(fine0, fine255, events=[]))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        dco_bands.parse("")


# FINE STEP

def test_lsb_near_known_band():
    fine0 = np.array([1000e6, 900e6, 840e6, 700e6])
    fine255 = np.array([850e6, 780e6, 714.5e6, 600e6])
    lsb_pct, band = dco_bands.lsb_near(fine0, fine255)
    assert band == 2
    assert lsb_pct == pytest.approx(100 * 125.5e6 / 255 / 800e6)


def test_lsb_near_picks_the_centred_band_in_either_order():
    fine0 = np.array([880e6, 820e6])
    fine255 = np.array([790e6, 700e6])
    assert dco_bands.lsb_near(fine0, fine255)[1] == 0
    assert dco_bands.lsb_near(fine0[::-1], fine255[::-1])[1] == 1


def test_lsb_near_out_of_range_fails():
    with pytest.raises(MeasurementError, match="no band"):
        dco_bands.lsb_near([1000e6, 900e6], [850e6, 820e6])


# DIVIDER

def divided(ratio, f_lane=1.2e9, cycles=40, delay=90e-12, step=5e-12):
    t = np.arange(0, cycles / f_lane, step)
    lane = 0.9 * (1 + np.sin(2 * np.pi * f_lane * t))
    div = 0.9 * (1 + np.sin(2 * np.pi * f_lane / ratio * (t - delay)))
    return t, lane, div


@pytest.mark.parametrize("ratio", [6, 7, 8])
def test_divider_count_known(ratio):
    t, lane, div = divided(ratio)
    count, period_ratio = dco_bands.divider_count(t, lane, div, 0, t[-1], 0.9)
    assert count == ratio
    assert period_ratio == pytest.approx(ratio, rel=1e-3)


def test_wrong_divider_count_is_rejected():
    t, lane, div = divided(7)
    counts = {8: dco_bands.divider_count(t, lane, div, 0, t[-1], 0.9)}
    assert counts[8][0] == 7
    assert dco_bands.wrong_ratios(counts) == [8]
    counts[7] = (7, 7.0)
    counts[6] = (6, 6.0)
    assert dco_bands.wrong_ratios(counts) == [8]
    assert dco_bands.wrong_ratios({8: (8, 8.0), 7: (7, 7.0), 6: (6, 6.0)}) == []


def test_divider_too_few_edges_fails():
    t, lane, div = divided(8, cycles=12)
    with pytest.raises(MeasurementError, match="divider edges"):
        dco_bands.divider_count(t, lane, div, 0, t[-1], 0.9)


def test_divider_windows_follow_the_schedule():
    windows = dco_bands.divider_windows({"t_start": 20e-9, "t_seven": 40e-9, "t_six": 70e-9, "t_hold": 4e-9,
                                         "t_end": 100e-9})
    assert windows[8] == pytest.approx((20.1e-9, 39.5e-9))
    assert windows[7] == pytest.approx((44.1e-9, 69.5e-9))
    assert windows[6] == pytest.approx((74.1e-9, 100e-9))


# PLATES AND JUNCTIONS

def test_plate_levels_take_the_worst_of_every_plate():
    t = np.linspace(0, 10e-9, 1001)
    plates = {"a": 0.9 + 0.5 * np.sin(2e9 * t), "b": 0.9 + 0.7 * np.cos(2e9 * t)}
    low, high = dco_bands.plate_levels(t, plates, 0, 10e-9)
    assert low == pytest.approx(0.2, abs=1e-3)
    assert high == pytest.approx(1.6, abs=1e-3)
    swapped = dco_bands.plate_levels(t, dict(reversed(list(plates.items()))), 0, 10e-9)
    assert swapped == pytest.approx((low, high))


def test_plate_levels_respect_the_window():
    t = np.linspace(0, 10e-9, 1001)
    plates = {"a": np.where(t < 2e-9, -0.6, 0.9)}
    assert dco_bands.plate_levels(t, plates, 4e-9, 10e-9) == pytest.approx((0.9, 0.9))
    assert dco_bands.plate_levels(t, plates, 0, 10e-9) == pytest.approx((-0.6, 0.9))


def test_junction_peak_takes_the_worst_switch_in_either_order():
    t = np.linspace(0, 10e-9, 1001)
    currents = {"a": np.full(t.size, -1e-15), "b": np.where(t > 5e-9, 2e-9, -3e-9)}
    assert dco_bands.junction_peak(t, currents, 0, 10e-9) == pytest.approx(2e-9)
    assert dco_bands.junction_peak(t, dict(reversed(list(currents.items()))), 0, 10e-9) == pytest.approx(2e-9)
    assert dco_bands.junction_peak(t, currents, 0, 4e-9) == pytest.approx(-1e-15)


def test_empty_window_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        dco_bands.plate_levels(t, {"a": t}, 11e-9, 12e-9)
    with pytest.raises(MeasurementError):
        dco_bands.junction_peak(t, {"a": t}, 11e-9, 12e-9)


def test_excursion_takes_either_rail():
    assert dco_bands.excursion(-0.3, 1.5, 1.8) == pytest.approx(0.3)
    assert dco_bands.excursion(0.1, 2.05, 1.8) == pytest.approx(0.25)
    assert dco_bands.excursion(0.1, 1.7, 1.8) == pytest.approx(-0.1)


def test_plate_names_of_both_views():
    names = dco_bands.plate_names("xdco")
    assert len(names) == 40 and names[:2] == ["xdco.xb0.s0", "xdco.xb0.s1"] and names[-1] == "xdco.xb7.s4"
    assert dco_bands.plate_names("xdco", flat=True)[-1] == "xdco.xb7_s4"


@pytest.mark.parametrize("flat", [False, True])
def test_off_plates_follow_the_band_code(flat):
    names = dco_bands.plate_names("xdco", flat)
    joint = "_" if flat else "."
    assert len(dco_bands.off_plates(31, names)) == 0
    assert len(dco_bands.off_plates(0, names)) == 40
    off = dco_bands.off_plates(16, names)
    assert len(off) == 32 and f"xdco.xb3{joint}s4" not in off and f"xdco.xb3{joint}s0" in off


# SETTLING

def chirp_edges(f_start, rate_hz_per_s, t_stop=200e-9):
    """Rising edges of a ring whose frequency moves linearly from f_start."""
    count = np.arange(int(t_stop * (f_start + max(rate_hz_per_s, 0) * t_stop)) + 1)
    if rate_hz_per_s == 0:
        edges = count / f_start
    else:
        edges = (-f_start + np.sqrt(f_start ** 2 + 2 * rate_hz_per_s * count)) / rate_hz_per_s
    return edges[edges <= t_stop]


def settling_edges(f_final, offset_hz, tau, t_stop=200e-9, step=1e-12):
    """Rising edges of a ring that settles exponentially onto f_final."""
    t = np.arange(0, t_stop, step)
    phase = f_final * t + offset_hz * tau * (1 - np.exp(-t / tau))
    whole = np.floor(phase)
    crossing = np.flatnonzero(np.diff(whole) > 0)
    return t[crossing] + (whole[crossing + 1] - phase[crossing]) / (phase[crossing + 1] - phase[crossing]) * step


@pytest.mark.parametrize("rate", [1e13, -1e13])
def test_settle_rate_known_with_its_sign(rate):
    count, rates = dco_bands.settle_cycles(chirp_edges(800e6, rate), 0, 12, 1e4)
    assert rates == pytest.approx(np.sign(rate) * 10.0, rel=1e-3)
    assert count == 9


def test_steady_ring_settles_at_once():
    count, rates = dco_bands.settle_cycles(chirp_edges(800e6, 0), 0, 12, 1e4)
    assert count == 0
    assert np.max(np.abs(rates)) < 1e-6


def test_settle_count_of_an_exponential():
    # 4 MHz slow with a 10 ns time constant moves 4e6*exp(-t/10 ns) Hz a cycle. Over the
    # window of cycles 7 to 10 that averages about 900 Hz, over cycles 8 to 11 about 330 Hz,
    # against 0.02 LSB of 20 kHz (400 Hz)
    edges = settling_edges(800e6, -4e6, 10e-9)
    count, rates = dco_bands.settle_cycles(edges, 0, 12, 2e4)
    assert count == 8
    assert 30 < rates[0] < 70
    assert rates[7] > 0.02 > rates[8] > 0


def test_late_movement_is_not_hidden_by_early_calm():
    early = chirp_edges(800e6, 0, 80e-9)
    late = early[-1] + chirp_edges(800e6, 5e12, 120e-9)[1:]
    count, rates = dco_bands.settle_cycles(np.concatenate([early, late]), 0, 12, 1e4)
    assert count == 9
    assert abs(rates[0]) < 0.02 and rates[-1] > 0.02


def test_settle_needs_edges_and_a_long_record():
    edges = chirp_edges(800e6, 0)
    with pytest.raises(MeasurementError, match="lane edges"):
        dco_bands.settle_cycles(edges[edges < 50e-9], 0, 12, 1e4)
    with pytest.raises(MeasurementError, match="record"):
        dco_bands.settle_cycles(edges, 0, 4, 1e4)
    with pytest.raises(MeasurementError, match="LSB"):
        dco_bands.settle_cycles(edges, 0, 12, float("nan"))


# EVENTS

def record(kind, before, after):
    return {"kind": kind, "before": before, "after": after, "start": 0, "stop": 1}


RECORDS = [record("enable", 0, 0), record("carry", 15, 16), record("carry", 16, 15), record("enable", 8, 8),
           record("enable", 31, 31)]


def test_labels_of_the_records():
    assert dco_bands.labels(RECORDS, 8) == ["band0", "carry_up", "carry_down", "band800", "band31"]
    with pytest.raises(ValueError):
        dco_bands.labels(RECORDS[:3] + [record("enable", 9, 9)] + RECORDS[4:], 8)
    with pytest.raises(ValueError):
        dco_bands.labels(RECORDS[:1] + [record("carry", 7, 8)] + RECORDS[2:], 8)


@pytest.mark.parametrize("near", [0, 31])
def test_labels_where_the_band_nearest_800_mhz_is_an_end_band(near):
    records = RECORDS[:3] + [record("enable", near, near), RECORDS[4]]
    assert dco_bands.labels(records, near) == ["band0", "carry_up", "carry_down", "band800", "band31"]


def test_labels_without_a_band_at_800_mhz():
    assert dco_bands.labels(RECORDS[:3] + RECORDS[4:], None) == ["band0", "carry_up", "carry_down", "band31"]
    with pytest.raises(ValueError):
        dco_bands.labels(RECORDS, None)


def test_target_line_read_or_refused():
    assert dco_bands.target_held("dco_band 0 1 2\ndco_view extracted\n")
    assert not dco_bands.target_held("dco_band 0 1 2\ndco_bands no band holds 800 MHz\n")
    for text in ["dco_bands no band holds 900 MHz", "dco_bands", f"{dco_bands.NO_TARGET}\n{dco_bands.NO_TARGET}"]:
        with pytest.raises(ValueError):
            dco_bands.target_held(text)


# RING VIEW AND WAVEFORM FILES

@pytest.mark.parametrize("view", dco_bands.VIEWS)
def test_view_known(view):
    assert dco_bands.ring_view(f"Circuit: bands\ndco_view {view}\ndco_band 0 1 2\n") == view


@pytest.mark.parametrize("text", ["dco_band 0 1 2", "dco_view schematic\ndco_view schematic", "dco_view drawn",
                                  "dco_view", "dco_view extracted schematic"])
def test_missing_or_garbled_view_fails(text):
    with pytest.raises(ValueError):
        dco_bands.ring_view(text)


def write_waves(path, names, columns, t):
    rows = np.column_stack([t] + columns)
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                   for row in rows) + "\n")
    return path


def plate_file(path, view, t):
    """Lanes at mid-rail and every plate at 0.1 V per bit, with plate xb2 s3 dipping to -0.25 V."""
    names = dco_bands.plate_names("xdco", flat=view == "extracted")
    plates = [np.full(t.size, 0.1 * int(name[-1])) for name in names]
    plates[13] = np.where(t > 50e-12, -0.25, 0.3)
    columns = [np.full(t.size, 0.9)] * 3 + plates
    return write_waves(path, ["v(p0)", "v(div_clk)", "v(div_rstb)"] + [f"v({name})" for name in names], columns, t)


@pytest.mark.parametrize("view", dco_bands.VIEWS)
def test_plates_read_with_the_names_of_their_view(tmp_path, view):
    t = np.arange(120) / 1e12
    other = [name for name in dco_bands.VIEWS if name != view][0]
    path = plate_file(tmp_path / "plates.txt", view, t)
    times, lane, div, plates = dco_bands.read_waves(path, view)
    assert np.array_equal(times, t) and np.all(lane == 0.9) and np.all(div == 0.9)
    assert list(plates) == dco_bands.plate_names("xdco", flat=view == "extracted")
    assert dco_bands.plate_levels(times, plates, 0, t[-1]) == pytest.approx((-0.25, 0.4))
    with pytest.raises(MeasurementError, match="expected"):
        dco_bands.read_waves(path, other)


@pytest.mark.parametrize("view", dco_bands.VIEWS)
@pytest.mark.parametrize("name, message", [("bands_plates_short.txt", "points"),
                                           ("bands_plates_swapped.txt", "expected"),
                                           ("bands_plates_mixed.txt", "expected")])
def test_bad_plate_file_fails(view, name, message):
    if view == "extracted" and name == "bands_plates_short.txt":
        message = "expected"
    with pytest.raises(MeasurementError, match=message):
        dco_bands.read_waves(CASES / name, view)


def test_missing_plate_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dco_bands.read_waves(tmp_path / "plates.txt", "extracted")
    with pytest.raises(ValueError):
        dco_bands.read_waves(CASES / "bands_plates_short.txt", "drawn")


def junction_file(path, t):
    """Every switch at -1 fA, with the mr switch of xb5 s2 forward at 40 nA from 60 ps."""
    columns = [np.full(t.size, -1e-15) for _ in dco_bands.SWITCHES]
    columns[dco_bands.SWITCHES.index("@m.xdco.xb5.xmr2.msky130_fd_pr__nfet_01v8[ibd]")] = np.where(t > 60e-12, 40e-9,
                                                                                                  -1e-15)
    return write_waves(path, dco_bands.SWITCHES, columns, t)


def test_junctions_known(tmp_path):
    t = np.arange(120) / 1e12
    currents = dco_bands.read_junctions(junction_file(tmp_path / "junctions.txt", t), t)
    assert list(currents) == dco_bands.SWITCHES
    assert dco_bands.junction_peak(t, currents, 0, t[-1]) == pytest.approx(40e-9)
    assert dco_bands.junction_peak(t, currents, 0, 50e-12) == pytest.approx(-1e-15)


def test_junctions_on_other_time_points_fail(tmp_path):
    t = np.arange(120) / 1e12
    path = junction_file(tmp_path / "junctions.txt", t)
    with pytest.raises(MeasurementError, match="time points"):
        dco_bands.read_junctions(path, t * 1.01)
    with pytest.raises(MeasurementError, match="time points"):
        dco_bands.read_junctions(path, t[:-1])


def test_bad_junction_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="expected"):
        dco_bands.read_junctions(CASES / "bands_junctions_swapped.txt", np.arange(3) * 1e-11)
    with pytest.raises(MeasurementError):
        dco_bands.read_junctions(tmp_path / "junctions.txt", np.arange(120) * 1e-12)


# FIGURES OF A RUN

def run_waves(path, log, view, slow=None, step=50e-12):
    """plates.txt for a run log: the lane at band 0's top frequency throughout, or at 250 MHz
    over the record whose index is slow, a divider cycle of exactly 8, 7 and 6 lane cycles in
    their windows, every plate at 0.1 V per bit and plate xb2 s3 dipping to -0.25 V in the
    first 20 ns of the last record."""
    fine0, _, schedule, events, _ = dco_bands.parse(log)
    frequency = fine0[0]
    t = np.arange(0, events[-1]["stop"] + 1e-9, step)
    lane_frequency = np.full(t.size, frequency)
    if slow is not None:
        lane_frequency[(t >= events[slow]["start"]) & (t <= events[slow]["stop"])] = 250e6
    lane = 0.9 - 0.9 * np.cos(2 * np.pi * np.cumsum(lane_frequency) * step)
    div = np.zeros(t.size)
    for ratio, (start, stop) in dco_bands.divider_windows(schedule).items():
        first = (np.ceil(start * frequency) + 0.75) / frequency
        inside = (t >= first) & (t < stop)
        div[inside] = 1.8 * ((frequency * (t[inside] - first) / ratio) % 1 < 0.5)
    names = dco_bands.plate_names("xdco", flat=view == "extracted")
    plates = [np.full(t.size, 0.1 * int(name[-1])) for name in names]
    last = events[-1]["start"]
    plates[13] = np.where((t > last + 1e-9) & (t < last + 5e-9), -0.25, plates[13])
    columns = [lane, div, np.zeros(t.size)] + plates
    return write_waves(path, ["v(p0)", "v(div_clk)", "v(div_rstb)"] + [f"v({name})" for name in names], columns, t)


# dco lines of the extracted ring's run at tt, whose band 0 tops out at 642 MHz
DRAWN_LOG = CASES / "bands_log_drawn_tt.txt"
# figures that need the band nearest 800 MHz
NEAR_800 = {"lsb_800_pct", "lsb_800_band", "hold_v_band800", "plate_low_v_band800", "plate_high_v_band800",
            "plate_low_v_band800_start", "plate_high_v_band800_start", "plate_excursion_v"}


@pytest.fixture(scope="module")
def drawn_waves(tmp_path_factory):
    return run_waves(tmp_path_factory.mktemp("drawn") / "plates.txt", DRAWN_LOG.read_text(), "extracted")


def run_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return dco_bands.main()


def test_a_ring_below_800_mhz_voids_only_the_figures_that_need_it(tmp_path, monkeypatch, capsys, drawn_waves):
    log = DRAWN_LOG.read_text()
    (tmp_path / "run.log").write_text(log)
    shutil.copy(drawn_waves, tmp_path / "plates.txt")
    assert run_post(tmp_path, monkeypatch) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in printed
            printed[name] = value
    assert {name for name, value in printed.items() if not re.fullmatch(r"-?[\d.]+", value)} == NEAR_800
    assert all(printed[name] == "failed (no band reaches 800.0 MHz)" for name in NEAR_800)
    numbers = {name: float(value) for name, value in printed.items() if name not in NEAR_800}
    assert numbers["f_highest_mhz"] == pytest.approx(dco_bands.parse(log)[0][0] / 1e6, abs=0.01)
    assert numbers["top_margin_pct"] < 0
    assert numbers["divider_wrong_ratios"] == 0 and numbers["settle_cycles_max"] == 0
    assert numbers["plate_low_v_band31_start"] == -0.25 and numbers["plate_low_v_band31"] == 0
    for name in ("band0", "carry_up", "carry_down", "band31"):
        assert numbers[f"plate_high_v_{name}_start"] == 0.4
    assert {"f_lowest_mhz", "overlap_min_pct", "step_to_span_max", "settle_cycles_carry_down", "cpu_s"} <= set(numbers)


# 250 MHz gives 10 lane edges in the 4 reference cycles of a settling fit, which needs 12
def test_a_ring_too_slow_for_the_settling_fit_voids_only_its_settling(tmp_path, monkeypatch, capsys):
    log = DRAWN_LOG.read_text()
    (tmp_path / "run.log").write_text(log)
    run_waves(tmp_path / "plates.txt", log, "extracted", slow=2)
    assert run_post(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    void = {name for name, value in printed.items() if value.startswith("failed")}
    assert void == NEAR_800 | {"settle_cycles_carry_down", "settle_cycles_max"}
    assert re.fullmatch(r"failed \(10 lane edges in reference cycles 0 to 3 after .* s\)",
                        printed["settle_cycles_carry_down"])
    assert printed["settle_cycles_max"].startswith("failed (carry_down: 10 lane edges")
    assert printed["settle_cycles_band0"] == printed["settle_cycles_carry_up"] == "0"
    assert printed["plate_low_v_carry_down_start"] == "0.000" and printed["divider_wrong_ratios"] == "0"


@pytest.mark.parametrize("change, message", [("no target line", "disagree"), ("band800 record", "unexpected event"),
                                             ("garbled target line", "garbled"), ("no plates", "cannot read")])
def test_a_run_below_800_mhz_with_a_bad_input_fails(tmp_path, monkeypatch, drawn_waves, change, message):
    log = DRAWN_LOG.read_text()
    if change == "no target line":
        log = log.replace(dco_bands.NO_TARGET, "")
    elif change == "band800 record":
        last = log.index("dco_event enable 31 31")
        log = log[:last] + "dco_event enable 0 0 9.5e-07 9.8e-07\n" + log[last:]
    elif change == "garbled target line":
        log = log.replace(dco_bands.NO_TARGET, dco_bands.NO_TARGET.replace("800", "80"))
    (tmp_path / "run.log").write_text(log)
    if change != "no plates":
        shutil.copy(drawn_waves, tmp_path / "plates.txt")
    with pytest.raises((ValueError, MeasurementError), match=message):
        run_post(tmp_path, monkeypatch)


def test_a_ring_with_800_mhz_in_band_0_prints_every_figure(tmp_path, monkeypatch, capsys):
    lines = []
    for line in DRAWN_LOG.read_text().splitlines():
        words = line.split()
        if words[0] == "dco_band":
            line = f"dco_band {words[1]} {1.25 * float(words[2]):.6E} {1.25 * float(words[3]):.6E}"
        elif line == dco_bands.NO_TARGET:
            continue
        elif words[:4] == ["dco_event", "enable", "31", "31"]:
            start = float(words[4])
            lines.append(f"dco_event enable 0 0 {start:.6E} {start + 30e-9:.6E}")
            line = f"dco_event enable 31 31 {start + 33e-9:.6E} {start + 63e-9:.6E}"
        lines.append(line)
    log = "\n".join(lines)
    assert dco_bands.lsb_near(*dco_bands.parse(log)[:2])[1] == 0
    (tmp_path / "run.log").write_text(log)
    run_waves(tmp_path / "plates.txt", log, "extracted")
    assert run_post(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert NEAR_800 <= set(printed)
    assert all(re.fullmatch(r"-?[\d.]+", value) for value in printed.values())
    assert printed["lsb_800_band"] == "0" and printed["plate_low_v_band800"] == "0.000"
    assert printed["plate_excursion_v"] == "0.250"


# BAND WALK IN THE DECK

DECK = Path(__file__).parent.parent / "benches" / "dco_bands.sp"


def walk_deck(tmp_path, stop_band=None, top=1.3e9):
    """The deck's control script around a stand-in ring whose frequency follows the code lines:
    top / (1 + 0.06 band + 0.25 fine/255). With stop_band, the stand-in stops at that band."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    control = "\n".join(line for line in control.splitlines()
                        if not line.strip().startswith(("save", "wrdata", "+ ")))
    control = control.replace("$ROOT", str(DECK.parent.parent))
    lines = [f"vc_b{bit} c_band{bit} 0 dc 0" for bit in range(5)]
    lines += [f"vc_t{unit} c_ft{unit} 0 dc 0" for unit in range(15)]
    lines += [f"vc_f{bit} c_fb{bit} 0 dc 0" for bit in range(4)]
    lines += ["vc_r0 c_ratio0 0 dc 0", "vc_r1 c_ratio1 0 dc 1.8", "vc_rst c_div_rstb 0 dc 0", "vc_dco c_dco_en 0 dc 0"]
    band = " + ".join(f"{2 ** bit}*v(c_band{bit})" for bit in range(5))
    fine = " + ".join([f"16*v(c_ft{unit})" for unit in range(15)] + [f"{2 ** bit}*v(c_fb{bit})" for bit in range(4)])
    frequency = f"{top:g}/(1 + 0.06*({band})/1.8 + 0.25*({fine})/1.8/255)"
    if stop_band is not None:
        frequency = f"({frequency})*(({band})/1.8 < {stop_band - 0.5})"
    deck = tmp_path / "walk.sp"
    deck.write_text("\n".join(["stand-in ring", "vdd vdd 0 1.8", *lines,
                               f"bf 0 phase i = {frequency}", "cphase phase 0 1", "rphase phase 0 1e15",
                               "bp p0 0 v = 0.9 - 0.9*cos(6.283185307*v(phase))", ".ic v(phase)=0",
                               control, ".endc", ".end", ""]))
    return deck


def known_frequency(band, fine, top=1.3e9):
    return top / (1 + 0.06 * band + 0.25 * fine / 255)


def walked(tmp_path, top):
    """Runs the walk on the stand-in ring and checks every band's frequencies and the order of
    the walk and its records. Returns the run log and its records."""
    done = subprocess.run(["ngspice", "-b", str(walk_deck(tmp_path, top=top))], capture_output=True, text=True,
                          cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    fine0, fine255, schedule, events, cpu_s = dco_bands.parse(done.stdout)
    bands = np.arange(dco_bands.BANDS)
    assert fine0 == pytest.approx(known_frequency(bands, 0, top), rel=2e-3)
    assert fine255 == pytest.approx(known_frequency(bands, 255, top), rel=2e-3)
    order = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("dco_band ")]
    assert order == list(bands)
    assert schedule["t_start"] >= events[0]["stop"] and schedule["t_end"] <= events[1]["start"]
    assert all(later["start"] >= earlier["stop"] for earlier, later in zip(events, events[1:]))
    return done.stdout, events


# 1.3 GHz is near the schematic ring's band 0 at tt
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("top", [1.3e9, 2e9])
def test_deck_walks_every_band_with_known_frequencies(tmp_path, top):
    log, events = walked(tmp_path, top)
    assert dco_bands.target_held(log)
    near = dco_bands.lsb_near(*dco_bands.parse(log)[:2])[1]
    assert dco_bands.labels(events, near) == ["band0", "carry_up", "carry_down", "band800", "band31"]
    lengths = [event["stop"] - event["start"] for event in events]
    assert lengths == pytest.approx([120e-9, 120e-9, 120e-9, 30e-9, 30e-9], rel=1e-3)


# At 300 MHz the last 5 ns of the enable record hold at most two rises.
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_walks_a_slow_ring_without_a_band_at_800_mhz(tmp_path):
    log, events = walked(tmp_path, 3e8)
    assert not dco_bands.target_held(log)
    assert dco_bands.labels(events, None) == ["band0", "carry_up", "carry_down", "band31"]
    lengths = [event["stop"] - event["start"] for event in events]
    assert lengths == pytest.approx([120e-9, 120e-9, 120e-9, 30e-9], rel=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_fails_where_the_ring_stops(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(walk_deck(tmp_path, stop_band=20))], capture_output=True,
                          text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "no edges" in done.stdout
    with pytest.raises(ValueError):
        dco_bands.parse(done.stdout)


# RING VIEW IN THE DECK

STANDIN_SWITCH = """.model standin nmos level=1
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin w=1u l=0.15u
.ends"""


def standin_ring(flat):
    """Eight band cells of five plates on one ring node, each plate with its two switches. The
    flat form is named as an extraction: xb0_s0 for the plates, devices renumbered."""
    if flat:
        lines = [".subckt dco vss x b"]
        for node in range(8):
            for bit in range(5):
                plate, number = f"xb{node}_s{bit}", 5 * node + bit
                lines += [f"c{number} x {plate} 10f", f"m{2 * number} {plate} b vss vss standin w=1u l=0.15u",
                          f"m{2 * number + 1} {plate} 0 x vss standin w=1u l=0.15u"]
        return "\n".join(lines + [".ends"])
    cell = [".subckt band vss x b"]
    for bit in range(5):
        cell += [f"c{bit} x s{bit} 10f", f"xms{bit} s{bit} b vss vss sky130_fd_pr__nfet_01v8",
                 f"xmr{bit} s{bit} 0 x vss sky130_fd_pr__nfet_01v8"]
    ring = [".subckt dco vss x b"] + [f"xb{node} vss x b band" for node in range(8)]
    return "\n".join(cell + [".ends"] + ring + [".ends"])


def view_deck(tmp_path, flat):
    """The deck's probes, view switch and waveform writes around a stand-in dco whose ring node
    swings from -0.3 to 2.1 V, as signoff gives it from the schematic or, with the plate probes
    renamed, from the extraction."""
    text = DECK.read_text().replace("\n+", " ")
    control = text[text.index(".control"):text.index(".endc")]
    start = control[:control.index("let settle_on")]
    writes = control[control.index("wrdata plates.txt"):control.index("rusage all")]
    control = start + "tran 10p 2n\n" + writes
    if flat:
        control = re.sub(r"(?<![\w.])(xdco\.)xb(\d)\.", r"\1xb\2_", control)
    deck = tmp_path / "view.sp"
    deck.write_text("\n".join(["view stand-in", STANDIN_SWITCH, standin_ring(flat), "xdco vss x b dco",
                               "vx x 0 sin(0.9 1.2 1e9)", "vb b 0 0", "vss vss 0 0", "vdd vdd 0 1.8",
                               "vp p0 0 0.9", "vd div_clk 0 0.9", "vr div_rstb 0 0", control, ".endc", ".end", ""]))
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_probes_the_ring_in_both_views(tmp_path):
    levels = {}
    for view in dco_bands.VIEWS:
        folder = tmp_path / view
        folder.mkdir()
        done = view_deck(folder, flat=view == "extracted")
        assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]
        assert dco_bands.ring_view(done.stdout) == view
        t, _, _, plates = dco_bands.read_waves(folder / "plates.txt", view)
        levels[view] = dco_bands.plate_levels(t, plates, 0, 2e-9)
        if view == "schematic":
            currents = dco_bands.read_junctions(folder / "junctions.txt", t)
            assert dco_bands.junction_peak(t, currents, 0, 2e-9) > 1e-9
            assert dco_bands.junction_peak(t, currents, 0, 0.3e-9) < 1e-12
        else:
            assert not (folder / "junctions.txt").exists()
    assert levels["schematic"][0] < -0.1
    assert levels["extracted"] == pytest.approx(levels["schematic"], abs=1e-3)


# BENCH TOP

ROOT = Path(__file__).parent.parent
IDLE = {"xbias", "xsamp", "cw_ref_in", "cw_refclk", "cw_early", "cw_vbn", "cw_bias_en"}
# supplies, code sources, their kit buffers, lane loads and the divider's load copy
APPARATUS = re.compile(r"v\w*|xl_\w+|cl\d+|xload")
LOAD_COPIES = {"xmpd0": "xmp0", "xmnd0": "xmn0", "xmpd1": "xmp1", "xmnd1": "xmn1"}
LOAD_NODES = {"div": "in", "div1": "mid", "div2": "out", "vdd": "vdd", "vss": "vss"}


def subckt_elements(text, name):
    """Element lines of one subcircuit, continuations joined, in lower case with single spaces."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", match.group(0))
    return [" ".join(line.lower().split()) for line in joined.splitlines()[1:-1]
            if line.strip() and not line.lstrip().startswith(("*", "."))]


def top_lines(text):
    """Top-level element lines of a deck as (first line number, number of lines, joined text in
    lower case with single spaces), outside every subcircuit and the control section."""
    found, depth, control = [], 0, False
    lines = text.splitlines()
    for number, line in enumerate(lines[1:], 1):
        first = line.split()[0].lower() if line.split() else ""
        depth += (first == ".subckt") - (first == ".ends")
        control = (control or first == ".control") and first != ".endc"
        if first.startswith("+") and found and found[-1][0] + found[-1][1] == number:
            found[-1] = (found[-1][0], found[-1][1] + 1, found[-1][2] + " " + line.strip()[1:])
        elif first and first[0] not in "*.+" and depth == 0 and not control:
            found.append((number, 1, line))
    return [(number, count, " ".join(joined.lower().split())) for number, count, joined in found]


def nodes(line):
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1] if words[0].startswith("x") else words[1:3]


def top_differences(analog_text, deck_text):
    """Lines found in only one of the analog top, less its bias and sampler, and the deck's top
    level less its own apparatus, then apparatus lines that touch a node inside the analog top."""
    analog = [line for line in subckt_elements(analog_text, "riedge_analog") if line.split()[0] not in IDLE]
    ports = set(re.search(r"(?im)^\.subckt\s+riedge_analog\s+(.*(?:\n\+.*)*)", analog_text)[1]
                .replace("\n+", " ").lower().split())
    inside = {node for line in analog for node in nodes(line)} - ports
    top = [line for _, _, line in top_lines(deck_text)]
    bench = [line for line in top if not APPARATUS.fullmatch(line.split()[0])]
    touching = [line for line in top if APPARATUS.fullmatch(line.split()[0]) and inside & set(nodes(line))]
    repeated = ["repeated line"] if len(set(bench)) != len(bench) else []
    return sorted(set(analog) ^ set(bench)) + repeated + touching


def ring_instances(deck_text):
    """Top-level instances of the dco as (line count, whether the first line ends with the cell name)."""
    lines = deck_text.splitlines()
    return [(count, lines[number].split()[-1].lower() == "dco")
            for number, count, line in top_lines(deck_text) if line.startswith("x") and line.split()[-1] == "dco"]


def device(line):
    words = line.split()
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return words[0], words[1:5], words[5], float(sizes["w"]), float(sizes["l"])


def load_differences(sampler_text, deck_text):
    """Devices of the divider's load copy that differ from the sampler's input stage."""
    sampler = {device(line)[0]: device(line) for line in subckt_elements(sampler_text, "sampler")}
    load = {device(line)[0]: device(line) for line in subckt_elements(deck_text, "riedge_div_load")}
    wrong = []
    for original, copy in LOAD_COPIES.items():
        if original not in sampler or copy not in load:
            wrong.append(f"{original} or {copy} missing")
            continue
        _, nodes, model, width, length = sampler[original]
        if load[copy][1:] != ([LOAD_NODES[node] for node in nodes], model, width, length):
            wrong.append(copy)
    return wrong + sorted(set(load) - set(LOAD_COPIES.values()))


def test_bench_top_is_the_analog_top_less_bias_and_sampler():
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), DECK.read_text()) == []


def test_a_changed_wire_estimate_is_caught():
    analog = (ROOT / "spice/riedge_analog.spice").read_text().replace("cw_n3 n3 vss 15f", "cw_n3 n3 vss 16f")
    assert top_differences(analog, DECK.read_text()) == ["cw_n3 n3 vss 15f", "cw_n3 n3 vss 16f"]


def test_a_dropped_instance_is_caught():
    deck = DECK.read_text().replace("xdum4 vdd vss aux4 riedge_aux_dummy\n", "")
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), deck) == [
        "xdum4 vdd vss aux4 riedge_aux_dummy"]


def ring_lines():
    analog = subckt_elements((ROOT / "spice/riedge_analog.spice").read_text(), "riedge_analog")
    return sorted(line for line in analog if line.split()[0] not in IDLE)


def test_a_deck_without_its_top_fails():
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), "title\n.end\n") == ring_lines()


def test_the_ring_top_inside_a_subcircuit_is_caught():
    deck = DECK.read_text()
    first = deck.index("xdco ")
    last = deck.index("cw_div div_clk vss 15f\n") + len("cw_div div_clk vss 15f\n")
    wrapped = deck[:first] + ".subckt ring vdd vss\n" + deck[first:last] + ".ends ring\n" + deck[last:]
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), wrapped) == ring_lines()
    assert ring_instances(wrapped) == []


def test_a_repeated_or_extra_element_is_caught():
    analog = (ROOT / "spice/riedge_analog.spice").read_text()
    deck = DECK.read_text()
    repeated = deck.replace("xbuf5 vdd vss n5 p5 aux5 phase_buffer\n", "xbuf5 vdd vss n5 p5 aux5 phase_buffer\n" * 2)
    assert top_differences(analog, repeated) == ["repeated line"]
    assert top_differences(analog, deck.replace("cl3 p3 vss 50f\n", "cl3 p3 vss 50f\ncx n3 vss 1f\n")) == [
        "cx n3 vss 1f"]


def test_apparatus_on_a_ring_node_is_caught():
    deck = DECK.read_text().replace("cl3 p3 vss 50f\n", "cl3 p3 vss 50f\ncl8 aux3 vss 5f\n")
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), deck) == ["cl8 aux3 vss 5f"]


# RING INSTANCE AND PROBES

def test_ring_sits_at_the_top_on_one_line():
    assert ring_instances(DECK.read_text()) == [(1, True)]


def test_a_ring_instance_over_two_lines_is_caught():
    deck = DECK.read_text().replace(" n6 n7 dco\n", " n6 n7\n+ dco\n")
    assert ring_instances(deck) == [(2, False)]
    assert top_differences((ROOT / "spice/riedge_analog.spice").read_text(), deck) == []


def probe_faults(deck_text):
    """Control lines that probe a node outside the top-level dco, or a device outside the
    branches taken only where the dco is simulated from its schematic."""
    control = deck_text[deck_text.index(".control"):deck_text.index(".endc")].replace("\n+", " ")
    faults, blocks = [], []
    for line in control.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "if":
            blocks.append({"if $schematic ne 0": True, "if $schematic = 0": False}.get(" ".join(words), None))
        elif words[0] in ("while", "repeat", "dowhile", "foreach"):
            blocks.append(None)
        elif words[0] == "else" and blocks and blocks[-1] is not None:
            blocks[-1] = not blocks[-1]
        elif words[0] == "end" and blocks:
            blocks.pop()
        if re.search(r"(?i)\bxip\.|(?<![\w.])x(?!dco\.)\w+\.\w", line) or "@" in line and True not in blocks:
            faults.append(line.strip())
    return faults


def test_probes_reach_only_the_top_level_ring():
    deck = DECK.read_text()
    assert probe_faults(deck) == []
    assert len(re.findall(r"v\(xdco\.xb\d\.s\d\)", deck)) == 40
    assert len(set(re.findall(r"@m\.xdco\.xb\d\.xm[sr]\d\.msky130_fd_pr__nfet_01v8\[ibd\]", deck))) == 80


def test_a_device_probe_outside_the_schematic_branch_is_caught():
    deck = DECK.read_text().replace("save vdd p0 div_clk div_rstb\n",
                                    "save vdd p0 div_clk div_rstb @m.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd]\n")
    assert probe_faults(deck) == ["save vdd p0 div_clk div_rstb @m.xdco.xb0.xms0.msky130_fd_pr__nfet_01v8[ibd]"]
    swapped = DECK.read_text().replace("if $schematic ne 0\n", "if $schematic = 0\n")
    assert len(probe_faults(swapped)) == 1


def test_a_probe_under_another_instance_is_caught():
    deck = DECK.read_text().replace("v(xdco.xb3.s2)", "v(xip.xdco.xb3.s2)")
    assert len(probe_faults(deck)) == 1


def sampler_netlist():
    path = ROOT / "build/netlist/sampler.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all first")
    return path.read_text()


def test_divider_load_copies_the_sampler_input():
    assert load_differences(sampler_netlist(), DECK.read_text()) == []


def test_a_resized_load_copy_is_caught():
    deck = DECK.read_text().replace("xmp1 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ",
                                    "xmp1 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ")
    assert load_differences(sampler_netlist(), deck) == ["xmp1"]


def test_a_rewired_load_copy_is_caught():
    deck = DECK.read_text().replace("xmn0 mid in vss vss", "xmn0 in mid vss vss")
    assert load_differences(sampler_netlist(), deck) == ["xmn0"]
