from .. import search
from . import common
from .burst import LOAD, model_figures, predicted
from .thresholds import rail_thresholds
from .wake import RAILS


def burst_model(setting):
    setting.iload = LOAD
    code = common.choose_trim(setting)
    v_on, v_off, standby = rail_thresholds(setting, code)
    curve = common.pump_curve(setting, RAILS)
    table = common.consumption(setting, code, low=0.9, high=2.0)
    return {**model_figures(predicted(curve, table, v_on, v_off, standby)),
            "v_on_v": v_on, "v_off_v": v_off, "standby_ua": 1e6 * standby,
            "pump_at_v_on_ua": 1e6 * search.interpolate(curve, v_on), "trim_code": code}


if __name__ == "__main__":
    common.main(burst_model)
