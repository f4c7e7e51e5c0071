from .. import search
from . import common

RAIL = 1.35
LOAD = 10e-6
LOW, HIGH, STEP = -20.0, -4.0, 0.25


def sensitivity(setting):
    setting.iload = LOAD
    code = common.choose_trim(setting)
    runs = []

    def holds(pav_dbm):
        setting.pav_dbm = pav_dbm
        found = common.rf_run(setting, code, RAIL, f"sensitivity{len(runs)}")
        runs.append((pav_dbm, found["rail_net"]))
        return found["rail_net"] >= 0

    low, high = search.least_passing(holds, LOW, HIGH, STEP)
    return {"pav_dbm": high, "trim_code": code}


if __name__ == "__main__":
    common.main(sensitivity)
