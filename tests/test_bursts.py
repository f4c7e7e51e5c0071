import math

import pytest

from hagrect import bursts, model
from hagrect.benches import common, powergood


# SYNTHETIC BURST RECORDS
# One row every millisecond: the rail charges, ENABLE is high from 10 to 14 ms and from 30 to
# 34 ms, and PG follows ENABLE one row later with VOUT at 1.20 V unless a dip is given.
def record(dips=None, second_rise=True):
    dips = dips or {}
    rows = []
    for k in range(45):
        on = 10 <= k < 14 or (second_rise and 30 <= k < 34)
        good = 11 <= k < 14 or (second_rise and 31 <= k < 34)
        rail = 1.46 if k in (10, 30) else (1.34 if k in (14, 34) else 1.40)
        vout = dips.get(k, 1.20 if on else 0.2)
        rows.append((k * 1e-3, rail, vout, rail if on else 0.0, vout if good else 0.0))
    return rows


def test_edges_known_times():
    rises, falls = bursts.edges(record())
    assert [time for time, _ in rises] == pytest.approx([10e-3, 30e-3])
    assert [time for time, _ in falls] == pytest.approx([14e-3, 34e-3])
    assert rises[0][1] == pytest.approx(1.46) and falls[0][1] == pytest.approx(1.34)


def test_summary_known_figures():
    found = bursts.summary(record())
    assert found["bursts"] == 2
    assert found["period_s"] == pytest.approx(20e-3)
    assert found["burst_s"] == pytest.approx(4e-3)
    assert found["duty"] == pytest.approx(0.2)
    assert found["v_on_v"] == pytest.approx(1.46)
    assert found["v_off_v"] == pytest.approx(1.34)
    assert found["pg_vout_min_v"] == pytest.approx(1.20)
    assert found["pg_over_vout_v"] == pytest.approx(0.0)


def test_pg_above_its_supply_is_read():
    rows = record()
    rows[12] = rows[12][:4] + (1.25,)
    assert bursts.summary(rows)["pg_over_vout_v"] == pytest.approx(0.05)


def test_summary_least_vout_while_good_in_either_burst():
    assert bursts.summary(record({12: 1.15, 32: 1.17}))["pg_vout_min_v"] == pytest.approx(1.15)
    assert bursts.summary(record({12: 1.17, 32: 1.15}))["pg_vout_min_v"] == pytest.approx(1.15)


def test_summary_largest_vout_in_either_burst():
    assert bursts.summary(record({11: 1.27, 31: 1.22}))["vout_max_v"] == pytest.approx(1.27)
    assert bursts.summary(record({11: 1.22, 31: 1.27}))["vout_max_v"] == pytest.approx(1.27)


def test_summary_counts_only_complete_bursts():
    rows = record(second_rise=False)
    rows[40:] = [(time, rail, 1.2, rail, 1.2) for time, rail, _, _, _ in rows[40:]]
    found = bursts.summary(rows)
    assert found["bursts"] == 1
    assert found["period_s"] == pytest.approx(30e-3)


def test_pg_below_half_its_output_is_low():
    rows = [(k * 1e-3, 1.4, 1.2, 0.0, 0.55) for k in range(5)]
    assert "pg_vout_min_v" not in bursts.summary(rows)
    assert not bursts.high(0.25, 0.4)


@pytest.mark.parametrize("rows", [
    [],
    [(0.0, 1.4, 1.2, 0.0, 0.0)],
    [(0.0, 1.4, 1.2, 0.0, 0.0), (0.0, 1.4, 1.2, 0.0, 0.0)],
    [(0.0, 1.4, 1.2, 0.0, 0.0), (1e-3, 1.4, 1.2, 0.0)],
    [(0.0, 1.4, 1.2, 0.0, 0.0), (1e-3, 1.4, float("nan"), 0.0, 0.0)],
])
def test_garbled_burst_records_fail(rows):
    with pytest.raises(bursts.RecordError):
        bursts.summary(rows)


# SYNTHETIC RAIL RAMPS
def ramp(on_at=1.46, step=0.001):
    rows = []
    for k in range(400):
        rail = round(1.2 + k * step, 6)
        rows.append((k * 1e-4, rail, rail if rail >= on_at else 0.0, 0.3e-6 if rail < 1.4495 else 0.4e-6))
    return rows


def test_turn_on_known_rail_and_current():
    v_on, current = bursts.turn_on(ramp())
    assert v_on == pytest.approx(1.46)
    # Within 20 mV below 1.46 V ten rows carry 0.3 uA and ten 0.4 uA.
    assert current == pytest.approx(0.35e-6)


def test_turn_on_failures():
    with pytest.raises(bursts.RecordError, match="never rises"):
        bursts.turn_on(ramp(on_at=5.0))
    with pytest.raises(bursts.RecordError, match="first row"):
        bursts.turn_on(ramp(on_at=1.0))
    with pytest.raises(bursts.RecordError):
        bursts.turn_on([(0.0, 1.2, 0.0)])


# BURST MODEL
def test_rail_time_constant_current():
    # 1 uF charged by 2 uA from 1.34 to 1.46 V takes 60 ms.
    assert model.rail_time(1e-6, lambda volts: 2e-6, 1.34, 1.46) == pytest.approx(60e-3)


def test_rail_time_linear_current_is_logarithmic():
    # net(V) = I0 (1 - V / V0) gives t = C V0 / I0 ln((V0 - a) / (V0 - b)).
    found = model.rail_time(1e-6, lambda volts: 4e-6 * (1 - volts / 2.0), 0.0, 1.5, steps=4000)
    assert found == pytest.approx(1e-6 * 2.0 / 4e-6 * math.log(2.0 / 0.5), rel=1e-4)


def test_rail_time_stalls_where_net_current_vanishes():
    assert model.rail_time(1e-6, lambda volts: 1e-6 - volts * 1e-6, 0.5, 1.5) == math.inf
    with pytest.raises(model.ModelError):
        model.rail_time(1e-6, lambda volts: 1e-6, 1.5, 0.5)
    with pytest.raises(model.ModelError):
        model.rail_time(1e-6, lambda volts: float("nan"), 0.5, 1.5)


def test_bursts_constant_pump_known_period():
    found = model.bursts(lambda volts: 2e-6, 1e-6, 1.46, 1.34, 0.5e-6, 1.0e-6, 10e-6, 12e-9)
    charge = 1e-6 * 0.12 / 1.5e-6
    burst = 1e-6 * (0.12 - 0.012) / 9e-6
    assert found["charge_s"] == pytest.approx(charge, rel=1e-9)
    assert found["burst_s"] == pytest.approx(burst, rel=1e-9)
    assert found["period_s"] == pytest.approx(charge + burst, rel=1e-9)
    assert found["duty"] == pytest.approx(burst / (charge + burst), rel=1e-9)
    assert found["first_s"] == pytest.approx(1e-6 * (1.46 - 1e-3) / 1.5e-6, rel=1e-9)


def test_bursts_weak_and_strong_pumps():
    weak = model.bursts(lambda volts: 0.4e-6, 1e-6, 1.46, 1.34, 0.5e-6, 1.0e-6, 10e-6, 12e-9)
    assert weak["period_s"] == math.inf and weak["duty"] == 0.0 and weak["burst_s"] == 0.0
    strong = model.bursts(lambda volts: 20e-6, 1e-6, 1.46, 1.34, 0.5e-6, 1.0e-6, 10e-6, 12e-9)
    assert strong["duty"] == 1.0
    with pytest.raises(model.ModelError):
        model.bursts(lambda volts: 2e-6, 1e-6, 1.34, 1.46, 0.5e-6, 1.0e-6, 10e-6, 12e-9)


# TRIM CODE OF A POWER-GOOD ROW
def test_code_of_numbers_and_chosen(monkeypatch):
    monkeypatch.setattr(common, "choose_trim", lambda setting: 9)
    assert powergood.code_of("0", None) == 0
    assert powergood.code_of("15.0", None) == 15
    assert powergood.code_of("-1", None) == 9
    assert powergood.code_of("-1.0", None) == 9
    for text in ("16", "-2", "8.5", "", "eight", "nan"):
        with pytest.raises(common.BenchError):
            powergood.code_of(text, None)
