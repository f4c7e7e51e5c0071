import math

# A logic level counts as high above half of its own supply, and never below this floor, so that
# a rail or output near zero reads every signal as low.
FLOOR = 0.3


class RecordError(RuntimeError):
    pass


def _finite(*numbers):
    return all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers)


def check_record(rows, columns):
    """Rows of equal width whose first column, the time, rises."""
    if len(rows) < 2:
        raise RecordError(f"the record has {len(rows)} rows")
    for row in rows:
        if len(row) != columns or not _finite(*row):
            raise RecordError(f"a record row is not {columns} finite numbers: {row!r}")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError("the record's times do not rise")


def high(level, supply):
    return supply > FLOOR and level > max(supply / 2, FLOOR)


# BURST RECORD
# Each row is (time, rail, output, ENABLE, PG).
def edges(rows):
    """Times and rails at which ENABLE rises and falls, as two lists of (time, rail)."""
    check_record(rows, 5)
    rises, falls = [], []
    state = high(rows[0][3], rows[0][1])
    for time, rail, _, enable, _ in rows[1:]:
        now = high(enable, rail)
        if now != state:
            (rises if now else falls).append((time, rail))
            state = now
    return rises, falls


def summary(rows):
    """Burst count, periods and output extremes of a burst record.

    A burst is complete when ENABLE has risen and fallen again. The least output while PG is high
    is taken over every row where PG reads high against the output.
    """
    rises, falls = edges(rows)
    complete = []
    for rise in rises:
        later = [fall for fall in falls if fall[0] > rise[0]]
        if later:
            complete.append((rise, later[0]))
    good = [row[2] for row in rows if high(row[4], row[2])]
    figures = {"bursts": len(complete), "vout_max_v": max(row[2] for row in rows),
               "pg_over_vout_v": max(row[4] - row[2] for row in rows)}
    if good:
        figures["pg_vout_min_v"] = min(good)
    if rises:
        figures["first_on_s"] = rises[0][0]
        figures["v_on_v"] = rises[0][1]
    if complete:
        figures["v_off_v"] = complete[0][1][1]
        figures["burst_s"] = complete[0][1][0] - complete[0][0][0]
    if len(rises) > 1:
        figures["period_s"] = rises[1][0] - rises[0][0]
        # ENABLE's edges alternate, so a second rise follows a completed burst.
        figures["duty"] = figures["burst_s"] / figures["period_s"]
    return figures


# RAIL SWEEP
# Each row is (time, rail, ENABLE, rail current), with the rail rising.
def turn_on(rows, window=0.02):
    """Rail at which ENABLE first rises, and the mean rail current over the window of rail below it."""
    check_record(rows, 4)
    if not _finite(window) or window <= 0:
        raise RecordError(f"no window below the turn-on: {window!r}")
    for index, (_, rail, enable, _) in enumerate(rows):
        if high(enable, rail):
            break
    else:
        raise RecordError(f"ENABLE never rises up to a rail of {rows[-1][1]:.4g} V")
    if index == 0:
        raise RecordError("ENABLE is high at the first row")
    v_on = rows[index][1]
    below = [current for _, rail, _, current in rows[:index] if v_on - window <= rail < v_on]
    if not below:
        raise RecordError(f"no row lies within {window:g} V below the turn-on at {v_on:.4g} V")
    return v_on, sum(below) / len(below)


def turn_off(rows):
    """Rail at which ENABLE first falls, on a record that starts with ENABLE high and the rail falling."""
    check_record(rows, 4)
    if not high(rows[0][2], rows[0][1]):
        raise RecordError("ENABLE is low at the first row")
    for _, rail, enable, _ in rows[1:]:
        if not high(enable, rail):
            return rail
    raise RecordError(f"ENABLE never falls down to a rail of {rows[-1][1]:.4g} V")
