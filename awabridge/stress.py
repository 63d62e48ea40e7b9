"""Largest gate-source, gate-drain, gate-bulk or drain-source voltage of any MOS device in a transient run."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import netlist, raw

PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector")


class StressError(RuntimeError):
    pass


@dataclasses.dataclass
class Worst:
    volts: float
    device: str
    pair: str
    time: float


def voltage(vectors, node):
    if node == "0":
        return np.zeros_like(vectors["time"])
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise StressError(f"the run has no voltage for node {node}") from None


def worst(devices, vectors, mask=None):
    """The largest terminal voltage over the devices and the chosen time points."""
    times = vectors["time"]
    chosen = np.ones(len(times), bool) if mask is None else mask
    if not chosen.any():
        raise StressError("no time point lies in the window")
    found = None
    for device in devices:
        for first, second in PAIRS:
            across = np.abs(voltage(vectors, device.nodes[first]) - voltage(vectors, device.nodes[second]))[chosen]
            index = int(np.argmax(across))
            if found is None or across[index] > found.volts:
                found = Worst(float(across[index]), device.path, f"V{first}{second}", float(times[chosen][index]))
    if found is None:
        raise StressError("there is no device to judge")
    return found


def phases(vectors, names):
    """Masks of the phases that the deck marks with the node phase (1, 2, ...)."""
    marker = vectors.get("v(phase)")
    if marker is None:
        raise StressError("the run has no phase marker v(phase)")
    steps = np.rint(marker).astype(int)
    masks = {name: steps == number for number, name in enumerate(names, 1)}
    if empty := [name for name, mask in masks.items() if not mask.any()]:
        raise StressError(f"the run never reached the phases {', '.join(empty)}")
    return masks


def compose(header, cells, deck, folder):
    lines = [f".include {header}", f".include {cells}", *netlist.logical_lines(deck)]
    lines = [line for line in lines if not re.match(r"(?i)\.end$", line)]
    lines += [".control", "set filetype=binary", "run", f"write {folder}/stress.raw", ".endc", ".end"]
    return "\n".join([f"* stress run of {Path(deck).name}", *lines]) + "\n"


def simulate(deck_text, folder):
    folder = Path(folder)
    deck = folder / "stress.sp"
    deck.write_text(deck_text)
    (folder / "stress.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "stress.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERRORS.search(done.stdout + done.stderr):
        raise StressError(f"ngspice failed; see {folder / 'stress.log'}")
    return raw.read(folder / "stress.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the stimulus deck, which includes the channel and marks its phases on node phase")
    parser.add_argument("--phases", default="enable,switching,battery,disable")
    parser.add_argument("--raw", help="judge this raw file with this deck's devices, and run nothing")
    args = parser.parse_args(argv)
    names = args.phases.split(",")
    try:
        if args.raw:
            cells = os.environ.get("SIGNOFF_NETLIST")
            lines = (netlist.logical_lines(cells) if cells else []) + netlist.logical_lines(args.deck)
            vectors = raw.read(args.raw)
        else:
            folder, header, cells = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
            lines = netlist.logical_lines(cells) + netlist.logical_lines(args.deck)
            vectors = simulate(compose(header, cells, args.deck, folder), folder)
        devices = netlist.devices(lines)
        masks = phases(vectors, names)
        overall = worst(devices, vectors)
        for name in names:
            part = worst(devices, vectors, masks[name])
            print(f"max_v_{name} = {part.volts:.4f}")
            print(f"largest in {name}: {part.volts:.3f} V {part.pair} of {part.device} at {part.time * 1e6:.3f} us")
        print(f"largest: {overall.volts:.3f} V {overall.pair} of {overall.device} at {overall.time * 1e6:.3f} us, {len(devices)} devices")
        print(f"max_v = {overall.volts:.4f}")
    except (KeyError, OSError, StressError, netlist.NetlistError, raw.RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
