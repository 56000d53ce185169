import json
import pathlib

import numpy as np
import pytest

from riedge import logic_bench as bench
from riedge import logic_checks as checks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def synthetic_fit():
    return json.loads((CASES / "model_fit_synthetic.json").read_text())


def write_fits(folder, fit):
    for corner in bench.CORNERS:
        (folder / f"logic_fit_{corner}.json").write_text(json.dumps({"source": "test", "fit": fit}))


# TABLE ARITHMETIC
def test_scaled_fit_moves_every_code_by_the_factor():
    fit = synthetic_fit()
    for band, code in ((0, 0), (5, 128), (31, 255)):
        assert bench.frequency(bench.scaled(fit, 1.03), band, code) == pytest.approx(1.03 * bench.frequency(fit, band, code))


def test_frequency_falls_with_band_and_code():
    fit = synthetic_fit()
    assert bench.frequency(fit, 5, 128) == pytest.approx(800e6)
    # 0.625 ps a code on a 1.25 ns period
    assert bench.frequency(fit, 5, 129) == pytest.approx(1 / 1.250625e-9)
    assert bench.frequency(fit, 6, 128) < bench.frequency(fit, 5, 128)


def test_lsb_fraction_at_the_target():
    assert bench.lsb_fraction(synthetic_fit(), 800e6) == pytest.approx(5e-4)
    assert bench.lsb_fraction(synthetic_fit(), 600e6) == pytest.approx(3.75e-4)


# CASES
def test_cases_cover_the_required_kinds(tmp_path):
    fit = synthetic_fit()
    cases = bench.case_list({corner: fit for corner in bench.CORNERS}, tmp_path)
    kinds = {case["kind"] for case in cases}
    assert {"cold", "beyond", "gear_shift", "long_hold", "drift", "ramp", "ratio_change"} <= kinds
    assert len(cases) >= 8
    assert len({case["name"] for case in cases}) == len(cases)


def test_beyond_targets_lie_outside_the_range(tmp_path):
    fit = synthetic_fit()
    cases = {case["name"]: case for case in bench.case_list({corner: fit for corner in bench.CORNERS}, tmp_path)}
    top = bench.scaled(fit, cases["beyond_top"]["scale"])
    assert bench.frequency(top, 0, 0) < 800e6
    bottom = bench.scaled(fit, cases["beyond_bottom"]["scale"])
    assert bench.frequency(bottom, 31, 255) > 600e6


def test_sweep_targets_cross_one_band(tmp_path):
    fit = synthetic_fit()
    cases = [case for case in bench.case_list({corner: fit for corner in bench.CORNERS}, tmp_path)
             if case["name"].startswith("sweep_large_lsb")]
    codes = []
    for case in cases:
        codes.append(checks.lock_code(bench.scaled(fit, case["scale"]), 5, 800e6))
    assert len(codes) == bench.SWEEP_POINTS
    assert np.all(np.diff(codes) > 0)
    # from near the centre of band 5 to near the centre of band 6
    step = checks.lock_code(fit, 5, bench.frequency(fit, 6, 128))
    assert codes[0] == pytest.approx(128 + 0.1 * (step - 128), rel=0.05)
    assert codes[-1] == pytest.approx(128 + 0.9 * (step - 128), rel=0.05)


def test_drift_ends_ten_codes_past_the_top(tmp_path):
    fit = synthetic_fit()
    case = next(case for case in bench.case_list({corner: fit for corner in bench.CORNERS}, tmp_path)
                if case["name"] == "drift_out_of_range")
    table = bench.scaled(fit, case["scale"])
    assert checks.lock_code(table, 31, 800e6) == pytest.approx(250.0)
    drifted = bench.scaled(table, case["factor"])
    assert checks.lock_code(drifted, 31, 800e6) == pytest.approx(265.0, abs=0.01)


# INPUTS
def test_parameter_sets_must_all_be_there_and_whole(tmp_path):
    fit = synthetic_fit()
    write_fits(tmp_path, fit)
    fits, sources = bench.load_fits(tmp_path)
    assert set(fits) == set(bench.CORNERS) and sources["tt"] == "test"

    (tmp_path / "logic_fit_ss_hot.json").unlink()
    with pytest.raises(bench.BenchError):
        bench.load_fits(tmp_path)

    write_fits(tmp_path, dict(fit, band_hz=fit["band_hz"][:20]))
    with pytest.raises(bench.BenchError):
        bench.load_fits(tmp_path)

    broken = dict(fit)
    del broken["sampler_offset_s"]
    write_fits(tmp_path, broken)
    with pytest.raises(bench.BenchError):
        bench.load_fits(tmp_path)

    (tmp_path / "logic_fit_tt.json").write_text("{not json")
    with pytest.raises(bench.BenchError):
        bench.load_fits(tmp_path)


def test_a_stopped_run_or_a_missing_trace_fails(tmp_path):
    fit = synthetic_fit()
    fits = {corner: fit for corner in bench.CORNERS}
    case = bench.case_list(fits, tmp_path)[0]
    verdict = bench.judge(case, {"error": "div_rstb is unknown", "marks": {}}, fits)
    assert not verdict.passed
    with pytest.raises(checks.CheckError):
        bench.judge(case, {"error": None, "marks": {"start": 0}}, fits)


def test_a_drift_that_never_locked_fails(tmp_path):
    fit = synthetic_fit()
    fits = {corner: fit for corner in bench.CORNERS}
    case = next(case for case in bench.case_list(fits, tmp_path) if case["name"] == "drift_out_of_range")
    columns = {name: np.zeros(50) for name in checks.COLUMNS}
    columns["time"] = np.arange(50) * checks.REF_PERIOD
    np.savez(case["trace"], **columns)
    verdict = bench.judge(case, {"error": None, "marks": {"enable": 3}}, fits)
    assert not verdict.passed and "no lock" in verdict.text


def test_short_waits_need_the_written_waits(tmp_path):
    fit = synthetic_fit()
    fits = {corner: fit for corner in bench.CORNERS}
    case = next(case for case in bench.case_list(fits, tmp_path) if case["name"] == "short_waits")

    def judged(bias, ring):
        cycles = 2000
        columns = {name: np.zeros(cycles) for name in checks.COLUMNS}
        columns["time"] = np.arange(cycles) * checks.REF_PERIOD
        columns["rising_per_cycle"] = np.ones(cycles)
        columns["fine_gear"] = np.ones(cycles)
        columns["band"] = np.full(cycles, 5.0)
        columns["lock"][1500:] = 1
        states = np.full(cycles, 8.0)
        states[:12] = 0
        states[12:12 + bias] = checks.BIAS_STATE
        states[12 + bias:12 + bias + ring] = checks.RING_STATE
        states[12 + bias + ring:200] = 3
        columns["seq_state"] = states
        np.savez(case["trace"], **columns)
        return bench.judge(case, {"error": None, "marks": {"enable": 10, "start": 12, "lock": 1500}}, fits)

    assert case["waits"] == 0x11
    assert judged(2, 1).passed
    for bias, ring in ((16, 4), (2, 4), (3, 1), (2, 2)):
        assert not judged(bias, ring).passed
