import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_offset as offset  # noqa: E402

VDD = 1.2
HIGH = "1.19"
LOW = "2e-05"


def levels(code):
    return " ".join(HIGH if (code >> k) & 1 else LOW for k in range(5, -1, -1))


def bisection(name, threshold, centre, width, steps, swapped=False):
    """the comparisons that the deck's control script makes for a comparator at threshold"""
    low, high = centre - width, centre + width
    middle = (low + high) / 2
    lines = ["decision %s skip %.9g %s %s %s" % (name, middle, HIGH, LOW, HIGH)]
    for _ in range(steps):
        above = middle > threshold
        if swapped:
            above = not above
        outp, outn = (HIGH, LOW) if above else (LOW, HIGH)
        lines.append("decision %s use %.9g %s %s %s" % (name, middle, outp, outn, HIGH))
        if above:
            high = middle
        else:
            low = middle
        middle = (low + high) / 2
    return lines, middle


def after(name, variables):
    """the deck's own lines after a measurement, evaluated as the deck evaluates them"""
    if name == "neighbour":
        variables["per_code"] = ((variables["neighbour_centre"] - variables["residual_centre"])
                                 / (variables["neighbour"] - variables["found"]))
        variables["spread"] = max(abs(variables["per_code"]), 0.5e-3)


def bracket(centre, width, variables):
    return (eval(centre, {"abs": abs}, variables), eval(width, {"abs": abs}, variables))


def log_with(code=29, thresholds=None, release=20.0055e-9, done=281.59e-9, pins=None, cal=LOW, extra=""):
    neighbour = code + 1 if code < 63 else code - 1
    codes = {"residual": code, "neighbour": neighbour, "code32": 32, "code0": 0, "code63": 63}
    # an even trim of 0.9 mV a code, 0.25 mV above zero at the found code
    values = {name: 0.25e-3 + (wanted - code) * offset.TRIM_SIGN * 0.9e-3 for name, wanted in codes.items()}
    values.update(thresholds or {})
    codes.update(pins or {})
    lines = ["release_time %.6g" % release, "cal_done_time %.6g" % done, "logic_trim %s" % levels(code)]
    variables = {"found": code, "neighbour": neighbour, "toward": offset.TRIM_SIGN * (neighbour - code)}
    for name, _, centre, width, steps in offset.PLAN:
        lines.append("frame %s pins %s cal %s" % (name, levels(codes[name]), cal))
        decisions, middle = bisection(name, values[name], *bracket(centre, width, variables), steps)
        lines += decisions
        variables[name + "_centre"] = middle
        after(name, variables)
    return "\n".join(lines) + "\n" + extra


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_known_offsets_give_each_figure():
    result = figures(offset.summarize(log_with(), VDD))
    assert result["trim_code"] == 29
    assert result["cal_clocks"] == 42
    assert result["offset_trimmed_mv"] == pytest.approx(0.25, abs=0.02)
    assert result["offset_untrimmed_mv"] == pytest.approx(2.45, abs=0.1)
    assert result["trim_step_mv"] == pytest.approx(0.9, abs=0.03)
    assert result["trim_range_mv"] == pytest.approx(27.9, abs=1.0)
    assert result["local_step_mv"] == pytest.approx(0.9, abs=0.02)
    assert result["residual_step_ratio"] == pytest.approx(0.25 / 0.9, abs=0.02)


def test_brackets_follow_the_found_code_and_hold_its_thresholds():
    # steps of 0.5 and 1.5 mV, found codes at both ends and at 32, residuals of either sign
    for code, residual, step in ((29, 0.25e-3, 0.9e-3), (40, -0.7e-3, 1.5e-3), (63, -0.3e-3, 1.2e-3),
                                 (32, 0.4e-3, 0.5e-3), (12, -0.2e-3, 0.5e-3)):
        per_code = offset.TRIM_SIGN * step
        neighbour = code + 1 if code < 63 else code - 1
        thresholds = {"residual": residual, "neighbour": residual + (neighbour - code) * per_code,
                      "code32": residual + (32 - code) * per_code * 1.3,
                      "code0": residual + (0 - code) * per_code, "code63": residual + (63 - code) * per_code}
        result = figures(offset.summarize(log_with(code=code, thresholds=thresholds), VDD))
        assert result["offset_trimmed_mv"] == pytest.approx(abs(residual) * 1e3, abs=0.01)
        assert result["local_step_mv"] == pytest.approx(step * 1e3, abs=0.02)
        assert result["offset_untrimmed_mv"] == pytest.approx(abs(thresholds["code32"]) * 1e3, rel=0.03, abs=0.2)
        assert result["trim_step_mv"] == pytest.approx(step * 1e3, abs=0.04)


def test_neighbour_on_the_wrong_side_leaves_its_bracket():
    with pytest.raises(offset.OffsetError, match="neighbour lies outside"):
        offset.summarize(log_with(thresholds={"neighbour": 1.15e-3}), VDD)


def test_code32_far_off_the_local_step_leaves_its_bracket():
    with pytest.raises(offset.OffsetError, match="code32 lies outside"):
        offset.summarize(log_with(thresholds={"code32": -8e-3}), VDD)


def test_bisection_resolves_a_threshold_of_either_sign():
    for value in (0.4e-3, -0.4e-3):
        decisions, _ = bisection("residual", value, 0.0, 4e-3, 9)
        used = [[float(x) for x in line.split()[3:]] for line in decisions if " use " in line]
        assert offset.threshold(used, VDD, "residual") == pytest.approx(value, abs=16e-6)


def test_swapped_outputs_leave_the_bracket():
    decisions, _ = bisection("residual", 0.4e-3, 0.0, 4e-3, 9, swapped=True)
    used = [[float(x) for x in line.split()[3:]] for line in decisions if " use " in line]
    with pytest.raises(offset.OffsetError):
        offset.threshold(used, VDD, "residual")


def test_range_is_the_nearer_end_in_either_order():
    near_low = figures(offset.summarize(log_with(code=32, thresholds={"neighbour": -0.6e-3, "code32": 0.25e-3,
                                                                        "code0": 20e-3, "code63": -35e-3}), VDD))
    near_high = figures(offset.summarize(log_with(code=32, thresholds={"neighbour": -0.6e-3, "code32": 0.25e-3,
                                                                         "code0": 35e-3, "code63": -20e-3}), VDD))
    assert near_low["trim_range_mv"] == pytest.approx(19.75, abs=1.0)
    assert near_high["trim_range_mv"] == pytest.approx(20.25, abs=1.0)
    assert near_low["trim_step_mv"] == pytest.approx(55.0 / 63, abs=0.03)


def test_local_step_follows_the_neighbour_and_the_top_code_looks_down():
    top = figures(offset.summarize(log_with(code=63, thresholds={"residual": -0.3e-3, "neighbour": 0.9e-3}), VDD))
    assert top["trim_code"] == 63
    assert top["local_step_mv"] == pytest.approx(1.2, abs=0.04)
    assert top["residual_step_ratio"] == pytest.approx(0.25, abs=0.03)


def test_code_is_read_from_the_logic_lines():
    assert figures(offset.summarize(log_with(code=0b100101), VDD))["trim_code"] == 37
    assert figures(offset.summarize(log_with(code=0b010110), VDD))["trim_code"] == 22


def test_calibration_clocks_count_edges_from_release():
    # release between edges 3 and 4, cal_done just after edge 45
    assert figures(offset.summarize(log_with(), VDD))["cal_clocks"] == 42
    assert figures(offset.summarize(log_with(done=287.84e-9), VDD))["cal_clocks"] == 43


def test_undecided_comparison_fails():
    text = log_with().replace("decision residual use 0 %s %s" % (LOW, HIGH), "decision residual use 0 %s %s" % (LOW, LOW))
    text = text.replace("decision residual use 0 %s %s" % (HIGH, LOW), "decision residual use 0 %s %s" % (LOW, LOW))
    with pytest.raises(offset.OffsetError, match="undecided"):
        offset.summarize(text, VDD)


def test_undecided_comparison_on_the_threshold_counts_as_below():
    decisions, _ = bisection("residual", 0.4e-3, 0.0, 4e-3, 9)
    used = [[float(x) for x in line.split()[3:]] for line in decisions if " use " in line]
    # the deck goes on as after a decision below, so the nearest comparison below is replaced
    below = [k for k in range(len(used)) if used[k][1] < used[k][2]]
    nearest = min(below, key=lambda k: abs(used[k][0] - 0.4e-3))
    used[nearest][1:3] = [float(LOW), float(LOW)]
    assert offset.threshold(used, VDD, "residual") == pytest.approx(0.4e-3, abs=16e-6)


def test_both_outputs_high_counts_as_above_only_on_the_threshold():
    decisions, _ = bisection("residual", 0.4e-3, 0.0, 4e-3, 9)
    used = [[float(x) for x in line.split()[3:]] for line in decisions if " use " in line]
    above = [k for k in range(len(used)) if used[k][1] > used[k][2]]
    nearest = min(above, key=lambda k: abs(used[k][0] - 0.4e-3))
    used[nearest][1:3] = [float(HIGH), float(HIGH)]
    assert offset.threshold(used, VDD, "residual") == pytest.approx(0.4e-3, abs=16e-6)
    # the first comparison, at 0 V, lies 0.4 mV below the threshold
    used[0][1:3] = [float(HIGH), float(HIGH)]
    with pytest.raises(offset.OffsetError, match="not monotonic|away from its threshold"):
        offset.threshold(used, VDD, "residual")


def test_a_run_stopped_on_its_time_step_is_rerun_tightened(monkeypatch, tmp_path):
    runs = []

    def fake(lines, workdir, name):
        runs.append((list(lines), name))
        if len(runs) == 1:
            return 0, "doAnalyses: TRAN:  Timestep too small; time = 1.7e-07\n"
        return 0, "release_time 1e-08\n"

    monkeypatch.setattr(offset, "run_deck", fake)
    text = offset.simulate(["* deck", offset.OPTIONS, ".end"], tmp_path)
    assert [name for _, name in runs] == ["offset", "offset_tight"]
    assert offset.TIGHT_OPTIONS in runs[1][0] and offset.OPTIONS not in runs[1][0]
    assert text.startswith("retried with reltol=1e-4")


def test_a_run_that_fails_again_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(offset, "run_deck", lambda lines, workdir, name: (1, "Timestep too small\n"))
    with pytest.raises(offset.OffsetError, match="exited with 1"):
        offset.simulate(["* deck", offset.OPTIONS, ".end"], tmp_path)


def test_threshold_outside_the_bracket_fails():
    with pytest.raises(offset.OffsetError, match="bracket"):
        offset.summarize(log_with(thresholds={"residual": 5e-3}), VDD)


def test_wrong_code_or_cal_on_the_pins_fails():
    with pytest.raises(offset.OffsetError, match="neighbour"):
        offset.summarize(log_with(pins={"neighbour": 31}), VDD)
    with pytest.raises(offset.OffsetError, match="cal"):
        offset.summarize(log_with(cal=HIGH), VDD)


def test_line_between_levels_fails():
    text = log_with().replace("logic_trim %s" % levels(29), "logic_trim 0.6 %s" % levels(29).split(" ", 1)[1])
    with pytest.raises(offset.OffsetError, match="neither"):
        offset.summarize(text, VDD)


def test_comparison_with_comp_en_low_fails():
    text = log_with().replace("%s %s %s\n" % (LOW, HIGH, HIGH), "%s %s %s\n" % (LOW, HIGH, LOW), 1)
    with pytest.raises(offset.OffsetError, match="comp_en"):
        offset.summarize(text, VDD)


def test_missing_frame_or_comparison_fails():
    text = "\n".join(line for line in log_with().splitlines() if "code63" not in line)
    with pytest.raises(offset.OffsetError):
        offset.summarize(text, VDD)
    lines = log_with().splitlines()
    last = max(i for i, line in enumerate(lines) if line.startswith("decision code0 use"))
    with pytest.raises(offset.OffsetError, match="comparisons"):
        offset.summarize("\n".join(lines[:last] + lines[last + 1:]), VDD)


def test_missing_calibration_fails():
    text = "\n".join(line for line in log_with().splitlines() if not line.startswith("cal_done_time"))
    with pytest.raises(offset.OffsetError, match="cal_done_time"):
        offset.summarize(text, VDD)


def test_garbled_value_or_ngspice_error_fails():
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.summarize(log_with().replace("cal_done_time 2.8159e-07", "cal_done_time 2.8x-07"), VDD)
    with pytest.raises(offset.OffsetError, match="reported"):
        offset.summarize(log_with(extra="Error: no such vector p\n"), VDD)


import trim_sign  # noqa: E402


def sign_log(code=33, residual=0.2e-3, neighbour=-0.7e-3, codes=None, thresholds=None, fractions=None):
    """a known-input search log: each case holds residual + fraction*(neighbour - residual) at its input"""
    codes = codes or {"toward": 33, "away": 33}
    thresholds = thresholds or {"toward": residual, "away": residual}
    fractions = fractions or dict(trim_sign.CASES)
    lines = ["logic_trim %s" % levels(code)]
    variables = {"found": code, "neighbour": code + 1, "toward": offset.TRIM_SIGN}
    for (name, _, centre, width, steps), wanted, value in zip(offset.PLAN[:2], (code, code + 1), (residual, neighbour)):
        lines.append("frame %s pins %s cal %s" % (name, levels(wanted), LOW))
        decisions, variables[name + "_centre"] = bisection(name, value, *bracket(centre, width, variables), steps)
        lines += decisions
    for name, _ in trim_sign.CASES:
        known = residual + fractions[name] * (neighbour - residual)
        lines += ["known %s %.9g" % (name, known), "found %s %s" % (name, levels(codes[name])),
                  "frame %s pins %s cal %s" % (name, levels(codes[name]), LOW)]
        lines += bisection(name, thresholds[name], known, trim_sign.RESIDUAL_WIDTH, trim_sign.RESIDUAL_STEPS)[0]
    return "\n".join(lines) + "\n"


def test_centred_search_keeps_the_code_for_both_known_inputs():
    result = figures(trim_sign.summarize(sign_log(), VDD))
    assert result["code_shift_max"] == 0
    assert result["residual_toward_steps"] == pytest.approx(0.3, abs=0.03)
    assert result["residual_away_steps"] == pytest.approx(0.3, abs=0.03)
    assert result["half_step_residual"] == pytest.approx(0.3, abs=0.03)


def test_search_without_the_half_step_moves_one_case_a_code():
    # with no shift the search keeps the largest code above the input, so the input 0.3 step
    # away from the neighbour ends one code lower, 0.7 step from its threshold
    log = sign_log(codes={"toward": 33, "away": 32}, thresholds={"toward": 0.2e-3, "away": 1.1e-3})
    result = figures(trim_sign.summarize(log, VDD))
    assert result["code_shift_max"] == 1
    assert result["residual_away_steps"] == pytest.approx(0.7, abs=0.03)
    assert result["half_step_residual"] == pytest.approx(0.7, abs=0.03)


def test_known_input_off_its_fraction_fails():
    with pytest.raises(offset.OffsetError, match="known input"):
        trim_sign.summarize(sign_log(fractions={"toward": 0.5, "away": -0.3}), VDD)


def test_missing_known_search_fails():
    text = "\n".join(line for line in sign_log().splitlines() if not line.startswith("found away"))
    with pytest.raises(offset.OffsetError, match="known input for away|no search"):
        trim_sign.summarize(text, VDD)


def test_late_decision_is_read_as_the_deck_reads_it():
    decisions, _ = bisection("residual", 0.4e-3, 0.0, 4e-3, 9)
    used = [[float(x) for x in line.split()[3:]] for line in decisions if " use " in line]
    above = [k for k in range(len(used)) if used[k][1] > used[k][2]]
    nearest = min(above, key=lambda k: abs(used[k][0] - 0.4e-3))
    # outp still rising at the read: above half the supply, as the deck's bisection took it
    used[nearest][1] = 0.65
    assert offset.threshold(used, VDD, "residual") == pytest.approx(0.4e-3, abs=16e-6)
    # both outputs under half the supply far from the threshold is no decision at all
    used[0][1:3] = [0.55, 0.3]
    with pytest.raises(offset.OffsetError, match="undecided"):
        offset.threshold(used, VDD, "residual")


WRAPPER = Path(__file__).resolve().parent.parent / "design/lonca_logic.spice"


def fake_root(tmp_path, text):
    (tmp_path / "design").mkdir(parents=True)
    (tmp_path / "design/lonca_logic.spice").write_text(text)
    (tmp_path / "build/cosim").mkdir(parents=True)
    (tmp_path / "build/cosim/lonca_cosim.so").write_text("")
    return tmp_path


def test_open_outputs_lose_their_buffers_and_the_rest_stay(monkeypatch, tmp_path):
    wrapper = WRAPPER.read_text()
    monkeypatch.setattr(offset, "ROOT", fake_root(tmp_path / "root", wrapper))
    (tmp_path / "run").mkdir()
    text = offset.logic_file(tmp_path / "run").read_text()
    assert "xout_sample" not in text and "xout_hi8" not in text and "xout_lo0" not in text
    for name in ["xout_cal", "xout_comp_en"] + ["xout_trim%d" % k for k in range(6)]:
        assert name + " " in text
    assert "$ROOT" not in text and str(tmp_path / "root") in text


def test_wrapper_with_other_buffers_fails(monkeypatch, tmp_path):
    wrapper = WRAPPER.read_text()
    changed = wrapper.replace("xout_lo0 lo0 a_lo0 vdd vss sg13g2_buf_2\n", "")
    monkeypatch.setattr(offset, "ROOT", fake_root(tmp_path / "root", changed))
    (tmp_path / "run").mkdir()
    with pytest.raises(offset.OffsetError, match="18 buffers"):
        offset.logic_file(tmp_path / "run")


def test_bench_selects_comp_en_and_the_trim_ahead_of_the_buffers(monkeypatch, tmp_path):
    monkeypatch.setattr(offset, "ROOT", fake_root(tmp_path / "root", WRAPPER.read_text()))
    (tmp_path / "run").mkdir()
    text = offset.logic_file(tmp_path / "run").read_text()
    assert text.startswith(".subckt lonca_logic select enable code5 code4 code3 code2 code1 code0 clk rst_n ")
    drive = text[text.index("adrive "):text.index("]", text.index("adrive "))]
    for name in ["comp_en"] + ["trim%d" % k for k in range(6)]:
        assert "d_%s_bench" % name in drive
        assert "aor_%s [d_%s_keep d_%s_set] d_%s_bench" % (name, name, name, name) in text
    assert "akeep_trim3 [d_trim3 d_select_n]" in text and "aset_trim3 [d_code3 d_select]" in text
    assert "aset_comp_en [d_enable d_select]" in text
    assert "+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0\n" in text
    assert text.index(".model bench_or") < text.index(".ends")


def test_wrapper_whose_drive_lacks_a_trim_bit_fails(monkeypatch, tmp_path):
    changed = WRAPPER.read_text().replace(" d_trim2 d_trim1 d_trim0]\n+ [a_sample", " d_trim1 d_trim0]\n+ [a_sample")
    assert changed != WRAPPER.read_text()
    monkeypatch.setattr(offset, "ROOT", fake_root(tmp_path / "root", changed))
    (tmp_path / "run").mkdir()
    with pytest.raises(offset.OffsetError, match="6 of comp_en and the trim, not 7"):
        offset.logic_file(tmp_path / "run")
