"""usage: python3 doc/plots/dnl_inl.py LINEARITY.TXT [PNG]

LINEARITY.TXT is the table that make linearity writes (build/linearity/linearity.txt).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="the model's DNL and INL against code")
    parser.add_argument("table")
    parser.add_argument("png", nargs="?", default=str(Path(__file__).resolve().parent / "dnl_inl.png"))
    parser.add_argument("--title", default="model at ss_cold, code density, capacitor mismatch seed 1")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, dnl, inl = readings.read_linearity(arguments.table)
    inner = slice(1, -1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    upper.plot(codes[inner], dnl[inner], linewidth=0.5, color="#1f77b4")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(arguments.title, fontsize=10)
    lower.plot(codes[inner], inl[inner], linewidth=0.8, color="#d62728")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, len(codes) - 1)
    for axes, values in ((upper, dnl[inner]), (lower, inl[inner])):
        reach = max(0.5, 1.2 * float(np.max(np.abs(values))))
        axes.set_ylim(-reach, reach)
        axes.grid(True, linewidth=0.3)
    upper.text(0.01, 0.93, f"{dnl[inner].min():+.2f} to {dnl[inner].max():+.2f} LSB", transform=upper.transAxes,
               va="top", fontsize=8)
    lower.text(0.01, 0.93, f"worst {np.abs(inl).max():.2f} LSB", transform=lower.transAxes, va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except readings.ReadingError as error:
        print(f"dnl_inl: {error}", file=sys.stderr)
        sys.exit(1)
