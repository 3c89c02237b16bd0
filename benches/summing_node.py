"""Extracted capacitance of the summing nets, split by what each capacitor reaches.

The table is read from an extraction in which the substrate is a node of its own (build/untied,
where Magic names it VSUBS, or signoff's netlist of a cell without taps, where it is
untied_substrate). Each summing net's capacitance is split into the vss wires, the substrate, the
other summing nets, the MIM units' own plates (xp, xn) and everything else. The report also holds
the untied totals to signoff's extraction, the substrate share of b1p to the architecture's 0.9 fF
a unit, and that share to a hand figure from the drawn met3.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from spice_values import spice_value

SUMMING = ("b1p", "c1p", "sump", "b1n", "c1n", "sumn")
PLATES = ("xp", "xn")
SHIELD = "vss"
SUBSTRATE = ("VSUBS", "untied_substrate")
MIM = "sky130_fd_pr__cap_mim_m3_1"

HELD = "b1p"
SUBSTRATE_PER_UNIT = 0.9e-15
FACTOR = 2.0
AGREEMENT_PCT = 3.0
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
ROW = "resin:review:summing_parasitic"

# met3 to substrate in Magic's sky130A.tech, extract style ngspice(): aF/um2 and aF/um
MET3_AREA = 12.37e-18
MET3_FRINGE = 40.99e-18
# met3 above the substrate, and the spacing of a shield and of a neighbouring plate, in um
MET3_HEIGHT = 2.786
SHIELD_SPACE = 0.4
PLATE_SPACE = 1.2

# sidewall coupling in the same file, C = length cap / (spacing + offset), in F/um and um
SIDEWALL = {"met1": (44e-18, 0.25), "met2": (50e-18, 0.30), "met3": (74.0e-18, 0.40)}
# spacings in um that an edge facing a vss wire is counted at, each the upper end of its band
WIRE_SPACES = (0.3, 0.4, 0.5, 0.6)
# a drawn study with the wires moved out is read on wider bands as well
STUDY_SPACES = WIRE_SPACES + (1.1, 1.9)
TRACK = 0.8

PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class NetlistError(RuntimeError):
    pass


def net_of(node: str) -> str:
    return node.split("__", 1)[0]


def joined(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text: str, line: str) -> float:
    try:
        value = spice_value(text)
    except ValueError:
        raise NetlistError(f"unreadable value in {line.strip()!r}") from None
    if value < 0 or not math.isfinite(value):
        raise NetlistError(f"impossible value in {line.strip()!r}")
    return value


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """Every capacitor as (net, net, F), with a net's pieces (NET__...) joined to the net."""
    found = []
    for line in joined(text):
        words = line.split(" $", 1)[0].split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4 or any(not PARAMETER.match(word) for word in words[4:]):
            raise NetlistError(f"capacitor line without two nets and a value: {line.strip()!r}")
        found.append((net_of(words[1]), net_of(words[2]), number(words[3], line)))
    if not found:
        raise NetlistError("the netlist holds no capacitor")
    return found


def coupling(caps: list, net: str) -> dict:
    """Capacitance from net to every other net, in F."""
    reached = defaultdict(float)
    seen = False
    for a, b, value in caps:
        if net not in (a, b):
            continue
        seen = True
        if a != b:
            reached[b if a == net else a] += value
    if not seen:
        raise NetlistError(f"no extracted capacitor on the net {net!r}")
    return dict(reached)


def greatest(values: dict) -> tuple[str, float]:
    if not values:
        return "-", 0.0
    return max(sorted(values.items()), key=lambda item: item[1])


def split(caps: list, net: str, plates=PLATES) -> dict:
    """Capacitance of net to vss, the substrate, each other summing net, the given plates and the rest."""
    reached = coupling(caps, net)
    substrate = [name for name in SUBSTRATE if any(name in (a, b) for a, b, _ in caps)]
    if len(substrate) != 1:
        raise NetlistError(f"the netlist has {len(substrate)} substrate nodes ({', '.join(SUBSTRATE)}), "
                           f"not one, so the substrate can't be told from vss")
    others = {name: value for name, value in reached.items()
              if name not in (SHIELD, substrate[0], *SUMMING, *plates)}
    row = {
        "vss": reached.get(SHIELD, 0.0),
        "substrate": reached.get(substrate[0], 0.0),
        "summing": {name: reached[name] for name in SUMMING if name in reached},
        "plates": sum(reached.get(name, 0.0) for name in set(plates)),
        "else": sum(others.values()),
        "greatest": greatest(others),
        "total": sum(reached.values()),
    }
    row["parasitic"] = row["total"] - row["plates"]
    return row


def mim_units(text: str, net: str) -> tuple[int, set]:
    """Count of MIM units whose bottom plate is on net, and the nets of their top plates."""
    units = 0
    tops = set()
    for line in joined(text):
        words = line.split()
        if not words or words[0][0] not in "xX" or MIM not in words:
            continue
        if words.index(MIM) != 3:
            raise NetlistError(f"MIM unit without two plates: {line.strip()!r}")
        if net_of(words[2]) == net:
            units += 1
            tops.add(net_of(words[1]))
    if units == 0:
        raise NetlistError(f"no {MIM} unit has its bottom plate on {net!r}")
    return units, tops


def within(value: float, target: float, factor: float = FACTOR) -> bool:
    return target > 0 and 1 / factor <= value / target <= factor


def fringe_reach(space: float) -> float:
    """Share of an edge's fringe field that still ends on the substrate with a conductor space um beside it."""
    return 2 / math.pi * math.atan(space / MET3_HEIGHT)


def hand_substrate(area: float, shield_edge: float, plate_edge: float, open_edge: float) -> float:
    """Met3 to substrate from drawn area (um2) and edge lengths (um), in F."""
    return MET3_AREA * area + MET3_FRINGE * (shield_edge * fringe_reach(SHIELD_SPACE)
                                             + plate_edge * fringe_reach(PLATE_SPACE) + open_edge)


class Traced:
    """A block flattened with only its top cell's labels, its nets traced from li1 to met5."""

    def __init__(self, gds: Path, cell: str):
        import tempfile

        import klayout.db as db

        sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
        from resin import tech as kit
        from resin.extract import ExtractError, flatten

        self.db = db
        self.tech = kit.load()
        self.layout = db.Layout()
        with tempfile.TemporaryDirectory() as folder:
            flat = Path(folder) / "flat.gds"
            try:
                flatten(gds, cell, flat)
            except ExtractError as error:
                raise NetlistError(str(error)) from None
            self.layout.read(str(flat))
        self.gds, self.cell = gds, cell
        self.top = self.layout.cell(cell)
        self.um = self.layout.dbu

        # connectivity from li1 to met5, the MIM top plate on met4
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: extractor.make_layer(self.index(name), name)
                  for name in ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5",
                               "capm")}
        via3_plate = layers["via3"] & layers["capm"]
        via3_metal = layers["via3"] - layers["capm"]
        extractor.register(via3_plate, "via3_plate")
        extractor.register(via3_metal, "via3_metal")
        chain = [layers[name] for name in ("li1", "mcon", "met1", "via", "met2", "via2", "met3")]
        chain += [via3_metal, layers["met4"], layers["via4"], layers["met5"]]
        for region in chain + [layers["capm"], via3_plate]:
            extractor.connect(region)
        for lower, upper in zip(chain, chain[1:]):
            extractor.connect(lower, upper)
        extractor.connect(layers["capm"], via3_plate)
        extractor.connect(via3_plate, layers["met4"])
        for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
            for purpose in [p for n, p in self.tech.layers if n == name and p in ("label", "pin")]:
                extractor.connect(layers[name], extractor.make_text_layer(self.index(name, purpose),
                                                                          f"{name}_{purpose}"))
        extractor.extract_netlist()
        self.extractor, self.layers = extractor, layers
        self.circuit = extractor.netlist().circuit_by_name(cell)

    def index(self, name: str, purpose: str = "drawing") -> int:
        return self.layout.layer(*self.tech.layer(name, purpose))

    def drawn(self, name: str):
        return self.db.Region(self.top.begin_shapes_rec(self.index(name)))

    def net_shapes(self, name: str, layer: str):
        matches = [net for net in self.circuit.each_net() if net.name == name]
        if len(matches) != 1:
            raise NetlistError(f"{self.gds}: {len(matches)} nets named {name!r} in {self.cell}, not one")
        own = self.extractor.shapes_of_net(matches[0], self.layers[layer], True)
        own.merge()
        return own

    def met3_of(self, name: str):
        return self.net_shapes(name, "met3")

    def grown(self, region, space: float):
        return region.sized(round((space + 0.05) / self.um))


def drawn_met3(gds: Path, cell: str, nets) -> dict:
    """Each net's met3 over the open substrate: area and edge lengths by what lies beside them."""
    traced = Traced(gds, cell)

    # anything under met3 takes its field away from the substrate
    below = traced.db.Region()
    for name in ("li1", "met1", "met2", "poly", "diff", "tap", "nwell"):
        below += traced.drawn(name)
    below.merge()
    met3 = traced.drawn("met3")
    met3.merge()
    um = traced.um
    found = {}
    for name in nets:
        own = traced.met3_of(name)
        others = met3 - own
        edges = own.edges() - own.edges().inside_part(below)
        shield = edges.inside_part(traced.grown(others, SHIELD_SPACE))
        plate = edges.inside_part(traced.grown(others, PLATE_SPACE)) - shield
        found[name] = {"area": (own - below).area() * um * um, "shield_edge": shield.length() * um,
                       "plate_edge": plate.length() * um, "open_edge": (edges - shield - plate).length() * um}
    return found


def beside_vss(gds: Path, cell: str, nets, spaces=WIRE_SPACES) -> dict:
    """Each net's edge length on met1 to met3 that faces a vss wire of the same layer, as
    {(layer, spacing): um}. The dummy plates under capm count as no wire."""
    traced = Traced(gds, cell)
    plates = traced.grown(traced.drawn("capm"), 0.15)
    found = {}
    for name in nets:
        classes = {}
        for layer in SIDEWALL:
            own = traced.net_shapes(name, layer)
            wires = traced.net_shapes(SHIELD, layer) - plates
            taken = traced.db.Edges()
            for space in spaces:
                # only the parts of an edge that face a wire square on
                pairs = own.separation_check(wires, round((space + 0.02) / traced.um), False,
                                             traced.db.Metrics.Projection)
                band = pairs.first_edges()
                band.merge()
                band -= taken
                classes[(layer, space)] = band.length() * traced.um
                taken += band
        found[name] = classes
    return found


def sidewall(lengths: dict, shift: float = 0.0) -> float:
    """Sidewall coupling in F of the given edge lengths, every wire moved shift um further out."""
    total = 0.0
    for (layer, space), length in lengths.items():
        cap, offset = SIDEWALL[layer]
        total += length * cap / (space + shift + offset)
    return total


def table_lines(rows: dict, units: dict, source: str) -> list[str]:
    lines = [f"summing-node capacitance in fF, from {source}",
             f"{'net':<6}{'units':>6}{'vss':>9}{'substrate':>11}{'summing':>9}{'else':>8}{'parasitic':>11}"
             f"{'plates':>8}  greatest else"]
    for net, row in rows.items():
        name, value = row["greatest"]
        lines.append(f"{net:<6}{units[net]:>6}{row['vss'] * 1e15:>9.2f}{row['substrate'] * 1e15:>11.2f}"
                     f"{sum(row['summing'].values()) * 1e15:>9.2f}{row['else'] * 1e15:>8.2f}"
                     f"{row['parasitic'] * 1e15:>11.2f}{row['plates'] * 1e15:>8.2f}  {name} {value * 1e15:.2f}")
    for net, row in rows.items():
        parts = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in row["summing"].items())
        lines.append(f"{net} to the summing nets: {parts or 'none'}")
    return lines


def spacing_lines(rows: dict, lengths: dict) -> list[str]:
    lines = []
    for net, row in rows.items():
        now = sidewall(lengths[net])
        facing = []
        for layer in SIDEWALL:
            parts = [f"{length:.1f} um at {space:g}" for (on, space), length in lengths[net].items()
                     if on == layer and length > 0]
            facing.append(f"{layer} {', '.join(parts) if parts else 'none'}")
        line = (f"{net}: vss {row['vss'] * 1e15:.2f} fF extracted; beside vss wires {'; '.join(facing)}; "
                f"by the sidewall law {now * 1e15:.2f} fF")
        for tracks in (1, 2):
            moved = sidewall(lengths[net], tracks * TRACK)
            line += (f"; {tracks} track{'s' if tracks > 1 else ''} out {moved * 1e15:.2f} fF "
                     f"(vss {(row['vss'] - now + moved) * 1e15:.2f} fF)")
        lines.append(line)
    return lines


def study_lines(rows: dict, lengths: dict, study_rows: dict, study_lengths: dict) -> tuple[list[str], bool]:
    """The drop of each net's vss coupling from the drawn cell to the study, by the sidewall law and
    extracted."""
    lines = []
    good = True
    for net, row in rows.items():
        hand = sidewall(lengths[net]) - sidewall(study_lengths[net])
        extracted = row["vss"] - study_rows[net]["vss"]
        ok = within(hand, extracted)
        good = good and ok
        ratio = f"{hand / extracted:.2f}" if extracted > 0 else "none"
        lines.append(f"{net} study: vss {study_rows[net]['vss'] * 1e15:.2f} fF extracted, drop {extracted * 1e15:.2f} fF "
                     f"extracted, {hand * 1e15:.2f} fF by the sidewall law, ratio {ratio}: "
                     f"{'within' if ok else 'outside'} a factor of {FACTOR:g}")
    return lines, good


def report(rows: dict, units: dict, totals: dict, drawn: dict, source) -> tuple[list[str], bool, bool]:
    """The table and its checks: (lines, substrate share within the band, every other check passed)."""
    lines = table_lines(rows, units, source)
    good = True
    for net in SUMMING:
        deviation = 100 * (rows[net]["total"] / totals[net] - 1) if totals[net] > 0 else math.inf
        ok = abs(deviation) <= AGREEMENT_PCT
        good = good and ok
        lines.append(f"{net} total: untied {rows[net]['total'] * 1e15:.2f} fF, signoff {totals[net] * 1e15:.2f} fF, "
                     f"deviation {deviation:+.2f} % ({'within' if ok else 'outside'} {AGREEMENT_PCT:g} %)")

    share = rows[HELD]["substrate"] / units[HELD]
    share_ok = ok = within(share, SUBSTRATE_PER_UNIT)
    lines.append(f"{HELD}_substrate_per_unit_ff = {share * 1e15:.3f} against {SUBSTRATE_PER_UNIT * 1e15:g} fF a unit, "
                 f"{rows[HELD]['substrate'] * 1e15:.2f} fF over {units[HELD]} units, ratio "
                 f"{share / SUBSTRATE_PER_UNIT:.2f}: {'within' if ok else 'outside'} a factor of {FACTOR:g}")

    hand = hand_substrate(**drawn)
    ok = within(rows[HELD]["substrate"], hand)
    good = good and ok
    lines.append(f"{HELD} met3 over the substrate: {drawn['area']:.1f} um2, edges {drawn['shield_edge']:.1f} um "
                 f"beside a shield, {drawn['plate_edge']:.1f} um beside a plate, {drawn['open_edge']:.1f} um open")
    lines.append(f"{HELD}_substrate_hand_ff = {hand * 1e15:.2f} (area {MET3_AREA * drawn['area'] * 1e15:.2f}, "
                 f"full fringe {MET3_FRINGE * (drawn['shield_edge'] + drawn['plate_edge'] + drawn['open_edge']) * 1e15:.2f}), "
                 f"extracted {rows[HELD]['substrate'] * 1e15:.2f} fF, ratio {rows[HELD]['substrate'] / hand:.2f}: "
                 f"{'within' if ok else 'outside'} a factor of {FACTOR:g}")
    return lines, share_ok, good


def listed(pending: Path, row: str) -> bool:
    """Whether the pending list holds the row, as the first word of one of its lines."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise NetlistError(f"pending list {pending} cannot be read ({error.strerror})") from None
    return any(line.split()[:1] == [row] for line in text.splitlines())


def read(path: Path) -> str:
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return path.read_text()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="the split of each summing net in one extraction")
    table.add_argument("netlist", type=Path)
    table.add_argument("--nets", default=",".join(SUMMING))
    whole = commands.add_parser("report", help="the table, the agreement with signoff and the substrate checks")
    whole.add_argument("--untied", type=Path, default=Path("build/untied/sampler.spice"))
    whole.add_argument("--signoff", type=Path, default=Path("build/extracted/sampler.spice"))
    whole.add_argument("--gds", type=Path, default=Path("build/gds/sampler.gds"))
    whole.add_argument("--cell", default="sampler")
    whole.add_argument("--pending", type=Path, default=PENDING,
                       help="the pending list whose row may list a miss of the substrate share")
    whole.add_argument("--row", default=ROW, help=f"the row that lists that miss (default: {ROW})")
    wider = commands.add_parser("spacing", help="the vss coupling with the wires beside the summing lines one "
                                                "and two tracks further out, by the sidewall law from the drawn lengths")
    wider.add_argument("netlist", type=Path, help="an extraction of the cell with the substrate apart")
    wider.add_argument("--gds", type=Path, required=True)
    wider.add_argument("--cell", required=True)
    wider.add_argument("--nets", default="b1p,c1p")
    wider.add_argument("--study", type=Path, nargs=2, metavar=("NETLIST", "GDS"),
                       help="the same cell drawn with its vss wires moved out, extracted, to hold the hand drop to")
    args = parser.parse_args(argv)

    try:
        if args.command == "spacing":
            caps = capacitors(read(args.netlist))
            nets = [net for net in args.nets.split(",") if net]
            rows = {net: split(caps, net) for net in nets}
            if not args.gds.is_file():
                raise NetlistError(f"{args.gds} is missing")
            lines = spacing_lines(rows, beside_vss(args.gds, args.cell, nets))
            good = True
            if args.study:
                study_caps = capacitors(read(args.study[0]))
                study_rows = {net: split(study_caps, net) for net in nets}
                if not args.study[1].is_file():
                    raise NetlistError(f"{args.study[1]} is missing")
                more, good = study_lines(rows, beside_vss(args.gds, args.cell, nets, STUDY_SPACES), study_rows,
                                         beside_vss(args.study[1], args.cell, nets, STUDY_SPACES))
                lines += more
            print("\n".join(lines))
            return 0 if good else 1

        if args.command == "table":
            text = read(args.netlist)
            caps = capacitors(text)
            nets = [net for net in args.nets.split(",") if net]
            found = {net: mim_units(text, net) for net in nets}
            units = {net: count for net, (count, _) in found.items()}
            rows = {net: split(caps, net, {*PLATES, *tops}) for net, (_, tops) in found.items()}
            print("\n".join(table_lines(rows, units, args.netlist)))
            return 0

        untied_text, signoff_text = read(args.untied), read(args.signoff)
        untied, signed = capacitors(untied_text), capacitors(signoff_text)
        found = {net: mim_units(untied_text, net) for net in SUMMING}
        units = {net: count for net, (count, _) in found.items()}
        rows = {net: split(untied, net, {*PLATES, *tops}) for net, (_, tops) in found.items()}
        totals = {net: sum(coupling(signed, net).values()) for net in SUMMING}
        if not args.gds.is_file():
            raise NetlistError(f"{args.gds} is missing")
        drawn = drawn_met3(args.gds, args.cell, [HELD])[HELD]
    except (OSError, NetlistError) as error:
        print(f"summing_node: {error}", file=sys.stderr)
        return 1

    lines, share_ok, others_ok = report(rows, units, totals, drawn, args.untied)
    miss_listed = False
    if others_ok and not share_ok:
        try:
            miss_listed = listed(args.pending, args.row)
        except NetlistError as error:
            print(f"summing_node: {error}", file=sys.stderr)
            return 1
    if miss_listed:
        lines.append(f"listed miss: {args.row} in {args.pending}")
    print("\n".join(lines))
    return 0 if others_ok and (share_ok or miss_listed) else 1


if __name__ == "__main__":
    sys.exit(main())
