"""Estimated area of every block of the channel, from the device sizes in the cell decks."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"

# Contacts, SG13G2 Layout Rules section 5.14 (um)
CONTACT = 0.16  # Cnt.a
ACTIV_OVER_CONTACT = 0.07  # Cnt.c
POLY_OVER_CONTACT = 0.07  # Cnt.d
CONTACT_TO_GATE = 0.11  # Cnt.f

# HV MOS outline as the kit's pmosHV and nmosHV cells draw it, sections 5.1, 5.7 and 5.8 (um)
POLY_END_CAP = 0.18  # Gat.c
TGO_OVER_ACTIV = 0.27  # TGO.a
TGO_OVER_GATE = 0.34  # TGO.c, beyond the poly end cap
NWELL_OVER_ACTIV = 0.62  # NW.c1, P+ Activ inside ThickGateOx
END_DIFFUSION = ACTIV_OVER_CONTACT + CONTACT + CONTACT_TO_GATE  # 0.34, z1 of the HV model card
SHARED_DIFFUSION = 2 * CONTACT_TO_GATE + CONTACT  # 0.38, z2 of the HV model card

# Rppd, section 6.3 (um)
RPPD_PSD = 0.18  # Rppd.b, pSD enclosure of GatPoly
SALBLOCK_TO_CONTACT = 0.20  # Rppd.c
STRIPE_SPACE = 0.18  # Gat.b, also the default ps of the rppd model card
RPPD_HEAD = SALBLOCK_TO_CONTACT + CONTACT + POLY_OVER_CONTACT + RPPD_PSD

# MIM, section 6.11
MIM_ENCLOSURE = 0.6  # MIM.c, Metal5 enclosure of MIM (um)
MIM_SPACE = 0.6  # MIM.b (um)
MIM_MAX_AREA = 5625.0  # MIM.g, per device (um2)

# Body ties, gate contacts, well spacing and routing around the devices, on MOS and resistor area.
# MIM is counted as drawn, because the lower metals can route under its plates.
ROUTING = 2.0

NODES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2, "cparasitic": 2}
KINDS = {"sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "rppd": "resistor", "cap_cmim": "mim", "cparasitic": None}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LARGE = 1e5  # um2, shown in mm2 from here up


class AreaError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    area: float
    where: str


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    count: int
    mos: float
    resistor: float
    mim: float
    devices: tuple

    @property
    def area(self):
        return ROUTING * (self.mos + self.resistor) + self.mim


def logical_lines(path):
    """(line number, text) of every statement, with comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no cell file {path}")
    lines = []
    for number, raw in enumerate(path.read_text().split("\n"), 1):
        text = re.sub(r"(^|\s)\$.*$|;.*$", "", raw).strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: a continuation line comes first")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse(text):
    """Name, nodes, model and parameters of an instance line."""
    words = re.sub(r"\s*=\s*", "=", text).split()
    plain = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], plain[:-1], (plain[-1] if plain else ""), values


def size(values, key, where, default=None):
    """A length parameter in um."""
    if key not in values:
        if default is None:
            raise AreaError(f"{where}: no {key}=")
        return default
    try:
        value = number(values[key])
    except ValueError:
        raise AreaError(f"{where}: cannot read {key}={values[key]}") from None
    if value <= 0:
        raise AreaError(f"{where}: {key}={values[key]} is not positive")
    return value * 1e6


def count(values, key, where, least=1):
    if key not in values:
        return least
    try:
        value = number(values[key])
    except ValueError:
        raise AreaError(f"{where}: cannot read {key}={values[key]}") from None
    if value != int(value) or value < least:
        raise AreaError(f"{where}: {key}={values[key]} is no count")
    return int(value)


def mos_area(width, length, fingers, pmos):
    finger = width / fingers
    activ = fingers * length + 2 * END_DIFFUSION + (fingers - 1) * SHARED_DIFFUSION
    along = max(TGO_OVER_ACTIV, NWELL_OVER_ACTIV if pmos else 0.0)
    across = max(POLY_END_CAP + TGO_OVER_GATE, NWELL_OVER_ACTIV if pmos else 0.0)
    return (activ + 2 * along) * (finger + 2 * across)


def rppd_area(width, length, bends, space=STRIPE_SPACE):
    # Long bodies are folded at the stripe space, so each stripe takes its width plus one space.
    body = (bends + 1) * length * (width + space)
    return body + 2 * (width + 2 * RPPD_PSD) * RPPD_HEAD


def mim_area(width, length):
    # Plates above MIM.g are split into tiles of at most 75 um a side on a shared Metal5 plate.
    side = math.sqrt(MIM_MAX_AREA)
    across = math.ceil(width / side - 1e-9)
    along = math.ceil(length / side - 1e-9)
    return ((width + (across - 1) * MIM_SPACE + 2 * MIM_ENCLOSURE)
            * (length + (along - 1) * MIM_SPACE + 2 * MIM_ENCLOSURE))


def device(text, where):
    name, nodes, model, values = parse(text)
    if model not in NODES:
        raise AreaError(f"{where}: unknown device model {model or '(none)'} in '{text}'")
    if len(nodes) != NODES[model]:
        raise AreaError(f"{where}: {model} needs {NODES[model]} nodes, '{text}' has {len(nodes)}")
    kind = KINDS[model]
    if kind is None:
        return Device(name, model, "wire", 0.0, where)

    width, length = size(values, "w", where), size(values, "l", where)
    if kind == "mos":
        fingers = count(values, "ng", where)
        area = mos_area(width, length, fingers, model.endswith("pmos"))
    elif kind == "resistor":
        bends = count(values, "b", where, least=0)
        area = rppd_area(width, length, bends, size(values, "ps", where, STRIPE_SPACE))
    else:
        area = mim_area(width, length)
    return Device(name, model, kind, count(values, "m", where) * area, where)


def cell(path):
    found = []
    for line, text in logical_lines(path):
        if text.startswith("."):
            continue
        found.append(device(text, f"{path}:{line}"))
    return found


def instances(channel):
    """{block: instances}, in the order the channel deck names them."""
    counts = {}
    for line, text in logical_lines(channel):
        if not text.startswith("x"):
            continue
        model = parse(text)[2]
        if not model:
            raise AreaError(f"{channel}:{line}: cannot read '{text}'")
        if model != "cparasitic":
            counts[model] = counts.get(model, 0) + 1
    if not counts:
        raise AreaError(f"{channel} instantiates no block")
    return counts


def blocks(folder=CELLS):
    folder = Path(folder)
    result = []
    for name, count in instances(folder / "channel.spice").items():
        found = cell(folder / f"{name}.spice")
        total = {kind: sum(item.area for item in found if item.kind == kind) for kind in ("mos", "resistor", "mim")}
        result.append(Block(name, count, total["mos"], total["resistor"], total["mim"], tuple(found)))
    return result


def shown(area):
    if area >= LARGE:
        return f"{area * 1e-6:.3f} mm2"
    return f"{area:,.0f} um2"


def table(found):
    lines = ["| Block | In channel | MOS | Resistor | MIM | Block area |", "|---|---|---|---|---|---|"]
    for block in found:
        lines.append(f"| {block.name} | {block.count} | {shown(block.mos)} | {shown(block.resistor)} "
                     f"| {shown(block.mim)} | {shown(block.area)} |")
    total = {key: sum(block.count * getattr(block, key) for block in found) for key in ("mos", "resistor", "mim", "area")}
    lines.append(f"| channel total | {sum(block.count for block in found)} | {shown(total['mos'])} "
                 f"| {shown(total['resistor'])} | {shown(total['mim'])} | {shown(total['area'])} |")
    lines.append("")
    lines.append(f"Rows are one instance each, and the total counts every instance. "
                 f"Block area is {ROUTING:g} x (MOS + resistor) + MIM.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=CELLS, help="folder of the cell decks")
    args = parser.parse_args(argv)
    try:
        text = table(blocks(args.cells))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
