#!/usr/bin/env python3
# ==============================================================================
# div.py                 divider ratios at the ring's top, and power
# ==============================================================================
import argparse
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


def divider_instance(bits, real):
    """The divider on its own supply, its code through 1 kohm, and its loads. bits holds one
    level or one source value for each code bit."""
    lines = ["vdiv   vddd 0 {vdd}", "vload  vddl 0 {vdd}", "xdiv   vddd 0 ck rstb n0 n1 n2 n3 n4 div div"]
    for index, value in enumerate(bits):
        level = value if isinstance(value, str) else "{vdd}" if value else "0"
        lines += [f"vn{index}    n{index}s 0 {level}", f"rn{index}    n{index}s n{index} 1k"]
    return lines + load_lines(real)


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
              "wrdata ratios.txt v(ck) v(div)", ".endc", ".end"]
    return "\n".join(lines), plan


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
    parser = argparse.ArgumentParser(description="Divider ratios at the ring's top frequency, and power.")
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
