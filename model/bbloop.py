#!/usr/bin/env python3
# ==============================================================================
# bbloop.py            discrete-time two-path bang-bang loop
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import design  # noqa: E402

WINDOW = 50e-12


def pump_target(sigma, dt, kappa_meas, dt_table=None):
    """I_P that the calibration sets: G = kappa_P * I_P * R_P * (1 - tau_P/T_ref) at G_DESIGN * (sigma/10 ps),
    times exp(x^2/2) for the dither, with kappa_P taken as KP_RATIO times the measured kappa.

    With dt_table the calibration divides the table dt by the measured x = dt/sigma, so the sigma
    that sets I_P is sigma*dt_table/dt.
    """
    x = dt / sigma
    inferred = sigma if dt_table is None else dt_table / x
    path = kappa_meas * design.KP_RATIO * design.R_P * (1 - design.TAU_P / design.T_REF)
    return design.G_DESIGN * (inferred / design.SIGMA_REF) * math.exp(x * x / 2) / path


def errors_after_step(sigma, dt, kappa, i_p, step, cycles, seed, kappa_p=None):
    """Phase error at the detector (divider late is positive) for each reference cycle.

    The integral current I_P/100 goes straight into C1, and the proportional current into R_P with
    C_P. Each decision is held for the whole cycle, and VPROP relaxes towards I_P*R_P with tau_P.
    """
    kappa_p = kappa * design.KP_RATIO if kappa_p is None else kappa_p
    i_i = i_p / design.I_RATIO
    tau = design.TAU_P
    decay = math.exp(-design.T_REF / tau)
    rng = np.random.default_rng(seed)
    late, integral, prop, errors = step, 0.0, 0.0, []
    for cycle in range(cycles):
        dither = dt if cycle % 2 == 0 else -dt
        jitter = rng.normal(0, sigma)
        errors.append(late - jitter)
        up = 1 if jitter + dither < late else -1

        # integral node ramps for the whole cycle
        ramp = up * i_i * design.T_REF / design.C1
        integral_mean = integral + ramp / 2
        integral += ramp

        # proportional node settles towards its new level
        level = up * i_p * design.R_P
        prop_mean = level + (prop - level) * tau * (1 - decay) / design.T_REF
        prop = level + (prop - level) * decay

        late -= (kappa * integral_mean + kappa_p * prop_mean) * design.T_REF
    return np.array(errors)


def settle(errors):
    """Cycle after which the error stays within the lock window, or None."""
    outside = np.nonzero(np.abs(errors) > WINDOW)[0]
    if len(outside) and outside[-1] + 1 >= len(errors):
        return None
    return int(outside[-1] + 1) if len(outside) else 0


def main():
    parser = argparse.ArgumentParser(description="settling of a phase step in the two-path bang-bang loop")
    parser.add_argument("--sigma", type=float, default=10e-12)
    parser.add_argument("--dt", type=float, default=10e-12, help="the DTC's true dt")
    parser.add_argument("--dt-table", type=float, help="the calibration's table dt, when it differs from --dt")
    parser.add_argument("--kappa", type=float, default=0.46, help="true kappa at the operating point (/V)")
    parser.add_argument("--kappa-meas", type=float, help="the logic's kappa chord, when it differs from --kappa")
    parser.add_argument("--kappa-p", type=float, help="true kappa_P (/V), when it is not KP_RATIO times --kappa")
    parser.add_argument("--ip", type=float, help="proportional current (A) in place of the calibration's target")
    parser.add_argument("--step", type=float, default=1e-9)
    parser.add_argument("--cycles", type=int, default=1500)
    parser.add_argument("--seeds", type=int, default=20)
    args = parser.parse_args()

    target = pump_target(args.sigma, args.dt, args.kappa_meas or args.kappa, args.dt_table)
    current = args.ip or target
    found = [settle(errors_after_step(args.sigma, args.dt, args.kappa, current, args.step, args.cycles, seed,
                                      args.kappa_p))
             for seed in range(args.seeds)]
    done = [cycle for cycle in found if cycle is not None]
    print(f"ip_target_na = {target * 1e9:.3f}\nip_na = {current * 1e9:.3f}")
    print(f"unsettled_seeds = {len(found) - len(done)}")
    if done:
        print(f"settle_cycles_median = {np.median(done):.0f}\nsettle_cycles_max = {max(done)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
