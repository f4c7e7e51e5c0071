import csv
import subprocess
import sys
import time
from pathlib import Path

from hagrect import curves, spice, sweeps
from hagrect.benches import common

CONFIG = "benches/curves/curves.toml"
OUT = Path("build/curves")
DATASHEET = Path("doc/datasheet")
PLOT = "doc/datasheet/plot_curves.py"
WAVEFORM_POINTS = 400
CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = (0.0, 2e-6, 5e-6, 10e-6)
LOAD_POWER_DBM = 0
FIGURES = []


def simulate(name, bench, *arguments):
    """One signoff sim call on two cores, its printed output in OUT/name.log."""
    command = ["signoff", "sim", "-j", "2", CONFIG, bench, "--samples", "0", "--out", str(OUT / name), *arguments]
    start = time.time()
    with open(OUT / f"{name}.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"{name}: signoff sim exited with {done.returncode} after {time.time() - start:.0f} s", flush=True)
    return (OUT / f"{name}.log").read_text()


def write(name, columns, rows):
    with open(DATASHEET / name, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def figures(log, curve, corner, names):
    found = spice.check(log.read_text(), names)
    FIGURES.extend((curve, corner, name, f"{found[name]:.6g}") for name in names)


# WAVEFORMS
def startup():
    simulate("startup", "startup", "--corner", "tt", "--at", "iload=1e-05")
    record = curves.one_file(OUT / "startup", "spec/startup/*/startup.txt")
    samples = curves.thin(common.read_pairs(record), WAVEFORM_POINTS)
    write("startup.csv", ["time_us", "vout_v"], [(f"{t * 1e6:.6g}", f"{v:.6g}") for t, v in samples])
    figures(record.parent / "command.log", "startup", "tt", ["settle_us", "trim_code"])


def wake():
    simulate("wake", "wake", "--corner", "tt", "--at", "pav_dbm=-8", "--at", "iload=1e-05")
    record = curves.one_file(OUT / "wake", "spec/wake/*/wake.txt")
    samples = curves.thin(common.read_pairs(record), WAVEFORM_POINTS)
    write("wake.csv", ["time_ms", "vout_v"], [(f"{t * 1e3:.6g}", f"{v:.6g}") for t, v in samples])
    figures(record.parent / "command.log", "wake", "tt", ["settle_ms", "enable_ms", "trim_code"])


# CLAMP
def clamp():
    simulate("clamp", "clamp_dc", "--corner", ",".join(CORNERS))
    rows = []
    for corner in CORNERS:
        record = curves.one_file(OUT / "clamp", f"spec/clamp_dc/{corner}*/clamp_dc.txt")
        pairs = sorted(common.read_pairs(record))
        if len(pairs) < 50:
            raise curves.CurveError(f"{record} holds {len(pairs)} points")
        rows += [(corner, f"{rail:.4g}", f"{current:.6g}") for rail, current in pairs]
        figures(record.parent / "run.log", "clamp_dc", corner, ["knee_1ua_v", "knee_1ma_v", "clamp_1v45_ua"])
    write("clamp.csv", ["corner", "rail_v", "clamp_a"], rows)


# REFERENCE NOISE
def noise():
    simulate("noise", "noise", "--corner", ",".join(CORNERS))
    rows = []
    for corner in CORNERS:
        record = curves.one_file(OUT / "noise", f"spec/noise/{corner}*/noise_spectrum.txt")
        log = record.parent / "command.log"
        gain = spice.check(log.read_text(), ["divider_gain"])["divider_gain"]
        rows += [(corner, f"{frequency:.6g}", f"{1e9 * density:.6g}", f"{1e9 * density * gain:.6g}")
                 for frequency, density in common.read_pairs(record)]
        figures(log, "noise", corner, ["noise_vout_estimate_uv_rms", "noise_vref_uv_rms", "divider_gain"])
    write("noise.csv", ["corner", "frequency_hz", "vref_nv_per_root_hz", "vout_estimate_nv_per_root_hz"], rows)


# LOAD
def load():
    log = simulate("load", "chain", "--corner", "tt", "--at", f"pav_dbm={LOAD_POWER_DBM}",
                   "--at", "iload=" + ",".join(f"{iload:g}" for iload in LOADS))
    results = sweeps.read_log(log, "chain")
    rows, missed = [], []
    for iload in LOADS:
        result = results.pop(("tt", LOAD_POWER_DBM, iload), "signoff sim printed no result for this point")
        names = ("rail_v", "vout_v", "vout_error_pct")
        if isinstance(result, dict) and all(result.get(name) is not None for name in names):
            rows.append((f"{iload * 1e6:g}", *(f"{result[name]:.6g}" for name in names), "ok", ""))
        else:
            reason = result if isinstance(result, str) else "the bench printed no " + ", ".join(names)
            rows.append((f"{iload * 1e6:g}", "", "", "", "failed", reason))
            missed.append(f"{iload * 1e6:g} uA: {reason}")
    if results:
        raise sweeps.SweepError(f"results off the grid: {sorted(results)}")
    write("load.csv", ["iload_ua", "rail_v", "vout_v", "vout_error_pct", "status", "reason"], rows)
    if missed:
        raise sweeps.SweepError("chain failed at " + "; ".join(missed))


STEPS = {"startup.csv": startup, "wake.csv": wake, "clamp.csv": clamp, "noise.csv": noise, "load.csv": load}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    DATASHEET.mkdir(parents=True, exist_ok=True)
    failures = []
    for output, step in STEPS.items():
        try:
            step()
        except (curves.CurveError, common.BenchError, spice.SimulationError, sweeps.SweepError) as error:
            failures.append(f"{output}: {error}")
            # A table from an earlier run would be drawn as if it were this one's.
            if output != "load.csv":
                (DATASHEET / output).unlink(missing_ok=True)
    write("curves.csv", ["curve", "corner", "figure", "value"], FIGURES)
    subprocess.run([sys.executable, PLOT, str(DATASHEET)], check=True)
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
