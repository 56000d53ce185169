"""Plots for the documentation from the logs of a signoff run."""

import argparse
import pathlib
import sys

from riedge import dco_bands, model, noise, time_jitter

CORNERS = ("tt", "ss_hot", "ff_cold")


def tuning_curves(run_folder, path_png, corners=CORNERS):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot(1, 1, 1)
    for corner in corners:
        log = pathlib.Path(run_folder) / "spec" / "dco_bands" / corner / "run.log"
        fine0, fine255 = dco_bands.parse(log.read_text(errors="replace"))[:2]
        bands = range(len(fine0))
        line, = axes.plot(bands, fine0 / 1e6, marker=".", label=f"{corner}, fine 0")
        axes.plot(bands, fine255 / 1e6, marker=".", linestyle="--", color=line.get_color(),
                  label=f"{corner}, fine 255")
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator bands, schematic with wire estimates")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path_png)


def phase_noise(run_folder, path_png, corner="tt"):
    folder = pathlib.Path(run_folder) / "spec" / "model" / corner
    ring_noise = noise.load(folder / "noise" / "ring_noise.json")
    loop = noise.register_loop(ring_noise)
    frequency, density = time_jitter.lane_spectrum(folder / "time_jitter.json")
    figures = time_jitter.load(folder / "time_jitter.json")
    rms = figures[time_jitter.gain_key(model.FINE_GAINS)]["measured_ps"]
    noise.plot_phase_noise(path_png, ring_noise, noise.random_jitter(ring_noise, loop), corner, loop,
                           lane=(frequency, density, rms))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="build/signoff/riedge of a finished run, or a folder that holds spec/model/CORNER")
    parser.add_argument("--tuning", default="doc/tuning_curves.png")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the tuning plot, comma-separated")
    parser.add_argument("--phase-noise", help="write the phase noise plot of the model bench at tt here, at the register gains")
    arguments = parser.parse_args(argv)
    if arguments.phase_noise:
        phase_noise(arguments.run_folder, arguments.phase_noise)
        return 0
    tuning_curves(arguments.run_folder, arguments.tuning, arguments.corners.split(","))
    return 0


if __name__ == "__main__":
    sys.exit(main())
