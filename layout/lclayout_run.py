"""Run LibreCell lclayout on one rhd cell and keep its raw results."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tech import template

REPOSITORY = Path(__file__).resolve().parent.parent
TECH_FILE = REPOSITORY / "tech" / "sg13g2_rhd.py"

# lclayout takes the channel type from the first letter of the model name
MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}

MAX_FINGER_WIDTH_NM = {
    "nmos": round((template.NMOS_ZONE[1] - template.NMOS_ZONE[0]) * 1000),
    "pmos": round((template.PMOS_ZONE[1] - template.PMOS_ZONE[0]) * 1000),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class NetlistError(Exception):
    def __init__(self, path, line, message):
        self.path = Path(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line is not None else str(self.path)
        super().__init__(f"{where}: {message}")


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    width_nm: int
    length_nm: int


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined."""
    pending = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if pending is None:
                raise NetlistError(path, number, "continuation line without a line to continue")
            pending = (pending[0], pending[1] + " " + text[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, text)
    if pending is not None:
        yield pending


def parse_device(path, number, text):
    tokens = text.split()
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise NetlistError(path, number, f"expected 'X<name> d g s b model w=.. l=..', got '{text}'")
    name, drain, gate, source, bulk, model = tokens[:6]
    if model not in MODELS:
        raise NetlistError(path, number, f"unknown model '{model}' on {name}, "
                                         f"known models are {', '.join(sorted(MODELS))}")

    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(path, number, f"parameter '{token}' of {name} is not key=value")
        try:
            parameters[key.lower()] = parse_value(value)
        except ValueError:
            raise NetlistError(path, number, f"value '{value}' of {name} is not a number") from None

    unsupported = set(parameters) - {"w", "l", "ng", "m"}
    if unsupported:
        raise NetlistError(path, number, f"unsupported parameters on {name}: {', '.join(sorted(unsupported))}")
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(path, number, f"{name} needs both w and l")
    if parameters.get("m", 1) != 1:
        raise NetlistError(path, number, f"{name} has m != 1, draw it with ng instead")

    fingers = parameters.get("ng", 1)
    width_nm = round(parameters["w"] * 1e9)
    length_nm = round(parameters["l"] * 1e9)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(path, number, f"ng of {name} must be a positive integer")
    fingers = int(fingers)
    if width_nm <= 0 or length_nm <= 0 or width_nm % fingers:
        raise NetlistError(path, number, f"w of {name} does not split into {fingers} fingers of whole nm")

    # The kit's w is the total width, lclayout draws one gate per M device
    channel = MODELS[model]
    finger_nm = width_nm // fingers
    if finger_nm > MAX_FINGER_WIDTH_NM[channel]:
        raise NetlistError(path, number, f"finger of {name} is {finger_nm} nm wide, the {channel} zone "
                                         f"takes {MAX_FINGER_WIDTH_NM[channel]} nm, raise ng")

    base = "M" + name[1:]
    names = [base] if fingers == 1 else [f"{base}_{index}" for index in range(fingers)]
    return [Device(finger, (drain, gate, source, bulk), channel, finger_nm, length_nm) for finger in names]


def read_schematic(schematic_path, cell):
    path = Path(schematic_path)
    if not path.is_file():
        raise NetlistError(path, None, "schematic not found")

    ports = None
    devices = []
    inside = False
    for number, text in logical_lines(path):
        keyword = text.split()[0].lower()
        if keyword == ".subckt":
            tokens = text.split()
            if len(tokens) < 2:
                raise NetlistError(path, number, ".subckt without a name")
            if inside:
                raise NetlistError(path, number, "nested .subckt")
            if tokens[1] == cell:
                if ports is not None:
                    raise NetlistError(path, number, f"subckt {cell} defined twice")
                ports = tokens[2:]
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword[0] != "x":
                raise NetlistError(path, number, f"only X devices of the kit are allowed, got '{text}'")
            devices.extend(parse_device(path, number, text))

    if ports is None:
        raise NetlistError(path, None, f"no subckt {cell}")
    if inside:
        raise NetlistError(path, None, f"subckt {cell} has no .ends")
    if not devices:
        raise NetlistError(path, None, f"subckt {cell} has no devices")
    return ports, devices


def format_device(device):
    nets = " ".join(device.nets)
    return f"{device.name} {nets} {device.model} W={device.width_nm / 1000:g}u L={device.length_nm / 1000:g}u"


def write_lclayout_netlist(schematic_path, cell, out_path):
    """Write the M-device copy of a kit-form cell schematic that lclayout reads."""
    ports, devices = read_schematic(schematic_path, cell)
    lines = [f"* {cell} for lclayout, generated from {schematic_path}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [format_device(device) for device in devices]
    lines += [".ends", ""]

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_suffix(out_path.suffix + ".part")
    partial.write_text("\n".join(lines))
    os.replace(partial, out_path)
    return devices


def find_lclayout():
    beside = Path(sys.executable).parent / "lclayout"
    if beside.is_file():
        return str(beside)
    return shutil.which("lclayout")


def run(cell, out_root, lclayout=None, ignore_lvs=False, timeout=900):
    run_dir = Path(out_root) / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{cell}.lclayout.spice"
    write_lclayout_netlist(REPOSITORY / "cells" / cell / f"{cell}.spice", cell, netlist)

    lclayout = lclayout or find_lclayout()
    if lclayout is None:
        raise SystemExit("lclayout not found, run with the venv that has it or pass --lclayout")

    # A placement file that exists is reused, so a stale one is removed first
    placement = run_dir / f"{cell}.placement.json"
    placement.unlink(missing_ok=True)
    gds = run_dir / f"{cell}.gds"
    gds.unlink(missing_ok=True)

    command = [lclayout, "--tech", str(TECH_FILE), "--netlist", str(netlist), "--cell", cell,
               "--output-dir", str(run_dir), "--placement-file", str(placement)]
    if ignore_lvs:
        command.append("--ignore-lvs")

    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(REPOSITORY), environment.get("PYTHONPATH")]))

    log = run_dir / "lclayout.log"
    with log.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, timeout=timeout)

    if result.returncode != 0 or not gds.is_file():
        tail = log.read_text().splitlines()[-15:]
        raise SystemExit(f"lclayout failed on {cell} (exit {result.returncode}), see {log}\n" + "\n".join(tail))
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--out", default="build/lclayout")
    parser.add_argument("--lclayout", help="lclayout command, default the one beside this Python")
    parser.add_argument("--ignore-lvs", action="store_true", help="keep the layout when lclayout's LVS fails")
    args = parser.parse_args(argv)

    try:
        gds = run(args.cell, args.out, lclayout=args.lclayout, ignore_lvs=args.ignore_lvs)
    except NetlistError as error:
        raise SystemExit(f"error: {error}")
    print(gds)


if __name__ == "__main__":
    main()
