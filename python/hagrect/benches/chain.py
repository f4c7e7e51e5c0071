from .. import search, steady
from . import common

RUNS = 6
DELTA = 0.01


def chain(setting):
    code = common.choose_trim(setting)
    pump = common.pump_line(setting)
    table = common.consumption(setting, code)
    rail = search.crossing(table, pump)

    history = []
    for run in range(RUNS):
        found = common.rf_run(setting, code, rail, f"chain{run}")
        draw = search.interpolate(table, rail)
        if steady.steady(found["rail_net"], draw, found["out_net"], setting.iload):
            return {"vout_error_pct": common.output_error_pct(found), "trim_code": code,
                    "rail_v": found["rail_mean"], "vout_v": found["vout_mean"]}

        # SECANT STEP ON THE RAIL'S NET CURRENT
        # The step is taken on the starting rail. Near the clamp's knee the rail moves several mV
        # within one run, so its mean follows from the start and is no independent variable.
        history.append((rail, found["rail_net"]))
        model_slope = (pump(rail + DELTA) - pump(rail - DELTA)
                       - search.interpolate(table, rail + DELTA) + search.interpolate(table, rail - DELTA)) / (2 * DELTA)
        rail = search.next_rail(history, model_slope, table[0][0], table[-1][0])
    raise steady.NotSteady(f"the rail is not steady after {RUNS} RF runs, net current {found['rail_net']:.3g} A")


if __name__ == "__main__":
    common.main(chain)
