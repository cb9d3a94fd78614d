"""usage: python3 doc/plots/decision_time.py RUN.LOG [PNG]

RUN.LOG is the log of signoff sim signoff/lonca.toml decision_sweep --corner ss_cold
(spec/decision_sweep/ss_cold/run.log under its --out folder).
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

ROW_LIMIT_NS = 2.5


def main():
    parser = argparse.ArgumentParser(description="decision time against input difference")
    parser.add_argument("log")
    parser.add_argument("png", nargs="?", default=str(Path(__file__).resolve().parent / "decision_time.png"))
    parser.add_argument("--title", default="extracted core at ss_cold, trim code 32")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = readings.sweep_points(readings.read_figures(arguments.log))
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for sign, marker, words in ((1, "o", "inp above inn"), (-1, "s", "inp below inn")):
        chosen = [point for point in points if (point["input_uv"] > 0) == (sign > 0) and point["sign"] != 0]
        size = [abs(point["input_uv"]) * 1e-6 for point in chosen]
        axes.plot(size, [point["from_amp_ns"] for point in chosen], marker=marker, linestyle="-", linewidth=0.8,
                  markersize=4, color="#1f77b4", fillstyle="full" if sign > 0 else "none",
                  label=f"from amplification start, {words}")
        axes.plot(size, [point["from_fall_ns"] for point in chosen], marker=marker, linestyle="--", linewidth=0.8,
                  markersize=4, color="#d62728", fillstyle="full" if sign > 0 else "none",
                  label=f"from the falling clock edge, {words}")
        wrong = [point for point in chosen if point["sign"] != sign]
        for point in wrong:
            axes.annotate("wrong sign", (abs(point["input_uv"]) * 1e-6, point["from_fall_ns"]), fontsize=7)
    for point in points:
        if point["sign"] == 0:
            axes.annotate("undecided", (abs(point["input_uv"]) * 1e-6, ROW_LIMIT_NS), fontsize=7)
    edge_fall = max(point["edge_from_fall_ns"] for point in points)
    edge_amp = max(point["edge_from_amp_ns"] for point in points)
    axes.axhline(edge_fall, color="#d62728", linewidth=0.6)
    axes.text(1.2e-1, edge_fall + 0.03, f"capturing edge, {edge_fall:.2f} ns after the falling edge", fontsize=7,
              ha="right", color="#d62728")
    axes.axhline(edge_amp, color="#1f77b4", linewidth=0.6)
    axes.text(1.2e-1, edge_amp - 0.1, f"capturing edge, {edge_amp:.2f} ns after amplification start", fontsize=7,
              ha="right", color="#1f77b4")
    axes.axhline(ROW_LIMIT_NS, color="#444444", linewidth=0.8, linestyle=":")
    axes.text(1.2e-1, ROW_LIMIT_NS + 0.03, "row limit, 2.5 ns at 1 mV from amplification start", fontsize=7,
              ha="right")
    axes.set_xscale("log")
    axes.set_xlabel("input difference, magnitude (V)")
    axes.set_ylabel("decision time (ns)")
    axes.set_title(arguments.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.png)
    for point in points:
        print(point)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except readings.ReadingError as error:
        print(f"decision_time: {error}", file=sys.stderr)
        sys.exit(1)
