#!/usr/bin/env python3
# ==============================================================================
# loop.py              closed loop on transistors at one corner
# ==============================================================================
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import design, gain, sim, waves  # noqa: E402

# ---- run settings
F_REF       = design.F_REF
T_REF       = design.T_REF
SIGMA_REF   = 10e-12          # Gaussian jitter on REF edges, taken as the sigma that the calibration sees
PHASE_STEP  = 1e-9            # divider late by this at the first tracked edge
LOCK_WINDOW = 50e-12
EDGE        = 100e-12         # REF and control edges
TSTEP       = 25e-12          # largest time step, 50 a cycle at 800 MHz
RUN_CYCLES  = 300
PRE_CYCLES  = 6
OSC_START   = 2e-9            # OSCEN rises
RESET_AT    = 40e-9           # divider reset release
FIRST_REF   = 100e-9
RELEASE     = 5e-9            # ACQ falls this long before the first tracked REF edge
PRE_RUNS    = 5
PLACED      = 10e-12          # REF placement of the last short run against the main run's, 1% of the step
LEAD        = 10e-9           # REF runs from this time or the next REF cycle, so the bias block's clock never stops
MIN_SETTLED = 50              # settled cycles for the correlation
MIN_ERRORS  = 20              # settled cycles for the detector error, as many as the lock rows ask
SEED        = 20261221
SUBSTITUTED = ("ss", "ff")   # corners where the two-run substitute stands in
SUB_CYCLES  = 420             # the behavioural settling run is cheap, and ss settles in about 290 cycles

# ---- pump currents, bias and pump alone
PUMP_SETTLE = 1.5e-6          # for the switched-capacitor line from the bias block's start
PUMP_RUN    = 1.2e-6          # one code under alternating decisions, from the settled bias block
PUMP_PAIRS  = 10              # up and down cycles averaged at the end of the run
PUMP_TSTEP  = 50e-12


# ==============================================================================
# Operating point: levels, band, VCTRL and the logic's kappa
# ==============================================================================

def levels(folder, header, netlist):
    """VLO, VMID and VHI of the bias block at this corner."""
    deck = f"""* preset levels
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
vref    ref_s 0 0
rref    ref_s ref 50
xbias   vdd 0 en ref iref isc vmid vlo vhi bias
.control
op
let level_low = v(vlo)
let level_mid = v(vmid)
let level_high = v(vhi)
print level_low level_mid level_high
.endc
"""
    found = sim.measures(sim.run(deck, folder, "levels"), ["level_low", "level_mid", "level_high"])
    low, mid, high = (found[f"level_{name}"] for name in ("low", "mid", "high"))
    if not low < mid < high:
        raise sim.SimulationError(f"preset levels {low:.4f}, {mid:.4f}, {high:.4f} V do not rise")
    return low, mid, high


def ring_frequencies(folder, header, netlist, points, name, rises=(3, 11), stop=90e-9):
    """Frequency of the ring at each (band, volts) between two rising edges, from short runs with the
    bias block as IB source.

    The first ten or so cycles run about 2% fast while the ring's bias settles, so the figures that set
    VCTRL and kappa are taken later than the band search's.
    """
    vdd = sim.corner().vdd
    first, last = rises
    control = []
    for index, (band, volts) in enumerate(points):
        control += [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
        control += [f"alter vtune dc={volts:.6f}", f"tran 20p {stop:.4e}",
                    f"meas tran first{index} when v(ck)={vdd / 2} rise={first}",
                    f"meas tran last{index} when v(ck)={vdd / 2} rise={last}",
                    f"let point{index} = {last - first}/(last{index} - first{index})", f"print point{index}"]
    lines = "\n".join(control)
    deck = f"""* ring frequency points
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 pulse(0 {{vdd}} 1n 100p 100p 1 2)
ren     en_s en 1k
vref    ref_s 0 pulse(0 {{vdd}} 5n {EDGE:.4g} {EDGE:.4g} {T_REF / 2 - EDGE:.4g} {T_REF:.4g})
rref    ref_s ref 50
xbias   vdd 0 vdd ref iref isc vmid vlo vhi bias
vtune   vtune_s 0 dc 0.85
rtune   vtune_s vctrl 1k
* VPROP rests at VMID through the filter's R_P, as it does with no proportional current
vrelease release_s 0 dc 0
rpreset release_s preset 1k
rpsel   release_s psel 1k
xlf     vctrl vint vprop 0 vmid vlo vhi preset psel lf
vb0     b0_s 0 dc 0
rb0     b0_s b0 1k
vb1     b1_s 0 dc 0
rb1     b1_s b1 1k
vb2     b2_s 0 dc 0
rb2     b2_s b2 1k
vb3     b3_s 0 dc 0
rb3     b3_s b3 1k
xring   vdd 0 vctrl vprop iref b0 b1 b2 b3 en ck ring
xobuf   vdd 0 ck clkout obuf
cload   clkout 0 50f
* the divider's clock input, about 5 fF
cdiv    ck 0 5f
.control
{lines}
.endc
"""
    log = sim.run(deck, folder, name)
    found = sim.measures(log, [f"point{index}" for index in range(len(points))])
    return [found[f"point{index}"] for index in range(len(points))]


def band_search(folder, header, netlist, mid, target):
    """The band nearest the target at VMID: a binary search for the highest band at or below it, then
    the nearer of that band and the next, as the logic's five windows find it."""
    found = {}

    def at(band):
        if band not in found:
            found[band] = ring_frequencies(folder, header, netlist, [(band, mid)], f"band{band:02d}")[0]
            print(f"f_b{band:02d}_mid_mhz = {found[band] / 1e6:.3f}")
        return found[band]

    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle) <= target:
            low = middle
        else:
            high = middle - 1
    if low == 15 or at(low) > target:
        return low
    if at(low + 1) <= at(low):
        raise sim.SimulationError(f"band {low + 1} is not faster than band {low} at VMID")
    return min((low, low + 1), key=lambda band: abs(at(band) - target))


def operating_point(folder, header, netlist, target):
    """(band, VCTRL, kappa at VCTRL, the logic's kappa chord) at the target frequency.

    The band is the one whose frequency at VMID is nearest the target, found as the logic's band search
    finds it. Short runs of the ring alone are enough here, because the voltage is trimmed later on the
    whole deck.
    """
    low, mid, high = levels(folder, header, netlist)
    print(f"vlo_v = {low:.4f}\nvmid_v = {mid:.4f}\nvhi_v = {high:.4f}")
    band = band_search(folder, header, netlist, mid, target)

    # the logic's gain windows, VCTRL preset to VLO, VMID and VHI
    f_low, f_mid, f_high = ring_frequencies(folder, header, netlist, [(band, volts) for volts in (low, mid, high)],
                                            "chord", rises=(20, 36), stop=100e-9)
    chord = gain.kappa_chord(f_low, f_mid, f_high)
    print(f"f_vlo_mhz = {f_low / 1e6:.3f}\nf_vmid_mhz = {f_mid / 1e6:.3f}\nf_vhi_mhz = {f_high / 1e6:.3f}")
    volts = mid + (target - f_mid) * (high - low) / (f_high - f_low)
    if not 0.4 <= volts <= 1.3:
        raise sim.SimulationError(f"band {band} needs VCTRL = {volts:.3f} V for {target / 1e6:.1f} MHz, outside 0.4 to 1.3 V")

    # kappa at the operating point, which steers the trim on the whole deck
    below, above = ring_frequencies(folder, header, netlist, [(band, volts - 0.01), (band, volts + 0.01)],
                                    "slope", rises=(20, 36), stop=100e-9)
    if not below < above:
        raise sim.SimulationError(f"band {band} does not tune upwards around {volts:.3f} V")
    slope = (above - below) / 0.02
    kappa = slope / target
    volts += (target - (above + below) / 2) / slope
    return band, volts, kappa, chord


# ==============================================================================
# Calibration: DT step and pump code as the logic settles them
# ==============================================================================

def bits_of(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def code_bits(code):
    """C0..C8 of a pump code (range, mantissa): the mantissa on C0..C5, the range on C6..C8."""
    rng, mantissa = code
    return bits_of(mantissa, 6) + bits_of(rng, 3)


def choose_dt(dt_true, dt_code, sigma):
    """The DT that the calibration moves to from x = dt_true/sigma measured at dt_code: the step whose
    x is nearest 1 inside X_MIN to X_MAX, the lower on a tie, with the steps in proportion to DT + 1
    as the table takes them.
    """
    best = None
    for code in design.DT_CODES:
        x = dt_true / sigma * (code + 1) / (dt_code + 1)
        if design.X_MIN <= x <= design.X_MAX and (best is None or abs(x - 1) < abs(best[1] - 1)):
            best = (code, x)
    if best is None:
        raise sim.SimulationError(f"no DT step brings x inside {design.X_MIN} to {design.X_MAX} "
                                  f"from dt = {dt_true * 1e12:.3f} ps at DT = {dt_code}")
    return best[0]


def calibrated_current(dt_true, dt_code, kappa_meas, sigma=SIGMA_REF):
    """(I_P target, sigma in table units, x) as the calibration sets them.

    The calibration reads x = dt_true/sigma from the correlation but divides the table dt by it,
    so the sigma it infers carries the DTC's corner factor, while the dither's exp(x^2/2) takes the
    true x. kappa_P is taken as KP_RATIO times the logic's kappa chord.
    """
    x = dt_true / sigma
    sigma_table = gain.table_dt(dt_code) / x
    return gain.pump_target(sigma_table, x, kappa_meas), sigma_table, x


def nominal_current(code):
    return gain.code_current(code)


def pump_currents(folder, header, netlist, code, volts, state):
    """Proportional and integral currents (up, down) of one code under alternating decisions, bias
    block and pump alone, and their drift in percent between the last two groups of cycles.

    VPROP is held at the bias block's own VMID through a 0 V source, VINT and VCTRL at volts, and REF
    clocks the switched-capacitor reference from the bias block's settled state. The code is held from
    the start, because the pump's range and mantissa lines take microseconds to follow a change, and
    BUP and BDN alternate every REF cycle as in lock. Each current is the charge of a whole cycle over
    T_REF, averaged over the last PUMP_PAIRS pairs.
    """
    cycles = int(PUMP_RUN // T_REF)
    edges = LEAD + T_REF * np.arange(cycles + 1)
    stop = edges[-1]
    up, down = [(0.0, "{vdd}")], [(0.0, 0)]
    for index, edge in enumerate(edges[1:]):
        high = index % 2 == 1
        up += [(edge - EDGE, up[-1][1]), (edge, "{vdd}" if high else 0)]
        down += [(edge - EDGE, down[-1][1]), (edge, 0 if high else "{vdd}")]
    sources = [f"vc{bit} c{bit}_s 0 {level(value)}\nrc{bit} c{bit}_s c{bit} 1k" for bit, value in enumerate(code_bits(code))]
    sources += [f"vbup bup_s 0 {pwl(up)}", "rbup bup_s bup 1k", f"vbdn bdn_s 0 {pwl(down)}", "rbdn bdn_s bdn 1k"]
    deck = f"""* proportional and integral pump currents of code {code}
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
vref    ref_s 0 {pwl(clock_points(LEAD + T_REF * np.arange(cycles + 2), T_REF / 2, "{vdd}"))}
rref    ref_s ref 50
xbias   vdd 0 en ref iref isc vmid vlo vhi bias
.ic {" ".join(f"v({node})={value:.6f}" for node, value in sorted(state.items()))}
xcp     vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc vctrl vint vprop cp
cw_isc  isc 0 10f
vpup    pup_s 0 0
rpup    pup_s pup 1k
vpdn    pdn_s 0 0
rpdn    pdn_s pdn 1k
vacq    acq_s 0 0
racq    acq_s acq 1k
{chr(10).join(sources)}
* currents into the held nodes are the currents that the pump drives into them
vhprop  vprop vmid 0
vhint   vint 0 {volts:.6f}
vhctrl  vctrl 0 {volts:.6f}
.options klu
.tran {PUMP_TSTEP:.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
save i(vhprop) i(vhint)
run
wrdata pump.txt i(vhprop) i(vhint)
.endc
"""
    sim.run(deck, folder, "pump")
    run = waves.read_wrdata(folder / "pump.txt")
    time = run["time"]
    currents = {}
    for path, name in (("prop", "i(vhprop)"), ("integral", "i(vhint)")):
        charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (run[name][1:] + run[name][:-1]) / 2)])
        per_cycle = np.diff(np.interp(edges, time, charge)) / T_REF
        if len(per_cycle) < 4 * PUMP_PAIRS:
            raise waves.WaveformError(f"the pump run holds {len(per_cycle)} cycles, fewer than {4 * PUMP_PAIRS}")
        # cycle 0 is up, and pairs are counted back from the end
        pairs = per_cycle[:len(per_cycle) - len(per_cycle) % 2].reshape(-1, 2)
        last, before = pairs[-PUMP_PAIRS:], pairs[-2 * PUMP_PAIRS:-PUMP_PAIRS]
        currents[path] = (float(last[:, 0].mean()), float(-last[:, 1].mean()))
        if path == "prop":
            drift = 100 * (np.mean(np.abs(last)) / np.mean(np.abs(before)) - 1)
    return currents, drift


def pump_code(folder, header, netlist, target, volts, state):
    """(code, currents) of the code whose nominal proportional current is nearest the target as a
    ratio, as the calibration's table picks it, and that code's measured currents.

    The logic knows only the nominal unit current. The switched-capacitor line makes the true unit
    follow C_SC*V_SC, which is what cancels the DTC's R*C in the loop gain, so the code is never
    corrected by a measured current.
    """
    best = gain.nearest_code(target)
    found, drift = pump_currents(folder, header, netlist, best, volts, state)
    up, down = found["prop"]
    print(f"pump_{best[0]}_{best[1]}_na = {(up + down) / 2 * 1e9:.2f}\npump_{best[0]}_{best[1]}_drift_pct = {drift:.3g}")
    if not (up > 0 and down > 0):
        raise sim.SimulationError(f"code {best} gives {up * 1e9:.4g} nA up and {down * 1e9:.4g} nA down on VPROP")
    return best, found


# ==============================================================================
# The closed-loop deck
# ==============================================================================

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def clock_points(rising, high, vdd):
    points = [(0.0, 0)]
    for edge in rising:
        points += [(edge, 0), (edge + EDGE, vdd), (edge + high, vdd), (edge + high + EDGE, 0)]
    return [(t, v if v == 0 else "{vdd}") for t, v in points]


def level(bit):
    return "{vdd}" if bit else "0"


def lead_edges(first):
    """REF edges before the first tracked one, back to LEAD."""
    count = int((first - LEAD) // T_REF)
    return first - T_REF * np.arange(count, 0, -1)


def tracked(ref, refd, edges):
    """The REF and REFD edges from the first of the given edges on, paired."""
    ref = ref[ref >= edges[0] - T_REF / 4]
    if len(ref) == 0:
        raise waves.WaveformError("no REF edge at or after the first tracked edge")
    refd = refd[refd >= ref[0]]
    count = min(len(ref), len(refd))
    return ref[:count], refd[:count]


def bias_state(folder, header, netlist, volts):
    """Node voltages of the bias block just before a REF edge, once its switched-capacitor line has settled.

    The bias block runs with the pump as its load and REF from its 50 ohm source for PUMP_SETTLE. Only
    the bias block's own nodes are kept (no device's inner node), and the whole deck starts from them.
    """
    edges = LEAD + T_REF * np.arange(int((PUMP_SETTLE - LEAD) // T_REF))
    capture = edges[-1] - 1e-9
    deck = f"""* bias block settled
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
vref    ref_s 0 {pwl(clock_points(edges, T_REF / 2, "{vdd}"))}
rref    ref_s ref 50
xbias   vdd 0 en ref iref isc vmid vlo vhi bias
xcp     vdd 0 0 0 bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc vctrl vint vprop cp
vacq    acq_s 0 {{vdd}}
racq    acq_s acq 1k
{chr(10).join(f"vc{bit} c{bit}_s 0 {level(value)}{chr(10)}rc{bit} c{bit}_s c{bit} 1k" for bit, value in enumerate(code_bits((0, design.MANTISSAS[0]))))}
vbup    bup_s 0 {{vdd}}
rbup    bup_s bup 1k
vbdn    bdn_s 0 0
rbdn    bdn_s bdn 1k
vhprop  vprop vmid 0
vhint   vint 0 {volts:.6f}
vhctrl  vctrl 0 {volts:.6f}
cw_isc  isc 0 10f
.options klu
.tran {PUMP_TSTEP:.3e} {capture + 2e-9:.6e} {capture - 2e-9:.6e}
.control
set wr_singlescale
set wr_vecnames
save all
run
wrdata state.txt all
.endc
"""
    sim.run(deck, folder, "state")
    lines = [line.split() for line in (folder / "state.txt").read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise waves.WaveformError("the bias block's state run wrote no waveform")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise waves.WaveformError(f"unreadable number in the bias block's state ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise waves.WaveformError("the bias block's state has rows that do not match its header")
    time = data[:, names.index("time")]
    state = {}
    for column, name in enumerate(names):
        if name.startswith("xbias.") and name.count(".") == 1 and "#" not in name:
            state[name] = float(np.interp(capture, time, data[:, column]))
    if not state:
        raise waves.WaveformError("the bias block's state holds no node of the bias block")
    print(f"bias_state_nodes = {len(state)}")
    for name in ("xbias.vsc", "isc"):
        if name in names:
            print(f"state_{name.replace('.', '_')}_v = {np.interp(capture, time, data[:, names.index(name)]):.5f}")
    return state


def deck(header, netlist, settings, ref_edges, stop, save):
    """The whole deck. settings holds band, volts, ndiv, dt_code, code and release, the time at which
    ACQ falls and tracking starts (None keeps ACQ high, so the tracking paths stay idle)."""
    vdd = "{vdd}"
    static = {**{f"b{i}": bit for i, bit in enumerate(bits_of(settings["band"], 4))},
              **{f"n{i}": bit for i, bit in enumerate(bits_of(settings["ndiv"], 5))},
              **{f"dt{i}": bit for i, bit in enumerate(bits_of(settings["dt_code"], 5))},
              **{f"c{i}": bit for i, bit in enumerate(code_bits(settings["code"]))},
              "pfden": 0, "preset": 0, "psel": 0}
    controls = "\n".join(f"v{name} {name}_s 0 {level(bit)}\nr{name} {name}_s {name} 1k" for name, bit in static.items())
    release = settings.get("release")
    acq = "{vdd}" if release is None else pwl([(0.0, vdd), (release, vdd), (release + EDGE, 0)])
    lead = lead_edges(ref_edges[0])
    edges = np.concatenate([lead, ref_edges])
    dsign = [(0.0, 0)]
    for index, edge in enumerate(edges):
        value = "{vdd}" if (index - len(lead)) % 2 == 0 else 0
        dsign += [(edge + 2e-9, dsign[-1][1]), (edge + 2e-9 + EDGE, value)]
    start = " ".join(f"v(xpll.{node})={value:.6f}" for node, value in sorted(settings["state"].items()))
    return f"""* leajit closed loop
.include {header}
.include {netlist}
.include {ROOT / 'analog' / 'pll.sp'}

* ---- supply and top level
vsupply vdd 0 {vdd}
xpll vdd 0 ref en oscen rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 dt0 dt1 dt2 dt3 dt4 dsign
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 acq pfden preset psel clkout pll
cload clkout 0 50f

* ---- reference and dither through real source impedances
vref   ref_s 0 {pwl(clock_points(edges, T_REF / 2, vdd))}
rref   ref_s ref 50
vdsign dsign_s 0 {pwl(dsign)}
rdsign dsign_s dsign 1k

* ---- logic levels held through 1 kohm
ven    en_s 0 {vdd}
ren    en_s en 1k
vosc   oscen_s 0 pwl(0 0 {OSC_START:.4e} 0 {OSC_START + EDGE:.4e} {vdd})
rosc   oscen_s oscen 1k
vrstb  rstb_s 0 pwl(0 0 {RESET_AT:.4e} 0 {RESET_AT + EDGE:.4e} {vdd})
rrstb  rstb_s rstb 1k
* ACQ holds the tracking paths idle, with VPROP at VMID, until the hand-over
vacq   acq_s 0 {acq}
racq   acq_s acq 1k
{controls}

.ic v(xpll.vctrl)={settings['volts']:.6f} v(xpll.vint)={settings['volts']:.6f}
* the bias block's own nodes start where its switched-capacitor line had settled
.ic {start}
* KLU solves this deck about a fifth faster than the default sparse solver
.options klu
.tran {TSTEP:.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
* only the written vectors are kept, because every node over 400 cycles would take gigabytes
save v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(dsign) v(xpll.vctrl) v(xpll.vprop) v(xpll.ck) vsupply#branch
run
wrdata {save} v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(dsign) v(xpll.vctrl) v(xpll.vprop) v(xpll.ck) i(vsupply)
rusage all
.endc
"""


def run_time(log):
    """(accepted time steps, seconds of transient analysis) that ngspice reported."""
    found = sim.measures(log.replace("Accepted timepoints", "accepted_timepoints")
                         .replace("Transient analysis time", "transient_analysis_time"),
                         ["accepted_timepoints", "transient_analysis_time"])
    return found["accepted_timepoints"], found["transient_analysis_time"]


def edges_of(waves_read, name, vdd, edge="rise"):
    return waves.crossings(waves_read["time"], waves_read[name], vdd / 2, edge)


# ==============================================================================
# Measurements
# ==============================================================================

def dither(run, ref, refd, vdd):
    """DSIGN level at each REFD edge (read just before its REF edge) and the step dt it gives.

    The first REFD edge follows 100 ns of one DSIGN level and comes about 20 ps late, so the first
    edge of each sign is left out of dt.
    """
    dsign = np.interp(ref - 1e-9, run["time"], run["v(dsign)"]) > vdd / 2
    return dsign, waves.dither_step((refd - ref)[2:], dsign[2:])


def measure(run, ref_edges, vdd, settings):
    time = run["time"]
    refd = edges_of(run, "v(xpll.refd)", vdd)
    divided = edges_of(run, "v(xpll.div)", vdd)
    ref = edges_of(run, "v(ref)", vdd)
    ref, refd = tracked(ref, refd, ref_edges)
    count = len(ref)
    if count < 20:
        raise waves.WaveformError(f"only {count} reference edges reached the detector")

    dsign, dt = dither(run, ref, refd, vdd)
    errors = waves.phase_errors(refd, divided, np.where(dsign, dt, -dt))

    locked = waves.locked_cycles(errors, LOCK_WINDOW)
    settle = waves.settling_time(ref - ref[0], errors, LOCK_WINDOW)

    # decisions read at the falling REF edge of the same cycle, paired with the dither of that edge
    decision = np.where(np.interp(ref + T_REF / 2, time, run["v(xpll.bup)"]) > vdd / 2, 1, -1)
    advance = np.where(dsign, -1, 1)
    settled = (ref - ref[0]) >= (settle if math.isfinite(settle) else np.inf)
    sigma = mean_pd = rms_pd = math.nan
    if settled.sum() >= MIN_SETTLED:
        sigma = waves.sigma_from_correlation(waves.correlation(decision[settled], advance[settled]), dt)
    if settled.sum() >= MIN_ERRORS:
        mean_pd, rms_pd = waves.detector_error(ref - ref[0], errors, settle, MIN_ERRORS)

    window = time >= time[-1] - 2e-6
    power = waves.average_power(time[window], -run["i(vsupply)"][window], vdd)
    ck = edges_of(run, "v(xpll.ck)", vdd)
    return dict(locked_cycles=locked, settle_us=settle * 1e6, sigma_est_ps=sigma * 1e12, sigma_ref_ps=SIGMA_REF * 1e12,
                rms_pd_ps=rms_pd * 1e12, mean_pd_ps=mean_pd * 1e12, pd_cycles=int(settled.sum()), dt_ps=dt * 1e12, power_mw=power * 1e3,
                start_error_ps=errors[0] * 1e12, final_error_ps=float(np.mean(errors[-20:]) * 1e12), f_out_mhz=waves.frequency(ck, time[-1] - 2e-6) / 1e6,
                cycles=count), errors, ref


def views(folder, models):
    """The blocks' netlist with the named blocks taken from their behavioural views."""
    if not models:
        return sim.netlist(folder)
    unknown = [name for name in models if name not in sim.BLOCKS]
    if unknown:
        raise sim.SimulationError(f"no block {', '.join(unknown)}")
    path = Path(folder) / "cells_views.spice"
    parts = [(ROOT / ("model/behavioural" if block in models else "analog") / f"{block}.sp").read_text() for block in sim.BLOCKS]
    path.write_text("\n".join(parts))
    return path


def free_frequency(run, vdd, settings):
    """CK frequency over the short run after the divider starts."""
    ck = edges_of(run, "v(xpll.ck)", vdd)
    return waves.frequency(ck, RESET_AT + 20e-9)


def need_plotting():
    """Go on under the project's environment (build/venv) when this Python has no matplotlib.

    signoff calls python3 from PATH, and the plot comes after the long run, so a missing package
    must be found here and not 40 minutes later.
    """
    try:
        import matplotlib  # noqa: F401
        return
    except ImportError:
        pass
    venv = ROOT / "build" / "venv"
    if (venv / "bin" / "python3").exists() and Path(sys.prefix).resolve() != venv.resolve():
        sys.stdout.flush()
        os.execv(venv / "bin" / "python3", [str(venv / "bin" / "python3"), str(Path(__file__).resolve()), *sys.argv[1:]])
    raise sim.SimulationError("no matplotlib for the lock plot: run make setup, which installs it in build/venv")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the lock transient PNG here")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--timing", action="store_true", help="time the short run's steps and stop")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor deck at ss and ff too (or LEAJIT_WHOLE_DECK=1)")
    parser.add_argument("--point", help="band,volts,kappa,chord to use in place of the ring sweep (design runs only)")
    parser.add_argument("--model", default="", help="blocks to take from model/behavioural, with commas")
    args = parser.parse_args()

    need_plotting()
    started = time.monotonic()

    corner = sim.corner()
    folder = sim.workdir("loop")
    header = sim.header(corner, folder)
    netlist = views(folder, [name for name in args.model.split(",") if name])
    target = corner.ndiv * F_REF

    if args.point:
        band, volts, kappa, chord = (float(word) for word in args.point.split(","))
        band = int(band)
    else:
        band, volts, kappa, chord = operating_point(folder, header, netlist, target)
    print(f"band = {band}\nvctrl_ring_v = {volts:.4f}\nkappa = {kappa:.4f}\nkappa_chord = {chord:.4f}")

    # switched-capacitor line settled, to start every whole-deck run from
    state = bias_state(folder, header, netlist, volts)

    # short runs with tracking idle: trim VCTRL on the whole deck, settle DT as the calibration would and
    # find the divider's edges. Each run after the first places REF as the main run will, because the
    # REF edges move the time steps, and with them the ring's phase by picoseconds over 100 ns.
    edges = FIRST_REF + T_REF * np.arange(PRE_CYCLES)
    dt_code = int(round(SIGMA_REF / (design.U_TABLE_PS * 1e-12))) - 1
    settings = dict(band=band, volts=volts, ndiv=corner.ndiv, dt_code=dt_code, code=(0, design.MANTISSAS[0]),
                    release=None, state=state)
    for attempt in range(PRE_RUNS):
        log = sim.run(deck(header, netlist, settings, edges, edges[-1] + T_REF, "pre.txt"), folder, "pre", minutes=30)
        pre = waves.read_wrdata(folder / "pre.txt")
        found = free_frequency(pre, corner.vdd, settings)
        divided = edges_of(pre, "v(xpll.div)", corner.vdd)
        ref, refd = tracked(edges_of(pre, "v(ref)", corner.vdd), edges_of(pre, "v(xpll.refd)", corner.vdd), edges)
        if len(divided) < 4 or len(refd) < 4:
            raise waves.WaveformError("the divider or the reference path gave too few edges in the short run")
        delay = float(np.median(refd - ref))
        anchor = divided[divided > edges[0]][0]
        # the edges given are where REF starts to rise, half an edge before its crossing
        first = anchor - PHASE_STEP - delay - EDGE / 2
        # the coarse estimate picks DT, and later estimates move it only when x leaves the window
        _, dt_true = dither(pre, ref, refd, corner.vdd)
        dt_code = settings["dt_code"]
        if attempt == 0 or not design.X_MIN <= dt_true / SIGMA_REF <= design.X_MAX:
            dt_code = choose_dt(dt_true, dt_code, SIGMA_REF)
        print(f"pre_{attempt}_vctrl_v = {settings['volts']:.6f}\npre_{attempt}_f_mhz = {found / 1e6:.6f}\n"
              f"pre_{attempt}_ref_ns = {edges[0] * 1e9:.4f}\npre_{attempt}_dt_code = {settings['dt_code']}\n"
              f"pre_{attempt}_dt_ps = {dt_true * 1e12:.3f}")
        trimmed = abs(found / target - 1) < 2e-5
        if trimmed and abs(edges[0] - first) < PLACED and dt_code == settings["dt_code"]:
            break
        if attempt == PRE_RUNS - 1:
            raise sim.SimulationError(f"the short runs left CK at {found / 1e6:.4f} MHz, REF {(first - edges[0]) * 1e12:.1f} ps "
                                      f"from its place and DT moving to {dt_code}")
        if not trimmed:
            # the divider's edge moves with the frequency from the ring's start at OSCEN
            change = (target - found) / found
            settings["volts"] += change / kappa
            first -= change * (anchor - OSC_START)
        settings["dt_code"] = dt_code
        edges = first + T_REF * np.arange(PRE_CYCLES)
    print(f"pre_placement_ps = {(first - edges[0]) * 1e12:.2f}")
    steps, seconds = run_time(log)
    per_cycle = steps / (PRE_CYCLES + edges[0] / T_REF)
    print(f"pre_steps = {steps:.0f}\nseconds_per_1000_steps = {1000 * seconds / steps:.4g}\nsteps_per_ref_cycle = {per_cycle:.0f}")
    print(f"projected_run_minutes = {seconds / steps * per_cycle * args.cycles / 60:.4g}")
    if args.timing:
        return 0

    # pump code as the calibration sets it, from the table dt and the true dt of this corner
    current, sigma_table, x = calibrated_current(dt_true, dt_code, chord)
    code, measured = pump_code(folder, header, netlist, current, settings["volts"], state)
    settings["code"] = code
    print(f"dt_code = {dt_code}\ndt_table_ps = {design.U_TABLE_PS * (dt_code + 1):.3f}\ndt_true_ps = {dt_true * 1e12:.3f}\nx = {x:.4f}")
    print(f"sigma_table_ps = {sigma_table * 1e12:.3f}\nip_target_na = {current * 1e9:.3f}")
    print(f"icp_range = {code[0]}\nicp_mantissa = {code[1]}\nip_nominal_na = {nominal_current(code) * 1e9:.3f}")
    print(f"ip_up_na = {measured['prop'][0] * 1e9:.3f}\nip_dn_na = {measured['prop'][1] * 1e9:.3f}")
    print(f"ii_up_na = {measured['integral'][0] * 1e9:.3f}\nii_dn_na = {measured['integral'][1] * 1e9:.3f}")

    # at ss and ff the specification's two-run substitute stands in for the whole deck
    if corner.name in SUBSTITUTED and not (args.whole or os.environ.get("LEAJIT_WHOLE_DECK") == "1"):
        import substitute
        print(f"run = two-run substitute (behavioural ring and divider fitted at {corner.name}, then ten cycles on transistors)")
        substitute.run(folder, header, netlist, settings, SUB_CYCLES)
        print(f"bench_minutes = {(time.monotonic() - started) / 60:.3g}")
        return 0

    # main run: REFD leads the divider by the phase step at the first tracked edge
    print("run = whole transistor deck")
    print(f"ref_jitter_seed = {SEED + corner.seed}\nref_jitter_ps = {SIGMA_REF * 1e12:.3g}")
    print(f"prep_minutes = {(time.monotonic() - started) / 60:.3g}")
    rng = np.random.default_rng(SEED + corner.seed)
    ref_edges = first + T_REF * np.arange(args.cycles) + rng.normal(0, SIGMA_REF, args.cycles)
    settings["release"] = first - RELEASE
    stop = ref_edges[-1] + T_REF
    log = sim.run(deck(header, netlist, settings, ref_edges, stop, "loop.txt"), folder, "loop", minutes=120,
                  progress=(stop, 60))
    steps, seconds = run_time(log)
    print(f"run_steps = {steps:.0f}\nrun_minutes = {seconds / 60:.4g}")
    run = waves.read_wrdata(folder / "loop.txt")
    figures, errors, ref = measure(run, ref_edges, corner.vdd, settings)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(run, errors, ref, figures, corner, args.plot or folder / "lock_transient.png")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.3g}")
    return 0


def plot(run, errors, ref, figures, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot((ref - ref[0]) * 1e6, errors * 1e12, ".", markersize=2)
    top.axhline(LOCK_WINDOW * 1e12, color="gray", lw=0.5)
    top.axhline(-LOCK_WINDOW * 1e12, color="gray", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Closed loop on transistors, {corner.name}, N = {corner.ndiv}")
    bottom.plot((run["time"] - ref[0]) * 1e6, run["v(xpll.vctrl)"], lw=0.7)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time from first tracked edge (us)")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, waves.WaveformError, gain.GainError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
