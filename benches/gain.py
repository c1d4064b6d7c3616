#!/usr/bin/env python3
# ==============================================================================
# gain.py                calibrated loop gain from the blocks at one corner
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import bands, design, gain, sim, waves  # noqa: E402

# ---- stimulus
EDGE      = 100e-12
REF_START = 5e-9           # first REF rising edge
SIGN_LAG  = 1e-9           # DSIGN and DT move this long after a REF edge, as the logic does
LEVEL_R   = "1k"           # source resistance of static controls

# ---- DTC run: code c is set 1 ns after REF edge 2c and read on edges 2c+1 (DSIGN = 1) and 2c+2.
# The codes above 15 give x above 2 at sigma = 10 ps at every corner, so they are not run; the
# bench checks that the last code run is already past the window.
DTC_STEP  = 10e-12
DTC_CODES = 16

# ---- ring runs
EN_AT        = 1e-9
BAND_STEP    = 20e-12
BAND_START   = 15e-9       # the ring and its lines settle before this
BAND_STOP    = 45e-9
LEVEL_STEP   = 25e-12      # 50 a cycle at 800 MHz
LEVEL_CYCLES = 48
SETTLE       = 8e-9        # after each step of the tangent run
CYCLES       = 40          # averaged in each window of the tangent run
KAPPA_STEP   = 0.025       # VCTRL +- this for the tangent kappa
PROP_STEP    = 0.05        # VPROP +- this for the tangent kappa_P
NEIGHBOURS   = 2           # bands tried beyond the first when the target lies outside its reach

# ---- filter and switched-capacitor runs
PROBE_CURRENT = 5e-6       # into VPROP for R_P and C_P
PROBE_AT      = 2e-9
PROBE_STOP    = 30e-9
PROBE_STEP    = 5e-12
PROBE_FREQ    = 160e6      # near the design's 1 / (2 pi tau_P)
AC_FREQ       = 1e6

# ---- pump run: decisions alternate every REF cycle, changing 2 ns after the REF edge. From a cold
# start the pump's mirrors charge their gates from the ISC line for about 15 us, so the pump run
# starts from the bias block's state after BIAS_SETTLE of its own run, held as initial conditions
# while the operating point is found. Only the last cycles are measured, so the time step is held
# at PUMP_STEP there by a pacing source alone.
BIAS_SETTLE   = 3e-6
DECISION_LAG  = 2e-9
PUMP_STEP     = 100e-12
PUMP_MAX_STEP = 1e-9
PUMP_SETTLE   = 5e-6
PUMP_PAIRS    = 8          # up and down cycles averaged
PUMP_DRIFT    = 0.01       # largest change of I_P between the two halves of those cycles


class BenchError(RuntimeError):
    pass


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
    return [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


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
    lines += control([f"tran {DTC_STEP:.3g} {stop:.6g} 0 {DTC_STEP:.3g}", "wrdata dtc.txt v(ref) v(refd)"])
    sim.run("\n".join(lines), folder, "gain_dtc")

    data = waves.read_wrdata(folder / "dtc.txt")
    vdd = sim.corner().vdd
    ref = waves.crossings(data["time"], data["v(ref)"], vdd / 2)
    refd = waves.crossings(data["time"], data["v(refd)"], vdd / 2)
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
                  "xdiv vdd 0 ck rstb nlow nlow nlow nlow nhigh div_out div"]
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
    """The band whose frequency at VMID is nearest the target, and every band's frequency there.

    The divider held in reset triples the run time, so its input capacitance stands in for it
    here. The band is only picked in this run, and the logic moves to a neighbour when the
    target lies outside the picked band's reach.
    """
    lines = ring_lines(header, netlist, "band search at VMID", state, divider=False)
    runs = []
    for band in range(16):
        runs += band_bits(band) + [f"tran {BAND_STEP:.3g} {BAND_STOP:.4g} 0 {BAND_STEP:.3g}",
                                   f"wrdata band{band:02d}.txt v(ck)", "destroy all"]
    sim.run("\n".join(lines + control(runs)), folder, "gain_bands")
    found = []
    for band in range(16):
        _, rising = ck_edges(folder / f"band{band:02d}.txt", BAND_START)
        found.append(waves.frequency(rising, start=BAND_START))
    return int(np.argmin([abs(freq - target) for freq in found])), found


def band_levels(folder, header, netlist, band, guess, state):
    """Frequency and VCTRL with the filter's preset at VLO, VMID and VHI, as the logic's windows see them.

    guess is the band's frequency at VMID; VLO runs it at no less than 0.6 of that.
    """
    vdd = sim.corner().vdd
    stop = BAND_START + (LEVEL_CYCLES + 1) / (0.6 * guess)
    runs = band_bits(band)
    for name, (preset, psel) in (("lo", (0, 1)), ("mid", (1, 0)), ("hi", (1, 1))):
        runs += [f"alter vpreset dc={preset * vdd}", f"alter vpsel dc={psel * vdd}",
                 f"tran {LEVEL_STEP:.3g} {stop:.4g} 0 {LEVEL_STEP:.3g}",
                 f"wrdata level_{name}.txt v(ck) v(vctrl) v(vlo) v(vmid) v(vhi)", "destroy all"]
    sim.run("\n".join(ring_lines(header, netlist, f"band {band} at the preset levels", state) + control(runs)),
            folder, f"gain_levels_{band:02d}")
    result = {}
    for name in ("lo", "mid", "hi"):
        data, rising = ck_edges(folder / f"level_{name}.txt", BAND_START)
        window = rising[rising >= BAND_START][:LEVEL_CYCLES + 1]
        if len(window) < LEVEL_CYCLES + 1:
            raise BenchError(f"band {band} at V{name.upper()}: {len(window)} CK edges, {LEVEL_CYCLES + 1} needed")
        result[name] = dict(freq=waves.frequency(window), **{key: window_mean(data, window, f"v({key})")
                                                             for key in ("vctrl", "vlo", "vmid", "vhi")})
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
    so the source resistance and the filter's currents drop out.
    """
    slow = 0.97 * design.F_REF * sim.corner().ndiv
    length = SETTLE + (CYCLES + 2) / slow
    steps = [("base", 0, 0), ("vctrl+", KAPPA_STEP, 0), ("vctrl-", -KAPPA_STEP, 0),
             ("vprop+", 0, PROP_STEP), ("vprop-", 0, -PROP_STEP)]
    ctrl, prop, spans = [(0, volts)], [(0, 0.0)], []
    when = BAND_START
    for index, (_, dv, dp) in enumerate(steps):
        if index:
            ctrl.append((when, volts + dv))
            prop.append((when, dp))
        spans.append((when + (SETTLE if index else 0), when + length))
        when += length
    runs = band_bits(band) + [f"tran {LEVEL_STEP:.3g} {when:.6g} 0 {LEVEL_STEP:.3g}",
                              "wrdata tangent.txt v(ck) v(vctrl) v(vprop)"]
    sim.run("\n".join(ring_lines(header, netlist, f"band {band} tangents", state, pwl(ctrl), pwl(prop)) + control(runs)),
            folder, "gain_tangent")
    data, rising = ck_edges(folder / "tangent.txt", BAND_START)
    found = {}
    for (name, _, _), (start, stop) in zip(steps, spans):
        window = rising[(rising >= start) & (rising <= stop)][:CYCLES + 1]
        if len(window) < CYCLES + 1:
            raise BenchError(f"tangent window {name}: {len(window)} CK edges, {CYCLES + 1} needed")
        found[name] = (waves.frequency(window), window_mean(data, window, "v(vctrl)"),
                       window_mean(data, window, "v(vprop)"))
    base = found["base"][0]
    kappa = (found["vctrl+"][0] - found["vctrl-"][0]) / ((found["vctrl+"][1] - found["vctrl-"][1]) * base)
    kappa_p = (found["vprop+"][0] - found["vprop-"][0]) / ((found["vprop+"][2] - found["vprop-"][2]) * base)
    return dict(freq=base, vctrl=found["base"][1], kappa=kappa, kappa_p=kappa_p)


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


def passives(folder, header, netlist, state):
    """R_P and C_P of the filter's proportional node, the largest move of VMID after a step of
    the probe current, and C_SC from copies of the xcsc instances.

    R_P is the DC change of VPROP - VMID over the probe current. C_P is the AC admittance left at
    VPROP once R_P's current, (VPROP - VMID) / R_P, is taken away, so VMID's own response to the
    probe drops out of both.
    """
    caps = switched_caps(netlist)
    lines = top(header, netlist, "filter and switched capacitor", state)
    lines += [*held("preset", "0"), *held("psel", "0"), *held("vctrl", f"{bands.VMID}"),
              "iprobe_dc 0 vprop dc 0 ac 1",
              f"iprobe 0 vprop pwl(0 0 {PROBE_AT:.4g} 0 {PROBE_AT + 10e-12:.4g} {PROBE_CURRENT:.4g})",
              "xlf vctrl vint vprop 0 vmid vlo vhi preset psel lf", "cw_vprop vprop 0 6f"]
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
    runs += ["destroy all", f"tran {PROBE_STEP:.3g} {PROBE_STOP:.4g} 0 {PROBE_STEP:.3g}",
             "wrdata probe.txt v(vprop) v(vmid)"]
    log = sim.run("\n".join(lines + control(runs)), folder, "gain_passives")
    found = sim.measures(log, ["across_rest", "across_probed", "csc_f", "prop_re", "prop_im", "mid_re", "mid_im"])

    r_p = (found["across_probed"] - found["across_rest"]) / PROBE_CURRENT
    prop = complex(found["prop_re"], found["prop_im"])
    mid = complex(found["mid_re"], found["mid_im"])
    c_p = ((1 - (prop - mid) / r_p) / prop).imag / (2 * math.pi * PROBE_FREQ)
    data = waves.read_wrdata(folder / "probe.txt")
    vmid = data["v(vmid)"]
    rest = float(np.interp(PROBE_AT, data["time"], vmid))
    kick = float(np.max(np.abs(vmid[data["time"] >= PROBE_AT] - rest)))
    return dict(r_p=r_p, c_p=c_p, tau_p=r_p * c_p, c_sc=found["csc_f"], vmid_kick=kick)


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


def bias_nodes(netlist):
    """{name in the bench: name in the bias block} of the bias block's internal nodes and outputs."""
    body = subckt_body(netlist, "bias")
    ports = [word.lower() for word in body[0].split()[2:]]
    bench = ["vdd", "0", "en", "ref", "iref", "isc", "vmid", "vlo", "vhi"]
    if len(ports) != len(bench):
        raise BenchError(f"the bias block has {len(ports)} ports, not the {len(bench)} of its interface")
    nodes = set()
    for line in body[1:]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            nodes.update(word.lower() for word in names[:-1])
        elif kind in "rcl":
            nodes.update(word.lower() for word in words[1:3])
    driven = {"vdd", "vss", "0", "en", "ref"}
    found = {}
    for node in sorted(nodes):
        if node in ports:
            outside = bench[ports.index(node)]
            if outside not in driven:
                found[f"v({outside})"] = node
        elif node not in driven:
            found[f"v(xbias.{node})"] = node
    return found


def bias_state(folder, header, netlist):
    """Node voltages of the bias block BIAS_SETTLE after enable, at a REF phase where the pump
    run starts (REF low, REF_START before its rising edge)."""
    nodes = bias_nodes(netlist)
    stop = round(BIAS_SETTLE / design.T_REF) * design.T_REF
    lines = top(header, netlist, "bias block settling")
    names = " ".join(nodes)
    runs = [f"save {names}", f"tran {PUMP_STEP:.3g} {stop:.6g} 0 {PUMP_MAX_STEP:.3g}",
            f"wrdata bias_state.txt {names}"]
    sim.run("\n".join(lines + control(runs)), folder, "gain_bias_state", minutes=20)
    data = waves.read_wrdata(folder / "bias_state.txt")
    if abs(data["time"][-1] - stop) > 1e-12:
        raise BenchError("the bias run ended before its stop time")
    return {name: float(data[name][-1]) for name in nodes}


def pump(folder, header, netlist, code, state):
    """(I_P, I_SC, V_SC): the proportional path's charge per cycle over T_REF under alternating
    decisions, and the ISC line's diode current and V_SC over the same cycles."""
    rng, mantissa = code
    bits = [(mantissa >> bit) & 1 for bit in range(6)] + [(rng >> bit) & 1 for bit in range(3)]
    period = design.T_REF
    diode, model = line_diode(netlist)
    probe = f"@m.xbias.{diode}.m{model}[id]"
    first = REF_START + math.ceil(PUMP_SETTLE / period) * period + DECISION_LAG
    stop = first + (2 * PUMP_PAIRS + 1.5) * period
    lines = top(header, netlist, f"proportional charge at code ({rng}, {mantissa})", state)
    lines += held("bup", pulse(REF_START + DECISION_LAG, period, 2 * period), "50")
    lines += held("bdn", pulse(REF_START + DECISION_LAG + period, period, 2 * period), "50")
    lines += [*held("pup", "0", "50"), *held("pdn", "0", "50"), *held("acq", "0")]
    for index, bit in enumerate(bits):
        lines += held(f"c{index}", level(bit))
    lines += [*held("preset", "{vdd}"), *held("psel", "0"),
              "xcp vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc vctrl vint vprop_cp cp",
              "* the proportional current read on its way into the filter",
              "vprobe vprop_cp vprop dc 0",
              "xlf vctrl vint vprop 0 vmid vlo vhi preset psel lf",
              "cw_vctrl vctrl 0 6f", "cw_vprop vprop 0 6f", "cw_bup bup 0 4f", "cw_bdn bdn 0 4f"]
    paced = np.arange(first - period, stop, PUMP_STEP)
    lines += [f"vpace pace 0 pwl(0 0 {' '.join(f'{when:.5e} {index % 2}' for index, when in enumerate(paced))})",
              "rpace pace 0 1k"]
    saved = f"v(bup) i(vprobe) v(xbias.vsc) v(vprop) v(vmid) {probe}"
    runs = [f"save {saved}", f"tran {PUMP_STEP:.3g} {stop:.6g} 0 {PUMP_MAX_STEP:.3g}", f"wrdata pump.txt {saved}"]
    sim.run("\n".join(lines + control(runs)), folder, "gain_pump", minutes=30)

    data = waves.read_wrdata(folder / "pump.txt")
    time = data["time"]
    vdd = sim.corner().vdd
    rises = waves.crossings(time, data["v(bup)"], vdd / 2)
    rises = rises[rises >= first - period / 2]
    if len(rises) < PUMP_PAIRS + 1:
        raise BenchError(f"{len(rises)} BUP edges after the settling time, {PUMP_PAIRS + 1} needed")
    up, down = gain.charge_per_cycle(time, data["i(vprobe)"], rises, period, PUMP_PAIRS)
    half = PUMP_PAIRS // 2
    early = gain.charge_per_cycle(time, data["i(vprobe)"], rises[:half + 1], period, half)
    late = gain.charge_per_cycle(time, data["i(vprobe)"], rises[half:], period, half)
    drift = (late[0] - late[1]) / (early[0] - early[1]) - 1
    if not abs(drift) <= PUMP_DRIFT:
        raise BenchError(f"the proportional charge still moves by {100 * drift:.2f}% across the measured cycles, "
                         f"so the pump has not settled after {PUMP_SETTLE * 1e6:g} us")
    span = (rises[0], rises[PUMP_PAIRS])
    inside = (time >= span[0]) & (time <= span[1])
    swing = {name: float(np.ptp(data[f"v({name})"][inside])) for name in ("vprop", "vmid")}
    return dict(i_p=(up - down) / (2 * period), q_up=up, q_down=down, swing=swing,
                i_sc=window_mean(data, span, probe.lower()), v_sc=window_mean(data, span, "v(xbias.vsc)"))


# ==============================================================================
# Bench
# ==============================================================================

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

    # ---- ring: band at VMID, the logic's chord, then the tangents at the operating point
    band, at_mid = band_search(folder, header, netlist, target, state)
    for index, freq in enumerate(at_mid):
        print(f"f_b{index:02d}_mid_mhz = {freq / 1e6:.3f}")
    for attempt in range(NEIGHBOURS + 1):
        levels = band_levels(folder, header, netlist, band, at_mid[band], state)
        volts = gain.parabola_crossing([levels[name]["vctrl"] for name in ("lo", "mid", "hi")],
                                       [levels[name]["freq"] for name in ("lo", "mid", "hi")], target)
        if volts is not None:
            break
        step = 1 if target > levels["hi"]["freq"] else -1
        if attempt == NEIGHBOURS or not 0 <= band + step <= 15:
            raise BenchError(f"no band reaches {target / 1e6:.1f} MHz between VLO and VHI")
        band += step
    point = tangents(folder, header, netlist, band, volts, state)
    print(f"band = {band}")
    for name in ("lo", "mid", "hi"):
        print(f"f_{name}_mhz = {levels[name]['freq'] / 1e6:.3f}")
        print(f"v{name}_v = {levels[name]['vctrl']:.4f}")
    print(f"vctrl_op_v = {point['vctrl']:.4f}\nf_op_mhz = {point['freq'] / 1e6:.3f}")

    # ---- filter and switched capacitor
    filt = passives(folder, header, netlist, state)
    print(f"r_p_kohm = {filt['r_p'] / 1e3:.4f}\nc_p_pf = {filt['c_p'] * 1e12:.5f}\ntau_p_ns = {filt['tau_p'] * 1e9:.4f}")
    print(f"vmid_kick_mv_per_ua = {filt['vmid_kick'] * 1e3 / (PROBE_CURRENT * 1e6):.4f}")
    c_sc = filt["c_sc"]

    # ---- the calibration's choice, then the pump at that code
    cal = gain.calibrate(steps, design.SIGMA_REF, levels["lo"]["freq"], levels["mid"]["freq"], levels["hi"]["freq"])
    charge = pump(folder, header, netlist, cal.code, state)
    measured = gain.Measured(sigma=design.SIGMA_REF, i_p=charge["i_p"], kappa=point["kappa"], kappa_p=point["kappa_p"],
                             r_p=filt["r_p"], c_p=filt["c_p"], i_sc=charge["i_sc"], v_sc=charge["v_sc"], c_sc=c_sc,
                             sc_mirror=design.SC_MIRROR)
    error, terms = gain.gain_error(cal, measured)

    print(f"kappa_chord = {cal.kappa_meas:.5f}\nkappa = {point['kappa']:.5f}\nkappa_p = {point['kappa_p']:.6f}")
    print(f"kappa_p_ratio = {point['kappa_p'] / point['kappa']:.6f}")
    print(f"i_sc_ua = {charge['i_sc'] * 1e6:.4f}\nv_sc_v = {charge['v_sc']:.5f}\nc_sc_pf = {c_sc * 1e12:.5f}")
    print(f"dt_code = {cal.dt_code}\nx = {cal.x:.5f}\ndt_unit_ps = {cal.dt_true / (cal.dt_code + 1) * 1e12:.5f}")
    print(f"sigma_table_ps = {cal.sigma_table * 1e12:.4f}\ni_p_target_ua = {cal.target * 1e6:.5f}")
    print(f"icp_range = {cal.code[0]}\nicp_mantissa = {cal.code[1]}")
    print(f"i_p_code_ua = {gain.code_current(cal.code) * 1e6:.5f}\ni_p_ua = {charge['i_p'] * 1e6:.5f}")
    print(f"q_up_fc = {charge['q_up'] * 1e15:.4f}\nq_down_fc = {charge['q_down'] * 1e15:.4f}")
    print(f"vprop_swing_mv = {charge['swing']['vprop'] * 1e3:.3f}\nvmid_swing_mv = {charge['swing']['vmid'] * 1e3:.3f}")
    for name in ("rho", "isc", "pump", "kp", "kappa", "code"):
        print(f"gain_{name}_pct = {terms[name]:.3f}")
    print(f"gain_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, waves.WaveformError, gain.GainError, bands.BandError, BenchError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
