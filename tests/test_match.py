import cmath
import math

import pytest

from hagrect import match
from hagrect.benches import match as match_bench
from hagrect.benches import common

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY


def sampled(wave, periods=10, steps=50):
    # Uneven steps, as ngspice writes them
    times, t = [], 0.0
    while t < periods * PERIOD:
        times.append(t)
        t += PERIOD / steps * (0.6 if len(times) % 3 else 1.4)
    times.append(periods * PERIOD)
    return times, [wave(t) for t in times]


def test_fundamental_known_answer():
    omega = 2 * math.pi * FREQUENCY
    times, samples = sampled(lambda t: 0.3 + 0.8 * math.cos(omega * t + 0.7) + 0.2 * math.cos(2 * omega * t))
    found = match.fundamental(times, samples, FREQUENCY, 2 * PERIOD)
    assert abs(found) == pytest.approx(0.8, rel=2e-3)
    assert cmath.phase(found) == pytest.approx(0.7, abs=2e-3)


def test_impedance_sign_and_order():
    omega = 2 * math.pi * FREQUENCY
    times, volts = sampled(lambda t: math.cos(omega * t))
    _, amperes = sampled(lambda t: 1e-3 * math.cos(omega * t - 0.5))
    # Current lagging the voltage is an inductive load
    load = match.impedance(times, volts, amperes, FREQUENCY, PERIOD)
    assert load == pytest.approx(1000 * cmath.exp(0.5j), rel=3e-3)
    assert match.impedance(times, amperes, volts, FREQUENCY, PERIOD) == pytest.approx(1 / load, rel=3e-3)


def test_l_match_lossless_known_answer():
    # 5 kOhm to 50 Ohm: Q of sqrt(99), 497.5 Ohm of series reactance, 502.5 Ohm of shunt reactance
    inductance, capacitance = match.l_match(5000, FREQUENCY, 1e9)
    omega = 2 * math.pi * FREQUENCY
    assert omega * inductance == pytest.approx(50 * math.sqrt(99), rel=1e-6)
    assert 1 / (omega * capacitance) == pytest.approx(5000 / math.sqrt(99), rel=1e-6)


@pytest.mark.parametrize("load", [12e3 * 1 / (1 + 1j * 2 * math.pi * FREQUENCY * 12e3 * 160e-15), 4000 + 0j, 100 - 1100j])
def test_l_match_lossy_meets_the_source(load):
    inductance, capacitance = match.l_match(load, FREQUENCY, 40)
    assert match.input_network(inductance, capacitance, FREQUENCY, 40, load) == pytest.approx(50, abs=1e-6)


def test_l_match_takes_off_the_load_capacitance():
    bare = match.l_match(8000, FREQUENCY, 40)
    loaded = 1 / (1 / 8000 + 1j * 2 * math.pi * FREQUENCY * 100e-15)
    inductance, capacitance = match.l_match(loaded, FREQUENCY, 40)
    assert inductance == pytest.approx(bare[0], rel=1e-9)
    assert capacitance == pytest.approx(bare[1] - 100e-15, rel=1e-9)


def test_l_match_orders_two_loads():
    # The higher resistance needs more inductance, whichever is asked first
    low, high = match.l_match(3000, FREQUENCY, 40), match.l_match(9000, FREQUENCY, 40)
    assert high[0] > low[0] and high[1] < low[1]
    assert match.l_match(3000, FREQUENCY, 40) == low


@pytest.mark.parametrize("load", [40, -3000, 1 / (1 / 3000 + 1j * 2 * math.pi * FREQUENCY * 1e-12), float("nan"), "3000"])
def test_l_match_refuses_an_unmatchable_load(load):
    with pytest.raises(match.MatchError):
        match.l_match(load, FREQUENCY, 40)


def test_fundamental_refuses_garbage():
    times, samples = sampled(lambda t: math.cos(2 * math.pi * FREQUENCY * t))
    with pytest.raises(match.MatchError):
        match.fundamental(times, samples[:-1], FREQUENCY, 0)
    with pytest.raises(match.MatchError):
        match.fundamental(times[::-1], samples, FREQUENCY, 0)
    with pytest.raises(match.MatchError):
        match.fundamental(times, samples[:5] + [float("nan")] + samples[6:], FREQUENCY, 0)
    with pytest.raises(match.MatchError):
        match.fundamental(times, samples, FREQUENCY, 9.5 * PERIOD)
    with pytest.raises(match.MatchError):
        match.impedance(times, samples, [0.0] * len(times), FREQUENCY, 0)


def test_read_waves(tmp_path):
    table = tmp_path / "drive.txt"
    table.write_text(" time  v(RF_IN)  i(vinput)\n 0.0  0.1  1e-6\n 1e-12  0.2  2e-6\n 2e-12  0.3  3e-6\n")
    waves = match_bench.read_waves(table)
    assert waves["time"] == [0.0, 1e-12, 2e-12] and waves["i(vinput)"] == [1e-6, 2e-6, 3e-6]
    table.write_text(" time  v(RF_IN)  i(vinput)\n 0.0  0.1  1e-6\n 1e-12  0.2\n 2e-12  0.3  3e-6\n")
    with pytest.raises(common.BenchError):
        match_bench.read_waves(table)
    table.write_text(" time  v(RF_IN)  i(vinput)\n 0.0  0.1  1e-6\n 1e-12  x  2e-6\n 2e-12  0.3  3e-6\n")
    with pytest.raises(common.BenchError):
        match_bench.read_waves(table)
    with pytest.raises(common.BenchError):
        match_bench.read_waves(tmp_path / "missing.txt")


def test_delivered_share():
    # 100 nH at Q 40 and 900 MHz loses 14.1 Ohm of the 50
    assert match.delivered_share(100e-9, FREQUENCY, 40) == pytest.approx(1 - 2 * math.pi * 900e6 * 100e-9 / 40 / 50)
    with pytest.raises(match.MatchError):
        match.delivered_share(400e-9, FREQUENCY, 40)
    with pytest.raises(match.MatchError):
        match.delivered_share(float("nan"), FREQUENCY, 40)
