#!/usr/bin/env python3
# ==============================================================================
# cp.py                  charge pump currents, matching, charge and power
# ==============================================================================
import resource
import sys
import time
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
HALF        = 20e-9              # BUP and BDN are held for one reference cycle
EDGE        = 100e-12
PAIRS       = (5, 6, 7, 8)       # up/down pairs measured, after the start-up pairs
STEP        = 200e-12            # largest step, with the charge tolerance below the signal's 64 aC
CHGTOL      = 1e-18

# ---- cold start and the bias block's ISC line -------------------------------------------
# VDD ramps over 1 us, EN rises once it is up, and REF runs from t = 0. The bias block's nodes
# at the end of that run start every later run, so it ends on a rising REF edge.
RAMP        = (0.1e-6, 1.1e-6)
EN_AT       = 1.2e-6
START       = 3e-6               # the pump's unit current must be within 1% this long after EN
COLD_END    = EN_AT + START
COLD_STEP   = 2e-9               # largest step of the cold start
POINT_STEP  = 0.5e-9             # and of each operating point
CHECK       = 0.4e-6             # ISC is compared over the last cycles and this much earlier
CYCLE       = HALF
HOLD        = 8 * CYCLE          # each operating point runs on the released line for 8 REF cycles
AVERAGE     = 4 * CYCLE          # and its currents are averaged over the last 4, since at ss and -40 C
                                 # the lowest code still moves 1.5% over the first two
QUICK_HOLD  = 2 * CYCLE          # the highest and acquisition codes' points, whose power read the same
QUICK_AVG   = CYCLE              # within 0.1 uW after two cycles at tt and 125 C
QUICK       = ("high", "acq", "start")
SETTLED     = 1e-3               # ISC within 1 mV between the two checks, and of its state at each point
# VMID is not known while the cold start runs, so it and its settled twin hold VPROP at VMID's
# design level. The mirror line's current is its diode's, 625 units that carry the ISC copy.
START_VPROP = 0.4725
MIRROR      = "@m.xcp.xmanref.msky130_fd_pr__pfet_01v8[id]"


def weight(code):
    """Proportional current of a code in units of 10 nA (m * 2^r)."""
    rng, mantissa = code
    return mantissa * 2 ** rng


def bits(code):
    """C0..C8 levels (0 or 1) of a (range, mantissa) code."""
    rng, mantissa = code
    return [(mantissa >> bit) & 1 for bit in range(6)] + [(rng >> bit) & 1 for bit in range(3)]


def supplies(cold=False):
    """Supply, and the bias block on its own supply with REF running from t = 0. A cold start
    ramps both supplies and raises EN through 1 kohm once VDD is up."""
    if cold:
        ramp = f"pwl(0 0 {RAMP[0]:.4g} 0 {RAMP[1]:.4g} {{vdd}})"
        lines = [f"vdd    vdd 0 {ramp}", f"vbias  vddb 0 {ramp}",
                 f"ven    ens 0 pwl(0 0 {EN_AT - EDGE / 2:.6g} 0 {EN_AT + EDGE / 2:.6g} {{vdd}})",
                 "ren    ens en 1k"]
    else:
        lines = ["vdd    vdd 0 {vdd}", "vbias  vddb 0 {vdd}", "ren    vddb en 1k"]
    return lines + [f"vref   refs 0 pulse(0 {{vdd}} 0 {EDGE:.4g} {EDGE:.4g} {HALF / 2 - EDGE:.4g} {HALF:.4g})",
                    "rref   refs ref 50",
                    "xbias  vddb 0 en ref iref isc vmid vlo vhi bias",
                    "cw_iref iref 0 10f",
                    "cw_isc isc 0 10f"]


def fixture(code, acq=0, vint=0.7, vprop=0.85, cold=False):
    """The supplies, held outputs, and the code through 1 kohm.

    VINT, VCTRL and VPROP are held, so each source's current is the pump's current into that
    output. VPROP sits at the bias block's VMID level plus an offset, not on the VMID buffer
    itself, which returns +-25 uA and not the 80 uA of the highest code. The pump's ISC port
    takes the bias block's ISC line.
    """
    lines = supplies(cold) + [f"vint   vint 0 {vint}",
                              f"vprop  vprop 0 {vprop:.6f}",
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


def header(corner, folder, state=None):
    """Models, cells and, once the bias block has settled, its nodes as the initial condition."""
    lines = [f".include {sim.header(corner, folder)}",
             f".include {sim.netlist(folder, ['cp', 'bias'])}",
             ".option method=trap klu"]
    if state:
        # Newton never converges directly with the held nodes, so gmin stepping starts at once
        lines += [".option noopiter",
                  ".ic " + " ".join(f"v(xbias.{node})={value:.6f}" for node, value in sorted(state.items()))]
    return lines


# ---- cold start and settled bias block -------------------------------------------------
# The switched-capacitor line has no operating point, so the bias block and the pump start cold
# with REF running, and the bias block's own nodes at the end start every later run. The .ic
# holds them only for the initial operating point, which then solves the pump on the settled
# line; from t = 0 the line runs free and each run checks that it stays put.

def bias_nodes(netlist):
    """Inner nodes of the bias subcircuit, read from the netlist."""
    nodes, ports, inside = set(), set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "bias":
            inside, ports = True, {word.lower() for word in words[2:]}
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside or words[0].startswith("."):
            continue
        if words[0][0].lower() in "rc":
            terminals = words[1:3]
        elif words[0][0].lower() == "x":
            named = [word for word in words[1:] if "=" not in word]
            terminals = named[:-1]
        else:
            raise sim.SimulationError(f"unexpected device in the bias block: {line.strip()}")
        nodes.update(word.lower() for word in terminals)
    nodes -= ports | {"0"}
    if not nodes:
        raise sim.SimulationError("no bias subcircuit in the netlist")
    return sorted(nodes)


def cold_start(corner, folder, full=True):
    """Cold start of the bias block and the pump at the acquisition code, tracking up.

    Returns the bias block's nodes at the end, the ISC and VMID levels and the pump's mirror
    line and unit currents over the REF cycle that ends START after EN. Fails if ISC still moves.
    Where only the mismatch is asked the bias block starts alone, since the pump loads the ISC
    line with gates only and its settled nodes are the same, and no start currents are returned.
    """
    nodes = bias_nodes(sim.netlist(folder, ['cp', 'bias']))
    early = (COLD_END - CHECK - 2 * CYCLE, COLD_END - CHECK)
    late = (COLD_END - 2 * CYCLE, COLD_END)
    window = f"from={COLD_END - CYCLE:.6g} to={COLD_END:.6g}"
    saved = " ".join(f"v(xbias.{node})" for node in nodes)
    if full:
        lines = [f"* cold start of the bias block and the pump at {corner.name}"]
        lines += header(corner, folder) + fixture(ACQ_CODE, vprop=START_VPROP * corner.vdd, cold=True)
        lines += steering({"bup": "{vdd}"})
        lines += [".control", f"save v(isc) v(vmid) i(vint) i(vprop) {MIRROR} {saved}",
                  f"tran {COLD_STEP:.4g} {COLD_END:.6g} 0 {COLD_STEP:.4g}",
                  f"let mirror = {MIRROR}",
                  f"meas tran start_m avg mirror {window}",
                  f"meas tran start_i avg i(vint) {window}",
                  f"meas tran start_q avg i(vprop) {window}"]
    else:
        lines = [f"* cold start of the bias block at {corner.name}"] + header(corner, folder) + supplies(cold=True)
        lines += [".control", f"save v(isc) v(vmid) {saved}", f"tran {COLD_STEP:.4g} {COLD_END:.6g} 0 {COLD_STEP:.4g}"]
    lines += [f"meas tran isc_early avg v(isc) from={early[0]:.6g} to={early[1]:.6g}",
              f"meas tran isc_late avg v(isc) from={late[0]:.6g} to={late[1]:.6g}",
              f"meas tran vmid_late avg v(vmid) from={late[0]:.6g} to={late[1]:.6g}"]
    lines += [f"meas tran node{index} find v(xbias.{node}) at={COLD_END:.6g}" for index, node in enumerate(nodes)]
    lines += [".endc", ".end"]
    names = ["isc_early", "isc_late", "vmid_late"] + (["start_m", "start_i", "start_q"] if full else [])
    names += [f"node{index}" for index in range(len(nodes))]
    found = sim.measures(sim.run("\n".join(lines), folder, "cold"), names)
    drift = found["isc_late"] - found["isc_early"]
    if abs(drift) > SETTLED:
        raise sim.SimulationError(f"the ISC line still moves {drift * 1e3:.3g} mV in the last {CHECK * 1e6:.2g} us")
    if found["isc_late"] < 0.3:
        raise sim.SimulationError(f"the ISC line sits at {found['isc_late']:.3g} V, so the bias block is off")
    if not 0.3 * corner.vdd < found["vmid_late"] < 0.6 * corner.vdd:
        raise sim.SimulationError(f"VMID sits at {found['vmid_late']:.3g} V")
    state = {node: found[f"node{index}"] for index, node in enumerate(nodes)}
    start = {kind: found[f"start_{kind}"] for kind in "miq"} if full else None
    return state, found["isc_late"], drift, found["vmid_late"], start


# ---- operating points --------------------------------------------------------------
# Each state sets (ACQ, PUP, PDN, BUP, BDN); hold has both tracking inputs low, which the
# detector never drives, to expose the leakage into VINT. A point is (tag, code, state, VINT,
# VPROP offset from VMID); the start point holds VPROP where the cold start held it.
STATES = {"up": (0, 0, 0, 1, 0), "dn": (0, 0, 0, 0, 1), "hold": (0, 0, 0, 0, 0),
          "aup": (1, 1, 0, 0, 1), "adn": (1, 0, 1, 1, 0)}


def point_name(tag, state, vint, offset):
    return f"{tag}_{state}_{round(vint * 100):03d}_{'m' if offset < 0 else 'p'}{abs(round(offset * 100)):02d}"


def dc_deck(corner, folder, points, state, vmid):
    """One run of HOLD (QUICK_HOLD) from the settled bias block at each point, its currents
    averaged over the last AVERAGE (QUICK_AVG), whole REF cycles."""
    lines = [f"* charge pump operating points on the ISC line at {corner.name}"]
    lines += header(corner, folder, state) + fixture(LOW_CODE, vprop=vmid) + steering({})
    lines += [".control",
              f"save i(vint) i(vprop) i(vctrl) i(vdd) v(vdd) v(vint) v(vprop) v(isc) v(xcp.dump) v(xcp.pdump) {MIRROR}"]
    for tag, code, state_name, vint, offset in points:
        acq, pup, pdn, bup, bdn = STATES[state_name]
        name = point_name(tag, state_name, vint, offset)
        level = START_VPROP * corner.vdd if tag == "start" else vmid + offset
        hold, average = (QUICK_HOLD, QUICK_AVG) if tag in QUICK else (HOLD, AVERAGE)
        window = f"from={hold - average:.6g} to={hold:.6g}"
        for index, bit in enumerate(bits(code)):
            lines.append(f"alter vc{index} dc = {corner.vdd if bit else 0}")
        for source, bit in (("vacq", acq), ("vpup", pup), ("vpdn", pdn), ("vbup", bup), ("vbdn", bdn)):
            lines.append(f"alter {source} dc = {corner.vdd if bit else 0}")
        lines += [f"alter vint dc = {vint}",
                  f"alter vprop dc = {level:.6f}",
                  f"tran {POINT_STEP:.4g} {hold:.6g} {hold - average - 2 * POINT_STEP:.6g} {POINT_STEP:.4g}",
                  "let power = -i(vdd) * v(vdd)", "let error = v(xcp.dump) - v(vint)",
                  "let follow = v(xcp.pdump) - v(vprop)", f"let mirror = {MIRROR}"]
        for kind, vector in (("i", "i(vint)"), ("q", "i(vprop)"), ("c", "i(vctrl)"), ("p", "power"),
                             ("d", "error"), ("f", "follow"), ("s", "v(isc)"), ("m", "mirror")):
            lines.append(f"meas tran {name}_{kind} avg {vector} {window}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def plan(full):
    """Operating points: at a supply where only cp_mismatch is asked, the mid and lowest codes'
    tracking currents alone."""
    points = [(tag, code, state, vint, 0.0) for tag, code in (("mid", MID_CODE), ("low", LOW_CODE))
              for state in ("up", "dn") for vint in VINT]
    if not full:
        return points
    points.append(("start", ACQ_CODE, "up", 0.7, 0.0))
    points += [("low", LOW_CODE, "hold", vint, 0.0) for vint in VINT]
    points += [("low", LOW_CODE, state, vint, offset) for state in ("up", "dn") for vint, offset in CHARGE_AT]
    points += [("high", HIGH_CODE, state, vint, offset) for state in ("up", "dn")
               for vint, offset in CHARGE_AT[::3] + ((0.7, 0.0),)]
    return points + [("acq", ACQ_CODE, state, 0.7, 0.0) for state in ("aup", "adn")]


def operating_points(corner, folder, state, isc, vmid, full):
    """Currents into VINT, VPROP and VCTRL, power, buffer errors and the mirror line's current
    at every point of the plan. Fails where the ISC line is more than SETTLED from its settled level.
    """
    points = plan(full)
    log = sim.run(dc_deck(corner, folder, points, state, vmid), folder, "dc")
    names = [f"{point_name(tag, *where)}_{kind}" for tag, _, *where in points for kind in "iqcpdfsm"]
    found = sim.measures(log, names)
    for tag, _, *where in points:
        line = found[f"{point_name(tag, *where)}_s"]
        if abs(line - isc) > SETTLED:
            raise sim.SimulationError(f"ISC moved {(line - isc) * 1e3:.3g} mV at {point_name(tag, *where)}")
    return {name: found[name] for name in names}


# ---- alternating decisions ----------------------------------------------------------

def charge_deck(corner, folder, tag, code, vint, offset, wave, state, vmid):
    stop = HALF + (max(PAIRS) + 1) * 2 * HALF + HALF
    up = f"pulse(0 {{vdd}} {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {2 * HALF:.4g})"
    down = f"pulse({{vdd}} 0 {HALF:.4g} {EDGE:.4g} {EDGE:.4g} {HALF - EDGE:.4g} {2 * HALF:.4g})"
    lines = [f"* alternating decisions, {tag} code at VINT = {vint} V and VMID {offset:+} V, {corner.name}"]
    lines += header(corner, folder, state) + fixture(code, vint=vint, vprop=vmid + offset)
    lines += [f".option chgtol={CHGTOL:.4g}"] + steering({"bup": up, "bdn": down})
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
              "let integral = i(vint)", "let proportional = i(vprop)", "let line = v(isc)",
              f"wrdata {wave} integral proportional line", ".endc", ".end"]
    return "\n".join(lines)


def windows():
    """Window edges, from one 50% input edge to the next, so each holds its own switching charge."""
    period = 2 * HALF
    first = HALF + EDGE / 2 + min(PAIRS) * period
    return [first + index * HALF for index in range(2 * len(PAIRS) + 1)]


def line_mean(record, start, stop):
    """Time average of the ISC line between start and stop."""
    samples = [(time, level) for time, level in zip(record["time"], record["line"]) if start <= time <= stop]
    if len(samples) < 2:
        raise sim.SimulationError("the charge run holds no ISC samples in its windows")
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(samples, samples[1:]))
    return area / (samples[-1][0] - samples[0][0])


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
    started = time.monotonic()
    corner = sim.corner()
    folder = sim.workdir("cp")
    # at a supply other than the corner's own only cp_mismatch is asked
    own = sim.CORNERS.get(corner.name, {}).get("vdd", corner.vdd)
    full = abs(corner.vdd - own) < 1e-6
    state, isc, drift, vmid, start = cold_start(corner, folder, full)
    points = operating_points(corner, folder, state, isc, vmid, full)
    figures = {"isc_line_v": isc, "isc_drift_mv": drift * 1e3, "vmid_v": vmid}

    # cold start
    if full:
        settled = {kind: points[f"{point_name('start', 'up', 0.7, 0)}_{kind}"] for kind in "miq"}
        figures["isc_start_err_pct"] = charge.start_error([start[kind] for kind in "miq"], [settled[kind] for kind in "miq"])
        figures["start_mirror_err_pct"] = charge.start_error([start["m"]], [settled["m"]])
        figures["start_int_err_pct"] = charge.start_error([start["i"]], [settled["i"]])
        figures["start_prop_err_pct"] = charge.start_error([start["q"]], [settled["q"]])
        figures["start_mirror_na"] = start["m"] * 1e9
        figures["settled_mirror_na"] = settled["m"] * 1e9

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
    if not full:
        report(corner, figures, started)
        return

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
    up = points[f"{point_name('acq', 'aup', 0.7, 0)}_c"]
    down = -points[f"{point_name('acq', 'adn', 0.7, 0)}_c"]
    figures["i_acq_ua"], figures["i_acq_dn_ua"] = up * 1e6, down * 1e6
    figures["acq_mismatch_pct"] = worst_mismatch([(up, down)])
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

    # alternating decisions at the lowest code
    integral, prop = [], []
    for vint, offset in CHARGE_AT:
        name = point_name("low", "x", vint, offset).replace("_x_", "_")
        wave = f"charge_{name}.txt"
        sim.run(charge_deck(corner, folder, "low", LOW_CODE, vint, offset, wave, state, vmid), folder, f"charge_{name}")
        record = waves.read_wrdata(Path(folder) / wave)
        if not {"time", "integral", "proportional", "line"} <= set(record):
            raise sim.SimulationError(f"{wave} lacks a column")
        moved = line_mean(record, windows()[0], windows()[-1]) - isc
        if abs(moved) > SETTLED:
            raise sim.SimulationError(f"ISC moved {moved * 1e3:.3g} mV in {wave}")
        up, down = (points[f"{point_name('low', state, vint, offset)}_i"] for state in ("up", "dn"))
        integral += path_errors(record, "integral", up, -down)
        up, down = (points[f"{point_name('low', state, vint, offset)}_q"] for state in ("up", "dn"))
        prop += path_errors(record, "proportional", up, -down)
    figures["q_err_int_pct"] = charge.signed_worst(integral)
    figures["q_err_prop_pct"] = charge.signed_worst(prop)
    report(corner, figures, started)


def report(corner, figures, started):
    # ngspice's own processor time, beside the wall-clock time that a shared machine stretches
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["sim_cpu_min"] = (used.ru_utime + used.ru_stime) / 60
    figures["sim_wall_min"] = (time.monotonic() - started) / 60
    print(f"cp bench at {corner.name}: process {corner.process}, {corner.vdd} V, {corner.temp} C")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, charge.ChargeError, waves.WaveformError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
