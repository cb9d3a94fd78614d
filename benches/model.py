import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_blocks as blocks  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402

FRAME_RATE = 10e6
WORDS = 4096
CYCLES = 2007
SEED = 1


def corner():
    return dict(workdir=os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"],
                netlist=os.environ["SIGNOFF_NETLIST"], vdd=float(os.environ["SIGNOFF_VDD"]),
                vcm=float(os.environ["SIGNOFF_VCM"]), vref=float(os.environ["SIGNOFF_VREF"]),
                temperature=float(os.environ["SIGNOFF_TEMP"]))


def print_parameters(parameters, figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("gain = %.6f" % parameters["gain"])
    print("held_offset_mv = %.4f" % (parameters["offset_v"] * 1e3))
    print("track_gain = %.6f" % parameters["track_gain"])
    print("track_delay_ps = %.3f" % (parameters["track_delay_s"] * 1e12))
    print("comparator_noise_mv = %.4f" % (parameters["comp_noise_v_rms"] * 1e3))
    print("undecided_band_uv = %.6g" % (parameters["undecided_band_v"] * 1e6))
    print("dac_tau_ps = %.2f" % (parameters["dac_tau_s"] * 1e12))


def main():
    where = corner()
    parameters, figures = blocks.measure(**where)
    print_parameters(parameters, figures)

    amplitude = figures["sine_amplitude_v"]
    sine = model_run.Sine(amplitude_v=amplitude, frequency_hz=CYCLES / WORDS * FRAME_RATE, words=WORDS)
    result = model_run.run_model(parameters, sine, Path(where["workdir"]) / "sine", noise=True, mismatch=True,
                                 seed=SEED)
    score = sndr.score(result.codes, CYCLES)
    print("model_trim_code = %d" % result.trim)
    print("model_cal_clocks = %d" % result.cal_clocks)
    print("sfdr_db = %.3f" % score.sfdr_db)
    print("thd_db = %.3f" % score.thd_db)
    print("enob = %.3f" % score.enob)
    terms = model_run.error_terms(parameters, amplitude)
    estimate = terms.pop("sndr_db")
    for name, value in terms.items():
        print("term_%s_mv = %.4f" % (name, value))
    print("terms_sndr_db = %.3f" % estimate)
    print("sndr_db = %.3f" % score.sndr_db)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model_run.ModelError, sndr.ScoreError, KeyError) as error:
        print("model: %s" % error)
        sys.exit(1)
