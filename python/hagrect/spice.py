import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\b", re.M)
FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)")
FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unable to open input file|^undefined parameter|no such command|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


def root():
    return Path(__file__).resolve().parents[2]


def values(text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    return {name.lower(): float(value) for name, value in PRINTED.findall(text)}


def failed_measures(text):
    return [first or second for first, second in FAILED.findall(text)]


def check(text, wanted=()):
    """Raise where a log shows an error or lacks a wanted figure."""
    fatal = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if fatal:
        raise SimulationError(f"ngspice: {fatal[0]}")
    found = values(text)
    failed = set(failed_measures(text))
    missing = [name for name in wanted if name.lower() not in found or name.lower() in failed]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run(deck, folder, name, wanted=(), minutes=30):
    """Write a deck into the folder, run ngspice on one thread, and return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {minutes} minutes on {path}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {name}.log")
    return check(text, wanted)
