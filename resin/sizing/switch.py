"""Ron of the bootstrapped input switch and the sum-side switch, the bootstrap capacitor and the budgets.

An operating-point run of the kit's nfet_01v8_lvt at each corner gives the threshold, the triode
resistance at a few gate drives, the gate charge and a junction capacitance. A MIM unit is measured
by an AC run at the same corner. From these the hand formulas give Ron across the input range, the
boosted node's Cp, the Cb that holds alpha >= 0.9, the settling budget and the differential HD3.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from resin.cells.common import ParameterError
from resin.sizing import spice
from resin.sizing.spice import Corner

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
INNER = "msky130_fd_pr__nfet_01v8_lvt"

SWING = 0.25
RANGE_POINTS = 11
MAIN_DRIVES = (0.8, 0.85, 0.9, 0.95, 1.0)
SUM_DRIVES = (0.85, 0.8875, 0.925, 0.9625, 1.0)
VDS = 0.005
DIFFUSION = 0.29
TEST_FREQUENCY = 1e6

ALPHA_MIN = 0.9
SETTLING_TAU = 1.18e-9
HD3_BUDGET = -70.0
SWEEP_TOLERANCE = 0.20
TONE = 31 / 128 * 40e6
LOAD_UNITS = 28
C1_UNITS = 20
LOAD_WIRING = 0.10


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizes:
    """Devices of one bootstrapped switch and its sum-side switch, widths in um per finger."""

    main_finger: float = 2.0
    main_fingers: int = 6
    sum_finger: float = 2.0
    sum_fingers: int = 5
    length: float = 0.15
    input_device: float = 2.0
    bulk_tie: float = 1.0
    cascode_drain: float = 1.0
    wiring: float = 5e-15
    unit_side: float = 3.725
    cb_units: int = 8

    def __post_init__(self):
        for name in ("main_finger", "sum_finger"):
            if not getattr(self, name) >= 1.0:
                raise ParameterError(f"sizes: {name} = {getattr(self, name)} um is below the 1 um "
                                     f"finger floor, where narrow fingers raise Ron")
        for name in ("main_fingers", "sum_fingers", "cb_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ParameterError(f"sizes: {name} must be a whole number of at least 1, got {value!r}")
        if not self.length >= 0.15:
            raise ParameterError(f"sizes: length = {self.length} um is below the nfet_01v8_lvt "
                                 f"minimum of 0.15 um (poly.1a)")
        for name in ("input_device", "bulk_tie", "cascode_drain", "unit_side"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"sizes: {name} = {getattr(self, name)} um must be positive")
        if not self.wiring >= 0:
            raise ParameterError(f"sizes: wiring = {self.wiring} F must not be negative")

    @property
    def main_w(self) -> float:
        return self.main_finger * self.main_fingers

    @property
    def sum_w(self) -> float:
        return self.sum_finger * self.sum_fingers


@dataclass(frozen=True)
class Fit:
    """Triode resistance of one finger, Ron (Vgs - Vth) = a + b (Vgs - Vth), with Vth from the model.

    a is 1/beta. b comes out negative, because the model's Vth lies below the threshold that the
    triode curve extrapolates to, and it also takes up mobility degradation and series resistance.
    """

    vth: float
    a: float
    b: float

    def ron(self, vgs: float, fingers: int) -> float:
        overdrive = vgs - self.vth
        if overdrive <= 0:
            return math.inf
        return (self.a + self.b * overdrive) / overdrive / fingers


@dataclass(frozen=True)
class Parameters:
    corner: Corner
    main: Fit
    sum: Fit
    gate_per_um: float
    junction_per_um: float
    unit_c: float


def vcm(corner: Corner) -> float:
    return corner.vdd / 2


def input_range(corner: Corner, points: int = RANGE_POINTS) -> list:
    middle = vcm(corner)
    return [middle - SWING + 2 * SWING * k / (points - 1) for k in range(points)]


def drive(alpha: float, vdd: float, vin: float) -> float:
    """Gate-source voltage of the main switch, alpha VDD - (1 - alpha) vin."""
    return alpha * (vdd + vin) - vin


def alpha(cb: float, cp: float) -> float:
    if not (cb > 0 and cp >= 0):
        raise SizingError(f"Cb = {cb} F and Cp = {cp} F must be positive")
    return cb / (cb + cp)


def diffusion(w: float) -> str:
    return f"ad={w * DIFFUSION:g} as={w * DIFFUSION:g} pd={2 * (w + DIFFUSION):g} ps={2 * (w + DIFFUSION):g}"


# operating-point run

def parameter_deck(corner: Corner, sizes: Sizes, kit: str = "sky130A", pdk_root=None) -> tuple:
    vdd, middle = corner.vdd, vcm(corner)
    top = middle + SWING
    target = drive(ALPHA_MIN, vdd, top)
    lines = [f"* nfet_01v8_lvt switch parameters at {corner.name} ({corner.describe()})",
             spice.header(corner, kit, pdk_root).rstrip(),
             "",
             "* main switch finger, bulk on source",
             "Vmg mg 0 0",
             f"Vmd md 0 {VDS}",
             f"xmain md mg 0 0 {NFET} w={sizes.main_finger:g} l={sizes.length:g} {diffusion(sizes.main_finger)}",
             "",
             "* sum-side switch finger, source at vcm, bulk on vss",
             f"Vsg sg 0 {middle + vdd:g}",
             f"Vss ss 0 {middle:g}",
             f"Vsd sd 0 {middle + VDS:g}",
             f"xsum sd sg ss 0 {NFET} w={sizes.sum_finger:g} l={sizes.length:g} {diffusion(sizes.sum_finger)}",
             "",
             "* junction of a drain on the boosted node, reverse biased by vdd",
             f"Vjd jd 0 {vdd:g}",
             f"xjunction jd 0 0 0 {NFET} w=1 l={sizes.length:g} {diffusion(1.0)}",
             "",
             "* gate charge finger, gate ramped from hold to the target drive",
             f"Vqg qg 0 pwl(0 {-top:g} 1n {-top:g} 2n {target:g})",
             f"xcharge 0 qg 0 0 {NFET} w={sizes.main_finger:g} l={sizes.length:g} {diffusion(sizes.main_finger)}",
             "",
             "* one MIM unit",
             "Vc c 0 dc 0 ac 1",
             f"xunit c 0 {MIM} w={sizes.unit_side:g} l={sizes.unit_side:g}",
             "",
             ".control"]
    names = []
    main, other = f"@m.xmain.{INNER}", f"@m.xsum.{INNER}"
    for k, (gate, other_gate) in enumerate(zip(MAIN_DRIVES, SUM_DRIVES)):
        lines += [f"alter vmg dc = {gate * vdd:g}", f"alter vsg dc = {middle + other_gate * vdd:g}", "op",
                  f"let main_ron = {VDS} / (-i(vmd))", f"let sum_ron = {VDS} / i(vss)",
                  f"echo main_vth_{k} = $&{main}[vth]", f"echo main_ron_{k} = $&main_ron",
                  f"echo sum_vth_{k} = $&{other}[vth]", f"echo sum_ron_{k} = $&sum_ron"]
        names += [f"main_vth_{k}", f"main_ron_{k}", f"sum_vth_{k}", f"sum_ron_{k}"]
    lines += [f"echo junction_c = $&@m.xjunction.{INNER}[capbd]"]
    names.append("junction_c")

    # gate charge between hold (gate at 0, channel at the top of the range) and the target drive
    lines += ["tran 10p 3n", "meas tran gate_charge integ i(vqg) from=0 to=3n",
              "let gate_q = -gate_charge", "echo gate_q = $&gate_q",
              f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
              f"let unit_c = imag(-i(vc)) / (2 * pi * {TEST_FREQUENCY:g})",
              "let unit_c_real = real(unit_c)", "echo unit_c = $&unit_c_real", ".endc", ".end"]
    names += ["gate_q", "unit_c"]
    return "\n".join(lines) + "\n", names


def parameter_names() -> list:
    fits = [f"{device}_{what}_{k}" for k in range(len(MAIN_DRIVES)) for device in ("main", "sum")
            for what in ("vth", "ron")]
    return fits + ["junction_c", "gate_q", "unit_c"]


def fit(drives, vths, rons) -> Fit:
    """Least-squares line through Ron (Vgs - Vth) against Vgs - Vth."""
    vth = float(np.mean(vths))
    overdrives = np.asarray(drives, float) - vth
    if np.any(overdrives <= 0.02):
        raise SizingError(f"fit drives {[round(d, 3) for d in drives]} V come within 20 mV of Vth = {vth:.3f} V")
    b, a = np.polyfit(overdrives, np.asarray(rons, float) * overdrives, 1)
    if a <= 0:
        raise SizingError(f"triode fit gives 1/beta = {a:.4g} ohm V, not a positive figure")
    return Fit(vth, float(a), float(b))


def read_parameters(corner: Corner, figures: dict, sizes: Sizes) -> Parameters:
    missing = [name for name in parameter_names() if name not in figures]
    if missing:
        raise SizingError(f"{corner.name}: the operating-point run gave no {', '.join(missing)}")
    count = range(len(MAIN_DRIVES))
    main = fit([share * corner.vdd for share in MAIN_DRIVES], [figures[f"main_vth_{k}"] for k in count],
               [figures[f"main_ron_{k}"] for k in count])
    other = fit([share * corner.vdd for share in SUM_DRIVES], [figures[f"sum_vth_{k}"] for k in count],
                [figures[f"sum_ron_{k}"] for k in count])
    top = vcm(corner) + SWING
    swing = drive(ALPHA_MIN, corner.vdd, top) + top
    gate = figures["gate_q"] / swing / sizes.main_finger
    for name, value in (("gate capacitance", gate), ("junction capacitance", figures["junction_c"]),
                        ("MIM unit", figures["unit_c"])):
        if value <= 0:
            raise SizingError(f"{corner.name}: {name} reads {value:.4g} F, not a positive figure")
    return Parameters(corner, main, other, gate, figures["junction_c"], figures["unit_c"])


def measure(corner: Corner, sizes: Sizes, folder=None, kit: str = "sky130A", pdk_root=None) -> Parameters:
    deck, names = parameter_deck(corner, sizes, kit, pdk_root)
    return read_parameters(corner, spice.simulate(deck, names, folder), sizes)


# boosted node and bootstrap capacitor

def boosted_cp(parameters: Parameters, sizes: Sizes) -> dict:
    """Contributions to the boosted node's capacitance to ground, in F."""
    gate = parameters.gate_per_um
    parts = {"main switch gate": gate * sizes.main_w,
             "input-side device gate": gate * sizes.input_device,
             "bulk tie gate": gate * sizes.bulk_tie,
             "cascode drain junction": parameters.junction_per_um * sizes.cascode_drain,
             "wiring": sizes.wiring}
    parts["total"] = sum(parts.values())
    return parts


def choose_cb_units(cases: list, limit: float = ALPHA_MIN, most: int = 64) -> int:
    """Fewest MIM units that hold alpha at the limit in every (unit capacitance, Cp) case."""
    if not cases:
        raise SizingError("no corners to size Cb for")
    for units in range(1, most + 1):
        if all(alpha(units * unit_c, cp) >= limit for unit_c, cp in cases):
            return units
    raise SizingError(f"no Cb up to {most} units holds alpha >= {limit}")


def alpha_flag(value: float, limit: float = ALPHA_MIN) -> bool:
    return value >= limit


# DC sweep of the whole device

def sweep_deck(corner: Corner, sizes: Sizes, alphas: list, kit: str = "sky130A", pdk_root=None) -> tuple:
    vdd, middle = corner.vdd, vcm(corner)
    points = input_range(corner)
    step = points[1] - points[0]
    lines = [f"* Ron of the switches by DC sweep at {corner.name} ({corner.describe()})",
             spice.header(corner, kit, pdk_root).rstrip(), "",
             f"Vin s 0 {middle:g}"]
    for copy, value in enumerate(alphas):
        lines += ["", f"* main switch at alpha {value:.4f}, bulk on source",
                  f"Bg{copy} g{copy} 0 v = {value:.6f} * ({vdd:g} + v(s))",
                  f"Vd{copy} d{copy} s {VDS}"]
        lines += [f"xmain{copy}_{finger} d{copy} g{copy} s s {NFET} w={sizes.main_finger:g} l={sizes.length:g} "
                  f"{diffusion(sizes.main_finger)}" for finger in range(sizes.main_fingers)]
    lines += ["", "* sum-side switch, gate at vcm + vdd, bulk on vss",
              f"Vsg sg 0 {middle + vdd:g}", f"Vss ss 0 {middle:g}", f"Vsd sd ss {VDS}"]
    lines += [f"xsum{finger} sd sg ss 0 {NFET} w={sizes.sum_finger:g} l={sizes.length:g} "
              f"{diffusion(sizes.sum_finger)}" for finger in range(sizes.sum_fingers)]
    lines += ["", f"* sum-side switch, gate at {ALPHA_MIN:g} (vcm + vdd)",
              f"Vslow slow 0 {middle + sum_drive(corner):g}", f"Vsdlow sdlow ss {VDS}"]
    lines += [f"xsumlow{finger} sdlow slow ss 0 {NFET} w={sizes.sum_finger:g} l={sizes.length:g} "
              f"{diffusion(sizes.sum_finger)}" for finger in range(sizes.sum_fingers)]
    sweep = f"dc vin {points[0]:.6f} {points[-1] + step / 4:.6f} {step:.6f}"
    lines += ["", ".control", sweep]
    lines += [f"alter vd{copy} dc = {-VDS}" for copy in range(len(alphas))]
    lines += [f"alter vsd dc = {-VDS}", f"alter vsdlow dc = {-VDS}", sweep]
    names = []
    for copy in range(len(alphas)):
        lines.append(f"let ron{copy} = {2 * VDS} / (dc2.vd{copy}#branch - dc1.vd{copy}#branch)")
        for k in range(len(points)):
            lines += [f"let value = ron{copy}[{k}]", f"echo sweep_ron_{copy}_{k} = $&value"]
            names.append(f"sweep_ron_{copy}_{k}")
    lines += [f"let sum_ron = {2 * VDS} / (dc2.vsd#branch - dc1.vsd#branch)", "let value = sum_ron[0]",
              "echo sweep_sum_ron = $&value",
              f"let sum_ron_low = {2 * VDS} / (dc2.vsdlow#branch - dc1.vsdlow#branch)", "let value = sum_ron_low[0]",
              "echo sweep_sum_ron_low = $&value", ".endc", ".end"]
    names += ["sweep_sum_ron", "sweep_sum_ron_low"]
    return "\n".join(lines) + "\n", names


def sweep(corner: Corner, sizes: Sizes, alphas: list, folder=None, kit: str = "sky130A",
          pdk_root=None) -> tuple:
    """Simulated Ron across the input range for each alpha, and the sum-side Ron at both drives, in ohm."""
    deck, names = sweep_deck(corner, sizes, alphas, kit, pdk_root)
    figures = spice.simulate(deck, names, folder)
    rons = [[figures[f"sweep_ron_{copy}_{k}"] for k in range(RANGE_POINTS)] for copy in range(len(alphas))]
    for row in rons + [[figures["sweep_sum_ron"], figures["sweep_sum_ron_low"]]]:
        if any(value <= 0 for value in row):
            raise SizingError(f"{corner.name}: the sweep reads a Ron that is not positive: {row}")
    return rons, figures["sweep_sum_ron"], figures["sweep_sum_ron_low"]


# budgets

def hand_rons(parameters: Parameters, sizes: Sizes, value: float) -> list:
    corner = parameters.corner
    return [parameters.main.ron(drive(value, corner.vdd, vin), sizes.main_fingers) for vin in input_range(corner)]


def sum_drive(corner: Corner, value: float = ALPHA_MIN) -> float:
    """Gate-source voltage of the sum-side switch under a bootstrap of the given alpha."""
    return drive(value, corner.vdd, vcm(corner))


def sum_ron(parameters: Parameters, sizes: Sizes, gate: float | None = None) -> float:
    return parameters.sum.ron(parameters.corner.vdd if gate is None else gate, sizes.sum_fingers)


def load(unit_high: float) -> tuple:
    """C_total per side and C_c1 at the high capacitor corner, in F."""
    return LOAD_UNITS * unit_high * (1 + LOAD_WIRING), C1_UNITS * unit_high


def settling(r_main: float, c_total: float, r_sum: float, c_c1: float) -> float:
    return r_main * c_total + r_sum * c_c1


def settles(tau: float, limit: float = SETTLING_TAU) -> bool:
    return tau <= limit


def even_part(offsets, rons) -> tuple:
    """R0 and R2 of the even part of Ron(v), R0 + R2 v^2, v measured from vcm."""
    offsets, rons = np.asarray(offsets, float), np.asarray(rons, float)
    if len(offsets) < 3 or not np.allclose(offsets, -offsets[::-1], atol=1e-9):
        raise SizingError("the Ron samples must lie symmetrically about vcm")
    if not np.all(np.isfinite(rons)):
        raise SizingError("the switch is off somewhere in the input range")
    even = (rons + rons[::-1]) / 2
    r2, r0 = np.polyfit(offsets ** 2, even, 1)
    return float(r0), float(r2)


def hd3_dbc(offsets, rons, c: float, amplitude: float = SWING, frequency: float = TONE) -> float:
    """Differential HD3 of a tracking switch, |R2| C w A^2 / 4, A the peak of one side."""
    _, r2 = even_part(offsets, rons)
    ratio = abs(r2) * c * 2 * math.pi * frequency * amplitude ** 2 / 4
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def worst(values: dict, greatest: bool = True) -> tuple:
    """The corner name and value of the greatest (or least) figure."""
    if not values:
        raise SizingError("no figures to pick the worst of")
    name = (max if greatest else min)(values, key=values.get)
    return name, values[name]


def agrees(value: float, tolerance: float = SWEEP_TOLERANCE) -> bool:
    return value <= tolerance


def hd3_flag(value: float, budget: float = HD3_BUDGET) -> bool:
    return value <= budget


def deviation(hand: list, simulated: list) -> float:
    """Largest relative distance of the hand Ron from the swept Ron."""
    if len(hand) != len(simulated) or not hand:
        raise SizingError("hand and swept Ron have different lengths")
    return max(abs(h - s) / s for h, s in zip(hand, simulated))


def finger_study(corner: Corner, sizes: Sizes, value: float, widths=(1.0, 2.0, 3.0), folder=None,
                 kit: str = "sky130A", pdk_root=None) -> list:
    """Main switch Ron at the top of the range for other finger widths of the same total width."""
    rows = []
    top = input_range(corner)[-1]
    for width in widths:
        fingers = round(sizes.main_w / width)
        other = replace(sizes, main_finger=width, main_fingers=fingers)
        where = None if folder is None else Path(folder) / f"finger_{width:g}"
        parameters = measure(corner, other, where, kit, pdk_root)
        rows.append((width, fingers, parameters.main.ron(drive(value, corner.vdd, top), fingers)))
    return rows


# whole study

@dataclass
class CornerResult:
    parameters: Parameters
    cp: dict
    alpha: float
    hand: list
    swept: list
    sum_hand: float
    sum_swept: float
    sum_hand_low: float = 0.0
    sum_swept_low: float = 0.0
    tau: float = 0.0
    tau_low: float = 0.0
    hd3: float = 0.0
    hd3_swept: float = 0.0


@dataclass
class Study:
    sizes: Sizes
    results: dict
    unit_high: float
    quarter_corner: str
    quarter: dict = field(default_factory=dict)
    fingers: list = field(default_factory=list)

    @property
    def loads(self) -> tuple:
        return load(self.unit_high)


def study(corners: list, sizes: Sizes = Sizes(), folder=None, quarter_corner: str = "ss_lv_cold",
          kit: str = "sky130A", pdk_root=None, choose_cb: bool = True, widths=(), log=None) -> Study:
    """Measure every corner, size Cb, sweep Ron and fill in the budgets."""
    folder = Path(folder) if folder is not None else None
    def where(name):
        return None if folder is None else folder / name

    parameters = {}
    for corner in corners:
        if log:
            log(f"operating points at {corner.name}")
        parameters[corner.name] = measure(corner, sizes, where(f"{corner.name}/op"), kit, pdk_root)
    cps = {name: boosted_cp(p, sizes) for name, p in parameters.items()}
    if choose_cb:
        units = choose_cb_units([(p.unit_c, cps[name]["total"]) for name, p in parameters.items()])
        sizes = replace(sizes, cb_units=units)
    highs = [p.unit_c for p in parameters.values() if p.corner.cap == "high"]
    if not highs:
        raise SizingError("no corner with cap = high, so the load cannot be set")
    unit_high = max(highs)
    c_total, c_c1 = load(unit_high)

    result = Study(sizes, {}, unit_high, quarter_corner)
    for corner in corners:
        top = input_range(corner)[-1]
        p = parameters[corner.name]
        cb = sizes.cb_units * p.unit_c
        value = alpha(cb, cps[corner.name]["total"])
        alphas = [value]
        if corner.name == quarter_corner:
            alphas.append(alpha(cb / 4, cps[corner.name]["total"]))
        if log:
            log(f"sweep at {corner.name}")
        swept, sum_swept, sum_swept_low = sweep(corner, sizes, alphas, where(f"{corner.name}/sweep"), kit, pdk_root)
        hand = hand_rons(p, sizes, value)
        offsets = [vin - vcm(corner) for vin in input_range(corner)]
        entry = CornerResult(p, cps[corner.name], value, hand, swept[0], sum_ron(p, sizes), sum_swept)
        entry.sum_hand_low, entry.sum_swept_low = sum_ron(p, sizes, sum_drive(corner)), sum_swept_low
        entry.tau = settling(max(hand), c_total, entry.sum_hand, c_c1)
        entry.tau_low = settling(max(hand), c_total, entry.sum_hand_low, c_c1)
        entry.hd3 = hd3_dbc(offsets, hand, c_total)
        entry.hd3_swept = hd3_dbc(offsets, swept[0], c_total)
        result.results[corner.name] = entry
        if len(alphas) == 2:
            result.quarter = {"corner": corner, "rows": []}
            for label, share, value_alpha, rons in (("Cb", 1, alphas[0], swept[0]), ("Cb/4", 4, alphas[1], swept[1])):
                gate = drive(value_alpha, corner.vdd, top)
                result.quarter["rows"].append({
                    "case": label, "cb": cb / share, "alpha": value_alpha, "drive": gate,
                    "hand": p.main.ron(gate, sizes.main_fingers), "swept": rons[-1],
                    "tau": settling(max(rons), c_total, sum_swept, c_c1)})
            if widths:
                if log:
                    log(f"finger widths at {corner.name}")
                result.fingers = finger_study(corner, sizes, value, widths, where(f"{corner.name}"), kit, pdk_root)
    return result
