import math
import os
import sys
from pathlib import Path

from .. import search, spice, steady

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
STEPS_PER_PERIOD = 50
TARGET = 1.20
TRIM_RAIL = 1.40
TRIM_LOAD = 5e-6
TRIM_TEMP = 27
CODES = range(16)


class BenchError(RuntimeError):
    pass


class Setting:
    """The corner, sample and row parameters that signoff hands a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment

        def number(name, default=None):
            text = environment.get(f"SIGNOFF_{name}", "")
            if text == "":
                if default is None:
                    raise BenchError(f"SIGNOFF_{name} is not set")
                return default
            try:
                return float(text)
            except ValueError:
                raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from None

        for name in ("HEADER", "NETLIST", "DIR"):
            if not environment.get(f"SIGNOFF_{name}"):
                raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.vdd = number("VDD")
        self.temp = number("TEMP")
        self.seed = environment.get("SIGNOFF_SEED", "")
        self.pav_dbm = number("PAV_DBM", 0.0)
        self.iload = number("ILOAD", 0.0)
        if self.iload < 0:
            raise BenchError(f"the load current is negative: {self.iload}")
        self.number = number


def available_power(pav_dbm):
    return 1e-3 * 10 ** (pav_dbm / 10)


def load_line(iload):
    return f"rload VOUT 0 {TARGET / iload:.6g}" if iload > 0 else "* no load"


def trim_nodes(code):
    if code not in CODES:
        raise BenchError(f"trim code {code} is outside 0 to 15")
    return " ".join("VRAIL" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))


def dut(code, rf="RF_IN", enable="VRAIL", burst="0"):
    """The nodes of the front end's pins in a bench, with the trim pins tied to the rail or ground."""
    return [rf, "VRAIL", "VOUT", enable, burst, "PG", *trim_nodes(code).split(), "0"]


# PG drives the tag's controller, whose input every bench stands in for with 100 fF.
PG_LOAD = "cpg PG 0 100f"


def front_end(code, **pins):
    """The front end's instance and the load on PG."""
    return ["xdut " + " ".join(dut(code, **pins)) + " hagrect", PG_LOAD]


def storage(iload):
    """The rail's and the output's external capacitors, each behind an ammeter, and the load."""
    return ["vrail_probe VRAIL rail_cap 0", "xrail rail_cap 0 storage_cap",
            "vout_probe VOUT out_cap 0", "xout out_cap 0 storage_cap",
            load_line(iload)]


def head(setting, title):
    root = spice.root()
    return "\n".join([
        f"* {title}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f'.include "{root}/spice/hagrect.spice"',
        f'.include "{root}/benches/rf_match.spice"',
        f'.include "{root}/benches/application.spice"',
    ])


def nominal_at_trim_temperature():
    """Lines after the header that take the trim search to 27 C and switch mismatch off."""
    return f".temp {TRIM_TEMP}\n.param mc_mm_switch=0"


# MULTIPLIER
# Two diodes a stage. The inner nodes are N1 to N(DIODES - 1), the even ones hold nodes, and
# VRAIL is the last node.
DIODES = 4


def inner_nodes():
    return [f"N{k}" for k in range(1, DIODES)]


def hold_nodes():
    return [f"N{k}" for k in range(2, DIODES, 2)]


def rectifier(rf, rail):
    """Instance lines of the multiplier and its wells leaf, wired as in the front end's top level.

    D1's p-well and deep n-well are tied to VSS, each other deep n-well port to its hold node, and
    the last one to the rail.
    """
    inner, hold = " ".join(inner_nodes()), " ".join(hold_nodes())
    return [f"xpump {rf} {rail} 0 {inner} 0 0 {hold} {rail} multiplier",
            f"xwells {inner} 0 0 {hold} {rail} 0 wells"]


def stage_levels(rail):
    """Each inner node's share of the rail, by node."""
    return {node: rail * k / DIODES for k, node in enumerate(inner_nodes(), 1)}


def stage_voltages(rail):
    """An .ic line that starts each inner node at its share of the rail."""
    return ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in stage_levels(rail).items())


# TRIM SEARCH
def choose_trim(setting):
    """Trim code at 27 C, no mismatch, rail 1.40 V and 5 uA, from one operating point per code."""
    lines = [head(setting, "hagrect trim search"), nominal_at_trim_temperature(),
             f"vrail VRAIL 0 {TRIM_RAIL}",
             "xdut 0 VRAIL VOUT VRAIL 0 PG TRIM3 TRIM2 TRIM1 TRIM0 0 hagrect", PG_LOAD,
             *(f"vtrim{bit} TRIM{bit} 0 0" for bit in range(4)),
             load_line(TRIM_LOAD),
             ".control"]
    for code in CODES:
        lines += [f"alter vtrim{bit} dc={TRIM_RAIL if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let code{code} = v(VOUT)", f"let reference{code} = v(xdut.vref)", f"print code{code} reference{code}"]
    lines += [".endc", ".end", ""]
    wanted = [f"code{code}" for code in CODES] + [f"reference{code}" for code in CODES]
    found = spice.run("\n".join(lines), setting.folder, "trim", wanted)
    for code in CODES:
        reference_running(found[f"reference{code}"], f"trim code {code}")
    return search.nearest_code({code: found[f"code{code}"] for code in CODES}, TARGET)


def reference_running(volts, where):
    if not 0.45 < volts < 0.9:
        raise BenchError(f"the reference is not running at {where}: VREF = {volts:.4g} V")


# RAIL EQUILIBRIUM
def pump_curve(setting, rails, cycles=150, window=50, name="pump_curve"):
    """Average pump current into a held rail at each of the given voltages, as (rail, current) pairs.

    Each rail is its own run, with the inner nodes started at their ideal stage voltages. A rail
    altered within one run would start from the multiplier's leakage-divided point instead.
    """
    stop, start = cycles * PERIOD, (cycles - window) * PERIOD
    curve = []
    for index, rail in enumerate(rails):
        lines = [head(setting, "hagrect pump curve"),
                 f"xsource RF_IN 0 rf_match pav_dbm={setting.pav_dbm}",
                 *rectifier("RF_IN", "VRAIL"),
                 f"vhold VRAIL 0 {rail}",
                 stage_voltages(rail),
                 f".tran {PERIOD / STEPS_PER_PERIOD:.6g} {stop:.6g}",
                 f".meas tran pump avg i(vhold) from={start:.6g} to={stop:.6g}",
                 ".end", ""]
        found = spice.run("\n".join(lines), setting.folder, f"{name}{index}", ["pump"])
        # The pump's current enters the held source at its positive node, so it reads positive.
        curve.append((rail, found["pump"]))
    return curve


def pump_line(setting, rails=(1.40, 1.90)):
    """Pump current at two held rails, as a straight line in the rail voltage."""
    first, second = pump_curve(setting, rails)
    return search.line_through(first, second)


def consumption(setting, code, low=0.6, high=2.4, step=0.02):
    """DC current that the whole front end and its load take from the rail, with RF off."""
    table = setting.folder / "consumption.txt"
    lines = [head(setting, "hagrect consumption"),
             f"vrail VRAIL 0 {high}",
             *front_end(code, rf="0"),
             load_line(setting.iload),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vrail {high} {low} {-step}",
             f"wrdata {table.name} -i(vrail)", "echo consumption_done = 1",
             ".endc", ".end", ""]
    # The sweep runs downward so that each point starts from a running reference.
    spice.run("\n".join(lines), setting.folder, "consumption", ["consumption_done"])
    rows = sorted(read_pairs(table))
    if len(rows) < 10:
        raise BenchError(f"the consumption sweep gave {len(rows)} points")
    return rows


def read_pairs(table):
    """The (x, y) rows of a two-column table that wrdata wrote with its vector names on the first line."""
    return read_rows(table, 2)


def read_rows(table, columns):
    """The rows of a table of so many columns that wrdata wrote with its vector names on the first line."""
    if not table.exists():
        raise BenchError(f"ngspice wrote no {table}")
    rows = []
    for line in table.read_text().split("\n")[1:]:
        if line.strip():
            words = line.split()
            try:
                if len(words) != columns:
                    raise ValueError
                rows.append(tuple(float(word) for word in words))
            except ValueError:
                raise BenchError(f"an unread line in {table}: {line!r}") from None
    return rows


# RF RUN
def rf_deck(setting, code, rail, title, cycles=300, window=100, saves=(), control=()):
    stop, start = cycles * PERIOD, (cycles - window) * PERIOD
    lines = [head(setting, title),
             f"xsource RF_IN 0 rf_match pav_dbm={setting.pav_dbm}",
             *front_end(code),
             *storage(setting.iload),
             f".ic v(VRAIL)={rail:.6g}",
             f".tran {PERIOD / STEPS_PER_PERIOD:.6g} {stop:.6g}",
             ".save v(VRAIL) v(VOUT) i(vrail_probe) i(vout_probe) v(xdut.vref) " + " ".join(saves),
             f".meas tran rail_net avg i(vrail_probe) from={start:.6g} to={stop:.6g}",
             f".meas tran out_net avg i(vout_probe) from={start:.6g} to={stop:.6g}",
             f".meas tran vout_mean avg v(VOUT) from={start:.6g} to={stop:.6g}",
             f".meas tran vout_high max v(VOUT) from={start:.6g} to={stop:.6g}",
             f".meas tran vout_low min v(VOUT) from={start:.6g} to={stop:.6g}",
             f".meas tran rail_mean avg v(VRAIL) from={start:.6g} to={stop:.6g}",
             ".meas tran reference_start find v(xdut.vref) at=0"]
    if control:
        lines += [".control", *control, ".endc"]
    return "\n".join(lines + [".end", ""])


RF_FIGURES = ["rail_net", "out_net", "vout_mean", "vout_high", "vout_low", "rail_mean", "reference_start"]


def rf_run(setting, code, rail, name, **options):
    found = spice.run(rf_deck(setting, code, rail, f"hagrect {name}", **options), setting.folder, name, RF_FIGURES)
    reference_running(found["reference_start"], f"the operating point with the rail at {rail:.4g} V")
    return found


def output_error_pct(found):
    """DC deviation of VOUT from 1.20 V plus its peak ripple, in % of 1.20 V."""
    mean = found["vout_mean"]
    ripple = max(found["vout_high"] - mean, mean - found["vout_low"])
    if ripple < 0:
        raise BenchError("VOUT's peak lies below its mean")
    return 100 * (abs(mean - TARGET) + ripple) / TARGET


def main(body):
    """Run a bench body and turn its failures into a message and a non-zero exit."""
    try:
        for name, value in body(Setting()).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, spice.SimulationError, search.SearchError, steady.NotSteady) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
