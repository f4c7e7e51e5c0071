import math

from .. import match, scan, search, spice
from . import common

RAIL = 1.35
# The 10 uA load and about 1 uA that the rest of the front end draws at the sensitivity point.
DEMAND = 11e-6
QUALITY = 40
LOW, HIGH, STEP = 0.3, 2.0, 0.002
CYCLES, WINDOW = 300, 100


def drive_deck(setting, amplitude, table):
    stop, start = CYCLES * common.PERIOD, (CYCLES - WINDOW) * common.PERIOD
    step = common.PERIOD / common.STEPS_PER_PERIOD
    return "\n".join([
        common.head(setting, "hagrect multiplier driven at its input"),
        f"vdrive drive 0 dc 0 sin(0 {amplitude:.6g} {common.FREQUENCY:.6g})",
        "vinput drive RF_IN 0",
        *common.rectifier("RF_IN", "VRAIL"),
        f"vhold VRAIL 0 {RAIL}",
        common.stage_voltages(RAIL),
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".save v(RF_IN) i(vinput) i(vhold)",
        f".meas tran pump avg i(vhold) from={start:.6g} to={stop:.6g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {table} v(RF_IN) i(vinput)", ".endc",
        ".end", ""])


def input_match(setting):
    runs = {}

    def delivers(amplitude):
        table = f"drive{len(runs)}.txt"
        found = spice.run(drive_deck(setting, amplitude, table), setting.folder, f"drive{len(runs)}", ["pump"])
        runs[amplitude] = table
        return found["pump"] >= DEMAND

    low, high = search.least_passing(delivers, LOW, HIGH, STEP)
    start = (CYCLES - WINDOW) * common.PERIOD
    waves = read_waves(setting.folder / runs[high])
    times, volts, amperes = waves["time"], waves["v(rf_in)"], waves["i(vinput)"]
    try:
        load = match.impedance(times, volts, amperes, common.FREQUENCY, start)
        inductance, capacitance = match.l_match(load, common.FREQUENCY, QUALITY)
        power = 0.5 * abs(match.fundamental(times, amperes, common.FREQUENCY, start)) ** 2 * load.real
        available = power / match.delivered_share(inductance, common.FREQUENCY, QUALITY)
    except match.MatchError as error:
        raise common.BenchError(str(error)) from None
    return {"amplitude_v": high, "resistance_ohm": load.real, "reactance_ohm": load.imag,
            "input_uw": 1e6 * power, "lmatch_nh": 1e9 * inductance, "cmatch_ff": 1e15 * capacitance,
            "available_dbm": 10 * math.log10(available / 1e-3)}


def read_waves(path):
    """The columns of a wrdata table with its vector names on the first line, by lower-case name."""
    try:
        columns = scan.read_columns(path)
    except scan.ScanError as error:
        raise common.BenchError(str(error)) from None
    if len(next(iter(columns.values()))) < 2:
        raise common.BenchError(f"the table {path} holds no samples")
    return columns


if __name__ == "__main__":
    common.main(input_match)
