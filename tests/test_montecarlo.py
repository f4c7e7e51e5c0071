import pytest

from hagrect import montecarlo
from hagrect.benches import montecarlo as bench

GOOD_LOG = """low_rail_no_load_pct = 0.705648
low_rail_full_load_pct = 0.102232
high_rail_no_load_pct = -0.855778
high_rail_full_load_pct = 0.336104
error_pct = 0.855778
trim_code = 9
"""


def write_sample(folder, corner, seed, text):
    run = folder / f"{corner}_sample_{seed}"
    run.mkdir()
    (run / "command.log").write_text(text)


# STATISTICS
def test_spread_known_answer():
    # mean 5, sample sigma sqrt(32 / 7)
    mean, sigma, high = montecarlo.spread([2, 4, 4, 4, 5, 5, 7, 9])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.13809, rel=1e-5)
    assert high == pytest.approx(5 + 3 * 2.13809, rel=1e-5)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_spread_refuses_too_few_or_unfinite(values):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.spread(values)


# WORST POINT
def test_worst_point_either_order_and_sign():
    assert montecarlo.worst_point({"a": 0.4, "b": -1.3}) == ("b", pytest.approx(1.3))
    assert montecarlo.worst_point({"b": -1.3, "a": 0.4}) == ("b", pytest.approx(1.3))
    assert montecarlo.worst_point({"a": 2.1, "b": -1.3}) == ("a", pytest.approx(2.1))
    assert montecarlo.worst_point({"b": -1.3, "a": 2.1}) == ("a", pytest.approx(2.1))


@pytest.mark.parametrize("signed", [{}, {"a": float("nan")}])
def test_worst_point_refuses_nothing_usable(signed):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.worst_point(signed)


# SAMPLE LOGS
def test_figures_from_a_good_log():
    found = montecarlo.figures(GOOD_LOG)
    assert found["high_rail_no_load_pct"] == pytest.approx(-0.855778)
    assert found["error_pct"] == pytest.approx(0.855778)
    assert found["trim_code"] == 9


@pytest.mark.parametrize("text", [
    "",
    GOOD_LOG.replace("trim_code = 9\n", ""),
    GOOD_LOG.replace("0.336104", "0.33x"),
    GOOD_LOG.replace("error_pct = 0.855778", "error_pct = 0.705648"),
    GOOD_LOG + "error: the reference is not running at a 1.35 V rail and 0 uA: VREF = 0.01 V\n",
])
def test_figures_refuse_a_garbled_or_failed_log(text):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.figures(text)


def test_fallback_to_a_transient_run_is_seen():
    assert bench.fell_back("Note: Dynamic gmin stepping failed\nNote: Transient op started\nx = 0.68\n")
    assert not bench.fell_back("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


# CORNER SUMMARY
def test_failed_and_missing_samples_are_counted(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD_LOG)
    write_sample(tmp_path, "tt", 2, GOOD_LOG.replace("0.855778", "1.855778"))
    write_sample(tmp_path, "tt", 3, "error: an operating point of the montecarlo run failed\n")
    records = montecarlo.read_corner(tmp_path, "tt", 4)
    assert [seed for seed, found, _ in records if found is None] == [3, 4]
    assert "operating point" in records[2][2]
    assert "no log" in records[3][2]

    row = montecarlo.summary("tt", records)
    assert (row["samples_run"], row["samples_failed"]) == (4, 2)
    assert row["mean_pct"] == pytest.approx(1.355778)
    assert row["largest_pct"] == pytest.approx(1.855778)
    assert row["met"] is False
    assert "2 failed" in montecarlo.line(row) and "NOT MET" in montecarlo.line(row)


def test_summary_met_and_missed_on_the_limit(tmp_path):
    records = [(1, {"error_pct": 1.0}, ""), (2, {"error_pct": 3.0}, "")]
    # mean 2, sigma sqrt(2), mean + 3 sigma 6.24
    row = montecarlo.summary("ss_cold", records)
    assert row["mean_3sigma_pct"] == pytest.approx(2 + 3 * 2 ** 0.5)
    assert row["met"] is False
    assert montecarlo.summary("ss_cold", records, limit=6.5)["met"] is True


def test_all_failed_gives_no_statistics(tmp_path):
    records = montecarlo.read_corner(tmp_path, "ff_hot", 3)
    row = montecarlo.summary("ff_hot", records)
    assert row["samples_failed"] == 3 and row["mean_pct"] is None and row["met"] is False


def test_main_writes_failures_and_exits_non_zero(tmp_path, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_sample(runs, "tt", 1, GOOD_LOG)
    write_sample(runs, "tt", 2, GOOD_LOG)
    write_sample(runs, "tt", 3, "error: ngspice exited with 1\n")
    summary, samples = tmp_path / "summary.csv", tmp_path / "samples.csv"
    status = montecarlo.main([str(runs), "tt", "--samples", "3", "--summary", str(summary), "--per-sample", str(samples)])
    assert status == 1
    assert summary.read_text().split("\n")[1] == "tt,3,1,0.8558,0.0000,0.8558,0.8558,5.0000,no"
    assert samples.read_text().split("\n")[3] == "tt,3,failed,,,,,,,ngspice exited with 1"
    assert "tt sample 3 failed" in capsys.readouterr().out


def test_main_passes_a_clean_corner(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_sample(runs, "tt", 1, GOOD_LOG)
    write_sample(runs, "tt", 2, GOOD_LOG.replace("0.855778", "0.955778"))
    status = montecarlo.main([str(runs), "tt", "--samples", "2", "--summary", str(tmp_path / "s.csv"),
                              "--per-sample", str(tmp_path / "p.csv")])
    assert status == 0


def test_missing_samples_argument_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.read_corner(tmp_path, "tt", 0)
