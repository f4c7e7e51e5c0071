from pathlib import Path

import pytest

from hagrect import sweeps

CASES = Path(__file__).parent / "cases"
NOT_RUNNING = "the reference is not running at the operating point with the rail at 0.6 V: VREF = 0.2016 V"


def chain_log():
    return (CASES / "sweeps_chain.log").read_text()


def test_log_known_answer():
    results = sweeps.read_log(chain_log(), "chain")
    assert sorted(results) == [("tt", -20, 1e-5), ("tt", -8, 0.0), ("tt", 0, 1e-5), ("tt", 10, 0.0)]
    assert results[("tt", 0, 1e-5)] == {"vout_error_pct": 0.669, "trim_code": 9, "rail_v": 1.6751, "vout_v": 1.192}
    assert results[("tt", -20, 1e-5)] == NOT_RUNNING
    assert results[("tt", 10, 0.0)]["vout_error_pct"] is None


def test_regulated_point():
    row = sweeps.point("chain", "tt", 0, 1e-5, sweeps.read_log(chain_log(), "chain")[("tt", 0, 1e-5)])
    assert (row["status"], row["rail_v"], row["vout_error_pct"], row["iload_ua"]) == ("ok", "1.6751", "0.669", "10")
    assert row["source"] == "extracted" and row["efficiency_pct"] == "" and row["reason"] == ""


def test_reference_not_running_is_expected_only_below_the_specified_range():
    below = sweeps.point("chain", "tt", -20, 1e-5, NOT_RUNNING)
    assert (below["status"], below["reason"], below["rail_v"]) == ("unregulated", NOT_RUNNING, "")
    assert sweeps.point("chain", "tt", -8, 0.0, NOT_RUNNING)["status"] == "failed"
    assert sweeps.point("chain", "tt", 10, 1e-5, NOT_RUNNING)["status"] == "failed"
    # The pump bench holds its rail, so no report of it is expected.
    assert sweeps.point("pump", "tt", -20, None, NOT_RUNNING)["status"] == "failed"


def test_other_errors_fail_below_the_range():
    model = sweeps.read_log((CASES / "sweeps_model.log").read_text(), "model_curve")
    row = sweeps.point("model_curve", "tt", -20, 1e-5, model[("tt", -20, 1e-5)])
    assert row["status"] == "failed" and row["reason"] == "python3: No module named hagrect.benches.model_curve"
    row = sweeps.point("model_curve", "tt", -8, 1e-5, model[("tt", -8, 1e-5)])
    assert (row["status"], row["source"], row["rail_v"], row["efficiency_pct"]) == ("ok", "model", "1.412", "25.1")


def test_missing_figure_or_point_fails():
    row = sweeps.point("chain", "tt", 10, 0.0, {"rail_v": 1.77, "vout_error_pct": None})
    assert (row["status"], row["rail_v"], row["reason"]) == ("failed", "", "the bench printed no vout_error_pct")
    assert sweeps.point("pump", "tt", 0, None, {"irail": 1e-4})["status"] == "failed"
    assert sweeps.point("pump", "tt", 0, None, {"efficiency_pct": float("nan")})["status"] == "failed"
    row = sweeps.point("chain", "ss_cold", -4, 1e-5, None)
    assert row["status"] == "failed" and "no result" in row["reason"]


@pytest.mark.parametrize("line", [
    "chain tt iload=1e-05 pav_dbm=abc: rail_v=1.6",
    "chain tt iload=1e-05 pav",
    "chain tt iload=1e-05 pav_dbm=0.0: rail_v=1.6.1, vout_error_pct=0.5",
    "chain tt temp=70 pav_dbm=0.0: rail_v=1.6, vout_error_pct=0.5",
    "chain tt iload=1e-05: rail_v=1.6, vout_error_pct=0.5",
])
def test_garbled_line_fails(line):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_log(line + "\n", "chain")


def test_second_result_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.read_log(chain_log() + chain_log().split("\n")[1] + "\n", "chain")


def test_collect_fills_the_grid(tmp_path):
    (tmp_path / "chain_tt.log").write_text(chain_log())
    (tmp_path / "chain_ss_cold.log").write_text("")
    rows = sweeps.collect(tmp_path, ["chain"])
    assert len(rows) == len(sweeps.CORNERS) * len(sweeps.LOADS) * len(sweeps.POWERS_DBM)
    statuses = [row["status"] for row in rows]
    assert statuses.count("ok") == 1 and statuses.count("unregulated") == 1
    assert all(row["status"] == "failed" for row in rows if row["corner"] == "ss_cold")

    table = tmp_path / "sweeps.csv"
    sweeps.write_table(rows, table)
    assert sweeps.read_table(table) == rows


def test_missing_or_off_grid_input_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.collect(tmp_path, ["pump"])
    for corner in sweeps.CORNERS:
        (tmp_path / f"pump_{corner}.log").write_text("pump tt pav_dbm=-7.0: irail=1e-05, efficiency_pct=20\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.collect(tmp_path, ["pump"])


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "sweeps.csv"
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(table)
    table.write_text("corner,pav_dbm,rail_v\ntt,0,1.6\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(table)
    row = sweeps.point("chain", "tt", 0, 1e-5, {"rail_v": 1.6, "vout_error_pct": 0.5})
    sweeps.write_table([row | {"status": "passed"}], table)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(table)
