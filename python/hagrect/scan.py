import itertools
import math
import re

KIT_DEVICE = re.compile(r"(?i)^sky130_fd_pr__\w+$")
GROUND = {"0", "gnd"}


class ScanError(RuntimeError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[;$].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ScanError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    # Quoted and braced expressions may hold spaces, so they become one word before splitting.
    return [re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "expression", line)) for line in lines]


def subcircuits(text):
    """Every .subckt of a netlist as name: (ports, elements), an element being (name, nodes, model)."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ScanError(f"a .subckt inside another, or with no name: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise ScanError(f".ends with no .subckt: {line!r}")
            current = None
        elif current is not None and head[0] in "xmcrdl":
            plain = [word for word in words if "=" not in word]
            if len(plain) < 3:
                raise ScanError(f"an element with too few nodes: {line!r}")
            if head[0] in "xm":
                found[current][1].append((words[0].lower(), [n.lower() for n in plain[1:-1]], plain[-1].lower()))
            else:
                found[current][1].append((words[0].lower(), [n.lower() for n in plain[1:3]], ""))
    if current is not None:
        raise ScanError(f"the .subckt {current} has no .ends")
    return found


def _kit_devices(text, top, instance, ports):
    """The kit devices under one instance of top, each as (path, node paths, local node names, model)."""
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise ScanError(f"the netlist has no .subckt {top}")
    out = []

    def walk(name, path, mapping, depth):
        if depth > 20:
            raise ScanError(f"the hierarchy under {top} is deeper than 20 levels, or holds itself")
        for element, nodes, model in circuits[name][1]:
            here = [mapping.get(node, node if node in GROUND else f"{path}.{node}") for node in nodes]
            if KIT_DEVICE.match(model):
                out.append((f"{path}.{element}", here, nodes, model))
            elif model in circuits:
                inner = circuits[model][0]
                if len(inner) != len(nodes):
                    raise ScanError(f"{path}.{element} gives {len(nodes)} nodes to {model}, which has {len(inner)} ports")
                walk(model, f"{path}.{element}", dict(zip(inner, here)), depth + 1)
            elif model:
                raise ScanError(f"{path}.{element} uses {model}, which the netlist does not define")

    outer = circuits[top.lower()][0]
    if len(outer) != len(ports):
        raise ScanError(f"{instance} gives {len(ports)} nodes to {top}, which has {len(outer)} ports")
    walk(top.lower(), instance.lower(), dict(zip(outer, [port.lower() for port in ports])), 0)
    if not out:
        raise ScanError(f"no kit device under {instance}")
    return out


def devices(text, top, instance, ports):
    """The kit devices under one instance of top, each as (path, [node paths]).

    ports are the nodes that the instance's ports meet in the bench, in the subcircuit's port order.
    """
    return [(path, here) for path, here, _, _ in _kit_devices(text, top, instance, ports)]


def substrate_diffusions(text, top, instance, ports):
    """The diffusions that sit in the substrate, as (device path, node path).

    A body is the substrate where the device's own subcircuit calls it VSS or ground. A device in an
    isolated p-well has that well as a port of its own, so it is left out even where the port is tied
    to VSS above. Every n-well of a PMOS and the cathode of every junction whose anode is the
    substrate count too.
    """
    substrate = GROUND | {"vss"}
    out = []
    for path, here, local, model in _kit_devices(text, top, instance, ports):
        if "fet" in model:
            if len(local) != 4:
                raise ScanError(f"{path} is a MOS with {len(local)} nodes")
            if "pfet" in model:
                out.append((path, here[3]))
            elif local[3] in substrate:
                out += [(path, here[0]), (path, here[2])]
        elif "diode" in model:
            if len(local) != 2:
                raise ScanError(f"{path} is a diode with {len(local)} nodes")
            if local[0] in substrate:
                out.append((path, here[1]))
    return [(path, node) for path, node in out if node not in GROUND]


def forward_bias(diffusions, waves):
    """The largest forward bias of any substrate diffusion over the window, as (volts, device, node).

    The substrate is ground, so a diffusion is forward-biased by the amount it falls below zero.
    """
    worst = None
    for path, node in diffusions:
        if node not in waves:
            raise ScanError(f"no samples of {node} for {path}")
        samples = waves[node]
        if not samples or not all(math.isfinite(v) for v in samples):
            raise ScanError(f"the samples of {node} are empty or not finite")
        volts = -min(samples)
        if worst is None or volts > worst[0]:
            worst = (volts, path, node)
    if worst is None:
        raise ScanError("no diffusion sits in the substrate")
    return worst


def capacitors(text, top):
    """The plain capacitors of one .subckt as (name, node, node, farads), such as an extraction's wire loads."""
    out, inside, seen = [], False, False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top.lower()
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "c":
            if len(words) < 4:
                raise ScanError(f"a capacitor with too few fields: {line!r}")
            try:
                farads = float(words[3])
            except ValueError:
                raise ScanError(f"a capacitor whose value is not a number: {line!r}") from None
            out.append((words[0].lower(), words[1].lower(), words[2].lower(), farads))
    if not seen:
        raise ScanError(f"the netlist has no .subckt {top}")
    return out


def nodes(found):
    """Every node that a device list touches, ground left out."""
    return sorted({node for _, terminals in found for node in terminals if node not in GROUND})


def worst_pair(found, waves):
    """The largest voltage across any terminal pair of any device, as (volts, device, node, node).

    waves maps each node to its voltage samples over the window; ground reads zero.
    """
    length = None
    for node, samples in waves.items():
        if length is None:
            length = len(samples)
        if len(samples) != length or not samples or not all(math.isfinite(v) for v in samples):
            raise ScanError(f"the samples of {node} are empty, uneven or not finite")
    worst = None
    for path, terminals in found:
        for first, second in itertools.combinations(sorted(set(terminals)), 2):
            missing = [node for node in (first, second) if node not in GROUND and node not in waves]
            if missing:
                raise ScanError(f"no samples of {missing[0]} for {path}")
            a = [0.0] * length if first in GROUND else waves[first]
            b = [0.0] * length if second in GROUND else waves[second]
            volts = max(abs(x - y) for x, y in zip(a, b))
            if worst is None or volts > worst[0]:
                worst = (volts, path, first, second)
    if worst is None:
        raise ScanError("no device has two distinct terminals")
    return worst


def read_columns(path):
    """The columns of a wrdata table with its vector names on the first line, by lower-case name."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise ScanError(f"no table at {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise ScanError(f"the table {path} holds no samples")
    names = [name.lower() for name in rows[0]]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise ScanError(f"the table {path} names a column twice")
    for row in rows[1:]:
        if len(row) != len(names):
            raise ScanError(f"a row of {path} has {len(row)} columns, not {len(names)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise ScanError(f"a row of {path} is not numbers: {' '.join(row)[:80]}") from None
        for name, value in zip(names, numbers):
            columns[name].append(value)
    return columns


def read_table(path, window_start):
    """A wrdata table with one time column and named columns, cut to times from window_start on."""
    columns = read_columns(path)
    time, *names = columns
    kept = [index for index, t in enumerate(columns[time]) if t >= window_start]
    waves = {re.sub(r"^v\((.*)\)$", r"\1", name): [columns[name][index] for index in kept] for name in names}
    if not waves or not kept:
        raise ScanError(f"the table {path} has no sample after {window_start:g} s")
    return waves
