import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = ROOT / "doc" / "figures" / "phase_noise.png"
FREE_SOURCES = ("ring", "dac", "bias")
LOOP_SOURCES = ("ring", "dac", "bias", "detector", "shaper", "reference")


class PlotError(RuntimeError):
    pass


def read_table(path, columns=()):
    try:
        table = np.genfromtxt(path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if table.dtype.names is None or table.size < 3:
        raise PlotError(f"{path}: no header, or fewer than three rows")
    missing = [name for name in ("offset_hz", *columns) if name not in table.dtype.names]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    for name in table.dtype.names:
        if not np.all(np.isfinite(table[name])):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return table


def one_file(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise PlotError(f"{len(found)} files named {name} under {folder}, one expected")
    return found[0]


def phase_noise(folder, out=FIGURE, title="tt"):
    """Phase noise by source from what the model bench wrote under folder, as a small PNG."""
    free = read_table(one_file(folder, "free_running.csv"), [f"{name}_dbc" for name in FREE_SOURCES])
    closed_path = sorted(Path(folder).rglob("closed_loop.csv"))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name in FREE_SOURCES:
        axis.semilogx(free["offset_hz"], free[f"{name}_dbc"], lw=0.8, ls="--", label=f"{name}, free running")
    if closed_path:
        closed = read_table(closed_path[0], [f"{name}_dbc" for name in (*LOOP_SOURCES, "total")])
        for name in LOOP_SOURCES:
            axis.semilogx(closed["offset_hz"], closed[f"{name}_dbc"], lw=0.8, label=f"{name}, in the loop")
        axis.semilogx(closed["offset_hz"], closed["total_dbc"], lw=1.4, color="black", label="total, in the loop")
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-160, -40)
    axis.set_xlabel("offset from 1 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"Phase noise by source at {title}, model bench (schematic, estimate)", fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return Path(out)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python -m model.noise_plot MODEL_BENCH_FOLDER")
    try:
        print(phase_noise(sys.argv[1]))
    except PlotError as error:
        sys.exit(f"noise_plot: {error}")


if __name__ == "__main__":
    main()
