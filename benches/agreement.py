import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import adc_dc_post  # noqa: E402
import linefit  # noqa: E402
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_run  # noqa: E402

CASES = ROOT / "tests/cases/dc_inputs.spice"


def converter_deck(workdir, header, netlist):
    """adc_dc's own deck, with the paths that signoff would write in"""
    logic = Path(workdir) / "lonca_logic.spice"
    logic.write_text((ROOT / "design/lonca_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    body = (ROOT / "benches/adc_dc.sp").read_text().splitlines()
    body = [line.replace("$ROOT/design/lonca_logic.spice", str(logic)).replace("$ROOT", str(ROOT))
            for line in body[1:]]
    return ["agreement converter run", ".include %s" % header, ".include %s" % netlist] + body


def transistor_codes(workdir, header, netlist, vdd):
    blocks.simulate(converter_deck(workdir, header, netlist), workdir, "converter")
    waves = adc_dc_post.read_waves(Path(workdir) / "adc_dc.dat")
    _, words = adc_dc_post.converted_words(waves, vdd)
    matched = adc_dc_post.match_inputs(words, adc_dc_post.read_case_inputs(CASES))
    return [word[2] for word in matched], adc_dc_post.trim_code(waves, vdd)


def main():
    where = model.corner()
    inputs = adc_dc_post.read_case_inputs(CASES)
    measured, trim = transistor_codes(where["workdir"], where["header"], where["netlist"], where["vdd"])

    # a dc input has no tracking error, and the model's noise is off, so the sine and noise runs are left out
    parameters, figures = blocks.measure(**where, dynamic=False)
    model.print_parameters(parameters, figures)
    result = model_run.run_model(parameters, model_run.DcInputs(inputs), Path(where["workdir"]) / "dc",
                                 noise=False, mismatch=False)
    modelled = [int(code) for code in result.codes]

    print("transistor_trim_code = %d" % trim)
    print("model_trim_code = %d" % result.trim)
    for name, codes in (("transistor", measured), ("model", modelled)):
        fit = linefit.fit(inputs, codes)
        print("%s_gain_codes_per_v = %.3f" % (name, fit.gain))
        print("%s_offset_codes = %.3f" % (name, fit.offset))
    for index, (value, ours, theirs) in enumerate(zip(inputs, modelled, measured)):
        print("input%d_v = %.4f" % (index, value))
        print("transistor_code%d = %d" % (index, theirs))
        print("model_code%d = %d" % (index, ours))
    print("code_diff_lsb = %d" % max(abs(ours - theirs) for ours, theirs in zip(modelled, measured)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model_run.ModelError, adc_dc_post.PostError, linefit.FitError, KeyError) as error:
        print("agreement: %s" % error)
        sys.exit(1)
