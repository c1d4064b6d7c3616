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
from leajit import bands, ring_noise, sim, waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOW, HIGH = 0.4, 1.3     # control range of VCTRL
TARGET = 800e6
OFFSET = 1e6             # of the bias lines' FM noise

# Sweep and timing
HOLD_SETTLE = 2e-9       # after each VCTRL step, for the converter and its tuning line,
SETTLE_PER_VOLT = 12e-9  # and this much more a volt of step, since a 0.9 V step rings for 10 ns
HOLD_CYCLES = 3          # averaged at each level, at least
SETTLED = 2e-3           # largest change between the two halves of a level's cycles
EDGE = 0.5e-9            # of each VCTRL step
STEPS = 50               # time steps a cycle
START = 4e-9             # EN rises at 1 ns, and the bias lines and the stage supply settle
LOCAL = 0.06             # either side of the first estimate of the 800 MHz point
SETTLE = 10e-9           # before the first fixed-VCTRL window
CYCLES = 30              # averaged for f_800 and the power
STEP_SETTLE = 6e-9       # after a step of VCTRL or of the tuning line's injection
PROP_SETTLE = 10e-9      # after a step of VPROP, 10 tau of R_P and C_P
STEP_CYCLES = 16         # averaged after each step

# Steps of the fixed-point run. Every step there is a difference against the first window of the
# same run on the same time grid, so the grid's own error cancels. The swing of VPROP is read in
# the same run.
KAPPA_STEP = bands.STEP  # VCTRL +- this for kappa at the 800 MHz point
PROP_SPAN = 0.2          # VPROP +- this about VMID for kappa_P and its linearity

# Bias lines of the ring that feed starving gates, and the node where each one's df/dV is probed
# by an injected current. A filtered line is probed at its diode, since its filter is bypassed
# while EN is low and the injection must already be in the operating point; EN then opens the
# bypass and the filter holds the step. The currents give 5 to 20 mV steps.
LINES = ("pfilt", "nfilt", "ptun")
PROBES = ("pfix", "nfix", "ptun")
INJECT = {"pfix": 1.5e-6, "nfix": 1.5e-6, "ptun": 16e-6}
FILTERED = ("pfix", "nfix")
LEAST_STEP = 2e-3

# Cold start: the supplies ramp from 0 V, the bias block's EN rises after them and the ring's EN
# stays low, so the start-up shorts hold the filtered lines at their diodes. The settled levels
# come from the operating point with everything powered.
COLD_LINES = ("pfilt", "nfilt")
COLD_RAMP = 100e-9       # of the supplies from 0 V
COLD_ENABLE = 200e-9     # when the bias block's EN rises
COLD_LENGTH = 4e-6       # after that edge, twice the row's limit
COLD_STEP = 2e-9         # largest time step
COLD_BAND = 1e-3         # settled within this of the operating point

# Upper guess of each band's frequency, which sets the end bands' time steps. The top band runs
# at most about 2.4 GHz, and every band below it adds a unit capacitor of at least 0.2 of the
# fixed load. LEAST bounds the end bands from below, for the length of their levels (band 0 at
# 0.4 V runs at about 110 MHz at ss and -40 C).
TOP_GUESS = 2.6e9
LEAST = {0: 80e6, 15: 650e6}
MARGIN = 1.2             # a level's frequency may fall this far below its estimate
NEAR = 1.25              # a band whose rough span reaches TARGET within this factor is swept at VMID


class RingError(RuntimeError):
    pass


def frequency_guess(band):
    return TOP_GUESS / (1 + 0.2 * (15 - band))


# ---- deck ----------------------------------------------------------------------

def deck(header, netlist, control, vctrl, options="method=trap", enable=None, inject=None, prop="dc 0", loads=True,
         ret="vmid", supply="{vdd}", bias_enable="{vdd}"):
    """The bench deck. enable replaces the EN pulse, inject maps a line to its injection source's
    value, prop is the source that sets R_P's return against the node ret, loads=False leaves
    out the loads on CK, and supply and bias_enable replace the supplies' and the bias block's
    EN sources."""
    enable = enable or "pulse(0 {vdd} 1n 100p 100p 1 2)"
    inject = {node: "dc 0" for node in PROBES} | (inject or {})
    sources = "\n".join(f"iinj_{node:5s} 0 xring.{node} {inject[node]}" for node in PROBES)
    return f"""ring tuning bench
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* supplies: the ring alone on vring, so its power is read apart from its loads
vring  vdd_ring 0 {supply}
vload  vdd_load 0 {supply}

* bias block: IB and VMID at this corner, enabled from the start, with its
* switched-capacitor reference clocked at 50 MHz through 50 ohm
vben   ben_src 0 {bias_enable}
rben   ben_src ben 1k
vref   ref_src 0 pulse(0 {{vdd}} 0 100p 100p 9.9n 20n)
rref   ref_src ref 50
xbias  vdd_load 0 ben ref ib isc vmid vlo vhi bias

* VPROP from the loop filter's R_P and C_P, returned to VMID through vpofs, which offsets it
* for kappa_P. In the fixed-point run vpofs holds the return at the bias block's VMID from
* ground, since a step through the buffer's output moves VMID for tens of nanoseconds. The
* filter's integral part follows the VCTRL source on its own resistor, and its preset is
* released.
vpofs  vmid_ofs {ret} {prop}
rhold  vctrl_src lfctrl 1k noisy=0
vpre   pre_src 0 dc 0
rpre   pre_src lfpre 1k
rsel   pre_src lfsel 1k
xlf    lfctrl lfctrl vprop 0 vmid_ofs vlo vhi lfpre lfsel lf

* static codes and enable through 1 kohm
vb0    b0_src 0 dc 0
vb1    b1_src 0 dc 0
vb2    b2_src 0 dc 0
vb3    b3_src 0 dc 0
rb0    b0_src b0 1k
rb1    b1_src b1 1k
rb2    b2_src b2 1k
rb3    b3_src b3 1k
ven    en_src 0 {enable}
ren    en_src en 1k

* control voltage through 1 kohm
vctrl  vctrl_src 0 {vctrl}
rctrl  vctrl_src vctrl 1k noisy=0

* injection into the bias lines, zero but in the sensitivity runs
{sources}

xring  vdd_ring 0 vctrl vprop ib b0 b1 b2 b3 en ck ring

{LOADS if loads else ''}
.options {options}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


LOADS = """* loads: divider held in reset at N = 16, output buffer into 50 fF
vlow   low_src 0 dc 0
vhigh  high_src 0 {vdd}
rrstb  low_src rstb 1k
rn0    low_src n0 1k
rn1    low_src n1 1k
rn2    low_src n2 1k
rn3    low_src n3 1k
rn4    high_src n4 1k
xdiv   vdd_load 0 ck rstb n0 n1 n2 n3 n4 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 div_out div
xobuf  vdd_load 0 ck clkout obuf
cout   clkout 0 50f
"""


def band_control(band, vdd):
    lines = [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    return lines


def edges(path):
    """Rising CK edges at mid-swing, with the control voltage at each, after a full-swing check."""
    data = waves.read_wrdata(path)
    time, ck = data["time"], data["v(ck)"]
    late = time > time[-1] / 4
    low, high = np.percentile(ck[late], [1, 99])
    if high - low < 0.8 * sim.corner().vdd:
        raise RingError(f"{path.name}: CK swings only {high - low:.3f} V, the ring does not run")
    rising = waves.crossings(time, ck, (low + high) / 2)
    return rising, time, data.get("v(vctrl)")


# ---- levels of the bias block ------------------------------------------------------

def converters(folder, header, netlist):
    """VMID, VLO and VHI of the bias block, kappa_P/kappa from the two converters' currents
    into their shared diode, and the VPROP converter's linearity over VMID +- PROP_SPAN.

    Both converters drive the ptun diode, so the ratio of d(ptun)/dVPROP to d(ptun)/dVCTRL is the
    ratio of their transconductances. The voltage across the VPROP degeneration (pvs0) is its
    current times a fixed resistor, so its slope gives the linearity. The ring is stopped.
    """
    folder = Path(folder)
    control = ["op"]
    for name in ("vmid", "vlo", "vhi"):
        control += [f"let {name}_v = v({name})", f"print {name}_v"]
    # both converters at VMID, so that both slopes see the same tuning diode
    control += ["alter vctrl dc = $&vmid_v", "let ctrl_from = vmid_v - 0.02", "let ctrl_to = vmid_v + 0.021",
                "dc vctrl $&ctrl_from $&ctrl_to 0.01", "wrdata ctrl.txt v(xring.ptun) v(vctrl)", "destroy all",
                f"dc vpofs {-PROP_SPAN - 0.05:.3f} {PROP_SPAN + 0.05:.3f} 0.01",
                "wrdata prop.txt v(xring.pvs0) v(xring.ptun) v(vprop)", "destroy all"]
    # The loads on CK draw no DC current, and with the divider's devices each DC point takes about
    # five times as long, so this deck leaves them out.
    log = sim.run(deck(header, netlist, "\n".join(control), f"dc {bands.VMID}", enable="dc 0", loads=False),
                  folder, "ring_converters")
    found = sim.measures(log, ["vmid_v", "vlo_v", "vhi_v"])
    levels = {name: found[f"{name}_v"] for name in ("vmid", "vlo", "vhi")}
    if not LOW + 0.1 < levels["vmid"] < HIGH - 0.1:
        raise RingError(f"VMID from the bias block is {levels['vmid']:.4f} V, outside the control range")

    prop = waves.read_wrdata(folder / "prop.txt")
    ctrl = waves.read_wrdata(folder / "ctrl.txt")
    vprop = prop["v(vprop)"]
    if not np.all(np.diff(vprop) > 0):
        raise RingError("VPROP does not rise with its offset")
    centre = float(np.interp(0.0, prop["v-sweep"], vprop))
    slope_prop = float(np.interp(centre, vprop, np.gradient(prop["v(xring.ptun)"], vprop)))
    slope_ctrl = float(np.interp(levels["vmid"], ctrl["v(vctrl)"], np.gradient(ctrl["v(xring.ptun)"], ctrl["v(vctrl)"])))
    if slope_ctrl == 0:
        raise RingError("VCTRL does not move the tuning line")
    lin = ring_noise.linearity(vprop, prop["v(xring.pvs0)"], centre, PROP_SPAN)
    return levels, slope_prop / slope_ctrl, lin


def line_settle(folder, header, netlist):
    """Time from the bias block's EN until every filtered line stays within COLD_BAND of its
    settled level, from a cold start with the ring stopped."""
    folder = Path(folder)
    ramp = f"dc {{vdd}} pwl(0 0 {COLD_RAMP:.4g} {{vdd}})"
    enable = f"dc {{vdd}} pwl(0 0 {COLD_ENABLE:.4g} 0 {COLD_ENABLE + 100e-12:.6g} {{vdd}})"
    probes = " ".join(f"v(xring.{line})" for line in COLD_LINES)
    control = ["op"]
    for line in COLD_LINES:
        control += [f"let {line}_dc = v(xring.{line})", f"print {line}_dc"]
    control += ["destroy all", f"tran {COLD_STEP / 2:.3g} {COLD_ENABLE + COLD_LENGTH:.4g} 0 {COLD_STEP:.3g}",
                f"wrdata cold.txt {probes}", "destroy all"]
    log = sim.run(deck(header, netlist, "\n".join(control), f"dc {bands.VMID}", enable="dc 0", loads=False,
                       supply=ramp, bias_enable=enable), folder, "ring_cold")
    found = sim.measures(log, [f"{line}_dc" for line in COLD_LINES])
    data = waves.read_wrdata(folder / "cold.txt")
    time = data["time"]
    if time[-1] < COLD_ENABLE + 0.99 * COLD_LENGTH:
        raise RingError(f"the cold-start run ended at {time[-1] * 1e6:.3f} us")
    worst = np.zeros_like(time)
    for line in COLD_LINES:
        worst = np.maximum(worst, np.abs(data[f"v(xring.{line})"] - found[f"{line}_dc"]))
    outside = np.flatnonzero(worst > COLD_BAND)
    if len(outside) == 0:
        raise RingError("the filtered lines never left their settled levels, so the cold start did not run")
    last = outside[-1]
    if last == len(time) - 1:
        raise RingError(f"a filtered line is still {worst[-1] * 1e3:.2f} mV from its operating point "
                        f"{COLD_LENGTH * 1e6:.1f} us after EN")
    share = (worst[last] - COLD_BAND) / (worst[last] - worst[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    return settled - COLD_ENABLE, {line: found[f"{line}_dc"] for line in COLD_LINES}


# ---- tuning sweep ----------------------------------------------------------------

def rough_ends(table):
    """Rough frequency of every band at both ends of the control range, from the end bands.

    The period is close to linear in the node capacitance, and so in the band code. The estimate
    only sets the time step and the length of each band's levels.
    """
    period = {(band, end): 1 / bands.frequency_at(table, band, volts)
              for band in (0, 15) for end, volts in (("lo", LOW), ("hi", HIGH))}
    rough = {}
    for band in range(16):
        share = band / 15
        rough[band] = tuple(1 / ((1 - share) * period[0, end] + share * period[15, end]) for end in ("lo", "hi"))
    return rough


def tuning(folder, header, netlist, grids, rough, name, fastest=None):
    """{band: (volts, freq in Hz)} from one transient a band, VCTRL stepped through its grid.

    grids maps each band to its levels and rough to its estimated frequencies at LOW and HIGH,
    and fastest to a bound on its frequency where the estimates are no more than lower bounds.
    Each level is held for its settling time and then for at least HOLD_CYCLES cycles, whose mean
    frequency is the band's frequency there. A level whose two halves differ by more than
    SETTLED stops the bench.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    control, levels = [], {}
    for band, grid in grids.items():
        grid = np.asarray(grid, dtype=float)
        if grid.ndim != 1 or len(grid) < 2 or not np.all(np.diff(grid) > 0):
            raise RingError(f"band {band}: the sweep needs at least two rising voltages")
        low_guess, high_guess = rough[band]
        guess = np.interp(grid, [LOW, HIGH], [low_guess, high_guess]) / (1 if fastest else MARGIN)
        first = START + 2 / guess[0]
        settle = HOLD_SETTLE + SETTLE_PER_VOLT * np.abs(np.diff(grid, prepend=grid[0]))
        lengths = settle + (HOLD_CYCLES + 1) / guess
        lengths[0] = first + (HOLD_CYCLES + 1) / guess[0]
        begin = np.concatenate(([0.0], np.cumsum(lengths[:-1])))
        end = begin + lengths - EDGE
        starts = begin + settle
        starts[0] = first
        levels[band] = (grid, starts, end)
        points = [f"0 {grid[0]:.4f}"]
        for index, value in enumerate(grid):
            if index:
                points.append(f"{begin[index] - EDGE:.4e} {grid[index - 1]:.4f}")
                points.append(f"{begin[index]:.4e} {value:.4f}")
        points.append(f"{end[-1] + EDGE:.4e} {grid[-1]:.4f}")
        step = 1 / (STEPS * (fastest[band] if fastest else 1.1 * max(rough[band])))
        control += band_control(band, vdd)
        control += [f"alter @vctrl[pwl] = [ {' '.join(points)} ]",
                    f"tran {step:.3e} {end[-1] + EDGE:.4e} 0 {step:.3e}",
                    f"wrdata {name}_b{band:02d}.txt v(ck)", "destroy all"]
    first_grid = next(iter(grids.values()))
    steady = f"pwl(0 {first_grid[0]:.4f} 1 {first_grid[0]:.4f})"
    sim.run(deck(header, netlist, "\n".join(control), steady), folder, f"ring_{name}")

    table = {}
    for band, (grid, starts, stops) in levels.items():
        rising, _, _ = edges(folder / f"{name}_b{band:02d}.txt")
        freq = []
        for value, start, stop in zip(grid, starts, stops):
            inside = rising[(rising >= start) & (rising <= stop)]
            if len(inside) < HOLD_CYCLES + 1:
                raise RingError(f"band {band}: {len(inside)} CK edges at {value:.4f} V, fewer than {HOLD_CYCLES + 1}")
            part = max(2, (len(inside) - 1) // 2)
            early, late = waves.frequency(inside[:part + 1]), waves.frequency(inside[-part - 1:])
            if abs(early / late - 1) > SETTLED:
                raise RingError(f"band {band} at {value:.4f} V: {early / 1e6:.2f} MHz in the first half of the level "
                                f"and {late / 1e6:.2f} MHz in the second, not settled")
            freq.append(waves.frequency(inside))
        table[band] = (grid.copy(), np.array(freq))
    return table


def sweep(folder, header, netlist, vmid):
    """Every band at both ends of the control range, and the bands near TARGET at VMID as well.

    The end bands run first, sized from the guesses, and give the other bands' sizes. A band is
    swept at VMID when its rough or measured span reaches TARGET within NEAR, since only those can
    be the band search's choice, and an end band among them runs again with the others.
    """
    least = {band: (LEAST[band],) * 2 for band in (0, 15)}
    table = tuning(folder, header, netlist, {0: (LOW, HIGH), 15: (LOW, HIGH)}, least, "ends",
                   {band: frequency_guess(band) for band in (0, 15)})
    rough = rough_ends(table)
    near = [band for band in range(16) if rough[band][0] / NEAR <= TARGET <= rough[band][1] * NEAR]
    grids = {band: (LOW, vmid, HIGH) if band in near else (LOW, HIGH) for band in range(16)
             if band in near or 0 < band < 15}
    table |= tuning(folder, header, netlist, grids, rough, "tune")

    # The ladder is not even at every corner, so a band that the rough spans left out but whose
    # measured span reaches TARGET is swept at VMID as well.
    measured = {band: (bands.frequency_at(table, band, LOW), bands.frequency_at(table, band, HIGH)) for band in table}
    missed = [band for band, (low, high) in measured.items()
              if low / NEAR <= TARGET <= high * NEAR and band not in near]
    if missed:
        rough = rough | {band: measured[band] for band in missed}
        table |= tuning(folder, header, netlist, {band: (LOW, vmid, HIGH) for band in missed}, rough, "extra")
        near = sorted(near + missed)
    return dict(sorted(table.items())), rough, near


def operating_point(folder, header, netlist, table, rough, vmid, near):
    """Band and VCTRL for TARGET: the band nearest at VMID, then three levels about the first
    estimate in that band, and the parabola through the points nearest to TARGET.

    The choice holds only if the bands on both sides of TARGET at VMID were swept there.
    """
    swept = {band: table[band] for band in near}
    if not swept:
        raise RingError(f"no band's rough span reaches {TARGET / 1e6:.0f} MHz")
    at_mid = {band: bands.frequency_at(swept, band, vmid) for band in swept}
    below = [band for band in swept if at_mid[band] <= TARGET]
    above = [band for band in swept if at_mid[band] > TARGET]
    if (not below and min(near) > 0) or (not above and max(near) < 15) or not (below or above):
        raise RingError(f"the bands swept at VMID ({', '.join(map(str, near))}) do not bracket {TARGET / 1e6:.0f} MHz")
    band, estimate = bands.target(swept, TARGET, vmid)
    local = np.unique(np.clip(np.round([estimate - LOCAL, estimate, estimate + LOCAL], 4), LOW, HIGH))
    found = tuning(folder, header, netlist, {band: local}, rough, "local")[band]
    grid, freq = table[band]
    keep = np.array([np.min(np.abs(local - value)) > 1e-3 for value in grid])
    volts = np.concatenate((grid[keep], found[0]))
    order = np.argsort(volts)
    merged = {band: (volts[order], np.concatenate((freq[keep], found[1]))[order])}
    return band, bands.solve(merged, band, TARGET)


# ---- fixed-point runs --------------------------------------------------------------

def _pwl(levels, edge=EDGE):
    """PWL text through (time, value) levels, each reached by a ramp of `edge` ending at its time."""
    points = [f"0 {levels[0][1]:.6g}"]
    for (_, before), (when, value) in zip(levels, levels[1:]):
        points.append(f"{when - edge:.6e} {before:.6g}")
        points.append(f"{when:.6e} {value:.6g}")
    return f"pwl({' '.join(points)})"


def _windows(rising, spans, cycles, what):
    """Edges inside each (start, stop) span, at least cycles + 1 of them, trimmed to cycles + 1."""
    picked = []
    for index, (start, stop) in enumerate(spans):
        inside = rising[(rising >= start) & (rising <= stop)]
        if len(inside) < cycles + 1:
            raise RingError(f"{what}, window {index}: {len(inside)} CK edges, fewer than {cycles + 1}")
        picked.append(inside[:cycles + 1])
    return picked


def _window_means(data, edges, names):
    time = data["time"]
    inside = (time >= edges[0]) & (time <= edges[-1])
    if inside.sum() < 10:
        raise RingError("too few time points inside a window")
    return {name: float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
            for name in names}


def fixed_point(folder, header, netlist, band, volts, vmid):
    """Figures at one band and VCTRL: frequency, power, kappa, kappa_P and the lines' df/dV.

    One transient holds the operating point for CYCLES cycles and then steps VCTRL, VPROP and
    the tuning line's injection in turn. The filtered lines settle over tens of
    microseconds, so each of them gets its own run, with its injection already in the operating
    point.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    fast, slow = 1.03 * TARGET, 0.97 * TARGET
    step = 1 / (STEPS * fast)
    base = (SETTLE, SETTLE + (CYCLES + 2) / slow)
    changes = [("vctrl+", dict(vctrl=volts + KAPPA_STEP)), ("vctrl-", dict(vctrl=volts - KAPPA_STEP)),
               ("vprop+", dict(prop=PROP_SPAN)), ("vprop-", dict(prop=-PROP_SPAN)),
               *[(node, {node: INJECT[node]}) for node in PROBES if node not in FILTERED]]
    stepped = [node for node in PROBES if node not in FILTERED]
    spans, levels = [base], {"vctrl": [(0, volts)], "prop": [(0, vmid)]} | {node: [(0, 0.0)] for node in stepped}
    rest = {"vctrl": volts, "prop": vmid}
    when = base[1]
    for _, setting in changes:
        settle = PROP_SETTLE if "prop" in setting else STEP_SETTLE
        length = settle + (STEP_CYCLES + 2) / slow
        for name in levels:
            value = setting.get(name, 0.0) + vmid if name == "prop" else setting.get(name, rest.get(name, 0.0))
            levels[name].append((when + EDGE, value))
        spans.append((when + EDGE + settle, when + EDGE + length))
        when += EDGE + length
    probes = " ".join(f"v(xring.{line})" for line in LINES)
    names = ["i(vring)", "v(vprop)"] + [f"v(xring.{line})" for line in LINES]

    control = band_control(band, vdd) + [f"tran {step:.3e} {when:.4e} 0 {step:.3e}",
                                         f"wrdata steps.txt v(ck) i(vring) v(vprop) {probes}", "destroy all"]
    sim.run(deck(header, netlist, "\n".join(control), _pwl(levels["vctrl"]), prop=_pwl(levels["prop"]), ret="0",
                 inject={node: _pwl(levels[node]) for node in stepped}), folder, "ring_steps")
    data = waves.read_wrdata(folder / "steps.txt")
    rising, _, _ = edges(folder / "steps.txt")
    windows = _windows(rising, spans, STEP_CYCLES, f"band {band} at {volts:.4f} V")
    first = _windows(rising, spans[:1], CYCLES, f"band {band} at {volts:.4f} V")[0]
    freq = waves.frequency(first)
    power = -_window_means(data, first, ["i(vring)"])["i(vring)"] * vdd
    reference = waves.frequency(windows[0])
    means = [_window_means(data, window, names) for window in windows]
    result = {"freq": freq, "power": power}
    shifted = {name: waves.frequency(window) for (name, _), window in zip(changes, windows[1:])}
    moved = {name: mean["v(vprop)"] for (name, _), mean in zip(changes, means[1:])}
    swing = moved["vprop+"] - moved["vprop-"]
    if abs(swing / (2 * PROP_SPAN) - 1) > 0.02:
        raise RingError(f"VPROP moved by {swing * 1e3:.1f} mV peak to peak for {2 * PROP_SPAN * 1e3:.0f} mV of offset")
    result["kappa"] = (shifted["vctrl+"] - shifted["vctrl-"]) / (2 * KAPPA_STEP * reference)
    result["kappa_p"] = (shifted["vprop+"] - shifted["vprop-"]) / (swing * reference)
    result["prop_swing"] = swing

    # sensitivities: a run of its own for each filtered line, a step above for each tuning line
    steps, shifts = {}, {}
    for (name, _), window, mean in zip(changes, windows[1:], means[1:]):
        if name in PROBES:
            steps[name] = [mean[f"v(xring.{line})"] - means[0][f"v(xring.{line})"] for line in LINES]
            shifts[name] = waves.frequency(window) - reference
    stop = SETTLE + (STEP_CYCLES + 2) / slow
    for node in FILTERED:
        name = f"inject_{node}"
        control = band_control(band, vdd) + [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                                             f"wrdata {name}.txt v(ck) {probes}", "destroy all"]
        sim.run(deck(header, netlist, "\n".join(control), f"dc {volts}",
                     inject={node: f"dc {INJECT[node]}"}), folder, name)
        data = waves.read_wrdata(folder / f"{name}.txt")
        rising, _, _ = edges(folder / f"{name}.txt")
        window = _windows(rising, [(SETTLE, stop)], STEP_CYCLES, name)[0]
        mean = _window_means(data, window, names[2:])
        steps[node] = [mean[f"v(xring.{line})"] - means[0][f"v(xring.{line})"] for line in LINES]
        shifts[node] = waves.frequency(window) - reference
    for node, line in zip(PROBES, LINES):
        own = steps[node][LINES.index(line)]
        if abs(own) < LEAST_STEP:
            raise RingError(f"injection at {node} moved {line} by only {own * 1e3:.2f} mV")
    result["weights"] = ring_noise.sensitivities([shifts[node] for node in PROBES], [steps[node] for node in PROBES])
    return result


# ---- converters and noise ------------------------------------------------------------

def fm_noise(folder, header, netlist, band, volts, weights):
    """One-sided frequency noise in Hz/sqrt(Hz) at OFFSET, of the weighted sum of the lines and of
    each line alone.

    .noise runs at the DC operating point with EN high. The lines are gates, so their noise does
    not depend on where the stages sit, and the filters are in place, since EN high opens their
    settling switches. The E sources only form the weighted sum as the output and load nothing.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    chain = []
    for index, (line, weight) in enumerate(zip(LINES, weights)):
        below = f"fm{index - 1}" if index else "0"
        chain.append(f"efm{index} fm{index} {below} xring.{line} 0 {weight:.6e}")
    last = f"fm{len(LINES) - 1}"
    control = band_control(band, vdd) + ["op"]
    for index, line in enumerate(("sum",) + LINES):
        if index:
            control += [f"alter efm{other} gain={weights[other] if other == index - 1 else 0:.6e}"
                        for other in range(len(LINES))]
        control += [f"noise v({last}) vctrl dec 1 {OFFSET:.4g} {OFFSET:.4g}",
                    f"print onoise_spectrum > noise_{line}.txt", "destroy all"]
    text = deck(header, netlist, "\n".join(control), f"dc {volts} ac 1", enable="dc {vdd}")
    text = text.replace(".options", "\n".join(chain) + "\n.options", 1)
    sim.run(text, folder, "ring_noise")
    spectrum = {}
    for line in ("sum",) + LINES:
        found = sim.measures((folder / f"noise_{line}.txt").read_text())
        value = [value for name, value in found.items() if name.startswith("onoise_spectrum")]
        if len(value) != 1:
            raise RingError(f"noise_{line}.txt holds no single noise figure")
        spectrum[line] = value[0]
    return spectrum


# ---- report ----------------------------------------------------------------------

def plot(table, path, vmid):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 1, len(table)))
    for colour, band in zip(colours, sorted(table)):
        volts, freq = table[band]
        axes.plot(volts, freq / 1e6, color=colour, lw=1.2, marker=".", label=f"{band}")
    axes.axhline(TARGET / 1e6, color="grey", lw=0.8, ls="--")
    axes.axvline(vmid, color="grey", lw=0.8, ls=":")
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
    netlist = sim.netlist(folder, ["ring", "div", "obuf", "bias", "lf"])

    # Both converters feed one diode, so kappa_P/kappa at DC is their transconductance ratio.
    # The fixed-point run below measures kappa_P directly at 800 MHz.
    settle, settled = line_settle(folder, header, netlist)
    for line, value in settled.items():
        print(f"{line}_settled_v = {value:.4f}")
    print(f"line_settle_us = {settle * 1e6:.4f}")

    levels, ratio, lin = converters(folder, header, netlist)
    vmid = levels["vmid"]
    for name, value in levels.items():
        print(f"{name}_v = {value:.4f}")
    print(f"kappa_p_ratio_dc = {ratio:.6f}")
    print(f"kappa_p_lin_pct = {100 * lin:.3f}")

    table, rough, near = sweep(folder, header, netlist, vmid)
    least, _ = bands.overlap(table)
    print(f"f_min_mhz = {bands.f_min(table) / 1e6:.2f}")
    print(f"f_max_mhz = {bands.f_max(table) / 1e6:.2f}")
    print(f"overlap_pct = {100 * least:.2f}")
    for band, (volts, freq) in table.items():
        print(f"f_b{band:02d}_lo_mhz = {bands.frequency_at(table, band, LOW) / 1e6:.2f}")
        if len(volts) > 2:
            print(f"f_b{band:02d}_mid_mhz = {bands.frequency_at(table, band, vmid) / 1e6:.2f}")
        print(f"f_b{band:02d}_hi_mhz = {bands.frequency_at(table, band, HIGH) / 1e6:.2f}")

    band, volts = operating_point(folder, header, netlist, table, rough, vmid, near)
    point = fixed_point(folder, header, netlist, band, volts, vmid)
    print(f"band_800 = {band}")
    print(f"vctrl_800_v = {volts:.4f}")
    print(f"f_800_mhz = {point['freq'] / 1e6:.2f}")
    print(f"ring_power_mw = {point['power'] * 1e3:.3f}")
    print(f"kappa_800 = {point['kappa']:.4f}")
    print(f"kappa_p_800 = {point['kappa_p']:.6f}")
    print(f"kappa_p_ratio = {point['kappa_p'] / point['kappa']:.6f}")
    print(f"vprop_swing_mv = {point['prop_swing'] * 1e3:.1f}")
    for line, weight in zip(LINES, point["weights"]):
        print(f"dfdv_{line}_mhz_per_v = {weight / 1e6:.3f}")

    # An estimate from .noise and the simulated sensitivities: the devices are silent in a
    # transient, so the lines' noise never shows in a run of the ring itself.
    spectrum = fm_noise(folder, header, netlist, band, volts, point["weights"])
    for line in LINES:
        print(f"bias_fm_{line}_dbc = {ring_noise.fm_to_dbc(spectrum[line], OFFSET):.2f}")
    print(f"bias_fm_dbc = {ring_noise.fm_to_dbc(spectrum['sum'], OFFSET):.2f}")

    picture = folder / "ring_tuning.png"
    plot(table, picture, vmid)
    if options.plot:
        shutil.copy(picture, ROOT / "doc" / "ring_tuning.png")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError, bands.BandError, ring_noise.NoiseError, RingError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
