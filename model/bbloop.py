#!/usr/bin/env python3
# ==============================================================================
# bbloop.py            discrete-time bang-bang loop at the design values
# ==============================================================================
import argparse
import math

import numpy as np

# ---- design values (Leajit architecture, section 3)
F_REF     = 50e6
T_REF     = 1 / F_REF
R_ZERO    = 20e3
C_ONE     = 40e-12
C_TWO     = 0.8e-12
LOOP_GAIN = 1.1e-4
WINDOW    = 50e-12


def pump_current(sigma, dt, kappa, dt_table=None):
    """I_cp from I_cp*R'*kappa = 1.1e-4*(sigma/10 ps), times exp(x^2/2) for the dither.

    With dt_table the calibration divides the table dt by the measured x = dt/sigma, so the sigma
    that sets I_cp is sigma*dt_table/dt.
    """
    r_prime = R_ZERO * (C_ONE / (C_ONE + C_TWO)) ** 2
    x = dt / sigma
    inferred = sigma if dt_table is None else dt_table / x
    return LOOP_GAIN * (inferred / 10e-12) * math.exp(x * x / 2) / (r_prime * kappa), r_prime


def settle(sigma, dt, kappa, step, cycles, seed, dt_table=None):
    """Cycle after which the error at the detector stays within the lock window, or None."""
    current, r_prime = pump_current(sigma, dt, kappa, dt_table)
    rng = np.random.default_rng(seed)
    late, integral, errors = step, 0.0, []
    for cycle in range(cycles):
        dither = dt if cycle % 2 == 0 else -dt
        jitter = rng.normal(0, sigma)
        up = 1 if jitter + dither < late else -1

        # integral node and proportional step, each held for the whole cycle
        integral += up * current * T_REF / C_ONE
        late -= kappa * (integral + up * current * r_prime) * T_REF
        errors.append(late - jitter)
    outside = np.nonzero(np.abs(errors) > WINDOW)[0]
    if len(outside) and outside[-1] + 1 >= cycles:
        return None
    return int(outside[-1] + 1) if len(outside) else 0


def main():
    parser = argparse.ArgumentParser(description="settling of a phase step in the bang-bang loop")
    parser.add_argument("--sigma", type=float, default=10e-12)
    parser.add_argument("--dt", type=float, default=9e-12)
    parser.add_argument("--kappa", type=float, default=0.5)
    parser.add_argument("--step", type=float, default=1e-9)
    parser.add_argument("--cycles", type=int, default=1500)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--dt-table", type=float, help="the calibration's table dt, when it differs from --dt")
    args = parser.parse_args()
    found = [settle(args.sigma, args.dt, args.kappa, args.step, args.cycles, seed, args.dt_table)
             for seed in range(args.seeds)]
    done = [cycle for cycle in found if cycle is not None]
    print(f"pump_na = {pump_current(args.sigma, args.dt, args.kappa, args.dt_table)[0] * 1e9:.3f}")
    print(f"unsettled_seeds = {len(found) - len(done)}")
    if done:
        print(f"settle_cycles_median = {np.median(done):.0f}\nsettle_cycles_max = {max(done)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
