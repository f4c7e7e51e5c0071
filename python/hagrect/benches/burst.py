import math

from .. import bursts, model, search, spice
from . import common
from .wake import RAILS, pump_source

STORAGE = 1e-6
LOAD = 10e-6
OUTPUT_CHARGE = 10e-9 * common.TARGET
# Design values that size the run, which lasts about half a period past the second burst's end.
PLANNED_ON, PLANNED_OFF, PLANNED_STANDBY = 1.50, 1.32, 0.4e-6
LONGEST = 4.0
STEP = 20e-6
STANDBY_WINDOW = 0.05


def controller_load():
    """The tag's controller as 10 uA from VOUT while PG reads high against VOUT, switched smoothly."""
    return (f"bload VOUT 0 i = {LOAD:g} * 0.5 * (1 + tanh((v(PG) - max(0.5 * v(VOUT), {bursts.FLOOR:g})) / 0.02))")


def pump_at(curve, volts):
    """The pump's measured current into a rail at volts, never negative."""
    return max(search.interpolate(curve, volts), 0.0)


def predicted(curve, table, v_on, v_off, standby):
    """The burst model on the pump's curve, with the running front end's current at V_off taken from
    the consumption table at a 10 uA load."""
    try:
        return model.bursts(lambda volts: pump_at(curve, volts), STORAGE, v_on, v_off, standby,
                            search.interpolate(table, v_off) - LOAD, LOAD, OUTPUT_CHARGE)
    except model.ModelError as error:
        raise common.BenchError(f"model: {error}") from None


def model_figures(found):
    """The model's times in ms and duty cycle in %, leaving out an infinite time, which the duty
    cycle already explains."""
    figures = {"model_first_on_ms": 1e3 * found["first_s"], "model_charge_ms": 1e3 * found["charge_s"],
               "model_burst_ms": 1e3 * found["burst_s"], "model_period_ms": 1e3 * found["period_s"],
               "model_duty_pct": 100 * found["duty"]}
    return {name: value for name, value in figures.items() if math.isfinite(value)}


def burst(setting):
    setting.iload = LOAD
    code = common.choose_trim(setting)
    curve = common.pump_curve(setting, RAILS)
    table = common.consumption(setting, code, low=0.9, high=2.0)

    # RUN LENGTH
    planned = predicted(curve, table, PLANNED_ON, PLANNED_OFF, PLANNED_STANDBY)
    stop = min(LONGEST, planned["first_s"] + 2.5 * planned["period_s"])
    if not math.isfinite(stop):
        stop = LONGEST

    record = setting.folder / "burst.txt"
    lines = [common.head(setting, "hagrect bursts on the pump's current"),
             pump_source(curve),
             *common.front_end(code, rf="0", burst="VRAIL"),
             "vrail_probe VRAIL rail_cap 0", "xrail rail_cap 0 burst_storage",
             "vout_probe VOUT out_cap 0", "xout out_cap 0 storage_cap",
             controller_load(),
             ".save v(VRAIL) v(VOUT) v(xdut.enable) v(PG) i(vrail_probe)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g} uic",
             f"wrdata {record.name} v(VRAIL) v(VOUT) v(xdut.enable) v(PG) i(vrail_probe)",
             "echo burst_done = 1",
             ".endc", ".end", ""]
    # uic starts every capacitor empty, as a tag placed in the field.
    spice.run("\n".join(lines), setting.folder, "burst", ["burst_done"])
    rows = common.read_rows(record, 6)
    try:
        found = bursts.summary([row[:5] for row in rows])
    except bursts.RecordError as error:
        raise common.BenchError(str(error)) from None
    figures = {"bursts": found["bursts"], "vout_max_v": found["vout_max_v"],
               "pg_over_vout_v": found["pg_over_vout_v"], "trim_code": code,
               "run_s": stop}
    if "pg_vout_min_v" in found:
        figures["pg_vout_min_v"] = found["pg_vout_min_v"]
    if "v_on_v" not in found or "v_off_v" not in found:
        return figures
    figures.update({"v_on_v": found["v_on_v"], "v_off_v": found["v_off_v"],
                    "first_on_ms": 1e3 * found["first_on_s"], "burst_ms": 1e3 * found["burst_s"]})

    # STANDBY BEFORE THE FIRST TURN-ON
    # The front end takes what the pump gives less what charges the storage capacitor.
    window = [pump_at(curve, rail) - into_storage for time, rail, _, _, _, into_storage in rows
              if time < found["first_on_s"] and found["v_on_v"] - STANDBY_WINDOW <= rail]
    if not window:
        raise common.BenchError("no record lies just below the first turn-on")
    standby = sum(window) / len(window)
    figures["standby_ua"] = 1e6 * standby

    # MODEL
    figures.update(model_figures(predicted(curve, table, found["v_on_v"], found["v_off_v"], standby)))
    if "period_s" in found:
        figures.update({"period_ms": 1e3 * found["period_s"], "duty_pct": 100 * found["duty"]})
    return figures


if __name__ == "__main__":
    common.main(burst)
