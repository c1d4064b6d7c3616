#!/usr/bin/env python3
# ==============================================================================
# spur.py                reference spur of detector, pump, filter and ring
# ==============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import design, gain, sim, spur, waves  # noqa: E402

# ---- loop design values
F_REF       = design.F_REF
T_REF       = design.T_REF
VMID        = 0.85
SIGMA       = design.SIGMA_REF
X_DITHER    = 1.0             # dt/sigma at the centre of the calibration's window
I_UNIT      = design.I_UNIT_NA * 1e-9

# ---- stimulus
EDGE        = 100e-12         # REF and DIV source edges, through 50 ohm
SKEW        = 8e-12           # DIV either side of the detector's threshold, alternately
DT_CODE     = 3
FIRST_REF   = 20e-9
SETTLE      = 10              # REF cycles before the window
CYCLES      = 32              # REF cycles in the window, even
TSTEP       = 25e-12          # largest time step, 50 a cycle at 800 MHz
GAIN_VCTRL  = 0.01            # VCTRL +- this for kappa
GAIN_VPROP  = 0.05            # VPROP +- this about VMID for kappa_P
BIAS_SETTLE = 6e-6            # REF running before the lock run, for a switched-capacitor bias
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

def ring_deck(header, netlist, text, vdd, control):
    band_nets = {f"B{i}": f"band{i}" for i in range(4)}
    modulus = {f"N{i}": f"n{i}" for i in range(5)}
    ref = f"vref refs 0 {clock(FIRST_REF + T_REF * np.arange(12), vdd)}\nrref refs ref 50"
    bias, _ = bias_lines(text, ref)
    levels = {"en": 1, "rstb": 0, **{f"n{i}": (16 >> i) & 1 for i in range(5)}, **{f"band{i}": 0 for i in range(4)}}
    return f"""* spur bench: ring gains
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
{bias}
{statics(levels, vdd)}
vosc    oscen_s 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rosc    oscen_s oscen 1k
* VCTRL from a source, VPROP offset from the bias block's VMID, both through 1 kohm into gates
vtune   vctrl_s 0 dc {VMID}
rtune   vctrl_s vctrl 1k
vpofs   vprop_s vmid dc 0
rpofs   vprop_s vprop 1k
{instance(text, "ring", {**band_nets, "EN": "oscen"})}
{instance(text, "div", {**modulus, "DIV": "divout"})}
{instance(text, "obuf", {})}
cload   clkout 0 50f
.control
{control}
.endc
"""


def ring_frequencies(folder, header, netlist, text, points, name, rises=(3, 11), stop=90e-9):
    """Ring frequency at each (band, VCTRL, VPROP offset) between two rising edges, short runs."""
    vdd = sim.corner().vdd
    first, last = rises
    control = []
    for index, (band, volts, offset) in enumerate(points):
        control += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
        control += [f"alter vtune dc={volts:.6f}", f"alter vpofs dc={offset:.6f}", f"tran 20p {stop:.4e}",
                    f"meas tran first{index} when v(ck)={vdd / 2} rise={first}",
                    f"meas tran last{index} when v(ck)={vdd / 2} rise={last}",
                    f"let point{index} = {last - first}/(last{index} - first{index})", f"print point{index}"]
    log = sim.run(ring_deck(header, netlist, text, vdd, "\n".join(control)), folder, name)
    found = sim.measures(log, [f"point{index}" for index in range(len(points))])
    return [found[f"point{index}"] for index in range(len(points))]


def ring_point(folder, header, netlist, text, target):
    """Band nearest the target at VMID, the VCTRL that gives the target there, kappa and kappa_P.

    The frequency rises with the band code, so the band is found by bisection, in five short runs
    and not sixteen.
    """
    at_mid = {}

    def at(band):
        if band not in at_mid:
            at_mid[band] = ring_frequencies(folder, header, netlist, text, [(band, VMID, 0)], f"band{band:02d}")[0]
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
    low, mid, high = ring_frequencies(folder, header, netlist, text, [(band, VMID + step, 0) for step in (-0.1, 0, 0.1)],
                                      "tune", rises=(20, 36), stop=100e-9)
    if not low < mid < high:
        raise BenchError(f"band {band} does not tune upwards around {VMID} V")
    volts = VMID + (target - mid) * 0.2 / (high - low)
    if not 0.4 <= volts <= 1.3:
        raise BenchError(f"band {band} needs VCTRL = {volts:.3f} V for {target / 1e6:.1f} MHz, outside 0.4 to 1.3 V")

    points = [(band, volts - GAIN_VCTRL, 0), (band, volts + GAIN_VCTRL, 0),
              (band, volts, -GAIN_VPROP), (band, volts, GAIN_VPROP), (band, volts, 0)]
    below, above, slow, fast, centre = ring_frequencies(folder, header, netlist, text, points, "gains",
                                                        rises=(20, 36), stop=100e-9)
    if not (below < above and slow < fast):
        raise BenchError(f"band {band} does not tune upwards on both inputs around {volts:.3f} V")
    kappa = (above - below) / (2 * GAIN_VCTRL * centre)
    kappa_p = (fast - slow) / (2 * GAIN_VPROP * centre)
    volts += (target - centre) / (kappa * centre)
    return dict(band=band, volts=volts, kappa=kappa, kappa_p=kappa_p, f_centre=centre)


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

def gate(name, source, out):
    """Two kit inverters between a 50 ohm source and a detector input, as the divider's output
    stage drives it."""
    return f"""* {name}: 1x then 2x inverter, minimum length, the second drives the detector pair and the PFD
r{name}   {source}_s {source} 50
x{name}1p {name}_b {source} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x{name}1n {name}_b {source} 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
x{name}2p {out} {name}_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x{name}2n {out} {name}_b 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_{name}b {name}_b 0 2f"""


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
    kept = " ".join(dict.fromkeys(f"v({node})" for node in
                                  ("ref", "refd", "div", "bup", "bdn", "vctrl", "vprop", "ck", hold, line, "vmid", *probes)))
    initial = "\n".join(f".ic v({node})={volts:.6f}" for node, volts in (start or {}).items())
    return f"""* spur bench: detector, pump, filter and ring in lock
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}

* ---- bias and the reference clock
{bias}

* ---- REFD from the DTC, DIV from a gate, both sources 50 ohm with 100 ps edges
{instance(text, "dtc", {port: f"dt{i}" for i, port in enumerate(dt_ports)})}
vdiv div_src_s 0 {clock(div_edges, vdd)}
{gate("gdiv", "div_src", "div")}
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

* ---- ring at its band, loaded by the divider (held) and the output buffer
{instance(text, "ring", {**band_nets, "EN": "oscen"})}
{instance(text, "div", {**modulus, "DIV": "divout"})}
{instance(text, "obuf", {})}
cload clkout 0 50f
cw_ck ck 0 6f
vosc  oscen_s 0 {f"pulse(0 {vdd} 1n 100p 100p 1 2)" if ring else 0}
rosc  oscen_s oscen 1k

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
    return {node: float(run[f"v({node})"][-1]) for node in nodes}


def threshold(folder, header, netlist, text, vdd, point, code):
    """DIV's source offset from REF at which the detector's decision turns from down to up.

    REFD comes through the DTC and DIV through a gate, so their edges differ and the detector's
    threshold is not at zero spacing. Three short runs with the ring held off step DIV across it,
    wide, coarse and then fine, and the first cycle of each presets the latch. Near the threshold the
    decisions can scatter over a few picoseconds, so the threshold is the middle of the span from
    the first up to the last down, and that span must stay within SKEW.
    """
    centre = 0.0
    # the wide step covers the DTC's own delay, which moves REFD by hundreds of picoseconds
    for name, step, count in (("wide", 64e-12, 12), ("coarse", 8e-12, 6), ("fine", 1e-12, 10)):
        offsets = centre + step * np.arange(-count, count + 1)
        offsets = np.concatenate(([centre - 2 * count * step], offsets))
        ref = FIRST_REF + T_REF * np.arange(len(offsets))
        stop = ref[-1] + T_REF
        sim.run(lock_deck(header, netlist, text, vdd, point, code, ref, ref + offsets, stop, f"{name}.txt", ring=False),
                folder, name)
        up = decisions(waves.read_wrdata(folder / f"{name}.txt"), vdd, ref)[1:]
        offsets = offsets[1:]
        pattern = "".join("U" if bit else "D" for bit in up)
        if up[0] or not up[-1]:
            raise BenchError(f"the {name} step across the detector's threshold decided {pattern}, which does not bracket it")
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
    except (sim.SimulationError, waves.WaveformError, spur.SpurError, gain.GainError, BenchError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
