import math

from .. import model, noise, search
from . import characterize, common

RAIL = 1.35
LOAD = 10e-6
LOW, HIGH, STEP = -20.0, -4.0, 0.25


def sensitivity(setting):
    setting.iload = LOAD
    code = common.choose_trim(setting)
    runs = []

    # TRANSISTORS
    def holds(pav_dbm):
        setting.pav_dbm = pav_dbm
        found = common.rf_run(setting, code, RAIL, f"sensitivity{len(runs)}")
        runs.append((pav_dbm, found["rail_net"]))
        return found["rail_net"] >= 0

    low, high = search.least_passing(holds, LOW, HIGH, STEP)
    figures = {"pav_dbm": high, "trim_code": code}

    # MODEL
    table = common.consumption(setting, code)
    current = search.interpolate(table, RAIL)
    parameters = characterize.Characterization(setting, RAIL)
    try:
        pump = parameters.pump()
        point = pump.operating_point(RAIL, current)
        predicted = pump.available_at(point)
        without_division = parameters.pump(division=False).least_power(RAIL, current)
        average_drop = parameters.pump(peak=False).least_power(RAIL, current)
        channel = model.channel_resistance(point["overdrive"], point["beta"])
    except model.ModelError as error:
        raise common.BenchError(f"model: {error}") from None
    characterized = {f"model_{name}": value for name, value in parameters.figures().items()}
    figures.update({
        "model_pav_dbm": predicted,
        "model_error_db": abs(predicted - high),
        "model_minus_transistors_db": predicted - high,
        "model_without_division_dbm": without_division,
        "model_average_drop_dbm": average_drop,
        "model_current_ua": 1e6 * current,
        "model_threshold_v": point["threshold"],
        "model_beta_ma_per_v2": 1e3 * point["beta"],
        "model_peak_current_ua": 1e6 * point["peak"],
        "model_input_amplitude_v": point["amplitude"],
        "model_input_resistance_ohm": point["load"].real,
        "model_channel_ohm": channel,
        "model_parasitic_reactance_ohm": 1e15 / (2 * math.pi * common.FREQUENCY * characterized["model_parasitic_ff"]),
        **characterized,
    })

    # NOISE ESTIMATE
    figures.update(noise.reference_noise(setting, code))
    return figures


if __name__ == "__main__":
    common.main(sensitivity)
