import math

from .. import model, search
from . import common
from .burst import LOAD, OUTPUT_CHARGE, STORAGE
from .thresholds import rail_thresholds
from .wake import RAILS


def burst_model(setting):
    setting.iload = LOAD
    code = common.choose_trim(setting)
    v_on, v_off, standby = rail_thresholds(setting, code)
    curve = common.pump_curve(setting, RAILS)
    table = common.consumption(setting, code, low=0.9, high=2.0)
    try:
        found = model.bursts(lambda volts: max(search.interpolate(curve, volts), 0.0), STORAGE, v_on, v_off,
                             standby, search.interpolate(table, v_off) - LOAD, LOAD, OUTPUT_CHARGE)
    except model.ModelError as error:
        raise common.BenchError(f"model: {error}") from None
    figures = {"model_first_on_ms": 1e3 * found["first_s"], "model_charge_ms": 1e3 * found["charge_s"],
            "model_burst_ms": 1e3 * found["burst_s"], "model_period_ms": 1e3 * found["period_s"],
            "model_duty_pct": 100 * found["duty"], "v_on_v": v_on, "v_off_v": v_off,
            "standby_ua": 1e6 * standby, "pump_at_v_on_ua": 1e6 * search.interpolate(curve, v_on),
            "trim_code": code}
    # An infinite time means no bursts or no end to one, which the duty cycle already says.
    return {name: value for name, value in figures.items() if math.isfinite(value)}


if __name__ == "__main__":
    common.main(burst_model)
