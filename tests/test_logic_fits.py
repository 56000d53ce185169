import json

import pytest

from riedge import logic_fits

SYNTHETIC = logic_fits.CASES / "model_fit_synthetic.json"


def test_stored_fits_come_from_the_present_dco_netlist():
    digest = logic_fits.netlist_hash()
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
    assert saved["dco_netlist_sha256"] == logic_fits.netlist_hash(netlist)


def test_generator_refuses_a_missing_corner_or_a_garbled_fit(tmp_path):
    netlist = tmp_path / "dco.spice"
    netlist.write_text(".subckt dco a\n.ends\n")
    runs = corner_runs(tmp_path / "two", corners=("tt", "ss_hot"))
    with pytest.raises(logic_fits.FitsError):
        logic_fits.write_fits(runs, tmp_path, netlist, commit="x")
    garbled = corner_runs(tmp_path / "bad", text='{"fit": {"band_hz": "no"}}')
    with pytest.raises(logic_fits.FitsError):
        logic_fits.write_fits(garbled, tmp_path, netlist, commit="x")
