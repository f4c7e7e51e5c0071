import math
import re

from .. import model, scan, spice
from . import common

QUALITY = 40
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# APPLICATION MATCH
def application_match(path=None):
    """Series inductance and shunt capacitance of the L-match in the application network's deck."""
    path = path or spice.root() / "benches" / "rf_match.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise common.BenchError(f"no L-match deck: {error}") from None
    values = {}
    for name in ("lmatch", "cmatch"):
        found = re.findall(rf"(?im)^\.param\b.*\b{name}\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnum]?)\b", text)
        if len(found) != 1:
            raise common.BenchError(f"the L-match deck gives {name} {len(found)} times, not once")
        number, suffix = found[0]
        values[name] = float(number) * (1e6 if suffix.lower() == "meg" else SUFFIXES[suffix.lower()])
    return values["lmatch"], values["cmatch"], QUALITY, common.FREQUENCY


# DIODE CURVE
def diode_curve(setting, top=1.5, step=0.005):
    """Forward (volts, amperes) of the multiplier's first diode, from VSS into N1, with the rest unbiased.

    Every other pin sits at N1's voltage, so the other three diodes carry no current.
    """
    table = setting.folder / "diode.txt"
    lines = [common.head(setting, "hagrect multiplier diode curve"),
             "xpump 0 cathode 0 cathode cathode cathode 0 0 cathode cathode multiplier",
             "vcathode cathode 0 0",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vcathode 0 {-top} {-step}",
             f"wrdata {table.name} i(vcathode)", "echo diode_done = 1",
             ".endc", ".end", ""]
    spice.run("\n".join(lines), setting.folder, "diode", ["diode_done"])
    # The sweep's own column is the cathode's voltage, which lies below VSS by the drop.
    curve = [(-volts, amperes) for volts, amperes in common.read_pairs(table)]
    if len(curve) < 20:
        raise common.BenchError(f"the diode sweep gave {len(curve)} points")
    return curve


# PUMPING NODE CAPACITANCES
def pumping_capacitances(setting, rail):
    """(C_c, C_p) at each pumping node, from a small-signal run at the stage voltages of a held rail.

    The node under test is driven and every other pin is held, so the current into the held RF_IN
    is the coupling and the rest of the node's current goes into its parasitic capacitance.
    """
    pumping = [node for node in common.inner_nodes() if node not in common.hold_nodes()]
    levels = common.stage_levels(rail)
    omega = 2 * math.pi * common.FREQUENCY
    lines = [common.head(setting, "hagrect pumping node capacitances"),
             *common.rectifier("rf", "VRAIL"),
             "vrf rf 0 dc 0 ac 0",
             f"vrail VRAIL 0 {rail:.6g}",
             *(f"v{node.lower()} {node} 0 dc {levels[node]:.6g} ac 0" for node in common.inner_nodes()),
             ".control"]
    for node in pumping:
        others = [other for other in pumping if other != node]
        lines += [f"alter v{node.lower()} ac = 1", *(f"alter v{other.lower()} ac = 0" for other in others),
                  f"ac lin 1 {common.FREQUENCY:.6g} {common.FREQUENCY:.6g}",
                  f"let total_{node} = -imag(i(v{node.lower()}))/{omega:.9g}",
                  f"let coupling_{node} = imag(i(vrf))/{omega:.9g}",
                  f"print total_{node} coupling_{node}"]
    lines += [".endc", ".end", ""]
    wanted = [f"{kind}_{node}" for node in pumping for kind in ("total", "coupling")]
    found = spice.run("\n".join(lines), setting.folder, "capacitances", wanted)
    out = {}
    for node in pumping:
        coupling, total = found[f"coupling_{node.lower()}"], found[f"total_{node.lower()}"]
        if not 0 < coupling < total:
            raise common.BenchError(f"{node} reads a coupling of {coupling:.4g} F within {total:.4g} F")
        out[node] = (coupling, total - coupling)
    return out


def input_capacitance(setting, rail):
    """Small-signal capacitance at RF_IN with the hold nodes and the rail held, the pumping nodes free."""
    levels = common.stage_levels(rail)
    omega = 2 * math.pi * common.FREQUENCY
    lines = [common.head(setting, "hagrect multiplier input capacitance"),
             *common.rectifier("RF_IN", "VRAIL"),
             "vrf RF_IN 0 dc 0 ac 1",
             f"vrail VRAIL 0 {rail:.6g}",
             *(f"v{node.lower()} {node} 0 {levels[node]:.6g}" for node in common.hold_nodes()),
             ".control",
             f"ac lin 1 {common.FREQUENCY:.6g} {common.FREQUENCY:.6g}",
             f"let input = -imag(i(vrf))/{omega:.9g}", "print input",
             ".endc", ".end", ""]
    found = spice.run("\n".join(lines), setting.folder, "input", ["input"])
    if not found["input"] > 0:
        raise common.BenchError(f"RF_IN reads a capacitance of {found['input']:.4g} F")
    return found["input"]


def wire_capacitances(setting, nodes):
    """Capacitance of the multiplier's own capacitors on each node, as extraction wrote them, toward
    RF_IN and toward everything else."""
    try:
        found = scan.capacitors(setting.netlist.read_text(), "multiplier")
    except (OSError, scan.ScanError) as error:
        raise common.BenchError(f"no wire capacitance in {setting.netlist}: {error}") from None
    out = {}
    for node in nodes:
        touching = [(a, b, farads) for _, a, b, farads in found if node.lower() in (a, b)]
        out[node] = (sum(farads for a, b, farads in touching if "rf_in" in (a, b)),
                     sum(farads for a, b, farads in touching if "rf_in" not in (a, b)))
    return out


# MODEL AT THIS CORNER
class Characterization:
    """The model's parameters from this corner's block simulations, at the rail they were taken at."""

    def __init__(self, setting, rail):
        self.curve = diode_curve(setting)
        self.capacitances = pumping_capacitances(setting, rail)
        self.input = input_capacitance(setting, rail)
        self.wires = wire_capacitances(setting, self.capacitances)
        self.match = application_match()
        try:
            self.share = sum(model.division(*pair) for pair in self.capacitances.values()) / len(self.capacitances)
        except model.ModelError as error:
            raise common.BenchError(str(error)) from None

    def pump(self, peak=True, division=True):
        """The multiplier's model, or one with an omission of the plain equations."""
        return model.Pump(common.DIODES, self.curve, self.share if division else 1.0, self.input, self.match, peak)

    def figures(self):
        parasitic = max(parasitic for _, parasitic in self.capacitances.values())
        wire = max(elsewhere for _, elsewhere in self.wires.values())
        return {"coupling_share": self.share, "parasitic_ff": 1e15 * parasitic, "parasitic_wire_ff": 1e15 * wire,
                "input_ff": 1e15 * self.input}
