from .. import bursts, spice
from . import common

LOW, HIGH = 1.25, 1.75
# The rail first rises to LOW in 1 ms so that the reference runs, then sweeps to HIGH and back at
# 0.1 V/s. The rail stack lags a faster rail at ss_cold, and at this rate V_on and V_off lie within
# 1 mV of the monitor's sweep deck at 0.05 V/s.
SETTLE, SWEEP = 1e-3, 5.0
STEP = 2e-3


def rail_thresholds(setting, code):
    """V_on with the rail current just below it, and V_off, from a slow rail sweep in burst mode."""
    record = setting.folder / "thresholds.txt"
    top = SETTLE + SWEEP
    lines = [common.head(setting, "hagrect burst thresholds"),
             f"vrail VRAIL 0 pwl(0 0 {SETTLE:.6g} {LOW} {top:.6g} {HIGH} {top + SWEEP:.6g} {LOW})",
             *common.front_end(code, rf="0", burst="VRAIL"),
             "xout VOUT 0 storage_cap",
             common.load_line(setting.iload),
             ".save v(VRAIL) v(xdut.enable) i(vrail)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:.6g} {top + SWEEP:.6g} 0 {STEP:.6g} uic",
             f"wrdata {record.name} v(VRAIL) v(xdut.enable) i(vrail)",
             "echo thresholds_done = 1",
             ".endc", ".end", ""]
    spice.run("\n".join(lines), setting.folder, "thresholds", ["thresholds_done"])
    # The source's current is negative while it supplies the rail.
    rows = [(time, rail, enable, -current) for time, rail, enable, current in common.read_rows(record, 4)]
    try:
        v_on, standby = bursts.turn_on([row for row in rows if SETTLE <= row[0] <= top])
        v_off = bursts.turn_off([row for row in rows if row[0] >= top])
    except bursts.RecordError as error:
        raise common.BenchError(str(error)) from None
    return v_on, v_off, standby
