import json

import pytest

from riedge import logic_fits

SYNTHETIC = logic_fits.CASES / "model_fit_synthetic.json"


def test_stored_fits_come_from_the_present_dco_netlist():
    digest = logic_fits.ring_hash()
    for corner in logic_fits.CORNERS:
        saved = json.loads((logic_fits.CASES / f"logic_fit_{corner}.json").read_text())
        assert saved["dco_netlist_sha256"] == digest, (
            f"logic_fit_{corner}.json was written from another dco netlist; run make logic-fits")


def test_hash_ignores_comment_lines_and_sees_a_device(tmp_path):
    first, second, third = tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "c.spice"
    first.write_text("** sch_path: /one/dco.sch\n.subckt dco a b\nM1 a b 0 0 nfet W=1 L=0.15\n.ends\n")
    second.write_text("** sch_path: /two/dco.sch\n.subckt dco a b\nM1 a b 0 0 nfet W=1 L=0.15\n.ends\n")
    third.write_text("** sch_path: /one/dco.sch\n.subckt dco a b\nM1 a b 0 0 nfet W=2 L=0.15\n.ends\n")
    assert logic_fits.netlist_hash(first) == logic_fits.netlist_hash(second)
    assert logic_fits.netlist_hash(first) != logic_fits.netlist_hash(third)


def test_hash_of_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(logic_fits.FitsError):
        logic_fits.netlist_hash(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("** only a comment\n")
    with pytest.raises(logic_fits.FitsError):
        logic_fits.netlist_hash(empty)


def corner_runs(tmp_path, corners=logic_fits.CORNERS, text=None):
    runs = {}
    for corner in corners:
        folder = tmp_path / f"run_{corner}" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_fit.json").write_text(text if text is not None else
                                               json.dumps({"fit": json.loads(SYNTHETIC.read_text()), "extra": {}}))
        runs[corner] = str(tmp_path / f"run_{corner}")
    return runs


def test_generator_labels_each_fit(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a\n.ends\n")
    out = tmp_path / "out"
    out.mkdir()
    written = logic_fits.write_fits(corner_runs(tmp_path), out, netlist, commit="abc1234")
    assert [path.name for path in written] == [f"logic_fit_{corner}.json" for corner in logic_fits.CORNERS]
    saved = json.loads(written[1].read_text())
    assert saved["commit"] == "abc1234" and "ss_hot" in saved["source"]
    assert saved["dco_netlist_sha256"] == logic_fits.ring_hash(netlist)


SCHEMATIC_CONFIG = 'include = "signoff/riedge.limits.toml"\n[library]\ncells = ["dco"]\n'
DRAWN_CONFIG = SCHEMATIC_CONFIG + '[[cell]]\nname = "dco"\nlayout = "build/layout/dco.gds"\n'


def test_hash_sees_the_layout_script_only_when_the_ring_is_drawn(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a\nM1 a a 0 0 nfet W=1 L=0.15\n.ends\n")
    schematic, drawn = tmp_path / "schematic.toml", tmp_path / "drawn.toml"
    schematic.write_text(SCHEMATIC_CONFIG)
    drawn.write_text(DRAWN_CONFIG)
    script, moved = tmp_path / "dco.py", tmp_path / "moved.py"
    script.write_text("WIRE = 1.0\n")
    moved.write_text("WIRE = 1.5\n")
    assert not logic_fits.drawn_ring(schematic) and logic_fits.drawn_ring(drawn)
    assert logic_fits.ring_hash(netlist, schematic, script) == logic_fits.netlist_hash(netlist)
    assert logic_fits.ring_hash(netlist, schematic, script) == logic_fits.ring_hash(netlist, schematic, moved)
    assert logic_fits.ring_hash(netlist, drawn, script) != logic_fits.ring_hash(netlist, drawn, moved)
    assert logic_fits.ring_hash(netlist, drawn, script) != logic_fits.netlist_hash(netlist)


def test_hash_of_a_drawn_ring_without_its_script_or_config_fails(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a\n.ends\n")
    drawn = tmp_path / "drawn.toml"
    drawn.write_text(DRAWN_CONFIG)
    with pytest.raises(logic_fits.FitsError):
        logic_fits.ring_hash(netlist, drawn, tmp_path / "none.py")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ")
    with pytest.raises(logic_fits.FitsError):
        logic_fits.ring_hash(netlist, garbled, tmp_path / "none.py")
    with pytest.raises(logic_fits.FitsError):
        logic_fits.ring_hash(netlist, tmp_path / "missing.toml")


def test_generator_refuses_a_missing_corner_or_a_garbled_fit(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a\n.ends\n")
    runs = corner_runs(tmp_path / "two", corners=("tt", "ss_hot"))
    with pytest.raises(logic_fits.FitsError):
        logic_fits.write_fits(runs, tmp_path, netlist, commit="x")
    garbled = corner_runs(tmp_path / "bad", text='{"fit": {"band_hz": "no"}}')
    with pytest.raises(logic_fits.FitsError):
        logic_fits.write_fits(garbled, tmp_path, netlist, commit="x")
