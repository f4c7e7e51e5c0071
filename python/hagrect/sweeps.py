import csv
import math
import re
from pathlib import Path

POWERS_DBM = tuple(range(-20, 11, 2))
CORNERS = ("tt", "ss_cold")
LOADS = (10e-6, 0.0)

# The specification holds the output in band from this power up, so below it the chain's own
# reports that the rail has no regulated equilibrium are expected.
SPECIFIED_LOW_DBM = -8

BENCHES = {
    "chain": {"source": "extracted", "figures": ("rail_v", "vout_error_pct"), "loads": True},
    "pump": {"source": "extracted", "figures": ("efficiency_pct",), "loads": False},
    "model_curve": {"source": "model", "figures": ("rail_v", "efficiency_pct"), "loads": True},
}
COLUMNS = ["corner", "pav_dbm", "iload_ua", "source", "bench",
           "rail_v", "efficiency_pct", "vout_error_pct", "status", "reason"]
STATUSES = ("ok", "unregulated", "failed")

UNREGULATED = re.compile(r"the reference is not running|no equilibrium", re.I)
POINT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<settings>(?: \w+=\S+)+): (?P<rest>.*)$")
SETTING = re.compile(r" (\w+)=(\S+)")
FIGURES = re.compile(r"^\w+=\S+(?:, \w+=\S+)*$")
COMMAND_FAILED = re.compile(r"^the command of bench \w+ exited with -?\d+: ")
SEE_LOG = re.compile(r"; see \S+$")


class SweepError(RuntimeError):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SweepError(f"{text!r} is not a number in {where}") from None


# PRINTED LOG
def read_log(text, bench):
    """The results of one bench in the printed output of signoff sim, keyed by (corner, pav_dbm, iload).

    A result is a dict of figures (None where the bench printed none) or the bench's error line.
    iload is None for a bench that takes no load.
    """
    results = {}
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = POINT.match(line)
        if not match or match["bench"] != bench:
            raise SweepError(f"an unread line: {line!r}")
        settings = {name: number(value, line) for name, value in SETTING.findall(match["settings"])}
        if "pav_dbm" not in settings or not set(settings) <= {"pav_dbm", "iload"}:
            raise SweepError(f"a line with settings other than pav_dbm and iload: {line!r}")
        key = (match["corner"], settings["pav_dbm"], settings.get("iload"))
        if key in results:
            raise SweepError(f"a second result for {key}: {line!r}")
        results[key] = read_result(match["rest"], line)
    return results


def read_result(rest, line):
    if not FIGURES.match(rest):
        reason = SEE_LOG.sub("", COMMAND_FAILED.sub("", rest.strip()))
        return reason.removeprefix("error: ").strip() or "no reason printed"
    figures = {}
    for pair in rest.split(", "):
        name, value = pair.split("=", 1)
        figures[name] = None if value == "none" else number(value, line)
    return figures


# POINTS
def point(bench, corner, pav_dbm, iload, result):
    """One row of the table from a bench's result, which is None where the log holds no line for it."""
    row = {column: "" for column in COLUMNS}
    row.update(corner=corner, pav_dbm=f"{pav_dbm:g}", source=BENCHES[bench]["source"], bench=bench,
               iload_ua="" if iload is None else f"{iload * 1e6:g}")
    if result is None:
        reason = "signoff sim printed no result for this point"
    elif isinstance(result, str):
        reason = result
    else:
        reason = ""
        for name in BENCHES[bench]["figures"]:
            value = result.get(name)
            if value is None:
                reason = f"the bench printed no {name}"
                break
            if not math.isfinite(value):
                reason = f"the bench printed {name} = {value}"
                break
            row[name] = f"{value:.6g}"
    if not reason:
        row["status"] = "ok"
    else:
        for name in BENCHES[bench]["figures"]:
            row[name] = ""
        expected = BENCHES[bench]["loads"] and pav_dbm < SPECIFIED_LOW_DBM and UNREGULATED.search(reason)
        row.update(status="unregulated" if expected else "failed", reason=reason)
    return row


def collect(folder, benches):
    """Rows for every point of the grid from the logs {bench}_{corner}.log in folder."""
    rows = []
    for corner in CORNERS:
        for bench in benches:
            path = Path(folder) / f"{bench}_{corner}.log"
            if not path.exists():
                raise SweepError(f"no log {path}")
            results = read_log(path.read_text(), bench)
            loads = LOADS if BENCHES[bench]["loads"] else (None,)
            for iload in loads:
                for pav_dbm in POWERS_DBM:
                    rows.append(point(bench, corner, pav_dbm, iload, results.pop((corner, pav_dbm, iload), None)))
            if results:
                raise SweepError(f"{path} holds results off the grid: {sorted(results)}")
    return rows


# TABLE
def write_table(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    if not Path(path).exists():
        raise SweepError(f"no table {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise SweepError(f"{path} does not have the columns {', '.join(COLUMNS)}")
        rows = list(reader)
    for row in rows:
        if None in row or None in row.values() or row["status"] not in STATUSES or row["bench"] not in BENCHES:
            raise SweepError(f"an unread row in {path}: {row!r}")
    return rows


def failed(rows):
    return [row for row in rows if row["status"] == "failed"]
