"""The sizing report, doc/sizing.rst, from the switch study and the kT/C figures."""

from __future__ import annotations

import math

from resin.sizing import switch
from resin.sizing.table import Table

COMMAND = "python -m resin.sizing"
TITLE = "Sizing of the input sampler"


def femto(value: float) -> str:
    return f"{value * 1e15:.1f}"


def ohm(value: float) -> str:
    return "below Vth" if math.isinf(value) else f"{value:.0f}"


def verdict(ok: bool) -> str:
    return "yes" if ok else "no"


def every_corner(study: switch.Study) -> str:
    return f"every corner of signoff/sampler.limits.toml ({', '.join(study.results)})"


def sizes_table(study: switch.Study) -> Table:
    sizes = study.sizes
    unit = study.results[next(iter(study.results))].parameters
    rows = [["main switch", "nfet_01v8_lvt", f"{sizes.main_fingers} x {sizes.main_finger:g} um",
             f"{sizes.main_w:g} um", f"{sizes.length:g} um"],
            ["sum-side switch", "nfet_01v8_lvt", f"{sizes.sum_fingers} x {sizes.sum_finger:g} um",
             f"{sizes.sum_w:g} um", f"{sizes.length:g} um"],
            ["bootstrap capacitor Cb", "cap_mim_m3_1", f"{sizes.cb_units} units of {sizes.unit_side:g} um",
             f"{femto(sizes.cb_units * unit.unit_c)} fF at {unit.corner.name}", ""]]
    return Table("Recommended sizes", COMMAND, every_corner(study),
                 ["device", "model", "fingers or units", "total", "L"], rows,
                 ["Cb is the fewest units that hold alpha at 0.9 or more at every corner. The "
                  "switch widths are checked against the budgets below, not searched."])


def ron_table(study: switch.Study) -> Table:
    rows = []
    for name, r in study.results.items():
        corner = r.parameters.corner
        vins = switch.input_range(corner)
        difference = switch.deviation(r.hand, r.swept)
        rows.append([name, f"{r.parameters.main.vth:.3f}", f"{switch.drive(r.alpha, corner.vdd, vins[0]):.3f}",
                     f"{switch.drive(r.alpha, corner.vdd, vins[-1]):.3f}", ohm(r.hand[0]), ohm(r.hand[-1]),
                     ohm(r.swept[0]), ohm(r.swept[-1]), f"{100 * difference:.1f}",
                     verdict(switch.agrees(difference))])
    return Table("Main switch Ron across the input range", COMMAND, every_corner(study),
                 ["corner", "Vth (V)", "drive at vcm - 0.25 V (V)", "drive at vcm + 0.25 V (V)",
                  "hand Ron, bottom (ohm)", "hand Ron, top (ohm)", "swept Ron, bottom (ohm)",
                  "swept Ron, top (ohm)", "largest difference (%)", "within 20 %"], rows,
                 [f"The gate is at alpha (VDD + vin) with the alpha of each corner's own row in the "
                  f"Cb table, and the bulk is tied to the source. Ron rises steadily from the bottom "
                  f"to the top of the range, and {switch.RANGE_POINTS} points are compared."])


def sum_table(study: switch.Study) -> Table:
    rows = []
    for name, r in study.results.items():
        corner = r.parameters.corner
        difference = max(abs(r.sum_hand - r.sum_swept) / r.sum_swept,
                         abs(r.sum_hand_low - r.sum_swept_low) / r.sum_swept_low)
        rows.append([name, f"{switch.vcm(corner):.2f}", f"{r.parameters.sum.vth:.3f}", ohm(r.sum_hand),
                     ohm(r.sum_swept), f"{r.sum_hand * study.sizes.sum_w / 1e3:.2f}",
                     f"{switch.sum_drive(corner):.3f}", ohm(r.sum_hand_low), ohm(r.sum_swept_low),
                     f"{100 * difference:.1f}", verdict(switch.agrees(difference))])
    return Table("Sum-side switch Ron", COMMAND, every_corner(study),
                 ["corner", "vcm (V)", "Vth at Vsb = vcm (V)", "hand Ron (ohm)", "swept Ron (ohm)",
                  "hand Ron x W (kohm um)", f"Vgs at {switch.ALPHA_MIN:g} (vcm + VDD) (V)", "hand Ron there (ohm)",
                  "swept Ron there (ohm)", "largest difference (%)", "within 20 %"], rows,
                 ["The gate is at vcm + VDD, the source at vcm and the bulk at vss, so the threshold "
                  "carries the body effect of Vsb = vcm. The sum-side gates come from a bootstrap driver "
                  "of their own, so the last columns give Ron for a driver that reaches only "
                  f"{switch.ALPHA_MIN:g} (vcm + VDD). The overdrive is small there, so Ron grows much "
                  "faster with a weak driver than the main switch's does."])


def cp_margin(units: int, unit_c: float, cp: float, limit: float = switch.ALPHA_MIN) -> float:
    """Cp that may be added before alpha falls below the limit, in F."""
    return units * unit_c * (1 / limit - 1) - cp


def cb_table(study: switch.Study) -> Table:
    rows = []
    units = study.sizes.cb_units
    for name, r in study.results.items():
        others = r.cp["input-side device gate"] + r.cp["bulk tie gate"]
        cb = units * r.parameters.unit_c
        rows.append([name, femto(r.cp["main switch gate"]), femto(others), femto(r.cp["cascode drain junction"]),
                     femto(r.cp["wiring"]), femto(r.cp["total"]), femto(r.parameters.unit_c), femto(cb),
                     f"{r.alpha:.4f}", femto(cp_margin(units, r.parameters.unit_c, r.cp["total"])),
                     verdict(switch.alpha_flag(r.alpha))])
    least, value = switch.worst({name: r.alpha for name, r in study.results.items()}, greatest=False)
    tight = study.results[least]
    margins = [cp_margin(count, tight.parameters.unit_c, tight.cp["total"]) for count in (units, units + 1)]
    return Table("Boosted node and bootstrap capacitor", COMMAND, every_corner(study),
                 ["corner", "main gate (fF)", "other gates (fF)", "junction (fF)", "wiring (fF)", "Cp (fF)",
                  "MIM unit (fF)", "Cb (fF)", "alpha", "Cp margin (fF)", "alpha >= 0.9"], rows,
                 [f"The least alpha is {value:.4f} at {least}. The other gates are the input-side device "
                  f"({study.sizes.input_device:g} um) and the bulk tie ({study.sizes.bulk_tie:g} um), and "
                  f"the junction is the drain of the {study.sizes.cascode_drain:g} um protection device. "
                  f"The margin is the Cp that may be added before alpha falls below 0.9. At {least} it is "
                  f"{femto(margins[0])} fF with {units} units and would be {femto(margins[1])} fF with "
                  f"{units + 1}, so the extracted wiring of the boosted node decides whether a unit must "
                  f"be added."])


def quarter_table(study: switch.Study) -> Table:
    corner = study.quarter["corner"]
    rows = [[row["case"], femto(row["cb"]), f"{row['alpha']:.4f}", f"{row['drive']:.3f}", ohm(row["hand"]),
             ohm(row["swept"]), f"{row['tau'] * 1e9:.2f}", verdict(switch.settles(row["tau"]))]
            for row in study.quarter["rows"]]
    return Table("Bootstrap capacitor at full size and at a quarter", COMMAND,
                 f"{corner.name} ({corner.describe()})",
                 ["case", "Cb (fF)", "alpha", "drive at the top of the range (V)", "hand Ron there (ohm)",
                  "swept Ron there (ohm)", "settling tau (ns)", "tau <= 1.18 ns"], rows,
                 ["At a quarter of Cb the drive at the top of the range falls below the threshold, where "
                  "the hand formula does not hold, so the swept Ron is the figure to read. Its tau uses "
                  "the largest swept Ron over the range."])


def settling_table(study: switch.Study) -> Table:
    c_total, c_c1 = study.loads
    rows = []
    for name, r in study.results.items():
        rows.append([name, ohm(max(r.hand)), ohm(r.sum_hand), f"{r.tau * 1e9:.3f}", ohm(r.sum_hand_low),
                     f"{r.tau_low * 1e9:.3f}", verdict(switch.settles(max(r.tau, r.tau_low)))])
    name, value = switch.worst({name: r.tau for name, r in study.results.items()})
    low_name, low_value = switch.worst({name: r.tau_low for name, r in study.results.items()})
    return Table("Settling budget", COMMAND, f"{every_corner(study)}, load at cap high",
                 ["corner", "R_main (ohm)", "R_sum (ohm)", "tau (ns)",
                  f"R_sum at {switch.ALPHA_MIN:g} (vcm + VDD) (ohm)", "tau there (ns)", "both <= 1.18 ns"], rows,
                 [f"tau is R_main C_total + R_sum C_c1 with the largest hand Ron over the input range. "
                  f"C_total is {femto(c_total)} fF, which is {switch.LOAD_UNITS} MIM units at the high "
                  f"capacitor corner ({femto(study.unit_high)} fF each) plus {100 * switch.LOAD_WIRING:.0f} % "
                  f"for wiring and junctions, and C_c1 is {switch.C1_UNITS} units ({femto(c_c1)} fF). The "
                  f"largest tau is {value * 1e9:.3f} ns at {name}, and {low_value * 1e9:.3f} ns at {low_name} "
                  f"with the weaker sum-side drive."])


def distortion_table(study: switch.Study) -> Table:
    c_total, _ = study.loads
    rows = []
    for name, r in study.results.items():
        corner = r.parameters.corner
        offsets = [vin - switch.vcm(corner) for vin in switch.input_range(corner)]
        r0, r2 = switch.even_part(offsets, r.hand)
        rows.append([name, f"{r0:.1f}", f"{r2:.1f}", f"{r.hd3:.1f}", f"{r.hd3_swept:.1f}",
                     verdict(switch.hd3_flag(max(r.hd3, r.hd3_swept)))])
    name, value = switch.worst({name: max(r.hd3, r.hd3_swept) for name, r in study.results.items()})
    return Table("Distortion budget", COMMAND, f"{every_corner(study)}, load at cap high",
                 ["corner", "R0 (ohm)", "R2 (ohm/V2)", "HD3 from hand Ron (dBc)", "HD3 from swept Ron (dBc)",
                  "HD3 <= -70 dBc"], rows,
                 [f"The tone is {switch.TONE / 1e6:.4g} MHz at 1.0 Vpp differential ({switch.SWING:g} V peak "
                  f"on each side) into C_total = {femto(c_total)} fF. The worst figure is {value:.1f} dBc "
                  f"at {name}."])


def finger_table(study: switch.Study) -> Table:
    corner = study.quarter["corner"]
    chosen = {width: ron for width, _, ron in study.fingers}.get(study.sizes.main_finger)
    rows = [[f"{width:g}", str(fingers), ohm(ron),
             f"{100 * (ron / chosen - 1):+.1f}" if chosen else ""] for width, fingers, ron in study.fingers]
    return Table("Main switch finger width", COMMAND, f"{corner.name} ({corner.describe()})",
                 ["finger width (um)", "fingers", "hand Ron at the top of the range (ohm)",
                  f"against {study.sizes.main_finger:g} um fingers (%)"], rows,
                 [f"Every row has {study.sizes.main_w:g} um in total and the alpha of the chosen Cb."])


def introduction(study: switch.Study) -> list:
    sizes = study.sizes
    misses = [name for name, r in study.results.items()
              if not (switch.alpha_flag(r.alpha) and switch.settles(max(r.tau, r.tau_low))
                      and switch.hd3_flag(max(r.hd3, r.hd3_swept)) and switch.agrees(switch.deviation(r.hand, r.swept)))]
    outcome = ("Every budget below is met at every corner, and every hand Ron is within 20 % of its sweep."
               if not misses else
               f"A budget or the 20 % agreement is missed at {', '.join(misses)}, as the tables show.")
    return [
        "Each side of the sampler tracks through a bootstrapped nfet_01v8_lvt switch whose gate is lifted "
        "to alpha (VDD + vin), with alpha = Cb / (Cb + Cp), so its gate drive is alpha VDD - (1 - alpha) vin. "
        "The sum-side switch has its gate at vcm + VDD. This report sizes both switches and Cb from the kit "
        "models at every corner and checks them against the settling and distortion budgets. "
        f"It recommends a {sizes.main_w:g} um main switch, a {sizes.sum_w:g} um sum-side switch and a Cb "
        f"of {sizes.cb_units} MIM units. {outcome}",
        "",
        "How the figures are made",
        "========================",
        "",
        "At each corner an ngspice operating-point run of one finger in deep triode (Vds = 5 mV) gives the "
        "model's threshold and Ron at five gate drives. We fit Ron (Vgs - Vth) = a + b (Vgs - Vth) over those "
        "drives, which gives the hand formula Ron = a / (Vgs - Vth) + b per finger. The term a is 1/beta. "
        "The offset b comes out negative, because the model's Vth lies below the threshold extrapolated "
        "from the triode curve, and it also takes up mobility degradation and the series resistance. The "
        "sum-side finger is fitted the same way with its source at vcm and its bulk at vss. The corners "
        "are read from signoff/sampler.limits.toml, and a corner with high or low res and cap takes the "
        "kit's section of its process with the high or low parameter files of the combined library.",
        "",
        "Cp of the boosted node counts the gates on it (main switch, input-side device and bulk tie), the "
        "drain junction of the protection device and a wiring estimate. The gate charge is integrated from a "
        "transient that lifts the gate from hold (0 V with the channel at the top of the range) to the drive "
        "at alpha = 0.9, because the model's op charge leaves the overlap charge out and reads about half "
        "of it. The charge pfet's drain junction is left out, because after the boost both of its plates "
        "sit on the same node, and the junction of its n-well to the substrate is taken into the wiring "
        "estimate. Cb is drawn with its met3 plate on the driven (bottom) side, so that the "
        "plate's substrate capacitance stays off the boosted node. The MIM unit is measured by an AC run at "
        "each corner's capacitor corner.",
        "",
        "The second simulation is a DC sweep of the whole drawn device, with its gate at alpha (VDD + vin) "
        "from a behavioural source and Ron = dV/dI from drain-source steps of +5 mV and -5 mV, across "
        "vcm +- 0.25 V. The tests also compare alpha with a transient of the Cb units precharged to VDD "
        "and shared onto a lumped Cp.",
        "",
        "The tracking error of a switch of resistance R(v) into C is about R(v) C dv/dt. With "
        "R = R0 + R1 v + R2 v^2 about vcm and the two sides driven by +v and -v, the R1 term cancels in the "
        "difference, and R2 v^2 times the derivative of a tone of peak A leaves a third harmonic of "
        "R2 C w A^3 / 2 against a differential fundamental of 2A, so HD3 = R2 C w A^2 / 4. R0 and R2 are fitted "
        "to the even part of Ron over the range. The estimate counts the main switch's Ron alone, and "
        "charge injection and the nonlinear gate and junction capacitances are left to the THD bench.",
        "",
    ]


def disagreements(study: switch.Study) -> list:
    cps = [r.cp["total"] for r in study.results.values()]
    alphas = [r.alpha for r in study.results.values()]
    low = study.results.get(study.quarter["corner"].name) if study.quarter else None
    lines = ["Against the architecture's hand budget",
             "======================================",
             "",
             f"The code finds Cp between {femto(min(cps))} and {femto(max(cps))} fF, where the architecture assumed "
             f"about 25 fF, so {study.sizes.cb_units} units give alpha between {min(alphas):.3f} and "
             f"{max(alphas):.3f} rather than about 0.91. The 5 fF wiring share is an estimate, and the "
             "extracted cells carry more (see the next section)."]
    if low is not None and study.quarter:
        quarter = study.quarter["rows"][1]
        lines += ["", f"At a quarter of Cb the architecture expected alpha near 0.71 and a drive near 0.55 V at "
                  f"{study.quarter['corner'].name}. With the smaller Cp the code finds alpha "
                  f"{quarter['alpha']:.3f}, a drive of {quarter['drive']:.3f} V and a swept Ron of "
                  f"{ohm(quarter['swept'])} ohm at the top of the range, which is well short of the architecture's "
                  f"hundreds of kohm but still gives a tau of {quarter['tau'] * 1e9:.1f} ns, so the planted "
                  "quarter-Cb fault still breaks the settling budget there.",
                  "", f"The main switch measures {ohm(min(low.hand))} to {ohm(max(low.hand))} ohm there, "
                  "within the architecture's 150 to 185 ohm. The sum-side switch measures "
                  f"{ohm(low.sum_hand)} ohm for {study.sizes.sum_w:g} um, below the architecture's 280 ohm, "
                  f"but {ohm(low.sum_hand_low)} ohm if its own driver reaches only {switch.ALPHA_MIN:g} (vcm + VDD). "
                  f"The largest settling tau over the corners is "
                  f"{switch.worst({n: r.tau for n, r in study.results.items()})[1] * 1e9:.2f} ns "
                  "against the architecture's 0.40 ns."]
    lines.append("")
    return lines


# fixed text, from make build/reports/alpha.txt and build/reports/node_cap.txt on the extracted cells
EXTRACTED = [
    "Against the extracted cells",
    "===========================",
    "",
    "The drawn bootstrap and sum_driver cells hold more Cboot units than this report recommends, because "
    "their extracted boosted nodes carry more than the code counts. Magic's extraction of the final bootstrap "
    "(signoff extract signoff/sampler.toml bootstrap sum_driver, through make build/reports/node_cap.txt) "
    "puts 14.5 fF of wiring on the boosted gate against the 5 fF estimate, most of it to vss (5.5 fF) and "
    "vdd (2.9 fF). The top plate of Cboot joins the gate while tracking and adds its own wiring, about "
    "10.9 fF to vss with 21 units, and the code also leaves out the gate of Mcharge, the junctions of the "
    "drawn diffusions and the sense node that Msense charges from the gate.",
    "",
    "With 8 units the alpha bench (benches/alpha.sp, make build/reports/alpha.txt) read 0.846 at "
    "vcm - 0.25 V at ff_hot on the first extracted bootstrap, and 0.895 for the sum-side driver with 34 "
    "units. On the final bootstrap 15 units read 0.875 there, 20 units 0.898 and 21 units 0.902, and the "
    "driver reads 0.8995 with 36 units and 0.9016 with 37. The fewest units that hold alpha at 0.9 at every "
    "corner on the extracted cells are therefore 21 for each input switch and 37 for the sum-side driver. "
    "The input switches draw 21. At ff_hot the bench's Cp_eff = Cb (1 / alpha - 1) is 53.0 fF at "
    "the top of the range and 58.3 fF at the bottom, against 30.8 fF for the code's device part (16.3 fF) "
    "plus the extracted gate wiring, and 102.7 fF for the sum-side driver against 82.6 fF. The tables "
    "above keep the code's own count and its 5 fF estimate.",
    "",
    "In the whole block sum_gate also runs to the two switch banks, about 130 um of route and the banks' "
    "buses, and the extracted block carries 38.0 fF of wiring on it against 8.6 fF in the driver cell "
    "alone. With 37 units the block's alpha bench (benches/alpha_block.sp, signoff sim "
    "signoff/sampler.toml alpha_block --corner ff_hot) read alpha_driver 0.8777, with 50 units 0.8994 and "
    "with 56 units 0.9062, so the sum-side driver draws 56. The top plate's own wiring grows with the count, "
    "which is why 50 units fell short of the 0.905 that the added wiring alone predicted. The input "
    "bootstraps read 0.90055 (bottom of the range) and 0.90793 (top) in the block at ff_hot with 21 units.",
    "",
]


def rst(study: switch.Study, ktc_tables: list) -> str:
    lines = [f".. Generated by ``{COMMAND} --out doc/sizing.rst`` (make doc/sizing.rst). "
             "Do not edit it, rerun the command.", "",
             "=" * len(TITLE), TITLE, "=" * len(TITLE), "",
             f"This file is generated by ``{COMMAND}`` and is not to be edited.", ""]
    lines += introduction(study)
    lines += disagreements(study)
    lines += EXTRACTED
    tables = [sizes_table(study), ron_table(study), sum_table(study), cb_table(study)]
    if study.quarter:
        tables.append(quarter_table(study))
    if study.fingers:
        tables.append(finger_table(study))
    tables += [settling_table(study), distortion_table(study)]
    lines += ["Switches and bootstrap capacitor", "================================", ""]
    lines += [table.rst() for table in tables]
    lines += ["kT/C noise", "==========", "",
              "The kT/C figure is eq. (4) of the design report (ECE 627 Project: Design of a High-Speed "
              "Delta-Sigma A/D Converter), section IV.A, recomputed at the report's values.", ""]
    lines += [table.rst() for table in ktc_tables]
    return "\n".join(lines).rstrip() + "\n"
