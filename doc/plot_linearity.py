import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mistrim.linearity import linearity, read_codes


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("codes", help="dnl_codes.txt of a dnl bench run")
    parser.add_argument("--title", required=True, help="run that made the file, for the caption")
    parser.add_argument("--out", default="doc/linearity.png")
    args = parser.parse_args(argv)

    voltages = read_codes(args.codes, 8)
    result = linearity(voltages)
    codes = range(len(voltages))

    figure, axes = plt.subplots(3, 1, figsize=(5.0, 5.6), sharex=True, dpi=90)
    axes[0].plot(codes, voltages, linewidth=1)
    axes[0].set_ylabel("OUTA (V)")
    axes[1].step(range(1, len(voltages)), result.dnl[1:], where="mid", linewidth=0.8)
    axes[1].axhline(0.8, color="gray", linestyle=":", linewidth=0.8)
    axes[1].axhline(-0.8, color="gray", linestyle=":", linewidth=0.8)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes, result.inl, linewidth=0.8)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    figure.suptitle(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}: DNL {result.dnl_max:.2f} LSB at {result.dnl_code}, INL {result.inl_max:.2f} LSB")


if __name__ == "__main__":
    main()
