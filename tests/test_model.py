import math

import pytest

from hagrect import model, scan, spice
from hagrect.benches import characterize, common

MATCH = (111.3e-9, 115.9e-15, 40, 900e6)


def square_law(threshold, beta, currents):
    return [(threshold + math.sqrt(2 * current / beta), current) for current in currents]


# EQUATIONS
def test_dickson_output_known_answer():
    assert model.rail_voltage(2, 1.0, 0.3) == pytest.approx(1.4)
    assert model.rail_voltage(4, 0.9, 0.55) == pytest.approx(1.4)


def test_diode_drop_known_answer():
    # 50 uA into beta 25 mA/V^2 is 63.2 mV of overdrive
    assert model.diode_drop(50e-6, 0.45, 25e-3) == pytest.approx(0.45 + math.sqrt(4e-3))
    with pytest.raises(model.ModelError):
        model.diode_drop(-1e-6, 0.45, 25e-3)


def test_division_known_answer():
    assert model.division(1.5e-12, 0.5e-12) == pytest.approx(0.75)
    with pytest.raises(model.ModelError):
        model.division(0.0, 1e-12)
    with pytest.raises(model.ModelError):
        model.division(1e-12, -1e-15)


def test_full_conduction_average():
    # Over a whole cycle (beta/2) a^2 (1 + cos)^2 averages to 3 beta a^2 / 4.
    assert model.average_current(0.5, 1.0, 0.02) == pytest.approx(0.75 * 0.02 * 0.25)


def test_short_pulse_average_matches_a_sum():
    amplitude, overdrive, beta = 0.9, 0.1, 0.03
    phi = model.conduction_angle(amplitude, overdrive)
    steps = 20000
    total = sum(beta / 2 * (amplitude * (math.cos(theta) - math.cos(phi))) ** 2
                for theta in (phi * (2 * (k + 0.5) / steps - 1) for k in range(steps)))
    assert model.average_current(amplitude, overdrive, beta) == pytest.approx(total * 2 * phi / steps / (2 * math.pi), rel=1e-4)


def test_peak_overdrive_inverts_the_average():
    current = model.average_current(0.9, 0.1, 0.03)
    assert model.peak_overdrive(0.9, current, 0.03) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.peak_overdrive(0.1, 1.0, 0.03)


def test_pumping_amplitude_meets_the_rail():
    amplitude = model.pumping_amplitude(1.35, 4, 11e-6, 0.46, 0.029)
    overdrive = model.peak_overdrive(amplitude, 11e-6, 0.029)
    assert model.rail_voltage(4, amplitude, 0.46 + overdrive) == pytest.approx(1.35, abs=1e-6)
    # A pulse needs more overdrive than a steady current, so the peak drop lies higher.
    assert amplitude > model.pumping_amplitude(1.35, 4, 11e-6, 0.46, 0.029, peak=False)


def test_mean_drop_of_a_short_pulse():
    # For a short pulse u(1 - x^2), the current-weighted mean overdrive is 6/7 of its peak.
    assert model.mean_drop(100.0, 0.01, 0.4) == pytest.approx(0.4 + 0.01 * 6 / 7, rel=1e-4)


def test_channel_resistance_known_answer():
    assert model.channel_resistance(0.1, 0.025) == pytest.approx(400)


# DIODE FIT
def test_fit_recovers_a_synthetic_diode():
    currents = [1e-6 * 1.1 ** k for k in range(80)]
    threshold, beta = model.fit_diode(square_law(0.45, 0.03, currents), 1e-5, 1e-3)
    assert threshold == pytest.approx(0.45, abs=1e-6)
    assert beta == pytest.approx(0.03, rel=1e-6)


def test_fit_keeps_to_its_window():
    low = square_law(0.30, 0.004, [1e-7 * 1.1 ** k for k in range(40)])
    high = square_law(0.45, 0.03, [1e-4 * 1.1 ** k for k in range(30)])
    threshold, beta = model.fit_diode(low + high, 1e-4, 1e-3)
    assert (threshold, beta) == (pytest.approx(0.45), pytest.approx(0.03))
    threshold, beta = model.fit_diode(high + low, 1e-7, 3e-6)
    assert (threshold, beta) == (pytest.approx(0.30), pytest.approx(0.004))


@pytest.mark.parametrize("curve", [
    [(0.5, 1e-5), (0.6, 2e-5), (0.7, float("nan")), (0.8, 4e-5)],
    [(0.5, 1e-5), (0.6,)],
    [(0.5, 1e-5), (0.6, 2e-5)],
    [(0.8 - 0.01 * k, 1e-5 * (k + 1)) for k in range(10)],
])
def test_fit_refuses_a_bad_curve(curve):
    with pytest.raises(model.ModelError):
        model.fit_diode(curve, 1e-6, 1e-3)


# MATCH
def test_source_amplitude_of_a_matched_resistor():
    # With no match a 50 Ohm load takes half the open-circuit amplitude.
    assert model.source_amplitude(0.5, 50, 0.0, 0.0, 40, 900e6) == pytest.approx(1.0)
    assert model.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def test_match_round_trip():
    load = model.input_impedance(0.95, 40e-6, 160e-15, 900e6)
    volts = model.load_amplitude(-12.0, load, *MATCH)
    assert model.available_dbm(model.source_amplitude(volts, load, *MATCH)) == pytest.approx(-12.0)
    assert 0.5 * 0.95 ** 2 * (1 / load).real == pytest.approx(40e-6)


def test_pump_round_trip():
    currents = [1e-7 * 1.05 ** k for k in range(300)]
    pump = model.Pump(4, square_law(0.45, 0.03, currents), 0.95, 160e-15, MATCH)
    pav = pump.least_power(1.40, 30e-6)
    assert pump.held_current(pav, 1.40) == pytest.approx(30e-6, rel=1e-5)
    # More current or a higher rail needs more power.
    assert pump.least_power(1.40, 60e-6) > pav
    assert pump.least_power(1.50, 30e-6) > pav
    # The drop at the average current makes the model optimistic. The division moves the input's
    # impedance against the held match, which can go either way.
    assert model.Pump(4, pump.curve, 0.95, 160e-15, MATCH, peak=False).least_power(1.40, 30e-6) < pav
    assert model.Pump(4, pump.curve, 1.0, 160e-15, MATCH).least_power(1.40, 30e-6) != pytest.approx(pav, abs=0.01)


def test_pump_rail_meets_the_consumption():
    currents = [1e-7 * 1.05 ** k for k in range(300)]
    pump = model.Pump(4, square_law(0.45, 0.03, currents), 0.95, 160e-15, MATCH)

    def consumption(rail):
        return 10e-6 + 2e-6 * rail

    pav = pump.least_power(1.6, consumption(1.6))
    assert pump.rail(pav, consumption, 0.6, 2.4) == pytest.approx(1.6, abs=1e-6)
    assert pump.rail(pav - 30, consumption, 0.6, 2.4) is None


# SIMULATION OUTPUT
class Folder:
    def __init__(self, path, netlist=None):
        self.folder = path
        self.header = path / "header.spice"
        self.netlist = netlist


def test_garbled_diode_table_fails(tmp_path, monkeypatch):
    def garbled(deck, folder, name, wanted=()):
        (folder / "diode.txt").write_text("v-sweep i(vcathode)\n0 1e-12\n-0.005 not-a-number\n")
        return {"diode_done": 1.0}

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(common.BenchError):
        characterize.diode_curve(Folder(tmp_path))


def test_missing_diode_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, wanted=(): {"diode_done": 1.0})
    with pytest.raises(common.BenchError):
        characterize.diode_curve(Folder(tmp_path))


def test_missing_capacitance_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.check("total_n1 = 1.6e-12\n", ["total_n1", "coupling_n1"])


def test_wire_capacitance_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt multiplier RF_IN VRAIL VSS N1 N2\nC1 N1 RF_IN 6e-14\nC2 N1 VSS 1.5e-14\n"
                       "C3 N2 N1 2.5e-14\nC4 N2 VSS 1e-14\n.ends\n")
    toward_input, elsewhere = characterize.wire_capacitances(Folder(tmp_path, netlist), ["N1"])["N1"]
    assert (toward_input, elsewhere) == (pytest.approx(6e-14), pytest.approx(4e-14))
    netlist.write_text(".subckt multiplier RF_IN N1\nC1 N1 RF_IN {cwire}\n.ends\n")
    with pytest.raises(common.BenchError):
        characterize.wire_capacitances(Folder(tmp_path, netlist), ["N1"])["N1"]
    netlist.write_text(".subckt clamp VRAIL VSS\n.ends\n")
    with pytest.raises(common.BenchError):
        characterize.wire_capacitances(Folder(tmp_path, netlist), ["N1"])["N1"]


def test_application_match_from_its_deck(tmp_path):
    deck = tmp_path / "rf_match.spice"
    deck.write_text(".subckt rf_match RF_OUT VSS\n.param lmatch=111.3n cmatch=115.9f\n.ends\n")
    assert characterize.application_match(deck)[:2] == (pytest.approx(111.3e-9), pytest.approx(115.9e-15))
    deck.write_text(".param lmatch=111.3n\n")
    with pytest.raises(common.BenchError):
        characterize.application_match(deck)
    with pytest.raises(common.BenchError):
        characterize.application_match(tmp_path / "missing.spice")
