from .. import model, search
from . import characterize, common

RAIL = 1.35
HELD_RAIL = 1.40
# The consumption is swept from well below the reference's start, so that a weak input still finds its rail.
LOWEST_RAIL = 0.1


def model_curve(setting):
    code = common.choose_trim(setting)
    table = common.consumption(setting, code, low=LOWEST_RAIL)
    parameters = characterize.Characterization(setting, RAIL)
    low, high = table[0][0], table[-1][0]
    try:
        pump = parameters.pump()
        rail = pump.rail(setting.pav_dbm, lambda volts: search.interpolate(table, volts), low, high)
        held = pump.held_current(setting.pav_dbm, HELD_RAIL)
    except model.ModelError as error:
        raise common.BenchError(f"model: {error}") from None
    if rail is None:
        raise common.BenchError(f"model: {setting.pav_dbm:g} dBm cannot hold the rail even at {low:g} V")
    figures = {"rail_v": rail, "rail_current_ua": 1e6 * search.interpolate(table, rail),
               "efficiency_pct": model.efficiency_pct(HELD_RAIL, held, setting.pav_dbm),
               "held_current_ua": 1e6 * held, "trim_code": code}
    return figures


if __name__ == "__main__":
    common.main(model_curve)
