import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = STDCELL / "spice" / "sg13g2_stdcell.spice"
MODULE = "lna_ctrl"
PORTS = ["clk", "rst_n", "pd", "en", "gain_sel", "core_on", "byp_on", "ready"]
SUPPLIES = {"vdd": "vdd_lv", "vss": "vss"}


class NetlistError(Exception):
    pass


def cell_ports(path):
    """Port order of every .subckt in the kit's standard-cell SPICE, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path} defines no subcircuit")
    return ports


def net_names(module):
    """A SPICE name for every bit: the port's name, else the signal's, else n<bit>."""
    names = {}
    for port, data in module["ports"].items():
        if len(data["bits"]) != 1:
            raise NetlistError(f"port {port} is {len(data['bits'])} bits wide")
        if port not in PORTS:
            raise NetlistError(f"the RTL has a port {port} that the subcircuit lna_ctrl does not list")
        names[data["bits"][0]] = port
    taken = set(PORTS) | set(SUPPLIES.values())
    for name, data in sorted(module["netnames"].items()):
        if data.get("hide_name"):
            continue
        for index, bit in enumerate(data["bits"]):
            if bit in names or not isinstance(bit, int):
                continue
            base = re.sub(r"[^a-z0-9_]", "_", name.lower())
            candidate = base if len(data["bits"]) == 1 else f"{base}_{index}"
            if candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)
    return names


def write_subckt(module, ports):
    """The subcircuit lna_ctrl on the kit's standard cells, from Yosys's JSON module."""
    names = net_names(module)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit!r}, not to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {MODULE} {' '.join(PORTS)} {SUPPLIES['vdd']} {SUPPLIES['vss']}"]
    used = set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"cell {name} is a {kind}, which the standard-cell SPICE does not define")
        label = re.sub(r"[^a-z0-9_]", "_", name.lower()) if not cell.get("hide_name") else f"u{number}"
        if label in used:
            label = f"{label}_{number}"
        used.add(label)
        connections = cell["connections"]
        unknown = set(connections) - set(ports[kind])
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) connects pins {sorted(unknown)} that its subcircuit lacks")
        nodes = []
        for pin in ports[kind]:
            if pin.lower() in SUPPLIES:
                nodes.append(SUPPLIES[pin.lower()])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {name} has {len(bits)} bits")
                nodes.append(net(bits[0], f"pin {pin} of cell {name}"))
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"{label}_{pin.lower()}_open")
            else:
                raise NetlistError(f"input {pin} of cell {name} ({kind}) is not connected")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {MODULE}")
    return "\n".join(lines) + "\n"


def synthesise(rtl, liberty, json_path):
    environment = dict(os.environ, LIBERTY=str(liberty), RTL=str(rtl), JSON=str(json_path))
    result = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "logic_netlist.tcl")],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed on {rtl}: {(result.stderr or result.stdout)[-800:]}")
    design = json.loads(Path(json_path).read_text())
    if MODULE not in design.get("modules", {}):
        raise NetlistError(f"yosys wrote no module {MODULE}")
    return design["modules"][MODULE]


def main():
    parser = argparse.ArgumentParser(description="lna_ctrl on the kit's standard cells, as a SPICE subcircuit")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "build" / "logic" / "lna_ctrl.spice")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "lna_ctrl.sv")
    arguments = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        ports = cell_ports(kit / CELLS)
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=arguments.output.parent) as work:
            module = synthesise(arguments.rtl, kit / LIBERTY, Path(work) / "lna_ctrl.json")
            text = write_subckt(module, ports)
            # written whole, then renamed, so that a reader never sees half a netlist
            partial = Path(work) / "lna_ctrl.spice"
            partial.write_text(f"* lna_ctrl on sg13g2_stdcell, synthesised by yosys from {arguments.rtl.name}\n{text}")
            partial.replace(arguments.output)
    except NetlistError as error:
        print(f"logic netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
