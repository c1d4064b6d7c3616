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
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from leajit import sim, waves  # noqa: E402

# ---- ring fit
FIT_RISES   = (20, 52)        # CK edges timed, after the ring's bias has settled
FIT_NEAR    = 0.02            # VCTRL points either side of the operating point
PROP_SPAN   = 0.2             # VPROP about VMID
NEAR_WEIGHT = 10              # points near the operating point in the least squares

# ---- behavioural oscillator and divider
DIV_EDGE    = 40e-12          # 10-90% of the divider's inner node, before its output inverter
SETTLE_TMAX = 200e-12         # largest step of the settling run
WINDOW      = np.arange(-150e-12, 300e-12, 60e-12)   # time points about each REFD edge

# ---- transistor cycles started in lock
LOCK_CYCLES = 10
OFFSET      = 20e-12          # REFD ahead of DIV at the first edge, so the loop must speed up
FIRST_LOCK  = 60e-9           # first REF edge near here, after the divider's reset
JUDGE       = 5e-12           # decisions on smaller phase errors are not judged
PROP_LEAST  = 1e-3            # least VPROP move from VMID that counts as a decision's
PASSES      = 3               # first passes at most, to place REF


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
            "OUT": "clkout", **{f"B{i}": f"b{i}" for i in range(4)}, **{f"N{i}": f"n{i}" for i in range(5)}}


def fit_deck(header, netlist, band, ndiv, control, state):
    """Ring, divider, output buffer, bias and filter as the top level joins them, the loop open.

    VCTRL is driven through 1 kohm, and VPROP through R_P from VMID plus an offset that draws no
    current from the bias block, as ring.py drives them. The ring starts 2 ns in and the divider
    leaves reset at loop.RESET_AT, as in the whole deck, and the time step is the whole deck's.
    The bias block starts from the state that the whole deck starts from, since the ring's filtered
    lines hold what they see when the ring starts.
    """
    nets = dict(FIT_NETS, EN="en")
    ring_nets = dict(nets, EN="oscen")
    statics = {f"b{i}": (band >> i) & 1 for i in range(4)} | {f"n{i}": (ndiv >> i) & 1 for i in range(5)}
    statics |= {"preset": 0, "psel": 0}
    levels = "\n".join(f"v{name} {name}_s 0 {loop.level(bit)}\nr{name} {name}_s {name} 1k" for name, bit in statics.items())
    ref = loop.pwl(loop.clock_points(loop.LEAD + loop.T_REF * np.arange(10), loop.T_REF / 2, "{vdd}"))
    start = " ".join(f"v({node})={value:.6f}" for node, value in sorted(state.items()))
    return f"""* ring frequency against VCTRL and VPROP
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
vosc    oscen_s 0 pwl(0 0 2e-9 0 {2e-9 + loop.EDGE:.4e} {{vdd}})
rosc    oscen_s oscen 1k
vrstb   rstb_s 0 pwl(0 0 {loop.RESET_AT:.4e} 0 {loop.RESET_AT + loop.EDGE:.4e} {{vdd}})
rrstb   rstb_s rstb 1k
* REF clocks the bias block where it takes one
vref    ref_s 0 {ref}
rref    ref_s ref 50
{levels}
vtune   vtune_s 0 dc 0
rtune   vtune_s vctrl 1k
vpofs   vpofs_n vmid dc 0
rprop   vpofs_n vprop 10k
xcprop  vprop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
{instance(netlist, 'bias', 'xbias', nets)}
{instance(netlist, 'ring', 'xring', ring_nets)}
{instance(netlist, 'div', 'xdiv', nets)}
{instance(netlist, 'obuf', 'xobuf', nets)}
* detector inputs and wire on DIV, wire and output load on CK
cdiv    div 0 20f
cck     ck 0 6f
cload   clkout 0 50f
.ic {start}
.options klu
.control
{control}
.endc
"""


def fit_points(folder, header, netlist, band, ndiv, points, target, name, state):
    """(VCTRL, VPROP, frequency) at each (VCTRL, VPROP offset from VMID) point."""
    first, last = FIT_RISES
    stop = 2e-9 + (last + 6) / (0.6 * target)
    control = []
    for index, (volts, offset) in enumerate(points):
        control += [f"alter vtune dc={volts:.6f}", f"alter vpofs dc={offset:.6f}",
                    f"tran {loop.TSTEP:.3e} {stop:.4e}",
                    f"meas tran first{index} when v(ck)={{vdd}}/2 rise={first}",
                    f"meas tran last{index} when v(ck)={{vdd}}/2 rise={last}",
                    f"meas tran vc{index} avg v(vctrl) from=20n to={stop:.4e}",
                    f"meas tran vp{index} avg v(vprop) from=20n to={stop:.4e}",
                    f"let freq{index} = {last - first}/(last{index} - first{index})", f"print freq{index}"]
    text = fit_deck(header, netlist, band, ndiv, "\n".join(control), state).replace("{vdd}/2", f"{sim.corner().vdd / 2:.4f}")
    log = sim.run(text, folder, name)
    names = [f"{kind}{index}" for index in range(len(points)) for kind in ("freq", "vc", "vp")]
    found = sim.measures(log, names)
    return [(found[f"vc{index}"], found[f"vp{index}"], found[f"freq{index}"]) for index in range(len(points))]


class RingFit:
    """f = c0 + c1 x + c2 x^2 + c3 x^3 + c4 x^4 + p1 y + p2 y^2, with x = VCTRL - centre and y = VPROP - rest."""

    def __init__(self, rows, centre, rest, weights):
        rows = np.asarray(rows, float)
        x, y, freq = rows[:, 0] - centre, rows[:, 1] - rest, rows[:, 2]
        basis = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, x ** 4, y, y ** 2])
        if len(rows) < basis.shape[1] or np.ptp(y) < 0.1 or np.ptp(x) < 0.1:
            raise SubstituteError("the fit needs VCTRL and VPROP points over at least 100 mV each")
        scale = np.asarray(weights, float) / freq
        self.coefficients, *_ = np.linalg.lstsq(basis * scale[:, None], freq * scale, rcond=None)
        self.centre, self.rest, self.rows = centre, rest, rows
        self.residual_ppm = 1e6 * (basis @ self.coefficients - freq) / freq

    def __call__(self, vctrl, vprop):
        x, y = vctrl - self.centre, vprop - self.rest
        c0, c1, c2, c3, c4, p1, p2 = self.coefficients
        return c0 + c1 * x + c2 * x * x + c3 * x ** 3 + c4 * x ** 4 + p1 * y + p2 * y * y

    def expression(self, vctrl, vprop):
        """The same polynomial for a B-source, in the nodes' voltages."""
        c0, c1, c2, c3, c4, p1, p2 = self.coefficients
        x, y = f"(v({vctrl})-{self.centre:.9g})", f"(v({vprop})-{self.rest:.9g})"
        return (f"({c0:.12g} + {c1:.12g}*{x} + {c2:.12g}*{x}*{x} + {c3:.12g}*{x}*{x}*{x} + {c4:.12g}*{x}*{x}*{x}*{x}"
                f" + {p1:.12g}*{y} + {p2:.12g}*{y}*{y})")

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
    """Fit of the transistor ring at this corner around centre, and the bias block's levels."""
    target = ndiv * loop.F_REF
    levels = dict(zip(("vlo", "vmid", "vhi"), loop.levels(folder, header, netlist)))
    near = [centre - FIT_NEAR, centre, centre + FIT_NEAR]
    wide = [levels["vlo"], levels["vmid"], levels["vhi"]]
    points = [(volts, 0.0) for volts in wide + near] + [(centre, PROP_SPAN), (centre, -PROP_SPAN)]
    rows = fit_points(folder, header, netlist, band, ndiv, points, target, "fit", state)
    rest = float(np.mean([row[1] for row, (_, offset) in zip(rows, points) if offset == 0]))
    # the centre most, since the loop settles there
    weights = [1] * len(wide) + [3 * NEAR_WEIGHT if (volts, offset) == (centre, 0.0) else NEAR_WEIGHT
                                 for volts, offset in points[len(wide):]]
    fit = RingFit(rows, centre, rest, weights)
    for (vctrl, vprop, freq), error in zip(rows, fit.residual_ppm):
        print(f"# fit point  VCTRL {vctrl:.4f} V  VPROP {vprop:.4f} V  {freq / 1e6:.4f} MHz  residual {error:+.1f} ppm")
    return fit, levels


# ==============================================================================
# Settling run: behavioural oscillator and divider, the rest on transistors
# ==============================================================================

def instance_line(lines, name):
    """Index of the instance line called name."""
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == name]
    if len(found) != 1:
        raise SubstituteError(f"the top level has {len(found)} instances called {name}")
    return found[0]


def behavioural_top(path, fit, ndiv, vdd):
    """analog/pll.sp with the divider taken from the oscillator's phase and the ring stopped.

    The transistor ring stays in place with its stages stopped, so VCTRL, VPROP and IREF keep the
    load of its tuning converters and fixed current, which run whatever its enable.
    """
    lines = logical_lines((ROOT / "analog" / "pll.sp").read_text())
    ring = instance_line(lines, "xring")
    words = lines[ring].split()
    if len(words) != 13 or words[-1].lower() != "ring":
        raise SubstituteError(f"unexpected ring instance: {lines[ring]}")
    words[10] = "VSS"
    lines[ring] = " ".join(words) + "\n* behavioural view: the ring is stopped and xdiv below stands in for ring and divider"
    divider = instance_line(lines, "xdiv")
    words = lines[divider].split()
    if len(words) < 3 or words[-1].lower() != "div":
        raise SubstituteError(f"unexpected divider instance: {lines[divider]}")
    lines[divider] = f"xdiv VDD VSS VCTRL VPROP {words[-2]} phase_div"

    # DIV rises where phase/N passes an integer, at a quarter of a DIV cycle after time zero
    steep = 2 * math.atanh(0.8) / (2 * math.pi * loop.F_REF * DIV_EDGE)
    nominal = ndiv * loop.F_REF
    model = f"""* ==============================================================================
* behavioural oscillator and divider, fitted to the transistor ring at this corner
* ==============================================================================
.subckt phase_div VDD VSS VCTRL VPROP DIV
* frequency less N*f_ref, integrated in CK cycles on a 1 F node
bdrift VSS drift i = (time > 0) * ({fit.expression('VCTRL', 'VPROP')} - {nominal:.12g})
cdrift drift VSS 1
rdrift drift VSS 1e15
bq     q VSS v = {vdd:.4f} * 0.5 * (1 - tanh({steep:.6g} * sin(6.283185307179586*(({nominal:.12g})*time + v(drift) - {ndiv / 4:.6g}) / {ndiv})))
* output inverter of the transistor divider
xo1p   DIV q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n   DIV q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_q   q VSS 1f
cw_div DIV VSS 2f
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


def edge_times(run, vdd, edges):
    """Tracked REF and REFD edges from the first of edges on, and every divider edge."""
    ref, refd = loop.tracked(loop.edges_of(run, "v(ref)", vdd), loop.edges_of(run, "v(xpll.refd)", vdd), edges)
    return ref, refd, loop.edges_of(run, "v(xpll.div)", vdd)


def settling(folder, header, netlist, settings, fit, vdd, cycles):
    """Behavioural pre-run for the divider's edges, then the 1 ns step until settled.

    Returns the settled control voltages. Where settings holds no pump code, it is set there from
    the pre-run's dt.
    """
    ndiv = settings["ndiv"]
    top = behavioural_top(folder / "pll_behavioural.sp", fit, ndiv, vdd)
    volts = fit.solve(ndiv * loop.F_REF, fit.rest)
    vectors = VECTORS + ["xpll.xdiv.drift"]
    preset = {"xpll.vint": volts}

    # pre-run at the whole deck's step, since the divider's edges lie away from REFD's and set the anchor
    edges = loop.FIRST_REF + loop.T_REF * np.arange(loop.PRE_CYCLES)
    quiet = dict(settings, volts=volts, release=None, code=settings.get("code") or (0, loop.design.MANTISSAS[0]))
    deck = loop.deck(header, netlist, quiet, edges, edges[-1] + loop.T_REF, "settle_pre.txt")
    sim.run(retarget(deck, top, preset, None, "settle_pre.txt", vectors), folder, "settle_pre")
    pre = waves.read_wrdata(folder / "settle_pre.txt")
    ref, refd, divided = edge_times(pre, vdd, edges)
    if len(divided) < 4 or len(refd) < 4:
        raise waves.WaveformError("the behavioural divider or the reference path gave too few edges in the pre-run")
    delay = float(np.median(refd - ref))
    _, dt_true = loop.dither(pre, ref, refd, vdd)
    free = waves.frequency(divided, edges[0]) * ndiv
    anchor = divided[divided > edges[0]][0]
    print(f"sub_settle_vctrl_start_v = {volts:.6f}\nsub_settle_pre_ppm = {1e6 * (free / (ndiv * loop.F_REF) - 1):.2f}")
    print(f"sub_settle_dt_ps = {dt_true * 1e12:.3f}")
    if settings.get("code") is None:
        settings["code"] = calibrated_code(folder, header, netlist, settings, dt_true)

    # the 1 ns step as loop.py makes it, with the same seeded REF jitter
    rng = np.random.default_rng(loop.SEED + sim.corner().seed)
    first = anchor - loop.PHASE_STEP - delay
    ref_edges = first + loop.T_REF * np.arange(cycles) + rng.normal(0, loop.SIGMA_REF, cycles)
    stop = ref_edges[-1] + loop.T_REF
    deck = loop.deck(header, netlist, dict(settings, volts=volts, release=first - loop.RELEASE), ref_edges, stop, "settle.txt")
    window = window_points(ref_edges + delay, WINDOW)
    started = time.monotonic()
    log = sim.run(retarget(deck, top, preset, SETTLE_TMAX, "settle.txt", vectors, window), folder, "settle", minutes=60,
                  progress=(stop, 60))
    steps, seconds = loop.run_time(log)
    run = waves.read_wrdata(folder / "settle.txt")
    ref, refd, divided = edge_times(run, vdd, ref_edges)
    if len(ref) < 20:
        raise waves.WaveformError(f"only {len(ref)} reference edges reached the detector in the settling run")
    dsign, dt = loop.dither(run, ref, refd, vdd)
    errors = waves.phase_errors(refd, divided, np.where(dsign, dt, -dt))
    np.savetxt(folder / "settle_errors.txt", np.column_stack([ref, errors]), header="ref_s error_s")
    locked = waves.locked_cycles(errors, loop.LOCK_WINDOW)
    settle = waves.settling_time(ref - ref[0], errors, loop.LOCK_WINDOW)

    # settled values, means over the last 20 cycles
    last = run["time"] >= ref[-20]
    settled = {name: float(np.mean(run[f"v({name})"][last])) for name in SETTLED}
    settled["lock"] = float(np.mean(errors[-20:]))
    print(f"locked_cycles = {locked}")
    print(f"sub_settle_us = {settle * 1e6:.4g}\nsub_settle_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"sub_settle_final_error_ps = {np.mean(errors[-20:]) * 1e12:.2f}\nsub_settle_cycles = {len(ref)}")
    print(f"sub_settle_dt_run_ps = {dt * 1e12:.3f}")
    for name in SETTLED:
        print(f"sub_settle_{name.split('.')[-1]}_v = {settled[name]:.6f}")
    print(f"sub_settle_steps = {steps:.0f}\nsub_settle_minutes = {seconds / 60:.3f}")
    print(f"sub_settle_wall_minutes = {(time.monotonic() - started) / 60:.3f}")
    return settled


def calibrated_code(folder, header, netlist, settings, dt_true):
    """ICP code as loop.py sets it, from the pre-run's dt (its DTC is on transistors) and the logic's kappa."""
    current, sigma_table, x = loop.calibrated_current(dt_true, settings["dt_code"], settings["chord"])
    print(f"sub_x = {x:.4f}\nsub_sigma_table_ps = {sigma_table * 1e12:.3f}\nsub_ip_target_na = {current * 1e9:.3f}")
    code, measured = loop.pump_code(folder, header, netlist, current, settings["volts"], settings["state"])
    print(f"sub_ip_up_na = {measured['prop'][0] * 1e9:.3f}\nsub_ip_dn_na = {measured['prop'][1] * 1e9:.3f}")
    print(f"sub_icp_range = {code[0]}\nsub_icp_mantissa = {code[1]}")
    return code


# ==============================================================================
# Ten reference cycles on transistors, started in lock
# ==============================================================================

def count_errors(ref, divided, ck, ndiv, period):
    """Reference cycles without exactly one divider edge, and divider cycles without N CK edges.

    Each reference edge owns the divider edges within half a period of it.
    """
    ref, divided, ck = (waves.finite(values, what) for values, what in
                        ((ref, "the reference edges"), (divided, "the divider edges"), (ck, "the CK edges")))
    if len(ref) < 2:
        raise waves.WaveformError("at least two reference edges are needed for a count")
    errors = 0
    for edge in ref:
        errors += abs(int(np.sum((divided >= edge - period / 2) & (divided < edge + period / 2))) - 1)
    inside = divided[(divided >= ref[0] - period / 2) & (divided < ref[-1] + period / 2)]
    for start, stop in zip(inside[:-1], inside[1:]):
        errors += int(np.sum((ck >= start) & (ck < stop)) != ndiv)
    return errors


def sign_errors(phase, decisions, judge):
    """Decisions against the phase error at the detector: +1 (up) is right where the divider is late.

    Returns (errors, judged); errors smaller than judge in size are not judged.
    """
    phase, decisions = waves.finite(phase, "the phase errors"), np.asarray(decisions)
    if phase.shape != decisions.shape or not np.all(np.isin(decisions, (-1, 1))):
        raise waves.WaveformError("one decision of +1 or -1 is needed for each phase error")
    judged = np.abs(phase) >= judge
    return int(np.sum(judged & (np.sign(phase) != decisions))), int(judged.sum())


def move_errors(moves, expected, least):
    """Moves of a control voltage whose sign is not that of the expected move, as (errors, judged).

    Expected moves smaller than least in size are not judged.
    """
    moves, expected = waves.finite(moves, "the moves"), waves.finite(expected, "the expected moves")
    if moves.shape != expected.shape:
        raise waves.WaveformError("one expected move is needed for each move")
    judged = np.abs(expected) >= least
    return int(np.sum(judged & (np.sign(moves) != np.sign(expected)))), int(judged.sum())


def locked_start(folder, header, netlist, settings, settled, vdd):
    """First passes with tracking idle for the divider's and REFD's edges, then ten cycles with REF
    placed OFFSET ahead of the lock point, so that the loop must speed up.

    The lock point is the settling run's mean phase error at the end, which is where the detector's
    decisions balance. It lies away from zero by the detector's offset in the loop (the edges of
    REFD and DIV differ in shape), so offsets and signs are taken against it.
    """
    ndiv = settings["ndiv"]
    # VPROP rests at VMID while ACQ holds tracking idle, and a preset away from it would draw
    # current from the bias block's VMID. It reaches its tracking level within tau_P of the release.
    preset = {"xpll.vint": settled["xpll.vint"], "xpll.vprop": settled["xpll.vmid"]}
    locked = dict(settings, volts=settled["xpll.vctrl"])
    vectors = VECTORS + ["xpll.ck"]
    edges = FIRST_LOCK + loop.T_REF * np.arange(LOCK_CYCLES + 1)
    started = time.monotonic()

    # each pass after the first places REF as the ten cycles will, since REF's edges move the time
    # steps and with them the ring's phase
    for attempt in range(PASSES):
        deck = loop.deck(header, netlist, dict(locked, release=None), edges[:4], edges[3] + loop.T_REF, "lock_pre.txt")
        sim.run(retarget(deck, None, preset, None, "lock_pre.txt", vectors), folder, "lock_pre")
        pre = waves.read_wrdata(folder / "lock_pre.txt")
        ref, refd, divided = edge_times(pre, vdd, edges[:4])
        if len(refd) < 4 or np.sum(divided > loop.RESET_AT) < 4:
            raise waves.WaveformError("the divider or the reference path gave too few edges in the first pass")
        dsign, dt = loop.dither(pre, ref, refd, vdd)
        nearest = divided[np.argmin(np.abs(divided - refd[0]))]
        shift = nearest + (dt if dsign[0] else -dt) - settled["lock"] - OFFSET - refd[0]
        print(f"sub_cycles_pass{attempt}_shift_ps = {shift * 1e12:.2f}")
        edges = edges + shift
        if abs(shift) < loop.PLACED:
            break
    period = 1 / waves.frequency(divided, loop.RESET_AT + 10e-9)
    print(f"sub_cycles_ring_ppm = {1e6 * (1 / (period * loop.F_REF) - 1):.2f}")
    print(f"sub_cycles_drift_ps = {(loop.T_REF - period) * 1e12:.3f}")

    stop = edges[-1] + loop.T_REF / 2 + 1e-9
    deck = loop.deck(header, netlist, dict(locked, release=edges[0] - loop.RELEASE), edges, stop, "lock.txt")
    log = sim.run(retarget(deck, None, preset, None, "lock.txt", vectors), folder, "lock", progress=(stop, 60))
    _, seconds = loop.run_time(log)
    run = waves.read_wrdata(folder / "lock.txt")
    ref, refd, divided = edge_times(run, vdd, edges)
    if len(ref) != LOCK_CYCLES + 1:
        raise waves.WaveformError(f"{len(ref)} REFD edges in the ten cycles, {LOCK_CYCLES + 1} expected")
    ck = loop.edges_of(run, "v(xpll.ck)", vdd)
    counted = count_errors(refd, divided, ck, ndiv, loop.T_REF)

    # decisions at the falling REF edge, against DIV less REFD at the detector from the lock point
    dsign, dt = loop.dither(run, ref, refd, vdd)
    raw = waves.phase_errors(refd, divided)[:LOCK_CYCLES]
    phase = raw - settled["lock"]
    offset = raw[0] + (dt if dsign[0] else -dt) - settled["lock"]
    axis = run["time"]
    decisions = np.where(np.interp(ref[:LOCK_CYCLES] + loop.T_REF / 2, axis, run["v(xpll.bup)"]) > vdd / 2, 1, -1)
    wrong, judged = sign_errors(phase, decisions, JUDGE)

    # VPROP about VMID while each decision is held, and VINT from one decision read to the next
    prop = []
    for start in ref[:LOCK_CYCLES]:
        inside = (axis >= start + 0.3 * loop.T_REF) & (axis <= start + 0.9 * loop.T_REF)
        prop.append(float(np.mean(run["v(xpll.vprop)"][inside] - run["v(xpll.vmid)"][inside])))
    prop = np.array(prop)
    # a held decision must move VPROP off VMID by PROP_LEAST at least, in its own direction
    prop_wrong = int(np.sum((np.sign(prop) != decisions) | (np.abs(prop) < PROP_LEAST)))
    reads = ref + loop.T_REF / 2
    vint = np.interp(reads, axis, run["v(xpll.vint)"])
    held = []
    for start, end in zip(reads[:-1], reads[1:]):
        inside = (axis >= start) & (axis <= end)
        steer = run["v(xpll.bup)"][inside] - run["v(xpll.bdn)"][inside]
        held.append(np.trapezoid(steer, axis[inside]) / (vdd * (end - start)))
    int_wrong, int_judged = move_errors(np.diff(vint), np.array(held), 0.5)

    for index in range(LOCK_CYCLES):
        print(f"# cycle {index}: DIV - REFD {raw[index] * 1e12:+7.2f} ps, from lock {phase[index] * 1e12:+7.2f} ps  "
              f"decision {decisions[index]:+d}  "
              f"VPROP - VMID {prop[index] * 1e3:+7.3f} mV  VINT move {(vint[index + 1] - vint[index]) * 1e6:+8.3f} uV")
    print(f"sub_count_errors = {counted}")
    print(f"sub_sign_errors = {wrong + prop_wrong + int_wrong}")
    print(f"sub_decision_errors = {wrong}\nsub_decisions_judged = {judged}")
    print(f"sub_prop_errors = {prop_wrong}\nsub_int_errors = {int_wrong}\nsub_int_judged = {int_judged}")
    print(f"sub_cycles_lock_ps = {settled['lock'] * 1e12:.2f}\nsub_cycles_start_offset_ps = {offset * 1e12:.2f}")
    print(f"sub_cycles_end_raw_ps = {raw[-1] * 1e12:.2f}\nsub_cycles_dt_ps = {dt * 1e12:.3f}")
    print(f"sub_cycles_minutes = {seconds / 60:.3f}")
    print(f"sub_cycles_wall_minutes = {(time.monotonic() - started) / 60:.3f}")
    return counted, wrong + prop_wrong + int_wrong


# ==============================================================================
# Entry
# ==============================================================================

def run(folder, header, netlist, settings, cycles=None):
    """The two runs at this corner; returns (count errors, sign errors).

    settings holds what loop.py's deck takes (band, volts, ndiv, dt_code, code and state), volts being
    the fit's centre. Where code is None it is set here from the pre-run's dt, which then needs chord.
    """
    folder = Path(folder)
    vdd = sim.corner().vdd
    settings = dict(settings)
    centre = settings["volts"]
    fit, levels = fit_ring(folder, header, netlist, settings["band"], settings["ndiv"], centre, settings["state"])
    kappa = (fit(centre + 1e-3, fit.rest) - fit(centre - 1e-3, fit.rest)) / 2e-3 / fit(centre, fit.rest)
    kappa_p = (fit(centre, fit.rest + 1e-3) - fit(centre, fit.rest - 1e-3)) / 2e-3 / fit(centre, fit.rest)
    print(f"sub_fit_vlo_v = {levels['vlo']:.4f}\nsub_fit_vmid_v = {levels['vmid']:.4f}\nsub_fit_vhi_v = {levels['vhi']:.4f}")
    print(f"sub_fit_kappa = {kappa:.4f}\nsub_fit_kappa_p = {kappa_p:.6f}\nsub_fit_kappa_p_ratio = {kappa_p / kappa:.5f}")
    print(f"sub_fit_residual_ppm = {np.max(np.abs(fit.residual_ppm)):.2f}")
    settled = settling(folder, header, netlist, settings, fit, vdd, cycles or loop.RUN_CYCLES)
    return locked_start(folder, header, netlist, settings, settled, vdd)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="two-run stand-in for the closed loop")
    parser.add_argument("--point", help="band,volts,chord in place of the ring sweep (design runs only)")
    parser.add_argument("--dt-code", type=int, help="DT in place of the dither sweep (design runs only)")
    parser.add_argument("--code", help="range,mantissa of ICP in place of the calibration (design runs only)")
    parser.add_argument("--cycles", type=int, default=loop.RUN_CYCLES, help="reference cycles of the settling run")
    args = parser.parse_args()

    corner = sim.corner()
    folder = sim.workdir("substitute")
    header = sim.header(corner, folder)
    netlist = sim.netlist(folder)
    if args.point:
        band, volts, chord = (float(word) for word in args.point.split(","))
        band = int(band)
    else:
        band, volts, _, chord = loop.operating_point(folder, header, netlist, corner.ndiv * loop.F_REF)
    print(f"band = {band}\nvctrl_ring_v = {volts:.4f}\nkappa_chord = {chord:.4f}")
    # the table's step nearest sigma; the settling run's pre-run measures the true dt
    if args.dt_code is None:
        dt_code = int(round(loop.SIGMA_REF / (loop.design.U_TABLE_PS * 1e-12))) - 1
    else:
        dt_code = args.dt_code
    state = loop.bias_state(folder, header, netlist, volts)
    code = tuple(int(word) for word in args.code.split(",")) if args.code else None
    settings = dict(band=band, volts=volts, ndiv=corner.ndiv, dt_code=dt_code, code=code, chord=chord, state=state)
    run(folder, header, netlist, settings, args.cycles)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, waves.WaveformError, loop.gain.GainError, SubstituteError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
