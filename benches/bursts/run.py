import csv
import subprocess
import sys
import time
from pathlib import Path

from hagrect import sweeps
from hagrect.benches import common

CONFIG = "signoff/hagrect.toml"
CORNER = "tt"
MODEL_POWERS_DBM = tuple(range(-20, -9))
BURST_POWERS_DBM = (-16, -14)
OUT = Path("build/bursts")
TABLE = Path("doc/datasheet/bursts.csv")
WAVE = Path("doc/datasheet/burst_wave.csv")
PICTURE = Path("doc/datasheet/bursts.png")
PLOT = "doc/datasheet/plot_bursts.py"
WAVE_POWER_DBM = -16
# One row in this many of the burst record goes into the waveform table.
WAVE_STRIDE = 40

COLUMNS = ["pav_dbm", "source", "first_on_ms", "period_ms", "burst_ms", "duty_pct", "v_on_v", "v_off_v",
           "standby_ua", "status", "reason"]
FIGURES = {"model": {"first_on_ms": "model_first_on_ms", "period_ms": "model_period_ms",
                     "burst_ms": "model_burst_ms", "duty_pct": "model_duty_pct"},
           "transistors": {"first_on_ms": "first_on_ms", "period_ms": "period_ms",
                           "burst_ms": "burst_ms", "duty_pct": "duty_pct"}}


def simulate(bench, powers):
    """One signoff sim call for a bench at the typical corner over its powers, on two cores."""
    command = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", CORNER, "--samples", "0",
               "--out", str(OUT / bench), "--at", "pav_dbm=" + ",".join(str(power) for power in powers)]
    start = time.time()
    with open(OUT / f"{bench}.log", "w") as log:
        # signoff sim exits non-zero when a point misses a row, so each point is judged from its line.
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"{bench}: signoff sim exited with {done.returncode} after {time.time() - start:.0f} s", flush=True)


def row(pav_dbm, source, result):
    found = {column: "" for column in COLUMNS}
    found.update(pav_dbm=f"{pav_dbm:g}", source=source)
    if result is None or isinstance(result, str):
        found.update(status="failed", reason=result or "signoff sim printed no result for this point")
        return found
    for column in ("v_on_v", "v_off_v", "standby_ua"):
        if result.get(column) is not None:
            found[column] = f"{result[column]:.6g}"
    for column, name in FIGURES[source].items():
        if result.get(name) is not None:
            found[column] = f"{result[name]:.6g}"
    # The model leaves out an infinite time, where the pump cannot reach V_on or the burst never ends.
    found["status"] = "ok" if found["duty_pct"] else "failed"
    if not found["duty_pct"]:
        found["reason"] = "no duty cycle printed"
    return found


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if "--collect" not in sys.argv:
        simulate("burst_model", MODEL_POWERS_DBM)
        simulate("burst", BURST_POWERS_DBM)

    # TABLE
    rows = []
    for bench, source, powers in (("burst_model", "model", MODEL_POWERS_DBM), ("burst", "transistors", BURST_POWERS_DBM)):
        results = sweeps.read_log((OUT / f"{bench}.log").read_text(), bench)
        rows += [row(power, source, results.get((CORNER, float(power), None))) for power in powers]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    # WAVEFORM OF TWO BURSTS
    record = OUT / "burst" / "spec" / "burst" / f"{CORNER}_pav_dbm_{float(WAVE_POWER_DBM)}" / "burst.txt"
    samples = common.read_rows(record, 6)
    with open(WAVE, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["time_s", "rail_v", "vout_v", "enable_v", "pg_v"])
        for sample in samples[::WAVE_STRIDE]:
            writer.writerow([f"{value:.6g}" for value in sample[:5]])
    subprocess.run([sys.executable, PLOT, str(TABLE), str(WAVE), str(PICTURE)], check=True)

    failures = [found for found in rows if found["status"] != "ok"]
    for found in failures:
        print(f"failed: {found['source']} {found['pav_dbm']} dBm: {found['reason']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
