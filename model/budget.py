#!/usr/bin/env python3
# ==============================================================================
# budget.py              the ring's phase-noise budget estimate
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
from leajit import bands, phase_noise, sim, waves  # noqa: E402

TARGET = 800e6
LOW, HIGH = 0.4, 1.3           # control range of VCTRL
OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 9)  # .noise points, two a decade
STAGES = ("a", "b", "c")
SUPPLIES = ("VDD", "VSS")
TUNING_PORTS = ("VCTRL", "VPROP")
RAIL_MARGIN = 0.15             # a gate this close to a rail is a switch's, further in a bias line's

# Operating point search
SEARCH_STEPS = 50              # time steps a cycle
SEARCH_SETTLE = 5e-9           # EN rises at 1 ns, and the lines and the converters settle
SEARCH_CYCLES = 10
FASTEST = 2.6e9                # the top band's upper guess, each band below adds 0.2 of the load
MARGIN = 2.5                   # a band may run this far below its guess
SWEEP = np.round(np.arange(LOW, HIGH + 1e-9, 0.15), 3)
HIT = 0.01                     # the kick run must land within this of TARGET

# Kick run. Every kick window holds SETTLE_EDGES edges for the ring to settle and FIT_EDGES for
# the fit, which also serve as the next window's edges before its kick. Empty windows measure
# what the fit reads with no kick.
KICKS_PER_STAGE = 12
EMPTY_WINDOWS = 4
SETTLE_EDGES = 3
FIT_EDGES = 3
WINDOW_CYCLES = SETTLE_EDGES + FIT_EDGES + 1
KICK_CHARGE = 2e-15            # about 1% of q_max
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
KICK_STEPS = 200               # time steps a cycle
LEAD = 12e-9                   # before the first kick window
TAIL_CYCLES = 6                # after the last window, the cycle the bias points come from
WORST_EMPTY = 0.05             # empty windows' largest reading, as a share of the largest kick's
STAGE_SWING = 0.5              # of VDD at least, since the starved stages stop short of the rails
FROZEN_POINTS = 32
CAP_FREQUENCY = 1e9            # AC point at which a stage node's capacitance is read
LINE_FREQUENCY = 1e3           # AC point of the lines' transconductance into the stage nodes

GROUPS = ("inverter NMOS", "inverter PMOS", "starving devices", "switches", "converters", "bias lines", "other")

# Bench nets for the ring's ports
PORTS = {"VDD": "vdd_ring", "VSS": "0", "VCTRL": "vctrl", "VPROP": "vprop", "IB": "ib", "B0": "b0", "B1": "b1",
         "B2": "b2", "B3": "b3", "EN": "en", "CK": "ck", "VMID": "vmid", "VLO": "vlo", "VHI": "vhi"}


class BudgetError(RuntimeError):
    pass


# ---- ring netlist -----------------------------------------------------------------

class Device:
    def __init__(self, name, kind, nets, model):
        self.name, self.kind, self.nets, self.model = name, kind, nets, model
        self.group = None

    @property
    def channel(self):
        return (self.nets[0], self.nets[2]) if self.kind in "np" else tuple(self.nets[:2])

    @property
    def gate(self):
        return self.nets[1] if self.kind in "np" else None


def read_ring(path):
    """Ports and devices of the ring subcircuit, with + continuations joined."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"no ring netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, ports, devices = False, None, {}
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == "ring":
            inside, ports = True, words[2:]
            continue
        if key == ".ends" and inside:
            break
        if not inside:
            continue
        if key.startswith("."):
            raise BudgetError(f"{path.name}: the ring holds a line the budget does not read: {line}")
        if key.startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise BudgetError(f"{path.name}: {words[0]} is not a kit device")
            nets = words[1:words.index(model)]
            if "fet" in model:
                if len(nets) != 4:
                    raise BudgetError(f"{path.name}: {words[0]} needs four nets")
                kind = "n" if "nfet" in model else "p"
            elif "res" in model:
                kind = "r"
            elif "cap" in model:
                kind = "c"
            else:
                raise BudgetError(f"{path.name}: {words[0]} is a kit device the budget does not know ({model})")
            devices[words[0].lower()] = Device(words[0].lower(), kind, nets, model)
        elif key.startswith("c") and len(words) >= 4:
            devices[key] = Device(key, "c", words[1:3], "wire")
        else:
            raise BudgetError(f"{path.name}: the ring holds a line the budget does not read: {line}")
    if ports is None:
        raise BudgetError(f"{path.name} holds no .subckt ring")
    missing = [node for node in STAGES if not any(node in device.nets for device in devices.values())]
    if missing:
        raise BudgetError(f"{path.name}: the ring has no stage node {', '.join(missing)}")
    unknown = [port for port in ports if port.upper() not in PORTS]
    if unknown:
        raise BudgetError(f"{path.name}: the budget does not know how to drive the ring's port(s) {', '.join(unknown)}")
    return ports, devices


def _components(devices, seeds, kinds, stop):
    """Devices reached from the seed nets through the channels of the given kinds, never through stop."""
    reached, nets, todo = set(), set(seeds), list(seeds)
    while todo:
        net = todo.pop()
        for device in devices.values():
            if device.kind in kinds and net in device.channel and device.name not in reached:
                reached.add(device.name)
                for other in device.channel:
                    if other not in nets and other not in stop:
                        nets.add(other)
                        todo.append(other)
    return reached


def classify(ports, devices, levels, vdd):
    """Group every ring device, and find the bias lines at the starving gates.

    A stage is every transistor reached from its node through channels without crossing a supply.
    There a gate on a stage node makes an inverter, a gate at an analog level a starving device,
    and any other gate a switch. levels holds the DC voltage of each ring net.
    """
    supplies = {port for port in ports if port.upper() in SUPPLIES}
    stage_of, lines = {}, []
    for node in STAGES:
        for name in _components(devices, [node], "np", supplies):
            stage_of[name] = node
    for name, node in stage_of.items():
        device = devices[name]
        gate = device.gate
        if gate in STAGES:
            device.group = "inverter NMOS" if device.kind == "n" else "inverter PMOS"
            continue
        if gate not in levels:
            raise BudgetError(f"no DC level of the ring net {gate} at {name}'s gate")
        if RAIL_MARGIN < levels[gate] < vdd - RAIL_MARGIN:
            device.group = "starving devices"
            if gate not in lines:
                lines.append(gate)
        else:
            device.group = "switches"
    seeds = [net for device in devices.values() if device.kind in "np" and device.gate in
             {port for port in ports if port.upper() in TUNING_PORTS} for net in device.channel]
    converters = _components(devices, seeds, "npr", supplies) - set(stage_of)
    feeds = lines + [port for port in ports if port.upper() == "IB"]
    fixed = _components(devices, feeds, "npr", supplies) - set(stage_of) - converters
    for device in devices.values():
        if device.group is None:
            device.group = ("converters" if device.name in converters else "bias lines" if device.name in fixed
                            else "other")
    for group in ("inverter NMOS", "inverter PMOS", "starving devices"):
        if not any(device.group == group for device in devices.values()):
            raise BudgetError(f"the ring has no {group}")
    return stage_of, sorted(lines)


# ---- decks ------------------------------------------------------------------------

def deck(header, netlist, ports, control, vctrl, enable=None, extra="", loads=True):
    """The budget's bench: the bias block, the loop filter's R_P and C_P, the ring and its loads,
    as in the ring bench. The stimulus resistors are bench parts, so they are noiseless."""
    enable = enable or "pulse(0 {vdd} 1n 100p 100p 1 2)"
    pins = " ".join(PORTS[port.upper()] for port in ports)
    return f"""ring phase-noise budget
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* supplies
vring  vdd_ring 0 {{vdd}}
vload  vdd_load 0 {{vdd}}

* bias block at this corner, its reference clocked at 50 MHz through 50 ohm
vben   ben_src 0 {{vdd}}
rben   ben_src ben 1k noisy=0
vref   ref_src 0 pulse(0 {{vdd}} 0 100p 100p 9.9n 20n)
rref   ref_src ref 50 noisy=0
xbias  vdd_load 0 ben ref ib isc vmid vlo vhi bias

* VPROP from R_P and C_P returned to VMID, the integral part following VCTRL
rhold  vctrl_src lfctrl 1k noisy=0
vpre   pre_src 0 dc 0
rpre   pre_src lfpre 1k noisy=0
rsel   pre_src lfsel 1k noisy=0
xlf    lfctrl lfctrl vprop 0 vmid vlo vhi lfpre lfsel lf

* codes, enable and control voltage through 1 kohm
vb0    b0_src 0 dc 0
vb1    b1_src 0 dc 0
vb2    b2_src 0 dc 0
vb3    b3_src 0 dc 0
rb0    b0_src b0 1k noisy=0
rb1    b1_src b1 1k noisy=0
rb2    b2_src b2 1k noisy=0
rb3    b3_src b3 1k noisy=0
ven    en_src 0 {enable}
ren    en_src en 1k noisy=0
vctrl  vctrl_src 0 {vctrl}
rctrl  vctrl_src vctrl 1k noisy=0

xring  {pins} ring
{extra}
{LOADS if loads else ''}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


LOADS = """* loads: divider held in reset at N = 16, output buffer into 50 fF
vlow   low_src 0 dc 0
vhigh  high_src 0 {vdd}
rrstb  low_src rstb 1k noisy=0
rn0    low_src n0 1k noisy=0
rn1    low_src n1 1k noisy=0
rn2    low_src n2 1k noisy=0
rn3    low_src n3 1k noisy=0
rn4    high_src n4 1k noisy=0
xdiv   vdd_load 0 ck rstb n0 n1 n2 n3 n4 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 div_out div
xobuf  vdd_load 0 ck clkout obuf
cout   clkout 0 50f
"""


def band_control(band, vdd):
    return [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]


class Runner:
    """sim.run with the simulation minutes added up."""

    def __init__(self, folder):
        self.folder, self.seconds = Path(folder), 0.0

    def __call__(self, text, name):
        started = time.monotonic()
        try:
            return sim.run(text, self.folder, name)
        finally:
            self.seconds += time.monotonic() - started


# ---- operating point ---------------------------------------------------------------

def levels(run, header, netlist, ports, devices):
    """DC level of every ring net and of VMID, with the ring stopped (EN low)."""
    nets = sorted({net for device in devices.values() for net in device.nets} - set(ports))
    control = ["op", "let vmid_v = v(vmid)", "print vmid_v"]
    probes = [f"v(xring.{net})" for net in nets]
    probes += ["0" if PORTS[port.upper()] == "0" else f"v({PORTS[port.upper()]})" for port in ports]
    for index, probe in enumerate(probes):
        control += [f"let net_{index} = {probe}", f"print net_{index}"]
    log = run(deck(header, netlist, ports, "\n".join(control), f"dc {bands.VMID}", enable="dc 0", loads=False),
              "budget_levels")
    found = sim.measures(log, ["vmid_v"] + [f"net_{index}" for index in range(len(probes))])
    return found["vmid_v"], {net: found[f"net_{index}"] for index, net in enumerate(nets + list(ports))}


def _frequency(path, start):
    data = waves.read_wrdata(path)
    ck = data["v(ck)"]
    late = data["time"] > start
    low, high = np.percentile(ck[late], [1, 99])
    if high - low < 0.8 * sim.corner().vdd:
        raise BudgetError(f"{path.name}: CK swings only {high - low:.3f} V, the ring does not run")
    rising = waves.crossings(data["time"], ck, (low + high) / 2)
    return waves.frequency(rising, start=start)


def _runs(run, header, netlist, ports, name, settings, guess):
    """Frequency of CK for each (band, VCTRL) setting, one transient each, in one deck."""
    vdd = sim.corner().vdd
    control = []
    for index, (band, volts) in enumerate(settings):
        step = 1 / (SEARCH_STEPS * guess[band])
        stop = SEARCH_SETTLE + (SEARCH_CYCLES + 2) * MARGIN / guess[band]
        control += band_control(band, vdd) + [f"alter vctrl dc={volts:.4f}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                                              f"wrdata {name}_{index}.txt v(ck)", "destroy all"]
    run(deck(header, netlist, ports, "\n".join(control), f"dc {settings[0][1]:.4f}"), f"budget_{name}")
    return [_frequency(run.folder / f"{name}_{index}.txt", SEARCH_SETTLE) for index in range(len(settings))]


def search(run, header, netlist, ports, vmid):
    """Band and VCTRL for TARGET as the ring bench finds them: the band nearest at VMID, then the
    parabola through the three points nearest TARGET on that band's sweep.

    The frequency at VMID rises with the band, so the two bands about TARGET are found by halving,
    and each run's time step comes from an upper guess that the previous runs correct.
    """
    guess = {band: FASTEST / (1 + 0.2 * (15 - band)) for band in range(16)}
    at_mid, low, high = {}, 0, 15
    while high - low > 1:
        band = (low + high) // 2
        at_mid[band] = _runs(run, header, netlist, ports, f"halve_b{band:02d}", [(band, vmid)], guess)[0]
        low, high = (band, high) if at_mid[band] < TARGET else (low, band)
    for band in (low, high):
        if band not in at_mid:
            at_mid[band] = _runs(run, header, netlist, ports, f"halve_b{band:02d}", [(band, vmid)], guess)[0]
    if not at_mid[low] <= TARGET <= at_mid[high]:
        raise BudgetError(f"no band reaches {TARGET / 1e6:.0f} MHz at VMID (bands {low} and {high} run at "
                          f"{at_mid[low] / 1e6:.1f} and {at_mid[high] / 1e6:.1f} MHz)")
    ranked = sorted((low, high), key=lambda band: abs(at_mid[band] - TARGET))
    for band in ranked:
        guess[band] = 1.3 * at_mid[band] * (1 + 0.5 * (HIGH - vmid))
        freq = np.array(_runs(run, header, netlist, ports, f"sweep_b{band:02d}", [(band, volts) for volts in SWEEP], guess))
        try:
            return band, bands.solve({band: (SWEEP, freq)}, band, TARGET), at_mid
        except bands.BandError as error:
            print(f"band {band} does not place {TARGET / 1e6:.0f} MHz: {error}")
    raise BudgetError(f"neither band {ranked[0]} nor band {ranked[1]} places {TARGET / 1e6:.0f} MHz")


# ---- impulse sensitivity function --------------------------------------------------------

def kicks(run, header, netlist, ports, band, vctrl, lines):
    """The ISF from one transient of KICKS_PER_STAGE charge kicks on each stage node.

    Kicks go to a, b and c in turn, and EMPTY_WINDOWS windows without a kick are spread among
    them. Each kick's phase is read against its own node's rising edge, so the three nodes give
    samples of one function, which holds for stages of one size.
    """
    vdd = sim.corner().vdd
    period = 1 / TARGET
    order = []
    for index in range(KICKS_PER_STAGE * len(STAGES)):
        order.append(STAGES[index % len(STAGES)])
        if (index + 1) % (KICKS_PER_STAGE * len(STAGES) // EMPTY_WINDOWS) == 0:
            order.append(None)
    # a golden-ratio step of phase between windows spreads the kicks over the cycle
    spread = (math.sqrt(5) - 1) / 2
    windows = []
    for index, node in enumerate(order):
        when = LEAD + (index * WINDOW_CYCLES + (index * spread) % 1) * period
        windows.append((node, when))
    stop = LEAD + (len(order) * WINDOW_CYCLES + TAIL_CYCLES) * period
    peak = KICK_CHARGE / (KICK_RISE + KICK_FLAT)
    sources = []
    for node in STAGES:
        points = ["0 0"]
        for owner, when in windows:
            if owner == node:
                points += [f"{when:.6e} 0", f"{when + KICK_RISE:.6e} {peak:.6e}",
                           f"{when + KICK_RISE + KICK_FLAT:.6e} {peak:.6e}", f"{when + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
        sources.append(f"ikick_{node} 0 xring.{node} pwl({' '.join(points)})")
    step = period / KICK_STEPS
    probes = " ".join(f"v(xring.{net})" for net in list(STAGES) + lines)
    control = band_control(band, vdd) + [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                                         f"wrdata kicks.txt v(ck) {probes}", "destroy all"]
    run(deck(header, netlist, ports, "\n".join(control), f"dc {vctrl:.5f}", extra="\n".join(sources)), "budget_kicks")

    data = waves.read_wrdata(run.folder / "kicks.txt")
    late = data["time"] > LEAD
    low, high = np.percentile(data["v(ck)"][late], [1, 99])
    if high - low < 0.8 * vdd:
        raise BudgetError(f"CK swings only {high - low:.3f} V, the ring does not run")
    rising = {}
    for node in STAGES:
        values = data[f"v(xring.{node})"]
        low, high = np.percentile(values[late], [1, 99])
        if high - low < STAGE_SWING * vdd:
            raise BudgetError(f"stage node {node} swings only {high - low:.3f} V, the ring does not run")
        rising[node] = phase_noise.rising_edges(data["time"], values, low, high)
    reference = rising["a"]
    centre = KICK_RISE + KICK_FLAT / 2
    phases, values, empty, nodes = [], [], [], []
    for node, when in windows:
        shift, local = phase_noise.kick_shift(reference, when, SETTLE_EDGES, FIT_EDGES)
        dphi = -phase_noise.TWO_PI * shift / local
        if node is None:
            empty.append(dphi)
            continue
        phases.append(phase_noise.phase_of(when + centre, rising[node]))
        values.append(dphi / KICK_CHARGE)
        nodes.append(node)
    values = np.array(values)
    largest = float(np.max(np.abs(values)) * KICK_CHARGE)
    if max(abs(value) for value in empty) > WORST_EMPTY * largest:
        raise BudgetError(f"a window without a kick reads {max(np.abs(empty)):.2e} rad against "
                          f"{largest:.2e} rad at the largest kick")
    freq = waves.frequency(reference, start=LEAD)
    tail = reference[reference > windows[-1][1] + (WINDOW_CYCLES - 1) * period]
    if len(tail) < 3:
        raise BudgetError("the kick run ends with too few clean cycles")
    return {"phases": np.array(phases), "per_charge": values, "nodes": nodes, "empty": np.array(empty),
            "freq": freq, "data": data, "rising": rising, "cycle": (tail[-3], tail[-2])}


def node_spread(found, q_max):
    """RMS gap between each node's kicks and the ISF of the other nodes' kicks, as a share of the
    ISF's peak. It stays small where the stages match, which pooling the kicks assumes."""
    spread = {}
    phases, values = found["phases"], found["per_charge"] * q_max
    peak = float(np.max(np.abs(values)))
    for node in STAGES:
        mine = np.array([owner == node for owner in found["nodes"]])
        others = phase_noise.isf(phases[~mine], values[~mine], least=mine.size // 2, widest=math.pi / 2)
        gap = values[mine] - phase_noise.isf_at(others, phases[mine])
        spread[node] = float(np.sqrt(np.mean(gap ** 2)) / peak)
    return spread


# ---- noise at the cycle's bias points ---------------------------------------------------------

def frozen(run, header, netlist, ports, band, vctrl, found, lines, stage_of):
    """Noise into the stage nodes at FROZEN_POINTS bias points of one clean cycle.

    At each point the stage nodes and the bias lines are held by sources at their values in the
    kick run, so each stage device's noise is the current it drives into its node. The same points
    give the lines' transconductance into each node and each node's capacitance.
    """
    vdd = sim.corner().vdd
    data, rising = found["data"], found["rising"]
    start, stop = found["cycle"]
    times = start + (np.arange(FROZEN_POINTS) + 0.5) / FROZEN_POINTS * (stop - start)
    held = {net: np.interp(times, data["time"], data[f"v(xring.{net})"]) for net in list(STAGES) + lines}
    inside = (data["time"] >= start) & (data["time"] <= stop)
    line_levels = {line: float(np.mean(data[f"v(xring.{line})"][inside])) for line in lines}
    swing = {node: float(np.ptp(data[f"v(xring.{node})"][inside])) for node in STAGES}

    extra = [f"vf_{node} xring.{node} 0 dc {held[node][0]:.6f}" for node in STAGES]
    extra += [f"vl_{line} xring.{line} 0 dc {line_levels[line]:.6f}" for line in lines]
    extra += ["* the three node currents summed into one output, each stage device reaches only its own",
              "hs_a sum_a 0 vf_a 1", "hs_b sum_b sum_a vf_b 1", "hs_c sum_c sum_b vf_c 1",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0"]
    control = band_control(band, vdd)
    for point in range(FROZEN_POINTS):
        control += [f"alter vf_{node} dc={held[node][point]:.6f}" for node in STAGES]
        control += [f"noise v(sum_c) vnin dec 2 {OFFSETS[0]:.4g} {OFFSETS[-1]:.4g} 1",
                    "setplot noise1", f"wrdata frozen_{point:02d}.txt all", "destroy all"]
        for line in lines:
            control += [f"alter @vl_{line}[acmag]=1", f"ac lin 1 {LINE_FREQUENCY:g} {LINE_FREQUENCY:g}"]
            control += [f"let g_{point}_{line}_{node} = real(i(vf_{node}))" for node in STAGES]
            control += [f"print g_{point}_{line}_{node}" for node in STAGES]
            control += ["destroy all", f"alter @vl_{line}[acmag]=0"]
        for node in STAGES:
            control += [f"alter @vf_{node}[acmag]=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                        f"let c_{point}_{node} = -imag(i(vf_{node})) / (2 * pi * {CAP_FREQUENCY:g})",
                        f"print c_{point}_{node}", "destroy all", f"alter @vf_{node}[acmag]=0"]
    text = deck(header, netlist, ports, "\n".join(control), f"dc {vctrl:.5f}", enable=f"dc {vdd}",
                extra="\n".join(extra), loads=False)
    log = run(text, "budget_frozen")
    names = [f"g_{point}_{line}_{node}" for point in range(FROZEN_POINTS) for line in lines for node in STAGES]
    names += [f"c_{point}_{node}" for point in range(FROZEN_POINTS) for node in STAGES]
    measured = sim.measures(log, names)
    gain = {(line, node): np.array([measured[f"g_{point}_{line}_{node}"] for point in range(FROZEN_POINTS)])
            for line in lines for node in STAGES}
    capacitance = {node: float(np.mean([measured[f"c_{point}_{node}"] for point in range(FROZEN_POINTS)]))
                   for node in STAGES}

    densities = {}
    for point in range(FROZEN_POINTS):
        columns = phase_noise.read_noise(run.folder / f"frozen_{point:02d}.txt")
        if not np.allclose(columns["frequency"], OFFSETS, rtol=1e-6):
            raise BudgetError(f"frozen point {point}: the noise is not at the budget's offsets")
        for (element, kind), value in phase_noise.noise_sources(columns).items():
            path = phase_noise.owner(element, 2)
            name = path.split(".")[1]
            if not path.startswith("xring.") or name not in stage_of:
                continue
            table = densities.setdefault((name, kind), np.zeros((FROZEN_POINTS, len(OFFSETS))))
            table[point] += value
    missing = [name for name in stage_of if (name, "white") not in densities]
    if missing:
        raise BudgetError(f"no noise from stage device(s) {', '.join(missing)}")
    phases = {node: np.array([phase_noise.phase_of(when, rising[node]) for when in times]) for node in STAGES}
    return {"times": times, "phases": phases, "gain": gain, "capacitance": capacitance, "swing": swing,
            "densities": densities, "line_levels": line_levels}


# ---- bias lines as FM ------------------------------------------------------------------

def fm(run, header, netlist, ports, band, vctrl, lines, weights):
    """Frequency noise of the lines in Hz^2/Hz, split by device, at the DC point with EN high.

    The lines are gates, so their noise does not depend on where the stages sit, as in the ring
    bench. The E sources only form the weighted sum and load nothing.
    """
    vdd = sim.corner().vdd
    chain = []
    for index, line in enumerate(lines):
        below = f"fm{index - 1}" if index else "0"
        chain.append(f"efm{index} fm{index} {below} xring.{line} 0 {weights[line]:.6e}")
    chain += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0"]
    control = band_control(band, vdd) + [
        f"noise v(fm{len(lines) - 1}) vnin dec 2 {OFFSETS[0]:.4g} {OFFSETS[-1]:.4g} 1",
        "setplot noise1", "wrdata fm.txt all", "destroy all"]
    run(deck(header, netlist, ports, "\n".join(control), f"dc {vctrl:.5f}", enable=f"dc {vdd}",
             extra="\n".join(chain), loads=False), "budget_fm")

    columns = phase_noise.read_noise(run.folder / "fm.txt")
    if not np.allclose(columns["frequency"], OFFSETS, rtol=1e-6):
        raise BudgetError("the lines' noise is not at the budget's offsets")
    found = {}
    for (element, kind), value in phase_noise.noise_sources(columns).items():
        path = phase_noise.owner(element, 2)
        device = path.split(".")[1] if path.startswith("xring.") else path
        key = (device, kind)
        found[key] = found.get(key, 0) + value
    return found


# ---- budget ----------------------------------------------------------------------------

def measure(netlist_path, band=None, vctrl=None):
    """Every run of the budget: levels, operating point, kicks, frozen points and the lines' noise."""
    where = sim.corner()
    folder = sim.workdir("budget")
    run = Runner(folder)
    header = sim.header(where, folder)
    ports, devices = read_ring(netlist_path)
    others = [ROOT / "analog" / f"{block}.sp" for block in ("div", "obuf", "bias", "lf")]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in [Path(netlist_path), *others]))

    vmid, dc_levels = levels(run, header, netlist, ports, devices)
    stage_of, lines = classify(ports, devices, dc_levels, where.vdd)
    print(f"vmid_v = {vmid:.4f}")
    print(f"bias lines at the starving gates: {', '.join(lines)}")
    if band is None or vctrl is None:
        band, vctrl, _ = search(run, header, netlist, ports, vmid)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")

    found = kicks(run, header, netlist, ports, band, vctrl, lines)
    if abs(found["freq"] / TARGET - 1) > HIT:
        raise BudgetError(f"the kick run's ring runs at {found['freq'] / 1e6:.2f} MHz, not within "
                          f"{100 * HIT:.0f}% of {TARGET / 1e6:.0f} MHz")
    points = frozen(run, header, netlist, ports, band, vctrl, found, lines, stage_of)
    function, q_max, per_charge = sensitivity(found, points)
    weights = line_weights(per_charge, points, lines)
    line_noise = fm(run, header, netlist, ports, band, vctrl, lines, weights)
    found.pop("data")
    return {"band": band, "vctrl": vctrl, "found": found, "points": points, "lines": lines, "weights": weights,
            "line_noise": line_noise, "stage_of": stage_of, "function": function, "q_max": q_max,
            "per_charge": per_charge, "group_of": {name: device.group for name, device in devices.items()},
            "minutes": run.seconds / 60}


def sensitivity(found, points):
    """The ISF with q_max = C_node * swing, and each node's ISF per coulomb at the frozen points."""
    capacitance = float(np.mean(list(points["capacitance"].values())))
    swing = float(np.mean(list(points["swing"].values())))
    q_max = capacitance * swing
    function = phase_noise.isf(found["phases"], found["per_charge"] * q_max)
    per_charge = {node: phase_noise.isf_at(function, points["phases"][node]) / q_max for node in STAGES}
    return function, q_max, per_charge


def line_weights(per_charge, points, lines):
    """df/dV of each line in Hz/V: the sum over the nodes of mean(Gamma g_line) / (2 pi q_max)."""
    return {line: sum(float(np.mean(per_charge[node] * points["gain"][(line, node)])) for node in STAGES)
            / phase_noise.TWO_PI for line in lines}


def assemble(measured):
    """L(f) of every source, {(device, kind): ratios at OFFSETS}, stage devices through the ISF and
    the rest as the lines' FM."""
    sources = {}
    for (name, kind), density in measured["points"]["densities"].items():
        node = measured["stage_of"][name]
        phase_noise.add(sources, (name, kind), phase_noise.stage_ssb(measured["per_charge"][node], density, OFFSETS, kind))
    for (device, kind), density in measured["line_noise"].items():
        phase_noise.add(sources, (device, kind), phase_noise.fm_ssb(density, OFFSETS))
    groups = {}
    for (device, kind), values in sources.items():
        phase_noise.add(groups, (measured["group_of"].get(device, "bias lines"), kind), values)
    return sources, groups


def report(measured, sources, groups):
    """Print the estimate, and return its figures."""
    column = int(np.argmin(np.abs(OFFSETS - OFFSET)))
    white = sum(values for (group, kind), values in groups.items() if kind == "white")
    flicker = sum(values for (group, kind), values in groups.items() if kind == "flicker")
    total = white + flicker
    function = measured["function"]
    found = measured["found"]
    where = sim.corner()
    print("ngspice's devices are silent in transient, so these figures are estimates from the ring's "
          "simulated impulse sensitivity function and the devices' .noise (schematic)")
    print(f"corner = {where.name}, {where.vdd:g} V, {where.temp:g} C")
    print(f"f_kick_run_mhz = {found['freq'] / 1e6:.2f}")
    print(f"kicks = {len(found['per_charge'])}")
    print(f"q_max_fc = {measured['q_max'] * 1e15:.2f}")
    print(f"node_capacitance_ff = {float(np.mean(list(measured['points']['capacitance'].values()))) * 1e15:.2f}")
    print(f"node_swing_v = {float(np.mean(list(measured['points']['swing'].values()))):.3f}")
    print(f"gamma_rms = {phase_noise.gamma_rms(function):.4f}")
    print(f"gamma_dc = {phase_noise.gamma_dc(function):.4f}")
    largest = float(np.max(np.abs(found["per_charge"]))) * KICK_CHARGE
    print(f"empty_window_worst_pct = {100 * float(np.max(np.abs(found['empty']))) / largest:.3f}")
    for node, value in node_spread(found, measured["q_max"]).items():
        print(f"isf_spread_{node}_pct = {100 * value:.2f}")
    for line, weight in measured["weights"].items():
        print(f"dfdv_{line}_mhz_per_v = {weight / 1e6:.1f}")
    figures = {"l_1mhz_dbc": phase_noise.dbc(total[column]), "white_1mhz_dbc": phase_noise.dbc(white[column]),
               "flicker_1mhz_dbc": phase_noise.dbc(flicker[column]),
               "corner_khz": phase_noise.corner(OFFSETS, white, flicker) / 1e3}
    lines_total = sum(values[column] for (group, kind), values in groups.items() if group in ("converters", "bias lines"))
    figures["lines_1mhz_dbc"] = phase_noise.dbc(lines_total)
    for name, value in figures.items():
        print(f"estimate_{name} = {value:.2f}")
    share = phase_noise.shares({key: values[column] for key, values in groups.items()})
    for group in GROUPS:
        for kind in ("white", "flicker"):
            value = share.get((group, kind), 0.0)
            figures[f"share_{group.replace(' ', '_').lower()}_{kind}_pct"] = 100 * value
            print(f"estimate_share_{group.replace(' ', '_').lower()}_{kind}_pct = {100 * value:.2f}")
    ranked = sorted(sources.items(), key=lambda item: -item[1][column])[:10]
    print("largest sources at 1 MHz (estimates):")
    for (device, kind), values in ranked:
        print(f"  {device:16s} {kind:8s} {phase_noise.dbc(values[column]):8.2f} dBc/Hz  "
              f"{100 * values[column] / total[column]:5.1f}%")
    print(f"simulation_minutes = {measured['minutes']:.2f}")
    return figures, total, white, flicker


def plot(groups, total, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    summed = {}
    for (group, _), values in groups.items():
        summed[group] = summed.get(group, 0) + values
    colours = plt.cm.tab10(np.arange(len(GROUPS)))
    for colour, group in zip(colours, GROUPS):
        if group in summed and np.max(summed[group]) > 1e-3 * np.max(total):
            axes.semilogx(OFFSETS, 10 * np.log10(summed[group]), color=colour, lw=1.0, marker=".", label=group)
    axes.semilogx(OFFSETS, 10 * np.log10(total), color="black", lw=1.6, label="total")
    axes.plot([OFFSET], [-96], marker="x", color="red", ls="none", label="-96 dBc/Hz at 1 MHz")
    axes.set_ylim(10 * np.log10(np.min(total)) - 30, 10 * np.log10(np.max(total)) + 5)
    axes.set_title(f"ring L(f) by source, {label}, 800 MHz (estimate, schematic)", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def point(text):
    """(corner, temperature or None) from CORNER or CORNER:TEMP."""
    corner, _, temp = text.partition(":")
    if corner not in sim.CORNERS:
        raise argparse.ArgumentTypeError(f"unknown corner {corner!r}")
    try:
        return corner, float(temp) if temp else None
    except ValueError:
        raise argparse.ArgumentTypeError(f"unreadable temperature {temp!r}") from None


def main():
    parser = argparse.ArgumentParser(description="ring phase-noise budget estimate")
    parser.add_argument("--netlist", default=str(ROOT / "analog" / "ring.sp"), help="ring subcircuit to estimate")
    parser.add_argument("--point", type=point, action="append",
                        help="CORNER or CORNER:TEMP, repeated for more points (default tt)")
    parser.add_argument("--band", type=int, help="band, with --vctrl and one point, instead of the search")
    parser.add_argument("--vctrl", type=float, help="VCTRL in V, with --band")
    parser.add_argument("--plot", help="PNG of L(f) by source at the first point")
    parser.add_argument("--out", default=str(ROOT / "build" / "run" / "budget"), help="folder of the points' runs")
    options = parser.parse_args()
    points = options.point or [("tt", None)]
    if (options.band is None) != (options.vctrl is None):
        parser.error("--band and --vctrl go together")
    if options.band is not None and len(points) > 1:
        parser.error("--band and --vctrl hold for one point only")

    worst = {}
    for index, (corner, temp) in enumerate(points):
        os.environ["SIGNOFF_CORNER"] = corner
        if temp is None:
            os.environ.pop("SIGNOFF_TEMP", None)
        else:
            os.environ["SIGNOFF_TEMP"] = f"{temp:g}"
        where = sim.corner()
        label = f"{corner} {where.temp:g} C"
        os.environ["SIGNOFF_DIR"] = str(Path(options.out).resolve() / f"{corner}_{where.temp:g}")
        print(f"---- {label}, ring {options.netlist}", flush=True)
        measured = measure(options.netlist, options.band, options.vctrl)
        sources, groups = assemble(measured)
        figures, total, _, _ = report(measured, sources, groups)
        worst[label] = figures["l_1mhz_dbc"]
        if options.plot and index == 0:
            plot(groups, total, label, options.plot)
    if len(worst) > 1:
        label, value = phase_noise.worst(worst)
        print(f"estimate_worst_l_1mhz_dbc = {value:.2f} ({label})")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError, bands.BandError, phase_noise.BudgetError, BudgetError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
