import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Generates the device types with one band unit asked below the kit's 2.00 um least side.
CLAMPED = """
import pathlib, sys
sys.path.insert(0, "layout")
import dco
dco.BUILD = pathlib.Path(sys.argv[1])
dco.BUILD.mkdir(parents=True)
dco.MIM_SIDE[0] = 1.5
dco.generate_types()
"""


def test_layout_stops_when_gencell_clamps_a_unit(tmp_path):
    result = subprocess.run([KLAYOUT_PYTHON, "-c", CLAMPED, str(tmp_path / "layout")], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "gencell made mim0 2.0 x 2.0 um, not 1.5 x 1.5 um" in result.stderr
