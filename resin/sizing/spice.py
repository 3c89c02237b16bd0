"""ngspice runs for the sizing code: corners, kit models and the figures a deck prints.

Each corner of the sampler's limits file becomes a model header from the kit's combined library.
A deck runs in a folder of its own with one thread, and its `name = value` lines are read strictly,
so a missing, repeated or unreadable figure stops the sizing with the deck's log named.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sampler.limits.toml"
KITS = ("sky130A",)
LIBRARY = "libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("high", "low")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"

    def describe(self) -> str:
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        if self.res != "nominal" or self.cap != "nominal":
            text += f", res {self.res}, cap {self.cap}"
        return text


def corners(path: str | os.PathLike = LIMITS) -> list[Corner]:
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise SpiceError(f"cannot read corners from {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nominal"), entry.get("cap", "nominal"))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')!r} is incomplete ({error})") from None
        check_corner(corner)
        found.append(corner)
    if not found:
        raise SpiceError(f"{path} holds no corners")
    return found


def corner(name: str, path: str | os.PathLike = LIMITS) -> Corner:
    for each in corners(path):
        if each.name == name:
            return each
    raise SpiceError(f"no corner {name!r} in {path}")


def check_corner(corner: Corner) -> None:
    if corner.process not in PROCESSES:
        raise SpiceError(f"corner {corner.name}: process {corner.process!r} is not one of {PROCESSES}")
    if (corner.res == "nominal") != (corner.cap == "nominal"):
        raise SpiceError(f"corner {corner.name}: the kit has res and cap corners only together")
    if corner.res != "nominal" and not {corner.res, corner.cap} <= set(PASSIVE_CORNERS):
        raise SpiceError(f"corner {corner.name}: res and cap must be high or low")
    if not corner.vdd > 0:
        raise SpiceError(f"corner {corner.name}: vdd = {corner.vdd} V must be positive")


# kit models

def kit_library(kit: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> Path:
    if kit not in KITS:
        raise SpiceError(f"kit {kit!r} is not supported; the sizing runs on {', '.join(KITS)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / kit / LIBRARY
    if not library.is_file():
        raise SpiceError(f"kit {kit!r} is not installed: {library} is missing (PDK_ROOT={root})")
    return library


def header(corner: Corner, kit: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> str:
    """Model lines and temperature for one corner."""
    check_corner(corner)
    library = kit_library(kit, pdk_root)
    if corner.res == "nominal":
        lines = [f".lib \"{library}\" {corner.process}"]
    else:
        lines = passive_section(library, corner)
    return "\n".join(lines + [f".temp {corner.temp:g}"]) + "\n"


def passive_section(library: Path, corner: Corner) -> list:
    """The kit's section for the process with its res and cap files swapped for the corner's.

    The combined library pairs each transistor corner with nominal passives, so the section is
    copied and its parameter and legacy res/cap includes are pointed at the high or low files.
    """
    text = library.read_text()
    match = re.search(rf"^\.lib {corner.process}\s*$(.*?)^\.endl {corner.process}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise SpiceError(f"{library} has no section {corner.process}")
    swaps = {"parameters_res_nom": f"parameters_res_{corner.res}",
             "parameters_cap_nom": f"parameters_cap_{corner.cap}",
             "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}"}
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            name = words[1]
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = library.parent / name
            if not path.is_file():
                raise SpiceError(f"kit file {path} is missing for corner {corner.name}")
            lines.append(f".include \"{path}\"")
        elif words and not line.startswith("*"):
            lines.append(line)
    if sum(any(new in line for new in swaps.values()) for line in lines) < 3:
        raise SpiceError(f"{library} section {corner.process} lacks its res and cap includes")
    return lines


# runs

def parse(text: str, names: list, source: str = "ngspice output") -> dict:
    """The value printed under each name, exactly once each."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.match(line):
            raise SpiceError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        if name in found:
            raise SpiceError(f"{source}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{source}: {name} has the unreadable value {word!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {name} = {word} is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def simulate(deck: str, names: list, folder: str | os.PathLike | None = None) -> dict:
    """Run a deck in batch mode and return the figures it prints under the given names."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="resin-sizing-") as scratch:
            return simulate(deck, names, scratch)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    source = str(folder / "run.log")
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SpiceError(f"ngspice failed with status {done.returncode} ({source}): {tail}")
    return parse(log, names, source)
