"""Worst |Vgs| or |Vgd| of every MOSFET in the sampler over a power-up and full-scale transient.

The MOSFETs are read from $SIGNOFF_NETLIST through every level of subcircuit below the cell (the
xschem netlist) or from one flat subcircuit (Magic's), and each terminal is turned into the name
ngspice gives its node. One transient saves only those nodes, and the script takes the largest
gate-source and gate-drain voltage of each device from the table ngspice writes. A line, device or
node it cannot read fails the run.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PORTS = ("inp inn xp xn b1p b1n c1p c1n " + " ".join(f"dacp{k}" for k in range(8)) + " "
         + " ".join(f"dacn{k}" for k in range(8)) + " sump sumn vcm phi1 phi1e vdd vss").split()
BENCH_NETS = {port: ("vcm" if port.startswith("dac") else port) for port in PORTS}
KIT_MOSFET = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
GROUND = {"0", "gnd"}
PASSIVE = set("cdlrvie")
PERIOD = 25e-9
RAMP = 100e-9
STOP = 400e-9
TABLE = "stress_nodes.txt"
DECK = "stress.sp"
LOG = "stress.log"


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    element: str


def logical_lines(text: str) -> list[str]:
    """Lines of a SPICE netlist with comments dropped, continuations joined and names lowercased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_subcircuits(text: str) -> dict:
    """Each subcircuit's ports and element lines, by name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise StressError(f"unreadable or nested subcircuit line: {line!r}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends without a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current][1].append(words)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subcircuits


def mosfets(subcircuits: dict, cell: str, nets: dict, path: str = "xdut") -> list[Mosfet]:
    """Every MOSFET below the instance at path, with its nodes named as ngspice names them."""
    if cell not in subcircuits:
        raise StressError(f"no subcircuit {cell} in the netlist")
    ports, elements = subcircuits[cell]
    if len(ports) != len(nets):
        raise StressError(f"subcircuit {cell} has {len(ports)} ports, its instance {path} "
                          f"connects {len(nets)}")
    mapping = dict(zip(ports, nets))

    def node(name: str) -> str:
        if name in mapping:
            return mapping[name]
        return "0" if name in GROUND else f"{path}.{name}"

    found = []
    for words in elements:
        element = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if element[0] == "m":
            if len(nodes) < 5:
                raise StressError(f"unreadable MOSFET {path}.{element}: {' '.join(words)!r}")
            drain, gate, source = (node(n) for n in nodes[:3])
            found.append(Mosfet(f"{path}.{element}", drain, gate, source, nodes[4], element))
        elif element[0] == "x":
            if len(nodes) < 2:
                raise StressError(f"unreadable instance {path}.{element}: {' '.join(words)!r}")
            model, terminals = nodes[-1], nodes[:-1]
            if KIT_MOSFET.match(model):
                if len(terminals) != 4:
                    raise StressError(f"MOSFET {path}.{element} has {len(terminals)} terminals, not 4")
                drain, gate, source = (node(n) for n in terminals[:3])
                found.append(Mosfet(f"{path}.{element}", drain, gate, source, model, element))
            elif model in subcircuits:
                found += mosfets(subcircuits, model, [node(n) for n in terminals], f"{path}.{element}")
            elif not KIT_DEVICE.match(model):
                raise StressError(f"instance {path}.{element} of unknown subcircuit {model}")
        elif element[0] not in PASSIVE:
            raise StressError(f"unreadable element {path}.{element}: {' '.join(words)!r}")
    return found


def read_devices(text: str, cell: str) -> list[Mosfet]:
    devices = mosfets(read_subcircuits(text), cell, [BENCH_NETS[port] for port in PORTS])
    if not devices:
        raise StressError(f"no MOSFET in {cell}")
    return devices


def probe_nodes(devices) -> list[str]:
    return sorted({n for d in devices for n in (d.drain, d.gate, d.source)} - {"0"})


def inner_device(device: Mosfet) -> str:
    """The ngspice name of the model device, for @-probes of its own terminal voltages."""
    if device.element.startswith("m"):
        return f"m.{device.name}"
    return f"m.{device.name}.m{device.model}"


def steps() -> str:
    """PWL points of a sign that is 0 during the supply ramp and then flips at every mid-hold."""
    points = ["0 0"]
    before, level = 0, 1
    for k in range(round(RAMP / PERIOD), round(STOP / PERIOD)):
        start = k * PERIOD * 1e9
        points += [f"{start:g}n {before}", f"{start + 0.05:g}n {level}"]
        before, level = level, -level
    return " ".join(points)


def deck(header: str, netlist: str, cell: str, devices, vdd: float, check: Mosfet | None = None,
         step_ps: float = 25) -> str:
    nodes = probe_nodes(devices)
    vectors = " ".join(f"v({n})" for n in nodes)
    lines = [
        f"* {cell} stress: power-up with empty bootstrap capacitors, then full-scale steps",
        f".include {header}",
        f".include {netlist}",
        f".param swing=0.25 supply={vdd}",
        "",
        "* supply ramp from 0 V, and clocks and vcm that follow it",
        f"Vdd vdd 0 pwl(0 0 {RAMP * 1e9:g}n {{supply}})",
        "Vss vss 0 0",
        "Evcm vcm 0 vdd 0 0.5",
        "Vtrack track 0 pulse(0 1 7.5n 50p 50p 9.95n 25n)",
        "Vearly early 0 pulse(0 1 7.5n 50p 50p 9.65n 25n)",
        "Bphi1 phi1 0 v=v(vdd)*v(track)",
        "Bphi1e phi1e 0 v=v(vdd)*v(early)",
        "",
        "* full-scale differential steps at every mid-hold once the supply is up",
        f"Vsign sign 0 pwl({steps()})",
        "Einp inp vcm sign 0 {swing}",
        "Einn inn vcm sign 0 {-swing}",
        "",
        "Xdut " + " ".join(BENCH_NETS[port] for port in PORTS) + f" {cell}",
        "",
        "* uic starts every node, the bootstrap capacitors too, at 0 V. The 25 ps default step keeps",
        "* clear of the timestep-too-small failure at 82.5 ns that a 20 ps step ran into on a test netlist.",
        f".tran {step_ps:g}p {STOP * 1e9:g}n 0 {step_ps:g}p uic",
        "",
        ".control",
        f"save {vectors}",
    ]
    if check is not None:
        lines.append(f"save @{inner_device(check)}[vgs] @{inner_device(check)}[vds]")
    # KLU runs this start from 0 V into a timestep-too-small failure on the extracted block (tt, 114 ns,
    # after 20 minutes), where the sparse solver takes 37 s, so the deck goes back to sparse.
    lines += ["option sparse", "run", "set wr_singlescale", f"wrdata {TABLE} {vectors}"]
    if check is not None:
        inner = inner_device(check)
        lines += [f"let direct_vgs = abs(@{inner}[vgs])",
                  f"let direct_vgd = abs(@{inner}[vgs] - @{inner}[vds])",
                  "meas tran direct_vgs_max max direct_vgs",
                  "meas tran direct_vgd_max max direct_vgd"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(text: str, nodes) -> tuple:
    """Time and each node's voltage from wrdata's table, whose columns follow the order of nodes."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise StressError(f"unreadable number in the node table: {line.strip()[:60]!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise StressError("ragged line in the node table")
    if len(rows) < 2:
        raise StressError("node table is empty or short")
    table = np.array(rows)
    if table.shape[1] != 1 + len(nodes):
        raise StressError(f"node table has {table.shape[1] - 1} node columns, expected {len(nodes)}")
    if not np.all(np.isfinite(table)):
        raise StressError("node table holds a non-finite value")
    columns = {name: table[:, 1 + k] for k, name in enumerate(nodes)}
    columns["0"] = np.zeros(len(table))
    return table[:, 0], columns


def worst(devices, time, columns) -> tuple:
    """The largest |Vgs| or |Vgd| of any device, as (volts, device, 'vgs' or 'vgd', time)."""
    result = None
    for device in devices:
        gate = columns[device.gate]
        for kind, other in (("vgs", device.source), ("vgd", device.drain)):
            magnitude = np.abs(gate - columns[other])
            k = int(np.argmax(magnitude))
            if result is None or magnitude[k] > result[0]:
                result = (float(magnitude[k]), device, kind, float(time[k]))
    return result


def simulate(folder: Path, text: str) -> str:
    (folder / DECK).write_text(text)
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / LOG).write_text(output)
    failed = re.search(r"^.*(error|timestep too small|singular matrix).*$", output,
                       re.IGNORECASE | re.MULTILINE)
    if done.returncode != 0 or failed or not (folder / TABLE).exists():
        reason = failed.group(0).strip() if failed else f"exit status {done.returncode}"
        raise StressError(f"ngspice failed ({reason}), see {folder / LOG}")
    return output


def run(cell: str, check_name: str | None, step_ps: float = 25) -> list:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise StressError(f"signoff's environment is incomplete: {error}") from None
    devices = read_devices(Path(netlist).read_text(), cell)
    check = None
    if check_name is not None:
        check = next((d for d in devices if d.name == check_name.lower()), None)
        if check is None:
            raise StressError(f"no MOSFET named {check_name}")
    output = simulate(folder, deck(header, netlist, cell, devices, vdd, check, step_ps))
    time, columns = read_table((folder / TABLE).read_text(), probe_nodes(devices))
    volts, device, kind, when = worst(devices, time, columns)
    other = device.source if kind == "vgs" else device.drain
    lines = [f"vgs_vgd_max_v = {volts:.4f}", f"devices = {len(devices)}",
             f"worst device {device.name} ({device.model}), |{kind}| between {device.gate} and {other} "
             f"at {when * 1e9:.2f} ns"]
    if check is not None:
        for name in ("direct_vgs_max", "direct_vgd_max"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
            if not match:
                raise StressError(f"no {name} in the ngspice output")
            lines.append(f"{name} = {float(match.group(1)):.4f}")
        for kind_name, other_node in (("vgs", check.source), ("vgd", check.drain)):
            value = float(np.max(np.abs(columns[check.gate] - columns[other_node])))
            lines.append(f"table_{kind_name}_max = {value:.4f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", nargs="?", default="sampler")
    parser.add_argument("--meas", metavar="DEVICE",
                        help="also measure this device's own terminal voltages with .meas")
    parser.add_argument("--step-ps", type=float, default=25, help="maximum transient step in ps")
    args = parser.parse_args(argv)
    if not args.step_ps > 0:
        parser.error("--step-ps must be positive")
    try:
        lines = run(args.cell, args.meas, args.step_ps)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
