import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path, columns):
    """wrdata output: an x column before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected {2 * columns} finite columns, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def plot_step(path, title, out):
    time, (outa,) = read_columns(path, 1)
    figure, axes = plt.subplots(2, 2, figsize=(6.0, 4.2), dpi=90, sharex=True)
    for column, (start, name) in enumerate(((3.0e-6, "code 0 to 255"), (15.0e-6, "code 255 to 0"))):
        window = (time > start - 0.2e-6) & (time < start + 2.0e-6)
        settled = np.interp(start + 11.9e-6, time, outa)
        shown = (time[window] - start) * 1e6
        axes[0][column].plot(shown, outa[window], linewidth=1)
        axes[0][column].set_title(name, fontsize=8)
        axes[1][column].plot(shown, (outa[window] - settled) * 1e3, linewidth=1)
        axes[1][column].axhline(1.5, color="gray", linestyle=":", linewidth=0.8)
        axes[1][column].axhline(-1.5, color="gray", linestyle=":", linewidth=0.8)
        axes[1][column].axvline(1.0, color="gray", linestyle=":", linewidth=0.8)
        axes[1][column].set_ylim(-5, 5)
        axes[1][column].set_xlabel("time after the code edge (us)")
    axes[0][0].set_ylabel("OUTA (V)")
    axes[1][0].set_ylabel("error (mV)")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_loop(path, title, out):
    frequency, (magnitude, phase) = read_columns(path, 2)
    figure, axes = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=90, sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(magnitude), linewidth=1)
    axes[0].axhline(0, color="gray", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].semilogx(frequency, phase, linewidth=1)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_cal(path, title, out):
    time, (outa, target) = read_columns(path, 2)
    figure, axis = plt.subplots(figsize=(6.0, 2.8), dpi=90)
    axis.plot(time * 1e6, outa, linewidth=0.8, label="OUTA")
    axis.plot(time * 1e6, target, linewidth=0.8, linestyle="--", label="VTGT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["step", "loop", "cal"])
    parser.add_argument("data", help="step_high.txt, loop_case2.txt or cal_trace.txt of a bench run")
    parser.add_argument("--title", required=True, help="run that made the file, for the caption")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not Path(args.data).is_file():
        raise SystemExit(f"{args.data}: no such file")
    {"step": plot_step, "loop": plot_loop, "cal": plot_cal}[args.kind](args.data, args.title, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
