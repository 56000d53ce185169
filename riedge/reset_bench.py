import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset" / "tb_reset.sv"
BUILT = ROOT / "build" / "reset" / "riedge_reset.vvp"

FIGURE = re.compile(r"^unknown_outputs = (\S+)$", re.MULTILINE)


class ResetBenchError(RuntimeError):
    pass


def build(rtl_dir, output):
    sources = sorted(pathlib.Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetBenchError(f"no SystemVerilog sources in {rtl_dir}")
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset",
               "-o", str(output), *map(str, sources), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def run(vvp):
    vvp = pathlib.Path(vvp)
    if not vvp.is_file():
        raise ResetBenchError(f"{vvp} is missing; build it with make")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetBenchError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def unknown_outputs(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ResetBenchError(f"expected one line 'unknown_outputs = N', found {len(found)}")
    if not found[0].isdigit():
        raise ResetBenchError(f"unknown_outputs is not a count: {found[0]!r}")
    return int(found[0])


def main():
    try:
        log = run(BUILT)
        count = unknown_outputs(log)
    except ResetBenchError as error:
        print(error, file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"unknown_outputs = {count}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
