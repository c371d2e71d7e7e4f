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


def lock_transient(folder):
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
    phase.set_title("Whole transistor loop at tt, 1000 MHz, loop bench (schematic, noiseless)", fontsize=9)
    figure.tight_layout()
    figure.savefig(FIGURES / "lock_transient.png")


def tuning_curves(folder):
    table = dco_figures.read_table(one_file(folder, dco_figures.TABLE_FILE))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in range(dco_figures.BANDS):
        axes.plot(dco_figures.CODES, table[band], color="tab:blue", lw=0.7)
    axes.axhspan(800, 1000, color="tab:green", alpha=0.12, lw=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator bands at tt, 27 C, 1.8 V (schematic, dco bench)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "tuning_curves.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python -m model.plots DCO_RUN_FOLDER LOOP_RUN_FOLDER")
    FIGURES.mkdir(parents=True, exist_ok=True)
    tuning_curves(sys.argv[1])
    lock_transient(sys.argv[2])


if __name__ == "__main__":
    main()
