"""Extracted capacitance of the boosted nodes, and their whole Cp against the alpha bench.

The wiring share of a node is the sum of every extracted capacitor with one end on the net or on one
of its pieces (NET__*). The compare command adds the device part that the sizing code measures at
ff_hot, and holds the sum within a factor of 2 of Cp_eff = Cb (1 / alpha - 1) from the alpha bench.
"""

import argparse
import re
import sys
from pathlib import Path

from spice_values import spice_value

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from resin.cells.common import ParameterError  # noqa: E402
from resin.sizing import spice, switch  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 3.725
FACTOR = 2.0
CORNER = "ff_hot"

# gate widths (um) on each boosted node as the sizing code counts them, and the cascode drain
BOOTSTRAP_GATES = 6 * 2.0 + 2.0 + 1.0
BOOTSTRAP_JUNCTION = 1.0
DRIVER_GATES = 30 * 2.0 + 4 * 2.0
DRIVER_JUNCTION = 2 * 2.0

ALPHA_LINE = re.compile(r"^\s*(alpha_lo|alpha_hi|alpha_driver)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class NetlistError(RuntimeError):
    pass


def number(text: str, noun: str, line: str) -> float:
    try:
        return spice_value(text)
    except ValueError:
        raise NetlistError(f"unreadable {noun} in {line.strip()!r}") from None


def on_net(node: str, net: str) -> bool:
    return node == net or node.startswith(net + "__")


def wiring(text: str, net: str) -> float:
    """Extracted capacitance from net and its pieces to every other net, in F."""
    total = 0.0
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line without two nets and a value: {line.strip()!r}")
        if any(not PARAMETER.match(word) for word in words[4:]):
            raise NetlistError(f"unreadable words after the value in {line.strip()!r}")
        value = number(words[3], "capacitance", line)
        if value < 0:
            raise NetlistError(f"negative capacitance in {line.strip()!r}")
        ends = [on_net(node, net) for node in words[1:3]]
        if any(ends):
            found = True
        # a capacitor between two pieces of the net is inside it
        if ends[0] != ends[1]:
            total += value
    if not found:
        raise NetlistError(f"no extracted capacitor on the net {net!r}")
    return total


def mim_units(text: str, top: str = "top", bottom: str = "bottom") -> int:
    """Count of 3.725 um MIM units from top to bottom, each device's m counted."""
    units = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or MIM not in words:
            continue
        at = words.index(MIM)
        if at != 3:
            raise NetlistError(f"MIM unit without two plates: {line.strip()!r}")
        if not (on_net(words[1], top) and on_net(words[2], bottom)):
            continue
        parameters = {}
        for word in words[4:]:
            match = PARAMETER.match(word)
            if not match:
                raise NetlistError(f"unreadable MIM parameter in {line.strip()!r}")
            parameters[match.group(1).lower()] = number(match.group(2), match.group(1), line)
        if set(parameters) < {"w", "l"}:
            raise NetlistError(f"MIM unit without w and l: {line.strip()!r}")
        if any(abs(parameters[side] - UNIT_SIDE) > 1e-6 for side in ("w", "l")):
            raise NetlistError(f"MIM unit is not {UNIT_SIDE} um square: {line.strip()!r}")
        count = parameters.get("m", parameters.get("mult", 1.0))
        if count != int(count) or count < 1:
            raise NetlistError(f"MIM multiplier is not a whole number: {line.strip()!r}")
        units += int(count)
    if units == 0:
        raise NetlistError(f"no {MIM} unit from {top!r} to {bottom!r}")
    return units


def read_alphas(text: str) -> dict:
    values = {}
    for line in text.splitlines():
        match = ALPHA_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise NetlistError(f"unreadable {name}: {line.strip()!r}") from None
        if name in values or not 0 < number_value < 1:
            raise NetlistError(f"repeated or impossible {name}: {line.strip()!r}")
        values[name] = number_value
    missing = [name for name in ("alpha_lo", "alpha_hi", "alpha_driver") if name not in values]
    if missing:
        raise NetlistError(f"the alpha run prints no {', '.join(missing)}")
    return values


def cp_eff(cb: float, alpha: float) -> float:
    return cb * (1 / alpha - 1)


def within(model: float, bench: float, factor: float = FACTOR) -> bool:
    return bench > 0 and 1 / factor <= model / bench <= factor


def compare(bootstrap: str, driver: str, alphas: dict, gate_per_um: float, junction_per_um: float,
            unit_c: float) -> tuple:
    """Rows of (node, wiring, device part, Cp, Cb, alpha name, Cp_eff, within) in F."""
    rows = []
    for node, text, gates, junction, names in (
            ("bootstrap gate", bootstrap, BOOTSTRAP_GATES, BOOTSTRAP_JUNCTION, ("alpha_hi", "alpha_lo")),
            ("sum_driver gate", driver, DRIVER_GATES, DRIVER_JUNCTION, ("alpha_driver",))):
        extracted = wiring(text, "gate")
        devices = gate_per_um * gates + junction_per_um * junction
        cb = mim_units(text) * unit_c
        for name in names:
            bench = cp_eff(cb, alphas[name])
            rows.append((node, extracted, devices, devices + extracted, cb, name, bench,
                         within(devices + extracted, bench)))
    return rows


def sizing_parameters(corner_name: str = CORNER, folder: str = "build/node_cap"):
    corners = {corner.name: corner for corner in spice.corners()}
    if corner_name not in corners:
        raise NetlistError(f"no corner {corner_name} in the limits file")
    found = switch.measure(corners[corner_name], switch.Sizes(), folder)
    return found.gate_per_um, found.junction_per_um, found.unit_c


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("wiring", help="extracted capacitance on one net")
    single.add_argument("netlist")
    single.add_argument("net")
    both = commands.add_parser("compare", help="whole Cp against the alpha bench at ff_hot")
    both.add_argument("--bootstrap", default="build/extracted/bootstrap.spice")
    both.add_argument("--driver", default="build/extracted/sum_driver.spice")
    both.add_argument("--alpha", required=True, help="run.log of the alpha bench at ff_hot")
    args = parser.parse_args(argv)

    try:
        if args.command == "wiring":
            value = wiring(Path(args.netlist).read_text(), args.net)
            print(f"{args.net}_wiring_ff = {value * 1e15:.3f}")
            return 0
        texts = Path(args.bootstrap).read_text(), Path(args.driver).read_text()
        alphas = read_alphas(Path(args.alpha).read_text())
        gate_per_um, junction_per_um, unit_c = sizing_parameters()
        rows = compare(*texts, alphas, gate_per_um, junction_per_um, unit_c)
    except (OSError, NetlistError, spice.SpiceError, switch.SizingError, ParameterError) as error:
        print(f"node_cap: {error}", file=sys.stderr)
        return 1

    print(f"corner {CORNER}, MIM unit {unit_c * 1e15:.2f} fF, gate {gate_per_um * 1e15:.4f} fF/um")
    good = True
    for node, extracted, devices, total, cb, name, bench, ok in rows:
        print(f"{node}: wiring {extracted * 1e15:.2f} fF, devices {devices * 1e15:.2f} fF, "
              f"Cp {total * 1e15:.2f} fF, Cb {cb * 1e15:.1f} fF, {name} {alphas[name]:.5f}, "
              f"Cp_eff {bench * 1e15:.2f} fF, ratio {total / bench:.3f}, "
              f"{'within' if ok else 'outside'} a factor of {FACTOR:g}")
        good = good and ok
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
