import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import adc_dc_post  # noqa: E402
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_run  # noqa: E402

FRAME_RATE = 10e6
FRAMES = 64
CYCLES = 31
# the sine's phase at the first converted sample's hold edge
PHASE_RAD = 0.3
CLOCK = 6.25e-9
FRAME_CLOCKS = 16
TRACK_CLOCKS = 6
# adc_sine: clock edges at 1 ns + n tclk, cal_done at edge 45
CONVERTER_FIRST_EDGE = 1e-9
CONVERTER_FIRST_FRAME = 45
# the model's testbench: clock edges at 3.125 ns + n tclk, reset released at 101.5 ns, cal_done 42 edges
# after the first edge that follows
MODEL_FIRST_EDGE = 3.125e-9
MODEL_FIRST_FRAME = 16 + 42
# the co-simulated logic moves sample about 0.2 ns after the edge, and the model's logic at the edge
COSIM_DELAY = blocks.LINE_DELAY
# sample's fall at the macro, after the kit buffer, read on the 0.1 ns grid of the written waves; the window
# only ties each word to its frame, and the slow corner's buffer is later than tt's
FALL_WINDOW = (0.1e-9, 1.0e-9)
# the bridges move the logic's lines on the analog time steps, which spread a frame's sample line by
# about 10 ps at ss_cold, 0.15 LSB at the sine's steepest point
FALL_JITTER = 20e-12
INPUT_MATCH_V = 1e-6


class SineError(Exception):
    pass


def frequency(frames=FRAMES, cycles=CYCLES):
    if math.gcd(frames, cycles) != 1:
        raise SineError("%d cycles in %d frames is not coherent" % (cycles, frames))
    return cycles / frames * FRAME_RATE


def hold_edges(first_edge, first_frame, frames):
    return [first_edge + (first_frame + TRACK_CLOCKS + FRAME_CLOCKS * k) * CLOCK for k in range(frames)]


def converter_phase(hz):
    """source phase of the transistors' sine, PHASE_RAD where the logic would drop sample in the first frame"""
    return PHASE_RAD - 2 * math.pi * hz * (hold_edges(CONVERTER_FIRST_EDGE, CONVERTER_FIRST_FRAME, 1)[0]
                                           + COSIM_DELAY)


def model_phase(hz, converter, line_start):
    """source phase of the model's sine, so that at its hold edge it has the phase that the transistors' sine
    has where the logic's sample line starts to fall, the instant that the track run's delay is taken from"""
    phase = 2 * math.pi * hz * line_start + converter
    return phase - 2 * math.pi * hz * hold_edges(MODEL_FIRST_EDGE, MODEL_FIRST_FRAME, 1)[0]


def sample_falls(log, frames):
    """the logic's sample line crossing half the supply in each frame, from the converter's log"""
    found = {}
    for frame, value in re.findall(r"^sample_fall (\S+) (\S+)\s*$", log, re.M):
        try:
            index, instant = int(float(frame)), float(value)
        except ValueError:
            raise SineError("garbled sample_fall line for frame %r" % frame) from None
        if index in found:
            raise SineError("frame %d has two sample_fall lines" % index)
        found[index] = instant
    if sorted(found) != list(range(frames)):
        raise SineError("sample_fall lines for %d frames, not %d" % (len(found), frames))
    falls = [found[index] for index in range(frames)]
    if not all(math.isfinite(value) and value > 0 for value in falls):
        raise SineError("a frame's sample line never fell")
    offsets = [value - index * FRAME_CLOCKS * CLOCK for index, value in enumerate(falls)]
    middle = float(np.median(offsets))
    for index, offset in enumerate(offsets):
        if abs(offset - middle) > FALL_JITTER:
            raise SineError("frame %d's sample line falls %.1f ps off the frames' median"
                            % (index, (offset - middle) * 1e12))
    return middle, (max(offsets) - min(offsets))


def stimulus_text(amplitude, hz, phase, frames):
    return (".param sine_amplitude=%.9g sine_hz=%.9g sine_phase_deg=%.9g frames=%d\n"
            % (amplitude, hz, math.degrees(phase), frames))


def converter_deck(workdir, header, netlist):
    """adc_sine's own deck, with the paths that signoff would write in"""
    logic = Path(workdir) / "lonca_logic.spice"
    logic.write_text((ROOT / "design/lonca_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    body = (ROOT / "benches/adc_sine.sp").read_text().splitlines()
    body = [line.replace("$ROOT/design/lonca_logic.spice", str(logic)).replace("$ROOT", str(ROOT))
            .replace(".include sine_stimulus.spice", ".include %s" % (Path(workdir) / "sine_stimulus.spice"))
            for line in body[1:]]
    return ["sine agreement converter run", ".include %s" % header, ".include %s" % netlist] + body


def transistor_codes(waves, vdd, frames):
    """the codes of the first frames after cal_done, each from a hold at its planned edge"""
    _, words = adc_dc_post.converted_words(waves, vdd)
    if len(words) < frames:
        raise SineError("the converter gave %d valid words, not %d" % (len(words), frames))
    planned = hold_edges(CONVERTER_FIRST_EDGE, CONVERTER_FIRST_FRAME, frames)
    for index, (fall, _, _) in enumerate(words[:frames]):
        late = fall - planned[index]
        if not FALL_WINDOW[0] < late < FALL_WINDOW[1]:
            raise SineError("word %d was sampled %.3f ns after its planned edge" % (index, late * 1e9))
    return [word[2] for word in words[:frames]]


def check_model_holds(inputs, amplitude, hz, phase):
    """the model's reported inputs must be its sine at the planned hold edges"""
    planned = hold_edges(MODEL_FIRST_EDGE, MODEL_FIRST_FRAME, len(inputs))
    expected = amplitude * np.sin(2 * np.pi * hz * np.array(planned) + phase)
    worst = float(np.max(np.abs(np.asarray(inputs) - expected)))
    if worst > INPUT_MATCH_V:
        raise SineError("the model held its sine %.3g V away from the planned edges" % worst)


def compare(modelled, measured):
    if len(modelled) != len(measured) or not modelled:
        raise SineError("%d model codes against %d transistor codes" % (len(modelled), len(measured)))
    differences = [abs(int(ours) - int(theirs)) for ours, theirs in zip(modelled, measured)]
    return max(differences), sum(1 for difference in differences if difference > 1)


def run_model(parameters, amplitude, hz, phase, frames, folder):
    result = model_run.run_model(parameters, model_run.Sine(amplitude, hz, frames, phase), folder)
    check_model_holds(result.inputs, amplitude, hz, phase)
    return result


def reread(lines, workdir, name):
    """an earlier run's log of the same deck, in place of a simulation"""
    deck, log = Path(workdir) / ("%s.sp" % name), Path(workdir) / ("%s.log" % name)
    if not deck.is_file() or not log.is_file():
        raise SineError("%s holds no earlier %s run" % (workdir, name))
    if deck.read_text() != "\n".join(lines) + "\n":
        raise SineError("the earlier %s deck differs from this one" % name)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise SineError("the earlier %s run reported %s" % (name, errors[0].strip()))
    return text


def frames_asked():
    # a shorter record measures the cost of a frame
    text = os.environ.get("LONCA_SINE_FRAMES", str(FRAMES))
    if not text.isdigit() or not 4 <= int(text) <= FRAMES:
        raise SineError("LONCA_SINE_FRAMES=%r is not a frame count from 4 to %d" % (text, FRAMES))
    return int(text)


def main(argv):
    # --reread takes the block runs and the converter's run from an earlier run of this bench in the same
    # folder, with the same decks, when only the comparison after them has changed
    if argv not in ([], ["--reread"]):
        raise SineError("unknown arguments %s" % argv)
    if argv:
        blocks.simulate = reread
    where = model.corner()
    workdir = Path(where["workdir"])
    frames = frames_asked()
    hz = frequency(FRAMES, CYCLES)

    parameters, figures = blocks.measure(**where)
    model.print_parameters(parameters, figures)
    amplitude = figures["sine_amplitude_v"]

    phase = converter_phase(hz)
    (workdir / "sine_stimulus.spice").write_text(stimulus_text(amplitude, hz, phase, frames))
    log = blocks.simulate(converter_deck(workdir, where["header"], where["netlist"]), workdir, "converter")
    first_fall, spread = sample_falls(log, frames)
    waves = adc_dc_post.read_waves(workdir / "adc_sine.dat")
    measured = transistor_codes(waves, where["vdd"], frames)

    # the track run's pwl starts its 50 ps ramp at the instant its delay is taken from
    line_start = first_fall - blocks.LINE_EDGE / 2
    phase = model_phase(hz, phase, line_start)
    modelled = run_model(parameters, amplitude, hz, phase, frames, workdir / "sine")
    delay_only = run_model(dict(parameters, track_gain=1.0), amplitude, hz, phase, frames, workdir / "delay")

    print("frames = %d" % frames)
    print("sample_line_after_edge_ps = %.1f" % ((line_start - hold_edges(CONVERTER_FIRST_EDGE,
                                                                         CONVERTER_FIRST_FRAME, 1)[0]) * 1e12))
    print("sample_line_spread_ps = %.1f" % (spread * 1e12))
    print("sine_hz = %.6g" % hz)
    print("transistor_trim_code = %d" % adc_dc_post.trim_code(waves, where["vdd"]))
    print("model_trim_code = %d" % modelled.trim)
    for index, (ours, theirs) in enumerate(zip(modelled.codes, measured)):
        print("transistor_code%d = %d" % (index, theirs))
        print("model_code%d = %d" % (index, ours))
    largest, over = compare(list(delay_only.codes), measured)
    print("delay_only_code_diff_lsb = %d" % largest)
    print("delay_only_codes_over_1lsb = %d" % over)
    largest, over = compare(list(modelled.codes), measured)
    print("sine_codes_over_1lsb = %d" % over)
    print("sine_code_diff_lsb = %d" % largest)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SineError, blocks.BlockError, model_run.ModelError, adc_dc_post.PostError, KeyError) as error:
        print("sine_agreement: %s" % error)
        sys.exit(1)
