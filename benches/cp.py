#!/usr/bin/env python3
# ==============================================================================
# cp.py                  charge pump currents, matching, charge and power
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import sim  # noqa: E402

# ---- codes and operating points ---------------------------------------------------
# (range C6..C5, mantissa C4..C0). I = M * 0.198 nA * K_r with K_r = 1, 3.5, 12, 42.
MID_CODE  = (1, 17)          # 11.8 nA nominal, the tracking code nearest 11.5 nA
LOW_CODE  = (0, 20)          # 4.0 nA nominal, the lowest code near 4 nA
ACQ_CODE  = (2, 28)          # 66 nA tracking, about 20 uA with ACQ = 1
VCTRL     = (0.4, 0.7, 1.0, 1.3)
CHARGE_AT = (0.4, 0.7, 1.3)  # VCTRL of the steered-cycle transients (low code)

# ---- steered-cycle transient --------------------------------------------------------
HALF   = 20e-9               # BUP and BDN are held for one reference cycle
EDGE   = 100e-12
CYCLES = (6, 7, 8)           # up/down pairs measured, after the start-up pairs
STEP   = 10e-12


def diode_units(rng):
    """Units of the range diode for a range code, as cp.sp connects them."""
    low, high = 1 - (rng & 1), 1 - ((rng >> 1) & 1)
    return 2 + 5 * low + 22 * high + 55 * low * high


def weight(code):
    """Tracking current of a code in mantissa LSBs of range 0 (K_r * M)."""
    rng, mantissa = code
    return mantissa * diode_units(0) / diode_units(rng)


def bits(code):
    """C0..C6 levels (0 or 1) of a (range, mantissa) code."""
    rng, mantissa = code
    return [(mantissa >> bit) & 1 for bit in range(5)] + [rng & 1, (rng >> 1) & 1]


def fixture(code, acq=0, volts=0.7):
    """Supply, the bias block on its own supply, the held VCTRL, and the code through 1 kohm."""
    lines = ["vdd    vdd 0 {vdd}",
             "vbias  vddb 0 {vdd}",
             "ren    vddb en 1k",
             "xbias  vddb 0 en iref vmid vlo vhi bias",
             f"vctrl  vctrl 0 {volts}"]
    for index, level in enumerate(bits(code)):
        lines += [f"vc{index}    c{index}s 0 {'{vdd}' if level else '0'}", f"rc{index}    c{index}s c{index} 1k"]
    lines += [f"vacq   acqs 0 {'{vdd}' if acq else '0'}", "racq   acqs acq 1k"]
    return lines


def steering(sources):
    """PUP, PDN, BUP and BDN from sources through 50 ohm; sources maps a name to its value."""
    lines = []
    for name in ("pup", "pdn", "bup", "bdn"):
        lines += [f"v{name}   {name}s 0 {sources.get(name, '0')}", f"r{name}   {name}s {name} 50"]
    return lines + ["xcp    vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 iref vctrl cp"]


def header(corner, folder):
    return [f".include {sim.header(corner, folder)}",
            f".include {sim.netlist(folder, ['cp', 'bias'])}",
            ".option method=trap"]


# ---- operating points --------------------------------------------------------------
# Each state sets (ACQ, PUP, PDN, BUP, BDN); hold has both tracking inputs low, which the
# detector never drives, to expose the leakage into VCTRL.
TRACK_STATES = {"up": (0, 0, 0, 1, 0), "dn": (0, 0, 0, 0, 1), "hold": (0, 0, 0, 0, 0)}
ACQ_STATES   = {"up": (1, 1, 0, 0, 1), "dn": (1, 0, 1, 1, 0)}


def dc_deck(corner, folder, tag, code, states):
    acq = next(iter(states.values()))[0]
    lines = [f"* charge pump operating points, {tag} code at {corner.name}"]
    lines += header(corner, folder) + fixture(code, acq) + steering({})
    lines += [".control", "op", "let high = v(vdd)", "set high = \"$&high\""]
    for state, (_, pup, pdn, bup, bdn) in states.items():
        for volts in VCTRL:
            name = f"{tag}_{state}_{round(volts * 100):03d}"
            for source, level in (("vpup", pup), ("vpdn", pdn), ("vbup", bup), ("vbdn", bdn)):
                lines.append(f"alter {source} dc = {'$high' if level else '0'}")
            lines += [f"alter vctrl dc = {volts}", "op",
                      "let power = -i(vdd) * v(vdd)", "let error = v(xcp.dump) - v(vctrl)",
                      f"echo \"{name}_i = $&i(vctrl)\"",
                      f"echo \"{name}_p = $&power\"",
                      f"echo \"{name}_d = $&error\""]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def operating_points(corner, folder):
    """Current into VCTRL, supply power and dump error for every code, state and VCTRL."""
    points = {}
    for tag, code, states in (("mid", MID_CODE, TRACK_STATES), ("low", LOW_CODE, TRACK_STATES),
                              ("acq", ACQ_CODE, ACQ_STATES)):
        log = sim.run(dc_deck(corner, folder, tag, code, states), folder, f"dc_{tag}")
        names = [f"{tag}_{state}_{round(volts * 100):03d}_{kind}"
                 for state in states for volts in VCTRL for kind in "ipd"]
        found = sim.measures(log, names)
        points.update({name: found[name] for name in names})
    return points


# ---- steered cycles ----------------------------------------------------------------

def charge_deck(corner, folder, volts):
    period = 2 * HALF
    stop = HALF + (max(CYCLES) + 1) * period + HALF
    up = f"pulse(0 {{vdd}} {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {period:.4g})"
    down = f"pulse({{vdd}} 0 {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {period:.4g})"
    lines = [f"* steered cycles of the low code at VCTRL = {volts} V, {corner.name}"]
    lines += header(corner, folder) + fixture(LOW_CODE, volts=volts) + steering({"bup": up, "bdn": down})
    # windows run from one 50% input edge to the next, so each holds its own switching charge
    for cycle in CYCLES:
        start = HALF + EDGE / 2 + cycle * period
        lines.append(f".meas tran q_up_{cycle} integ i(vctrl) from={start:.6g} to={start + HALF:.6g}")
        lines.append(f".meas tran q_dn_{cycle} integ i(vctrl) from={start + HALF:.6g} to={start + period:.6g}")
    lines += [f".tran {STEP:.4g} {stop:.6g}", ".end"]
    return "\n".join(lines)


def cycle_errors(charges, up_current, down_current):
    """Worst steered-cycle error and worst up-down pair error, in % of I*T.

    charges holds (up, down) integrals of the current into VCTRL for each measured pair.
    """
    if not charges:
        raise sim.SimulationError("no steered cycle was measured")
    if up_current <= 0 or down_current <= 0:
        raise sim.SimulationError("the pump gave no up or no down current")
    ideal_up, ideal_down = up_current * HALF, down_current * HALF
    steered = max(max(abs(up - ideal_up) / ideal_up, abs(-down - ideal_down) / ideal_down)
                  for up, down in charges)
    pair = max(abs(up + down - (ideal_up - ideal_down)) for up, down in charges)
    return 100 * steered, 100 * pair / (0.5 * (ideal_up + ideal_down))


# ---- figures -------------------------------------------------------------------------

def code_error(low, mid, low_code, mid_code):
    """Worst error in % of the low code's currents against their share of the mid code's.

    low and mid hold (up, down) pairs taken at the same VCTRL points.
    """
    if not low or len(low) != len(mid):
        raise sim.SimulationError("the two codes were not measured at the same points")
    share = weight(low_code) / weight(mid_code)
    errors = []
    for (low_up, low_down), (mid_up, mid_down) in zip(low, mid):
        for small, large in ((low_up, mid_up), (low_down, mid_down)):
            if not (small > 0 and large > 0):
                raise sim.SimulationError(f"the pump gave {small:.3g} A and {large:.3g} A")
            errors.append(abs(small / (share * large) - 1))
    return 100 * max(errors)


def leak_share(leaks, currents):
    """Largest |hold leakage| in % of the smallest tracking current."""
    if not leaks or not currents:
        raise sim.SimulationError("no leakage or no tracking current to compare")
    smallest = min(min(pair) for pair in currents)
    if smallest <= 0:
        raise sim.SimulationError(f"the pump gave {smallest:.3g} A")
    return 100 * max(abs(leak) for leak in leaks) / smallest


def mismatch(up, down):
    """Up less down, in % of their mean."""
    return 200 * (up - down) / (up + down)


def worst_mismatch(currents):
    """Largest |mismatch| in % over (up, down) pairs of currents, both positive."""
    if not currents:
        raise sim.SimulationError("no up and down currents to compare")
    for up, down in currents:
        if not (up > 0 and down > 0):
            raise sim.SimulationError(f"the pump gave up {up:.3g} A and down {down:.3g} A")
    return max(abs(mismatch(up, down)) for up, down in currents)


def main():
    corner = sim.corner()
    folder = sim.workdir("cp")
    points = operating_points(corner, folder)
    figures = {}

    for label, code in (("mid", MID_CODE), ("low", LOW_CODE), ("acq", ACQ_CODE)):
        figures[f"{label}_range"], figures[f"{label}_mantissa"] = code

    tracking = {"mid": [], "low": []}
    for tag, prefix in (("mid", ""), ("low", "low_")):
        for volts in VCTRL:
            key = f"{round(volts * 100):03d}"
            up, down = points[f"{tag}_up_{key}_i"], -points[f"{tag}_dn_{key}_i"]
            figures[f"{prefix}i_up_na_{key}"] = up * 1e9
            figures[f"{prefix}i_dn_na_{key}"] = down * 1e9
            tracking[tag].append((up, down))
    figures["mismatch_pct"] = worst_mismatch(tracking["mid"] + tracking["low"])

    # lowest code
    leaks = [points[f"low_hold_{round(v * 100):03d}_i"] for v in VCTRL]
    figures["low_i_min_na"] = min(min(pair) for pair in tracking["low"]) * 1e9
    figures["low_code_err_pct"] = code_error(tracking["low"], tracking["mid"], LOW_CODE, MID_CODE)
    figures["low_leak_pct"] = leak_share(leaks, tracking["low"])

    acquisition = [(points[f"acq_up_{round(v * 100):03d}_i"], -points[f"acq_dn_{round(v * 100):03d}_i"])
                   for v in VCTRL]
    figures["i_acq_ua"], figures["i_acq_dn_ua"] = (value * 1e6 for value in acquisition[VCTRL.index(0.7)])
    figures["acq_mismatch_pct"] = worst_mismatch(acquisition)

    errors = [points[name] for name in points
              if name.startswith(("mid_", "low_")) and "_hold_" not in name and name.endswith("_d")]
    figures["opamp_err_mv"] = max(abs(error) for error in errors) * 1e3
    figures["leak_pa"] = max(leaks, key=abs) * 1e12
    figures["cp_power_uw"] = max(points[name] for name in points if name.endswith("_p")) * 1e6

    # steered cycles of the lowest code
    steered, pair, excess = [], [], []
    for volts in CHARGE_AT:
        key = f"{round(volts * 100):03d}"
        log = sim.run(charge_deck(corner, folder, volts), folder, f"charge_{key}")
        names = [f"q_{side}_{cycle}" for cycle in CYCLES for side in ("up", "dn")]
        found = sim.measures(log, names)
        charges = [(found[f"q_up_{cycle}"], found[f"q_dn_{cycle}"]) for cycle in CYCLES]
        up_current, down_current = points[f"low_up_{key}_i"], -points[f"low_dn_{key}_i"]
        cycle, total = cycle_errors(charges, up_current, down_current)
        steered.append(cycle)
        pair.append(total)
        excess += [abs(up - up_current * HALF) for up, _ in charges]
        excess += [abs(-down - down_current * HALF) for _, down in charges]
    figures["q_cycle_ac"] = figures["low_i_min_na"] * 1e-9 * HALF * 1e18
    figures["q_err_ac"] = max(excess) * 1e18
    figures["q_err_pct"] = max(steered)
    figures["q_pair_pct"] = max(pair)

    print(f"cp bench at {corner.name}: process {corner.process}, {corner.vdd} V, {corner.temp} C")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
