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


# SUBSTRATE DIFFUSIONS
WELLS = """
.subckt pump IN OUT VSS PW1
XM1 VSS VSS IN PW1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5
XM2 IN IN OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5
XM3 OUT IN VSS VSS sky130_fd_pr__pfet_01v8 L=1 W=1
XD1 VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn_conduction area=10 perim=10
XD2 IN OUT sky130_fd_pr__model__parasitic__diode_pw2dn_conduction area=10 perim=10
.ends
.subckt top A B VSS
x1 A B VSS VSS pump
.ends
"""


def diffusions():
    return scan.substrate_diffusions(WELLS, "top", "xdut", ["A", "B", "0"])


def test_isolated_well_is_not_substrate():
    # XM1's body is the port PW1, tied to VSS only at the top, so its source on A is left out.
    found = diffusions()
    assert ("xdut.x1.xm1", "a") not in found
    assert ("xdut.x1.xm2", "a") in found and ("xdut.x1.xm2", "b") in found
    assert ("xdut.x1.xm3", "0") not in found
    assert ("xdut.x1.xd1", "b") in found
    assert not [path for path, _ in found if path.endswith("xd2")]


def test_forward_bias_known_answer():
    volts, device, node = scan.forward_bias(diffusions(), {"a": [0.2, -0.45, 0.1], "b": [1.0, 0.9, -0.1]})
    assert volts == pytest.approx(0.45)
    assert node == "a"


def test_forward_bias_both_orders():
    devices = [("p", "n1"), ("q", "n2")]
    assert scan.forward_bias(devices, {"n1": [-0.3, 0.0], "n2": [-0.1, 0.5]})[1] == "p"
    assert scan.forward_bias(devices, {"n1": [-0.1, 0.0], "n2": [-0.3, 0.5]})[1] == "q"
    assert scan.forward_bias(devices[::-1], {"n1": [-0.3, 0.0], "n2": [-0.1, 0.5]})[1] == "p"


def test_reverse_bias_reads_negative():
    volts, *_ = scan.forward_bias([("p", "n1")], {"n1": [0.4, 0.6]})
    assert volts == pytest.approx(-0.4)


def test_forward_bias_bad_inputs_fail():
    with pytest.raises(scan.ScanError):
        scan.forward_bias(diffusions(), {"a": [0.0]})
    with pytest.raises(scan.ScanError):
        scan.forward_bias([("p", "n1")], {"n1": [float("nan")]})
    with pytest.raises(scan.ScanError):
        scan.forward_bias([], {"n1": [0.0]})
    with pytest.raises(scan.ScanError):
        scan.substrate_diffusions(".subckt top A\nXM1 A A A sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n", "top", "xdut", ["a"])
