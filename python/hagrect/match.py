import cmath
import math


class MatchError(RuntimeError):
    pass


def _finite(*numbers):
    return all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers)


def fundamental(times, samples, frequency, start):
    """Complex amplitude of the frequency in a sampled wave, over the whole periods from start on.

    A wave a cos(wt + phi) gives a e^(j phi). The samples may be unevenly spaced; the integral is
    taken by the trapezoidal rule.
    """
    if len(times) != len(samples) or len(times) < 2:
        raise MatchError("times and samples must be equal lists of two or more values")
    if not _finite(frequency, start, *times, *samples) or not frequency > 0:
        raise MatchError("a time, sample or the frequency is not a finite number")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MatchError("the times do not rise")
    periods = math.floor((times[-1] - start) * frequency + 1e-6)
    if periods < 1 or start < times[0]:
        raise MatchError(f"no whole period between {start:g} s and {times[-1]:g} s")
    stop = start + periods / frequency
    omega = 2 * math.pi * frequency

    def value(t, index):
        t0, t1 = times[index], times[index + 1]
        return samples[index] + (samples[index + 1] - samples[index]) * (t - t0) / (t1 - t0)

    total = 0j
    for index in range(len(times) - 1):
        t0, t1 = max(times[index], start), min(times[index + 1], stop)
        if t1 <= t0:
            continue
        y0, y1 = value(t0, index), value(t1, index)
        total += (y0 * cmath.exp(-1j * omega * t0) + y1 * cmath.exp(-1j * omega * t1)) * (t1 - t0) / 2
    return 2 * total / (stop - start)


def impedance(times, volts, amperes, frequency, start):
    """Large-signal impedance at the fundamental, from a port's voltage and the current into it."""
    current = fundamental(times, amperes, frequency, start)
    if abs(current) == 0:
        raise MatchError("the port draws no current at the fundamental")
    return fundamental(times, volts, frequency, start) / current


def l_match(load, frequency, quality, source=50.0):
    """Series inductor and shunt capacitor that match a load to the source.

    The capacitor sits across the load and the inductor, with a series resistance for its quality
    factor, between the source and the load. Returns (inductance in H, capacitance in F).
    """
    if not isinstance(load, complex) and not _finite(load):
        raise MatchError(f"the load is not a number: {load!r}")
    load = complex(load)
    if not _finite(load.real, load.imag, frequency, quality, source) or frequency <= 0 or quality <= 0 or source <= 0:
        raise MatchError("the load, frequency, quality factor and source must be finite and positive")
    if load.real <= 0:
        raise MatchError(f"the load's resistance is not positive: {load}")
    admittance = 1 / load
    conductance, susceptance = admittance.real, admittance.imag
    if conductance >= 1 / source:
        raise MatchError(f"the load's parallel resistance {1 / conductance:.4g} Ohm is below the source's")
    omega = 2 * math.pi * frequency

    # TOTAL SUSCEPTANCE
    # With the capacitor in place the load is G + jX, and its series form must have a resistance of
    # the source less the coil's loss, and a reactance that the coil cancels.
    a = source
    b = -1 / quality
    c = source * conductance ** 2 - conductance
    total = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    capacitance = (total - susceptance) / omega
    if capacitance < 0:
        raise MatchError(f"the load needs {-capacitance:.4g} F less shunt capacitance than it has")
    inductance = total / (omega * (conductance ** 2 + total ** 2))
    return inductance, capacitance


def input_network(inductance, capacitance, frequency, quality, load):
    """Impedance that the source sees through the match into the load."""
    omega = 2 * math.pi * frequency
    shunted = 1 / (1 / complex(load) + 1j * omega * capacitance)
    return shunted + omega * inductance / quality + 1j * omega * inductance


def delivered_share(inductance, frequency, quality, source=50.0):
    """Share of the power entering a matched network that reaches the load, the rest lost in the coil."""
    loss = 2 * math.pi * frequency * inductance / quality
    if not _finite(loss) or not 0 <= loss < source:
        raise MatchError(f"the coil's loss of {loss:.4g} Ohm leaves nothing for the load")
    return (source - loss) / source
