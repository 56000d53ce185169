import shutil
from pathlib import Path

import pytest

from riedge import reset_bench
from riedge.reset_bench import ResetBenchError

ROOT = Path(__file__).resolve().parent.parent


# FIGURE LINE

@pytest.mark.parametrize("log, count", [
    ("unknown_outputs = 0\n", 0),
    ("unknown: 2 output bits before any clock\nunknown_outputs = 17\n", 17),
])
def test_reads_the_count(log, count):
    assert reset_bench.unknown_outputs(log) == count


@pytest.mark.parametrize("log", [
    "",
    "unknown_outputs =\n",
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
    "unknown outputs = 0\n",
])
def test_rejects_a_missing_or_garbled_line(log):
    with pytest.raises(ResetBenchError):
        reset_bench.unknown_outputs(log)


def test_missing_build_fails(tmp_path):
    with pytest.raises(ResetBenchError):
        reset_bench.run(tmp_path / "absent.vvp")


def test_empty_source_folder_fails(tmp_path):
    with pytest.raises(ResetBenchError):
        reset_bench.build(tmp_path, tmp_path / "reset.vvp")


# WHOLE BENCH

def test_clean_logic_has_no_unknown_output(tmp_path):
    vvp = reset_bench.build(ROOT / "rtl", tmp_path / "reset.vvp")
    assert reset_bench.unknown_outputs(reset_bench.run(vvp)) == 0


def test_unreset_output_flop_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    reset_line = "            bias_en      <= 1'b0;\n"
    assert text.count(reset_line) == 1
    sequencer.write_text(text.replace(reset_line, ""))

    vvp = reset_bench.build(rtl, tmp_path / "reset.vvp")
    log = reset_bench.run(vvp)
    assert reset_bench.unknown_outputs(log) >= 1
    assert "before any clock" in log
