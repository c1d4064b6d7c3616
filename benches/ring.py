#!/usr/bin/env python3
# ==============================================================================
# ring.py                ring oscillator tuning bench
# ==============================================================================
import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import bands, sim, waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VOLTS = np.round(np.linspace(0.4, 1.3, 10), 3)
TARGET = 800e6

# Sweep and timing
START = 15e-9            # EN rises at 1 ns, the ring and its bias start before the first level
HOLD_SETTLE = 5e-9       # after each VCTRL step, over three times the bias lines' 1.4 ns lag
HOLD_CYCLES = 4          # averaged at each level, at least
EDGE = 0.5e-9            # of each VCTRL step
PROBE_CYCLES = 8         # after START, for the end bands' rough frequencies
STEPS = 50               # time steps a cycle in the sweep
SETTLE = 15e-9           # before the fixed-VCTRL window
CYCLES = 120             # averaged by the fixed-VCTRL measure
FINE_STEPS = 150         # time steps a cycle there, for an error below 1e-4

# Upper guess of each band's frequency, used only to size the probe runs. The top band runs at
# most about 2.4 GHz, and every band below it adds a unit capacitor of at least 0.2 of the fixed
# load. The slowest corner runs a band at no less than a third of its guess.
TOP_GUESS = 2.6e9
SPREAD = 3


class RingError(RuntimeError):
    pass


def frequency_guess(band):
    return TOP_GUESS / (1 + 0.2 * (15 - band))


# ---- deck ----------------------------------------------------------------------

def deck(header, netlist, control, vctrl, options="method=trap"):
    return f"""ring tuning bench
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* supplies: the ring alone on vring, so its power is read apart from its loads
vring  vdd_ring 0 {{vdd}}
vload  vdd_load 0 {{vdd}}

* IB line: 10 uA into the bias block's output diode
iref   vdd_load ib 10u
xbias  ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static codes and enable through 1 kohm
vb0    b0_src 0 dc 0
vb1    b1_src 0 dc 0
vb2    b2_src 0 dc 0
vb3    b3_src 0 dc 0
rb0    b0_src b0 1k
rb1    b1_src b1 1k
rb2    b2_src b2 1k
rb3    b3_src b3 1k
ven    en_src 0 pulse(0 {{vdd}} 1n 100p 100p 1 2)
ren    en_src en 1k

* control voltage through 1 kohm
vctrl  vctrl_src 0 {vctrl}
rctrl  vctrl_src vctrl 1k

xring  vdd_ring 0 vctrl ib b0 b1 b2 b3 en ck ring

* loads: divider held in reset at N = 16, output buffer into 50 fF
vlow   low_src 0 dc 0
vhigh  high_src 0 {{vdd}}
rrstb  low_src rstb 1k
rn0    low_src n0 1k
rn1    low_src n1 1k
rn2    low_src n2 1k
rn3    low_src n3 1k
rn4    high_src n4 1k
xdiv   vdd_load 0 ck rstb n0 n1 n2 n3 n4 div_out div
xobuf  vdd_load 0 ck clkout obuf
cout   clkout 0 50f

.options {options}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def band_control(band, vdd):
    lines = [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    return lines


def edges(path):
    """Rising CK edges at mid-swing, with the control voltage at each, after a full-swing check."""
    data = waves.read_wrdata(path)
    time, ck = data["time"], data["v(ck)"]
    late = time > START / 2
    low, high = np.percentile(ck[late], [1, 99])
    if high - low < 0.8 * sim.corner().vdd:
        raise RingError(f"{path.name}: CK swings only {high - low:.3f} V, the ring does not run")
    rising = waves.crossings(time, ck, (low + high) / 2)
    return rising, time, data.get("v(vctrl)")


# ---- tuning sweep ----------------------------------------------------------------

def probe(folder, header, netlist, low, high):
    """Rough frequency of every band at both ends of the sweep, from the end bands.

    The period is close to linear in the node capacitance, and so in the band code. The estimate
    only sets the time step and the length of each band's ramp.
    """
    vdd = sim.corner().vdd
    control, runs = [], []
    for band in (0, 15):
        guess = frequency_guess(band)
        step = 1 / (STEPS * guess)
        stop = START + (PROBE_CYCLES + 2) * SPREAD / guess
        for end, volts in (("lo", low), ("hi", high)):
            control += band_control(band, vdd)
            control += [f"alter @vctrl[pwl] = [ 0 {volts:.4f} 1 {volts:.4f} ]",
                        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                        f"wrdata probe_b{band:02d}_{end}.txt v(ck)", "destroy all"]
            runs.append((band, end))
    sim.run(deck(header, netlist, "\n".join(control), f"pwl(0 {low:.4f} 1 {low:.4f})"), folder, "ring_probe")

    period = {}
    for band, end in runs:
        rising, _, _ = edges(Path(folder) / f"probe_b{band:02d}_{end}.txt")
        period[band, end] = 1 / waves.frequency(rising, start=START)
    rough = {}
    for band in range(16):
        share = band / 15
        rough[band] = tuple(1 / ((1 - share) * period[0, end] + share * period[15, end]) for end in ("lo", "hi"))
    return rough


def tuning(folder, header, netlist, bands=range(16), volts=None):
    """{band: (volts, freq in Hz)} from one transient a band, VCTRL stepped through the grid.

    Each level is held for HOLD_SETTLE and then for at least HOLD_CYCLES cycles, whose mean
    frequency is the band's frequency there.
    """
    folder = Path(folder)
    grid = np.asarray(VOLTS if volts is None else volts, dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or not np.all(np.diff(grid) > 0):
        raise RingError("the sweep needs at least two rising voltages")
    vdd = sim.corner().vdd
    rough = probe(folder, header, netlist, grid[0], grid[-1])

    control, levels = [], {}
    for band in bands:
        slow, fast = min(rough[band]), max(rough[band])
        hold = HOLD_SETTLE + 1.2 * (HOLD_CYCLES + 1) / slow
        begin = START + np.arange(len(grid)) * hold
        end = begin + hold - EDGE
        starts = begin + HOLD_SETTLE
        starts[0] = START
        levels[band] = (starts, end)
        points = [f"0 {grid[0]:.4f}"]
        for index, value in enumerate(grid):
            if index:
                points.append(f"{begin[index] - EDGE:.4e} {grid[index - 1]:.4f}")
            points.append(f"{begin[index]:.4e} {value:.4f}")
        points.append(f"{end[-1] + EDGE:.4e} {grid[-1]:.4f}")
        step = 1 / (STEPS * 1.1 * fast)
        control += band_control(band, vdd)
        control += [f"alter @vctrl[pwl] = [ {' '.join(points)} ]",
                    f"tran {step:.3e} {end[-1] + EDGE:.4e} 0 {step:.3e}",
                    f"wrdata tune_b{band:02d}.txt v(ck)", "destroy all"]
    steady = f"pwl(0 {grid[0]:.4f} 1 {grid[0]:.4f})"
    sim.run(deck(header, netlist, "\n".join(control), steady), folder, "ring_tuning", minutes=60)

    table = {}
    for band in bands:
        rising, _, _ = edges(folder / f"tune_b{band:02d}.txt")
        freq = []
        for value, start, stop in zip(grid, *levels[band]):
            inside = rising[(rising >= start) & (rising <= stop)]
            if len(inside) < HOLD_CYCLES + 1:
                raise RingError(f"band {band}: {len(inside)} CK edges at {value} V, fewer than {HOLD_CYCLES + 1}")
            freq.append(waves.frequency(inside))
        table[band] = (grid.copy(), np.array(freq))
    return table


# ---- one operating point ---------------------------------------------------------

def operating_point(folder, header, netlist, band, volts, cycles=CYCLES, expected=None):
    """(frequency in Hz, ring power in W) at a fixed band and VCTRL, over `cycles` cycles.

    expected, a frequency known to within 3% (from tuning()), shortens the run. Without it the
    run is sized from the band's upper guess.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    fast = 1.03 * expected if expected else frequency_guess(band)
    slow = 0.97 * expected if expected else frequency_guess(band) / SPREAD
    step = 1 / (FINE_STEPS * fast)
    stop = SETTLE + (cycles + 5) / slow
    name = f"point_b{band:02d}_{volts:.4f}".replace(".", "p")
    control = band_control(band, vdd)
    control += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                f"wrdata {name}.txt v(ck) i(vring)"]
    sim.run(deck(header, netlist, "\n".join(control), f"dc {volts}"), folder, name)

    target = folder / f"{name}.txt"
    data = waves.read_wrdata(target)
    time = data["time"]
    rising, _, _ = edges(target)
    rising = rising[rising >= SETTLE]
    if len(rising) < cycles + 1:
        raise RingError(f"band {band} at {volts} V: {len(rising)} edges, fewer than {cycles + 1}")
    rising = rising[:cycles + 1]
    freq = waves.frequency(rising)
    inside = (time >= rising[0]) & (time <= rising[-1])
    power = waves.average_power(time[inside], -data["i(vring)"][inside], vdd)
    return freq, power


def frequency(folder, header, netlist, band, volts, expected=None):
    """Frequency in Hz at one band and VCTRL, averaged over CYCLES cycles."""
    return operating_point(folder, header, netlist, band, volts, expected=expected)[0]


# ---- report ----------------------------------------------------------------------

def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 1, len(table)))
    for colour, band in zip(colours, sorted(table)):
        volts, freq = table[band]
        axes.plot(volts, freq / 1e6, color=colour, lw=1.2, label=f"{band}")
    axes.axhline(TARGET / 1e6, color="grey", lw=0.8, ls="--")
    axes.axvline(bands.VMID, color="grey", lw=0.8, ls=":")
    where = sim.corner()
    axes.set_title(f"ring tuning, {where.name} {where.vdd:g} V {where.temp:g} C (schematic)", fontsize=9)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="ring oscillator tuning bench")
    parser.add_argument("--plot", action="store_true", help="copy the tuning plot to doc/")
    options = parser.parse_args()

    where = sim.corner()
    folder = sim.workdir("ring")
    header = sim.header(where, folder)
    netlist = sim.netlist(folder, ["ring", "div", "obuf"])

    table = tuning(folder, header, netlist)
    least, _ = bands.overlap(table)
    print(f"f_min_mhz = {bands.f_min(table) / 1e6:.2f}")
    print(f"f_max_mhz = {bands.f_max(table) / 1e6:.2f}")
    print(f"overlap_pct = {100 * least:.2f}")
    for band in sorted(table):
        low = bands.frequency_at(table, band, VOLTS[0])
        high = bands.frequency_at(table, band, VOLTS[-1])
        print(f"f_b{band:02d}_lo_mhz = {low / 1e6:.2f}")
        print(f"f_b{band:02d}_hi_mhz = {high / 1e6:.2f}")
        print(f"kappa_b{band:02d} = {bands.kappa(table, band):.4f}")

    band, volts = bands.target(table, TARGET)
    freq, power = operating_point(folder, header, netlist, band, volts, expected=TARGET)
    print(f"band_800 = {band}")
    print(f"vctrl_800_v = {volts:.4f}")
    print(f"f_800_mhz = {freq / 1e6:.2f}")
    print(f"ring_power_mw = {power * 1e3:.3f}")

    picture = folder / "ring_tuning.png"
    plot(table, picture)
    if options.plot:
        shutil.copy(picture, ROOT / "doc" / "ring_tuning.png")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError, bands.BandError, RingError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
