#!/usr/bin/env python3
# ==============================================================================
# cp.py                  charge pump currents, matching, charge and power
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import charge, sim, waves  # noqa: E402

# ---- codes and operating points ---------------------------------------------------
# (range r, mantissa m): I_P = 10 nA * m * 2^r, I_I = I_P / 100, I_ACQ = I_P
LOW_CODE  = (0, 32)          # 3.2 nA integral, 0.32 uA proportional
MID_CODE  = (2, 37)          # 14.8 nA integral
HIGH_CODE = (7, 63)          # 0.81 uA integral, 80.6 uA proportional
ACQ_CODE  = (4, 38)          # 6.1 uA acquisition
VINT      = (0.4, 0.7, 1.0, 1.3)
# (VINT, VPROP - VMID) of the alternating-decision transients, the two diagonal ends at the highest code
CHARGE_AT = ((0.4, -0.2), (0.4, 0.2), (1.3, -0.2), (1.3, 0.2))

# ---- alternating decisions --------------------------------------------------------
HALF   = 20e-9               # BUP and BDN are held for one reference cycle
EDGE   = 100e-12
PAIRS  = (5, 6, 7, 8)        # up/down pairs measured, after the start-up pairs
STEP   = 20e-12


def weight(code):
    """Proportional current of a code in units of 10 nA (m * 2^r)."""
    rng, mantissa = code
    return mantissa * 2 ** rng


def bits(code):
    """C0..C8 levels (0 or 1) of a (range, mantissa) code."""
    rng, mantissa = code
    return [(mantissa >> bit) & 1 for bit in range(6)] + [(rng >> bit) & 1 for bit in range(3)]


def fixture(code, acq=0, vint=0.7, offset=0.0):
    """Supply, the bias block on its own supply, held outputs, and the code through 1 kohm.

    VINT, VCTRL and VPROP are held to ground, so each source's current is the pump's current
    into that output. VPROP sits at VMID's level (0.4725 VDD) plus the offset, not on the VMID
    buffer itself, which returns +-25 uA and not the 80 uA of the highest code. The pump's ISC
    port takes the bias block's IREF line (the same W=4 L=2 diode kind): the switched-capacitor
    line has no operating point, and from a transient start the lowest code is still settling
    after 3 us.
    """
    lines = ["vdd    vdd 0 {vdd}",
             "vbias  vddb 0 {vdd}",
             "ren    vddb en 1k",
             f"vref   refs 0 pulse(0 {{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {HALF / 2 - EDGE:.4g} {HALF:.4g})",
             "rref   refs ref 50",
             "xbias  vddb 0 en ref isc isc_line vmid vlo vhi bias",
             "cw_isc_line isc_line 0 10f",
             f"vint   vint 0 {vint}",
             f"vprop  vprop 0 {{0.4725*vdd{offset:+.3f}}}",
             "vctrl  vctrl 0 0.7"]
    for index, level in enumerate(bits(code)):
        lines += [f"vc{index}    c{index}s 0 {'{vdd}' if level else '0'}", f"rc{index}    c{index}s c{index} 1k"]
    lines += [f"vacq   acqs 0 {'{vdd}' if acq else '0'}", "racq   acqs acq 1k"]
    return lines


def steering(sources):
    """PUP, PDN, BUP and BDN from sources through 50 ohm; sources maps a name to its value."""
    lines = []
    for name in ("pup", "pdn", "bup", "bdn"):
        lines += [f"v{name}   {name}s 0 {sources.get(name, '0')}", f"r{name}   {name}s {name} 50"]
    return lines + ["xcp    vdd 0 pup pdn bup bdn acq c0 c1 c2 c3 c4 c5 c6 c7 c8 isc vctrl vint vprop cp"]


def header(corner, folder):
    return [f".include {sim.header(corner, folder)}",
            f".include {sim.netlist(folder, ['cp', 'bias'])}",
            ".option method=trap"]


# ---- operating points --------------------------------------------------------------
# Each state sets (ACQ, PUP, PDN, BUP, BDN); hold has both tracking inputs low, which the
# detector never drives, to expose the leakage into VINT.
STATES = {"up": (0, 0, 0, 1, 0), "dn": (0, 0, 0, 0, 1), "hold": (0, 0, 0, 0, 0),
          "aup": (1, 1, 0, 0, 1), "adn": (1, 0, 1, 1, 0)}


def point_name(tag, state, vint, offset):
    return f"{tag}_{state}_{round(vint * 100):03d}_{'m' if offset < 0 else 'p'}{abs(round(offset * 100)):02d}"


def dc_deck(corner, folder, tag, code, points):
    """points: (state, VINT, VPROP offset). ACQ follows the first state."""
    acq = STATES[points[0][0]][0]
    lines = [f"* charge pump operating points, {tag} code at {corner.name}"]
    lines += header(corner, folder) + fixture(code, acq) + steering({})
    lines += [".control", "op", "let high = v(vdd)", "set high = \"$&high\""]
    for state, vint, offset in points:
        _, pup, pdn, bup, bdn = STATES[state]
        name = point_name(tag, state, vint, offset)
        for source, level in (("vpup", pup), ("vpdn", pdn), ("vbup", bup), ("vbdn", bdn)):
            lines.append(f"alter {source} dc = {'$high' if level else '0'}")
        lines += [f"alter vint dc = {vint}",
                  f"let level = 0.4725 * v(vdd) + ({offset})", "set level = \"$&level\"",
                  "alter vprop dc = $level", "op",
                  "let power = -i(vdd) * v(vdd)", "let error = v(xcp.dump) - v(vint)",
                  "let follow = v(xcp.pdump) - v(vprop)",
                  f"echo \"{name}_i = $&i(vint)\"",
                  f"echo \"{name}_q = $&i(vprop)\"",
                  f"echo \"{name}_c = $&i(vctrl)\"",
                  f"echo \"{name}_p = $&power\"",
                  f"echo \"{name}_d = $&error\"",
                  f"echo \"{name}_f = $&follow\""]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def operating_points(corner, folder):
    """Currents into VINT, VPROP and VCTRL, power and buffer errors at every point asked for."""
    track = [(state, vint, 0.0) for state in ("up", "dn", "hold") for vint in VINT]
    at_charge = [(state, vint, offset) for state in ("up", "dn") for vint, offset in CHARGE_AT]
    plans = (("mid", MID_CODE, track), ("low", LOW_CODE, track + at_charge),
             ("high", HIGH_CODE, at_charge + [(state, 0.7, 0.0) for state in ("up", "dn")]),
             ("acq", ACQ_CODE, [(state, 0.7, 0.0) for state in ("aup", "adn")]),
             ("acqlow", LOW_CODE, [(state, 0.7, 0.0) for state in ("aup", "adn")]))
    points = {}
    for tag, code, plan in plans:
        log = sim.run(dc_deck(corner, folder, tag, code, plan), folder, f"dc_{tag}")
        names = [f"{point_name(tag, *point)}_{kind}" for point in plan for kind in "iqcpdf"]
        found = sim.measures(log, names)
        points.update({name: found[name] for name in names})
    return points


# ---- alternating decisions ----------------------------------------------------------

def charge_deck(corner, folder, tag, code, vint, offset, wave):
    period = 2 * HALF
    stop = HALF + (max(PAIRS) + 1) * period + HALF
    up = f"pulse(0 {{vdd}} {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {period:.4g})"
    down = f"pulse({{vdd}} 0 {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {period:.4g})"
    lines = [f"* alternating decisions, {tag} code at VINT = {vint} V and VMID {offset:+} V, {corner.name}"]
    lines += header(corner, folder) + fixture(code, vint=vint, offset=offset)
    lines += steering({"bup": up, "bdn": down})
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.4g} {stop:.6g}",
              "let integral = i(vint)", "let proportional = i(vprop)",
              f"wrdata {wave} integral proportional", ".endc", ".end"]
    return "\n".join(lines)


def windows():
    """Window edges, from one 50% input edge to the next, so each holds its own switching charge."""
    period = 2 * HALF
    first = HALF + EDGE / 2 + min(PAIRS) * period
    return [first + index * HALF for index in range(2 * len(PAIRS) + 1)]


def path_errors(record, column, ideal_up, ideal_down):
    charges = charge.window_charges(record["time"], record[column], windows())
    return charge.cycle_errors(charges, ideal_up * HALF, ideal_down * HALF)


# ---- figures -------------------------------------------------------------------------

def code_error(low, mid, low_code, mid_code):
    """Worst error in % of the low code's currents against their share of the mid code's.

    low and mid hold (up, down) pairs taken at the same VINT points.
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

    for label, code in (("mid", MID_CODE), ("low", LOW_CODE), ("high", HIGH_CODE), ("acq", ACQ_CODE)):
        figures[f"{label}_range"], figures[f"{label}_mantissa"] = code

    # integral path
    tracking = {"mid": [], "low": []}
    for tag, prefix in (("mid", ""), ("low", "low_")):
        for vint in VINT:
            key = f"{round(vint * 100):03d}"
            up = points[f"{point_name(tag, 'up', vint, 0)}_i"]
            down = -points[f"{point_name(tag, 'dn', vint, 0)}_i"]
            figures[f"{prefix}i_up_na_{key}"] = up * 1e9
            figures[f"{prefix}i_dn_na_{key}"] = down * 1e9
            tracking[tag].append((up, down))
    figures["mismatch_pct"] = worst_mismatch(tracking["mid"] + tracking["low"])

    leaks = [points[f"{point_name('low', 'hold', vint, 0)}_i"] for vint in VINT]
    figures["low_i_min_na"] = min(min(pair) for pair in tracking["low"]) * 1e9
    figures["low_code_err_pct"] = code_error(tracking["low"], tracking["mid"], LOW_CODE, MID_CODE)
    figures["low_leak_pct"] = leak_share(leaks, tracking["low"])

    # proportional path
    proportional = []
    for tag in ("mid", "low"):
        proportional += [(points[f"{point_name(tag, 'up', vint, 0)}_q"],
                          -points[f"{point_name(tag, 'dn', vint, 0)}_q"]) for vint in VINT]
    figures["low_i_p_ua"] = min(min(pair) for pair in proportional[len(VINT):]) * 1e6
    figures["high_i_p_ua"] = points[f"{point_name('high', 'up', 0.7, 0)}_q"] * 1e6
    figures["high_i_p_dn_ua"] = -points[f"{point_name('high', 'dn', 0.7, 0)}_q"] * 1e6
    figures["high_i_i_na"] = points[f"{point_name('high', 'up', 0.7, 0)}_i"] * 1e9
    figures["prop_mismatch_pct"] = worst_mismatch(proportional)
    figures["prop_ratio"] = points[f"{point_name('low', 'up', 0.7, 0)}_q"] / points[f"{point_name('low', 'up', 0.7, 0)}_i"]

    # acquisition
    for tag, label in (("acq", "acq"), ("acqlow", "acq_low")):
        up = points[f"{point_name(tag, 'aup', 0.7, 0)}_c"]
        down = -points[f"{point_name(tag, 'adn', 0.7, 0)}_c"]
        figures[f"i_{label}_ua"], figures[f"i_{label}_dn_ua"] = up * 1e6, down * 1e6
        figures[f"{label}_mismatch_pct"] = worst_mismatch([(up, down)])
    figures["acq_vprop_na"] = max(abs(points[f"{point_name('acq', state, 0.7, 0)}_q"])
                                  for state in ("aup", "adn")) * 1e9

    errors = [points[name] for name in points
              if name.startswith(("mid_", "low_")) and "_hold_" not in name and name.endswith("_d")]
    figures["opamp_err_mv"] = max(abs(error) for error in errors) * 1e3
    follows = [points[name] for name in points if name.startswith(("low_", "high_")) and name.endswith("_f")]
    figures["pdump_err_mv"] = max(follows, key=abs) * 1e3
    figures["leak_pa"] = max(leaks, key=abs) * 1e12
    figures["cp_power_uw"] = max(points[name] for name in points
                                 if name.startswith("high_") and name.endswith("_p")) * 1e6

    # alternating decisions at the lowest and highest codes
    for tag, code, suffix, where in (("low", LOW_CODE, "", CHARGE_AT),
                                     ("high", HIGH_CODE, "_high", CHARGE_AT[::3])):
        integral, prop = [], []
        for vint, offset in where:
            name = point_name(tag, "x", vint, offset).replace("_x_", "_")
            wave = f"charge_{name}.txt"
            sim.run(charge_deck(corner, folder, tag, code, vint, offset, wave), folder, f"charge_{name}")
            record = waves.read_wrdata(Path(folder) / wave)
            if not {"time", "integral", "proportional"} <= set(record):
                raise sim.SimulationError(f"{wave} lacks a column")
            up, down = (points[f"{point_name(tag, state, vint, offset)}_i"] for state in ("up", "dn"))
            integral += path_errors(record, "integral", up, -down)
            up, down = (points[f"{point_name(tag, state, vint, offset)}_q"] for state in ("up", "dn"))
            prop += path_errors(record, "proportional", up, -down)
        figures[f"q_err_int{suffix}_pct"] = charge.signed_worst(integral)
        figures[f"q_err_prop{suffix}_pct"] = charge.signed_worst(prop)

    print(f"cp bench at {corner.name}: process {corner.process}, {corner.vdd} V, {corner.temp} C")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, charge.ChargeError, waves.WaveformError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
