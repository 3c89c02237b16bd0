"""Cds,eff of the extracted input switch in hold at every corner, from a run of the hold bench.

The hold bench reads the in-side plates against the differential input, so the feedthrough times
the capacitance on one plate is the net coupling of the input into it, the switch's less the
dummy's. C_total is the sum of the MIM units that the schematic puts on xp, each measured by an
AC run at the corner. The figure is held to the architecture's 0.3 fF bound.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from runlog import BenchError, read_values

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from resin import schematic  # noqa: E402
from resin.schematic import NetlistError  # noqa: E402
from resin.sizing import spice  # noqa: E402

from hold_check import MIM, TONE, plate_units  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "sampler.spice"
CDS_EFF_MAX = 0.3e-15
FIGURES = ("feedthrough_db", "phase_deg")
LINE = re.compile(r"^\s*(feedthrough_db|phase_deg)\s*=\s*(\S+)\s*$")


def read_corner(text: str, corner: str) -> dict:
    values = read_values(text, LINE, FIGURES, "hold figure", prefix=f"{corner} ",
                         accept=lambda value: math.isfinite(value))
    if values["feedthrough_db"] >= 0:
        raise BenchError(f"{corner}: feedthrough_db = {values['feedthrough_db']} dB is not below the input")
    if abs(values["phase_deg"]) > 180:
        raise BenchError(f"{corner}: phase_deg = {values['phase_deg']} is not an angle")
    return values


def read_run(folder: Path, corners: list) -> dict:
    """feedthrough_db and phase_deg of every corner, from the post logs of signoff sim ... hold."""
    if not corners:
        raise BenchError("no corners to read")
    found = {}
    for corner in corners:
        log = folder / "spec" / "hold" / corner / "post.log"
        try:
            text = log.read_text()
        except OSError:
            raise BenchError(f"no hold figures for {corner} at {log}") from None
        found[corner] = read_corner(text, corner)
    return found


def unit_deck(corner, sides: list) -> tuple:
    lines = [f"* MIM units on xp at {corner.name}", spice.header(corner).rstrip()]
    for k, (w, l) in enumerate(sides):
        lines += [f"Vunit{k} unit{k} 0 dc 0 ac 1", f"xunit{k} unit{k} 0 {MIM} w={w:g} l={l:g}"]
    omega = 2 * math.pi * TONE
    lines += [".control", f"ac lin 1 {TONE:g} {TONE:g}"]
    names = []
    for k in range(len(sides)):
        lines += [f"let unit{k} = real(imag(-i(vunit{k})) / {omega:.10g})", f"echo unit{k} = $&unit{k}"]
        names.append(f"unit{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def c_total(corner_name: str, netlist: Path, folder: Path) -> float:
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    units = plate_units(schematic.parse(text))
    sides = sorted(set(units))
    deck, names = unit_deck(spice.corner(corner_name), sides)
    values = spice.simulate(deck, names, folder / corner_name)
    each = {side: values[f"unit{k}"] for k, side in enumerate(sides)}
    if not all(value > 0 for value in each.values()):
        raise BenchError(f"{corner_name}: a MIM unit reads a capacitance that is not positive: {each}")
    return sum(each[side] for side in units)


def couplings(text: str) -> dict:
    """Summed C elements of a flat extracted netlist between each pair of nets, the subnodes of a
    net (NAME__...) taken as the net."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable capacitor on line {number}: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"bad capacitance on line {number}: {line.strip()!r}")
        a, b = (word.split("__")[0].lower() for word in words[1:3])
        key = tuple(sorted((a, b)))
        found[key] = found.get(key, 0.0) + value
    return found


def wiring(text: str) -> list:
    """The input-to-plate couplings of the extracted block, and the Cds,eff they add up to, signed
    positive where the switch's path is the larger."""
    found = couplings(text)
    pairs = {f"{plate}_{side}": found.get(tuple(sorted((plate, side))), 0.0)
             for plate in ("xp", "xn") for side in ("inp", "inn")}
    if not all(pairs.values()):
        raise BenchError(f"the extracted netlist lacks a coupling of a plate to an input: {pairs}")
    own = {"xp": pairs["xp_inp"] - pairs["xp_inn"], "xn": pairs["xn_inn"] - pairs["xn_inp"]}
    plate_wiring = sum(value for key, value in found.items() if "xp" in key and key != ("xp", "xp"))
    return [*((f"{name}_ff", f"{value * 1e15:.3f}") for name, value in pairs.items()),
            ("wiring_cds_eff_ff", f"{(own['xp'] + own['xn']) / 2 * 1e15:.3f}"),
            ("xp_wiring_ff", f"{plate_wiring * 1e15:.1f}")]


def cds_eff(feedthrough_db: float, total: float) -> float:
    return 10 ** (feedthrough_db / 20) * total


def report(found: dict, totals: dict, limit: float = CDS_EFF_MAX) -> tuple:
    """One line a corner, the greatest Cds,eff, and whether it holds the bound."""
    missing = [corner for corner in found if corner not in totals]
    if missing or not found:
        raise BenchError(f"no C_total for {', '.join(missing) or 'any corner'}")
    figures = {}
    lines = []
    for corner, values in found.items():
        total = totals[corner]
        if not total > 0:
            raise BenchError(f"{corner}: C_total = {total} is not a capacitance")
        figures[corner] = cds_eff(values["feedthrough_db"], total)
        sense = "switch" if abs(values["phase_deg"]) < 90 else "dummy"
        lines.append(f"{corner} feedthrough_db = {values['feedthrough_db']:.3f} phase_deg = "
                     f"{values['phase_deg']:.1f} c_total_ff = {total * 1e15:.1f} "
                     f"cds_eff_ff = {figures[corner] * 1e15:.4f} larger = {sense}")
    worst = max(figures, key=lambda corner: figures[corner])
    holds = figures[worst] <= limit
    lines.append(f"greatest cds_eff_ff = {figures[worst] * 1e15:.4f} at {worst}")
    lines.append(f"Cds,eff {'holds' if holds else 'exceeds'} {limit * 1e15:g} fF "
                 f"{'at every corner' if holds else f'at {worst}'}")
    return lines, holds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim ... hold")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "cds_eff")
    parser.add_argument("--corner", action="append", help="read only these corners (default: all ten)")
    parser.add_argument("--extracted", type=Path, help="also sum the couplings of this flat extracted netlist")
    args = parser.parse_args(argv)
    try:
        corners = args.corner or [corner.name for corner in spice.corners()]
        found = read_run(args.run, corners)
        totals = {corner: c_total(corner, args.netlist, args.runs) for corner in corners}
        lines, holds = report(found, totals)
        if args.extracted:
            lines += [f"extracted {name} = {value}" for name, value in wiring(args.extracted.read_text())]
    except (BenchError, NetlistError, spice.SpiceError, OSError, ValueError) as error:
        print(f"cds_eff: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
