"""usage: python3 doc/plots/trim_offset.py RUN [PNG]

RUN is the --out folder of signoff sim signoff/lonca.toml trim_transfer --corner tt,ss_cold,ff_hot --samples 0;
each corner's table is read from spec/trim_transfer/CORNER/command.log.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

CORNERS = [("ss_cold", "#1f77b4"), ("tt", "#2ca02c"), ("ff_hot", "#d62728")]


def transfers(run):
    found = {}
    for corner, _ in CORNERS:
        found[corner] = readings.read_transfer(Path(run) / "spec" / "trim_transfer" / corner / "command.log")
    return found


def main():
    parser = argparse.ArgumentParser(description="the trim's offset against code at three corners")
    parser.add_argument("run")
    parser.add_argument("png", nargs="?", default=str(Path(__file__).resolve().parent / "trim_offset.png"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = transfers(arguments.run)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in CORNERS:
        codes, offset = found[corner]
        steps = -np.diff(offset)
        label = f"{corner}, steps {steps.min():.2f} to {steps.max():.2f} mV"
        axes.plot(codes, offset, marker=".", markersize=3, linewidth=0.8, color=colour, label=label)
        print(f"{corner}: code 0 {offset[0]:+.2f} mV, code 63 {offset[-1]:+.2f} mV, "
              f"steps {steps.min():.3f} to {steps.max():.3f} mV, mean {np.mean(steps):.3f} mV")
    axes.axhline(0, color="#777777", linewidth=0.5)
    axes.axvline(32, color="#777777", linewidth=0.5, linestyle=":")
    axes.set_xlim(0, 63)
    axes.set_xlabel("trim code (cal low)")
    axes.set_ylabel("offset, topp - topn at the threshold (mV)")
    axes.set_title("extracted core, nominal, trim transfer", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except readings.ReadingError as error:
        print(f"trim_offset: {error}", file=sys.stderr)
        sys.exit(1)
