import math
from pathlib import Path

import pytest

from hagrect import noise, spice
from hagrect.benches import common

CASES = Path(__file__).resolve().parent / "cases"
# Five devices in ngspice's print format, with round values whose squares add up to the total.
TOTALS = CASES / "noise_totals.txt"


def spectrum(density, start=1.0, stop=1e6, per_decade=10):
    decades = round(math.log10(stop / start) * per_decade)
    frequencies = [start * 10 ** (k / per_decade) for k in range(decades + 1)]
    return [(f, density(f)) for f in frequencies]


def write_totals(path, edit):
    lines = [edit(line) for line in TOTALS.read_text().split("\n")]
    path.write_text("\n".join(line for line in lines if line is not None))
    return path


# INTEGRATION
def test_white_density_known_answer():
    rows = spectrum(lambda f: 100e-9)
    assert noise.integrated_rms(rows, 10, 1e5) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    # Band edges between the points
    assert noise.integrated_rms(rows, 15, 7e4) == pytest.approx(100e-9 * math.sqrt(7e4 - 15), rel=1e-9)


def test_flicker_and_rolloff_known_answers():
    flicker = spectrum(lambda f: 1e-6 / math.sqrt(f))
    assert noise.integrated_rms(flicker, 10, 1e5) ** 2 == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)
    rolloff = spectrum(lambda f: 1e-3 / f)
    assert noise.integrated_rms(rolloff, 10, 1e5) ** 2 == pytest.approx(1e-6 * (1 / 10 - 1 / 1e5), rel=1e-9)


def test_band_outside_or_swapped_fails():
    rows = spectrum(lambda f: 100e-9, start=10, stop=1e5)
    with pytest.raises(common.BenchError):
        noise.integrated_rms(rows, 1e5, 10)
    with pytest.raises(common.BenchError):
        noise.integrated_rms(rows, 1, 1e5)
    with pytest.raises(common.BenchError):
        noise.integrated_rms(rows, 10, 1e6)


def test_spot_density_interpolates_in_log_log():
    rows = spectrum(lambda f: 1e-6 / math.sqrt(f))
    assert noise.density_at(rows, 300) == pytest.approx(1e-6 / math.sqrt(300), rel=1e-9)
    with pytest.raises(common.BenchError):
        noise.density_at(rows, 2e6)


@pytest.mark.parametrize("rows", [[(10, 1e-7)], [(10, 1e-7), (10, 1e-7)], [(100, 1e-7), (10, 1e-7)],
                                  [(10, 1e-7), (100, float("nan"))], [(10, 1e-7), (100, -1e-7)]])
def test_bad_spectrum_fails(rows):
    with pytest.raises(common.BenchError):
        noise.integrated_rms(rows, 10, 100)


def test_garbled_spectrum_table_fails(tmp_path):
    table = tmp_path / noise.SPECTRUM
    table.write_text(" frequency       onoise_spectrum\n 1.0e+01  6.0e-06 \n 1.1e+01\n")
    with pytest.raises(common.BenchError):
        common.read_pairs(table)
    with pytest.raises(common.BenchError):
        common.read_pairs(tmp_path / "none.txt")


# CONTRIBUTIONS
def test_devices_leave_out_generators():
    found = noise.devices(noise.read_totals(TOTALS))
    assert sorted(found) == ["m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8", "r.xdut.xdivider.xr1.x0.rbody",
                             "r.xdut.xreference.xr5.x0.rbody", "r.xdut.xreference.xr5.x0.rhead", "rload"]


def test_resistor_share_known_answer():
    total, share = noise.contributions(noise.read_totals(TOTALS))
    assert total == pytest.approx(6.723102e-5)
    # The divider's resistor is not the reference's
    assert share == pytest.approx((3e-5 ** 2 + 4e-6 ** 2) / 6.723102e-5 ** 2, rel=1e-6)


def test_zero_resistor_contribution_fails(tmp_path):
    zero = write_totals(tmp_path / "totals.txt", lambda line: line.split(" = ")[0] + " = 0.000000e+00"
                        if line.startswith("onoise_total_r.xdut.xreference.") else line)
    with pytest.raises(common.BenchError, match="make no noise"):
        noise.contributions(noise.read_totals(zero))


def test_missing_resistors_fail(tmp_path):
    missing = write_totals(tmp_path / "totals.txt",
                           lambda line: None if line.startswith("onoise_total_r.xdut.xreference.") else line)
    with pytest.raises(common.BenchError, match="no resistor"):
        noise.contributions(noise.read_totals(missing))


@pytest.mark.parametrize("value", ["nan", "inf", "-3.0e-05"])
def test_resistor_not_finite_fails(tmp_path, value):
    bad = write_totals(tmp_path / "totals.txt", lambda line: f"onoise_total_r.xdut.xreference.xr5.x0.rbody = {value}"
                       if line.startswith("onoise_total_r.xdut.xreference.xr5.x0.rbody =") else line)
    with pytest.raises(common.BenchError):
        noise.contributions(noise.read_totals(bad))


@pytest.mark.parametrize("edit", [lambda line: None, lambda line: "onoise_total = nan", lambda line: "onoise_total = 0"])
def test_total_missing_or_not_finite_fails(tmp_path, edit):
    bad = write_totals(tmp_path / "totals.txt", lambda line: edit(line) if line.startswith("onoise_total =") else line)
    with pytest.raises(common.BenchError):
        noise.contributions(noise.read_totals(bad))


def test_devices_short_of_the_total_fail(tmp_path):
    short = write_totals(tmp_path / "totals.txt",
                         lambda line: None if line.startswith("onoise_total.m.") else line)
    with pytest.raises(common.BenchError, match="adds up"):
        noise.contributions(noise.read_totals(short))


@pytest.mark.parametrize("text", ["", "onoise_total = \n", "onoise_total = 6.7e-05 V\n", "onoise total = 6.7e-05\n",
                                  "onoise_total = 6.7e-05\nonoise_total_r.xdut.xref"])
def test_garbled_totals_fail(tmp_path, text):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError):
        noise.read_totals(path)
    with pytest.raises(common.BenchError):
        noise.read_totals(tmp_path / "none.txt")


# WHOLE MEASUREMENT
def fake_run(density, total, gain=1.8):
    def run(deck, folder, name, wanted):
        rows = spectrum(lambda f: density, start=noise.LOW_HZ, stop=noise.HIGH_HZ, per_decade=noise.POINTS_PER_DECADE)
        (folder / noise.SPECTRUM).write_text("frequency onoise_spectrum\n" + "".join(f"{f:.8e} {s:.8e}\n" for f, s in rows))
        (folder / noise.TOTALS).write_text(f"onoise_total = {total:.6e}\n"
                                           f"onoise_total_r.xdut.xreference.xr5.x0.rbody = {total * 0.6:.6e}\n"
                                           f"onoise_total.m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8 = {total * 0.8:.6e}\n")
        return {"divider_gain": gain, "reference_volts": 0.66, "noise_done": 1}
    return run


def setting(tmp_path):
    return common.Setting({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.4", "SIGNOFF_TEMP": "27"})


def test_estimate_is_the_band_total_times_the_gain(tmp_path, monkeypatch):
    rms = 100e-9 * math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    monkeypatch.setattr(spice, "run", fake_run(100e-9, rms))
    found = noise.reference_noise(setting(tmp_path), 9)
    assert found["noise_vref_uv_rms"] == pytest.approx(1e6 * rms, rel=1e-6)
    assert found["noise_vout_estimate_uv_rms"] == pytest.approx(1.8e6 * rms, rel=1e-6)
    assert found["noise_resistor_share_pct"] == pytest.approx(36, rel=1e-5)
    assert found["noise_vref_density_1khz_nv"] == pytest.approx(100, rel=1e-6)
    assert (found["noise_band_low_hz"], found["noise_band_high_hz"]) == (noise.LOW_HZ, noise.HIGH_HZ)


def test_spectrum_and_total_that_disagree_fail(tmp_path, monkeypatch):
    rms = 100e-9 * math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    monkeypatch.setattr(spice, "run", fake_run(100e-9, 2 * rms))
    with pytest.raises(common.BenchError, match="integrates"):
        noise.reference_noise(setting(tmp_path), 9)


def test_stale_tables_are_not_read(tmp_path, monkeypatch):
    (tmp_path / noise.TOTALS).write_text(TOTALS.read_text())
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, wanted:
                        {"divider_gain": 1.8, "reference_volts": 0.66, "noise_done": 1})
    with pytest.raises(common.BenchError, match="wrote no"):
        noise.reference_noise(setting(tmp_path), 9)


def test_deck_probes_the_reference_in_the_front_end(tmp_path):
    text = noise.deck(setting(tmp_path), 9)
    assert "xdut 0 VRAIL VOUT VRAIL 0 PG VRAIL 0 0 VRAIL 0 hagrect" in text
    assert f"vrail VRAIL 0 {common.TRIM_RAIL} ac 1" in text
    assert "noise v(xdut.vref) vrail dec 20 10 100000 1" in text
    assert "rload VOUT 0 240000" in text
