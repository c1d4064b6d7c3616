#!/usr/bin/env python3
# ==============================================================================
# substitute.py        two-run stand-in for the closed loop
# ==============================================================================
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import design, gain, sim, waves  # noqa: E402
from leajit import loopbench as lb  # noqa: E402

# ---- ring fit
FIT_FIRST   = 30e-9           # first point timed from here, after the ring's start
FIT_SETTLE  = 8e-9            # after each step of VCTRL or VPROP, 8 tau of the VPROP drive
FIT_SPAN    = 40e-9           # CK timed over this at each point, 32 cycles at 800 MHz
FIT_NEAR    = 0.03            # VCTRL points either side of the operating point
PROP_SPAN   = 0.2             # VPROP about VMID

# ---- settling run, behavioural oscillator and divider
PHASE_STEP  = 1e-9            # divider late by this at the first tracked edge
SETTLE_TMAX = 1e-9            # largest step of the settling run, whose ring is a phase on a node
REFD_GUESS  = 350e-12         # REF to REFD, to place the pre-run's time points
WINDOW      = np.arange(-150e-12, 300e-12, 60e-12)   # time points about each REFD edge
# DIV's edge clocks the detector, and it lies up to the phase step behind REFD while the loop settles.
# Between the points of a coarser step the clock and DIV's own data path rose in one step, and the
# detector's race came out at random.
REACH       = np.concatenate([np.arange(-350e-12, -150e-12, 100e-12), WINDOW, np.arange(330e-12, 1230e-12, 100e-12)])
DIV_FROM    = 60e-9           # divider edges timed from here in the ring fit
SETTLE_CYCLES = 360           # ss settles in about 230 cycles from the 1 ns step

# ---- transistor cycles started in lock
OFFSET      = 20e-12          # REFD ahead of DIV at the first edge, so the loop must speed up
FIRST_LOCK  = 40e-9           # first REF edge near here, after the divider's reset


class SubstituteError(RuntimeError):
    pass


# ==============================================================================
# Netlist reading
# ==============================================================================

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def ports(netlist, block):
    """Port names of a subcircuit in the netlist, upper case."""
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == block:
            return [word.upper() for word in words[2:] if "=" not in word]
    raise SubstituteError(f"no subcircuit {block} in {netlist}")


def instance(netlist, block, name, nets):
    """An instance line of block whose ports are mapped to nets by name."""
    names = ports(netlist, block)
    missing = [port for port in names if port not in nets]
    if missing:
        raise SubstituteError(f"no net for port {', '.join(missing)} of {block}")
    return f"{name} {' '.join(nets[port] for port in names)} {block}"


# ==============================================================================
# Ring fit: frequency against VCTRL and VPROP, transistor ring fed by the bias block
# ==============================================================================

FIT_NETS = {"VDD": "vdd", "VSS": "0", "EN": "en", "REF": "ref", "IREF": "iref", "IB": "iref", "ISC": "isc",
            "VMID": "vmid", "VLO": "vlo", "VHI": "vhi", "VCTRL": "vctrl", "VINT": "vint", "VPROP": "vprop",
            "PRESET": "preset", "PSEL": "psel", "CK": "ck", "RSTB": "rstb", "DIV": "div", "IN": "ck",
            "OUT": "clkout", "REFD": "refd", "BUP": "bup", "BDN": "bdn", "PUP": "pup", "PDN": "pdn",
            **{f"B{i}": f"b{i}" for i in range(4)}, **{f"N{i}": f"n{i}" for i in range(5)}}


def fit_deck(header, netlist, band, ndiv, control, state, tune, offset, stop):
    """Ring, divider, output buffer, bias, filter and both detectors as the top level joins them, the
    loop open.

    VCTRL is driven through 1 kohm, and VPROP through R_P from VMID plus an offset that draws no
    current from the bias block, as ring.py drives them. The ring starts 2 ns in and the divider
    leaves reset at lb.RESET_AT, as in the whole deck, and the time step is the whole deck's.
    The bias block starts from the state that the whole deck starts from, since the ring's filtered
    lines hold what they see when the ring starts. REFD rests low, so the detectors load DIV as they
    do between their decisions.
    """
    nets = dict(FIT_NETS, EN="en")
    ring_nets = dict(nets, EN="oscen")
    pfd_nets = dict(nets, EN="pfden")
    statics = {f"b{i}": (band >> i) & 1 for i in range(4)} | {f"n{i}": (ndiv >> i) & 1 for i in range(5)}
    statics |= {"preset": 0, "psel": 0, "pfden": 0, "refd": 0}
    levels = "\n".join(f"v{name} {name}_s 0 {lb.level(bit)}\nr{name} {name}_s {name} 1k" for name, bit in statics.items())
    ref = lb.pwl(lb.clock_points(lb.LEAD + lb.T_REF * np.arange(int(stop / lb.T_REF) + 2), lb.T_REF / 2, "{vdd}"))
    start = " ".join(f"v({node})={value:.6f}" for node, value in sorted(state.items()))
    return f"""* ring frequency against VCTRL and VPROP
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
vosc    oscen_s 0 pwl(0 0 2e-9 0 {2e-9 + lb.EDGE:.4e} {{vdd}})
rosc    oscen_s oscen 1k
vrstb   rstb_s 0 pwl(0 0 {lb.RESET_AT:.4e} 0 {lb.RESET_AT + lb.EDGE:.4e} {{vdd}})
rrstb   rstb_s rstb 1k
* REF clocks the bias block where it takes one
vref    ref_s 0 {ref}
rref    ref_s ref 50
{levels}
vtune   vtune_s 0 {tune}
rtune   vtune_s vctrl 1k
* the filter's R_P and C_P return to VMID through the offset, and its integral part follows
* the tuning source on a node of its own
vpofs   vpofs_n vmid {offset}
rhold   vtune_s lfctrl 1k
{instance(netlist, 'lf', 'xlf', dict(nets, VCTRL="lfctrl", VINT="lfctrl", VMID="vpofs_n"))}
{instance(netlist, 'bias', 'xbias', nets)}
{instance(netlist, 'ring', 'xring', ring_nets)}
{instance(netlist, 'div', 'xdiv', dict(nets, **{f'P{i}': f'pos{i}' for i in range(12)}))}
{instance(netlist, 'obuf', 'xobuf', nets)}
{instance(netlist, 'bbpd', 'xbbpd', nets)}
{instance(netlist, 'pfd', 'xpfd', pfd_nets)}
* wire loads of the top level, and the output load
cw_div  div 0 8f
cw_ck   ck 0 6f
cw_refd refd 0 8f
cload   clkout 0 50f
.ic {start}
.options klu
.control
{control}
.endc
"""


def fit_points(folder, header, netlist, band, ndiv, points, name, state):
    """(VCTRL, VPROP, frequency) at each (VCTRL, VPROP offset from VMID) point, and the divider's
    (edge, delay).

    One run holds each point in turn. The ring's tuning converters bypass its bias filter and follow
    a step within a nanosecond, and the filtered fixed current drifts by a few ppm over the run,
    so stepping the points in one run costs only the settling between them.
    """
    steps = FIT_FIRST - FIT_SETTLE + (FIT_SETTLE + FIT_SPAN) * np.arange(len(points) + 1)
    steps[0] = 0.0
    tune, offset = [], []
    for index, (volts, shift) in enumerate(points):
        start = steps[index] + (lb.EDGE if index else 0.0)
        tune += [(start, f"{volts:.6f}"), (steps[index + 1], f"{volts:.6f}")]
        offset += [(start, f"{shift:.6f}"), (steps[index + 1], f"{shift:.6f}")]
    stop = steps[-1]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {lb.TSTEP:.3e} {stop:.4e}",
               f"wrdata {name}.txt v(ck) v(div) v(vctrl) v(vprop)"]
    text = fit_deck(header, netlist, band, ndiv, "\n".join(control), state, lb.pwl(tune), lb.pwl(offset), stop)
    sim.run(text, folder, name)
    run = waves.read_wrdata(folder / f"{name}.txt")
    time, vdd = run["time"], sim.corner().vdd
    ck = lb.edges_of(run, "v(ck)", vdd)
    rows = []
    for index in range(len(points)):
        low = steps[index + 1] - FIT_SPAN
        high = steps[index + 1]
        inside = (time >= low) & (time <= high)
        means = [np.trapezoid(run[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0])
                 for vector in ("v(vctrl)", "v(vprop)")]
        rows.append((*means, waves.frequency(ck, low, high)))
    divider = lb.divider_edge(time, run["v(ck)"], run["v(div)"], vdd, DIV_FROM)
    return rows, divider


class RingFit:
    """f = c0 + c1 x + c2 x^2 + p1 y + p2 y^2, with x = VCTRL - centre and y = VPROP - rest.

    The settling run moves VCTRL by a few millivolts and VPROP by its proportional step, so the
    points span FIT_NEAR about the centre and PROP_SPAN about VMID.
    """

    def __init__(self, rows, centre, rest, weights):
        rows = np.asarray(rows, float)
        x, y, freq = rows[:, 0] - centre, rows[:, 1] - rest, rows[:, 2]
        basis = np.column_stack([np.ones_like(x), x, x ** 2, y, y ** 2])
        if len(rows) < basis.shape[1] or np.ptp(y) < 0.1 or np.ptp(x) < 0.04:
            raise SubstituteError("the fit needs VCTRL points over 40 mV and VPROP points over 100 mV")
        scale = np.asarray(weights, float) / freq
        self.coefficients, *_ = np.linalg.lstsq(basis * scale[:, None], freq * scale, rcond=None)
        self.centre, self.rest, self.rows = centre, rest, rows
        self.residual_ppm = 1e6 * (basis @ self.coefficients - freq) / freq

    def __call__(self, vctrl, vprop):
        x, y = vctrl - self.centre, vprop - self.rest
        c0, c1, c2, p1, p2 = self.coefficients
        return c0 + c1 * x + c2 * x * x + p1 * y + p2 * y * y

    def expression(self, vctrl, vprop):
        """The same polynomial for a B-source, in the nodes' voltages."""
        c0, c1, c2, p1, p2 = self.coefficients
        x, y = f"(v({vctrl})-{self.centre:.9g})", f"(v({vprop})-{self.rest:.9g})"
        return f"({c0:.12g} + {c1:.12g}*{x} + {c2:.12g}*{x}*{x} + {p1:.12g}*{y} + {p2:.12g}*{y}*{y})"

    def solve(self, target, vprop):
        """VCTRL at which the fit gives target with VPROP held."""
        volts = self.centre
        for _ in range(30):
            slope = (self(volts + 1e-4, vprop) - self(volts - 1e-4, vprop)) / 2e-4
            if slope <= 0:
                raise SubstituteError(f"the fitted ring does not tune upwards at {volts:.4f} V")
            step = (target - self(volts, vprop)) / slope
            volts += step
            if abs(step) < 1e-9:
                return volts
        raise SubstituteError(f"no VCTRL gives {target / 1e6:.3f} MHz on the fitted ring")


def fit_ring(folder, header, netlist, band, ndiv, centre, state):
    """Fit of the transistor ring at this corner around centre, the bias block's levels, and the
    transistor divider's (edge, delay)."""
    levels = dict(zip(("vlo", "vmid", "vhi"), lb.levels(folder, header, netlist)))
    near = [centre, centre - FIT_NEAR, centre + FIT_NEAR]
    # the centre first, timed as soon after the start as the loop runs are
    points = [(volts, 0.0) for volts in near] + [(centre, PROP_SPAN), (centre, -PROP_SPAN)]
    rows, divider = fit_points(folder, header, netlist, band, ndiv, points, "fit", state)
    rest = float(np.mean([row[1] for row, (_, offset) in zip(rows, points) if offset == 0]))
    # the centre most, since the loop settles there
    weights = [3 if index == 0 else 1 for index in range(len(points))]
    fit = RingFit(rows, centre, rest, weights)
    for (vctrl, vprop, freq), error in zip(rows, fit.residual_ppm):
        print(f"# fit point  VCTRL {vctrl:.4f} V  VPROP {vprop:.4f} V  {freq / 1e6:.4f} MHz  residual {error:+.1f} ppm")
    print(f"sub_div_edge_ps = {divider[0] * 1e12:.2f}\nsub_div_delay_ps = {divider[1] * 1e12:.2f}")
    return fit, levels, divider


# ==============================================================================
# Settling run: behavioural oscillator and divider, the rest on transistors
# ==============================================================================

def instance_line(lines, name):
    """Index of the instance line called name."""
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == name]
    if len(found) != 1:
        raise SubstituteError(f"the top level has {len(found)} instances called {name}")
    return found[0]


def behavioural_top(path, fit, ndiv, vdd, divider):
    """analog/pll.sp with the divider taken from the oscillator's phase and the ring stopped.

    The transistor ring stays in place with its stages stopped, so VCTRL, VPROP and IREF keep the
    load of its tuning converters and fixed current, which run whatever its enable. DIV takes the
    transistor divider's 10-90% edge and its delay behind CK, both from the fit run at this corner.
    """
    lines = logical_lines((ROOT / "analog" / "pll.sp").read_text())
    ring = instance_line(lines, "xring")
    words = lines[ring].split()
    if len(words) != 13 or words[-1].lower() != "ring":
        raise SubstituteError(f"unexpected ring instance: {lines[ring]}")
    words[10] = "VSS"
    lines[ring] = " ".join(words) + "\n* behavioural view: the ring is stopped and xdiv below stands in for ring and divider"
    index = instance_line(lines, "xdiv")
    words = lines[index].split()
    if len(words) < 3 or words[-1].lower() != "div":
        raise SubstituteError(f"unexpected divider instance: {lines[index]}")
    lines[index] = f"xdiv VDD VSS VCTRL VPROP {words[-2]} phase_div"
    # the stand-in gives no position code, and lines left with only their wire loads are singular
    lines[index] += "".join(f"\nrpos{bit} P{bit} VSS 1meg" for bit in range(12))

    # DIV rises where phase/N passes an integer, at a quarter of a DIV cycle after time zero
    edge, delay = divider
    if not (0 < edge < 1e-9 and 0 < delay < 2e-9):
        raise SubstituteError(f"the divider's edge ({edge * 1e12:.1f} ps) or delay ({delay * 1e12:.1f} ps) is out of reach")
    steep = 2 * math.atanh(0.8) / (2 * math.pi * lb.F_REF * edge)
    nominal = ndiv * lb.F_REF
    model = f"""* ==============================================================================
* behavioural oscillator and divider, fitted to the transistor ring at this corner
* ==============================================================================
.subckt phase_div VDD VSS VCTRL VPROP DIV
* frequency less N*f_ref, integrated in CK cycles on a 1 F node
bdrift VSS drift i = (time > 0) * ({fit.expression('VCTRL', 'VPROP')} - {nominal:.12g})
cdrift drift VSS 1
rdrift drift VSS 1e15
bdiv   DIV VSS v = {vdd:.4f} * 0.5 * (1 + tanh({steep:.6g} * sin(6.283185307179586*(({nominal:.12g})*(time - {delay:.6e}) + v(drift) - {ndiv / 4:.6g}) / {ndiv})))
.ends phase_div

"""
    Path(path).write_text(model + "\n".join(lines) + "\n")
    return Path(path)


def window_points(centres, offsets):
    """PWL text of a source that only places time points at centre + offset for each centre."""
    times = np.unique(np.round(np.add.outer(np.asarray(centres), np.asarray(offsets)).ravel(), 15))
    values = np.arange(len(times)) % 2
    return "pwl(0 0 " + " ".join(f"{t:.6e} {v}" for t, v in zip(times, values) if t > 0) + ")"


def retarget(text, top, presets, tmax, save, vectors, window=None):
    """A loop deck with another top level, more presets, a larger time step and more vectors."""
    include = f".include {ROOT / 'analog' / 'pll.sp'}"
    if include not in text:
        raise SubstituteError("the loop deck does not include analog/pll.sp")
    if top is not None:
        text = text.replace(include, f".include {top}")
    added = []
    for node, volts in presets.items():
        pattern = rf"v\({re.escape(node)}\)=\S+"
        if re.search(pattern, text):
            text = re.sub(pattern, f"v({node})={volts:.6f}", text)
        else:
            added.append(f"v({node})={volts:.6f}")
    extra = [f".ic {' '.join(added)}"] if added else []
    if tmax is not None:
        text, count = re.subn(r"(?m)^\.tran (\S+) (\S+)\s*$", lambda match: f".tran {match[1]} {match[2]} 0 {tmax:.4e}", text)
        if count != 1:
            raise SubstituteError("the loop deck has no single .tran line")
    if window is not None:
        # ngspice cuts the step to a tenth of the gap after each time point of a source, so these
        # resolve both detector inputs near lock, where the larger step would not
        extra += [f"vwindow window 0 {window}", "rwindow window 0 1k"]
    if extra:
        if ".options klu" not in text:
            raise SubstituteError("the loop deck has no .options line")
        text = text.replace(".options klu", "\n".join(extra) + "\n.options klu", 1)
    listed = " ".join(f"v({vector})" for vector in vectors)
    text, saves = re.subn(r"(?m)^save .*$", f"save {listed}", text)
    text, writes = re.subn(r"(?m)^wrdata .*$", f"wrdata {save} {listed}", text)
    if saves != 1 or writes != 1:
        raise SubstituteError("the loop deck has no single save and wrdata line")
    return text


VECTORS = ["ref", "xpll.refd", "xpll.div", "xpll.bup", "xpll.bdn", "dsign", "xpll.vctrl", "xpll.vint", "xpll.vprop",
           "xpll.vmid"]
SETTLED = ("xpll.vctrl", "xpll.vint", "xpll.vprop", "xpll.vmid")


def divider_phase(run, ndiv, delay):
    """The behavioural divider's phase in DIV cycles; DIV rises where it passes an integer."""
    time = run["time"]
    return (ndiv * lb.F_REF * (time - delay) + run["v(xpll.xdiv.drift)"] - ndiv / 4) / ndiv


def edge_times(run, vdd, edges):
    """Tracked REF and REFD edges from the first of edges on, and every divider edge."""
    ref, refd = lb.tracked(lb.edges_of(run, "v(ref)", vdd), lb.edges_of(run, "v(xpll.refd)", vdd), edges)
    return ref, refd, lb.edges_of(run, "v(xpll.div)", vdd)


def settling(folder, header, netlist, settings, fit, divider, vdd, cycles):
    """Behavioural pre-run for the divider's edges, then the 1 ns step until settled.

    Returns the settled control voltages. Where settings holds no pump code, DT and the code are
    set there from the pre-run's dt, as the calibration's coarse estimate sets them.
    """
    ndiv = settings["ndiv"]
    top = behavioural_top(folder / "pll_behavioural.sp", fit, ndiv, vdd, divider)
    volts = fit.solve(ndiv * lb.F_REF, fit.rest)
    vectors = VECTORS + ["xpll.xdiv.drift"]
    preset = {"xpll.vint": volts}

    # pre-run at the settling run's step for REFD's delay and dt. The divider's edges come from the
    # oscillator's phase, which the run integrates on a node, so they need no time points of their own.
    edges = lb.FIRST_REF + lb.T_REF * np.arange(lb.PRE_CYCLES)
    quiet = dict(settings, volts=volts, release=None, code=settings.get("code") or (0, design.MANTISSAS[0]))
    deck = lb.deck(header, netlist, quiet, edges, edges[-1] + lb.T_REF, "settle_pre.txt")
    window = window_points(edges + lb.EDGE / 2 + REFD_GUESS, WINDOW)
    sim.run(retarget(deck, top, preset, SETTLE_TMAX, "settle_pre.txt", vectors, window), folder, "settle_pre")
    pre = waves.read_wrdata(folder / "settle_pre.txt")
    ref, refd, _ = edge_times(pre, vdd, edges)
    if len(refd) < 4:
        raise waves.WaveformError("the reference path gave too few edges in the pre-run")
    dsign, dt_true = lb.dither(pre, ref, refd, vdd)
    delay = lb.reference_delay(ref, refd, dsign, dt_true)
    phase = divider_phase(pre, ndiv, divider[1])
    anchor = float(np.interp(math.ceil(np.interp(edges[0], pre["time"], phase)), phase, pre["time"]))
    inside = pre["time"] >= edges[0]
    free = ndiv * np.ptp(phase[inside]) / np.ptp(pre["time"][inside])
    print(f"sub_settle_vctrl_start_v = {volts:.6f}\nsub_settle_pre_ppm = {1e6 * (free / (ndiv * lb.F_REF) - 1):.2f}")
    print(f"sub_settle_dt_code = {settings['dt_code']}\nsub_settle_dt_ps = {dt_true * 1e12:.3f}")
    if settings.get("code") is None:
        measured = settings["dt_code"]
        settings["dt_code"] = lb.choose_dt(dt_true, measured, lb.SIGMA_REF)
        settings["code"] = calibrated_code(settings, dt_true * (settings["dt_code"] + 1) / (measured + 1))

    # the 1 ns step as loop.py makes it, with the same seeded REF jitter; the REF times are where
    # each edge starts to rise, half an edge before its crossing
    rng = np.random.default_rng(lb.SEED + sim.corner().seed)
    first = anchor - PHASE_STEP - delay - lb.EDGE / 2
    ref_edges = first + lb.T_REF * np.arange(cycles) + rng.normal(0, lb.SIGMA_REF, cycles)
    stop = ref_edges[-1] + lb.T_REF
    deck = lb.deck(header, netlist, dict(settings, volts=volts, release=first - lb.RELEASE), ref_edges, stop, "settle.txt")
    window = window_points(ref_edges + lb.EDGE / 2 + delay, REACH)
    started = time.monotonic()
    log = sim.run(retarget(deck, top, preset, SETTLE_TMAX, "settle.txt", vectors, window), folder, "settle", minutes=60,
                  progress=(stop, 60))
    steps, seconds = lb.run_time(log)
    run = waves.read_wrdata(folder / "settle.txt")
    ref, refd, divided = edge_times(run, vdd, ref_edges)
    if len(ref) < 20:
        raise waves.WaveformError(f"only {len(ref)} reference edges reached the detector in the settling run")
    dsign, dt = lb.dither(run, ref, refd, vdd)
    errors = waves.phase_errors(refd, divided, np.where(dsign, dt, -dt))
    np.savetxt(folder / "settle_errors.txt", np.column_stack([ref, errors]), header="ref_s error_s")
    locked = waves.locked_cycles(errors, lb.LOCK_WINDOW)
    settle = waves.settling_time(ref - ref[0], errors, lb.LOCK_WINDOW)

    # settled values, means over the last 20 cycles
    last = run["time"] >= ref[-20]
    settled = {name: float(np.mean(run[f"v({name})"][last])) for name in SETTLED}
    settled["lock"] = float(np.mean(errors[-20:]))
    settled["dt"] = dt
    print(f"locked_cycles = {locked}")
    print(f"sub_settle_us = {settle * 1e6:.4g}\nsub_settle_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"sub_settle_final_error_ps = {np.mean(errors[-20:]) * 1e12:.2f}\nsub_settle_cycles = {len(ref)}")
    print(f"sub_settle_dt_run_ps = {dt * 1e12:.3f}")
    for name in SETTLED:
        print(f"sub_settle_{name.split('.')[-1]}_v = {settled[name]:.6f}")
    print(f"sub_settle_steps = {steps:.0f}\nsub_settle_minutes = {seconds / 60:.3f}")
    print(f"sub_settle_wall_minutes = {(time.monotonic() - started) / 60:.3f}")
    return settled


def calibrated_code(settings, dt_true):
    """ICP code as loop.py sets it, from the pre-run's dt (its DTC is on transistors) and the logic's kappa."""
    current, sigma_table, x = lb.calibrated_current(dt_true, settings["dt_code"], settings["chord"])
    code = gain.nearest_code(current)
    print(f"dt_code = {settings['dt_code']}\ndt_true_ps = {dt_true * 1e12:.3f}\nx = {x:.4f}")
    print(f"sigma_table_ps = {sigma_table * 1e12:.3f}\nip_target_na = {current * 1e9:.3f}")
    print(f"icp_range = {code[0]}\nicp_mantissa = {code[1]}\nip_nominal_na = {gain.code_current(code) * 1e9:.3f}")
    return code


# ==============================================================================
# Ten reference cycles on transistors, started in lock
# ==============================================================================

def locked_start(folder, header, netlist, settings, settled, vdd):
    """A first pass with tracking idle for the divider's and REFD's edges, then ten cycles with REF
    placed OFFSET ahead of the lock point, so that the loop must speed up.

    The lock point is the settling run's mean phase error at the end, which is where the detector's
    decisions balance. It only places the start: each decision is judged by the correction that it
    makes, not by the phase error it saw.
    """
    ndiv = settings["ndiv"]
    # VPROP rests at VMID while ACQ holds tracking idle, and a preset away from it would draw
    # current from the bias block's VMID. It reaches its tracking level within tau_P of the release.
    preset = {"xpll.vint": settled["xpll.vint"], "xpll.vprop": settled["xpll.vmid"]}
    locked = dict(settings, volts=settled["xpll.vctrl"])
    vectors = VECTORS + ["xpll.ck"]
    edges = FIRST_LOCK + lb.T_REF * np.arange(lb.JUDGED + 1)
    started = time.monotonic()

    # first pass, tracking idle, up to the first tracked REFD edge and the divider edge nearest it,
    # with dt from the settling run. The REF edges of the ten cycles then lie a few picoseconds from
    # those of this pass, which moves the ring's phase by about as much through the time steps.
    stop = edges[0] + lb.T_REF / 2 + 1e-9
    deck = lb.deck(header, netlist, dict(locked, release=None), edges[:1], stop, "lock_pre.txt")
    sim.run(retarget(deck, None, preset, None, "lock_pre.txt", vectors), folder, "lock_pre")
    pre = waves.read_wrdata(folder / "lock_pre.txt")
    ref, refd, divided = edge_times(pre, vdd, edges[:1])
    if len(refd) < 1 or np.sum(divided > lb.RESET_AT) < 1:
        raise waves.WaveformError("the divider or the reference path gave no edge in the first pass")
    high = np.interp(ref[0] - 1e-9, pre["time"], pre["v(dsign)"]) > vdd / 2
    dt = settled["dt"]
    nearest = divided[np.argmin(np.abs(divided - refd[0]))]
    shift = nearest + (dt if high else -dt) - settled["lock"] - OFFSET - refd[0]
    print(f"sub_cycles_shift_ps = {shift * 1e12:.2f}")
    edges = edges + shift
    ck = lb.edges_of(pre, "v(xpll.ck)", vdd)
    print(f"sub_cycles_ring_ppm = {1e6 * (waves.frequency(ck, lb.RESET_AT) / (settings['ndiv'] * lb.F_REF) - 1):.2f}")

    stop = edges[-1] + lb.T_REF / 2 + 1e-9
    deck = lb.deck(header, netlist, dict(locked, release=edges[0] - lb.RELEASE), edges, stop, "lock.txt")
    log = sim.run(retarget(deck, None, preset, None, "lock.txt", vectors), folder, "lock", progress=(stop, 60))
    _, seconds = lb.run_time(log)
    run = waves.read_wrdata(folder / "lock.txt")
    ref, refd, divided = edge_times(run, vdd, edges)
    if len(ref) != lb.JUDGED + 1:
        raise waves.WaveformError(f"{len(ref)} REFD edges in the ten cycles, {lb.JUDGED + 1} expected")
    judged = lb.judge_cycles(run, ref, refd, vdd, ndiv, before=0)

    dsign, dt = lb.dither(run, ref, refd, vdd)
    raw = waves.phase_errors(refd, divided)
    offset = raw[0] + (dt if dsign[0] else -dt) - settled["lock"]
    periods = judged["periods"]
    for index, decision in enumerate(judged["decisions"]):
        print(f"# cycle {index}: DIV - REFD {raw[index] * 1e12:+7.2f} ps  decision {decision:+d}  "
              f"CK period {periods[index + 1] * 1e12:8.3f} ps ({(periods[index + 1] - periods[index]) * 1e15:+7.1f} fs)  "
              f"VPROP - VMID {judged['offsets'][index] * 1e3:+7.3f} mV  VINT move {judged['vint_moves'][index] * 1e6:+8.3f} uV")
    print(f"sub_count_errors = {judged['count_errors']}")
    print(f"sub_sign_errors = {judged['sign_errors']}")
    print(f"sub_period_errors = {judged['period_errors']}\nsub_period_judged = {judged['period_judged']}")
    print(f"sub_prop_errors = {judged['prop_errors']}\nsub_int_errors = {judged['int_errors']}\nsub_int_judged = {judged['int_judged']}")
    print(f"sub_cycles_lock_ps = {settled['lock'] * 1e12:.2f}\nsub_cycles_start_offset_ps = {offset * 1e12:.2f}")
    print(f"sub_cycles_end_raw_ps = {raw[-1] * 1e12:.2f}\nsub_cycles_dt_ps = {dt * 1e12:.3f}")
    print(f"sub_cycles_minutes = {seconds / 60:.3f}")
    print(f"sub_cycles_wall_minutes = {(time.monotonic() - started) / 60:.3f}")
    return judged["count_errors"], judged["sign_errors"]


# ==============================================================================
# Entry
# ==============================================================================

def run(folder, header, netlist, settings, cycles=SETTLE_CYCLES):
    """The two runs at this corner; returns (count errors, sign errors).

    settings holds what the loop deck takes (band, volts, ndiv, dt_code, code and state), volts being
    the fit's centre. Where code is None, DT and the code are set from the pre-run's dt, which then
    needs chord.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    settings = dict(settings)
    centre = settings["volts"]
    fit, levels, divider = fit_ring(folder, header, netlist, settings["band"], settings["ndiv"], centre, settings["state"])
    kappa = (fit(centre + 1e-3, fit.rest) - fit(centre - 1e-3, fit.rest)) / 2e-3 / fit(centre, fit.rest)
    kappa_p = (fit(centre, fit.rest + 1e-3) - fit(centre, fit.rest - 1e-3)) / 2e-3 / fit(centre, fit.rest)
    print(f"sub_fit_vlo_v = {levels['vlo']:.4f}\nsub_fit_vmid_v = {levels['vmid']:.4f}\nsub_fit_vhi_v = {levels['vhi']:.4f}")
    print(f"sub_fit_kappa = {kappa:.4f}\nsub_fit_kappa_p = {kappa_p:.6f}\nsub_fit_kappa_p_ratio = {kappa_p / kappa:.5f}")
    print(f"sub_fit_residual_ppm = {np.max(np.abs(fit.residual_ppm)):.2f}")
    settled = settling(folder, header, netlist, settings, fit, divider, vdd, cycles)
    return locked_start(folder, header, netlist, settings, settled, vdd)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="two-run stand-in for the closed loop")
    parser.add_argument("--point", help="band,volts,logic kappa in place of the ring sweep (design runs only)")
    parser.add_argument("--dt-code", type=int, help="DT in place of the dither sweep (design runs only)")
    parser.add_argument("--code", help="range,mantissa of ICP in place of the calibration (design runs only)")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="reference cycles of the settling run")
    args = parser.parse_args()

    corner = sim.corner()
    folder = sim.workdir("substitute")
    header = sim.header(corner, folder)
    netlist = sim.netlist(folder)
    if args.point:
        band, volts, chord = (float(word) for word in args.point.split(","))
        band = int(band)
    else:
        band, volts, _, chord = lb.operating_point(folder, header, netlist, corner.ndiv * lb.F_REF)
    print(f"band = {band}\nvctrl_ring_v = {volts:.4f}\nkappa_logic = {chord:.4f}")
    # the table's step nearest sigma; the settling run's pre-run measures the true dt
    if args.dt_code is None:
        dt_code = int(round(lb.SIGMA_REF / (design.U_TABLE_PS * 1e-12))) - 1
    else:
        dt_code = args.dt_code
    state = lb.bias_state(folder, header, netlist, volts)
    code = tuple(int(word) for word in args.code.split(",")) if args.code else None
    settings = dict(band=band, volts=volts, ndiv=corner.ndiv, dt_code=dt_code, code=code, chord=chord, state=state)
    run(folder, header, netlist, settings, args.cycles)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, waves.WaveformError, gain.GainError, SubstituteError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
