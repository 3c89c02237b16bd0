"""Wiring corners for the extracted primitives, run outside signoff.

signoff simulates every corner on one extracted netlist, so its res and cap corners reach the kit's
device models and never the wiring R and C that Magic extracts. This script reads the spread of wiring
resistance and capacitance from the kit's OpenRCX rule decks, writes copies of the extracted netlists
with every wiring resistor and capacitor scaled, and reruns the primitive benches in plain ngspice at
each corner on the nominal and the scaled wiring, printing every row beside its limit.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from spice_values import spice_value

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
RULES = PDK_ROOT / "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{corner}.calibre"

# OpenRCX numbers its wiring layers from li1 up; the decks' widths (0.17, 0.14, 0.14, 0.3, 0.3, 1.6)
# are the minimum widths of these layers
LAYERS = {1: "li1", 2: "met1", 3: "met2", 4: "met3", 5: "met4", 6: "met5"}
WIRING_LAYERS = ("li1", "met1", "met2", "met3", "met4")
CAP_TABLES = ("OVER", "UNDER", "OVERUNDER")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


class CornerError(RuntimeError):
    pass


def spice_number(text: str) -> float:
    try:
        return spice_value(text)
    except ValueError:
        raise CornerError(f"unreadable value {text!r}") from None


def need_factor(name: str, value: float) -> float:
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CornerError(f"{name} factor must be a positive number, got {value!r}")
    return float(value)


# rule decks

def read_rules(path: Path) -> dict:
    """Each DIST table of an OpenRCX deck, keyed by its heading, as rows of numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"cannot read rule deck {path}: {error.strerror}") from None
    tables, heading, rows = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "Metal":
            heading = " ".join(words)
        elif words[0] == "DIST":
            if rows is not None:
                raise CornerError(f"{path}:{number}: DIST table before the last one's END DIST")
            if heading is None:
                raise CornerError(f"{path}:{number}: DIST table without its Metal heading")
            rows = []
        elif words[:2] == ["END", "DIST"]:
            if rows is None or heading in tables:
                raise CornerError(f"{path}:{number}: END DIST without one table before it")
            tables[heading], rows = rows, None
        elif rows is not None:
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise CornerError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
    if rows is not None:
        raise CornerError(f"{path}: last DIST table has no END DIST")
    if not tables:
        raise CornerError(f"{path}: no DIST tables")
    return tables


def spread(nominal: dict, corner: dict, name: str) -> dict:
    """Ratios of a corner deck to the nominal one, per layer and kind: res, ground and coupling."""
    found = {}
    for heading, rows in nominal.items():
        words = heading.split()
        layer = LAYERS.get(int(words[1])) if words[1].isdigit() else None
        if layer is None:
            raise CornerError(f"unknown layer in table {heading!r}")
        other = corner.get(heading)
        if other is None or len(other) != len(rows):
            raise CornerError(f"table {heading!r} differs in size between nom and {name}")
        kind = "OVERUNDER" if "UNDER" in words[3:] else words[2]
        for row, other_row in zip(rows, other):
            if len(row) != 4 or len(other_row) != 4 or row[0] != other_row[0]:
                raise CornerError(f"table {heading!r} rows differ in form between nom and {name}")
            columns = [("res", 3)]
            if kind in CAP_TABLES:
                columns += [("coupling", 1), ("ground", 2)]
            for what, column in columns:
                if row[column] > 0:
                    found.setdefault((layer, what), []).append(other_row[column] / row[column])
    return found


def rcx_spread(rules: str = str(RULES)) -> dict:
    """{corner: {(layer, kind): [ratios]}} for the max and min decks against nom."""
    nominal = read_rules(Path(rules.format(corner="nom")))
    return {corner: spread(nominal, read_rules(Path(rules.format(corner=corner))), corner)
            for corner in ("max", "min")}


def factors(ratios: dict, layers=WIRING_LAYERS) -> dict:
    """One resistance and one capacitance factor for each of high and low, the widest over the layers."""
    result = {}
    for side, corner, pick in (("high", "max", max), ("low", "min", min)):
        for kind, whats in (("res", ("res",)), ("cap", ("ground", "coupling"))):
            values = [value for layer in layers for what in whats
                      for value in ratios[corner].get((layer, what), [])]
            missing = [layer for layer in layers
                       if not any((layer, what) in ratios[corner] for what in whats)]
            if missing:
                raise CornerError(f"no {kind} ratio at {corner} for {', '.join(missing)}")
            result[(kind, side)] = pick(values)
    return result


# netlists

def logical_lines(text: str) -> tuple[list, list]:
    """The physical lines, and the (first, last) index pair of those that make each SPICE line."""
    lines = text.splitlines()
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1][1] = index
        else:
            groups.append([index, index])
    return lines, groups


def scale_netlist(text: str, res: float, cap: float) -> tuple[str, dict]:
    """The netlist with every wiring resistor times res and capacitor times cap, and the counts."""
    res, cap = need_factor("resistance", res), need_factor("capacitance", cap)
    lines, groups = logical_lines(text)
    out = list(lines)
    counts = {"R": 0, "C": 0, "kept": 0}
    subckts = 0
    for first, last in groups:
        words = " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last + 1]]).split()
        if not words:
            continue
        head = words[0].upper()
        if head.startswith(".SUBCKT"):
            subckts += 1
        if head[0] not in "RC":
            continue
        where = f"line {first + 1}"
        if len(words) < 4:
            raise CornerError(f"{where}: {head[0]} element without two nodes and a value: "
                              f"{lines[first].strip()!r}")
        if words[3].lower().startswith("sky130_"):
            counts["kept"] += 1
            continue
        if len(words) != 4 or first != last:
            raise CornerError(f"{where}: {head[0]} element with more than a value: "
                              f"{lines[first].strip()!r}")
        value = spice_number(words[3])

        # the extraction's own ties of the substrate node to ground are not wiring
        if "0" in words[1:3]:
            counts["kept"] += 1
            continue
        factor = res if head[0] == "R" else cap
        out[first] = f"{words[0]} {words[1]} {words[2]} {value * factor:.12g}"
        counts[head[0]] += 1
    if subckts == 0:
        raise CornerError("no .subckt in the netlist")
    if counts["R"] + counts["C"] == 0:
        raise CornerError("no wiring R or C in the netlist")
    return "\n".join(out) + "\n", counts


# runs

def kit_section(process: str, res: str | None, cap: str | None) -> list:
    """The kit library's section for the process, with the corner's res and cap parameter files."""
    try:
        text = KIT_LIB.read_text()
    except OSError as error:
        raise CornerError(f"cannot read {KIT_LIB}: {error.strerror}") from None
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CornerError(f"no .lib {process} section in {KIT_LIB}")
    body = match.group(1)
    swaps = [("parameters_res_nom", f"parameters_res_{res or 'nom'}"),
             ("parameters_cap_nom", f"parameters_cap_{cap or 'nom'}"),
             ("res_typical__cap_typical", f"res_{res or 'typical'}__cap_{cap or 'typical'}")]
    for old, new in swaps:
        if old not in body:
            raise CornerError(f"no {old} in the kit's .lib {process} section")
        body = body.replace(old, new)
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            path = KIT_LIB.parent / line.split(None, 1)[1].strip().strip('"')
            if not path.is_file():
                raise CornerError(f"kit file {path} is missing")
            line = f".include {path}"
        lines.append(line)
    return lines


def bench_cells(deck: str, netlists: Path) -> list:
    """Our cells that the deck instantiates, in order of first use."""
    cells = []
    for line in deck.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        name = [word for word in words[1:] if "=" not in word][-1]
        if not name.startswith("sky130_") and name not in cells:
            cells.append(name)
    if not cells:
        raise CornerError("the deck instantiates none of our cells")
    return cells


def write_run(folder: Path, bench: dict, corner: dict, wiring: tuple, netlists: Path) -> None:
    try:
        deck = (ROOT / bench["deck"]).read_text()
    except OSError as error:
        raise CornerError(f"cannot read deck {bench['deck']}: {error.strerror}") from None
    lines = deck.splitlines()
    supply = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)
    swapped = [f".param vdd={corner['vdd']:g}" if supply.match(line) else line for line in lines[1:]]
    if not any(supply.match(line) for line in lines[1:]):
        raise CornerError(f"{bench['deck']} has no .param vdd line to set the corner's supply")

    cells = []
    for cell in bench_cells(deck, netlists):
        path = netlists / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError:
            raise CornerError(f"extracted netlist {path} is missing; run "
                              f"signoff extract signoff/primitives.toml {cell}") from None
        try:
            scaled, _ = scale_netlist(text, *wiring)
        except CornerError as error:
            raise CornerError(f"{path}: {error}") from None
        cells.append(scaled)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("".join(cells))

    title = (f"* {bench['name']} at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
             f"wiring R x{wiring[0]:g}, C x{wiring[1]:g}")
    run = [title, *kit_section(corner["process"], corner.get("res"), corner.get("cap")),
           ".option seed=1", f".temp {corner['temp']:g}", ".include cells.spice", *swapped]
    (folder / "run.sp").write_text("\n".join(run) + "\n")

    # Run in the kit's hsa compatibility mode, as signoff's own runs do (their logs say "hs a"),
    # so that the figures at nominal wiring equal signoff's; without it the mirror moves by 1 %.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")


def run_bench(folder: Path, bench: dict) -> dict:
    """Every figure the deck and its post script print, as text."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder.resolve()))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or NGSPICE_ERROR.search(text):
        raise CornerError(f"ngspice failed in {folder} (exit {result.returncode}); see run.log")
    found = {}
    sources = [("run.log", text)]
    if bench.get("post"):
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True,
                              env=env)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise CornerError(f"{bench['post']} failed in {folder}: {post.stderr.strip()}")
        sources.append(("post", post.stdout))
    for source, output in sources:
        for name, value in FIGURE.findall(output):
            if name in found and found[name] != value:
                raise CornerError(f"{bench['name']} printed {name} twice, {found[name]} and {value}")
            found[name] = value
    return found


def load_config(path: Path = CONFIG) -> tuple[dict, list, list]:
    """Benches, corners and rows of the primitives configuration and its limits."""
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
        benches = {bench["name"]: bench for bench in config["bench"]}
        return benches, limits["corner"], limits["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the benches and limits from {path}: {error}") from None


def corner_factors(corner: dict, spread_factors: dict, res: float | None, cap: float | None) -> tuple:
    picked = []
    for kind, given in (("res", res), ("cap", cap)):
        side = corner.get(kind)
        if given is not None:
            picked.append(need_factor(kind, given))
        elif side in ("high", "low"):
            picked.append(spread_factors[(kind, side)])
        else:
            picked.append(1.0)
    return tuple(picked)


def over_limit(row: dict, value: float) -> bool:
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts) + f" {row.get('unit', '')}".rstrip()


def report(out: Path, netlists: Path, corner_names: list, bench_names: list | None,
           res: float | None, cap: float | None, config: Path = CONFIG) -> int:
    benches, corners, rows = load_config(config)
    spread_factors = factors(rcx_spread())
    chosen = [c for c in corners if c["name"] in corner_names]
    unknown = sorted(set(corner_names) - {c["name"] for c in corners})
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)} in the limits")
    if bench_names:
        rows = [row for row in rows if row["figure"].split(".")[0] in bench_names]
        if not rows:
            raise CornerError(f"no row is measured by {', '.join(bench_names)}")

    print("wiring factors from the kit's OpenRCX decks, widest ratio to nom over "
          + ", ".join(WIRING_LAYERS))
    for (kind, side), value in sorted(spread_factors.items()):
        print(f"  {kind} {side} x{value:.4f}")
    print()
    print(f"{'row':<14}{'corner':<9}{'limit':<12}{'R':>7}{'C':>7}{'nominal':>12}{'scaled':>12}"
          f"{'change':>11}  note")

    over = 0
    for corner in chosen:
        scaled = corner_factors(corner, spread_factors, res, cap)
        figures = {}
        for wiring, label in (((1.0, 1.0), "nominal"), (scaled, "scaled")):
            needed = sorted({row["figure"].split(".")[0] for row in rows})
            for name in needed:
                if name not in benches:
                    raise CornerError(f"no bench {name} in {config}")
                folder = out / corner["name"] / label / name
                write_run(folder, benches[name], corner, wiring, netlists)
                figures[(label, name)] = run_bench(folder, benches[name])
        for row in rows:
            bench, figure = row["figure"].split(".", 1)
            values = {}
            for label in ("nominal", "scaled"):
                printed = figures[(label, bench)]
                if figure not in printed:
                    raise CornerError(f"{bench} printed no {figure} at {corner['name']}, {label} wiring")
                values[label] = spice_number(printed[figure])
            flagged = [label for label in ("nominal", "scaled") if over_limit(row, values[label])]
            over += len(flagged)
            note = "over limit at " + " and ".join(flagged) + " wiring" if flagged else ""
            change = values["scaled"] - values["nominal"]
            print(f"{row['name']:<14}{corner['name']:<9}{limit_text(row):<12}{scaled[0]:>7.4g}"
                  f"{scaled[1]:>7.4g}{figures[('nominal', bench)][figure]:>12}"
                  f"{figures[('scaled', bench)][figure]:>12}{change:>+11.4g}  {note}".rstrip())
    print()
    if over:
        print(f"{over} figure{'s' if over > 1 else ''} over {'their limits' if over > 1 else 'its limit'}")
    else:
        print("every figure within its limit")
    return 0


def print_ratios(rules: str) -> int:
    ratios = rcx_spread(rules)
    print(f"{'layer':<7}{'kind':<10}{'max/nom':>18}{'min/nom':>18}")
    for layer in LAYERS.values():
        for what in ("res", "ground", "coupling"):
            high = ratios["max"].get((layer, what))
            low = ratios["min"].get((layer, what))
            if not high or not low:
                continue
            cells = []
            for values in (high, low):
                least, most = f"{min(values):.4f}", f"{max(values):.4f}"
                cells.append(least if least == most else f"{least}..{most}")
            print(f"{layer:<7}{what:<10}{cells[0]:>18}{cells[1]:>18}")
    picked = factors(ratios)
    print()
    for (kind, side), value in sorted(picked.items()):
        print(f"{kind}_{side} = {value:.4f}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Wiring corners of the extracted primitives.")
    commands = parser.add_subparsers(dest="command", required=True)
    ratios = commands.add_parser("ratios", help="the kit's OpenRCX spread per layer, and the factors")
    ratios.add_argument("--rules", default=str(RULES), help="deck path with {corner} for max, nom, min")
    scale = commands.add_parser("scale", help="write a copy of one netlist with its wiring scaled")
    scale.add_argument("netlist", type=Path)
    scale.add_argument("output", type=Path)
    scale.add_argument("--res", type=float, required=True)
    scale.add_argument("--cap", type=float, required=True)
    run = commands.add_parser("report", help="run the primitive benches on nominal and scaled wiring")
    run.add_argument("--config", type=Path, default=CONFIG)
    run.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    run.add_argument("--out", type=Path, default=ROOT / "build" / "reports" / "interconnect")
    run.add_argument("--corner", action="append", dest="corners")
    run.add_argument("--bench", action="append", dest="benches")
    run.add_argument("--res", type=float, help="resistance factor at every corner, in place of the kit's")
    run.add_argument("--cap", type=float, help="capacitance factor at every corner, in place of the kit's")
    args = parser.parse_args(argv)

    try:
        if args.command == "ratios":
            return print_ratios(args.rules)
        if args.command == "scale":
            try:
                text = args.netlist.read_text()
            except OSError as error:
                raise CornerError(f"cannot read {args.netlist}: {error.strerror}") from None
            scaled, counts = scale_netlist(text, args.res, args.cap)
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(scaled)
            print(f"{args.output}: {counts['R']} R and {counts['C']} C scaled, "
                  f"{counts['kept']} elements kept")
            return 0
        return report(args.out, args.netlists, args.corners or ["ss_cold", "ff_hot"], args.benches,
                      args.res, args.cap, args.config)
    except CornerError as error:
        print(f"interconnect_corners: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
