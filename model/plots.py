import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import dco_figures, loop

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"


def one_file(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        sys.exit(f"plots: {len(found)} files named {name} under {folder}, one expected")
    return found[0]


CORNER_TITLES = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.71 V, 125 C", "ff_cold": "ff, 1.89 V, -40 C"}


def lock_transient(folder, corner):
    table = np.genfromtxt(one_file(folder, "loop_track.csv"), delimiter=",", names=True)
    # From the first decision; before it the bias and ring are still starting
    table = table[loop.FIRST_DECISION - loop.BURST_EDGES:]
    if table.size < 10:
        sys.exit("plots: the loop track holds fewer than ten cycles after the first decision")
    time_us = table["time_ns"] / 1e3
    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    phase.plot(time_us, table["phase_error_ps"], lw=0.8)
    phase.set_ylabel("phase error (ps)")
    bound = max(200.0, 1.2 * np.max(np.abs(table["phase_error_ps"])))
    phase.set_ylim(-bound, bound)
    phase.grid(alpha=0.3)
    code.step(time_us, table["code"], where="post", lw=0.8)
    code.set_ylabel("DAC code")
    code.set_xlabel("time (us)")
    code.grid(alpha=0.3)
    phase.set_title(f"Whole transistor loop at {CORNER_TITLES.get(corner, corner)}, 1000 MHz, "
                    "loop bench (schematic, noiseless)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / f"lock_transient_{corner}.png")


def tuning_curves(folder):
    table = dco_figures.read_table(one_file(folder, dco_figures.TABLE_FILE.format(0)))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in range(dco_figures.BANDS):
        axes.plot(dco_figures.CODES, table[band], color="tab:blue", lw=0.7)
    axes.axhspan(800, 1000, color="tab:green", alpha=0.12, lw=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator bands at tt, 27 C, 1.8 V, tracking units clear (schematic, dco bench)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "tuning_curves.png")


def corner_folder(text):
    corner, _, folder = text.partition("=")
    if not corner or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FOLDER")
    return corner, folder


def main():
    parser = argparse.ArgumentParser(prog="python -m model.plots")
    parser.add_argument("--dco", help="dco bench run at tt")
    parser.add_argument("--loop", type=corner_folder, action="append", default=[], help="CORNER=loop bench run")
    arguments = parser.parse_args()
    if not arguments.dco and not arguments.loop:
        parser.error("nothing to plot")
    FIGURES.mkdir(parents=True, exist_ok=True)
    if arguments.dco:
        tuning_curves(arguments.dco)
    for corner, folder in arguments.loop:
        lock_transient(folder, corner)


if __name__ == "__main__":
    main()
