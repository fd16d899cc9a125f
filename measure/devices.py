from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError

# model name: device class
MODELS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
    "npn13g2": "npn",
}

# the kit's passive devices hold no junction that the limits cover
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}

TERMINALS = {"lv": ("d", "g", "s", "b"), "hv": ("d", "g", "s", "b"), "npn": ("c", "b", "e", "s")}

# figure: device class, limit in volts
LIMITS = {
    "lv_max_v": ("lv", 1.5),
    "hv_max_v": ("hv", 3.63),
    "vce_max_v": ("npn", 1.5),
    "vbe_reverse_max_v": ("npn", 1.0),
    "vcb_max_v": ("npn", 3.8),
}

# npn figure: the terminal pair whose signed difference it takes, first minus second
JUNCTIONS = {"vce_max_v": ("c", "e"), "vbe_reverse_max_v": ("e", "b"), "vcb_max_v": ("c", "b")}

GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple

    def node(self, terminal):
        return self.nodes[TERMINALS[self.kind].index(terminal)]


@dataclass(frozen=True)
class Peak:
    figure: str
    value: float
    limit: float
    device: str
    terminals: str
    time: float
    nodes: tuple = ()


@dataclass
class Subcircuit:
    ports: list
    lines: list


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"a continuation line opens the netlist: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Every .subckt of the files, by name."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise MeasurementError(f"{path}: a .subckt line out of place: {line}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = words[1]
                subcircuits[current] = Subcircuit(ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                current = None
            elif current is not None:
                subcircuits[current].lines.append(line)
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def instance(line):
    """Name, nodes and model of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not plain:
        raise MeasurementError(f"an instance without a model: {line}")
    return words[0], plain[:-1], plain[-1]


def expand(subcircuits, lines, path, nodes, devices, depth=0):
    if depth > 20:
        raise MeasurementError(f"the hierarchy under {path} nests too deep")
    for line in lines:
        if not line.startswith("x"):
            continue
        name, terminals, model = instance(line)
        mapped = tuple(nodes(terminal) for terminal in terminals)
        full = f"{path}.{name}" if path else name
        if model in MODELS:
            kind = MODELS[model]
            if len(mapped) != len(TERMINALS[kind]):
                raise MeasurementError(f"{full}: {model} takes {len(TERMINALS[kind])} nodes, not {len(mapped)}")
            devices.append(Device(full, kind, mapped))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(inner.ports) != len(mapped):
                raise MeasurementError(f"{full}: {model} has {len(inner.ports)} ports, the line gives {len(mapped)}")
            ports = dict(zip(inner.ports, mapped))

            def inner_nodes(node, ports=ports, full=full):
                if node in GROUND:
                    return "0"
                return ports.get(node, f"{full}.{node}")

            expand(subcircuits, inner.lines, full, inner_nodes, devices, depth + 1)
        elif model not in PASSIVES:
            raise MeasurementError(f"{full}: no subcircuit or known device {model}")


def flat_devices(paths, top_lines):
    """Transistors under the top-level instance lines, with their nodes named as ngspice names them."""
    subcircuits = read_subcircuits(paths)
    devices = []

    def top_nodes(node):
        return "0" if node in GROUND else node

    expand(subcircuits, logical_lines("\n".join(top_lines)), "", top_nodes, devices)
    kinds = {device.kind for device in devices}
    missing = sorted({kind for kind, _ in LIMITS.values()} - kinds)
    if missing:
        raise MeasurementError(f"the netlist has no device of class {', '.join(missing)}")
    return devices


def saved_nodes(devices):
    """Nodes to save, ground left out."""
    return sorted({node for device in devices for node in device.nodes if node != "0"})


def read_raw(path):
    """Vectors of a binary ngspice raw file of a real analysis, by name in lower case."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no count of variables and points") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasurementError(f"{path}: not a real analysis with {count} named variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path} holds {len(body)} bytes, not {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return dict(zip(names, table.T))


def node_voltages(waves, nodes):
    """v(node) for each node from the raw vectors, 0 for ground."""
    voltages = {"0": np.zeros_like(waves["time"])}
    for node in nodes:
        if node == "0":
            continue
        vector = waves.get(f"v({node})", waves.get(node))
        if vector is None:
            raise MeasurementError(f"the waveforms hold no v({node})")
        voltages[node] = vector
    return voltages


def device_peaks(devices, waves, start=None, stop=None):
    """Largest voltage of each figure in LIMITS over the devices, with the device, its terminals and the time."""
    time = waves["time"]
    inside = np.ones(time.shape, dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two time points")
    voltages = node_voltages(waves, saved_nodes(devices))
    time = time[inside]
    voltages = {node: vector[inside] for node, vector in voltages.items()}

    peaks = {}
    for figure, (kind, limit) in LIMITS.items():
        best = None
        if kind == "npn":
            first, second = JUNCTIONS[figure]
            pairs = [(first, second, False)]
        else:
            names = TERMINALS[kind]
            pairs = [(names[i], names[j], True) for i in range(len(names)) for j in range(i + 1, len(names))]
        for device in devices:
            if device.kind != kind:
                continue
            for first, second, absolute in pairs:
                difference = voltages[device.node(first)] - voltages[device.node(second)]
                if absolute:
                    difference = np.abs(difference)
                index = int(np.argmax(difference))
                if best is None or difference[index] > best.value:
                    best = Peak(figure, float(difference[index]), limit, device.name, f"{first}-{second}",
                                float(time[index]), device.nodes)
        if best is None:
            raise MeasurementError(f"no device of class {kind} for {figure}")
        peaks[figure] = best
    return peaks


def largest(peak_sets):
    """Per figure, the largest of the peaks that several runs gave."""
    result = {}
    for peaks in peak_sets:
        for figure, peak in peaks.items():
            if figure not in result or peak.value > result[figure].value:
                result[figure] = peak
    if not result:
        raise MeasurementError("no run gave a peak")
    return result


def describe(peak):
    return (f"{peak.figure} {peak.value:.3f} V against {peak.limit} V: {peak.device} {peak.terminals} "
            f"({' '.join(peak.nodes)}) at {peak.time * 1e9:.3f} ns")
