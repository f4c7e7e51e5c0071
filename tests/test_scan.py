from pathlib import Path

import pytest

from hagrect import scan

CASES = Path(__file__).parent / "cases"


def found():
    return scan.devices((CASES / "scan_netlist.spice").read_text(), "top", "xdut", ["A", "B", "0"])


def test_devices_walk_the_hierarchy():
    devices = dict(found())
    assert devices["xdut.x1.xm1"] == ["a", "a", "xdut.mid", "a"]
    assert devices["xdut.x2.xc1"] == ["b", "0"]
    assert "xdut.x1.cwire" not in devices
    assert scan.nodes(found()) == ["a", "b", "xdut.mid"]


def test_worst_pair_known_answer():
    waves = scan.read_table(CASES / "scan_table.txt", 1.0)
    volts, device, first, second = scan.worst_pair(found(), waves)
    # xm1 of x1 sees a - mid = -0.5 - 0.9 at t = 2; xc1 of x2 sees b - 0 = 1.8 at t = 3
    assert volts == pytest.approx(1.8)
    assert device == "xdut.x2.xc1"


def test_worst_pair_both_orders():
    devices = [("p", ["n1", "0"]), ("q", ["n2", "0"])]
    assert scan.worst_pair(devices, {"n1": [1.0, 1.9], "n2": [1.2, 1.1]})[1] == "p"
    assert scan.worst_pair(devices, {"n1": [1.0, 1.1], "n2": [1.2, 1.9]})[1] == "q"
    assert scan.worst_pair(devices[::-1], {"n1": [1.0, 1.9], "n2": [1.2, 1.1]})[1] == "p"


def test_negative_swing_counts():
    volts, *_ = scan.worst_pair([("p", ["n1", "n2"])], {"n1": [0.0, -1.4], "n2": [0.0, 0.5]})
    assert volts == pytest.approx(1.9)


def test_window_cuts_early_samples():
    waves = scan.read_table(CASES / "scan_table.txt", 2.5)
    assert waves["b"] == [1.8]


def test_missing_node_fails():
    with pytest.raises(scan.ScanError):
        scan.worst_pair(found(), {"a": [0.0]})


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 zero\n")
    with pytest.raises(scan.ScanError):
        scan.read_table(bad, 0)
    with pytest.raises(scan.ScanError):
        scan.read_table(tmp_path / "absent.txt", 0)
    with pytest.raises(scan.ScanError):
        scan.devices(".subckt top A\nx1 A missing\n.ends\n", "top", "xdut", ["a"])
    with pytest.raises(scan.ScanError):
        scan.devices((CASES / "scan_netlist.spice").read_text(), "top", "xdut", ["A", "B"])
    with pytest.raises(scan.ScanError):
        scan.devices(".subckt top A\n", "top", "xdut", ["a"])
