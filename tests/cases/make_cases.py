#!/usr/bin/env python3
# ==============================================================================
# make_cases.py          writes the waveform cases of the tests
# ==============================================================================
"""Writes every wrdata case in this folder. The cases are generated here, not simulated.

Run `python3 tests/cases/make_cases.py` after a change, and commit the files it writes.
"""
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---- clock trains (times in ps) ----------------------------------------------
VDD          = 1.8
EDGE_PS      = 100
REF_PERIOD   = 20_000
REF_START    = 2_000
REF_HIGH     = 9_900
DIV_HIGH     = 3_000
DIV_OFFSETS  = [400, -150, 80, 30, 30, 30, 30, 30]
CLOCKS_END   = 160_000

# ---- sine --------------------------------------------------------------------
SINE_HZ      = 125e6
SINE_START   = 1.3e-9
SINE_POINTS  = 48
SINE_CYCLES  = 8

# ---- supply current (times in ps, current in A) ------------------------------
SUPPLY_DC    = 1e-3
SUPPLY_PULSE = 2e-3
SUPPLY_START = 3_000
SUPPLY_TOP   = 4_900
SUPPLY_END   = 80_000


def pulse_corners(starts, high):
    """Corner times (ps) and levels (0 or 1) of a train of trapezoid pulses."""
    times, levels = [], []
    for start in starts:
        times += [start, start + EDGE_PS, start + EDGE_PS + high, start + 2 * EDGE_PS + high]
        levels += [0, 1, 1, 0]
    return np.array(times), np.array(levels, float)


def pwl_grid(corners, end, step=1_000):
    """A time grid (ps) holding every corner, so linear interpolation is exact."""
    grid = set(range(0, end + 1, step))
    for times in corners:
        grid.update(int(t) for t in times)
    return np.array(sorted(grid))


def wrdata(names, columns):
    """Text laid out as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .10e}  " for value in row))
    return "\n".join(lines) + "\n"


# ---- valid waveforms ---------------------------------------------------------

def clocks():
    ref_starts = [REF_START + REF_PERIOD * k for k in range(len(DIV_OFFSETS))]
    div_starts = [start + offset for start, offset in zip(ref_starts, DIV_OFFSETS)]
    ref_times, ref_levels = pulse_corners(ref_starts, REF_HIGH)
    div_times, div_levels = pulse_corners(div_starts, DIV_HIGH)
    grid = pwl_grid([ref_times, div_times], CLOCKS_END)
    ref = VDD * np.interp(grid, ref_times, ref_levels)
    div = VDD * np.interp(grid, div_times, div_levels)
    return wrdata(["time", "v(ref)", "v(div)"], [grid * 1e-12, ref, div])


def sine():
    period = 1 / SINE_HZ
    count = SINE_POINTS * SINE_CYCLES

    # each value is taken at its time as printed, not as computed
    time = np.array([float(f"{k * period / SINE_POINTS:.10e}") for k in range(count + 1)])
    value = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * SINE_HZ * (time - SINE_START))
    return wrdata(["time", "v(ck)"], [time, value])


def supply():
    # ngspice reads a supply's current as negative while it delivers power
    starts = list(range(SUPPLY_START, SUPPLY_END, REF_PERIOD))
    pulse_times, pulse_levels = pulse_corners(starts, SUPPLY_TOP)
    grid = pwl_grid([pulse_times], SUPPLY_END)
    current = SUPPLY_DC + SUPPLY_PULSE * np.interp(grid, pulse_times, pulse_levels)
    return wrdata(["time", "i(vdd)"], [grid * 1e-12, -current])


# ---- damaged files -----------------------------------------------------------

SHORT_NAMES = ["time", "v(ref)", "v(div)"]
SHORT_ROWS  = [(0.0, 0.0, 0.0), (1e-9, 0.0, 0.0), (2e-9, 0.0, 0.0),
               (2.1e-9, VDD, 0.0), (3e-9, VDD, VDD), (4e-9, VDD, VDD)]


def short(rows=SHORT_ROWS, names=SHORT_NAMES):
    return wrdata(names, list(zip(*rows)))


def with_row(index, *words):
    """The short waveform with data row index replaced by words."""
    lines = short().splitlines()
    lines[index + 1] = " " + "".join(f"{word:>17}  " for word in words)
    return "\n".join(lines) + "\n"


def broken():
    no_singlescale = [(t, ref, t, div) for t, ref, div in SHORT_ROWS]
    # a first row of unequal values, so it cannot fail as a repeated name
    no_vecnames = [(0.0, VDD, VDD / 2), (1e-9, VDD, VDD / 2), (2e-9, 0.0, VDD), (3e-9, 0.0, VDD)]
    return {
        "empty.txt":          "",
        "header_only.txt":    short(rows=[]),
        "word.txt":           with_row(3, "2.1000000000e-09", "high", "0.0000000000e+00"),
        "short_row.txt":      with_row(2, "2.0000000000e-09", "0.0000000000e+00"),
        "missing_column.txt": short(rows=[row[:2] for row in SHORT_ROWS]),
        "backwards.txt":      with_row(3, "1.5000000000e-09", "1.8000000000e+00", "0.0000000000e+00"),
        "stalled.txt":        with_row(3, "2.0000000000e-09", "1.8000000000e+00", "0.0000000000e+00"),
        "nan.txt":            with_row(4, "3.0000000000e-09", "nan", "1.8000000000e+00"),
        "no_singlescale.txt": short(rows=no_singlescale, names=["time", "v(ref)", "time", "v(div)"]),
        "no_vecnames.txt":    short(rows=no_vecnames).split("\n", 1)[1],
    }


def write_cases(folder=HERE):
    folder = Path(folder)
    files = {"clocks.txt": clocks(), "sine.txt": sine(), "supply.txt": supply(), **broken()}
    for name, text in files.items():
        (folder / name).write_text(text)
    return sorted(files)


if __name__ == "__main__":
    for name in write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE):
        print(f"generated {name}")
