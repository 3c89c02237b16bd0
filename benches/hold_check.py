"""Hand check of the hold feedthrough on one path, with the cross-coupled dummies taken off the plates.

With the dummies in place the two inputs' coupling cancels and the figure says little about the
off switch. So the schematic is copied with every Mdummy drain moved off xp and xn, the hold deck
runs on that copy, and the reading must match the off main switch's Cds over C_total within 3 dB.
Cds comes from AC runs of the switch's own fingers at the hold bias across the input swing, and
C_total from the MIM units that the netlist puts on xp, each measured by an AC run at the corner.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hold_post import figures as post_figures  # noqa: E402
from runlog import BenchError  # noqa: E402

from resin import schematic  # noqa: E402
from resin.schematic import NetlistError  # noqa: E402
from resin.sizing import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "sampler.spice"
DECK = ROOT / "benches" / "hold.sp"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TONE = 31 / 128 * 40e6
SWING = 0.25
LEVELS = 50
TOLERANCE_DB = 3.0
DUMMIES = {"xmdummy_p": "xp", "xmdummy_n": "xn"}
OPEN_DRAIN = {"xp": "dummy_drain_p", "xn": "dummy_drain_n"}


def undummied(text: str) -> str:
    """The netlist with the drain of every Mdummy finger moved from its plate to a net of its own."""
    lines, moved = [], {name: 0 for name in DUMMIES}
    for line in text.splitlines():
        words = line.split()
        stem = words[0].lower().split("[")[0] if words else ""
        if stem in DUMMIES:
            plate = DUMMIES[stem]
            if len(words) < 6 or words[1] != plate:
                raise NetlistError(f"{words[0]} does not have its drain on {plate}: {line.strip()!r}")
            words[1] = OPEN_DRAIN[plate]
            line = " ".join(words)
            moved[stem] += 1
        lines.append(line)
    if not moved["xmdummy_p"] or moved["xmdummy_p"] != moved["xmdummy_n"]:
        raise NetlistError(f"dummy fingers found: {moved}; expected the same number on each side, at least one")
    return "\n".join(lines) + "\n"


def size(instance, key: str) -> float:
    try:
        return float(instance.parameters[key])
    except (KeyError, ValueError):
        raise NetlistError(f"{instance.name} has no readable {key.upper()}") from None


def plate_units(subckts: dict, plate: str = "xp") -> list:
    """(W, L) of every MIM unit of the sampler with a plate on the given net."""
    sampler = subckts.get("sampler")
    if sampler is None:
        raise NetlistError("the netlist has no subcircuit sampler")
    units = [(size(i, "w"), size(i, "l")) for i in sampler.instances
             if i.target.lower() == MIM and plate in i.nets]
    if not units:
        raise NetlistError(f"no {MIM} unit of sampler has a plate on {plate}")
    return units


def switch_fingers(subckts: dict) -> list:
    """(W, L) of every Mswitch finger of the bootstrap block."""
    block = subckts.get("bootstrap")
    if block is None:
        raise NetlistError("the netlist has no subcircuit bootstrap")
    fingers = [(size(i, "w"), size(i, "l")) for i in block.instances
               if i.name.lower().startswith("xmswitch") and i.target.lower() == NFET]
    if not fingers:
        raise NetlistError(f"bootstrap holds no {NFET} finger named Mswitch")
    return fingers


def levels(swing: float = SWING, bins: int = LEVELS) -> list:
    """Input levels against the plate at the middle of each of the bins across the swing."""
    width = 2 * swing / bins
    return [-swing + width * (k + 0.5) for k in range(bins)]


def device_deck(corner, fingers: list, units: list) -> tuple:
    """AC runs of the off switch at each input level, the plate at vcm, and of one MIM unit of each size."""
    middle = corner.vdd / 2
    lines = [f"* off switch coupling and MIM units at {corner.name}", spice.header(corner).rstrip(), "",
             "* off switch, gate and bulk on vss, the input end driven, the plate end at vcm",
             f"Vinput input 0 dc {middle:g} ac 1", f"Vplate plate 0 dc {middle:g} ac 0"]
    lines += [f"xswitch{k} plate 0 input 0 {NFET} w={w:g} l={l:g} nf=1" for k, (w, l) in enumerate(fingers)]
    sides = sorted(set(units))
    lines += ["", "* MIM units"]
    for k, (w, l) in enumerate(sides):
        lines += [f"Vunit{k} unit{k} 0 dc 0 ac 1", f"xunit{k} unit{k} 0 {MIM} w={w:g} l={l:g}"]
    omega = 2 * math.pi * TONE
    lines += ["", ".control", f"ac lin 1 {TONE:g} {TONE:g}"]
    names = []
    for k in range(len(sides)):
        lines += [f"let unit{k} = real(imag(-i(vunit{k})) / {omega:.10g})", f"echo unit{k} = $&unit{k}"]
        names.append(f"unit{k}")
    for k, level in enumerate(levels()):
        lines += [f"alter vinput dc = {middle + level:.6g}", f"ac lin 1 {TONE:g} {TONE:g}",
                  f"let coupling{k} = real(imag(i(vplate)) / {omega:.10g})", f"echo coupling{k} = $&coupling{k}"]
        names.append(f"coupling{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, sides


def effective_coupling(couplings: list, swing: float = SWING, points: int = 1024) -> float:
    """Coupling that a sine of the given peak sees at its fundamental, from the coupling at each level.

    The plate's charge is the integral of the coupling over the input level, and its fundamental over
    the peak is the figure. The model's coupling changes sign where the switch's source and drain
    swap, so neither side's value alone gives the fundamental.
    """
    width = 2 * swing / len(couplings)
    edges = np.linspace(-swing, swing, len(couplings) + 1)
    charge = np.concatenate([[0.0], np.cumsum(np.array(couplings) * width)])
    angle = 2 * np.pi * np.arange(points) / points
    held = np.interp(swing * np.sin(angle), edges, charge)
    return 2 * np.mean(held * np.sin(angle)) / swing


def bench_deck(deck_text: str, netlist: Path, corner) -> str:
    """The hold deck as signoff would run it, with the models, temperature and netlist put in."""
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, spice.header(corner).rstrip(), f".include \"{netlist}\"", body])


def run_bench(deck_text: str, netlist_text: str, corner, folder: Path) -> dict:
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "sampler.spice"
    netlist.write_text(netlist_text)
    spice.simulate(bench_deck(deck_text, netlist, corner), ["ac_feedthrough_db"], folder)
    try:
        lines = post_figures(*[(folder / name).read_text()
                               for name in ("run.log", "hold_record.txt", "hold_common.txt")])
    except OSError as error:
        raise BenchError(f"the hold deck wrote no record in {folder}: {error}") from None
    return {name: float(value) for name, value in lines}


def agrees(hand_db: float, bench_db: float, cds: float, phase: float, tolerance: float = TOLERANCE_DB) -> bool:
    """Within tolerance in level, and in phase with the input exactly when the coupling is positive."""
    return abs(bench_db - hand_db) <= tolerance and (cds > 0) == (abs(phase) < 90)


def check(corner_name: str, folder: Path, netlist: Path = NETLIST, deck: Path = DECK) -> list:
    corner = spice.corner(corner_name)
    try:
        text = netlist.read_text()
        deck_text = deck.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    subckts = schematic.parse(text)
    units = plate_units(subckts)
    deck_lines, names, sides = device_deck(corner, switch_fingers(subckts), units)
    devices = spice.simulate(deck_lines, names, folder / "devices")
    unit_c = {side: devices[f"unit{k}"] for k, side in enumerate(sides)}
    if not all(value > 0 for value in unit_c.values()):
        raise BenchError(f"a MIM unit reads a capacitance that is not positive: {unit_c}")
    c_total = sum(unit_c[side] for side in units)
    couplings = [devices[f"coupling{k}"] for k in range(LEVELS)]
    cds = effective_coupling(couplings)
    if cds == 0:
        raise BenchError("the off switch shows no coupling at all")
    hand = 20 * math.log10(abs(cds) / c_total)

    open_plates = run_bench(deck_text, undummied(text), corner, folder / "undummied")
    with_dummies = run_bench(deck_text, text, corner, folder / "schematic")
    bench = open_plates["feedthrough_db"]
    phase = open_plates["phase_deg"]
    in_phase = bench + 20 * math.log10(max(abs(math.cos(math.radians(phase))), 1e-15))
    return [("cds_af", f"{cds * 1e18:.2f}"),
            ("cds_below_af", f"{couplings[LEVELS // 2 - 1] * 1e18:.2f}"),
            ("cds_above_af", f"{couplings[LEVELS // 2] * 1e18:.2f}"),
            ("units_on_xp", len(units)),
            ("c_total_ff", f"{c_total * 1e15:.1f}"),
            ("hand_db", f"{hand:.2f}"),
            ("undummied_db", f"{bench:.2f}"),
            ("undummied_phase_deg", f"{phase:.1f}"),
            ("undummied_in_phase_db", f"{in_phase:.2f}"),
            ("undummied_ac_db", f"{bench - open_plates['ac_difference_db']:.2f}"),
            ("hand_difference_db", f"{bench - hand:.2f}"),
            ("schematic_db", f"{with_dummies['feedthrough_db']:.2f}"),
            ("schematic_floor_db", f"{with_dummies['floor_db']:.1f}"),
            ("agrees", int(agrees(hand, bench, cds, phase)))]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "hold_check")
    arguments = parser.parse_args(argv)
    try:
        lines = check(arguments.corner, arguments.runs, arguments.netlist)
    except (BenchError, NetlistError, spice.SpiceError) as error:
        print(f"hold_check: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0 if dict(lines)["agrees"] else 1


if __name__ == "__main__":
    sys.exit(main())
