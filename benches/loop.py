#!/usr/bin/env python3
# ==============================================================================
# loop.py              closed loop on transistors at one corner
# ==============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from leajit import sim, waves  # noqa: E402

# ---- loop design values (Leajit architecture, section 3)
F_REF       = 50e6
T_REF       = 1 / F_REF
R_ZERO      = 20e3
C_ONE       = 40e-12
C_TWO       = 0.8e-12
LOOP_GAIN   = 1.1e-4          # I_cp * R' * kappa at sigma = 10 ps
VMID        = 0.85

# ---- run settings
SIGMA_REF   = 10e-12          # injected Gaussian jitter on REF edges
DT_CODE     = 3               # x = dt/sigma near 0.9
DT_TABLE    = 2.25e-12 * (DT_CODE + 1)
PHASE_STEP  = 1e-9            # divider late by this at the first tracked edge
LOCK_WINDOW = 50e-12
EDGE        = 100e-12         # REF and control edges
TSTEP       = 25e-12          # largest time step, 50 a cycle at 800 MHz
RUN_CYCLES  = 390
PRE_CYCLES  = 8
RESET_AT    = 40e-9           # divider reset release
FIRST_REF   = 100e-9
MIN_SETTLED = 50              # settled cycles for the correlation
MIN_ERRORS  = 20              # settled cycles for the detector error, as many as the lock rows ask
SEED        = 20261221


# ==============================================================================
# Operating point: band, VCTRL and pump code
# ==============================================================================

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
xbias   vdd 0 vdd iref vmid vlo vhi bias
vtune   vtune_s 0 dc {VMID}
rtune   vtune_s vctrl 1k
* VPROP rests at VMID through the filter's R_P, as it does with no proportional current
vrelease release_s 0 dc 0
rpreset release_s preset 1k
rpsel   release_s psel 1k
xlf     vctrl vprop 0 vmid vlo vhi preset psel lf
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


def operating_point(folder, header, netlist, target):
    """Band whose frequency at VMID is nearest the target, the VCTRL that gives it, and kappa there.

    Short runs of the ring alone are enough here, because the voltage is trimmed later on the
    whole deck.
    """
    at_mid = ring_frequencies(folder, header, netlist, [(band, VMID) for band in range(16)], "bands")
    band = int(np.argmin([abs(found - target) for found in at_mid]))
    low, mid, high = ring_frequencies(folder, header, netlist, [(band, VMID + step) for step in (-0.1, 0, 0.1)],
                                      "gain", rises=(20, 36), stop=100e-9)
    if not low < mid < high:
        raise sim.SimulationError(f"band {band} does not tune upwards around {VMID} V")
    volts = VMID + (target - mid) * 0.2 / (high - low)
    if not 0.4 <= volts <= 1.3:
        raise sim.SimulationError(f"band {band} needs VCTRL = {volts:.3f} V for {target / 1e6:.1f} MHz, outside 0.4 to 1.3 V")

    # kappa at the operating point, which also steers the trim on the whole deck
    below, above = ring_frequencies(folder, header, netlist, [(band, volts - 0.01), (band, volts + 0.01)],
                                    "slope", rises=(20, 36), stop=100e-9)
    if not below < above:
        raise sim.SimulationError(f"band {band} does not tune upwards around {volts:.3f} V")
    slope = (above - below) / 0.02
    kappa = slope / target
    volts += (target - (above + below) / 2) / slope
    for index, found in enumerate(at_mid):
        print(f"f_b{index:02d}_mid_mhz = {found / 1e6:.3f}")
    return band, volts, kappa


def pump_current(folder, header, netlist, code, volts, up):
    """Current that the pump drives into VCTRL held at volts, with the bias block as IREF source."""
    rng, mantissa = code
    bits = [(mantissa >> i) & 1 for i in range(5)] + [rng & 1, (rng >> 1) & 1]
    controls = "\n".join(f"vc{i} c{i}_s 0 {{{bit}*vdd}}\nrc{i} c{i}_s c{i} 1k" for i, bit in enumerate(bits))
    deck = f"""* pump current at one code
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven     en_s 0 {{vdd}}
ren     en_s en 1k
xbias   vdd 0 en iref vmid vlo vhi bias
xcp     vdd 0 0 0 bup bdn 0 c0 c1 c2 c3 c4 c5 c6 iref vctrl cp
{controls}
vbup    bup_s 0 {{{int(up)}*vdd}}
rbup    bup_s bup 1k
vbdn    bdn_s 0 {{{int(not up)}*vdd}}
rbdn    bdn_s bdn 1k
vhold   vctrl 0 {volts:.6f}
.control
op
print i(vhold)
.endc
"""
    log = sim.run(deck, folder, f"pump_{rng}_{mantissa}_{'up' if up else 'dn'}")
    # current into the holding source is the current that the pump sources into VCTRL
    current = sim.measures(log.replace("i(vhold)", "pump"), ["pump"])["pump"]
    return current if up else -current


def calibrated_current(dt_true, kappa):
    """Pump current that the calibration sets, and the sigma that it infers, with sigma = SIGMA_REF.

    The calibration reads x = dt_true/sigma from the correlation but divides the table dt by it,
    so the sigma it infers scales with dt_table/dt_true, while the dither's exp(x^2/2) takes the true x.
    """
    x = dt_true / SIGMA_REF
    sigma_cal = DT_TABLE / x
    r_prime = R_ZERO * (C_ONE / (C_ONE + C_TWO)) ** 2
    return LOOP_GAIN * (sigma_cal / 10e-12) * math.exp(x * x / 2) / (r_prime * kappa), sigma_cal


def pump_code(folder, header, netlist, target, volts):
    """The code (range, mantissa) whose measured up current is nearest the target."""
    full = {rng: pump_current(folder, header, netlist, (rng, 31), volts, True) for rng in range(4)}
    candidates = []
    for rng, current in full.items():
        if current <= 0:
            raise sim.SimulationError(f"the pump sources no current at range {rng} and full mantissa")
        mantissa = int(round(31 * target / current))
        if 1 <= mantissa <= 31:
            candidates.append((abs(math.log(mantissa * current / 31 / target)), -mantissa, rng, mantissa))
    if not candidates:
        raise sim.SimulationError(f"no pump code reaches {target * 1e9:.2f} nA")
    _, _, rng, mantissa = min(candidates)
    return (rng, mantissa)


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


def deck(header, netlist, settings, ref_edges, stop, save):
    vdd = "{vdd}"
    band_bits = [(settings["band"] >> i) & 1 for i in range(4)]
    n_bits = [(settings["ndiv"] >> i) & 1 for i in range(5)]
    dt_bits = [(DT_CODE >> i) & 1 for i in range(4)]
    rng, mantissa = settings["code"]
    code_bits = [(mantissa >> i) & 1 for i in range(5)] + [rng & 1, (rng >> 1) & 1]
    static = {**{f"b{i}": bit for i, bit in enumerate(band_bits)}, **{f"n{i}": bit for i, bit in enumerate(n_bits)},
              **{f"dt{i}": bit for i, bit in enumerate(dt_bits)}, **{f"c{i}": bit for i, bit in enumerate(code_bits)},
              "acq": 0, "pfden": 0, "preset": 0, "psel": 0}
    controls = "\n".join(f"v{name} {name}_s 0 {level(bit)}\nr{name} {name}_s {name} 1k" for name, bit in static.items())
    dsign = [(0.0, 0)]
    for index, edge in enumerate(ref_edges):
        value = "{vdd}" if index % 2 == 0 else 0
        dsign += [(edge + 2e-9, dsign[-1][1]), (edge + 2e-9 + EDGE, value)]
    return f"""* leajit closed loop
.include {header}
.include {netlist}
.include {ROOT / 'analog' / 'pll.sp'}

* ---- supply and top level
vsupply vdd 0 {vdd}
xpll vdd 0 ref en oscen rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 dt0 dt1 dt2 dt3 dsign
+ c0 c1 c2 c3 c4 c5 c6 acq pfden preset psel clkout pll
cload clkout 0 50f

* ---- reference and dither through real source impedances
vref   ref_s 0 {pwl(clock_points(ref_edges, T_REF / 2, vdd))}
rref   ref_s ref 50
vdsign dsign_s 0 {pwl(dsign)}
rdsign dsign_s dsign 1k

* ---- logic levels held through 1 kohm
ven    en_s 0 {vdd}
ren    en_s en 1k
vosc   oscen_s 0 pwl(0 0 2e-9 0 {2e-9 + EDGE:.4e} {vdd})
rosc   oscen_s oscen 1k
vrstb  rstb_s 0 pwl(0 0 {RESET_AT:.4e} 0 {RESET_AT + EDGE:.4e} {vdd})
rrstb  rstb_s rstb 1k
{controls}

.ic v(xpll.vctrl)={settings['volts']:.6f}
* KLU solves this deck about a fifth faster than the default sparse solver
.options klu
.tran {TSTEP:.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
* only the written vectors are kept, because every node over 400 cycles would take gigabytes
save v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(dsign) v(xpll.vctrl) v(xpll.ck) vsupply#branch
run
wrdata {save} v(ref) v(xpll.refd) v(xpll.div) v(xpll.bup) v(dsign) v(xpll.vctrl) v(xpll.ck) i(vsupply)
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
    count = min(len(ref), len(refd))
    ref, refd = ref[:count], refd[:count]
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
    parser.add_argument("--point", help="band,volts,kappa to use in place of the ring sweep (design runs only)")
    parser.add_argument("--model", default="", help="blocks to take from model/behavioural, with commas")
    args = parser.parse_args()

    need_plotting()

    corner = sim.corner()
    folder = sim.workdir("loop")
    header = sim.header(corner, folder)
    netlist = views(folder, [name for name in args.model.split(",") if name])
    target = corner.ndiv * F_REF

    if args.point:
        band, volts, kappa = (float(word) for word in args.point.split(","))
        band = int(band)
    else:
        band, volts, kappa = operating_point(folder, header, netlist, target)
    print(f"band = {band}\nvctrl_ring_v = {volts:.4f}\nkappa = {kappa:.4f}")

    # short runs with the pump off: trim VCTRL on the whole deck, then read dt and the divider's edges
    nominal = FIRST_REF + T_REF * np.arange(PRE_CYCLES)
    settings = dict(band=band, volts=volts, ndiv=corner.ndiv, code=(0, 0))
    for attempt in range(3):
        log = sim.run(deck(header, netlist, settings, nominal, FIRST_REF + PRE_CYCLES * T_REF, "pre.txt"), folder, "pre", minutes=30)
        pre = waves.read_wrdata(folder / "pre.txt")
        found = free_frequency(pre, corner.vdd, settings)
        print(f"pre_{attempt}_vctrl_v = {settings['volts']:.6f}\npre_{attempt}_f_mhz = {found / 1e6:.6f}")
        if abs(found / target - 1) < 2e-5:
            break
        settings["volts"] += (target - found) / (kappa * found)
    steps, seconds = run_time(log)
    per_cycle = steps / (PRE_CYCLES + FIRST_REF / T_REF)
    print(f"pre_steps = {steps:.0f}\nseconds_per_1000_steps = {1000 * seconds / steps:.4g}\nsteps_per_ref_cycle = {per_cycle:.0f}")
    print(f"projected_run_minutes = {seconds / steps * per_cycle * args.cycles / 60:.4g}")
    if args.timing:
        return 0
    divided = edges_of(pre, "v(xpll.div)", corner.vdd)
    refd = edges_of(pre, "v(xpll.refd)", corner.vdd)
    ref = edges_of(pre, "v(ref)", corner.vdd)
    if len(divided) < 4 or len(refd) < 2:
        raise waves.WaveformError("the divider or the reference path gave no edges in the short run")
    count = min(len(ref), len(refd))
    delay = float(np.median(refd[:count] - ref[:count]))
    anchor = divided[divided > FIRST_REF][0]

    # pump code as the calibration sets it, from the table dt and the dt of this corner
    _, dt_true = dither(pre, ref[:count], refd[:count], corner.vdd)
    current, sigma_cal = calibrated_current(dt_true, kappa)
    code = pump_code(folder, header, netlist, current, settings["volts"])
    i_up = pump_current(folder, header, netlist, code, settings["volts"], True)
    i_dn = pump_current(folder, header, netlist, code, settings["volts"], False)
    settings["code"] = code
    print(f"dt_table_ps = {DT_TABLE * 1e12:.3f}\ndt_pre_ps = {dt_true * 1e12:.3f}\nsigma_cal_ps = {sigma_cal * 1e12:.3f}")
    print(f"icp_target_na = {current * 1e9:.3f}\nicp_range = {code[0]}\nicp_mantissa = {code[1]}")
    print(f"icp_up_na = {i_up * 1e9:.3f}\nicp_dn_na = {i_dn * 1e9:.3f}")

    # main run: REFD leads the divider by the phase step at the first tracked edge
    rng = np.random.default_rng(SEED + corner.seed)
    first = anchor - PHASE_STEP - delay
    ref_edges = first + T_REF * np.arange(args.cycles) + rng.normal(0, SIGMA_REF, args.cycles)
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
    except (sim.SimulationError, waves.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
