# ==============================================================================
# test_phase_noise.py    impulse sensitivity and phase-noise arithmetic
# ==============================================================================
import math

import numpy as np
import pytest

from leajit import phase_noise
from leajit.phase_noise import BudgetError

TWO_PI = 2 * math.pi


def sinusoid(count, mean=0.25, amplitude=1.0):
    phases = np.arange(count) * TWO_PI / count
    return phases, mean + amplitude * np.cos(phases)


# ---- phase shifts from edges -------------------------------------------------------

def test_kick_shift_reads_an_advance_of_one_picosecond():
    period = 1.25e-9
    edges = 3e-9 + period * np.arange(20)
    edges[9:] -= 1e-12
    shift, found = phase_noise.kick_shift(edges, edges[8] + 0.3e-9, settle=3, count=3)
    assert shift == pytest.approx(-1e-12, rel=1e-6)
    assert found == pytest.approx(period, rel=1e-9)


def test_kick_shift_reads_a_delay_with_its_sign():
    edges = 1.25e-9 * np.arange(20)
    edges[9:] += 2e-12
    shift, _ = phase_noise.kick_shift(edges, edges[8] + 0.1e-9, settle=3, count=3)
    assert shift == pytest.approx(2e-12, rel=1e-6)


def test_kick_shift_ignores_the_settling_edges():
    edges = 1.25e-9 * np.arange(20)
    edges[9] -= 5e-12           # the edge right after the kick is still moving
    edges[10:] -= 1e-12
    shift, _ = phase_noise.kick_shift(edges, edges[8] + 0.1e-9, settle=3, count=3)
    assert shift == pytest.approx(-1e-12, rel=1e-6)


def test_kick_shift_needs_edges_on_both_sides():
    edges = 1.25e-9 * np.arange(8)
    with pytest.raises(BudgetError):
        phase_noise.kick_shift(edges, edges[1] + 0.1e-9, settle=3, count=3)
    with pytest.raises(BudgetError):
        phase_noise.kick_shift(edges, edges[5] + 0.1e-9, settle=3, count=3)


def test_kick_shift_refuses_garbled_edges():
    edges = 1.25e-9 * np.arange(20)
    edges[4] = np.nan
    with pytest.raises(BudgetError):
        phase_noise.kick_shift(edges, edges[8] + 0.1e-9)
    with pytest.raises(BudgetError):
        phase_noise.kick_shift(edges[::-1], 5e-9)


def test_kick_shift_refuses_a_ring_that_has_not_settled():
    edges = 1.25e-9 * np.arange(20) + 1e-12 * np.arange(20) ** 2
    with pytest.raises(BudgetError):
        phase_noise.kick_shift(edges, edges[8] + 0.1e-9, worst_residual=1e-14)


def test_rising_edges_drop_a_kick_on_a_falling_node():
    time = np.linspace(0, 3.5e-9, 3501)
    wave = 0.8 + 0.75 * np.sin(2 * np.pi * 1e9 * time)
    edges = phase_noise.rising_edges(time, wave, 0.05, 1.55)
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9], abs=2e-12)
    bumped = wave.copy()
    near = np.abs(time - 1.49e-9) < 0.03e-9     # falling through mid at 1.5 ns, lifted back over it
    bumped[near] += 0.08
    assert len(phase_noise.rising_edges(time, bumped, 0.05, 1.55)) == 3
    with pytest.raises(BudgetError):
        phase_noise.rising_edges(time, wave, 1.55, 0.05)


def test_phase_of_a_time_a_quarter_period_after_an_edge():
    edges = 1e-9 * np.arange(5)
    assert phase_noise.phase_of(2.25e-9, edges) == pytest.approx(math.pi / 2)
    with pytest.raises(BudgetError):
        phase_noise.phase_of(4.5e-9, edges)


# ---- impulse sensitivity function ------------------------------------------------------

def test_gamma_of_a_sinusoid():
    # Gamma = 0.25 + cos x: Gamma_dc = 0.25, Gamma_rms^2 = 0.25^2 + 1/2
    function = phase_noise.isf(*sinusoid(64))
    assert phase_noise.gamma_dc(function) == pytest.approx(0.25, abs=1e-9)
    assert phase_noise.gamma_rms(function) == pytest.approx(math.sqrt(0.0625 + 0.5), rel=2e-3)


def test_gamma_does_not_depend_on_the_order_of_the_kicks():
    phases, values = sinusoid(40)
    order = np.random.default_rng(1).permutation(40)
    shuffled = phase_noise.isf(phases[order], values[order])
    assert phase_noise.gamma_rms(shuffled) == pytest.approx(phase_noise.gamma_rms(phase_noise.isf(phases, values)))


def test_isf_wraps_at_the_period():
    function = phase_noise.isf(*sinusoid(32))
    assert phase_noise.isf_at(function, [TWO_PI, 0.0, -TWO_PI / 4]) == pytest.approx([1.25, 1.25, 0.25], abs=0.01)


def test_a_kick_at_two_pi_is_the_kick_at_zero():
    phases, values = sinusoid(32)
    function = phase_noise.isf(np.append(phases, TWO_PI), np.append(values, values[0]))
    assert len(function[0]) == 32


@pytest.mark.parametrize("garble", ["few", "nan", "outside", "disagree", "ends", "gap", "length"])
def test_isf_refuses_garbled_kicks(garble):
    phases, values = sinusoid(32)
    if garble == "few":
        phases, values = phases[:19], values[:19]
    elif garble == "nan":
        values[5] = np.nan
    elif garble == "outside":
        phases = phases + 1.0      # runs past one period
    elif garble == "disagree":
        phases, values = np.append(phases, phases[3]), np.append(values, values[3] + 0.5)
    elif garble == "ends":
        phases, values = np.append(phases, TWO_PI), np.append(values, values[0] - 0.4)
    elif garble == "gap":
        keep = (phases < 2.0) | (phases > 3.2)
        phases, values = np.concatenate((phases[keep], np.linspace(4.0, 5.0, 10))), np.concatenate((values[keep], np.ones(10)))
    elif garble == "length":
        values = values[:-1]
    with pytest.raises(BudgetError):
        phase_noise.isf(phases, values)


# ---- phase noise of known sources --------------------------------------------------------

def test_white_source_through_a_sinusoidal_isf():
    # Gamma_rms^2 = 1/2, 1e-22 A^2/Hz, q_max = 100 fC: L(1 MHz) = 0.5e-22 / (2e-26 (2 pi 1e6)^2)
    phases, values = sinusoid(32, mean=0.0)
    effective = phase_noise.white_effective(values, np.full(32, 1e-22))
    assert effective == pytest.approx(0.5e-22, rel=1e-12)
    ratio = phase_noise.ssb(effective, 100e-15, 1e6)
    assert phase_noise.dbc(ratio) == pytest.approx(-101.98, abs=0.01)


def test_flicker_source_sees_only_the_mean():
    phases, values = sinusoid(32, mean=0.25)
    assert phase_noise.flicker_effective(values, np.full(32, 4e-22)) == pytest.approx(0.0625 * 4e-22, rel=1e-12)


def test_cyclostationary_source_on_one_half_of_the_cycle():
    # on only where cos x > 0: mean(Gamma^2 alpha^2) = 1/4, mean(Gamma alpha) = 1/pi
    count = 4096
    phases = (np.arange(count) + 0.5) * TWO_PI / count
    values = np.cos(phases)
    density = np.where(values > 0, 1.0, 0.0)
    assert phase_noise.white_effective(values, density) == pytest.approx(0.25, rel=1e-6)
    assert phase_noise.flicker_effective(values, density) == pytest.approx(1 / math.pi ** 2, rel=1e-5)


def test_flicker_keeps_the_sign_of_the_isf():
    # a source on both transitions of an odd ISF cancels, one on a single transition does not
    count = 64
    phases = (np.arange(count) + 0.5) * TWO_PI / count
    values = np.sin(phases)
    assert phase_noise.flicker_effective(values, np.ones(count)) == pytest.approx(0.0, abs=1e-20)
    assert phase_noise.flicker_effective(values, (phases < math.pi).astype(float)) == pytest.approx(1 / math.pi ** 2, rel=1e-3)


def test_ssb_scales_with_offset_and_q_max():
    base = phase_noise.ssb(1e-22, 100e-15, 1e6)
    assert phase_noise.ssb(1e-22, 100e-15, 2e6) == pytest.approx(base / 4)
    assert phase_noise.ssb(1e-22, 200e-15, 1e6) == pytest.approx(base / 4)
    assert phase_noise.ssb(1e-22, 100e-15, [1e6, 2e6]) == pytest.approx([base, base / 4])


def test_stage_ssb_sums_per_offset():
    phases, values = sinusoid(32, mean=0.0)
    per_charge = values / 100e-15
    densities = np.tile([[1e-22, 1e-22]], (32, 1))
    found = phase_noise.stage_ssb(per_charge, densities, [1e6, 1e7], "white")
    assert phase_noise.dbc(found[0]) == pytest.approx(-101.98, abs=0.01)
    assert phase_noise.dbc(found[1]) == pytest.approx(-121.98, abs=0.01)
    with pytest.raises(BudgetError):
        phase_noise.stage_ssb(per_charge, densities, [1e6, 1e7], "pink")
    with pytest.raises(BudgetError):
        phase_noise.stage_ssb(per_charge, densities[:, :1], [1e6, 1e7], "white")


def test_fm_of_a_known_density():
    # S_f = 126.2 Hz^2/Hz at 1 MHz is -102 dBc/Hz
    assert phase_noise.dbc(phase_noise.fm_ssb(126.2, 1e6)) == pytest.approx(-102.0, abs=0.01)


def test_sources_refuse_garbled_input():
    with pytest.raises(BudgetError):
        phase_noise.white_effective([1, 2, 3], [1, 2])
    with pytest.raises(BudgetError):
        phase_noise.flicker_effective([1, 2, 3], [1, np.nan, 2])
    with pytest.raises(BudgetError):
        phase_noise.white_effective([1, 2, 3], [1, -1, 2])
    with pytest.raises(BudgetError):
        phase_noise.ssb(1e-22, 0.0, 1e6)
    with pytest.raises(BudgetError):
        phase_noise.ssb(float("nan"), 1e-13, 1e6)
    with pytest.raises(BudgetError):
        phase_noise.dbc(0.0)


def test_add_sums_and_refuses_other_lengths():
    parts = {}
    phase_noise.add(parts, "a", [1.0, 2.0])
    phase_noise.add(parts, "a", [0.5, 0.5])
    assert parts["a"] == pytest.approx([1.5, 2.5])
    with pytest.raises(BudgetError):
        phase_noise.add(parts, "a", [1.0])
    with pytest.raises(BudgetError):
        phase_noise.add(parts, "b", [np.nan])


# ---- corner, shares and worst ---------------------------------------------------------------

def test_corner_of_known_slopes():
    offsets = np.logspace(4, 8, 9)
    white = 1e-3 / offsets ** 2
    flicker = 1e-3 * 2e5 / offsets ** 3
    assert phase_noise.corner(offsets, white, flicker) == pytest.approx(2e5, rel=1e-9)


def test_corner_must_be_inside_the_offsets():
    offsets = np.logspace(4, 8, 9)
    white = 1e-3 / offsets ** 2
    with pytest.raises(BudgetError):
        phase_noise.corner(offsets, white, 1e-3 * 5e3 / offsets ** 3)
    with pytest.raises(BudgetError):
        phase_noise.corner(offsets, white, 1e-3 * 5e8 / offsets ** 3)
    with pytest.raises(BudgetError):
        phase_noise.corner(offsets[::-1], white, white)


def test_shares_of_known_parts():
    found = phase_noise.shares({"nmos": 3.0, "pmos": 1.0})
    assert found == pytest.approx({"nmos": 0.75, "pmos": 0.25})
    for parts in ({}, {"nmos": -1.0, "pmos": 2.0}, {"nmos": float("nan")}, {"nmos": 0.0}):
        with pytest.raises(BudgetError):
            phase_noise.shares(parts)


def test_worst_in_both_orders():
    assert phase_noise.worst({"tt": -94.0, "ss 125 C": -90.7}) == ("ss 125 C", -90.7)
    assert phase_noise.worst({"ss 125 C": -90.7, "tt": -94.0}) == ("ss 125 C", -90.7)


def test_worst_refuses_garbled_figures():
    for figures in ({}, {"tt": float("nan")}, {"tt": "low"}, {"tt": -94.0, "ss": None}):
        with pytest.raises(BudgetError):
            phase_noise.worst(figures)


# ---- device noise from ngspice ---------------------------------------------------------------

def noise_file(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_noise_sources_split_flicker_from_white(tmp_path):
    names = ["frequency", "frequency", "onoise_spectrum",
             "onoise.m.xring.xinna.msky130_fd_pr__nfet_01v8",
             "onoise.m.xring.xinna.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xring.xinna.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xring.xinna.msky130_fd_pr__nfet_01v8.rs",
             "onoise_r.xring.xrcv0.rbody", "onoise_r.xring.xrcv0.rbody_thermal", "onoise_r.xring.xrcv0.rbody_1overf",
             "onoise.m.xbias.xpa.msky130_fd_pr__pfet_01v8_lvt"]
    rows = [[1e6, 1e6, 5.0, 5.0, 4.0, 3.0, 0.0, 2.0, 2.0, 0.0, 1.0]]
    columns = phase_noise.read_noise(noise_file(tmp_path / "noise.txt", names, rows))
    found = phase_noise.noise_sources(columns)
    assert found[("m.xring.xinna.msky130_fd_pr__nfet_01v8", "flicker")] == pytest.approx([16.0])
    assert found[("m.xring.xinna.msky130_fd_pr__nfet_01v8", "white")] == pytest.approx([9.0])
    assert found[("r.xring.xrcv0.rbody", "white")] == pytest.approx([4.0])
    assert found[("m.xbias.xpa.msky130_fd_pr__pfet_01v8_lvt", "white")] == pytest.approx([1.0])
    assert phase_noise.owner("m.xring.xinna.msky130_fd_pr__nfet_01v8", 2) == "xring.xinna"


def test_read_noise_refuses_garbled_files(tmp_path):
    with pytest.raises(BudgetError):
        phase_noise.read_noise(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency onoise.m.x.y.z\n1e6 nan\n")
    with pytest.raises(BudgetError):
        phase_noise.read_noise(bad)
    bad.write_text("frequency onoise.m.x.y.z\n1e6\n")
    with pytest.raises(BudgetError):
        phase_noise.read_noise(bad)
    bad.write_text("frequency frequency\n1e6 2e6\n")
    with pytest.raises(BudgetError):
        phase_noise.read_noise(bad)
    bad.write_text("onoise.m.x.y.z\n1.0\n")
    with pytest.raises(BudgetError):
        phase_noise.read_noise(bad)


def test_noise_sources_need_a_device():
    with pytest.raises(BudgetError):
        phase_noise.noise_sources({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1.0])})
    with pytest.raises(BudgetError):
        phase_noise.noise_sources({"onoise.m.x": np.array([1.0])})
