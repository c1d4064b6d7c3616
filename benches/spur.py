#!/usr/bin/env python3
# ==============================================================================
# spur.py                reference spur of detector, pump, filter and ring
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import bands, design, gain, sim, spur, waves  # noqa: E402

# ---- loop design values
F_REF       = design.F_REF
T_REF       = design.T_REF
SIGMA       = design.SIGMA_REF
X_DITHER    = 1.0             # dt/sigma at the centre of the calibration's window
I_UNIT      = design.I_UNIT_NA * 1e-9

# ---- stimulus
EDGE        = 100e-12         # REF and DIV source edges, through 50 ohm
SKEW        = 8e-12           # DIV either side of the detector's threshold, alternately
DT_CODE     = 3
FIRST_REF   = 20e-9
SETTLE      = 8               # REF cycles before the window
CYCLES      = 16              # REF cycles in the window, even, so every tone at k f_ref/2 falls on a bin
TSTEP       = 25e-12          # largest time step, 50 a cycle at 800 MHz
COARSE_STEP = 100e-12         # largest time step of the runs that only bracket the threshold
OUT_PULSE   = 0.5e-9          # high time of the divider output flop's clock
OUT_STAGES  = 4               # inverting stages at most between the output flop and DIV
GAIN_VCTRL  = 0.01            # VCTRL +- this for kappa
GAIN_VPROP  = 0.05            # VPROP +- this about VMID for kappa_P
TUNE_SPAN   = 0.2             # VCTRL levels about VMID that place the target in its band
RING_STEP   = 20e-12          # time step of the ring runs
RING_START  = 6e-9            # after EN at 1 ns, before the first window
SETTLE_CTRL = 3e-9            # after a VCTRL step
SETTLE_PROP = 8e-9            # after a VPROP step, 8 tau of R_P and C_P
WINDOW      = 12              # ring cycles a window
BIAS_SETTLE = 4e-6            # REF running before the lock run, for a switched-capacitor bias
BIAS_SETTLED = 50e-6          # largest change of the pump line over the last microsecond of it
SETTLE_STEP = 1e-9

NET = {"VDD": "vdd", "VSS": "0", "EN": "en", "REF": "ref", "IREF": "iref", "ISC": "isc", "VMID": "vmid",
       "VLO": "vlo", "VHI": "vhi", "REFD": "refd", "DIV": "div", "BUP": "bup", "BDN": "bdn", "PUP": "pup",
       "PDN": "pdn", "ACQ": "acq", "VCTRL": "vctrl", "VINT": "vint", "VPROP": "vprop", "PRESET": "preset",
       "PSEL": "psel", "DSIGN": "dsign", "CK": "ck", "RSTB": "rstb", "IB": "iref", "IN": "ck", "OUT": "clkout"}


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Blocks as the netlist declares them
# ==============================================================================

def ports(text, block):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {block}")
    return match[1].replace("\n+", " ").upper().split()


def internal_nodes(text, block):
    """Nodes of a subcircuit that are not its ports, from its device lines."""
    match = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {block}")
    body = match[0].replace("\n+", " ").splitlines()[1:-1]
    nodes = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            named = [index for index, word in enumerate(words) if "=" in word]
            nodes.update(words[1:(named[0] if named else len(words)) - 1])
        elif kind in "crlvie":
            nodes.update(words[1:3])
        elif kind == "m":
            nodes.update(words[1:5])
    outside = set(ports(text, block)) | {"0", "GND"}
    return sorted(node.lower() for node in nodes if node.upper() not in outside)


def instance(text, block, nets, name=None):
    """An instance line with each port on its net in nets (by port name), or on NET."""
    table = {**NET, **{key.upper(): value for key, value in nets.items()}}
    found = ports(text, block)
    unknown = [port for port in found if port not in table]
    if unknown:
        raise BenchError(f"{block}: no net for port {', '.join(unknown)}")
    return f"x{name or block} {' '.join(table[port] for port in found)} {block}"


def code_bits(text, code):
    """{C0: bit, ...} of a (range, mantissa) code: a 6-bit mantissa on C0..C5 and the range above."""
    found = ports(text, "cp")
    if not {"VINT", "VPROP", "C8"} <= set(found):
        raise BenchError(f"the pump's ports ({' '.join(found)}) are not the two-path pump's")
    rng, mantissa = code
    count = len([port for port in found if re.fullmatch(r"C\d", port)])
    bits = [(mantissa >> i) & 1 for i in range(6)] + [(rng >> i) & 1 for i in range(count - 6)]
    return {f"C{i}": bit for i, bit in enumerate(bits)}


def statics(levels, vdd):
    """Logic levels, each from its own source through 1 kohm."""
    return "\n".join(f"v{net} {net}_s 0 {vdd if bit else 0}\nr{net} {net}_s {net} 1k" for net, bit in levels.items())


def bias_lines(text, ref_source):
    """The bias block with its REF clock, and the pump's line."""
    return "\n".join([instance(text, "bias", {}), ref_source]), "isc"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def alternate(turns, vdd, high):
    """A level that toggles at each time in turns, starting high if high is 1."""
    points, level = [(0.0, vdd if high else 0)], high
    for when in turns:
        points += [(when - EDGE / 2, vdd if level else 0), (when + EDGE / 2, 0 if level else vdd)]
        level = 1 - level
    return pwl(points)


def clock(rising, vdd):
    """REF-like clock through its edges, high for half a REF cycle."""
    points = [(0.0, 0)]
    for edge in rising:
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, vdd), (edge + T_REF / 2 - EDGE / 2, vdd),
                   (edge + T_REF / 2 + EDGE / 2, 0)]
    return pwl(points)


# ==============================================================================
# Ring: band, operating VCTRL, kappa and kappa_P
# ==============================================================================

def ring_deck(header, netlist, text, vdd, control, vctrl="dc 0", prop="dc 0", ret="vmid"):
    band_nets = {f"B{i}": f"band{i}" for i in range(4)}
    modulus = {f"N{i}": f"n{i}" for i in range(5)}
    ref = f"vref refs 0 {clock(FIRST_REF + T_REF * np.arange(12), vdd)}\nrref refs ref 50"
    bias, _ = bias_lines(text, ref)
    levels = {"en": 1, "rstb": 0, "lfoff": 0, **{f"n{i}": (16 >> i) & 1 for i in range(5)},
              **{f"band{i}": 0 for i in range(4)}}
    return f"""* spur bench: ring gains
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
{bias}
{statics(levels, vdd)}
vosc    oscen_s 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rosc    oscen_s oscen 1k
* VCTRL from a source through 1 kohm. VPROP from the loop filter's R_P and C_P, returned to
* the bias block's VMID through vpofs. For kappa_P vpofs holds the return at VMID plus an offset
* from ground, since a step through the buffer's output moves VMID for tens of nanoseconds. The
* filter's integral part follows the VCTRL source on its own resistor.
vtune   vctrl_s 0 {vctrl}
rtune   vctrl_s vctrl 1k
vpofs   vmid_ofs {ret} {prop}
rhold   vctrl_s lfctrl 1k
{instance(text, "lf", {"VCTRL": "lfctrl", "VINT": "lfctrl", "VMID": "vmid_ofs", "PRESET": "lfoff", "PSEL": "lfoff"}, "lf")}
{instance(text, "ring", {**band_nets, "EN": "oscen"})}
{instance(text, "div", {**modulus, "DIV": "divout", **{f"P{i}": f"pos{i}" for i in range(12)}})}
{instance(text, "obuf", {})}
cload   clkout 0 50f
.control
{control}
.endc
"""


def band_guess(band):
    """Least frequency that band can have at VMID, for the length of its run: the top band runs
    at no less than 600 MHz, and each band below adds at most a quarter of the fixed load."""
    return 600e6 / (1 + 0.25 * (15 - band))


def band_frequency(folder, header, netlist, text, band, vmid=None):
    """Ring frequency in one band at VMID, between CK edges 3 and 9 of a short run. With vmid
    unknown, the run reads VMID from the operating point first and holds VCTRL there."""
    vdd = sim.corner().vdd
    stop = 1e-9 + 10 / band_guess(band)
    control = [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    if vmid is None:
        control += ["op", "let vmid_v = v(vmid)", "print vmid_v", "alter vtune dc = $&vmid_v"]
    else:
        control += [f"alter vtune dc = {vmid:.6f}"]
    control += [f"tran {RING_STEP:.3g} {stop:.4e}",
                f"meas tran first when v(ck)={vdd / 2} rise=3",
                f"meas tran last when v(ck)={vdd / 2} rise=9",
                "let point = 6/(last - first)", "print point"]
    log = sim.run(ring_deck(header, netlist, text, vdd, "\n".join(control)), folder, f"band{band:02d}")
    found = sim.measures(log, ["point"] + ([] if vmid is not None else ["vmid_v"]))
    return found["point"], found.get("vmid_v", vmid)


def ring_windows(folder, header, netlist, text, band, levels, name, vmid):
    """Frequency and mean VPROP over WINDOW cycles at each (VCTRL, VPROP offset, settling time)
    of levels, held in turn in one transient."""
    vdd = sim.corner().vdd
    hold = 1.3 * (WINDOW + 1) / (sim.corner().ndiv * F_REF)
    edge = 0.2e-9
    ctrl, prop, spans, when = [(0.0, levels[0][0])], [(0.0, vmid + levels[0][1])], [], 1e-9 + RING_START
    for index, (volts, offset, settle) in enumerate(levels):
        if index:
            ctrl += [(when, levels[index - 1][0]), (when + edge, volts)]
            prop += [(when, vmid + levels[index - 1][1]), (when + edge, vmid + offset)]
            when += edge + settle
        spans.append((when, when + hold))
        when += hold
    control = [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    control += ["set wr_singlescale", "set wr_vecnames", f"tran {RING_STEP:.3g} {when:.4e} 0 {RING_STEP:.3g}",
                f"wrdata {name}.txt v(ck) v(vprop)"]
    sim.run(ring_deck(header, netlist, text, vdd, "\n".join(control), pwl(ctrl), pwl(prop), "0"), folder, name)
    run = waves.read_wrdata(folder / f"{name}.txt")
    rising = edges_of(run, "v(ck)", vdd)
    found = []
    for index, (start, stop) in enumerate(spans):
        inside = rising[(rising >= start) & (rising <= stop)]
        if len(inside) < WINDOW + 1:
            raise BenchError(f"{name}, window {index}: {len(inside)} CK edges, fewer than {WINDOW + 1}")
        inside = inside[:WINDOW + 1]
        picked = (run["time"] >= inside[0]) & (run["time"] <= inside[-1])
        found.append((waves.frequency(inside), float(np.mean(run["v(vprop)"][picked]))))
    return found


def ring_point(folder, header, netlist, text, target):
    """Band nearest the target at the bias block's VMID, the VCTRL that gives the target there,
    kappa and kappa_P.

    The frequency rises with the band code, so the band is found by bisection, in four or five
    short runs and not sixteen. VCTRL is placed by the parabola through three levels, and kappa
    and kappa_P come from steps about it in one run.
    """
    at_mid, vmid = {}, None

    def at(band):
        nonlocal vmid
        if band not in at_mid:
            at_mid[band], vmid = band_frequency(folder, header, netlist, text, band, vmid)
        return at_mid[band]

    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    band = min({max(low - 1, 0), low}, key=lambda candidate: abs(at(candidate) - target))
    for key in sorted(at_mid):
        print(f"f_b{key:02d}_vmid_mhz = {at_mid[key] / 1e6:.3f}")
    print(f"vmid_v = {vmid:.4f}")

    grid = vmid + TUNE_SPAN * np.arange(-1, 2)
    tuned = ring_windows(folder, header, netlist, text, band, [(volts, 0.0, SETTLE_CTRL) for volts in grid], "tune",
                         vmid)
    freq = np.array([found for found, _ in tuned])
    if not np.all(np.diff(freq) > 0):
        raise BenchError(f"band {band} does not tune upwards around {vmid:.3f} V")
    if freq[0] <= target <= freq[-1]:
        volts = bands.solve({band: (grid, freq)}, band, target)
    else:
        # beyond the levels: straight on from the nearer pair, which the gains' step then corrects
        near = [0, 1] if target < freq[0] else [1, 2]
        slope = (grid[near[1]] - grid[near[0]]) / (freq[near[1]] - freq[near[0]])
        volts = float(grid[near[0]] + (target - freq[near[0]]) * slope)
    if not 0.4 <= volts <= 1.3:
        raise BenchError(f"band {band} needs VCTRL = {volts:.3f} V for {target / 1e6:.1f} MHz, outside 0.4 to 1.3 V")

    levels = [(volts, 0.0, 0), (volts - GAIN_VCTRL, 0.0, SETTLE_CTRL), (volts + GAIN_VCTRL, 0.0, SETTLE_CTRL),
              (volts, -GAIN_VPROP, SETTLE_PROP), (volts, GAIN_VPROP, SETTLE_PROP)]
    (centre, _), (below, _), (above, _), (slow, prop_low), (fast, prop_high) = \
        ring_windows(folder, header, netlist, text, band, levels, "gains", vmid)
    if not (below < above and slow < fast and prop_low < prop_high):
        raise BenchError(f"band {band} does not tune upwards on both inputs around {volts:.3f} V")
    kappa = (above - below) / (2 * GAIN_VCTRL * centre)
    kappa_p = (fast - slow) / ((prop_high - prop_low) * centre)
    volts += (target - centre) / (kappa * centre)
    return dict(band=band, volts=volts, kappa=kappa, kappa_p=kappa_p, f_centre=centre, vmid=vmid)


# ==============================================================================
# Pump code
# ==============================================================================

def proportional_code(kappa_p):
    """(range, mantissa) and I_P for G exp(x^2/2) / (kappa_P R_P (1 - tau_P/T_ref)) at sigma = 10 ps,
    with the measured kappa_P in place of the logic's kappa_meas * KP_RATIO."""
    current = gain.pump_target(SIGMA, X_DITHER, kappa_p / design.KP_RATIO)
    return gain.nearest_code(current), current


# ==============================================================================
# Detector, pump, filter and ring in lock
# ==============================================================================

def subckt_lines(text, block):
    """Device and instance lines of a subcircuit, continuation lines joined, as word lists."""
    match = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {block}")
    lines = match[0].replace("\n+", " ").splitlines()[1:-1]
    return [line.split() for line in lines if line.split() and line.split()[0][0] not in "*."]


def divider_output(text, div_edges, vdd):
    """DIV from the divider's own output flop and driver, taken out of its subcircuit in the
    netlist, the flop clocked from 50 ohm sources.

    The flop takes D at each rising clock, at every DIV edge and half a REF cycle after it, with
    D set between them, so DIV is high for half a REF cycle. The source edges lead DIV by the
    flop's and the driver's delays, which the threshold search takes in with the rest.
    """
    lines = subckt_lines(text, "div")

    def flop_at(node):
        found_flops = []
        for words in lines:
            if words[0][0].lower() != "x" or any("=" in word for word in words):
                continue
            try:
                found = ports(text, words[-1])
            except BenchError:
                continue
            nets = dict(zip(found, (word.lower() for word in words[1:-1])))
            if nets.get("Q") == node and {"D", "CK", "CKB", "R", "RB"} <= set(nets):
                found_flops.append((words, found))
        return found_flops

    # walk back from DIV through single-input stages to the output flop
    drivers, chain, node, flops = [], [], "div", []
    for _ in range(OUT_STAGES):
        stage = [words for words in lines if words[0][0].lower() in "xm" and len(words) > 2 and words[1].lower() == node]
        gates = {words[2].lower() for words in stage}
        if not stage or len(gates) != 1:
            raise BenchError(f"the divider's node {node} is not driven by one stage with one input")
        drivers += stage
        node = gates.pop()
        flops = flop_at(node)
        if flops:
            break
        chain.append(node)
    inner = node
    if len(flops) != 1:
        raise BenchError(f"no single flop with D, CK, CKB, R, RB and Q drives the divider's output stages "
                         f"within {OUT_STAGES} stages of DIV")
    (flop, found), = flops
    names = {"VDD": "vdd", "VSS": "0", "D": "divd", "CK": "divck", "CKB": "divckb", "R": "0", "RB": "vdd",
             "Q": "divq"}
    rename = {"div": "div", inner: "divq", "vdd": "vdd", "vss": "0"}
    rename.update({name: f"divout_{name}" for name in chain})
    copied = [f"xdivff {' '.join(names[port] for port in found)} {flop[-1]}"]
    for words in drivers + [words for words in lines if words[0].lower().startswith("cw_")
                            and words[1].lower() in rename and words[1].lower() not in ("vdd", "vss")]:
        nodes = [rename.get(word.lower(), word) for word in words[1:]]
        copied.append(f"{words[0]}_divout {' '.join(nodes)}")
    if any(word.lower() not in rename for words in drivers for word in words[1:3]):
        raise BenchError("the divider's output driver reaches a node of its own")

    rising = sorted([div_edges[0] - T_REF / 2] + [edge + half for edge in div_edges for half in (0, T_REF / 2)])
    ck, ckb = [(0.0, 0)], [(0.0, vdd)]
    for when in rising:
        ck += [(when - EDGE / 2, 0), (when + EDGE / 2, vdd), (when + OUT_PULSE - EDGE / 2, vdd),
               (when + OUT_PULSE + EDGE / 2, 0)]
        ckb += [(point, vdd - level) for point, level in ck[-4:]]
    data = [(0.0, vdd)]
    for edge in div_edges:
        data += [(edge - T_REF / 4 - EDGE / 2, vdd), (edge - T_REF / 4 + EDGE / 2, 0),
                 (edge + T_REF / 4 - EDGE / 2, 0), (edge + T_REF / 4 + EDGE / 2, vdd)]
    sources = [f"vdivck divck_s 0 {pwl(ck)}", "rdivck divck_s divck 50",
               f"vdivckb divckb_s 0 {pwl(ckb)}", "rdivckb divckb_s divckb 50",
               f"vdivd divd_s 0 {pwl(data)}", "rdivd divd_s divd 50"]
    return "\n".join(sources + copied)


def lock_deck(header, netlist, text, vdd, point, code, ref_edges, div_edges, stop, save, ring=True, start=None,
              step=TSTEP, probes=()):
    band_nets = {f"B{i}": f"band{i}" for i in range(4)}
    modulus = {f"N{i}": f"n{i}" for i in range(5)}
    dt_ports = [port for port in ports(text, "dtc") if re.fullmatch(r"DT\d", port)]
    bits = code_bits(text, code)
    ref = f"vref ref_s 0 {clock(ref_edges, vdd)}\nrref ref_s ref 50\ncw_ref ref 0 4f"
    bias, line = bias_lines(text, ref)
    levels = {"en": 1, "rstb": 0, "acq": 0, "pfden": 0, "preset": 0, "psel": 0, "dsign": 0,
              **{f"n{i}": (16 >> i) & 1 for i in range(5)},
              **{f"band{i}": (point["band"] >> i) & 1 for i in range(4)},
              **{f"dt{i}": (DT_CODE >> i) & 1 for i in range(len(dt_ports))},
              **{f"code{i}": bit for i, bit in enumerate(bits.values())}}
    code_nets = {port: f"code{i}" for i, port in enumerate(bits)}
    hold = "vint"
    kept = " ".join(dict.fromkeys(f"v({node})" for node in ("ref", "refd", "div", "bup", "bdn", "vctrl", "vprop",
                                                            *(("ck",) if ring else ()), hold, line, "vmid", *probes)))
    oscillator = f"""* ---- ring at its band, loaded by the divider (held) and the output buffer
{instance(text, "ring", {**band_nets, "EN": "oscen"})}
{instance(text, "div", {**modulus, "DIV": "divout", **{f"P{i}": f"pos{i}" for i in range(12)}})}
{instance(text, "obuf", {})}
cload clkout 0 50f
cw_ck ck 0 6f
vosc  oscen_s 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rosc  oscen_s oscen 1k
"""
    initial = "\n".join(f".ic v({node})={volts:.6f}" for node, volts in (start or {}).items())
    return f"""* spur bench: detector, pump, filter and ring in lock
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}

* ---- bias and the reference clock
{bias}

* ---- REFD from the DTC, DIV from the divider's output flop and driver, 50 ohm sources with 100 ps edges
{instance(text, "dtc", {port: f"dt{i}" for i, port in enumerate(dt_ports)})}
{divider_output(text, div_edges, vdd)}
cw_refd refd 0 8f
cw_div  div  0 8f

* ---- detectors, pump and filter
{instance(text, "bbpd", {})}
{instance(text, "pfd", {"EN": "pfden"})}
{instance(text, "cp", {**code_nets, "ISC": line})}
{instance(text, "lf", {}, "lf")}
cw_bup   bup   0 4f
cw_bdn   bdn   0 4f
cw_pup   pup   0 4f
cw_pdn   pdn   0 4f
cw_vctrl vctrl 0 6f
cw_vprop vprop 0 6f

{oscillator if ring else ""}
* ---- static controls through 1 kohm
{statics(levels, vdd)}

.ic v(vctrl)={point['volts']:.6f} v({hold})={point['volts']:.6f}
{initial}
.options klu
.tran {step:.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
save {kept}
run
wrdata {save} {kept}
.endc
"""


def edges_of(run, name, vdd, edge="rise"):
    return waves.crossings(run["time"], run[name], vdd / 2, edge)


def decisions(run, vdd, ref_edges):
    """BUP at the middle of each REF cycle, True for up."""
    return np.interp(ref_edges + T_REF / 2, run["time"], run["v(bup)"]) > vdd / 2


def settle_bias(folder, header, netlist, text, vdd, point, code):
    """Slow nodes of a bias block that REF clocks, after BIAS_SETTLE of REF, as initial conditions.

    The switched-capacitor reference draws no current in the DC operating point, so its line
    starts from zero and settles over microseconds. That run holds the bias with its loads (the
    pump at its code and the filter) and ends with REF low, as the lock run begins. The detector
    and the ring are left out, so a step of SETTLE_STEP serves.
    """
    bits = code_bits(text, code)
    ref = FIRST_REF + T_REF * np.arange(int(round(BIAS_SETTLE / T_REF)))
    stop = ref[-1] + T_REF / 2 + EDGE
    bias, line = bias_lines(text, f"vref ref_s 0 {clock(ref, vdd)}\nrref ref_s ref 50\ncw_ref ref 0 4f")
    levels = {"en": 1, "acq": 0, "preset": 0, "psel": 0, "pup": 0, "pdn": 0,
              **{f"code{i}": bit for i, bit in enumerate(bits.values())}}
    # decisions alternate 1 ns after each REF edge, as the detector's do, so the filter and VMID
    # settle at their lock state
    turns = ref + 1e-9
    decided = "\n".join(f"v{name} {name}_s 0 {alternate(turns, vdd, high)}\nr{name} {name}_s {name} 1k"
                         for name, high in (("bup", 0), ("bdn", 1)))
    nodes = [f"xbias.{node}" for node in internal_nodes(text, "bias")] + [line, "vmid"]
    kept = " ".join(f"v({node})" for node in nodes)
    deck = f"""* spur bench: bias settling
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
{bias}
{statics(levels, vdd)}
{decided}
{instance(text, "cp", {**{port: f"code{i}" for i, port in enumerate(bits)}, "ISC": line})}
{instance(text, "lf", {}, "lf")}
.ic v(vctrl)={point['volts']:.6f} v(vint)={point['volts']:.6f}
.options klu
.tran {SETTLE_STEP:.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
save {kept}
run
wrdata settle.txt {kept}
.endc
"""
    sim.run(deck, folder, "settle", minutes=30)
    run = waves.read_wrdata(folder / "settle.txt")
    missing = [node for node in nodes if f"v({node})" not in run]
    if missing:
        raise BenchError(f"the settling run wrote no {', '.join(missing)}")
    time, isc = run["time"], run[f"v({line})"]
    late = [float(np.mean(isc[(time >= stop - span - 2 * T_REF) & (time < stop - span)])) for span in (1e-6, 0)]
    print(f"isc_settle_change_mv = {(late[1] - late[0]) * 1e3:.4f}")
    if abs(late[1] - late[0]) > BIAS_SETTLED:
        raise BenchError(f"the pump line moved {(late[1] - late[0]) * 1e3:.3f} mV over the last microsecond of the settling run")
    return {node: float(run[f"v({node})"][-1]) for node in nodes}


def threshold(folder, header, netlist, text, vdd, point, code):
    """DIV's source offset from REF at which the detector's decision turns from down to up.

    REFD comes through the DTC and DIV through a gate, so their edges differ and the detector's
    threshold is not at zero spacing. These runs leave out the ring, its divider and the output
    buffer, which touch neither input path. One REF cycle gives both paths' delays, and so the
    source offset at which the edges meet at the pins. Two short runs then step DIV across the
    threshold about it, in 32 and 2 ps steps, and the first cycle of each presets the latch. Near
    the threshold the decisions can scatter over a few picoseconds, so the threshold is the middle
    of the span from the first up to the last down, and that span must stay within SKEW.
    """
    ref = np.array([FIRST_REF])
    late = ref + 1e-9
    sim.run(lock_deck(header, netlist, text, vdd, point, code, ref, late, ref[0] + T_REF / 2, "paths.txt", ring=False),
            folder, "paths")
    run = waves.read_wrdata(folder / "paths.txt")
    refd = edges_of(run, "v(refd)", vdd)
    pin = edges_of(run, "v(div)", vdd)
    refd, pin = refd[refd > ref[0]], pin[pin > late[0]]
    if not (len(refd) and len(pin)):
        raise BenchError("no REFD or no DIV edge in the run that times the input paths")
    centre = float((refd[0] - ref[0]) - (pin[0] - late[0]))
    print(f"path_offset_ps = {centre * 1e12:.1f}")

    # The coarse stages only bracket the threshold, so they take a longer largest step. The fine
    # stage takes the lock run's, since the time grid moves the threshold by a picosecond or two.
    stages = [("coarse", 32e-12, 4, COARSE_STEP), ("fine", 2e-12, 8, TSTEP)]
    for name, step, count, largest in stages:
        for attempt in range(3):
            offsets = centre + step * np.arange(-count, count + 1)
            offsets = np.concatenate(([centre - 2 * count * step], offsets))
            ref = FIRST_REF + T_REF * np.arange(len(offsets))
            stop = ref[-1] + T_REF
            sim.run(lock_deck(header, netlist, text, vdd, point, code, ref, ref + offsets, stop, f"{name}.txt",
                              ring=False, step=largest), folder, name)
            up = decisions(waves.read_wrdata(folder / f"{name}.txt"), vdd, ref)[1:]
            offsets = offsets[1:]
            pattern = "".join("U" if bit else "D" for bit in up)
            if not up[0] and up[-1]:
                break
            if name != "coarse" or up[0] != up[-1] or attempt == 2:
                raise BenchError(f"the {name} step across the detector's threshold decided {pattern}, which does not bracket it")
            # all up or all down: the next span lies beyond this one
            centre += (-1 if up[0] else 1) * 2 * count * step
            print(f"coarse_moved_ps = {centre * 1e12:.1f}")
        first_up, last_down = offsets[up].min(), offsets[~up].max()
        span = max(0.0, last_down - first_up) + step
        centre = float((first_up + last_down) / 2)
        print(f"{name}_span_ps = {span * 1e12:.1f}")
    if span > SKEW:
        raise BenchError(f"the decisions scatter over {span * 1e12:.1f} ps about the threshold, more than the {SKEW * 1e12:.0f} ps skew")
    return centre


def change(run, node, start, stop):
    """Change of a node's mean over two REF cycles from the start to the end of a window."""
    means = [float(np.mean(run[f"v({node})"][(run["time"] >= at) & (run["time"] < at + 2 * T_REF)]))
             for at in (start, stop - 2 * T_REF)]
    return means[1] - means[0]


def measure(run, vdd, ref_edges, point):
    """Decisions, ring frequency and spurs over the last CYCLES REF cycles."""
    time = run["time"]
    stop = ref_edges[-1] + T_REF
    start = stop - CYCLES * T_REF
    window = ref_edges[ref_edges >= start - 1e-12]
    up = decisions(run, vdd, window)
    if len(window) != CYCLES or np.any(up[1:] == up[:-1]):
        raise BenchError(f"the decisions do not alternate in the window: {''.join('U' if bit else 'D' for bit in up)}")
    ck = edges_of(run, "v(ck)", vdd)
    f_ring = waves.frequency(ck, start, stop)
    target = sim.corner().ndiv * F_REF
    found = spur.spurs(time, run["v(vctrl)"], run["v(vprop)"], F_REF, target, point["kappa"], point["kappa_p"],
                       CYCLES, stop=stop)
    bound = spur.spurs(time, run["v(vctrl)"], run["v(vprop)"], F_REF, target, point["kappa"], point["kappa_p"],
                       CYCLES, stop=stop, combine="sum")
    return found, bound, f_ring


def main():
    parser = argparse.ArgumentParser(description="reference spur of detector, pump, filter and ring in lock")
    parser.add_argument("--point", help="band,volts,kappa,kappa_p in place of the ring runs (design runs only)")
    parser.add_argument("--offset", type=float, help="detector threshold in ps in place of its runs (design runs only)")
    args = parser.parse_args()

    corner = sim.corner()
    if corner.ndiv != 16:
        raise BenchError(f"the spur row is set at N = 16, not {corner.ndiv}")
    folder = sim.workdir("spur")
    header = sim.header(corner, folder)
    netlist = sim.netlist(folder, ["ring", "div", "dtc", "bbpd", "pfd", "cp", "lf", "bias", "obuf"])
    text = Path(netlist).read_text()
    target = corner.ndiv * F_REF
    vdd = corner.vdd

    # ---- ring gains at the operating point
    if args.point:
        band, volts, kappa, kappa_p = (float(word) for word in args.point.split(","))
        point = dict(band=int(band), volts=volts, kappa=kappa, kappa_p=kappa_p)
    else:
        point = ring_point(folder, header, netlist, text, target)
    print(f"band = {point['band']}\nvctrl_v = {point['volts']:.4f}\nkappa = {point['kappa']:.5f}\nkappa_p = {point['kappa_p']:.6f}")
    print(f"kappa_p_ratio = {point['kappa_p'] / point['kappa']:.5f}")

    # ---- pump code at sigma = 10 ps
    code, current = proportional_code(point["kappa_p"])
    print(f"icp_target_na = {current * 1e9:.3f}")
    print(f"icp_range = {code[0]}\nicp_mantissa = {code[1]}")

    # ---- DIV either side of REFD at the detector, alternately
    if args.offset is None:
        offset = threshold(folder, header, netlist, text, vdd, point, code)
    else:
        offset = args.offset * 1e-12
    print(f"div_threshold_ps = {offset * 1e12:.2f}")
    total = SETTLE + CYCLES
    ref_edges = FIRST_REF + T_REF * np.arange(total)
    side = np.where(np.arange(total) % 2 == 0, SKEW, -SKEW)
    div_edges = ref_edges + offset + side
    stop = ref_edges[-1] + T_REF
    start = settle_bias(folder, header, netlist, text, vdd, point, code)
    sim.run(lock_deck(header, netlist, text, vdd, point, code, ref_edges, div_edges, stop, "lock.txt", start=start),
            folder, "lock", minutes=60, progress=(stop, 60))
    run = waves.read_wrdata(folder / "lock.txt")
    found, bound, f_ring = measure(run, vdd, ref_edges, point)

    # ---- figures
    ctrl, prop = found["ctrl"], found["prop"]
    print(f"f_ring_mhz = {f_ring / 1e6:.3f}")
    print(f"ref_spur_dbc = {found['ref_spur_dbc']:.2f}")
    print(f"half_rate_spur_dbc = {found['half_rate_spur_dbc']:.2f}")
    print(f"ref_spur_sum_dbc = {bound['ref_spur_dbc']:.2f}")
    for half in spur.HALVES:
        name = f"{half // 2}" if half % 2 == 0 else f"{half / 2:g}".replace(".", "p")
        print(f"spur_{name}_dbc = {found['tones'][half]:.2f}")
        print(f"vctrl_{name}_uv = {abs(ctrl[0][half]) * 1e6:.3f}\nvprop_{name}_uv = {abs(prop[0][half]) * 1e6:.3f}")
    print(f"vctrl_ripple_mv = {ctrl[2] * 1e3:.4f}\nvprop_ripple_mv = {prop[2] * 1e3:.4f}")

    # VPROP at the end of up and of down cycles, against I_P R_P of the code at its design current
    ends = np.interp(ref_edges[SETTLE:] + 0.95 * T_REF, run["time"], run["v(vprop)"])
    up = decisions(run, vdd, ref_edges[SETTLE:])
    print(f"vprop_step_mv = {(ends[up].mean() - ends[~up].mean()) / 2 * 1e3:.3f}")
    print(f"vprop_step_design_mv = {I_UNIT * code[1] * 2 ** code[0] * design.R_P * 1e3:.3f}")
    print(f"vctrl_drift_mv_per_us = {ctrl[1] * 1e-3:.4f}\nvprop_drift_mv_per_us = {prop[1] * 1e-3:.4f}")
    print(f"vctrl_mean_v = {float(np.mean(run['v(vctrl)'][run['time'] >= stop - CYCLES * T_REF])):.4f}")
    _, line = bias_lines(text, "")
    for node, name in ((line, "pump_line"), ("vmid", "vmid")):
        print(f"{name}_change_mv = {change(run, node, stop - CYCLES * T_REF, stop) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, waves.WaveformError, spur.SpurError, gain.GainError, bands.BandError,
            BenchError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
