"""usage: python3 doc/plots/model_spectrum.py MODEL.PARAMETERS [PNG] [--folder WORK]

MODEL.PARAMETERS is the parameter file of a model bench run (spec/model/CORNER/sine/model.parameters of
signoff sim signoff/lonca.toml model --corner ss_cold); the sine record is run again as the model bench runs it.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402

SINE_DBFS = -0.5


def record(parameter_path, folder):
    parameters = model_run.read_parameters(parameter_path)
    amplitude = model_run.full_scale_v(parameters) / 2 * 10 ** (SINE_DBFS / 20)
    sine = model_run.Sine(amplitude_v=amplitude, frequency_hz=model.CYCLES / model.WORDS * model.FRAME_RATE,
                          words=model.WORDS)
    result = model_run.run_model(parameters, sine, folder, noise=True, mismatch=True, seed=model.SEED)
    return result.codes, sndr.score(result.codes, model.CYCLES)


def main():
    parser = argparse.ArgumentParser(description="the model's output spectrum with its SNDR, SFDR and ENOB")
    parser.add_argument("parameters")
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/plots/model_spectrum.png"))
    parser.add_argument("--folder", default="build/plots/model_spectrum")
    parser.add_argument("--title", default="model at ss_cold")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes, score = record(arguments.parameters, arguments.folder)
    full_scale = (model_run.CODES / 2) ** 2 / 2
    power = sndr.bin_powers(np.asarray(codes, dtype=float))
    frequency = np.arange(len(power)) * model.FRAME_RATE / len(codes) / 1e6
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency[1:], level, linewidth=0.6, color="#1f77b4")
    axes.set_xlim(0, model.FRAME_RATE / 2e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{arguments.title}, {len(codes)} words, {model.CYCLES} cycles", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.text(0.03, 0.95, f"SNDR {score.sndr_db:.2f} dB\nSFDR {score.sfdr_db:.2f} dB\nENOB {score.enob:.2f}",
              transform=axes.transAxes, va="top", fontsize=9,
              bbox=dict(facecolor="white", edgecolor="#999999", linewidth=0.5))
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"sndr_db = {score.sndr_db:.3f}")
    print(f"sfdr_db = {score.sfdr_db:.3f}")
    print(f"enob = {score.enob:.3f}")
    print(f"signal_dbfs = {10 * math.log10(power[score.signal_bin] / full_scale):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, model_run.ModelError, sndr.ScoreError) as error:
        print(f"model_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
