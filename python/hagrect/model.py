import math


class ModelError(RuntimeError):
    pass


def _finite(*numbers):
    return all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers)


def _bisect(function, low, high, count=60):
    """Root of a function that changes sign once between low and high, to a part in 1e9."""
    at_low, at_high = function(low), function(high)
    if not _finite(at_low, at_high) or (at_low > 0) == (at_high > 0):
        raise ModelError(f"no root between {low:.6g} and {high:.6g}")
    for _ in range(count):
        if high - low <= 1e-9 * max(abs(low), abs(high)):
            break
        middle = (low + high) / 2
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# DICKSON OUTPUT
def rail_voltage(diodes, amplitude, drop):
    """V_n = n (V_i - V_d), for n diodes, a pumping amplitude V_i and a diode drop V_d."""
    return diodes * (amplitude - drop)


def division(coupling, parasitic):
    """Share C_c / (C_c + C_p) of the input amplitude that reaches a pumping node."""
    if not _finite(coupling, parasitic) or coupling <= 0 or parasitic < 0:
        raise ModelError(f"capacitances must be finite, the coupling positive: {coupling}, {parasitic}")
    return coupling / (coupling + parasitic)


# DIODE
def diode_drop(current, threshold, beta):
    """V_d = sqrt(2 I / beta) + V_th, for a diode-connected transistor in saturation."""
    if not _finite(current, threshold, beta) or current < 0 or beta <= 0:
        raise ModelError(f"no diode drop for I = {current}, V_th = {threshold}, beta = {beta}")
    return math.sqrt(2 * current / beta) + threshold


def fit_diode(curve, low, high):
    """V_th and beta of V_d = sqrt(2 I / beta) + V_th, fitted to (volts, amperes) points with I in [low, high].

    The drop is a straight line in sqrt(I), with V_th as its intercept and sqrt(2 / beta) as its slope.
    """
    if not _finite(low, high) or not 0 < low < high:
        raise ModelError(f"no current window to fit over: {low}, {high}")
    points = []
    for pair in curve:
        if len(pair) != 2 or not _finite(*pair):
            raise ModelError(f"a diode point is not a pair of finite numbers: {pair!r}")
        volts, amperes = pair
        if low <= amperes <= high:
            points.append((math.sqrt(amperes), volts))
    if len(points) < 4:
        raise ModelError(f"{len(points)} diode points lie between {low:.3g} and {high:.3g} A, too few to fit")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if not slope > 0:
        raise ModelError("the diode's drop does not rise with its current")
    return mean_y - slope * mean_x, 2 / slope ** 2


# PULSE CONDUCTION
# Across each diode the pumping node swings by a about a mean that leaves the diode's peak at V_d.
# The diode conducts only where a cos(theta) - (a - V_d) exceeds V_th, so over a conduction angle
# 2 phi, with cos(phi) = 1 - (V_d - V_th) / a.
def conduction_angle(amplitude, overdrive):
    if not _finite(amplitude, overdrive) or amplitude <= 0 or not 0 <= overdrive <= 2 * amplitude:
        raise ModelError(f"no conduction angle for an amplitude {amplitude} and peak overdrive {overdrive}")
    return math.acos(1 - overdrive / amplitude)


def average_current(amplitude, overdrive, beta):
    """Average over a cycle of (beta / 2)(a cos(theta) - a cos(phi))^2 where the diode conducts."""
    phi = conduction_angle(amplitude, overdrive)
    shape = phi * (1 + 2 * math.cos(phi) ** 2) - 3 * math.sin(phi) * math.cos(phi)
    return beta * amplitude ** 2 * shape / (4 * math.pi)


def peak_current(overdrive, beta):
    return beta * overdrive ** 2 / 2


def peak_overdrive(amplitude, current, beta):
    """Peak overdrive V_d - V_th at which the pulses carry an average current."""
    if not _finite(amplitude, current, beta) or amplitude <= 0 or current <= 0 or beta <= 0:
        raise ModelError(f"no pulse for an amplitude {amplitude}, current {current} and beta {beta}")
    if average_current(amplitude, 2 * amplitude, beta) < current:
        raise ModelError(f"an amplitude of {amplitude:.4g} V cannot carry {current:.4g} A even in full conduction")
    return _bisect(lambda overdrive: average_current(amplitude, overdrive, beta) - current, 0.0, 2 * amplitude)


def pumping_amplitude(rail, diodes, current, threshold, beta, peak=True):
    """Amplitude at the pumping nodes that holds a rail while each diode passes an average current.

    With peak false the drop is taken at the average current, as the plain equations do.
    """
    if not _finite(rail, current) or rail <= 0 or current <= 0 or diodes < 1:
        raise ModelError(f"no amplitude for a rail of {rail} V and {current} A through {diodes} diodes")
    share = rail / diodes
    if not peak:
        return share + diode_drop(current, threshold, beta)

    def shortfall(amplitude):
        return amplitude - threshold - peak_overdrive(amplitude, current, beta) - share

    low = max(share + threshold, 0.0) + 1e-6
    high = low + 1.0
    while shortfall(high) < 0:
        high += 1.0
        if high > 20:
            raise ModelError(f"no amplitude below 20 V holds {rail} V")
    # Near low the pulses would need full conduction, which the shortfall's search reports as an error.
    while True:
        try:
            shortfall(low)
            break
        except ModelError:
            low = (low + high) / 2
    return _bisect(shortfall, low, high)


def channel_resistance(overdrive, beta):
    """R_c = 1/g_m = (V_gs - V_th) / (2 I) at the pulse's peak, which is 1 / (beta (V_gs - V_th))."""
    if not _finite(overdrive, beta) or overdrive <= 0 or beta <= 0:
        raise ModelError(f"no channel resistance for an overdrive {overdrive} and beta {beta}")
    return 1 / (beta * overdrive)


def mean_drop(amplitude, overdrive, threshold, points=400):
    """Diode voltage averaged over a pulse with the current as weight, V_th + <u^3> / <u^2>."""
    phi = conduction_angle(amplitude, overdrive)
    if phi == 0:
        return threshold
    cubes = squares = 0.0
    for k in range(points):
        u = amplitude * (math.cos(phi * (k + 0.5) / points) - math.cos(phi))
        cubes += u ** 3
        squares += u ** 2
    return threshold + cubes / squares


def input_power(rail, current, diodes, drop):
    """Power the pumping nodes take: the rail's share I V_n and each diode's loss I V_d."""
    return current * (rail + diodes * drop)


def input_impedance(amplitude, power, capacitance, frequency):
    """Input impedance as the resistance that takes the power at the amplitude, across the input capacitance."""
    if not _finite(amplitude, power, capacitance) or amplitude <= 0 or power <= 0 or capacitance < 0:
        raise ModelError(f"no input impedance for {amplitude} V, {power} W and {capacitance} F")
    return 1 / (2 * power / amplitude ** 2 + 2j * math.pi * frequency * capacitance)


# MATCH
def source_amplitude(amplitude, load, inductance, capacitance, quality, frequency, source=50.0):
    """Open-circuit source amplitude that gives an amplitude at the load through the L-match.

    The series coil has a resistance omega L / Q, and the shunt capacitor sits across the load.
    """
    if not _finite(amplitude, inductance, capacitance, quality, frequency, source) or quality <= 0:
        raise ModelError("the amplitude and the match must be finite numbers")
    load = complex(load)
    if not _finite(load.real, load.imag) or load.real <= 0:
        raise ModelError(f"the load's resistance is not positive: {load}")
    omega = 2 * math.pi * frequency
    shunted = 1 / (1 / load + 1j * omega * capacitance)
    series = source + omega * inductance / quality + 1j * omega * inductance
    return amplitude * abs(series + shunted) / abs(shunted)


def available_dbm(source_volts, source=50.0):
    """Available power of a source of that open-circuit amplitude, V^2 / (8 R), in dBm."""
    if not _finite(source_volts) or source_volts <= 0:
        raise ModelError(f"no available power for a source amplitude of {source_volts}")
    return 10 * math.log10(source_volts ** 2 / (8 * source) / 1e-3)


def load_amplitude(pav_dbm, load, inductance, capacitance, quality, frequency, source=50.0):
    """Amplitude at the load for an available power, the inverse of source_amplitude."""
    volts = math.sqrt(8 * source * watts(pav_dbm))
    return volts / source_amplitude(1.0, load, inductance, capacitance, quality, frequency, source)


# FRONT END AT ONE CORNER
class Pump:
    """The multiplier behind its L-match at one corner.

    curve is the diode's forward (volts, amperes), share the mean C_c / (C_c + C_p) of the pumping
    nodes, capacitance the multiplier's input capacitance, and match holds the series inductance,
    shunt capacitance, coil quality and frequency. With peak false the diode's drop is taken at the
    average current, and with share 1 the capacitive division is left out, as the plain equations do.
    """

    def __init__(self, diodes, curve, share, capacitance, match, peak=True):
        if not 0 < share <= 1:
            raise ModelError(f"the coupling share {share} lies outside 0 to 1")
        self.diodes, self.curve, self.share = diodes, curve, share
        self.capacitance, self.match, self.peak = capacitance, match, peak

    def operating_point(self, rail, current):
        """Amplitudes, diode fit and input power that hold a rail while the diodes pass a current."""
        # FIT WINDOW
        # V_th and beta are fitted over a factor of three either side of the current that sets the
        # drop, so the window follows the pulse's peak.
        center = 10 * current if self.peak else current
        for _ in range(8):
            threshold, beta = fit_diode(self.curve, center / 3, center * 3)
            pumping = pumping_amplitude(rail, self.diodes, current, threshold, beta, self.peak)
            if self.peak:
                overdrive = peak_overdrive(pumping, current, beta)
                moved, center = center, peak_current(overdrive, beta)
                if abs(center / moved - 1) < 0.01:
                    break
            else:
                overdrive = pumping - rail / self.diodes - threshold
                break
        else:
            raise ModelError(f"the fit window did not settle for {current:.4g} A into {rail} V")
        drop = mean_drop(pumping, overdrive, threshold) if self.peak else threshold + overdrive
        amplitude = pumping / self.share
        power = input_power(rail, current, self.diodes, drop)
        load = input_impedance(amplitude, power, self.capacitance, self.match[3])
        return {"threshold": threshold, "beta": beta, "pumping": pumping, "amplitude": amplitude,
                "overdrive": overdrive, "peak": peak_current(overdrive, beta), "drop": drop,
                "power": power, "load": load}

    def least_power(self, rail, current):
        """Least available power in dBm that holds a rail while the front end draws a current."""
        return self.available_at(self.operating_point(rail, current))

    def available_at(self, point):
        """Available power in dBm that drives the input of an operating point through the match."""
        return available_dbm(source_amplitude(point["amplitude"], point["load"], *self.match))

    def held_current(self, pav_dbm, rail, low=1e-8):
        """Average current into a held rail at an available power, by bisection on the current.

        No current above the available power over the rail is tried, since it would need an
        efficiency above one.
        """
        ceiling = watts(pav_dbm) / rail
        if self.least_power(rail, low) > pav_dbm:
            return 0.0
        if self.least_power(rail, ceiling) < pav_dbm:
            raise ModelError(f"the model holds {rail} V with all of {pav_dbm} dBm, an efficiency of one")
        return _bisect(lambda current: self.least_power(rail, current) - pav_dbm, low, ceiling)

    def rail(self, pav_dbm, consumption, low, high):
        """Rail at which the front end's consumption(rail) takes all that an available power gives.

        Returns None where even the lowest rail would need more power. A rail whose consumption
        takes more than the available power is out of reach without running the model.
        """
        def shortfall(volts):
            if volts * consumption(volts) >= watts(pav_dbm):
                return 1.0
            return self.least_power(volts, consumption(volts)) - pav_dbm

        if shortfall(low) > 0:
            return None
        if shortfall(high) < 0:
            return high
        return _bisect(shortfall, low, high)


def watts(pav_dbm):
    return 1e-3 * 10 ** (pav_dbm / 10)


def efficiency_pct(rail, current, pav_dbm):
    """DC power into the rail against the available power."""
    return 100 * rail * current / watts(pav_dbm)


# BURSTS
# The storage capacitor C charges while the pump's current I_p(V) exceeds the standby current, and
# a burst lasts while the load and the running front end take more than the pump gives:
#   t_charge = integral from V_off to V_on of C dV / (I_p(V) - I_standby)
#   t_burst  = integral from V_off to V_on - dV of C dV / (I_load + I_active - I_p(V))
# where dV = C_out V_out / C is the rail that each turn-on spends charging the output capacitor.
def rail_time(capacitance, net, start, stop, steps=400):
    """Integral of C dV / net(V) from start to stop by the midpoint rule; inf where net(V) is not positive."""
    if not _finite(capacitance, start, stop) or capacitance <= 0 or not stop > start:
        raise ModelError(f"no rail interval to integrate: C = {capacitance}, {start} to {stop} V")
    width = (stop - start) / steps
    total = 0.0
    for k in range(steps):
        current = net(start + (k + 0.5) * width)
        if not _finite(current):
            raise ModelError(f"the net current is not finite near {start + (k + 0.5) * width:.4g} V")
        if current <= 0:
            return math.inf
        total += capacitance * width / current
    return total


def bursts(pump, capacitance, v_on, v_off, standby, active, load, output_charge):
    """First turn-on time, charge and burst times, period and duty cycle of burst operation.

    pump(V) is the pump's current into a rail at V. A pump that cannot pass the standby current
    below V_on gives no bursts (an infinite period), and one that carries the load at V_off keeps
    the regulator on (duty 1).
    """
    if not _finite(v_on, v_off, standby, active, load, output_charge) or not v_on > v_off > 0:
        raise ModelError(f"no burst window for V_on {v_on} and V_off {v_off}")
    if standby < 0 or active < 0 or load < 0 or output_charge < 0:
        raise ModelError("the currents and the output charge must not be negative")
    first = rail_time(capacitance, lambda volts: pump(volts) - standby, 1e-3, v_on)
    charge = rail_time(capacitance, lambda volts: pump(volts) - standby, v_off, v_on)
    if math.isinf(first) or math.isinf(charge):
        return {"first_s": first, "charge_s": charge, "burst_s": 0.0, "period_s": math.inf, "duty": 0.0}
    top = v_on - output_charge / capacitance
    if not top > v_off:
        return {"first_s": first, "charge_s": charge, "burst_s": 0.0, "period_s": charge, "duty": 0.0}
    burst = rail_time(capacitance, lambda volts: load + active - pump(volts), v_off, top)
    if math.isinf(burst):
        return {"first_s": first, "charge_s": 0.0, "burst_s": math.inf, "period_s": math.inf, "duty": 1.0}
    period = charge + burst
    return {"first_s": first, "charge_s": charge, "burst_s": burst, "period_s": period, "duty": burst / period}
