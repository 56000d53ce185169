"""The fine gear's default gains from the model bench's time-domain runs at every corner: the
gain whose worst corner has the least random jitter with the ring's noise raised 3 dB."""

import argparse
import math
import pathlib
import sys

from riedge import model, noise, time_jitter

LIMIT_PS = 12.0
JUDGED_KP = 1 / 8          # the transistor loop bench judges at the larger of this and the default


def read_corner(folder):
    """The gain table and measured ring noise of one model-bench corner folder."""
    folder = pathlib.Path(folder)
    table = time_jitter.load(folder / "time_jitter.json")
    ring_noise = noise.load(folder / "noise" / "ring_noise.json")
    time_jitter.ring_terms(ring_noise)
    return table, ring_noise


def choose(tables):
    """Given {corner: {gain key: figures}}, the gain key whose worst corner at +3 dB is least,
    and that worst figure with its corner. Only gains run at every corner count, and a gain
    that ran away anywhere is out. Ties go to the larger Kp."""
    if not tables:
        raise time_jitter.TimeJitterError("no corners")
    common = set.intersection(*(set(table) for table in tables.values()))
    worst = {}
    for key in common:
        corner = max(tables, key=lambda name: tables[name][key]["raised_ps"])
        worst[key] = (tables[corner][key]["raised_ps"], corner)
    best = time_jitter.best_gain({key: value for key, (value, _) in worst.items()})
    if best is None:
        raise time_jitter.TimeJitterError("every gain ran away at some corner")
    return best, worst[best][0], worst[best][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="model-bench corner folders, each named by its corner")
    arguments = parser.parse_args(argv)
    tables, noises = {}, {}
    for folder in arguments.folders:
        corner = pathlib.Path(folder).name
        tables[corner], noises[corner] = read_corner(folder)
    corners = list(tables)

    # TABLE
    keys = sorted(set.union(*(set(table) for table in tables.values())), key=lambda key: -model.kp_lsb(key[0], key[2]))
    print("| Fine gain | " + " | ".join(f"{corner}, measured | {corner}, +3 dB" for corner in corners) + " |")
    print("|---" * (1 + 2 * len(corners)) + "|")
    for key in keys:
        cells = []
        for corner in corners:
            row = tables[corner].get(key)
            cells += ["not run", "not run"] if row is None else [
                f"{row[name]:.2f}" if math.isfinite(row[name]) else "runs away" for name in ("measured_ps", "raised_ps")]
        print(f"| {time_jitter.gain_name(key)} | " + " | ".join(cells) + " |")

    # CHOICE
    best, worst, corner = choose(tables)
    kp = model.kp_lsb(best[0], best[2])
    print(f"# chosen: {time_jitter.gain_name(best)}, worst at +3 dB {worst:.3f} ps at {corner}")
    print(f"fine_kp_shift = {best[0]}")
    print(f"fine_ki_shift = {best[1]}")
    print(f"fine_mantissa = {best[2]}")
    print(f"fine_worst_3db_ps = {worst:.3f}")
    print(f"fine_margin_3db_ps = {LIMIT_PS - worst:.3f}")
    measured = []
    for name in corners:
        loop = dict(noise.register_loop(noises[name]), kp=kp, ki=model.ki_lsb(best[1], best[2]))
        linear = noise.random_jitter(noises[name], loop)
        row = tables[name][best]
        measured.append(max(linear["rj_rms_ps"], row["measured_ps"]))
        print(f"# {name}: linear {linear['rj_rms_ps']:.3f} ps, time domain {row['measured_ps']:.3f} ps, "
              f"+3 dB {row['raised_ps']:.3f} ps")
        print(f"fine_bandwidth_{name}_mhz = {linear['bandwidth_hz'] / 1e6:.3f}")
        print(f"fine_bandwidth_time_sigma_{name}_mhz = "
              f"{time_jitter.linear_bandwidth(noises[name], best, row['sigma_ps']) / 1e6:.3f}")
    print(f"fine_margin_measured_ps = {LIMIT_PS - max(measured):.3f}")
    if kp > JUDGED_KP:
        print(f"# the chosen Kp {noise.gain_text(kp)} LSB lies above {noise.gain_text(JUDGED_KP)} LSB, "
              "so the transistor loop bench judges at it")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (time_jitter.TimeJitterError, noise.NoiseError) as error:
        print(f"fine gains failed: {error}", file=sys.stderr)
        sys.exit(1)
