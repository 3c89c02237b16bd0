#!/usr/bin/env python3
"""Hand estimates of the overlap bench's two charges, for one corner's run folder of that bench.

The overlap charge is taken as the DC current of Minput and Mbottom in series times the overlap time.
Minput's gate is held at the bootstrap voltage above its source, because through the overlap the
boosted gate follows the top plate down. The period's draw is Cp Vg, plus the charge on the gate of
Mlink, whose link node the bottom plate carries while tracking, plus that overlap estimate.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# doc/sizing.rst at tt without the wiring estimate: main gate 12.3, other gates 3.1, junction 0.4 fF
CP_FF = 15.8
# the same table's 12.3 fF for 12 um of gate at L = 0.15 um, taken per area for Mlink (2 um x 0.35 um)
LINK_GATE_FF = 12.3 / (12 * 0.15) * 2 * 0.35
SWING = 0.25
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
SERIES = """* Minput and Mbottom in series, Minput's gate held at the bootstrap voltage above its source
{header}
Vin in 0 {vin}
Vboot gate bottom {boot}
Vdrive drive 0 {vdd}
Xminput in gate bottom 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
Xmbottom bottom drive 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.control
op
let series_ua = -1e6 * i(vin)
echo series_ua = $&series_ua
.endc
.end
"""


def figures(text: str, names) -> dict:
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return values


def series_current_ua(header: str, vin: float, boot: float, vdd: float, folder: Path, env=None) -> float:
    (folder / "series.sp").write_text(SERIES.format(header=header, vin=vin, boot=boot, vdd=vdd))
    result = subprocess.run(["ngspice", "-b", "series.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1", **(env or {})))
    if result.returncode or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise RuntimeError(f"the series deck failed: {(result.stdout + result.stderr)[-1500:]}")
    return figures(result.stdout, ["series_ua"])["series_ua"]


def overlap_estimate_fc(series_ua: float, overlap_ps: float) -> float:
    return series_ua * overlap_ps * 1e-3


def draw_estimate_fc(gate_v: float, vin: float, overlap_fc: float) -> float:
    return CP_FF * gate_v + LINK_GATE_FF * (gate_v - vin) + overlap_fc


def header_of_run(folder: Path) -> str:
    """The models, corner and temperature that signoff put ahead of the cells in a run's deck."""
    lines = (folder / "run.sp").read_text().splitlines()
    return "\n".join(lines[1:lines.index(".include cells.spice")])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="one corner's run folder of the overlap bench")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    log = (args.folder / "run.log").read_text()
    names = [f"{name}_{level}" for name in ("overlap_fc", "overlap_ps", "gate_v", "draw_fc") for level in ("hi", "lo")]
    values = figures(log, names)
    spiceinit = next((parent / "spice" for parent in args.folder.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    env = {"SPICE_USERINIT_DIR": str(spiceinit)} if spiceinit else None
    for level, vin in (("hi", args.vdd / 2 + SWING), ("lo", args.vdd / 2 - SWING)):
        current = series_current_ua(header_of_run(args.folder), vin, values[f"gate_v_{level}"] - vin, args.vdd,
                                    args.folder, env)
        overlap = overlap_estimate_fc(current, values[f"overlap_ps_{level}"])
        draw = draw_estimate_fc(values[f"gate_v_{level}"], vin, overlap)
        print(f"series_ua_{level} = {current:.1f}")
        print(f"overlap_ps_{level} = {values[f'overlap_ps_{level}']:.1f}")
        print(f"overlap_hand_fc_{level} = {overlap:.2f}")
        print(f"overlap_fc_{level} = {values[f'overlap_fc_{level}']:.2f}")
        print(f"overlap_bench_over_hand_{level} = {values[f'overlap_fc_{level}'] / overlap:.3f}")
        print(f"draw_hand_fc_{level} = {draw:.2f}")
        print(f"draw_fc_{level} = {values[f'draw_fc_{level}']:.2f}")
        print(f"draw_bench_over_hand_{level} = {values[f'draw_fc_{level}'] / draw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
