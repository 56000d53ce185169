"""Parameter sets of the logic bench, written from model-bench runs at tt, ss_hot and ff_cold."""

import argparse
import hashlib
import json
import pathlib
import subprocess
import sys
import tomllib

from riedge import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
NETLIST = ROOT / "build" / "netlist" / "dco.spice"
CONFIG = ROOT / "signoff" / "riedge.toml"
LAYOUT_SCRIPT = ROOT / "layout" / "dco.py"
CASES = ROOT / "tests" / "cases"


class FitsError(RuntimeError):
    pass


def netlist_hash(path=NETLIST):
    """SHA-256 of the netlist's element and control lines. xschem's comment lines carry the
    schematic's absolute path, so they are left out."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FitsError(f"no netlist {path}; run make netlists")
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    kept = [line for line in lines if line and not line.startswith("*")]
    if not kept:
        raise FitsError(f"{path} holds no netlist lines")
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def drawn_ring(config=CONFIG):
    """True when the configuration simulates the dco from its layout."""
    try:
        data = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise FitsError(f"cannot read {config}: {problem}") from None
    if data.get("library", {}).get("layout"):
        return True
    return any(cell.get("name") == "dco" and cell.get("layout") for cell in data.get("cell", []))


def ring_hash(netlist=NETLIST, config=CONFIG, script=LAYOUT_SCRIPT):
    """Hash of the ring that the fits were measured on. Once the dco is simulated from its
    layout, the layout script is hashed too, because moving a wire changes the extracted
    ring and leaves the schematic netlist as it was."""
    digest = netlist_hash(netlist)
    if not drawn_ring(config):
        return digest
    script = pathlib.Path(script)
    if not script.exists():
        raise FitsError(f"no layout script {script}")
    return hashlib.sha256((digest + "\n").encode() + script.read_bytes()).hexdigest()


def commit_label():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    try:
        label = git("rev-parse", "--short", "HEAD").strip()
        changed = [line for line in git("status", "--porcelain").splitlines() if "tests/cases/logic_fit_" not in line]
    except (OSError, subprocess.CalledProcessError) as error:
        raise FitsError(f"cannot read the commit: {error}") from None
    return label + ("+changes" if changed else "")


def find_fit(run_dir, corner):
    """The fit that the model bench used at corner, measured ring noise included."""
    found = sorted(pathlib.Path(run_dir).glob(f"**/model/{corner}/model_fit.json"))
    if len(found) != 1:
        raise FitsError(f"{run_dir} holds {len(found)} model fits for {corner}, not one")
    try:
        saved = json.loads(found[0].read_text())
        model.check_fit(saved["fit"])
    except (ValueError, KeyError, TypeError, model.ModelError) as problem:
        raise FitsError(f"{found[0]} is not a usable fit: {problem}") from None
    return saved


def write_fits(run_dirs, out_dir=CASES, netlist=NETLIST, commit=None, config=CONFIG, script=LAYOUT_SCRIPT):
    """One logic_fit_CORNER.json for each corner from the run folder given for it."""
    if sorted(run_dirs) != sorted(CORNERS):
        raise FitsError(f"need a run folder for each of {', '.join(CORNERS)}, got {', '.join(run_dirs) or 'none'}")
    digest = ring_hash(netlist, config, script)
    view = "the extracted ring" if drawn_ring(config) else "the schematic"
    commit = commit or commit_label()
    written = []
    for corner in CORNERS:
        saved = find_fit(run_dirs[corner], corner)
        record = {"source": f"written by riedge.logic_fits from the model bench at {corner} on {view}, "
                            f"commit {commit}; the ring noise is the bench's measured estimate",
                  "commit": commit, "dco_netlist_sha256": digest, "fit": saved["fit"], "extra": saved.get("extra", {})}
        path = pathlib.Path(out_dir) / f"logic_fit_{corner}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument(f"--{corner.replace('_', '-')}", required=True, help=f"model-bench run folder at {corner}")
    parser.add_argument("--out", default=str(CASES))
    arguments = parser.parse_args(argv)
    runs = {corner: getattr(arguments, corner) for corner in CORNERS}
    for path in write_fits(runs, arguments.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitsError as error:
        print(f"logic fits: {error}", file=sys.stderr)
        sys.exit(1)
