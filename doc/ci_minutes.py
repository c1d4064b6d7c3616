#!/usr/bin/env python3
# ==============================================================================
# ci_minutes.py        bench minutes of one sign-off run, as a table
# ==============================================================================
"""Writes doc/ci_minutes.rst from the run folders of a `signoff run`.

Each run folder under spec/BENCH/POINT holds the command line that signoff wrote when the run started
(run.log.cmd for a deck, command.log.cmd for a command bench) and the log it wrote last (run.log or
command.log). A run's minutes are the time between the two, which is its simulation time, because
every run is one single-threaded ngspice job or one bench script running such jobs in turn.
"""
import argparse
import sys
from pathlib import Path

RUNS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))
BUDGET_TOTAL = 200
BUDGET_RUN = 30


class MinutesError(Exception):
    pass


def run_minutes(folder):
    """Minutes of one run folder, from its command line to the last write of its log."""
    for start, log in RUNS:
        start, log = folder / start, folder / log
        if start.is_file() and log.is_file():
            minutes = (log.stat().st_mtime - start.stat().st_mtime) / 60
            if minutes < 0:
                raise MinutesError(f"{log} is older than {start.name}")
            return minutes
    raise MinutesError(f"{folder} holds no finished run ({', '.join(f'{a} and {b}' for a, b in RUNS)})")


def collect(spec):
    """{bench: {point: minutes}} for every run folder under spec/."""
    if not spec.is_dir():
        raise MinutesError(f"{spec} is not a folder of sign-off runs")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = {point.name: run_minutes(point) for point in sorted(bench.iterdir()) if point.is_dir()}
        if points:
            benches[bench.name] = points
    if not benches:
        raise MinutesError(f"{spec} holds no bench runs")
    return benches


def table(benches, source):
    total = sum(sum(points.values()) for points in benches.values())
    longest_bench, longest_point, longest = max(((bench, point, minutes) for bench, points in benches.items()
                                                 for point, minutes in points.items()), key=lambda row: row[2])
    lines = [
        ".. ==============================================================================",
        ".. ci_minutes.rst       bench minutes of one sign-off run",
        ".. ==============================================================================",
        "",
        "Leajit sign-off minutes",
        "=======================",
        "",
        "This page is written by ``doc/ci_minutes.py`` from the run folders of one ``signoff run`` of",
        f"signoff/leajit.toml ({source}). A run's minutes are the time from the deck or command that",
        "signoff wrote when the run started to the last line of its log. Every run is single-threaded, so",
        f"these are simulation minutes. CI's budget is {BUDGET_TOTAL} minutes for every bench together and",
        f"{BUDGET_RUN} for one run.",
        "",
        f"The runs took {total:.1f} minutes in all, and the longest was {longest_bench} at {longest_point}"
        f" ({longest:.1f} minutes). Each bench's runs are listed in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - bench",
        "     - runs",
        "     - minutes, each run",
        "     - minutes",
    ]
    for bench, points in sorted(benches.items(), key=lambda item: -sum(item[1].values())):
        each = ", ".join(f"{point} {minutes:.1f}" for point, minutes in points.items())
        lines += [f"   * - {bench}", f"     - {len(points)}", f"     - {each}", f"     - {sum(points.values()):.1f}"]
    return "\n".join(lines) + "\n", total, longest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sign-off output folder, for example build/signoff/leajit")
    parser.add_argument("--source", required=True, help="the run's description for the page")
    parser.add_argument("--out", default="doc/ci_minutes.rst")
    args = parser.parse_args()
    text, total, longest = table(collect(Path(args.folder) / "spec"), args.source)
    Path(args.out).write_text(text)
    print(f"total_minutes = {total:.1f}\nlongest_run_minutes = {longest:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MinutesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
