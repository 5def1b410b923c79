import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "extracted")
SCRIPT = os.path.join(ROOT, "layout", "extracted_netlist.py")
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
OVERLAP = ["--plate-overlap", "sky130_fd_pr__cap_mim_m3_1=84.03",
           "--plate-overlap", "sky130_fd_pr__cap_mim_m3_2=68.33"]


def run(tmp_path, case, *options, schematic="schematic.spice"):
    output = tmp_path / "fingers.spice"
    result = subprocess.run(
        [sys.executable, SCRIPT, "fingers", os.path.join(CASES, case),
         os.path.join(CASES, schematic), str(output), *options],
        capture_output=True, text=True)
    return result, output


def read(output):
    devices, capacitors, header = {}, {}, None
    for line in output.read_text().splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            header = words
        elif line.startswith("X"):
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (nets, {key: float(value) for key, value in values.items()})
        elif line.startswith("C"):
            capacitors[frozenset(words[1:3])] = float(words[3])
    return header, devices, capacitors


def test_fingers_merge_with_summed_sizes(tmp_path):
    result, output = run(tmp_path, "fingers.spice", "--merge", PFET)
    assert result.returncode == 0, result.stderr
    header, devices, capacitors = read(output)
    assert header == [".subckt", "fingers", "vin", "pg", "vout", "vss", "xhigh=1"]
    assert sorted(devices) == ["X0", "X3"]
    nets, values = devices["X0"]
    assert nets == ["vout", "pg", "vin", "vin", PFET]
    assert values["w"] == pytest.approx(60)
    assert values["nf"] == pytest.approx(3)
    assert values["l"] == pytest.approx(0.5)
    # X1 is turned round, so its drain area joins the source's
    assert values["ad"] == pytest.approx(2.9 + 2.9 + 2.9)
    assert values["as"] == pytest.approx(5.8 + 2.9 + 2.9)
    assert values["pd"] == pytest.approx(20.29 * 3)
    assert values["ps"] == pytest.approx(40.58 + 20.29 * 2)
    assert capacitors[frozenset(("vin", "vout"))] == pytest.approx(1.5e-12)
    assert capacitors[frozenset(("pg", "0"))] == pytest.approx(20e-15)
    assert capacitors[frozenset(("pg", "vss"))] == pytest.approx(25e-15)
    assert sum(capacitors.values()) == pytest.approx(1.2e-12 + 0.4e-12 + 0.3e-12 + 45e-15)


def test_unlisted_models_stay_apart(tmp_path):
    result, output = run(tmp_path, "fingers.spice")
    assert result.returncode == 0, result.stderr
    _, devices, _ = read(output)
    assert sorted(devices) == ["X0", "X1", "X2", "X3"]
    assert devices["X1"][1]["w"] == pytest.approx(20)


def test_devices_differing_in_one_net_or_size_stay_apart(tmp_path):
    result, output = run(tmp_path, "differing.spice", "--merge", PFET)
    assert result.returncode == 0, result.stderr
    _, devices, _ = read(output)
    assert sorted(devices) == ["X0", "X2", "X3", "X4", "X5", "X6"]
    assert devices["X0"][1]["w"] == pytest.approx(40)
    assert devices["X0"][1]["nf"] == pytest.approx(2)
    for name in ["X2", "X3", "X4", "X6"]:
        assert devices[name][1]["w"] == pytest.approx(20)
    assert devices["X5"][1]["w"] == pytest.approx(10)


def test_plate_overlap_inside_mim_removed(tmp_path):
    result, output = run(tmp_path, "stacked_mim.spice", *OVERLAP)
    assert result.returncode == 0, result.stderr
    _, devices, capacitors = read(output)
    assert len(devices) == 4
    # 625 um2 at 84.03 and 68.33 aF/um2 off the 106.4 fF that Magic gives
    assert capacitors[frozenset(("vin", "vout"))] == pytest.approx(106.4003e-15 - 95.225e-15, rel=1e-6)
    assert capacitors[frozenset(("pg", "vss"))] == pytest.approx(1e-15)
    assert "removed" in output.read_text()


def test_plate_overlap_larger_than_wiring_fails(tmp_path):
    result, _ = run(tmp_path, "stacked_mim.spice", "--plate-overlap", "sky130_fd_pr__cap_mim_m3_1=200")
    assert result.returncode != 0
    assert "exceeds" in result.stderr


@pytest.mark.parametrize("case", ["garbled.spice", "unknown_line.spice", "truncated.spice"])
def test_unreadable_netlist_fails(tmp_path, case):
    result, output = run(tmp_path, case, "--merge", PFET)
    assert result.returncode != 0
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    result, output = run(tmp_path, "absent.spice", "--merge", PFET)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_missing_schematic_fails(tmp_path):
    result, output = run(tmp_path, "fingers.spice", schematic="absent.spice")
    assert result.returncode != 0
    assert not output.exists()


def test_port_without_net_fails(tmp_path):
    result, output = run(tmp_path, "no_port.spice", "--merge", PFET)
    assert result.returncode != 0
    assert "vss" in result.stderr
    assert not output.exists()


def test_failed_run_removes_old_netlist(tmp_path):
    result, output = run(tmp_path, "fingers.spice", "--merge", PFET)
    assert result.returncode == 0, result.stderr
    result, output = run(tmp_path, "garbled.spice", "--merge", PFET)
    assert result.returncode != 0
    assert not output.exists()
