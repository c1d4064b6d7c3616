#!/usr/bin/env python3
# ==============================================================================
# gain.py                calibrated loop gain from the blocks at one corner
# ==============================================================================
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import design, gain, sim, waves  # noqa: E402

# ---- stimulus
EDGE      = 100e-12
REF_START = 5e-9           # first REF rising edge
SIGN_LAG  = 1e-9           # DSIGN and DT move this long after a REF edge, as the logic does
LEVEL_R   = "1k"           # source resistance of static controls

# ---- DTC run: code c is set 1 ns after REF edge 2c and read on edges 2c+1 (DSIGN = 1) and 2c+2.
# The codes above 11 give dt above 15 ps, x above 1.5 at sigma = 10 ps, at every corner, so they
# are not run; the bench checks that the last code run is already past the window. A pacing source with a corner
# every DTC_PACE holds the step below 10 ps from just before each REF edge until REFD has crossed,
# and the rest of the cycle runs at up to DTC_MAX_STEP. Corners 20 ps apart moved dt at x = 1 by
# 0.7% against 10 ps (ff, -40 C), because ngspice cuts its step to a tenth after each corner and
# then doubles it, so the steps at the crossings were up to about 10 ps.
DTC_STEP     = 10e-12
DTC_PACE     = 10e-12
DTC_MAX_STEP = 200e-12
DTC_EARLY    = 0.2e-9
DTC_LATE     = 0.8e-9
DTC_CODES    = 12

# ---- ring runs
EN_AT        = 1e-9
BAND_STEP    = 25e-12
BAND_START   = 6e-9        # the ring has started and settled to 1e-4 by this time
BAND_STOP    = 28e-9       # three edges of the slowest band, near 150 MHz at ss
LEVEL_STEP   = 25e-12      # 50 a cycle at 800 MHz
# The tangents and the step run resolve steps of a few hundred ppm, which 25 ps does not: it read
# kappa_P 1.3% and the alternating step 2% low against 10 ps, and 5 ps moved them by 0.1% and
# 0.05% more (tt, -40 C). The CK periods scattered by 150 ppm at 25 ps and 60 ppm at 10 ps.
FINE_STEP    = 10e-12
LEVEL_CYCLES = 24          # CK cycles that give each level's frequency
SETTLE       = 5e-9        # after each step of the tangent run
CYCLES       = 24          # averaged in each window of the tangent run
KAPPA_STEP   = 0.025       # VCTRL +- this for the tangent kappa
PROP_STEP    = 0.05        # VPROP +- this for the tangent kappa_P
NEIGHBOURS   = 2           # bands tried beyond the first when the target lies outside its reach
BAND_RATIO   = 1.5         # above the largest frequency ratio of neighbouring bands at VMID (1.36)
REACH        = 0.03        # farthest the ring may sit from the target outside every window

# ---- filter and switched-capacitor runs
PROBE_CURRENT = 5e-6       # into VPROP for R_P and C_P
PROBE_AT      = 2e-9
PROBE_STOP    = 30e-9
PROBE_STEP    = 5e-12
PROBE_FREQ    = 160e6      # near the design's 1 / (2 pi tau_P)
AC_FREQ       = 1e6

# ---- the pump's share of C_P: at the operating point REF does not run and the pump's ISC line
# carries nothing, so its output is read in a transient with the pump biased, holding each
# decision PORT_SETTLE and then taking PORT_CYCLES of a small tone at PROBE_FREQ into VPROP
PORT_SETTLE   = 15e-9
PORT_LEAD     = 2          # tone cycles left out while the node settles to the tone
PORT_CYCLES   = 8
PORT_TONE     = 1e-6       # about 5 mV on VPROP
PORT_STEP     = 10e-12

# ---- step run: decisions that alternate every REF cycle, driven through 50 ohm with 100 ps
# edges, steer the pump at the calibrated code into the filter, whose R_P returns to the bias
# block's VMID. From a cold start the pump's mirrors charge their gates from the ISC line for
# about 15 us, so the run starts from the bias block's state after BIAS_SETTLE of its own run, held
# as initial conditions while the operating point is found, and the pump runs STEP_SETTLE without
# the ring. A second run starts from that state with the ring at its band and VCTRL, and
# after RING_SETTLE REF cycles its frequency over up and down decisions is compared.
BIAS_SETTLE   = 3e-6
BIAS_STEP     = 100e-12
DECISION_LAG  = 2e-9       # BUP and BDN turn this long after a REF edge
STEP_MAX      = 1e-9
STEP_SETTLE   = 5e-6
RING_SETTLE   = 1          # REF cycles before the first measured decision
RING_WARM     = 15e-9      # the ring starts this long before it
STEP_PAIRS    = 3          # up and down cycles averaged, 0.8% of the step from their scatter
PUMP_DRIFT    = 0.01       # largest change of I_P between the two halves of those cycles
SETTLED_SPAN  = 5e-9       # I_P is the current over the last of each window, the node settled
SWITCH_REACH  = 3e-9       # the pump's current turns within this of the decision


class BenchError(RuntimeError):
    pass


SPENT = {}


def simulate(deck, folder, name, **options):
    """sim.run, with the CPU seconds of each deck kept for the bench's figures."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return sim.run(deck, folder, name, **options)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        SPENT[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# ==============================================================================
# Deck pieces
# ==============================================================================

def level(bit):
    return "{vdd}" if bit else "0"


def held(name, value, resistance=LEVEL_R):
    """A control held at value through its source resistance."""
    return [f"v{name} {name}_s 0 {value}", f"r{name} {name}_s {name} {resistance}"]


def pulse(delay, width, period):
    return f"pulse(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width - EDGE:.6g} {period:.6g})"


def ref_clock():
    half = design.T_REF / 2
    return held("ref", pulse(REF_START - EDGE / 2, half, design.T_REF), "50")


def top(header, netlist, title, state=None):
    """Supply, the reference from 50 ohm, and the bias block enabled from the start, from its
    settled node voltages where state holds them."""
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            "vsupply vdd 0 {vdd}", *ref_clock(), *held("en", "{vdd}"),
            "xbias vdd 0 en ref iref isc vmid vlo vhi bias",
            "cw_iref iref 0 10f", "cw_vmid vmid 0 4f",
            *[f".ic {name}={value:.6g}" for name, value in (state or {}).items()]]


def control(lines):
    # KLU gives the same waveforms as the default solver to 1e-11 here, in two thirds of the time
    return [".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def pacing(times):
    """A source with a corner at each time, so that ngspice places a time point there."""
    points = " ".join(f"{when:.6e} {index % 2}" for index, when in enumerate(times))
    return [f"vpace pace 0 pwl(0 0 {points})", "rpace pace 0 1k"]


def subckt_body(netlist, name):
    """The lines of one subcircuit in the netlist, continuation lines joined."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return [line for line in re.sub(r"\n\+", " ", found[0]).splitlines() if line.strip() and not line.startswith("*")]


# ==============================================================================
# DTC: dt at every code
# ==============================================================================

def dtc_steps(folder, header, netlist):
    """The true dt of every DT code, half the difference of the REF-to-REFD delays of the two signs."""
    period = design.T_REF
    lines = top(header, netlist, "dither steps")
    lines += held("dsign", pulse(REF_START + SIGN_LAG, period, 2 * period))
    for bit in range(5):
        span = 2 * period * 2 ** bit
        lines += held(f"dt{bit}", pulse(REF_START + SIGN_LAG + span, span, 2 * span) if 2 ** bit < DTC_CODES else "0")
    lines += ["xdtc vdd 0 ref en dsign dt0 dt1 dt2 dt3 dt4 refd dtc",
              "* next stages, the detector and the phase-frequency detector, with DIV held low",
              *held("div", "0"), *held("pfden", "0"),
              "xbbpd vdd 0 refd div bup bdn bbpd", "xpfd vdd 0 refd div pfden pup pdn pfd",
              "cw_refd refd 0 8f", "cw_bup bup 0 4f", "cw_bdn bdn 0 4f"]
    edges = 2 * DTC_CODES + 1
    stop = REF_START + edges * period
    paced = []
    for edge in REF_START + period * np.arange(edges):
        paced += list(np.arange(edge - DTC_EARLY, edge + DTC_LATE, DTC_PACE))
    lines += pacing(paced)
    lines += control([f"tran {DTC_STEP:.3g} {stop:.6g} 0 {DTC_MAX_STEP:.3g}", "wrdata dtc.txt v(ref) v(refd)"])
    simulate("\n".join(lines), folder, "gain_dtc")

    data = waves.read_wrdata(folder / "dtc.txt")
    vdd = sim.corner().vdd
    ref = waves.crossings(data["time"], data["v(ref)"], vdd / 2)
    refd = waves.crossings(data["time"], data["v(refd)"], vdd / 2)
    late = [edge for edge in ref if not np.any((refd > edge) & (refd < edge + DTC_LATE - 0.1e-9))]
    if late:
        raise BenchError(f"REFD crosses more than {(DTC_LATE - 0.1e-9) * 1e9:.1f} ns after the REF edge at "
                         f"{late[0] * 1e9:.1f} ns, outside the finely stepped span")
    steps = gain.dither_steps(ref, refd, DTC_CODES, period)
    if steps[-1] / design.SIGMA_REF <= design.X_MAX:
        raise BenchError(f"dt at DT = {DTC_CODES - 1} is {steps[-1] * 1e12:.3f} ps, still inside the x window, so more codes are needed")
    return steps


# ==============================================================================
# Ring: band, the logic's kappa and the tangent gains at the operating point
# ==============================================================================

def ring_lines(header, netlist, title, state, vctrl=None, prop="dc 0", divider=True):
    """The ring with the filter, bias block and loads.

    With vctrl None the filter's preset holds VCTRL; otherwise VCTRL comes from that source through
    1 kohm with the filter released. prop offsets the filter's VMID input, and so VPROP. Without
    the divider its clock input's 5 fF stands in for it.
    """
    lines = top(header, netlist, title, state)
    lines += held("en_ring", f"pulse(0 {{vdd}} {EN_AT:.3g} {EDGE:.3g} {EDGE:.3g} 1 2)")
    lines += [*held("b0", "0"), *held("b1", "0"), *held("b2", "0"), *held("b3", "0")]
    lines += [*held("preset", "{vdd}" if vctrl is None else "0"), *held("psel", "0")]
    if vctrl is not None:
        lines += held("vctrl", vctrl)
    lines += [f"vpofs vmid_lf vmid {prop}",
              "xlf vctrl vint vprop 0 vmid_lf vlo vhi preset psel lf",
              "xring vdd 0 vctrl vprop iref b0 b1 b2 b3 en_ring ck ring",
              "cw_ck ck 0 6f", "cw_vctrl vctrl 0 6f", "cw_vprop vprop 0 6f",
              "* loads: the output buffer into 50 fF and the divider held in reset",
              "xobuf vdd 0 ck clkout obuf", "cout clkout 0 50f"]
    if divider:
        lines += [*held("rstb", "0"), *held("nlow", "0"), *held("nhigh", "{vdd}"),
                  "xdiv vdd 0 ck rstb nlow nlow nlow nlow nhigh pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 div_out div"]
    else:
        lines += ["cw_divin ck 0 5f"]
    return lines


def band_bits(band):
    return [f"alter vb{bit} dc={sim.corner().vdd if band >> bit & 1 else 0}" for bit in range(4)]


def ck_edges(path, start):
    data = waves.read_wrdata(path)
    vdd = sim.corner().vdd
    late = data["time"] > start
    low, high = np.percentile(data["v(ck)"][late], [1, 99])
    if high - low < 0.8 * vdd:
        raise BenchError(f"{path.name}: CK swings only {high - low:.3f} V, the ring does not run")
    return data, waves.crossings(data["time"], data["v(ck)"], (low + high) / 2)


def band_search(folder, header, netlist, target, state):
    """The band whose frequency at VMID is nearest the target, by bisection as the logic's search
    runs it, and the frequencies of the bands it tried.

    The divider held in reset triples the run time, so its input capacitance stands in for it
    here. The band is only picked in these runs, and the logic moves to a neighbour when the
    target lies outside the picked band's reach.
    """
    found = {}

    def at(band):
        if band not in found:
            lines = ring_lines(header, netlist, f"band {band} at VMID", state, divider=False)
            runs = band_bits(band) + [f"tran {BAND_STEP:.3g} {BAND_STOP:.4g} 0 {BAND_STEP:.3g}",
                                      f"wrdata band{band:02d}.txt v(ck)"]
            simulate("\n".join(lines + control(runs)), folder, f"gain_band_{band:02d}")
            _, rising = ck_edges(folder / f"band{band:02d}.txt", BAND_START)
            found[band] = waves.frequency(rising, start=BAND_START)
        return found[band]

    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    band = min({max(low - 1, 0), low}, key=lambda candidate: abs(at(candidate) - target))
    return band, found


def band_levels(folder, header, netlist, band, guess, state):
    """Frequency and VCTRL with the filter's preset at VLO, VMID and VHI, and what the logic's
    window at each level counts.

    guess is the band's frequency at VMID; VLO runs it at no less than 0.8 of that. A steady ring
    gives the logic's count from its frequency and from the CK phase at a REF edge inside the run,
    so the window itself is not simulated.
    """
    vdd = sim.corner().vdd
    stop = BAND_START + (LEVEL_CYCLES + 1) / (0.8 * guess)
    opening = REF_START + math.ceil((BAND_START - REF_START) / design.T_REF) * design.T_REF
    runs = band_bits(band)
    for name, (preset, psel) in (("lo", (0, 1)), ("mid", (1, 0)), ("hi", (1, 1))):
        runs += [f"alter vpreset dc={preset * vdd}", f"alter vpsel dc={psel * vdd}",
                 f"tran {LEVEL_STEP:.3g} {stop:.4g} 0 {LEVEL_STEP:.3g}",
                 f"wrdata level_{name}.txt v(ck) v(vctrl) v(vlo) v(vmid) v(vhi)", "destroy all"]
    simulate("\n".join(ring_lines(header, netlist, f"band {band} at the preset levels", state) + control(runs)),
            folder, f"gain_levels_{band:02d}")
    result = {}
    for name in ("lo", "mid", "hi"):
        data, rising = ck_edges(folder / f"level_{name}.txt", BAND_START)
        window = rising[rising >= BAND_START][:LEVEL_CYCLES + 1]
        if len(window) < LEVEL_CYCLES + 1:
            raise BenchError(f"band {band} at V{name.upper()}: {len(window)} CK edges, {LEVEL_CYCLES + 1} needed")
        if not window[0] <= opening <= window[-1]:
            raise BenchError(f"band {band} at V{name.upper()}: the REF edge at {opening * 1e9:.1f} ns lies outside the CK edges")
        freq = waves.frequency(window)
        phase = float(np.interp(opening, window, np.arange(len(window)))) % 1
        result[name] = dict(freq=freq, counted=gain.counted_frequency(freq, phase),
                            **{key: window_mean(data, window, f"v({key})") for key in ("vctrl", "vlo", "vmid", "vhi")})
    return result


def window_mean(data, window, name):
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[-1])
    if inside.sum() < 10:
        raise BenchError("too few time points inside a window")
    return float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pwl(levels):
    points = [f"0 {levels[0][1]:.6g}"]
    for (_, before), (when, value) in zip(levels, levels[1:]):
        points += [f"{when - EDGE:.6e} {before:.6g}", f"{when:.6e} {value:.6g}"]
    return f"pwl({' '.join(points)})"


def tangents(folder, header, netlist, band, volts, state):
    """kappa and kappa_P at (band, volts), each from a step either side on one time grid.

    The steps are taken as the voltages that VCTRL and VPROP actually reach in each window,
    so the source resistance and the filter's currents drop out. The operating point is the
    mean of the two VPROP windows, whose VCTRL is the source's.
    """
    slow = 0.97 * design.F_REF * sim.corner().ndiv
    length = SETTLE + (CYCLES + 2) / slow
    steps = [("vctrl+", KAPPA_STEP, 0), ("vctrl-", -KAPPA_STEP, 0), ("vprop+", 0, PROP_STEP), ("vprop-", 0, -PROP_STEP)]
    ctrl, prop, spans = [], [], []
    when = BAND_START - SETTLE
    for _, dv, dp in steps:
        ctrl.append((max(when, 0.0), volts + dv))
        prop.append((max(when, 0.0), dp))
        spans.append((when + SETTLE, when + length))
        when += length
    runs = band_bits(band) + [f"tran {FINE_STEP:.3g} {when:.6g} 0 {FINE_STEP:.3g}",
                              "wrdata tangent.txt v(ck) v(vctrl) v(vprop)"]
    simulate("\n".join(ring_lines(header, netlist, f"band {band} tangents", state, pwl(ctrl), pwl(prop)) + control(runs)),
            folder, "gain_tangent")
    data, rising = ck_edges(folder / "tangent.txt", BAND_START)
    found = {}
    for (name, _, _), (start, stop) in zip(steps, spans):
        window = rising[(rising >= start) & (rising <= stop)][:CYCLES + 1]
        if len(window) < CYCLES + 1:
            raise BenchError(f"tangent window {name}: {len(window)} CK edges, {CYCLES + 1} needed")
        found[name] = (waves.frequency(window), window_mean(data, window, "v(vctrl)"),
                       window_mean(data, window, "v(vprop)"))
    base = (found["vprop+"][0] + found["vprop-"][0]) / 2
    # VCTRL creeps through R into C1 after its own steps and VMID rings under VPROP, so each pair
    # of windows moves both inputs a little; kappa is 50 times kappa_P, so both are solved together
    moved = [[found[f"{name}+"][index] - found[f"{name}-"][index] for index in (1, 2)] for name in ("vctrl", "vprop")]
    stepped = [(found[f"{name}+"][0] - found[f"{name}-"][0]) / base for name in ("vctrl", "vprop")]
    kappa, kappa_p = np.linalg.solve(moved, stepped)
    return dict(freq=base, vctrl=(found["vprop+"][1] + found["vprop-"][1]) / 2, kappa=float(kappa), kappa_p=float(kappa_p))


# ==============================================================================
# Filter's R_P and C_P, and the switched capacitor
# ==============================================================================

def switched_caps(netlist):
    """Copies of the bias block's xcsc* instances, all on one plate, as (name, model and parameters).

    Each must have two nodes, plate and ground, whether it is a kit MIM capacitor or a unit
    subcircuit of the netlist.
    """
    found, plates = [], set()
    for line in subckt_body(netlist, "bias"):
        words = line.split()
        if not words[0].lower().startswith("xcsc"):
            continue
        names = [index for index, word in enumerate(words) if index and "=" not in word]
        if len(names) != 3:
            raise BenchError(f"{words[0]} is not a two-node instance, so it cannot be copied for its value")
        plates.add(words[1].lower())
        found.append((words[0], " ".join(words[3:])))
    if not found:
        raise BenchError("the bias block has no switched capacitor xcsc*")
    if len(plates) != 1:
        raise BenchError(f"the switched capacitors sit on {len(plates)} plates, and the bench reads one")
    return found


def passives(folder, header, netlist, state, band, volts):
    """R_P and the filter's side of C_P, with the ring's VPROP input at its band and VCTRL, the
    largest move of VMID after a step of the probe current, and C_SC from copies of the xcsc
    instances.

    R_P is the DC change of VPROP - VMID over the probe current. C_P here is the AC admittance left
    at VPROP once R_P's current, (VPROP - VMID) / R_P, is taken away, so VMID's own response to the
    probe drops out of both. The pump's share is read in pump_port, where the pump is biased.
    """
    caps = switched_caps(netlist)
    lines = top(header, netlist, "filter and switched capacitor", state)
    lines += [*held("preset", "0"), *held("psel", "0"), *held("vctrl", f"{volts:.6f}"), *held("en_ring", "{vdd}"),
              *[line for bit in range(4) for line in held(f"b{bit}", level(band >> bit & 1))],
              "iprobe_dc 0 vprop dc 0 ac 1",
              f"iprobe 0 vprop pwl(0 0 {PROBE_AT:.4g} 0 {PROBE_AT + 10e-12:.4g} {PROBE_CURRENT:.4g})",
              "xlf vctrl vint vprop 0 vmid vlo vhi preset psel lf", "cw_vprop vprop 0 6f", "cw_vctrl vctrl 0 6f",
              "xring vdd 0 vctrl vprop iref b0 b1 b2 b3 en_ring ck ring", "cw_ck ck 0 6f",
              "* loads: the output buffer into 50 fF and the divider held in reset",
              "xobuf vdd 0 ck clkout obuf", "cout clkout 0 50f",
              *held("rstb", "0"), *held("nlow", "0"), *held("nhigh", "{vdd}"),
              "xdiv vdd 0 ck rstb nlow nlow nlow nlow nhigh pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 div_out div"]
    lines += ["vcsc csc 0 dc 0 ac 1"] + [f"{name}_copy csc 0 {rest}" for name, rest in caps]
    runs = ["op", "let across = v(vprop) - v(vmid)", 'echo "across_rest = $&across"',
            f"alter iprobe_dc dc={PROBE_CURRENT:.4g}", "op", "let across = v(vprop) - v(vmid)",
            'echo "across_probed = $&across"', "alter iprobe_dc dc=0", "destroy all",
            f"ac lin 1 {AC_FREQ:.4g} {AC_FREQ:.4g}",
            f"let csc_f = -imag(i(vcsc)) / (2 * pi * {AC_FREQ:.4g})", 'echo "csc_f = $&csc_f"', "destroy all",
            f"ac lin 1 {PROBE_FREQ:.4g} {PROBE_FREQ:.4g}"]
    for name, value in (("prop", "v(vprop)"), ("mid", "v(vmid)")):
        runs += [f"let {name}_re = real({value})", f"let {name}_im = imag({value})",
                 f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    # the ring is stopped for VMID's step response, which it does not load, to spare its run time
    runs += ["destroy all", "alter ven_ring dc=0", f"tran {PROBE_STEP:.3g} {PROBE_STOP:.4g} 0 {PROBE_STEP:.3g}",
             "wrdata probe.txt v(vprop) v(vmid)"]
    log = simulate("\n".join(lines + control(runs)), folder, "gain_passives")
    found = sim.measures(log, ["across_rest", "across_probed", "csc_f", "prop_re", "prop_im", "mid_re", "mid_im"])

    r_p = (found["across_probed"] - found["across_rest"]) / PROBE_CURRENT
    prop = complex(found["prop_re"], found["prop_im"])
    mid = complex(found["mid_re"], found["mid_im"])
    c_p = ((1 - (prop - mid) / r_p) / prop).imag / (2 * math.pi * PROBE_FREQ)
    data = waves.read_wrdata(folder / "probe.txt")
    vmid = data["v(vmid)"]
    rest = float(np.interp(PROBE_AT, data["time"], vmid))
    kick = float(np.max(np.abs(vmid[data["time"] >= PROBE_AT] - rest)))
    return dict(r_p=r_p, c_filter=c_p, c_sc=found["csc_f"], vmid_kick=kick)


# ==============================================================================
# Pump: proportional charge per cycle at the code, and the ISC line
# ==============================================================================

def line_diode(netlist):
    """Name of the ISC line's diode in the bias block (drain and gate on ISC)."""
    for line in subckt_body(netlist, "bias"):
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and words[1].lower() == "isc" \
                and words[2].lower() == "isc" and "nfet_01v8" in words[5].lower():
            return words[0].lower(), words[5].lower()
    raise BenchError("the bias block has no diode with drain and gate on ISC")


def block_nodes(netlist, block, instance, bench, driven):
    """{name in the bench: name in the block} of a block's internal nodes and of the nets on its
    ports (bench, in port order), leaving out the driven nets."""
    body = subckt_body(netlist, block)
    ports = [word.lower() for word in body[0].split()[2:]]
    if len(ports) != len(bench):
        raise BenchError(f"the {block} block has {len(ports)} ports, not the {len(bench)} of its interface")
    nodes = set()
    for line in body[1:]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            nodes.update(word.lower() for word in names[:-1])
        elif kind in "rcl":
            nodes.update(word.lower() for word in words[1:3])
    found = {}
    for node in sorted(nodes - {"0"}):
        if node in ports:
            outside = bench[ports.index(node)]
            if outside not in driven:
                found[f"v({outside})"] = node
        else:
            found[f"v({instance}.{node})"] = node
    return found


def bias_nodes(netlist):
    return block_nodes(netlist, "bias", "xbias", ["vdd", "0", "en", "ref", "iref", "isc", "vmid", "vlo", "vhi"],
                       {"vdd", "0", "en", "ref"})


def last_values(folder, header, netlist, lines, nodes, stop, name):
    """The voltages of nodes at stop, from a run that writes only its last nanosecond."""
    names = " ".join(nodes)
    runs = [f"save {names}", f"tran {BIAS_STEP:.3g} {stop:.6g} {stop - 1e-9:.6g} {STEP_MAX:.3g}",
            f"wrdata {name}.txt {names}"]
    simulate("\n".join(lines + control(runs)), folder, f"gain_{name}", minutes=20)
    data = waves.read_wrdata(folder / f"{name}.txt")
    if abs(data["time"][-1] - stop) > 1e-12:
        raise BenchError(f"the {name} run ended before its stop time")
    return {node: float(data[node][-1]) for node in nodes}


def bias_state(folder, header, netlist):
    """Node voltages of the bias block BIAS_SETTLE after enable, at a REF phase where later runs
    start (REF low, REF_START before its rising edge)."""
    stop = round(BIAS_SETTLE / design.T_REF) * design.T_REF
    return last_values(folder, header, netlist, top(header, netlist, "bias block settling"), bias_nodes(netlist),
                       stop, "bias_state")


def step_lines(header, netlist, code, band, volts, state, ring_on=None, hold=None):
    """The pump under alternating decisions with the filter and bias block, and with ring_on the
    ring at its band, started then, with its loads. With hold True or False the decision is held
    up or down instead."""
    rng, mantissa = code
    bits = [(mantissa >> bit) & 1 for bit in range(6)] + [(rng >> bit) & 1 for bit in range(3)]
    period = design.T_REF
    turn = REF_START + DECISION_LAG - EDGE / 2
    wave = f"{turn:.6g} {EDGE:.3g} {EDGE:.3g} {period - EDGE:.6g} {2 * period:.6g}"
    up, down = (f"pulse(0 {{vdd}} {wave})", f"pulse({{vdd}} 0 {wave})") if hold is None else (level(hold), level(not hold))

    # ---- decisions through 50 ohm, up in even REF cycles and down in odd ones
    lines = top(header, netlist, f"proportional step at code ({rng}, {mantissa})", state)
    lines += [*held("bup", up, "50"), *held("bdn", down, "50"),
              *held("pup", "0", "50"), *held("pdn", "0", "50"), *held("acq", "0"),
              "cw_bup bup 0 4f", "cw_bdn bdn 0 4f"]

    # ---- pump and the filter released at the operating point
    for index, bit in enumerate(bits):
        lines += held(f"c{index}", level(bit))
    lines += [*held("preset", "0"), *held("psel", "0"),
              "xcp vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc vctrl vint vprop_cp cp",
              "* the proportional current read on its way into the filter",
              "vprobe vprop_cp vprop dc 0",
              "xlf vctrl vint vprop 0 vmid vlo vhi preset psel lf",
              "cw_vctrl vctrl 0 6f", "cw_vprop vprop 0 6f",
              f".ic v(vctrl)={volts:.6f} v(vint)={volts:.6f}"]
    if ring_on is None:
        return lines

    # ---- ring and its loads
    for bit in range(4):
        lines += held(f"b{bit}", level(band >> bit & 1))
    lines += held("en_ring", f"pulse(0 {{vdd}} {ring_on:.6g} {EDGE:.3g} {EDGE:.3g} 1 2)")
    lines += ["xring vdd 0 vctrl vprop iref b0 b1 b2 b3 en_ring ck ring", "cw_ck ck 0 6f",
              "* loads: the output buffer into 50 fF and the divider held in reset",
              "xobuf vdd 0 ck clkout obuf", "cout clkout 0 50f",
              *held("rstb", "0"), *held("nlow", "0"), *held("nhigh", "{vdd}"),
              "xdiv vdd 0 ck rstb nlow nlow nlow nlow nhigh pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 div_out div"]
    return lines


def settled_state(folder, header, netlist, lines, stop, name):
    """Every node voltage of a deck at stop, to start a later run of the same circuit where this
    one ends. The nets driven from sources keep their own values."""
    runs = ["set filetype=ascii", f"tran {BIAS_STEP:.3g} {stop:.6g} {stop - 1e-9:.6g} {STEP_MAX:.3g}", f"write {name}.raw"]
    simulate("\n".join(lines + control(runs)), folder, f"gain_{name}", minutes=20)
    text = (folder / f"{name}.raw").read_text()
    found = re.search(r"(?ms)^Variables:\n(.*?)^Values:\n(.*)", text)
    if not found:
        raise BenchError(f"{name}.raw holds no variables and values")
    names = [line.split()[1:3] for line in found[1].splitlines()]
    words = found[2].split()
    count = len(names)
    if not count or not words or len(words) % (count + 1):
        raise BenchError(f"{name}.raw holds {len(words)} words for points of {count} variables")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise BenchError(f"{name}.raw holds a value that is not a number") from None
    if abs(last[0] - stop) > 1e-12:
        raise BenchError(f"the {name} run ended at {last[0]:.6g} s, before its stop time")
    return {vector: value for (vector, kind), value in zip(names, last)
            if kind == "voltage" and not re.fullmatch(r"v\((vdd|\w+_s|pace)\)", vector)}


def pump_port(folder, header, netlist, code, band, volts, start):
    """The capacitance of the pump's VPROP output at PROBE_FREQ with the pump biased, from a tone
    into VPROP with each decision held, as the mean of the two decisions.

    The current read on its way into the filter, against VPROP, gives the pump's own admittance.
    """
    begin = PORT_SETTLE + PORT_LEAD / PROBE_FREQ
    stop = begin + PORT_CYCLES / PROBE_FREQ + 1e-9
    found = []
    for hold in (True, False):
        name = f"port_{'up' if hold else 'down'}"
        lines = step_lines(header, netlist, code, band, volts, start, hold=hold)
        lines += [f"itone 0 vprop sin(0 {PORT_TONE:.3g} {PROBE_FREQ:.4g} {PORT_SETTLE:.4g})"]
        runs = ["save v(vprop) i(vprobe)", f"tran {PORT_STEP:.3g} {stop:.6g} 0 {PORT_STEP:.3g}",
                f"wrdata {name}.txt v(vprop) i(vprobe)"]
        simulate("\n".join(lines + control(runs)), folder, f"gain_{name}")
        data = waves.read_wrdata(folder / f"{name}.txt")
        time = data["time"]
        if time[-1] < stop - 1e-12:
            raise BenchError(f"the {name} run ended before its stop time")
        prop = gain.tone(time, data["v(vprop)"], PROBE_FREQ, begin, PORT_CYCLES)
        drawn = -gain.tone(time, data["i(vprobe)"], PROBE_FREQ, begin, PORT_CYCLES)
        found.append((drawn / prop).imag / (2 * math.pi * PROBE_FREQ))
    return float(np.mean(found)), found


def step_run(folder, header, netlist, code, band, volts, state, kappa, kappa_p):
    """The ring's step under alternating decisions through the real pump, filter and R_P return,
    with the pump's current and the ISC line over the same cycles.

    The pump first runs STEP_SETTLE without the ring, and the run with the ring begins from every
    node voltage at its end, at the same REF phase and in the same order of decisions. Each
    window runs from one turn of the pump's current into the filter to the next, so the pump's
    own delay after the decision drops out. I_P is the pump's settled current, and its own
    capacitance on VPROP, read from the same starting state, is part of C_P.
    """
    period = design.T_REF
    vdd = sim.corner().vdd
    settled = 2 * math.ceil(STEP_SETTLE / (2 * period))
    start = settled_state(folder, header, netlist, step_lines(header, netlist, code, band, volts, state),
                          settled * period, "pump_settle")
    c_pump, c_held = pump_port(folder, header, netlist, code, band, volts, start)

    diode, model = line_diode(netlist)
    probe = f"@m.xbias.{diode}.m{model}[id]"
    measured = REF_START + RING_SETTLE * period
    ring_on = measured + DECISION_LAG - RING_WARM
    windows = 2 * STEP_PAIRS + 1
    stop = measured + windows * period + DECISION_LAG + SWITCH_REACH
    lines = step_lines(header, netlist, code, band, volts, start, ring_on)
    saved = f"v(bup) v(ck) i(vprobe) v(xbias.vsc) v(vprop) v(vmid) v(vctrl) {probe}"
    runs = [f"save {saved}", f"tran {FINE_STEP:.3g} {stop:.6g} 0 {FINE_STEP:.3g}", f"wrdata step.txt {saved}"]
    simulate("\n".join(lines + control(runs)), folder, "gain_step", minutes=30)

    # ---- decisions, the pump's turns and the windows between them
    data = waves.read_wrdata(folder / "step.txt")
    time = data["time"]
    if time[-1] < stop - 1e-12:
        raise BenchError("the step run ended before its stop time")
    decided = [(when, True) for when in waves.crossings(time, data["v(bup)"], vdd / 2, "rise")]
    decided += [(when, False) for when in waves.crossings(time, data["v(bup)"], vdd / 2, "fall")]
    decided = sorted(edge for edge in decided if edge[0] >= measured)[:windows]
    if len(decided) < windows:
        raise BenchError(f"{len(decided)} decisions after the ring started, {windows} needed")
    if any(one[1] == two[1] for one, two in zip(decided, decided[1:])):
        raise BenchError("the decisions do not alternate")
    current = data["i(vprobe)"]
    bounds = gain.switch_times(time, current, [when for when, _ in decided], [up for _, up in decided], SWITCH_REACH)
    first_up = decided[0][1]

    _, rising = ck_edges(folder / "step.txt", ring_on + RING_WARM / 2)
    f_up, f_down, step = gain.alternating_step(rising, bounds, first_up)
    flows = gain.window_currents(time, current, bounds)
    up, down = (flows[0::2], flows[1::2]) if first_up else (flows[1::2], flows[0::2])
    i_window = (float(np.mean(up)) - float(np.mean(down))) / 2
    # the window's mean also carries the pump's own capacitance and the halves of the steering
    # edges' charge that the bounds split, so I_P is the settled current before each next decision
    flows = gain.settled_currents(time, current, [when for when, _ in decided[1:]], SETTLED_SPAN)
    up, down = (flows[0::2], flows[1::2]) if first_up else (flows[1::2], flows[0::2])
    i_p = (float(np.mean(up)) - float(np.mean(down))) / 2
    half = STEP_PAIRS // 2
    early = (np.mean(up[:half]) - np.mean(down[:half])) / 2
    late = (np.mean(up[half:]) - np.mean(down[half:])) / 2
    drift = late / early - 1
    if not abs(drift) <= PUMP_DRIFT:
        raise BenchError(f"the proportional current still moves by {100 * drift:.2f}% across the measured cycles, "
                         f"so the pump has not settled after {STEP_SETTLE * 1e6:g} us")

    levels = {}
    for name in ("vprop", "vmid", "vctrl"):
        means = np.array([window_mean(data, bounds[index:index + 2], f"v({name})") for index in range(len(bounds) - 1)])
        high, low = (means[0::2], means[1::2]) if first_up else (means[1::2], means[0::2])
        levels[name] = (float(np.mean(high)) - float(np.mean(low))) / 2
    # the ring moves VCTRL against VPROP's step through its own converters, so that share is taken
    # out before the rest of the ring's shortfall is read as the first-order lag on VPROP that gives it
    own = (step - kappa * levels["vctrl"]) / (kappa_p * levels["vprop"])
    lag = gain.equivalent_lag(time, data["v(vprop)"], bounds, first_up, own)
    span = (bounds[0], bounds[-1])
    return dict(lag=lag, i_p=i_p, i_window=i_window, c_pump=c_pump, c_held=c_held, step=step, f_up=f_up, f_down=f_down,
                vprop_step=levels["vprop"], vmid_step=levels["vmid"], vctrl_step=levels["vctrl"], ring_own=own,
                delay=float(np.mean(bounds - np.array([when for when, _ in decided]))),
                i_sc=window_mean(data, span, probe.lower()), v_sc=window_mean(data, span, "v(xbias.vsc)"))


# ==============================================================================
# Bench
# ==============================================================================

def reach_band(folder, header, netlist, target, band, at_mid, state):
    """(band, its levels, None) for the band whose counted window holds the target, moving to a
    neighbour as the logic does, or (nearest band tried, its levels, cause) when none does."""
    tried, guess = {}, at_mid[band]
    for attempt in range(NEIGHBOURS + 1):
        levels = band_levels(folder, header, netlist, band, guess, state)
        tried[band] = levels
        low, high = levels["lo"]["counted"], levels["hi"]["counted"]
        if low <= target <= high:
            return band, levels, None
        step = 1 if target > high else -1
        if attempt == NEIGHBOURS or not 0 <= band + step <= 15 or band + step in tried:
            break
        band += step
        # a band the search did not run is taken below its neighbour's frequency, for a long enough run
        guess = at_mid.get(band, levels["mid"]["freq"] / (1 if step > 0 else BAND_RATIO))

    def beyond(key):
        low, high = tried[key]["lo"]["counted"], tried[key]["hi"]["counted"]
        return max(low - target, target - high) / target

    spans = ", ".join(f"band {key} counts {tried[key]['lo']['counted'] / 1e6:.2f} to {tried[key]['hi']['counted'] / 1e6:.2f} MHz"
                      for key in sorted(tried))
    cause = f"{target / 1e6:.1f} MHz lies beyond the kappa window (VLO to VHI) of every band tried: {spans}"
    nearest = min(tried, key=beyond)
    return nearest, tried[nearest], cause


def main():
    where = sim.corner()
    folder = sim.workdir("gain")
    header = sim.header(where, folder)
    netlist = sim.netlist(folder)
    target = where.ndiv * design.F_REF

    # ---- bias block settled, the starting point of every later deck
    state = bias_state(folder, header, netlist)
    print(f"vmid_rest_v = {state['v(vmid)']:.5f}\nisc_rest_v = {state['v(isc)']:.5f}")

    # ---- DTC
    steps = dtc_steps(folder, header, netlist)
    for code, step in enumerate(steps):
        print(f"dt_{code:02d}_ps = {step * 1e12:.4f}")

    # ---- ring: band at VMID, the logic's windows, then the tangents at the operating point
    band, at_mid = band_search(folder, header, netlist, target, state)
    for index in sorted(at_mid):
        print(f"f_b{index:02d}_mid_mhz = {at_mid[index] / 1e6:.3f}")
    band, levels, cause = reach_band(folder, header, netlist, target, band, at_mid, state)
    names = ("lo", "mid", "hi")
    volts = gain.parabola_crossing([levels[name]["vctrl"] for name in names], [levels[name]["freq"] for name in names],
                                   target, beyond=True)
    if volts is None:
        raise BenchError(f"the fit through band {band}'s levels never reaches {target / 1e6:.1f} MHz")
    point = tangents(folder, header, netlist, band, volts, state)
    print(f"band = {band}")
    for name in names:
        print(f"f_{name}_mhz = {levels[name]['freq'] / 1e6:.4f}\nf_{name}_counted_mhz = {levels[name]['counted'] / 1e6:.4f}")
        print(f"v{name}_v = {levels[name]['vctrl']:.4f}")
    print(f"vctrl_op_v = {point['vctrl']:.4f}\nf_op_mhz = {point['freq'] / 1e6:.3f}")
    print(f"kappa = {point['kappa']:.5f}\nkappa_p = {point['kappa_p']:.6f}\nkappa_p_ratio = {point['kappa_p'] / point['kappa']:.6f}")
    if abs(point["freq"] / target - 1) > REACH:
        raise BenchError(f"band {band} runs at {point['freq'] / 1e6:.1f} MHz at {point['vctrl']:.3f} V, "
                         f"more than {100 * REACH:g}% from the target" + (f", and {cause}" if cause else ""))

    # ---- filter and switched capacitor
    filt = passives(folder, header, netlist, state, band, point["vctrl"])
    print(f"r_p_kohm = {filt['r_p'] / 1e3:.4f}\nc_p_filter_pf = {filt['c_filter'] * 1e12:.5f}")
    print(f"vmid_kick_mv_per_ua = {filt['vmid_kick'] * 1e3 / (PROBE_CURRENT * 1e6):.4f}")
    c_sc = filt["c_sc"]

    # ---- the calibration's choice; with no window reaching the target the tangent stands in
    # for the logic's kappa, so that the step is still measured at a code near the loop's
    if cause is None:
        counted = [levels[name]["counted"] for name in names]
        cal = gain.calibrate(steps, design.SIGMA_REF, *counted, target)
        code = cal.code
    else:
        dt_code, x, sigma_table = gain.choose_dt(steps, design.SIGMA_REF)
        code = gain.nearest_code(gain.pump_target(sigma_table, x, point["kappa"]))
        print(f"dt_code = {dt_code}\nx = {x:.5f}")
    print(f"icp_range = {code[0]}\nicp_mantissa = {code[1]}\ni_p_code_ua = {gain.code_current(code) * 1e6:.5f}")

    # ---- the ring's step through the real pump and return
    run = step_run(folder, header, netlist, code, band, point["vctrl"], state, point["kappa"], point["kappa_p"])
    c_p = filt["c_filter"] + run["c_pump"]
    tau_p = filt["r_p"] * c_p
    ratio = gain.prop_step_ratio(run["step"], point["kappa_p"], run["i_p"], filt["r_p"], c_p)
    ideal = point["kappa_p"] * run["i_p"] * filt["r_p"]
    node = run["i_p"] * filt["r_p"] * gain.alternating_share(tau_p)
    print(f"c_p_pump_pf = {run['c_pump'] * 1e12:.5f}")
    print(f"c_p_pump_up_pf = {run['c_held'][0] * 1e12:.5f}\nc_p_pump_down_pf = {run['c_held'][1] * 1e12:.5f}")
    print(f"c_p_pf = {c_p * 1e12:.5f}\ntau_p_ns = {tau_p * 1e9:.4f}")
    print(f"i_p_ua = {run['i_p'] * 1e6:.5f}\ni_p_window_ua = {run['i_window'] * 1e6:.5f}")
    print(f"i_p_r_p_mv = {run['i_p'] * filt['r_p'] * 1e3:.4f}")
    print(f"f_up_mhz = {run['f_up'] / 1e6:.4f}\nf_down_mhz = {run['f_down'] / 1e6:.4f}")
    print(f"prop_step_ppm = {run['step'] * 1e6:.3f}")
    print(f"prop_step_ideal_ppm = {ideal * gain.alternating_share(tau_p) * 1e6:.3f}")
    print(f"prop_step_design_ppm = {ideal * (1 - tau_p / design.T_REF) * 1e6:.3f}")
    print(f"vprop_step_mv = {run['vprop_step'] * 1e3:.4f}\nvmid_step_mv = {run['vmid_step'] * 1e3:.4f}")
    print(f"vprop_step_err_pct = {100 * (run['vprop_step'] / node - 1):.3f}")
    print(f"ring_vprop_err_pct = {100 * (run['step'] / (point['kappa_p'] * run['vprop_step']) - 1):.3f}")
    print(f"vctrl_step_uv = {run['vctrl_step'] * 1e6:.3f}\nring_vctrl_pct = {100 * point['kappa'] * run['vctrl_step'] / run['step']:.3f}")
    print(f"ring_own_err_pct = {100 * (run['ring_own'] - 1):.3f}")
    if run["lag"] is not None:
        print(f"ring_lag_ns = {run['lag'] * 1e9:.3f}")
    print(f"pump_turn_ps = {run['delay'] * 1e12:.1f}")
    print(f"i_sc_ua = {run['i_sc'] * 1e6:.4f}\nv_sc_v = {run['v_sc']:.5f}\nc_sc_pf = {c_sc * 1e12:.5f}")
    print(f"prop_step_err_pct = {100 * (ratio - 1):.3f}")
    if cause:
        raise BenchError(cause)

    # ---- gain against the design
    measured = gain.Measured(sigma=design.SIGMA_REF, i_p=run["i_p"], kappa=point["kappa"], kappa_p=point["kappa_p"],
                             r_p=filt["r_p"], c_p=c_p, i_sc=run["i_sc"], v_sc=run["v_sc"], c_sc=c_sc,
                             sc_mirror=design.SC_MIRROR, prop_step=ratio)
    error, terms = gain.gain_error(cal, measured)
    span = levels["hi"]["vctrl"] - levels["lo"]["vctrl"]
    true_span = gain.kappa_fit(*counted, target, span=span)
    print(f"kappa_meas = {cal.kappa_meas:.5f}\nkappa_true_span = {true_span:.5f}\nwindow_span_v = {span:.4f}")
    print(f"kappa_span_pct = {100 * (design.KAPPA_SPAN / span - 1):.3f}\nkappa_fit_pct = {100 * (point['kappa'] / true_span - 1):.3f}")
    print(f"dt_code = {cal.dt_code}\nx = {cal.x:.5f}\ndt_unit_ps = {cal.dt_true / (cal.dt_code + 1) * 1e12:.5f}")
    print(f"sigma_table_ps = {cal.sigma_table * 1e12:.4f}\ni_p_target_ua = {cal.target * 1e6:.5f}")
    for name in ("rho", "isc", "pump", "kp", "prop", "kappa", "code"):
        print(f"gain_{name}_pct = {terms[name]:.3f}")
    print(f"gain_error_pct = {error:.3f}")
    return 0


def simulation_minutes():
    """CPU minutes of every ngspice run so far, which a loaded machine does not stretch."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


if __name__ == "__main__":
    failure = None
    try:
        status = main()
    except (sim.SimulationError, waves.WaveformError, gain.GainError, BenchError) as error:
        failure, status = error, 1

    # the cause comes last, where signoff reports it
    for name, seconds in SPENT.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"sim_cpu_minutes = {simulation_minutes():.2f}", flush=True)
    if failure:
        print(f"gain bench failed: {failure}", file=sys.stderr)
    sys.exit(status)
