import argparse
import subprocess
import sys
import time
from pathlib import Path

from hagrect import sweeps

CONFIG = "benches/sweeps/sweeps.toml"
OUT = Path("build/sweeps")
TABLE = Path("doc/datasheet/sweeps.csv")
PICTURE = Path("doc/datasheet/sweeps.png")
PLOT = "doc/datasheet/plot_sweeps.py"


def simulate(bench, corner):
    """One signoff sim call for a bench at one corner over the whole grid, on two cores."""
    command = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(OUT / f"{bench}_{corner}"),
               "--at", "pav_dbm=" + ",".join(str(power) for power in sweeps.POWERS_DBM)]
    if sweeps.BENCHES[bench]["loads"]:
        command += ["--at", "iload=" + ",".join(f"{load:g}" for load in sweeps.LOADS)]
    start = time.time()
    with open(OUT / f"{bench}_{corner}.log", "w") as log:
        # signoff sim exits non-zero whenever a point misses one of the project's rows, which most
        # points of a sweep do, so each point is judged from its printed line instead.
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"{bench} {corner}: signoff sim exited with {done.returncode} after {time.time() - start:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sources", default="extracted,model",
                        help="extracted, model or both; the other source's rows are kept from the table")
    parser.add_argument("--collect", action="store_true", help="read the logs of an earlier run only")
    options = parser.parse_args()
    sources = options.sources.split(",")
    if not sources or not set(sources) <= {"extracted", "model"}:
        parser.error(f"unknown sources {options.sources!r}")
    benches = [bench for bench, about in sweeps.BENCHES.items() if about["source"] in sources]

    # SIMULATIONS
    OUT.mkdir(parents=True, exist_ok=True)
    if not options.collect:
        for corner in sweeps.CORNERS:
            for bench in benches:
                simulate(bench, corner)

    # TABLE AND PICTURE
    rows = sweeps.collect(OUT, benches)
    if len(sources) == 1:
        rows += [row for row in sweeps.read_table(TABLE) if row["source"] not in sources]
    order = {bench: index for index, bench in enumerate(sweeps.BENCHES)}
    rows.sort(key=lambda row: (sweeps.CORNERS.index(row["corner"]), order[row["bench"]]))
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    sweeps.write_table(rows, TABLE)
    subprocess.run([sys.executable, PLOT, str(TABLE), str(PICTURE)], check=True)

    # VERDICT
    for status in sweeps.STATUSES:
        print(f"{status}: {sum(row['status'] == status for row in rows)} points")
    failures = sweeps.failed(rows)
    for row in failures:
        load = f" {row['iload_ua']} uA" if row["iload_ua"] else ""
        print(f"failed: {row['bench']} {row['corner']} {row['pav_dbm']} dBm{load}: {row['reason']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
