#!/usr/bin/env python3
# ==============================================================================
# div.py                 divider ratios, position code and power
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import sim, waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODULI = list(range(8, 17))
DETECTORS = {"bbpd": "xbbpd  vddl 0 refd div bup bdn bbpd",
             "pfd":  "xpfd   vddl 0 refd div pfden pup pdn pfd"}

# ---- stimulus ------------------------------------------------------------------
RING_BAND     = 15           # fastest band
RING_VCTRL    = 1.3          # top of the usable control range (V)
RING_SETTLE   = 15e-9        # ring start-up before RSTB is first released (s)
RESET_HOLD    = 4e-9         # RSTB low between moduli, the next code set as it falls (s)
PULSE_SETTLE  = 8            # pulse clock cycles before RSTB is released
PULSE_MHZ     = {"ss": 1500, "tt": 3000, "ff": 3000}
PULSE_EDGE    = 50e-12       # pulse clock edges (placeholder ring, or --clock)
POWER_MHZ     = 800
POWER_EDGE    = 100e-12
POWER_PERIODS = 2            # DIV periods averaged for power
PERIODS       = 2            # DIV periods counted for every modulus, after its first edge
STEPS         = 40           # time steps a CK cycle, for counting; the frequency comes from many cycles

# ---- position code -----------------------------------------------------------------
POSITION_BITS = 12
STATES        = 2 * POSITION_BITS
ROUTE_LOAD    = "8f"         # each P line's route to the logic, as DIV's at the top level
LOW, HIGH     = 0.3, 0.7     # fractions of VDD below and above which a line reads as a level
READ_STEPS    = 21           # sample instants across a CK edge
READ_SPAN     = 100e-12      # sample instants from -READ_SPAN to +READ_SPAN about the edge
READ_SPACING  = 1e-9         # least time between samples, so the sample flop settles
READ_EDGE     = 100e-12
READ_START    = 5            # CK cycles from RSTB rising to the first sampled edge
FLOP          = "sky130_fd_sc_hd__dfxtp_1"


def placeholder(block):
    lines = (ROOT / "analog" / f"{block}.sp").read_text().splitlines()
    return bool(lines) and "placeholder" in lines[0].lower()


def netlist(folder):
    """The cells' netlist, with the real detectors where they have been written."""
    blocks = ["ring", "div", "bias", "lf", "obuf"] + [name for name in DETECTORS if not placeholder(name)]
    return sim.netlist(folder, blocks)


def detectors(path):
    """The detectors whose real subcircuit is in the netlist (signoff's holds only the bench's cells)."""
    text = Path(path).read_text().lower()
    return [name for name in DETECTORS if not placeholder(name) and f".subckt {name} " in text]


def header_lines(corner, folder):
    return [f".include {sim.header(corner, folder)}", f".include {netlist(folder)}", ".option method=trap klu"]


def divider_instance(bits, real, flops=False):
    """The divider on its own supply, its code through 1 kohm, and its loads. bits holds one
    level or one source value for each code bit. Each P line carries its route and the logic's
    input flop: a copy of the kit flop's D stage, or with flops the kit flop itself, clocked by rdck."""
    position = " ".join(f"p{index}" for index in range(POSITION_BITS))
    lines = ["vdiv   vddd 0 {vdd}", "vload  vddl 0 {vdd}", f"xdiv   vddd 0 ck rstb n0 n1 n2 n3 n4 {position} div div"]
    for index, value in enumerate(bits):
        level = value if isinstance(value, str) else "{vdd}" if value else "0"
        lines += [f"vn{index}    n{index}s 0 {level}", f"rn{index}    n{index}s n{index} 1k"]
    for index in range(POSITION_BITS):
        lines.append(f"cw_p{index}  p{index} 0 {ROUTE_LOAD}")
        if flops:
            lines += [f"xrd{index}   rdck p{index} 0 0 vddl vddl rd{index} {FLOP}", f"cw_rd{index} rd{index} 0 2f"]
        else:
            lines += flop_input(f"pin{index}", f"p{index}")
    return lines + load_lines(real)


def flop_input(name, node):
    """The D stage of the kit flop (0.42 um nfet_01v8 and pfet_01v8_hvt) standing in for its input."""
    return [f"x{name}n {name}o {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"x{name}p {name}o {node} vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"]


def kit_flop(folder):
    """The kit's own netlist of the sample flop, taken from the PDK into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.exists():
        raise sim.SimulationError(f"no standard-cell netlist at {library}")
    match = re.search(rf"(?ims)^\.subckt\s+{FLOP}\s.*?^\.ends\b", library.read_text())
    if not match:
        raise sim.SimulationError(f"{library} has no subcircuit {FLOP}")
    path = Path(folder) / f"{FLOP}.spice"
    path.write_text(match[0] + "\n")
    return path


def load_lines(real):
    """bbpd and pfd inputs on DIV, and the output buffer into 50 fF on CK."""
    lines = ["vrefd  refds 0 0", "rrefd  refds refd 1k", "vpfden pfdens 0 0", "rpfden pfdens pfden 1k"]
    for name in DETECTORS:
        if name in real:
            lines.append(DETECTORS[name])
        else:
            lines += inverter(f"l{name}", "div", 1.0, 2.0)
    lines += ["xobuf  vddl 0 ck clkout obuf", "cout   clkout 0 50f"]
    return lines


def inverter(name, node, wn, wp):
    """A kit inverter standing in for a next stage's input."""
    return [f"x{name}n {name}o {node} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"ad={wn * 0.29:.4g} as={wn * 0.29:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}",
            f"x{name}p {name}o {node} vddl vddl sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={wp * 0.29:.4g} as={wp * 0.29:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}"]


def ring_clock():
    """The ring at its fastest band and the top of its control range, biased by the bias block.

    EN rises at 1 ns: a noiseless transient would otherwise stay at the ring's balanced operating point.
    VPROP sits at the bias block's VMID through the loop filter's R_P and C_P, and the filter's
    integral part follows the VCTRL source on its own resistor.
    """
    band = [(RING_BAND >> bit) & 1 for bit in range(4)]
    lines = ["vring  vddr 0 {vdd}",
             "vbias  vddb 0 {vdd}",
             "rben   vddb ben 1k",
             "vref   refs 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)", "rref   refs ref 50",
             "xbias  vddb 0 ben ref iref isc vmid vlo vhi bias",
             "vlfoff lfoffs 0 0", "rlfoff lfoffs lfoff 1k", "rhold  vctrls lfctrl 1k",
             "xlf    lfctrl lfctrl vprop 0 vmid vlo vhi lfoff lfoff lf",
             f"vctl   vctrls 0 {RING_VCTRL}", "rctl   vctrls vctrl 1k",
             "ven    ens 0 pwl(0 0 1n 0 1.1n {vdd})", "ren    ens en 1k",
             "xring  vddr 0 vctrl vprop iref b0 b1 b2 b3 en ck ring"]
    for bit, value in enumerate(band):
        level = "{vdd}" if value else "0"
        lines += [f"vb{bit}    b{bit}s 0 {level}", f"rb{bit}    b{bit}s b{bit} 1k"]
    return lines


def pulse_clock(mhz, edge):
    period = 1e-6 / mhz
    high = period / 2 - edge
    return [f"vck    cks 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})",
            "rck    cks ck 50"]


def reset_lines(release):
    return [f"vrst   rstbs 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {{vdd}})", "rrst   rstbs rstb 1k"]


def bits_of(modulus):
    return [(modulus >> bit) & 1 for bit in range(5)]


# ---- counting --------------------------------------------------------------------

def count_periods(clock_edges, divider_edges):
    """CK rising edges in each interval between successive DIV rising edges."""
    clock_edges = np.asarray(clock_edges)
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(divider_edges[:-1], divider_edges[1:])]


def worst(counts, modulus):
    """The first count farthest from the modulus (the modulus itself when all agree)."""
    if not counts:
        raise waves.WaveformError("no DIV period to count")
    return max(counts, key=lambda count: abs(count - modulus))


def widths(time, value, level, start):
    """Shortest high and low times of a waveform after start."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    high = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    low = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return min(high, default=np.nan), min(low, default=np.nan)


def measure_ratio(source, modulus, vdd, release, end=None):
    """Periods of one modulus between its release and the end of its window (by default the
    waveform's). source is a waveform file or its columns."""
    data = source if isinstance(source, dict) else waves.read_wrdata(source)
    time, clock, divider = data["time"], data["v(ck)"], data["v(div)"]
    end = time[-1] if end is None else end
    level = vdd / 2
    clock_edges = waves.crossings(time, clock, level, "rise")
    if np.count_nonzero((clock_edges > release - 2e-9) & (clock_edges < release)) < 2:
        raise waves.WaveformError(f"N = {modulus}: CK was not running before RSTB rose")
    inside = (time > release) & (time <= end)
    frequency = waves.frequency(clock_edges, start=release, stop=end)
    before = divider[(time > release - 1e-9) & (time < release)]
    stuck = len(before) == 0 or before.max() > 0.2 * vdd
    divider_edges = waves.crossings(time, divider, level, "rise")
    divider_edges = divider_edges[(divider_edges > release) & (divider_edges <= end)]
    window = clock_edges[clock_edges <= end]
    counts = count_periods(window, divider_edges)
    if len(counts) < PERIODS:
        # with too few DIV edges the rest of the window counts as one more period
        last = divider_edges[-1] if len(divider_edges) else release
        counts.append(int(np.count_nonzero(window > last)))
    high, low = widths(time[inside], divider[inside], level, release)
    return dict(counts=counts, frequency=frequency, stuck=stuck, high=high, low=low)


# ---- position code ------------------------------------------------------------------

def johnson_bits(state):
    """P0..P11 of a state: state k <= 12 has the k lowest bits set, state 12 + j the j lowest clear."""
    state %= STATES
    if state <= POSITION_BITS:
        return [1] * state + [0] * (POSITION_BITS - state)
    return [0] * (state - POSITION_BITS) + [1] * (STATES - state)


def johnson_state(bits):
    """The state of a word P0..P11 (bit 0 first), or None for a word that is no state or holds
    a line between levels (None)."""
    if len(bits) != POSITION_BITS or any(bit not in (0, 1) for bit in bits):
        return None
    ones = sum(bits)
    if list(bits) == johnson_bits(ones):
        return ones
    if list(bits) == johnson_bits(STATES - ones):
        return STATES - ones
    return None


def level(volts, vdd):
    """1 above HIGH, 0 below LOW, None between."""
    return 1 if volts > HIGH * vdd else 0 if volts < LOW * vdd else None


def word_at(data, names, when, vdd):
    return [level(float(np.interp(when, data["time"], data[f"v({name})"])), vdd) for name in names]


def step(count):
    """(bit, direction) of the one change that enters state count: +1 rising, -1 falling."""
    state = count % STATES
    if 1 <= state <= POSITION_BITS:
        return state - 1, 1
    return (state - POSITION_BITS - 1) % POSITION_BITS, -1


def changes(data, names, vdd, start, stop):
    """(time, bit, direction) of every mid-swing crossing of the P lines in (start, stop]."""
    found = []
    for bit, name in enumerate(names):
        for direction, edge in ((1, "rise"), (-1, "fall")):
            times = waves.crossings(data["time"], data[f"v({name})"], vdd / 2, edge)
            found += [(when, bit, direction) for when in times[(times > start) & (times <= stop)]]
    return sorted(found)


def origin(data, clock_edges, release, vdd):
    """Index of the CK edge at which the counter leaves state 0: the last edge before P0 first rises."""
    rises = waves.crossings(data["time"], data["v(p0)"], vdd / 2, "rise")
    rises = rises[rises > release]
    if not len(rises):
        raise waves.WaveformError("P0 never rose after RSTB: the position counter did not start")
    index = int(np.searchsorted(clock_edges, rises[0])) - 1
    if index < 0 or clock_edges[index] < release:
        raise waves.WaveformError("P0 rose before the first CK edge after RSTB")
    return index


def count_at(clock_edges, first, when):
    """CK count at an instant, 1 from the edge that leaves state 0 (index first)."""
    return int(np.searchsorted(clock_edges, when, side="right")) - first


def check_sequence(data, clock_edges, first, hold_from, end, vdd):
    """Errors of the P lines against the Johnson sequence, and the CK cycles checked.

    From hold_from to the edge at index first every line stays low. After it, each CK cycle
    holds exactly the one change that the count gives, and the word at the next edge is that
    count's state."""
    names = [f"p{bit}" for bit in range(POSITION_BITS)]
    errors = len(changes(data, names, vdd, hold_from, clock_edges[first]))
    errors += johnson_state(word_at(data, names, clock_edges[first], vdd)) != 0
    cycles = 0
    for count in range(1, len(clock_edges) - first):
        start, stop = clock_edges[first + count - 1], clock_edges[first + count]
        if stop > end:
            break
        seen = [(bit, direction) for _, bit, direction in changes(data, names, vdd, start, stop)]
        errors += seen != [step(count)] or johnson_state(word_at(data, names, stop, vdd)) != count % STATES
        cycles += 1
    return errors, cycles


def offsets(clock_edges, first, divider_edges, modulus):
    """C0 of each DIV rising edge: the k-th edge falls at CK count N*k + C0."""
    return [count_at(clock_edges, first, edge) - modulus * (index + 1) for index, edge in enumerate(divider_edges)]


def sample_plan(period, release):
    """(CK edge index, offset) of each sample: READ_STEPS offsets across +-READ_SPAN, each at
    its own edge. The edges are at least READ_SPACING apart, and the gaps alternate between two
    whole numbers of cycles, so that the samples meet the changes of different bits."""
    gap = max(1, math.ceil(READ_SPACING / period - 1e-9))
    edge = round(release / period) + READ_START
    plan = []
    for index, shift in enumerate(np.linspace(-READ_SPAN, READ_SPAN, READ_STEPS)):
        plan.append((edge, shift))
        edge += gap + index % 2
    return gap, plan


def read_errors(reads):
    """Reads off by more than one CK cycle from the count at their instant, or no state."""
    bad = 0
    for state, count in reads:
        distance = None if state is None else min((state - count) % STATES, (count - state) % STATES)
        bad += distance is None or distance > 1
    return bad


# ---- runs ------------------------------------------------------------------------

def probe_deck(corner, folder, real):
    """The ring alone with the divider held in reset, to find its frequency."""
    period = 1e-6 / 3000
    lines = [f"* ring frequency for the divider bench at {corner.name}"]
    lines += header_lines(corner, folder)
    lines += ring_clock() + divider_instance(bits_of(16), real) + reset_lines(2 * RING_SETTLE)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {period / STEPS:.4g} {RING_SETTLE:.6g} 0 {period / STEPS:.4g}",
              "wrdata probe.txt v(ck) v(div)", ".endc", ".end"]
    return "\n".join(lines)


def ring_frequency(path, vdd):
    data = waves.read_wrdata(path)
    edges = waves.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    return waves.frequency(edges, start=RING_SETTLE / 2)


def schedule(moduli, period, settle):
    """(modulus, release, end) of each modulus in one run: RSTB rises at release, and the window
    holds the first DIV edge and PERIODS periods. RSTB falls again for RESET_HOLD before the next."""
    found, release = [], settle
    for modulus in moduli:
        end = release + ((PERIODS + 1) * modulus + 8) * period
        found.append((modulus, release, end))
        release = end + RESET_HOLD
    return found


def ratio_deck(corner, folder, moduli, mhz, use_ring, real):
    """Every modulus in one run from one start of the clock, each from its own reset. The code
    changes while RSTB is low, 1 ns after it falls."""
    if use_ring:
        clock, settle = ring_clock(), RING_SETTLE
    else:
        clock, settle = pulse_clock(mhz, PULSE_EDGE), PULSE_SETTLE * 1e-6 / mhz
    period = 1e-6 / mhz
    plan = schedule(moduli, period, settle)
    stop = plan[-1][2]
    edge = 100e-12
    reset = [(0.0, 0)]
    for _, release, end in plan:
        reset += [(release, 0), (release + edge, 1), (end, 1), (end + edge, 0)]
    bits = []
    for bit in range(5):
        points = [(0.0, bits_of(plan[0][0])[bit])]
        for (_, _, end), (following, _, _) in zip(plan, plan[1:]):
            points += [(end + 1e-9, points[-1][1]), (end + 1e-9 + edge, bits_of(following)[bit])]
        bits.append(levels(points))
    lines = [f"* divider ratios N = {', '.join(str(modulus) for modulus in moduli)} at {corner.name}"]
    lines += header_lines(corner, folder)
    lines += clock + divider_instance(bits, real)
    lines += [f"vrst   rstbs 0 {levels(reset)}", "rrst   rstbs rstb 1k"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}",
              f"wrdata ratios.txt v(ck) v(div) {position_vectors()}", ".endc", ".end"]
    return "\n".join(lines), plan


def position_vectors():
    return " ".join(f"v(p{bit})" for bit in range(POSITION_BITS))


def read_deck(corner, folder, real, mhz):
    """The divider from a 50 ohm clock at the ring's top frequency, its P lines sampled by the
    kit flop once for each planned instant. The clock's mid-swing crossings fall at
    m*period + READ_EDGE/2 at the source."""
    period = 1e-6 / mhz
    release = PULSE_SETTLE * period
    gap, plan = sample_plan(period, release)
    points = [(0.0, 0)]
    for edge, shift in plan:
        when = edge * period + READ_EDGE / 2 + shift
        points += [(when - READ_EDGE / 2, 0), (when + READ_EDGE / 2, 1),
                   (when + gap * period / 2 - READ_EDGE / 2, 1), (when + gap * period / 2 + READ_EDGE / 2, 0)]
    stop = points[-1][0] + gap * period / 2
    reads = " ".join(f"v(rd{bit})" for bit in range(POSITION_BITS))
    lines = [f"* divider position read across CK edges at {mhz:.0f} MHz at {corner.name}"]
    lines += header_lines(corner, folder) + [f".include {kit_flop(folder)}"]
    lines += pulse_clock(mhz, READ_EDGE) + divider_instance(bits_of(16), real, flops=True) + reset_lines(release)
    lines += [f"vrdck  rdcks 0 {levels(points)}", "rrdck  rdcks rdck 50"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}",
              f"wrdata reads.txt v(ck) v(rdck) {position_vectors()} {reads}", ".endc", ".end"]
    return "\n".join(lines), release, gap * period


def measure_reads(path, vdd, release, spacing):
    """(offset from the nearest CK edge, count, state read) of each sample: the count at the
    sample flop's clock crossing, and the state from its outputs just before the next sample
    (spacing after the last)."""
    data = waves.read_wrdata(path)
    clock_edges = waves.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    first = origin(data, clock_edges, release, vdd)
    samples = waves.crossings(data["time"], data["v(rdck)"], vdd / 2, "rise")
    if len(samples) != READ_STEPS:
        raise waves.WaveformError(f"{len(samples)} sample clock edges in the read run, not {READ_STEPS}")
    names = [f"rd{bit}" for bit in range(POSITION_BITS)]
    found = []
    for index, when in enumerate(samples):
        nearest = clock_edges[np.argmin(np.abs(clock_edges - when))]
        held = (samples[index + 1] if index + 1 < len(samples) else when + spacing) - READ_EDGE
        if held > data["time"][-1]:
            raise waves.WaveformError("the read run ends before the last sample settles")
        found.append((when - nearest, count_at(clock_edges, first, when), johnson_state(word_at(data, names, held, vdd))))
    shifts = [shift for shift, _, _ in found]
    if min(shifts) > -0.5 * READ_SPAN or max(shifts) < 0.5 * READ_SPAN:
        raise waves.WaveformError(f"the samples fell {min(shifts) * 1e12:.0f} to {max(shifts) * 1e12:.0f} ps "
                                  "from the CK edges, not across them")
    return found


def levels(points):
    """PWL source text through (time, logic level) points."""
    return "pwl(" + " ".join(f"{when:.6g} {'{vdd}' if value else 0}" for when, value in points) + ")"


def power_deck(corner, folder, real):
    period = 1e-6 / POWER_MHZ
    settle = PULSE_SETTLE * period
    stop = settle + ((POWER_PERIODS + 1) * 16 + 8) * period
    lines = [f"* divider power at N = 16 and {POWER_MHZ} MHz at {corner.name}"]
    lines += header_lines(corner, folder)
    lines += pulse_clock(POWER_MHZ, POWER_EDGE) + divider_instance(bits_of(16), real) + reset_lines(settle)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}",
              "wrdata power.txt v(ck) v(div) i(vdiv)", ".endc", ".end"]
    return "\n".join(lines), settle


def measure_power(path, vdd, release):
    data = waves.read_wrdata(path)
    time, divider = data["time"], data["v(div)"]
    edges = waves.crossings(time, divider, vdd / 2, "rise")
    edges = edges[edges > release]
    if len(edges) < POWER_PERIODS + 1:
        raise waves.WaveformError(f"only {len(edges)} DIV edges in the power run")
    start, stop = edges[0], edges[POWER_PERIODS]
    window = (time >= start) & (time <= stop)
    # the source's current flows into its positive node, the divider's draw is its negative
    return waves.average_power(time[window], -data["i(vdiv)"][window], vdd)


def main():
    parser = argparse.ArgumentParser(description="Divider ratios and position code at the ring's top frequency, and power.")
    parser.add_argument("--clock", type=float, help="drive CK from a pulse source at this frequency (MHz)")
    parser.add_argument("--moduli", help="comma-separated moduli (default 8 to 16)")
    parser.add_argument("--power", action="store_true", help="also run the power run, which no row reads")
    options = parser.parse_args()

    corner = sim.corner()
    folder = sim.workdir("div")
    moduli = [int(word) for word in options.moduli.split(",")] if options.moduli else MODULI
    use_ring = options.clock is None and not placeholder("ring")
    mhz = options.clock or PULSE_MHZ.get(corner.name, 3000)
    real = detectors(netlist(folder))
    if use_ring:
        sim.run(probe_deck(corner, folder, real), folder, "probe")
        mhz = ring_frequency(folder / "probe.txt", corner.vdd) / 1e6
    print(f"clock: {'ring band 15 at VCTRL = 1.3 V' if use_ring else 'pulse source'} at {mhz:.0f} MHz, "
          f"corner {corner.name} {corner.vdd} V {corner.temp} C")
    print(f"DIV load: {', '.join(real) or 'no detector'} as written, "
          f"{', '.join(name for name in DETECTORS if name not in real) or 'none'} as kit inverters; "
          f"CK load: the output buffer into 50 fF")

    errors, frequencies, highs, lows, figures = 0, [], [], [], {}
    deck, plan = ratio_deck(corner, folder, moduli, mhz, use_ring, real)
    sim.run(deck, folder, "ratios")
    data = waves.read_wrdata(folder / "ratios.txt")
    for modulus, release, end in plan:
        result = measure_ratio(data, modulus, corner.vdd, release, end)
        counts = result["counts"]
        bad = result["stuck"] or any(count != modulus for count in counts)
        errors += bad
        frequencies.append(result["frequency"])
        highs.append(result["high"])
        lows.append(result["low"])
        figures[f"ratio_{modulus:02d}"] = worst(counts, modulus)
        print(f"N = {modulus:2d}: periods {counts}{' (DIV was high in reset)' if result['stuck'] else ''}")

    print(f"ratio_errors = {errors}")
    print(f"f_ck_mhz = {min(frequencies) / 1e6:.1f}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"div_high_min_ps = {np.nanmin(highs) * 1e12:.1f}")
    print(f"div_low_min_ps = {np.nanmin(lows) * 1e12:.1f}")

    # position code through every modulus and reset of the ratio run
    vdd = corner.vdd
    clock_edges = waves.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    hold_from = (RING_SETTLE if use_ring else PULSE_SETTLE * 1e-6 / mhz) / 2
    sequence_errors, cycles, found, firsts, margins = 0, 0, [], [], []
    for modulus, release, end in plan:
        first = origin(data, clock_edges, release, vdd)
        errors_here, checked = check_sequence(data, clock_edges, first, hold_from, end, vdd)
        sequence_errors += errors_here
        cycles += checked
        divider_edges = waves.crossings(data["time"], data["v(div)"], vdd / 2, "rise")
        divider_edges = divider_edges[(divider_edges > release) & (divider_edges <= end)]
        if not len(divider_edges):
            raise waves.WaveformError(f"N = {modulus}: no DIV edge to place against the position count")
        offset = offsets(clock_edges, first, divider_edges, modulus)
        found += offset
        firsts += [value + modulus for value in offset]
        margins += [np.min(np.abs(clock_edges - edge)) for edge in divider_edges]
        print(f"N = {modulus:2d}: position offsets {offset}, {checked} CK cycles, {errors_here} sequence errors")
        hold_from = end + RESET_HOLD / 2
    if cycles < 48:
        raise waves.WaveformError(f"only {cycles} CK cycles of the position sequence were checked")
    print(f"pos_sequence_errors = {sequence_errors}")
    print(f"pos_cycles = {cycles}")
    print(f"pos_offset_min = {min(found)}")
    print(f"pos_offset_max = {max(found)}")
    print(f"pos_first_min = {min(firsts)}")
    print(f"pos_first_max = {max(firsts)}")
    print(f"pos_div_margin_ps = {min(margins) * 1e12:.1f}")

    # position read across CK edges by the kit flop
    deck, release, spacing = read_deck(corner, folder, real, mhz)
    sim.run(deck, folder, "reads")
    reads = measure_reads(folder / "reads.txt", vdd, release, spacing)
    print("offset from CK edge (ps)   count   state read")
    for shift, count, state in reads:
        print(f"{shift * 1e12:10.1f} {count:14d} {'none' if state is None else state:>12}")
    print(f"pos_read_errors = {read_errors([(state, count) for _, count, state in reads])}")

    if options.power:
        deck, release = power_deck(corner, folder, real)
        sim.run(deck, folder, "power")
        power = measure_power(folder / "power.txt", corner.vdd, release)
        print(f"div_power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
