"""Largest gate voltage on any sg13_hv device over a transient, from the run's netlist and raw file."""

import array
import math
import os
import sys
from pathlib import Path

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PINS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_netlist(text):
    """Subcircuits as {name: (ports, instance lines)} and the top level's instance lines."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (ports, [])
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (current[1] if current else top).append(words)
    return subckts, top


def hv_devices(text):
    """[(instance path, model, {pin: node})] for every hv MOS, nodes named as in the raw file."""
    subckts, top = read_netlist(text)
    found = []

    def walk(instances, prefix, mapping):
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            path = prefix + words[0]
            named = [mapping.get(node, node if not prefix else prefix + node) for node in nodes]
            named = ["0" if node in GROUND else node for node in named]
            if model in HV_MODELS:
                if len(named) != 4:
                    raise ValueError(f"{path}: {len(named)} pins on {model}")
                found.append((path, model, dict(zip(PINS, named))))
            elif model in subckts:
                ports, inner = subckts[model]
                if len(ports) != len(named):
                    raise ValueError(f"{path}: {len(named)} nodes on {model} of {len(ports)} ports")
                walk(inner, path + ".", dict(zip(ports, named)))

    walk(top, "", {})
    if not found:
        raise ValueError("no sg13_hv device in the netlist")
    return found


def read_raw(data):
    """{name: [values]} of the node voltages in an ngspice raw file (binary or ASCII) with one real plot."""
    marker = next((m for m in (b"Binary:\n", b"Values:\n") if m in data), None)
    if marker is None:
        raise ValueError("not an ngspice raw file")
    header, body = data.split(marker, 1)
    lines = header.decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"raw file header: {error}") from None
    if "complex" in next((line for line in lines if line.startswith("Flags:")), ""):
        raise ValueError("raw file holds complex data")
    names = []
    for line in lines[start:start + count]:
        _, name, kind = line.split()[:3]
        names.append((name.lower(), kind))
    if marker == b"Binary:\n":
        numbers = array.array("d")
        if len(body) != 8 * count * points:
            raise ValueError(f"raw file holds {len(body)} bytes, not {count} x {points} values")
        numbers.frombytes(body)
        if sys.byteorder == "big":
            numbers.byteswap()
    else:
        numbers = [float(line.split()[-1]) for line in body.decode("ascii").splitlines() if line.strip()]
    if points < 2 or len(numbers) != count * points:
        raise ValueError(f"raw file holds {len(numbers)} values, not {count} x {points}")
    waves = {}
    for index, (name, kind) in enumerate(names):
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        wave = numbers[index::count]
        if not all(math.isfinite(value) for value in wave):
            raise ValueError(f"{name} is not finite")
        waves[name] = wave
    return waves


def stress(devices, waves):
    """[(volts, path, pair)] for each device, its worst pair over time, largest first."""
    length = len(next(iter(waves.values())))
    result = []
    for path, _, pins in devices:
        wave = {}
        for pin, node in pins.items():
            if node == "0":
                wave[pin] = [0.0] * length
            elif node in waves:
                wave[pin] = waves[node]
            else:
                raise ValueError(f"{path}: node {node} is not in the raw file")
        worst = (-1.0, "")
        for other in ("s", "d", "b"):
            peak = max(abs(gate - value) for gate, value in zip(wave["g"], wave[other]))
            worst = max(worst, (peak, "g" + other))
        result.append((worst[0], path, worst[1]))
    return sorted(result, reverse=True)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    netlist = "\n".join(path.read_text() for path in sorted(folder.glob("*.sp*")) if path.suffix in (".sp", ".spice"))
    devices = hv_devices(netlist)
    table = stress(devices, read_raw((folder / "hv_nodes.raw").read_bytes()))
    cells = {}
    for volts, path, pair in table:
        cells.setdefault(path.split(".")[0], (volts, path, pair))
    for cell, (volts, path, pair) in sorted(cells.items()):
        print(f"hv gate {cell}: {volts:.3f} V, {path} V{pair}")
    print(f"hv_gate_max_v = {table[0][0]:.4f}")
    print(f"hv_devices = {len(table)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"gate stress: {error}", file=sys.stderr)
        sys.exit(1)
