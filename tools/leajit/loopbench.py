# ==============================================================================
# loopbench.py           closed-loop decks and their lock judging
# ==============================================================================
import math
from pathlib import Path

import numpy as np

from . import design, gain, sim, waves

ROOT = Path(__file__).resolve().parents[2]

# ---- reference, edges and time step
F_REF       = design.F_REF
T_REF       = design.T_REF
SIGMA_REF   = 10e-12          # Gaussian jitter on REF edges, taken as the sigma that the calibration sees
LOCK_WINDOW = 50e-12
EDGE        = 100e-12         # REF and control edges
TSTEP       = 25e-12          # largest time step, 50 a cycle at 800 MHz
SEED        = 20261221

# ---- start of every loop deck
OSC_START   = 2e-9            # OSCEN rises
RESET_AT    = 20e-9           # divider reset release
FIRST_REF   = 40e-9           # first tracked REF edge of a short run, one DIV cycle after the reset
PRE_CYCLES  = 5               # REF cycles of a short run, two dither edges of each sign after the first
RELEASE     = 5e-9            # ACQ falls this long before the first tracked REF edge
LEAD        = 10e-9           # REF runs from this time or the next REF cycle, so the bias block's clock never stops
NEIGHBOURS  = 2               # bands tried beyond the first when the target lies outside its window

# ---- bias block settled with the pump as its load
PUMP_SETTLE = 1.5e-6          # for the switched-capacitor line from the bias block's start
PUMP_TSTEP  = 50e-12

# ---- ten transistor cycles judged
JUDGED      = 10
HOLD        = (0.3, 0.7)      # part of a REF cycle over which a decision's correction is read, ending before
                              # the release of a locked start
PROP_LEAST  = 1e-3            # least VPROP move from VMID that counts as a decision's


class JudgeError(waves.WaveformError):
    pass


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


def operating_point(folder, header, netlist, target, tangent=True):
    """(band, VCTRL, kappa at VCTRL, the logic's kappa) at the target frequency.

    The band is the one whose frequency at VMID is nearest the target, found as the logic's band search
    finds it. Short runs of the ring alone are enough here, because the voltage is trimmed later on the
    whole deck. The logic's kappa is the slope at the target of the parabola through the three
    windows' frequencies, divided by the target. Without tangent, VCTRL and kappa come from the
    windows' chord, for a caller that fits the ring about that VCTRL itself.
    """
    low, mid, high = levels(folder, header, netlist)
    print(f"vlo_v = {low:.4f}\nvmid_v = {mid:.4f}\nvhi_v = {high:.4f}")
    band = band_search(folder, header, netlist, mid, target)

    # the logic's gain windows, VCTRL preset to VLO, VMID and VHI, and the neighbouring band measured
    # again when the target lies outside the window
    for attempt in range(NEIGHBOURS + 1):
        f_low, f_mid, f_high = ring_frequencies(folder, header, netlist, [(band, volts) for volts in (low, mid, high)],
                                                f"windows{band:02d}", rises=(20, 36), stop=100e-9)
        print(f"band_{band}_f_vlo_mhz = {f_low / 1e6:.3f}\nband_{band}_f_vmid_mhz = {f_mid / 1e6:.3f}\n"
              f"band_{band}_f_vhi_mhz = {f_high / 1e6:.3f}")
        logic = gain.kappa_fit(f_low, f_mid, f_high, target)
        if logic is not None:
            break
        neighbour = band + 1 if target > f_high else band - 1
        if attempt == NEIGHBOURS or not 0 <= neighbour <= 15:
            raise sim.SimulationError(f"band {band} does not reach {target / 1e6:.1f} MHz between VLO and VHI "
                                      f"({f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz), nor do its neighbours")
        band = neighbour
    volts = mid + (target - f_mid) * (high - low) / (f_high - f_low)
    if not 0.4 <= volts <= 1.3:
        raise sim.SimulationError(f"band {band} needs VCTRL = {volts:.3f} V for {target / 1e6:.1f} MHz, outside 0.4 to 1.3 V")

    if not tangent:
        return band, volts, (f_high - f_low) / ((high - low) * target), logic

    # kappa at the operating point, which steers the trim on the whole deck
    below, above = ring_frequencies(folder, header, netlist, [(band, volts - 0.01), (band, volts + 0.01)],
                                    "slope", rises=(20, 36), stop=100e-9)
    if not below < above:
        raise sim.SimulationError(f"band {band} does not tune upwards around {volts:.3f} V")
    slope = (above - below) / 0.02
    kappa = slope / target
    volts += (target - (above + below) / 2) / slope
    return band, volts, kappa, logic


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
    true x. kappa_P is taken as KP_RATIO times the logic's kappa.
    """
    x = dt_true / sigma
    sigma_table = gain.table_dt(dt_code) / x
    return gain.pump_target(sigma_table, x, kappa_meas), sigma_table, x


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
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 acq pfden preset psel clkout p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 pll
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
save v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(xpll.bdn) v(dsign) v(xpll.vctrl) v(xpll.vint) v(xpll.vprop) v(xpll.vmid) v(xpll.ck) vsupply#branch
run
wrdata {save} v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(xpll.bdn) v(dsign) v(xpll.vctrl) v(xpll.vint) v(xpll.vprop) v(xpll.vmid) v(xpll.ck) i(vsupply)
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


def dither(run, ref, refd, vdd):
    """DSIGN level at each REFD edge (read just before its REF edge) and the step dt it gives.

    The first REFD edge follows 100 ns of one DSIGN level and comes about 20 ps late, so the first
    edge of each sign is left out of dt.
    """
    dsign = np.interp(ref - 1e-9, run["time"], run["v(dsign)"]) > vdd / 2
    return dsign, waves.dither_step((refd - ref)[2:], dsign[2:])


# ==============================================================================
# Ten transistor cycles: count and sign of each correction
# ==============================================================================

def count_errors(ref, divided, ck, ndiv, period):
    """Reference cycles without exactly one divider edge, and divider cycles without N CK edges.

    Each reference edge owns the divider edges within half a period of it.
    """
    ref, divided, ck = (waves.finite(values, what) for values, what in
                        ((ref, "the reference edges"), (divided, "the divider edges"), (ck, "the CK edges")))
    if isinstance(ndiv, bool) or not isinstance(ndiv, (int, np.integer)) or ndiv < 1:
        raise JudgeError(f"the modulus must be a whole number, not {ndiv!r}")
    if not (math.isfinite(period) and period > 0):
        raise JudgeError(f"the reference period must be positive, not {period!r}")
    if len(ref) < 2:
        raise JudgeError("at least two reference edges are needed for a count")
    errors = 0
    for edge in ref:
        errors += abs(int(np.sum((divided >= edge - period / 2) & (divided < edge + period / 2))) - 1)
    inside = divided[(divided >= ref[0] - period / 2) & (divided < ref[-1] + period / 2)]
    for start, stop in zip(inside[:-1], inside[1:]):
        errors += int(np.sum((ck >= start) & (ck < stop)) != ndiv)
    return errors


def decisions_of(values):
    """Decisions as +1 (up) or -1 (down); anything else is refused."""
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isin(values, (-1, 1))):
        raise JudgeError("every decision must be +1 or -1")
    return values.astype(int)


def window_periods(ck, starts, span):
    """Mean CK period over each window [start, start + span], from the first to the last rising edge in it."""
    ck, starts = waves.finite(ck, "the CK edges"), waves.finite(starts, "the window starts")
    periods = []
    for start in starts:
        inside = ck[(ck >= start) & (ck <= start + span)]
        if len(inside) < 3:
            raise JudgeError(f"only {len(inside)} CK edges in the window at {start * 1e9:.3f} ns")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return np.array(periods)


def period_errors(periods, decisions, before):
    """Changes of decision whose change of the ring's period has the wrong sign, as (errors, judged).

    periods holds the mean CK period while each decision is held, led by the period of the cycle
    before the first. before is the decision held then: +1, -1, or 0 where tracking was idle. An up
    decision must shorten the period against a down or idle one, and a down one lengthen it. Where
    a decision repeats, only the integral path moves the period, by far less than the numerical
    error of an edge, so it is judged by its VINT move alone.
    """
    decisions = decisions_of(decisions)
    periods = waves.finite(periods, "the periods")
    if before not in (-1, 0, 1):
        raise JudgeError(f"the decision before the first must be -1, 0 or +1, not {before!r}")
    if periods.shape != (len(decisions) + 1,):
        raise JudgeError("one period is needed for each decision and one for the cycle before")
    held = np.concatenate([[before], decisions])
    change = np.diff(held)
    judged = change != 0
    wrong = judged & (np.sign(np.diff(periods)) != -np.sign(change))
    return int(wrong.sum()), int(judged.sum())


def prop_errors(offsets, decisions, least=PROP_LEAST):
    """Decisions whose VPROP, held about VMID, is not at least least volts off it in their own direction."""
    decisions = decisions_of(decisions)
    offsets = waves.finite(offsets, "the VPROP offsets")
    if offsets.shape != decisions.shape:
        raise JudgeError("one VPROP offset is needed for each decision")
    if not least > 0:
        raise JudgeError(f"the least VPROP move must be positive, not {least!r}")
    return int(np.sum((np.sign(offsets) != decisions) | (np.abs(offsets) < least)))


def move_errors(moves, expected, least):
    """Moves of a control voltage whose sign is not that of the expected move, as (errors, judged).

    Expected moves smaller than least in size are not judged.
    """
    moves, expected = waves.finite(moves, "the moves"), waves.finite(expected, "the expected moves")
    if moves.shape != expected.shape or moves.ndim != 1:
        raise JudgeError("one expected move is needed for each move")
    judged = np.abs(expected) >= least
    return int(np.sum(judged & (np.sign(moves) != np.sign(expected)))), int(judged.sum())


def judge_cycles(run, ref, refd, vdd, ndiv, before=None):
    """Count and sign errors of the cycles that start at the given REF edges.

    run holds time, the saved vectors of the deck (REFD's edges come separately), ref and refd one
    edge more than the cycles judged. before is the decision held before the first cycle, or None
    to read it from BUP half a cycle before the first REF edge; 0 means that the pump was idle until
    RELEASE before the first edge.
    """
    axis = run["time"]
    ref, refd = waves.finite(ref, "the REF edges"), waves.finite(refd, "the REFD edges")
    if len(ref) < 3 or ref.shape != refd.shape:
        raise JudgeError("one REFD edge is needed for each REF edge, and at least three of each")
    cycles = len(ref) - 1
    divided = edges_of(run, "v(xpll.div)", vdd)
    ck = edges_of(run, "v(xpll.ck)", vdd)
    counted = count_errors(refd, divided, ck, ndiv, T_REF)

    # decisions at the falling REF edge, which the pump holds for the rest of the cycle
    bup = run["v(xpll.bup)"]
    decisions = np.where(np.interp(ref[:cycles] + T_REF / 2, axis, bup) > vdd / 2, 1, -1)
    early, late = HOLD
    span = (late - early) * T_REF
    starts = ref[:cycles] + early * T_REF
    if before is None:
        before = 1 if np.interp(ref[0] - T_REF / 2, axis, bup) > vdd / 2 else -1
    periods = window_periods(ck, np.concatenate([[starts[0] - T_REF], starts]), span)
    period_wrong, period_judged = period_errors(periods, decisions, before)

    # VPROP about VMID while each decision is held
    offsets = []
    for start in starts:
        inside = (axis >= start) & (axis <= start + span)
        if inside.sum() < 3:
            raise JudgeError(f"too few time points in the hold window at {start * 1e9:.3f} ns")
        offsets.append(float(np.mean(run["v(xpll.vprop)"][inside] - run["v(xpll.vmid)"][inside])))
    offsets = np.array(offsets)
    prop_wrong = prop_errors(offsets, decisions)

    # VINT from one decision read to the next, against the time that BUP and BDN steered it
    reads = ref + T_REF / 2
    vint = np.interp(reads, axis, run["v(xpll.vint)"])
    steered = []
    for start, end in zip(reads[:-1], reads[1:]):
        inside = (axis >= start) & (axis <= end)
        steer = run["v(xpll.bup)"][inside] - run["v(xpll.bdn)"][inside]
        steered.append(np.trapezoid(steer, axis[inside]) / (vdd * (end - start)))
    int_wrong, int_judged = move_errors(np.diff(vint), np.array(steered), 0.5)

    return dict(count_errors=counted, sign_errors=period_wrong + prop_wrong + int_wrong,
                period_errors=period_wrong, period_judged=period_judged, prop_errors=prop_wrong,
                int_errors=int_wrong, int_judged=int_judged, decisions=decisions, offsets=offsets,
                periods=periods, vint_moves=np.diff(vint), before=before)


def reference_delay(ref, refd, dsign, dt):
    """Mean REF to REFD delay with the dither taken out, the DTC's late first edge of each sign left out."""
    ref, refd = waves.finite(ref, "the REF edges"), waves.finite(refd, "the REFD edges")
    dsign = np.asarray(dsign)
    if ref.shape != refd.shape or dsign.shape != ref.shape or dsign.dtype != bool or len(ref) < 3:
        raise JudgeError("one REFD edge and one dither sign are needed for each REF edge, at least three")
    if not math.isfinite(dt):
        raise JudgeError("the dither step is not finite")
    return float(np.mean(((refd - ref) - np.where(dsign, dt, -dt))[2:]))


def divider_edge(time, ck, divided, vdd, since):
    """(10-90% rise time, delay from the last CK rise) of the divider's rising edges after since, medians."""
    time = waves.check_time(time)
    rises = waves.crossings(time, divided, 0.5 * vdd, "rise")
    lows = waves.crossings(time, divided, 0.1 * vdd, "rise")
    highs = waves.crossings(time, divided, 0.9 * vdd, "rise")
    clocks = waves.crossings(time, ck, 0.5 * vdd, "rise")
    edges, delays = [], []
    for rise in rises[rises >= since]:
        low, high, clock = lows[lows <= rise], highs[highs >= rise], clocks[clocks <= rise]
        if len(low) and len(high) and len(clock):
            edges.append(high[0] - low[-1])
            delays.append(rise - clock[-1])
    if len(edges) < 2:
        raise JudgeError(f"only {len(edges)} whole divider edges after {since * 1e9:.1f} ns")
    return float(np.median(edges)), float(np.median(delays))
