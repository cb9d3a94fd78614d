import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import sampler_stress_post as post  # noqa: E402

CELLS = """* cells
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt sampler vin top sample vdd vss
XM1 top gate vin vss sg13_lv_nmos w=1.8u l=0.13u
+ ng=2 m=1
XM2 top hold vin well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 boost base cap_cmim w=16e-6 l=16e-6 m=1
Cw_top top vss 3f m=1
.ends
"""

DECK = """stress
vsupply vdd 0 1.2
xsampler in plate sample vdd 0 sampler
"""


def swap_devices(text):
    lines = text.splitlines()
    start = lines.index("XM1 top gate vin vss sg13_lv_nmos w=1.8u l=0.13u")
    first = lines[start:start + 2]
    lines[start:start + 3] = [lines[start + 2]] + first
    return "\n".join(lines) + "\n"


def waves(**levels):
    time = np.linspace(0, 10e-9, 101)
    base = {
        "time": time,
        "in": np.full_like(time, 0.8),
        "plate": np.full_like(time, 0.8),
        "sample": np.full_like(time, 1.2),
        "vdd": np.full_like(time, 1.2),
        "xsampler.gate": np.full_like(time, 2.0),
        "xsampler.hold": np.full_like(time, 1.2),
        "xsampler.well": np.full_like(time, 0.8),
    }
    base.update(levels)
    return base


def run_stress(cells=CELLS, deck=DECK, **levels):
    ports, devices = post.read_devices(cells)
    instance = post.read_instance(deck)
    return post.stress(devices, ports, instance, waves(**levels))


def test_devices_and_ports_are_read_from_the_sampler_alone():
    ports, devices = post.read_devices(CELLS)
    assert ports == ["vin", "top", "sample", "vdd", "vss"]
    assert [device[:2] for device in devices] == [("XM1", "n"), ("XM2", "p")]
    assert devices[0][2:] == ("top", "gate", "vin", "vss")


def test_known_voltages_of_a_tracking_switch():
    worst, beyond = run_stress()
    # the bootstrapped gate at 2.0 V over a 0.8 V input, bulk on ground (port vss, net 0)
    assert worst["vgs"][:2] == (pytest.approx(1.2), "XM1")
    assert worst["vgd"][:2] == (pytest.approx(1.2), "XM1")
    # XM1 is inverted, so its 2.0 V to bulk is left out; the PMOS is off, its gate 0.4 V above its well
    assert worst["vgb"][:2] == (pytest.approx(0.4), "XM2")
    assert worst["vsb"][:2] == (pytest.approx(0.8), "XM1")
    assert worst["vdb"][:2] == (pytest.approx(0.8), "XM1")
    assert worst["vds"][0] == pytest.approx(0.0)
    assert beyond == []


def test_inverted_pmos_leaves_out_its_gate_to_bulk():
    time = np.linspace(0, 10e-9, 101)
    worst, _ = run_stress(**{"xsampler.hold": np.zeros_like(time), "xsampler.well": np.full_like(time, 2.0)})
    assert worst["vgb"][1] is None
    assert worst["vdb"][:2] == (pytest.approx(1.2), "XM2")


def test_sign_and_time_of_a_late_drain_step():
    time = np.linspace(0, 10e-9, 101)
    plate = np.where(time < 6e-9, 0.8, -0.9)
    worst, beyond = run_stress(plate=plate)
    value, _, instant = worst["vds"]
    assert value == pytest.approx(1.7)
    assert instant == pytest.approx(6e-9, abs=1e-10)
    spent = [entry[4] for entry in beyond if entry[:2] == ("XM1", "vds")]
    assert spent == [pytest.approx(4e-9, abs=2e-10)]


@pytest.mark.parametrize("off_gate, counted", [(0.3, 0.3), (0.55, 0.55), (0.7, None)])
def test_gate_to_bulk_counts_only_while_the_channel_is_off(off_gate, counted):
    time = np.linspace(0, 10e-9, 101)
    levels = {
        "xsampler.gate": np.where(time < 5e-9, 2.0, off_gate),
        "xsampler.well": np.full_like(time, 1.2),
        "in": np.zeros_like(time),
        "plate": np.zeros_like(time),
    }
    worst, _ = run_stress(**levels)
    if counted is None:
        assert worst["vgb"][1] is None
    else:
        assert worst["vgb"][:2] == (pytest.approx(counted), "XM1")


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_device_in_either_order(swapped):
    cells = swap_devices(CELLS) if swapped else CELLS
    time = np.linspace(0, 10e-9, 101)
    worst, _ = run_stress(cells=cells, **{"xsampler.well": np.full_like(time, 2.1)})
    assert worst["vdb"][:2] == (pytest.approx(1.3), "XM2")
    assert worst["vgs"][:2] == (pytest.approx(1.2), "XM1")
    worst, _ = run_stress(cells=cells, **{"xsampler.hold": np.full_like(time, -0.6)})
    assert worst["vgs"][:2] == (pytest.approx(1.4), "XM2")
    assert worst["vdb"][:2] == (pytest.approx(0.8), "XM1")


def test_missing_node_fails():
    data = waves()
    del data["xsampler.hold"]
    ports, devices = post.read_devices(CELLS)
    with pytest.raises(post.PostError, match="hold"):
        post.stress(devices, ports, post.read_instance(DECK), data)


def test_missing_subcircuit_or_instance_fails():
    with pytest.raises(post.PostError, match="no subcircuit"):
        post.read_devices(CELLS.replace("sampler", "switch"))
    with pytest.raises(post.PostError, match="no .ends"):
        post.read_devices(CELLS.rsplit(".ends", 1)[0])
    with pytest.raises(post.PostError, match="0 instances"):
        post.read_instance("stress\nvsupply vdd 0 1.2\n")
    with pytest.raises(post.PostError, match="2 instances"):
        post.read_instance(DECK + "xsampler2 in plate2 sample vdd 0 sampler\n")


def test_nested_subcircuit_fails():
    cells = CELLS.replace("Cw_top top vss 3f m=1", "Xinner top vin other")
    with pytest.raises(post.PostError, match="inside sampler"):
        post.read_devices(cells)


def write_run(folder, data_text):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    if data_text is not None:
        (folder / "sampler_stress.dat").write_text(data_text)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "sampler_stress_post.py")], env=environment,
                          capture_output=True, text=True)


def table_text(data):
    names = ["time"] + [f"v({name})" for name in data if name != "time"]
    rows = np.column_stack([data["time"]] + [data[name] for name in data if name != "time"])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def test_main_prints_every_figure(tmp_path):
    write_run(tmp_path, table_text(waves()))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vgs_max_v = 1.2000" in result.stdout
    assert "vgb_max_v = 0.4000" in result.stdout
    assert "note: vgs_max_v is set by XM1" in result.stdout


def test_main_fails_on_a_missing_waveform_file(tmp_path):
    write_run(tmp_path, None)
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_main_fails_on_a_garbled_line(tmp_path):
    text = table_text(waves()).splitlines()
    text[5] = text[5].replace("e", "x", 1)
    write_run(tmp_path, "\n".join(text) + "\n")
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "unparsed" in result.stderr


def test_main_fails_on_a_short_row(tmp_path):
    text = table_text(waves()).splitlines()
    text[7] = " ".join(text[7].split()[:-1])
    write_run(tmp_path, "\n".join(text) + "\n")
    result = run_main(tmp_path)
    assert result.returncode == 1
