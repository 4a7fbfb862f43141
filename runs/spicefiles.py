import re
from dataclasses import dataclass

import numpy

MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
OTHER_MOS = re.compile(r"sg13_\w*(nmos|pmos)\w*$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str      # flattened instance, such as xdut.xloops.xbias.xmref
    kind: str      # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    length: float  # m


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SpiceError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# NETLIST

def _statements(text):
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SpiceError("continuation line before any statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [re.sub(r"\s*=\s*", "=", statement) for statement in statements]


def _instance(statement):
    words = statement.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise SpiceError(f"instance without nodes or subcircuit: {statement}")
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], parameters


def _read(statements):
    top, subcircuits = [], {}
    body = None
    control = False
    for statement in statements:
        keyword = statement.split()[0]
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if body is not None:
                raise SpiceError(f"nested subcircuit: {statement}")
            words = statement.split()
            if len(words) < 2:
                raise SpiceError("subcircuit without a name")
            body = []
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[words[1]] = (ports, body)
        elif keyword == ".ends":
            if body is None:
                raise SpiceError(".ends without .subckt")
            body = None
        elif keyword.startswith("x"):
            (top if body is None else body).append(_instance(statement))
    if body is not None:
        raise SpiceError("subcircuit without .ends")
    if control:
        raise SpiceError(".control without .endc")
    return top, subcircuits


def read_netlist(deck, cells=""):
    """Top-level instances of a deck (title line first) and the subcircuits of the deck and its cell file."""
    deck = deck.partition("\n")[2]
    top, subcircuits = _read(_statements(deck))
    _, cell_subcircuits = _read(_statements(cells))
    for name in cell_subcircuits:
        if name in subcircuits:
            raise SpiceError(f"subcircuit {name} is defined twice")
    subcircuits.update(cell_subcircuits)
    return top, subcircuits


def flatten(deck, cells=""):
    """Every MOS device under the deck's top level, with flattened node names as ngspice gives them."""
    top, subcircuits = read_netlist(deck, cells)
    devices = []

    def expand(instances, prefix, nets, depth):
        if depth > 20:
            raise SpiceError(f"subcircuits nested too deep at {prefix}")
        for name, nodes, model, parameters in instances:
            path = prefix + name
            nodes = [nets(node) for node in nodes]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise SpiceError(f"{path}: {len(nodes)} nodes on a MOS device")
                if "l" not in parameters:
                    raise SpiceError(f"{path}: no length")
                devices.append(Device(path, MOS_MODELS[model], *nodes, number(parameters["l"])))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise SpiceError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                inner = dict(zip(ports, nodes))
                expand(body, path + ".", lambda node, inner=inner, path=path:
                       node if node == "0" else inner.get(node, f"{path}.{node}"), depth + 1)
            elif OTHER_MOS.match(model):
                raise SpiceError(f"{path}: {model} is not an sg13_hv device")

    expand(top, "", lambda node: node, 0)
    if not devices:
        raise SpiceError("no sg13_hv devices in the netlist")
    return devices


# RAW FILES

def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot, node voltages by bare node name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for line in header:
        if line.startswith("\t"):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise SpiceError(f"{path}: garbled variable line: {line.strip()}")
            names.append(words[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')}, only real plots are read")
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} names for {count} variables")
    if points < 1:
        raise SpiceError(f"{path}: no points")

    start = marker + len(b"Binary:\n")
    if len(data) - start != 8 * count * points:
        raise SpiceError(f"{path}: {len(data) - start} bytes of data, {8 * count * points} expected")
    values = numpy.frombuffer(data, dtype="<f8", offset=start).reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise SpiceError(f"{path}: non-finite values")

    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


def node_voltage(vectors, node, origin):
    if node == "0":
        return numpy.zeros(len(next(iter(vectors.values()))))
    if node not in vectors:
        raise SpiceError(f"{origin}: node {node} was not saved")
    return vectors[node]
