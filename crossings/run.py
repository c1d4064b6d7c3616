#!/usr/bin/env python3
# ==============================================================================
# run.py                 block benches at the crossings of the corner ranges
# ==============================================================================
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "leajit.toml"
CORNERS = ["ff_low_supply", "ss_low_passives", "ff_high_passives"]

# The ring and div benches run last, on the finished ring.
BENCHES = ["bias", "lf", "pfd", "obuf", "dtc", "bbpd", "cp", "ring", "div"]
OUT = ROOT / "build" / "crossings"


def corner_config(corner):
    """A copy of the configuration named after the corner, so each corner has its own run folder."""
    text = CONFIG.read_text()
    text, count = re.subn(r'^name = "crossings"$', f'name = "crossings-{corner}"', text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{CONFIG.relative_to(ROOT)}: no single name line to rename")
    path = OUT / f"{corner}.toml"
    path.write_text(text)
    return path.relative_to(ROOT)


def run_one(bench, corner, config):
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = OUT / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "output.txt").write_text(result.stdout + result.stderr)

    # signoff empties its run folder on the next run, so its tables and logs are kept here
    spec = ROOT / "build" / "signoff" / f"crossings-{corner}.sim.{bench}" / "spec"
    for name in ("table.md", "values.csv"):
        if (spec / name).exists():
            shutil.copy(spec / name, folder / name)
    for log in (spec / bench / corner).glob("*.log"):
        shutil.copy(log, folder / log.name)

    lines = [line for line in result.stdout.splitlines() if not line.startswith("Not a sign-off")]
    report = [f"{bench} at {corner}, exit {result.returncode}"]
    report += [f"  {line}" for line in lines or ["(no output)"]]
    print("\n".join(report), flush=True)
    return result.returncode == 0


def main():
    parser = argparse.ArgumentParser(description="Run each block bench at the crossing corners.")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    args = parser.parse_args()

    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"no crossing run for {', '.join(unknown)}")
    corners = args.corner or CORNERS

    OUT.mkdir(parents=True, exist_ok=True)
    configs = {corner: corner_config(corner) for corner in corners}
    pairs = [(bench, corner) for bench in args.benches for corner in corners]

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        passed = list(pool.map(lambda pair: run_one(*pair, configs[pair[1]]), pairs))
    failures = [f"{bench} {corner}" for (bench, corner), good in zip(pairs, passed) if not good]

    if failures:
        print(f"crossings: {len(failures)} of {len(pairs)} runs failed or missed a row: {', '.join(failures)}")
        return 1
    print(f"crossings: {len(pairs)} runs passed, outputs in {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
