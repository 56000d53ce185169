import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from riedge import logic_harness, model

CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None,
                                reason="never skipped in CI: iverilog is installed there")


def synthetic_fit():
    fit = json.loads((CASES / "model_fit_synthetic.json").read_text())
    fit["divider_cycles"] = {int(ratio): tuple(cycles) for ratio, cycles in fit["divider_cycles"].items()}
    return fit


@pytest.fixture(scope="module")
def tracking_runs(tmp_path_factory):
    """Track from presets through the gear schedule: at the lock code, and far out of fine reach."""
    workdir = tmp_path_factory.mktemp("logic")
    fit = synthetic_fit()
    table = model.BandTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"])
    band, code = model.lock_point(table, 800e6)
    runs = [
        {"name": "at_lock_code", "kind": "track", "ratio": 8, "seed": 1, "band": band, "fine": code,
         "max_cycles": 1800, "held_cycles": 200, "trace": str(workdir / "good.npz")},
        # two bands off is about 10% of frequency, beyond the fine range's 6%
        {"name": "out_of_reach", "kind": "track", "ratio": 8, "seed": 1, "band": band + 2, "fine": code,
         "max_cycles": 1800, "held_cycles": 200, "trace": str(workdir / "bad.npz")},
    ]
    results, _ = logic_harness.run_in_icarus(fit, runs, workdir)
    return {result["name"]: result for result in results}, workdir, fit


def test_loop_closes_through_the_logic_and_locks(tracking_runs):
    results, workdir, fit = tracking_runs
    good = results["at_lock_code"]
    assert good["lock_us"] is not None
    # coarse hold of the schedule, 576 cycles of shifts and two or three lock windows
    assert 2.5 < good["lock_us"] < 15
    trace = np.load(workdir / "good.npz")
    after = trace["error_ref"] > trace["time"][0] + good["lock_us"] * 1e-6
    assert abs(np.median(trace["error"][after]) - fit["sampler_offset_s"]) < 30e-12


def test_out_of_reach_never_locks(tracking_runs):
    results, workdir, _ = tracking_runs
    bad = results["out_of_reach"]
    assert bad["lock_us"] is None and bad["lock_s"] is None
    trace = np.load(workdir / "bad.npz")
    # the divider slips through every phase
    assert np.ptp(trace["error"]) > 0.8 * model.REF_PERIOD


def test_missing_job_file_fails(tmp_path):
    with pytest.raises(Exception):
        logic_harness.run_in_icarus(synthetic_fit(), [{"name": "x", "kind": "nokind", "ratio": 8, "seed": 1,
                                                        "max_cycles": 10}], tmp_path)


# LOCK THAT HOLDS
def score(locks, edges, held_cycles=3):
    scorer = logic_harness.LockScore(held_cycles)
    result = None
    for cycle, (lock, count) in enumerate(zip(locks, edges)):
        result = scorer.update(cycle, lock, count)
    return result, scorer.false_locks


def test_a_lock_that_holds_is_scored_at_its_first_cycle():
    assert score([0, 0, 1, 1, 1, 1], [1] * 6) == (2, [])


def test_a_lock_that_falls_is_false_and_the_later_lock_counts():
    assert score([0, 1, 1, 0, 0, 1, 1, 1], [1] * 8) == (5, [1])


def test_a_slip_under_lock_is_a_false_lock_until_lock_rises_again():
    # one cycle without a divider edge and one with two, lock still asserted
    assert score([1] * 9, [1, 1, 0, 2, 1, 1, 1, 1, 1]) == (None, [0])
    assert score([1, 1, 1, 0, 1, 1, 1], [1, 0, 1, 1, 1, 1, 1]) == (4, [0])


def test_a_lock_that_rises_on_a_slip_is_false():
    assert score([0, 1, 1, 1, 0, 1, 1, 1], [1, 2, 1, 1, 1, 1, 1, 1]) == (5, [1])


def test_a_lock_too_short_is_not_scored():
    assert score([0, 1, 1, 0, 0], [1] * 5) == (None, [1])


def test_lock_score_rejects_garbled_counts():
    scorer = logic_harness.LockScore(3)
    with pytest.raises(logic_harness.HarnessError):
        scorer.update(0, 1, -1)
    with pytest.raises(logic_harness.HarnessError):
        scorer.update(0, 2, 1)
    with pytest.raises(logic_harness.HarnessError):
        scorer.update(0, 1, 1.0)
    with pytest.raises(logic_harness.HarnessError):
        logic_harness.LockScore(0)


def test_edges_near_counts_within_half_a_period():
    rising = [9.4e-9, 10.1e-9, 14.99e-9, 16.0e-9]
    assert logic_harness.edges_near(rising, 10e-9, 5e-9) == 3
    assert logic_harness.edges_near(rising, 20e-9, 5e-9) == 1
