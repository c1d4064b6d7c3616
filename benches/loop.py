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
sys.path.insert(0, str(ROOT / "benches"))
from leajit import design, gain, sim, waves  # noqa: E402
from leajit import loopbench as lb  # noqa: E402

# ---- runs
SHORT_STEP   = 150e-12        # divider late by this at the first tracked edge of the short deck
SHORT_CYCLES = 76             # tracked REF cycles of the short deck, 28 to lock at tt and 40 locked
WHOLE_STEP   = 1e-9           # the same for the whole deck from the 1 ns step
WHOLE_CYCLES = 300
TRIM         = 2e-5           # a short run further than this from N*f_ref moves VCTRL
MIN_SETTLED  = 50             # settled cycles for the correlation
MIN_ERRORS   = 20             # settled cycles for the detector error, as many as the lock rows ask
POWER_CYCLES = 40             # last REF cycles averaged for power and frequency
SUBSTITUTED  = ("ss", "ff")   # corners where the two-run substitute stands in
SUB_CYCLES   = 360            # ss settles in about 230 cycles from the 1 ns step, and 50 locked follow


# ==============================================================================
# Measurements
# ==============================================================================

def measure(run, ref_edges, vdd, ndiv):
    time = run["time"]
    refd = lb.edges_of(run, "v(xpll.refd)", vdd)
    divided = lb.edges_of(run, "v(xpll.div)", vdd)
    ref = lb.edges_of(run, "v(ref)", vdd)
    ref, refd = lb.tracked(ref, refd, ref_edges)
    count = len(ref)
    if count < MIN_ERRORS + lb.JUDGED:
        raise waves.WaveformError(f"only {count} reference edges reached the detector")

    dsign, dt = lb.dither(run, ref, refd, vdd)
    errors = waves.phase_errors(refd, divided, np.where(dsign, dt, -dt))

    locked = waves.locked_cycles(errors, lb.LOCK_WINDOW)
    settle = waves.settling_time(ref - ref[0], errors, lb.LOCK_WINDOW)

    # decisions read at the falling REF edge of the same cycle, paired with the dither of that edge
    decision = np.where(np.interp(ref + lb.T_REF / 2, time, run["v(xpll.bup)"]) > vdd / 2, 1, -1)
    advance = np.where(dsign, -1, 1)
    settled = (ref - ref[0]) >= (settle if math.isfinite(settle) else np.inf)
    sigma = mean_pd = rms_pd = math.nan
    if settled.sum() >= MIN_SETTLED:
        sigma = waves.sigma_from_correlation(waves.correlation(decision[settled], advance[settled]), dt)
    if settled.sum() >= MIN_ERRORS:
        mean_pd, rms_pd = waves.detector_error(ref - ref[0], errors, settle, MIN_ERRORS)

    since = time[-1] - POWER_CYCLES * lb.T_REF
    window = time >= since
    power = waves.average_power(time[window], -run["i(vsupply)"][window], vdd)
    ck = lb.edges_of(run, "v(xpll.ck)", vdd)

    # the last ten cycles, judged as the substitute's transistor cycles are
    judged = lb.judge_cycles(run, ref[-lb.JUDGED - 1:], refd[-lb.JUDGED - 1:], vdd, ndiv)
    figures = dict(locked_cycles=locked, settle_us=settle * 1e6, sigma_est_ps=sigma * 1e12,
                   sigma_ref_ps=lb.SIGMA_REF * 1e12, rms_pd_ps=rms_pd * 1e12, mean_pd_ps=mean_pd * 1e12,
                   pd_cycles=int(settled.sum()), dt_ps=dt * 1e12, power_mw=power * 1e3,
                   start_error_ps=errors[0] * 1e12, final_error_ps=float(np.mean(errors[-20:]) * 1e12),
                   f_out_mhz=waves.frequency(ck, since) / 1e6, cycles=count,
                   sub_count_errors=judged["count_errors"], sub_sign_errors=judged["sign_errors"],
                   sub_period_errors=judged["period_errors"], sub_period_judged=judged["period_judged"],
                   sub_prop_errors=judged["prop_errors"], sub_int_errors=judged["int_errors"],
                   sub_int_judged=judged["int_judged"])
    return figures, errors, ref, judged


def print_cycles(judged, ref, errors=None):
    """One comment line for each judged cycle."""
    periods = judged["periods"]
    for index, decision in enumerate(judged["decisions"]):
        phase = "" if errors is None else f"error {errors[index] * 1e12:+7.2f} ps  "
        print(f"# cycle {index}: {phase}decision {decision:+d}  "
              f"CK period {periods[index + 1] * 1e12:8.3f} ps ({(periods[index + 1] - periods[index]) * 1e15:+7.1f} fs)  "
              f"VPROP - VMID {judged['offsets'][index] * 1e3:+7.3f} mV  VINT move {judged['vint_moves'][index] * 1e6:+8.3f} uV")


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


def need_plotting():
    """Go on under the project's environment (build/venv) when this Python has no matplotlib.

    signoff calls python3 from PATH, and the plot comes after the long run, so a missing package
    must be found here and not 15 minutes later.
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


# ==============================================================================
# Short run: VCTRL trim, DT and the divider's edges
# ==============================================================================

def short_run(folder, header, netlist, settings, kappa, target, step):
    """One short run of the whole deck with tracking idle; returns the first tracked REF edge for the
    phase step and the dt it measured.

    VCTRL is trimmed from the run's frequency, one step along kappa, and the divider's edges are moved
    by the same change from the ring's start. DT is set from the run's dt as the calibration's coarse
    estimate sets it. A later DT only changes dt, which the placement reads with the dither removed.
    """
    vdd = sim.corner().vdd
    edges = lb.FIRST_REF + lb.T_REF * np.arange(lb.PRE_CYCLES)
    log = sim.run(lb.deck(header, netlist, settings, edges, edges[-1] + lb.T_REF, "pre.txt"), folder, "pre", minutes=10)
    pre = waves.read_wrdata(folder / "pre.txt")
    found = waves.frequency(lb.edges_of(pre, "v(xpll.ck)", vdd), lb.RESET_AT + 20e-9)
    divided = lb.edges_of(pre, "v(xpll.div)", vdd)
    ref, refd = lb.tracked(lb.edges_of(pre, "v(ref)", vdd), lb.edges_of(pre, "v(xpll.refd)", vdd), edges)
    if len(divided) < 4 or len(refd) < 4:
        raise waves.WaveformError("the divider or the reference path gave too few edges in the short run")
    dsign, dt_true = lb.dither(pre, ref, refd, vdd)
    delay = lb.reference_delay(ref, refd, dsign, dt_true)
    anchor = divided[divided > edges[0]][0]
    print(f"pre_vctrl_v = {settings['volts']:.6f}\npre_f_mhz = {found / 1e6:.6f}\npre_dt_code = {settings['dt_code']}\n"
          f"pre_dt_ps = {dt_true * 1e12:.3f}\npre_delay_ps = {delay * 1e12:.2f}")

    change = (target - found) / found
    if abs(change) > TRIM:
        settings["volts"] += change / kappa
        anchor -= change * (anchor - lb.OSC_START)
    # the edges given are where REF starts to rise, half an edge before its crossing
    first = anchor - step - delay - lb.EDGE / 2
    settings["dt_code"] = lb.choose_dt(dt_true, settings["dt_code"], lb.SIGMA_REF)
    return first, dt_true, log


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors at one corner")
    parser.add_argument("--plot", help="write the lock transient PNG here")
    parser.add_argument("--cycles", type=int, help="tracked REF cycles of the deck")
    parser.add_argument("--timing", action="store_true", help="time the short run's steps and stop")
    parser.add_argument("--whole", action="store_true", help="the whole deck from the 1 ns step at every corner (or LEAJIT_WHOLE_DECK=1)")
    parser.add_argument("--point", help="band,volts,kappa,logic kappa to use in place of the ring sweep (design runs only)")
    parser.add_argument("--model", default="", help="blocks to take from model/behavioural, with commas")
    args = parser.parse_args()

    need_plotting()
    started = time.monotonic()

    corner = sim.corner()
    folder = sim.workdir("loop")
    header = sim.header(corner, folder)
    netlist = views(folder, [name for name in args.model.split(",") if name])
    target = corner.ndiv * lb.F_REF
    whole = args.whole or os.environ.get("LEAJIT_WHOLE_DECK") == "1"

    if args.point:
        band, volts, kappa, chord = (float(word) for word in args.point.split(","))
        band = int(band)
    else:
        substituted = corner.name in SUBSTITUTED and not whole and not args.timing
        band, volts, kappa, chord = lb.operating_point(folder, header, netlist, target, tangent=not substituted)
    print(f"band = {band}\nvctrl_ring_v = {volts:.4f}\nkappa = {kappa:.4f}\nkappa_logic = {chord:.4f}")

    # switched-capacitor line settled, to start every run from
    state = lb.bias_state(folder, header, netlist, volts)
    dt_code = int(round(lb.SIGMA_REF / (design.U_TABLE_PS * 1e-12))) - 1
    settings = dict(band=band, volts=volts, ndiv=corner.ndiv, dt_code=dt_code, code=None, chord=chord, state=state)

    # at ss and ff the specification's two-run substitute stands in for the whole deck
    if corner.name in SUBSTITUTED and not whole and not args.timing:
        import substitute
        print(f"run = two-run substitute (behavioural ring and divider fitted at {corner.name}, then ten cycles on transistors)")
        substitute.run(folder, header, netlist, settings, SUB_CYCLES)
        print(f"bench_minutes = {(time.monotonic() - started) / 60:.3g}")
        return 0

    # one short run with tracking idle: VCTRL trim, DT and the divider's edges
    step, cycles = (WHOLE_STEP, WHOLE_CYCLES) if whole else (SHORT_STEP, SHORT_CYCLES)
    cycles = args.cycles or cycles
    measured_code = settings["dt_code"]
    settings["code"] = (0, design.MANTISSAS[0])
    first, dt_true, log = short_run(folder, header, netlist, settings, kappa, target, step)
    steps, seconds = lb.run_time(log)
    per_cycle = steps / (lb.PRE_CYCLES + lb.FIRST_REF / lb.T_REF)
    print(f"pre_steps = {steps:.0f}\nseconds_per_1000_steps = {1000 * seconds / steps:.4g}\nsteps_per_ref_cycle = {per_cycle:.0f}")
    print(f"projected_run_minutes = {seconds / steps * per_cycle * (cycles + first / lb.T_REF) / 60:.4g}")
    if args.timing:
        return 0

    # pump code as the calibration sets it, from the table dt and the true dt of this corner
    dt_code = settings["dt_code"]
    dt_true *= (dt_code + 1) / (measured_code + 1)
    current, sigma_table, x = lb.calibrated_current(dt_true, dt_code, chord)
    code = gain.nearest_code(current)
    settings["code"] = code
    print(f"dt_code = {dt_code}\ndt_table_ps = {design.U_TABLE_PS * (dt_code + 1):.3f}\ndt_true_ps = {dt_true * 1e12:.3f}\nx = {x:.4f}")
    print(f"sigma_table_ps = {sigma_table * 1e12:.3f}\nip_target_na = {current * 1e9:.3f}")
    print(f"icp_range = {code[0]}\nicp_mantissa = {code[1]}\nip_nominal_na = {gain.code_current(code) * 1e9:.3f}")

    # main run: REFD leads the divider by the phase step at the first tracked edge
    print(f"run = {'whole transistor deck from the 1 ns step' if whole else 'short transistor deck'}")
    print(f"phase_step_ps = {step * 1e12:.4g}\nref_jitter_seed = {lb.SEED + corner.seed}\nref_jitter_ps = {lb.SIGMA_REF * 1e12:.3g}")
    print(f"prep_minutes = {(time.monotonic() - started) / 60:.3g}")
    rng = np.random.default_rng(lb.SEED + corner.seed)
    ref_edges = first + lb.T_REF * np.arange(cycles) + rng.normal(0, lb.SIGMA_REF, cycles)
    settings["release"] = first - lb.RELEASE
    stop = ref_edges[-1] + lb.T_REF
    log = sim.run(lb.deck(header, netlist, settings, ref_edges, stop, "loop.txt"), folder, "loop",
                  minutes=120 if whole else 60, progress=(stop, 60))
    steps, seconds = lb.run_time(log)
    print(f"run_steps = {steps:.0f}\nrun_minutes = {seconds / 60:.4g}")
    run = waves.read_wrdata(folder / "loop.txt")
    figures, errors, ref, judged = measure(run, ref_edges, corner.vdd, corner.ndiv)
    print_cycles(judged, ref[-lb.JUDGED - 1:], errors[-lb.JUDGED - 1:])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(run, errors, ref, corner, args.plot or folder / "lock_transient.png")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.3g}")
    return 0


def plot(run, errors, ref, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot((ref - ref[0]) * 1e6, errors * 1e12, ".", markersize=2)
    top.axhline(lb.LOCK_WINDOW * 1e12, color="gray", lw=0.5)
    top.axhline(-lb.LOCK_WINDOW * 1e12, color="gray", lw=0.5)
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
