#!/usr/bin/env python3
# ==============================================================================
# lf_return.py         pump's return through R_P, outside sign-off
# ==============================================================================
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lf_return.sp"
OUT = ROOT / "build" / "lf-return"
CELLS = ["lf", "bias", "cp", "ring"]
POINTS = [f"{corner}:{temp}" for corner in ("tt", "ss", "ff") for temp in (-40, 125)]
FIGURES = ["vprop_step_mv", "vmid_shift_mv", "tau_p_ns", "vprop_settle_ns", "vmid_step_pct", "vmid_run_pct",
           "vmid_run_end_pct", "ip_rp_mv", "ip_ua", "vprop_hold_mv", "vmid_hold_mv"]
FIGURE = re.compile(rf"^\s*(\w+) = ({sim.NUMBER})\s*$", re.M)


def point_corner(point):
    """A corner of the locked limits at the temperature that the point names."""
    name, _, temp = point.partition(":")
    if name not in sim.CORNERS or not temp:
        raise SystemExit(f"point {point!r} is not CORNER:TEMP with a corner of {', '.join(sim.CORNERS)}")
    try:
        temp = float(temp)
    except ValueError:
        raise SystemExit(f"point {point!r} has no temperature") from None
    return replace(sim.Corner(name, **sim.CORNERS[name]), temp=temp)


def run_point(point):
    corner = point_corner(point)
    folder = OUT / f"{corner.name}_{corner.temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = DECK.read_text().partition("\n")
    deck = "\n".join([title, f".include {sim.header(corner, folder)}", f".include {sim.netlist(folder, CELLS)}", body])
    started = time.monotonic()
    try:
        log = sim.run(deck, folder, "lf_return", minutes=60)
    except sim.SimulationError as error:
        return point, None, str(error), (time.monotonic() - started) / 60
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return point, None, f"no {', '.join(missing)} in the log", (time.monotonic() - started) / 60
    return point, found, None, (time.monotonic() - started) / 60


def main():
    parser = argparse.ArgumentParser(description="The pump's proportional current through R_P into VMID at each point.")
    parser.add_argument("--point", action="append", help="CORNER:TEMP, for example tt:-40 (default: every corner at -40 and 125 C)")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    args = parser.parse_args()
    points = args.point or POINTS
    for point in points:
        point_corner(point)

    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run_point, points))

    failed = 0
    for point, found, error, minutes in results:
        if error:
            failed += 1
            print(f"{point}: failed after {minutes:.1f} min: {error}")
            continue
        print(f"{point}: {minutes:.1f} min")
        for name in FIGURES:
            print(f"  {name} = {found[name]:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
