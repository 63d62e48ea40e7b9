"""Flat list of the MOS devices of a SPICE deck, with the nodes of their terminals as ngspice names them."""

import dataclasses
import os
import re
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: dict


def logical_lines(path, seen=()):
    """The deck's lines with comments dropped, continuations joined and the project's .include files read in.
    Includes of the kit's model libraries and .lib lines stay as they are."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    if path.resolve() in seen:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for raw in path.read_text().split("\n"):
        line = re.sub(r"(\s\$|;).*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out = []
    for line in lines:
        match = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if match and "/libs.tech/" not in match[1]:
            name = Path(os.path.expandvars(match[1]))
            other = name if name.is_absolute() else path.parent / name
            out += logical_lines(other, (*seen, path.resolve()))
        else:
            out.append(line)
    return out


def _split(line):
    """Nodes and model of an X line: the words before the first name=value."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise NetlistError(f"cannot read the instance line {line!r}")
    return words[0].lower(), plain[:-1], plain[-1]


def subcircuits(lines):
    """{name: (ports, body lines)} and the lines outside every subcircuit."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found, top


def devices(lines, models=MOS):
    """Every instance of the given device subcircuits, flattened from the top level."""
    found, top = subcircuits(lines)
    result = []

    def walk(body, prefix, mapping):
        for line in body:
            if line[0].lower() != "x":
                continue
            name, nodes, model = _split(line)
            full = [_node(node, prefix, mapping) for node in nodes]
            path = prefix + name
            if model in models:
                if len(full) != 4:
                    raise NetlistError(f"{path}: a MOS device needs four nodes, has {len(full)}")
                result.append(Device(path, model, dict(zip(TERMINALS, full))))
            elif model in found:
                ports, inner = found[model]
                if len(ports) != len(full):
                    raise NetlistError(f"{path}: {len(full)} nodes for the {len(ports)} ports of {model}")
                walk(inner, path + ".", dict(zip(ports, full)))

    walk(top, "", {})
    if not result:
        raise NetlistError("the netlist holds no MOS device")
    return result


def _node(node, prefix, mapping):
    if node in GROUND:
        return "0"
    return mapping.get(node, prefix + node)
