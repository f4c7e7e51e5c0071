import math


class SearchError(RuntimeError):
    pass


def _finite(*numbers):
    return all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers)


def least_passing(test, low, high, step, limit=12):
    """Least x in [low, high], to within step, at which test(x) holds, for a test that holds above a threshold.

    The top of the bracket is tried first, since a bisection below a failing top would report a figure
    that no run showed. Returns (low, high): test fails at or below low, holds at high.
    """
    if not _finite(low, high, step) or not high > low or not step > 0:
        raise SearchError(f"no bracket to bisect: low {low}, high {high}, step {step}")
    if not test(high):
        raise SearchError(f"the test fails at the top of its bracket, {high:g}")
    runs = 1
    while high - low > step:
        if runs >= limit:
            raise SearchError(f"no result to within {step:g} after {runs} runs")
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
        runs += 1
    return low, high


def nearest_code(outputs, target):
    """The trim code whose output lies nearest the target; a tie goes to the lower code."""
    if not outputs:
        raise SearchError("no trim outputs to choose from")
    for code, value in outputs.items():
        if not isinstance(code, int) or code < 0 or not _finite(value):
            raise SearchError(f"trim code {code!r} has no usable output {value!r}")
    return min(sorted(outputs), key=lambda code: abs(outputs[code] - target))


def crossing(points, supply):
    """First rail voltage at which a supply line meets a rising consumption curve.

    points holds (rail voltage, consumption current) in rising voltage order; supply(v) is the current
    offered at v. Between table points both are taken as straight.
    """
    if len(points) < 2:
        raise SearchError("a consumption curve needs two points at least")
    voltages = [v for v, _ in points]
    if not all(_finite(v, i) for v, i in points) or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise SearchError("the consumption curve is not a rising list of finite points")
    margins = [supply(v) - i for v, i in points]
    if not all(_finite(m) for m in margins):
        raise SearchError("the supply is not finite on the curve")
    if margins[0] < 0:
        return voltages[0]
    for (v0, m0), (v1, m1) in zip(zip(voltages, margins), zip(voltages[1:], margins[1:])):
        if m0 >= 0 > m1:
            return v0 + (v1 - v0) * m0 / (m0 - m1)
    raise SearchError(f"the supply exceeds the consumption up to {voltages[-1]:g} V")


def line_through(first, second):
    """The straight line through two (x, y) points, as a function."""
    (x0, y0), (x1, y1) = first, second
    if not _finite(x0, y0, x1, y1) or x0 == x1:
        raise SearchError("two distinct finite points are needed for a line")
    slope = (y1 - y0) / (x1 - x0)
    return lambda x: y0 + slope * (x - x0)


def interpolate(points, x):
    """Straight-line value of a rising table of (x, y) points at x, held flat beyond its ends."""
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise SearchError("a table to interpolate needs two or more points in rising order")
    if not _finite(x):
        raise SearchError(f"cannot interpolate at {x!r}")
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def next_rail(history, model_slope, low, high, largest_step=0.05):
    """Rail voltage for the next RF run, from the (rail, net current) pairs of the runs so far.

    The last two runs give a secant where they differ and their net current falls as the rail rises;
    otherwise the slope of the DC model is taken. The step is held to largest_step and the result to
    [low, high].
    """
    if not history:
        raise SearchError("no RF run to step from")
    if not all(len(pair) == 2 and _finite(*pair) for pair in history):
        raise SearchError(f"an RF run has no usable rail or net current: {history!r}")
    if not _finite(model_slope, low, high, largest_step) or not high > low or not largest_step > 0:
        raise SearchError(f"no usable bounds or model slope: {model_slope}, {low}, {high}, {largest_step}")
    rail, net = history[-1]
    slope = model_slope
    if len(history) > 1:
        before, net_before = history[-2]
        if rail != before:
            secant = (net - net_before) / (rail - before)
            if secant < 0:
                slope = secant
    if not slope < 0:
        raise SearchError(f"the rail's net current does not fall as the rail rises near {rail:.4g} V")
    step = max(-largest_step, min(largest_step, -net / slope))
    return min(max(rail + step, low), high)
