import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
import model_blocks as blocks  # noqa: E402


def test_converter_deck_is_adc_dc_with_its_paths_written_in(tmp_path):
    deck = agreement.converter_deck(tmp_path, "/run/header.spice", "/run/cells.spice")
    text = "\n".join(deck)
    assert "$ROOT" not in text
    assert deck[1] == ".include /run/header.spice" and deck[2] == ".include /run/cells.spice"
    assert ".include %s" % (tmp_path / "lonca_logic.spice") in deck
    logic = (tmp_path / "lonca_logic.spice").read_text()
    assert "$ROOT" not in logic and str(agreement.ROOT / "build/cosim/lonca_cosim.so") in logic
    assert logic.count("sg13g2_buf_2") == (agreement.ROOT / "design/lonca_logic.spice").read_text().count("sg13g2_buf_2")
    body = (agreement.ROOT / "benches/adc_dc.sp").read_text().splitlines()
    assert len(deck) == len(body) + 2


def test_noise_deck_is_comparator_noise_with_its_paths_written_in():
    deck = blocks.noise_deck("/run/header.spice", "/run/cells.spice")
    assert "$ROOT" not in "\n".join(deck)
    assert any(line.startswith("noise v(ndiff)") for line in deck)
