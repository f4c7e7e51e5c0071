from .. import search
from . import common
from .thresholds import rail_thresholds

LOW, HIGH, STEP = -24.0, -10.0, 0.25


def burst_sensitivity(setting):
    setting.iload = 10e-6
    code = common.choose_trim(setting)
    v_on, v_off, standby = rail_thresholds(setting, code)
    runs = []

    # PUMP INTO A RAIL HELD AT V_ON
    def charges(pav_dbm):
        setting.pav_dbm = pav_dbm
        (_, current), = common.pump_curve(setting, [v_on], name=f"pump_at_v_on{len(runs)}_")
        runs.append((pav_dbm, current))
        return current > standby

    low, high = search.least_passing(charges, LOW, HIGH, STEP)
    return {"pav_dbm": high, "v_on_v": v_on, "v_off_v": v_off, "standby_ua": 1e6 * standby,
            "pump_at_v_on_ua": 1e6 * dict(runs)[high], "trim_code": code}


if __name__ == "__main__":
    common.main(burst_sensitivity)
