import math

from . import spice
from .benches import common

# BAND
# Regulator output noise is quoted from 10 Hz to 100 kHz. The loop's unity-gain frequency lies
# inside the band, and the estimate applies the divider's DC gain at every frequency, so it
# reads high above the crossover.
LOW_HZ = 10.0
HIGH_HZ = 100e3
POINTS_PER_DECADE = 20
SPOTS_HZ = {"100hz": 100.0, "1khz": 1e3, "10khz": 10e3}

# The spectrum integrated here and ngspice's own total must agree this closely.
AGREEMENT = 0.02

TOTAL = "onoise_total"
RESISTORS = "r.xdut.xreference."
SPECTRUM = "noise_spectrum.txt"
TOTALS = "noise_totals.txt"


# DECK
def deck(setting, code):
    """A .noise run of the whole front end at the trim rail and load, probed at the reference's output."""
    return "\n".join([
        common.head(setting, "hagrect reference noise"),
        f"vrail VRAIL 0 {common.TRIM_RAIL} ac 1",
        *common.front_end(code, rf="0"),
        "xout VOUT 0 storage_cap",
        common.load_line(common.TRIM_LOAD),
        ".control",
        "op",
        "let divider_gain = v(VOUT) / v(xdut.vref)",
        "let reference_volts = v(xdut.vref)",
        "print divider_gain reference_volts",
        # The last argument asks for each device's integrated contribution in the noise2 plot.
        f"noise v(xdut.vref) vrail dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g} 1",
        "set wr_singlescale", "set wr_vecnames",
        "setplot noise1",
        f"wrdata {SPECTRUM} onoise_spectrum",
        "setplot noise2",
        f"print all > {TOTALS}",
        "echo noise_done = 1",
        ".endc", ".end", ""])


# SPECTRUM
def check_spectrum(rows):
    if len(rows) < 2:
        raise common.BenchError(f"the noise spectrum has {len(rows)} points")
    for (f1, s1), (f2, s2) in zip(rows, rows[1:]):
        if not f2 > f1:
            raise common.BenchError(f"the noise spectrum's frequencies do not rise at {f1:.4g} Hz")
    for f, s in rows:
        if not (math.isfinite(f) and math.isfinite(s) and f > 0 and s >= 0):
            raise common.BenchError(f"the noise spectrum has {s!r} V/sqrt(Hz) at {f!r} Hz")


def segment_power(f1, p1, f2, p2):
    """Integral of a power density that is a straight line in log-log between two points."""
    if p1 == 0 or p2 == 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    ratio = f2 / f1
    slope = math.log(p2 / p1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(ratio)
    return p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def interpolate(f1, s1, f2, s2, frequency):
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (frequency - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(frequency / f1) / math.log(f2 / f1))


def density_at(rows, frequency):
    """Spot density in V/sqrt(Hz), interpolated in log-log."""
    check_spectrum(rows)
    for (f1, s1), (f2, s2) in zip(rows, rows[1:]):
        if f1 <= frequency <= f2:
            return interpolate(f1, s1, f2, s2, frequency)
    raise common.BenchError(f"{frequency:.4g} Hz lies outside the noise spectrum")


def integrated_rms(rows, low, high):
    """RMS noise in V over a band, from (frequency, V/sqrt(Hz)) rows."""
    check_spectrum(rows)
    if not low < high:
        raise common.BenchError(f"the band {low:.4g} to {high:.4g} Hz is empty")
    if low < rows[0][0] * (1 - 1e-9) or high > rows[-1][0] * (1 + 1e-9):
        raise common.BenchError(f"the band {low:.4g} to {high:.4g} Hz leaves the spectrum")
    power = 0.0
    for (f1, s1), (f2, s2) in zip(rows, rows[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop > start:
            power += segment_power(start, interpolate(f1, s1, f2, s2, start) ** 2,
                                   stop, interpolate(f1, s1, f2, s2, stop) ** 2)
    return math.sqrt(power)


# TOTALS
def read_totals(path):
    """Every 'name = value' line that ngspice printed from the noise2 plot."""
    if not path.exists():
        raise common.BenchError(f"ngspice wrote no {path}")
    totals = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split(" = ")
        try:
            if len(words) != 2 or not words[0].strip() or " " in words[0].strip():
                raise ValueError
            totals[words[0].strip().lower()] = float(words[1])
        except ValueError:
            raise common.BenchError(f"an unread line in {path}: {line!r}") from None
    if not totals:
        raise common.BenchError(f"{path} is empty")
    return totals


def devices(totals):
    """Each device's integrated output noise in V, without its generators.

    ngspice names a device's total onoise_total_r.PATH or onoise_total.m.PATH, and each of its
    generators by that name with _thermal or .id after it.
    """
    names = {name for name in totals if name.startswith(TOTAL) and name != TOTAL}
    found = {}
    for name in names:
        parents = {name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]} - {name}
        if not parents & names:
            found[name[len(TOTAL):].lstrip("._")] = totals[name]
    return found


def contributions(totals):
    """The total at VREF in V and the share of its power from the reference's poly resistors."""
    total = totals.get(TOTAL)
    if total is None or not math.isfinite(total) or total <= 0:
        raise common.BenchError(f"the noise run gave no finite total at VREF: {total!r}")
    found = devices(totals)
    resistors = {name: value for name, value in found.items() if name.startswith(RESISTORS)}
    if not resistors:
        raise common.BenchError("the noise run lists no resistor of the reference")
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise common.BenchError(f"the noise of {name} is {value!r}")
    resistor_power = sum(value ** 2 for value in resistors.values())
    if resistor_power <= 0:
        raise common.BenchError("the reference's poly resistors make no noise")
    # The devices' powers add up to the total, so a short or garbled list shows here.
    device_power = sum(value ** 2 for value in found.values())
    if abs(device_power / total ** 2 - 1) > AGREEMENT:
        raise common.BenchError(f"the devices' noise adds up to {math.sqrt(device_power):.4g} V, "
                                f"the total is {total:.4g} V")
    return total, resistor_power / total ** 2


# REFERENCE NOISE
def reference_noise(setting, code):
    """VREF's noise from 10 Hz to 100 kHz and the estimate at VOUT through the divider's DC gain."""
    folder = setting.folder
    for name in (SPECTRUM, TOTALS):
        (folder / name).unlink(missing_ok=True)
    found = spice.run(deck(setting, code), folder, "reference_noise",
                      ["divider_gain", "reference_volts", "noise_done"])
    common.reference_running(found["reference_volts"], "the noise run's operating point")
    gain = found["divider_gain"]
    if not 1 < gain < 3:
        raise common.BenchError(f"the divider's gain VOUT/VREF is {gain:.4g}")

    rows = common.read_pairs(folder / SPECTRUM)
    total, resistor_share = contributions(read_totals(folder / TOTALS))
    vref = integrated_rms(rows, LOW_HZ, HIGH_HZ)
    if abs(vref / total - 1) > AGREEMENT:
        raise common.BenchError(f"the spectrum integrates to {vref:.4g} V, ngspice's total is {total:.4g} V")

    figures = {"noise_vout_estimate_uv_rms": 1e6 * vref * gain,
               "noise_vref_uv_rms": 1e6 * vref,
               "noise_band_low_hz": LOW_HZ,
               "noise_band_high_hz": HIGH_HZ,
               "noise_resistor_share_pct": 100 * resistor_share,
               "divider_gain": gain}
    for label, frequency in SPOTS_HZ.items():
        figures[f"noise_vref_density_{label}_nv"] = 1e9 * density_at(rows, frequency)
    return figures
