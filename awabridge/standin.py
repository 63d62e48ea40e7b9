"""Run one bench of the sign-off configuration in plain ngspice, on the kit's PSP build or the limited one."""

import argparse
import dataclasses
import json
import os
import re
import resource
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "awabridge.toml"
LIMITED = ROOT / "build" / "osdi" / "psp103.osdi"

# .meas lines may trail the value with where it was taken (at=, from= and to=, targ= and trig=).
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:at|from|to|targ|trig)=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)*\s*$")
FAILURE = re.compile(
    r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector|doAnalyses:|"
    r"measure .* failed|could not find a valid modelname|^\s*fatal\b|^\s*\w+\s*=\s*[-+]?(nan|inf)\b"
)

CORNER_LIBS = ("cornerMOSlv.lib mos_{process}", "cornerMOShv.lib mos_{process}", "cornerRES.lib res_{res}",
               "cornerCAP.lib cap_{cap}", "cornerHBT.lib hbt_{hbt}", "cornerDIO.lib dio_{diode}")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")


class StandinError(RuntimeError):
    pass


def load_config(path=CONFIG):
    """The configuration with its included limits file merged in."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    include = config.pop("include", None)
    if include:
        base = load_config(ROOT / include)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        config = base
    return config


def find(items, name, what, where="the configuration"):
    for item in items:
        if item.get("name") == name:
            return item
    raise StandinError(f"{where} has no {what} named {name}")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_corners(path):
    """The [[corner]] tables of a corner file, in the form of the limits file."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    if not isinstance(corners, list) or not corners:
        raise StandinError(f"{path} holds no [[corner]] table")

    names = set()
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise StandinError(f"{path} has a corner without a name")
        if name in names:
            raise StandinError(f"{path} names corner {name} twice")
        names.add(name)
        if unknown := sorted(set(corner) - {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}):
            raise StandinError(f"corner {name} in {path} has unknown keys {', '.join(unknown)}")
        if corner.get("process") not in PROCESSES:
            raise StandinError(f"corner {name} in {path} has no process of {', '.join(PROCESSES)}")
        if not number(corner.get("vdd")) or not number(corner.get("temp")):
            raise StandinError(f"corner {name} in {path} needs vdd and temp as numbers")
        for key in ("res", "cap", "hbt"):
            if corner.get(key, "typ") not in PASSIVES:
                raise StandinError(f"corner {name} in {path} has {key} {corner[key]!r}, not one of {', '.join(PASSIVES)}")
        params = corner.get("params", {})
        if not isinstance(params, dict) or not all(number(value) for value in params.values()):
            raise StandinError(f"corner {name} in {path} needs its params as numbers")
    return corners


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StandinError("PDK_ROOT is not set")
    tech = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not tech.is_dir():
        raise StandinError(f"{tech} does not exist")
    return tech


def header(config, corner, params, tech):
    process = corner["process"]
    names = {"process": process, "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
             "hbt": corner.get("hbt", "typ"), "diode": process if process in ("tt", "ss", "ff") else "tt"}
    lines = [f"* stand-in run at {process}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {tech / 'models' / entry.split()[0]} {entry.split()[1].format(**names)}" for entry in CORNER_LIBS]
    lines.append(f".include {tech / 'models' / 'sg13g2_bondpad.lib'}")
    options = config.get("spice", {}).get("options", "")
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {params.pop('temp', corner['temp'])}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    return lines


def inline(path, seen=()):
    """The deck's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if path in seen:
        raise StandinError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += inline(path.parent / words[1].strip("'\""), seen + (path,))
        else:
            lines.append(line)
    return lines


def spiceinit(tech, psp):
    osdi = tech / "osdi"
    models = [osdi / "mosvar.osdi", psp, osdi / "psp103_nqs.osdi", osdi / "r3_cmc.osdi"]
    for model in models:
        if not Path(model).is_file():
            raise StandinError(f"{model} does not exist (make psp builds the limited PSP)")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {model}" for model in models]) + "\n"


def compose(bench_name, corner_name, at, folder, psp, config=None, corners=None):
    """Write run.sp, cells.spice and .spiceinit for one run into folder, at a corner of the configuration
    or, when corners is given, of that list."""
    config = config or load_config()
    bench = find(config.get("bench", []), bench_name, "bench")
    if "deck" not in bench and "command" not in bench:
        raise StandinError(f"bench {bench_name} has neither deck nor command")
    if corners is None:
        corner = find(config.get("corner", []), corner_name, "corner")
    else:
        corner = find(corners, corner_name, "corner", "the corner file")
    params = dict(corner.get("params", {}))
    for key, value in at.items():
        if key != "temp" and key not in params:
            raise StandinError(f"{key} is no parameter of corner {corner_name}")
        params[key] = value
    tech = kit_models()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = [f"* The cells of bench {bench_name}"]
    for cell in config["library"]["cells"]:
        cells.append(f"* {cell}")
        cells += inline(ROOT / config["library"]["schematic"].format(cell=cell))
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    (folder / ".spiceinit").write_text(spiceinit(tech, psp))
    top = header(config, corner, dict(params), tech)
    if "command" in bench:
        (folder / "header.spice").write_text("\n".join(top[1:]) + "\n")
        environment = {"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
                       "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()), "SIGNOFF_CORNER": corner_name,
                       "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
                       "SIGNOFF_TEMP": str(at.get("temp", corner["temp"])), "SIGNOFF_SEED": "1"}
        environment.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
        return Command(shlex.split(bench["command"]), environment, folder)

    deck = inline(ROOT / bench["deck"])
    body = [line for line in deck[1:] if line.strip().lower() != ".end"]
    lines = top + [".include cells.spice"] + body + [".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return Deck(folder / "run.sp")


def figures(log):
    """Figures printed as 'name = number'; a failed run or a run with none raises."""
    if FAILURE.search(log):
        line = FAILURE.search(log).group(0).strip()
        raise StandinError(f"the run failed: {line}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise StandinError("the run printed no figure")
    return found


@dataclasses.dataclass
class Deck:
    path: Path

    def run(self):
        folder = self.path.parent
        return execute(["ngspice", "-b", self.path.name], folder, folder, os.environ)


@dataclasses.dataclass
class Command:
    words: list
    environment: dict
    folder: Path

    def run(self):
        return execute(self.words, ROOT, self.folder, {**os.environ, **self.environment})


def execute(words, where, folder, environment):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(words, cwd=where, env=environment, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cpu_s").write_text(f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise StandinError(f"{words[0]} exited with {result.returncode}, see {folder / 'run.log'}")
    return figures(text)


def source_state():
    """The commit that the run was made from, marked when the work tree differs from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found.stdout.strip()


def parse_at(text):
    values = {}
    for item in filter(None, (text or "").split(",")):
        key, _, value = item.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise StandinError(f"cannot read --at item {item!r}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--config", help="sign-off configuration to take the bench and cells from (default: awabridge)")
    parser.add_argument("--corners", help="TOML file of [[corner]] tables to take the corner from")
    parser.add_argument("--at", help="parameter overrides, as vddh=3.6,fsel=0")
    parser.add_argument("--kit", action="store_true", help="run on the kit's own PSP build")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    build = "kit PSP build" if args.kit else "limited PSP build"
    try:
        at = parse_at(args.at)
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    tag = "_".join([args.corner] + [f"{key}_{value:g}" for key, value in sorted(at.items())])
    folder = Path(args.out or ROOT / "build" / "standin" / args.bench / tag)
    record = {"bench": args.bench, "corner": args.corner, "at": at, "psp": build, "figures": {}, "error": None,
              "source": source_state()}
    if args.corners:
        record["corners"] = args.corners
    if args.config:
        record["config"] = args.config
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "result.json").unlink(missing_ok=True)
        corners = load_corners(args.corners) if args.corners else None
        config = load_config(ROOT / args.config) if args.config else None
        psp = kit_models() / "osdi" / "psp103.osdi" if args.kit else LIMITED
        record["figures"] = compose(args.bench, args.corner, at, folder, psp, config=config, corners=corners).run()
    except StandinError as error:
        record["error"] = str(error)
    if (folder / "cpu_s").is_file():
        record["cpu_s"] = float((folder / "cpu_s").read_text())
    if (folder / "run.log").is_file():
        named = [line[len("largest: "):] for line in (folder / "run.log").read_text(errors="replace").splitlines()
                 if line.startswith("largest: ")]
        if named:
            record["largest"] = named[-1]
    (folder / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    if record["error"]:
        print(f"standin: {args.bench} {tag}: {record['error']}", file=sys.stderr)
        return 1
    print(f"{args.bench} {tag} ({build}): " + ", ".join(f"{key}={value:.6g}" for key, value in record["figures"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
