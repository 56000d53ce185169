"""Figures of the dco_bands bench from the frequencies its deck echoes into run.log."""

import os
import pathlib
import sys

import numpy as np

from riedge import measure

BANDS = 32


def parse(text):
    rows = {}
    divider = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "dco_band":
            if len(words) != 4:
                raise ValueError(f"garbled band line: {line!r}")
            band = int(words[1])
            if band in rows:
                raise ValueError(f"band {band} reported twice")
            rows[band] = (float(words[2]), float(words[3]))
        elif words[0] == "dco_divider":
            if len(words) != 2:
                raise ValueError(f"garbled divider line: {line!r}")
            divider = float(words[1])
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"expected bands 0 to {BANDS - 1}, found {sorted(rows)}")
    if divider is None or divider <= 0:
        raise ValueError("no divider count at the top band")
    fine0 = np.array([rows[b][0] for b in range(BANDS)])
    fine255 = np.array([rows[b][1] for b in range(BANDS)])
    if np.any(fine0 <= 0) or np.any(fine255 <= 0):
        raise ValueError("a band run gave no frequency")
    return fine0, fine255, divider


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    fine0, fine255, divider = parse((folder / "run.log").read_text(errors="replace"))
    figures = measure.band_figures(fine0, fine255)
    for band in range(BANDS):
        print(f"band {band:2d}: {fine0[band] / 1e6:8.2f} MHz at fine 0, {fine255[band] / 1e6:8.2f} MHz at fine 255")
    print(f"f_lowest_mhz = {figures['f_lowest_mhz']:.2f}")
    print(f"f_highest_mhz = {figures['f_highest_mhz']:.2f}")
    print(f"top_margin_pct = {(figures['f_highest_mhz'] / 800 - 1) * 100:.1f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"step_to_span_max = {figures['step_to_span_max']:.3f}")
    print(f"top_band_lane_cycles_per_div = {divider:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
