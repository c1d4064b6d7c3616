# ==============================================================================
# test_loopbench.py    count and sign judging of the transistor cycles
# ==============================================================================
import numpy as np
import pytest

from leajit import loopbench as lb
from leajit.waves import WaveformError

T = 20e-9
N = 16
P = T / N
VDD = 1.8


def clean_edges(cycles=10, late=20e-12):
    """REF edges, divider edges late by `late`, and N CK edges a divider cycle."""
    ref = 100e-9 + T * np.arange(cycles + 1)
    divided = ref + late
    ck = divided[0] + P * np.arange(N * cycles + 1) - 1e-12
    return ref, divided, ck


# ---- counts

def test_count_clean():
    ref, divided, ck = clean_edges()
    assert lb.count_errors(ref, divided, ck, N, T) == 0


def test_count_missing_divider_edge():
    ref, divided, ck = clean_edges()
    assert lb.count_errors(ref, np.delete(divided, 4), ck, N, T) == 2


def test_count_extra_divider_edge():
    ref, divided, ck = clean_edges()
    extra = np.sort(np.append(divided, divided[3] + T / 4))
    assert lb.count_errors(ref, extra, ck, N, T) == 3


def test_count_wrong_modulus():
    ref, divided, ck = clean_edges()
    fewer = np.delete(ck, [5 + N * 2, 5 + N * 6])
    assert lb.count_errors(ref, divided, fewer, N, T) == 2
    assert lb.count_errors(ref, divided, ck, N // 2, T) == 10


def test_count_garbled():
    ref, divided, ck = clean_edges()
    with pytest.raises(WaveformError):
        lb.count_errors(ref, divided * np.nan, ck, N, T)
    with pytest.raises(WaveformError):
        lb.count_errors(ref[:1], divided, ck, N, T)
    with pytest.raises(WaveformError):
        lb.count_errors(ref, divided, ck, 16.5, T)
    with pytest.raises(WaveformError):
        lb.count_errors(ref, divided, ["x"] * 3, N, T)


# ---- ring period against each decision

STEP = 0.4e-12


def test_period_right_both_ways():
    decisions = [1, -1, -1, 1, 1]
    periods = [P, P - STEP, P + STEP, P + STEP, P - STEP, P - STEP]
    assert lb.period_errors(periods, decisions, -1) == (0, 3)


def test_period_swapped_sign():
    decisions = [1, -1, -1, 1, 1]
    periods = [P, P + STEP, P - STEP, P - STEP, P + STEP, P + STEP]
    assert lb.period_errors(periods, decisions, -1) == (3, 3)


def test_period_unequal_steps_both_orders():
    # a large right step and a small wrong one, then the reverse
    assert lb.period_errors([P, P - 3 * STEP, P - 2 * STEP], [1, -1], -1) == (0, 2)
    assert lb.period_errors([P, P - 3 * STEP, P - 4 * STEP], [1, -1], -1) == (1, 2)
    assert lb.period_errors([P, P + STEP, P - 3 * STEP], [-1, 1], 1) == (0, 2)
    assert lb.period_errors([P, P - STEP, P - 3 * STEP], [-1, 1], 1) == (1, 2)


def test_period_from_idle():
    assert lb.period_errors([P, P - STEP / 2], [1], 0) == (0, 1)
    assert lb.period_errors([P, P + STEP / 2], [1], 0) == (1, 1)
    assert lb.period_errors([P, P + STEP / 2], [-1], 0) == (0, 1)


def test_period_unchanged_is_wrong():
    assert lb.period_errors([P, P], [1], -1) == (1, 1)


def test_period_repeats_not_judged():
    assert lb.period_errors([P, P + STEP, P - STEP], [1, 1], 1) == (0, 0)


def test_period_garbled():
    with pytest.raises(WaveformError):
        lb.period_errors([P, P], [0], -1)
    with pytest.raises(WaveformError):
        lb.period_errors([P, P, P], [1], -1)
    with pytest.raises(WaveformError):
        lb.period_errors([P, np.nan], [1], -1)
    with pytest.raises(WaveformError):
        lb.period_errors([P, P], [1], 2)
    with pytest.raises(WaveformError):
        lb.period_errors([], [], 0)


# ---- VPROP and VINT against each decision

def test_prop_known_answer():
    offsets = np.array([18e-3, -17e-3, 0.5e-3, -2e-3])
    decisions = np.array([1, -1, 1, -1])
    assert lb.prop_errors(offsets, decisions) == 1
    assert lb.prop_errors(-offsets, decisions) == 4
    assert lb.prop_errors(offsets, -decisions) == 4


def test_prop_garbled():
    with pytest.raises(WaveformError):
        lb.prop_errors([1e-2], [1, -1])
    with pytest.raises(WaveformError):
        lb.prop_errors([np.inf], [1])
    with pytest.raises(WaveformError):
        lb.prop_errors([1e-2], [1], least=0)


def test_moves():
    moves = np.array([5e-6, -5e-6, 1e-6, -1e-6])
    expected = np.array([1.0, -1.0, -1.0, 0.1])
    assert lb.move_errors(moves, expected, 0.5) == (1, 3)
    assert lb.move_errors(-moves, expected, 0.5) == (2, 3)


def test_moves_garbled():
    with pytest.raises(WaveformError):
        lb.move_errors(np.array([np.inf]), np.array([1.0]), 0.5)
    with pytest.raises(WaveformError):
        lb.move_errors(np.array([1.0, 2.0]), np.array([1.0]), 0.5)


# ---- windows, delays and the divider's edge

def test_window_periods():
    ck = np.arange(200) * P
    assert lb.window_periods(ck, [1e-9, 30e-9], 8e-9) == pytest.approx([P, P], rel=1e-9)
    slow = np.concatenate([np.arange(20) * P, 19 * P + np.arange(1, 20) * 2 * P])
    periods = lb.window_periods(slow, [0.0, 30 * P], 8 * P)
    assert periods[0] == pytest.approx(P, rel=1e-9)
    assert periods[1] == pytest.approx(2 * P, rel=1e-9)
    with pytest.raises(WaveformError):
        lb.window_periods(ck, [500e-9], 8e-9)


def test_reference_delay():
    ref = 60e-9 + T * np.arange(5)
    dsign = np.array([True, False, True, False, True])
    dt = 9e-12
    refd = ref + 150e-12 + np.where(dsign, dt, -dt)
    # the first edge of each sign comes late, and is left out
    refd[:2] += 20e-12
    assert lb.reference_delay(ref, refd, dsign, dt) == pytest.approx(150e-12, abs=1e-16)
    assert lb.reference_delay(ref, refd, ~dsign, dt) == pytest.approx(150e-12 + 2 * dt / 3, abs=1e-16)
    with pytest.raises(WaveformError):
        lb.reference_delay(ref, refd[:-1], dsign, dt)
    with pytest.raises(WaveformError):
        lb.reference_delay(ref, refd, dsign.astype(int), dt)


def ramp(time, start, rise, low=0.0, high=VDD):
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


def test_divider_edge():
    time = np.arange(0, 100e-9, 1e-12)
    clocks = 61e-9 + P * np.arange(20)
    ck = np.zeros_like(time)
    for edge in clocks:
        ck = np.where((time >= edge) & (time < edge + P / 2), VDD, ck)
    ck = np.interp(time, time, ck)
    # DIV rises 0 to VDD in 125 ps (100 ps from 10% to 90%), crossing VDD/2 300 ps after a CK rise
    div = np.zeros_like(time)
    for edge in (clocks[1], clocks[17]):
        start = edge + 300e-12 - 62.5e-12
        div = np.maximum(div, ramp(time, start, 125e-12) * (time < start + 10e-9))
    edge, delay = lb.divider_edge(time, ck, div, VDD, 60e-9)
    assert edge == pytest.approx(100e-12, abs=2e-12)
    assert delay == pytest.approx(300e-12, abs=2e-12)
    with pytest.raises(WaveformError):
        lb.divider_edge(time, ck, div, VDD, 90e-9)


# ---- whole judging on a made-up run

def made_up_run(decisions, before, wrong_cycle=None):
    """A run whose ring's period follows each decision, VPROP its sign and VINT its integral."""
    step = 1e-12
    time = np.arange(0, 100e-9 + T * (len(decisions) + 1), step)
    ref = 100e-9 - T + T * np.arange(len(decisions) + 2)
    held = np.full_like(time, float(before))
    for index, decision in enumerate(decisions):
        held[time >= ref[index + 1] + 0.1e-9] = decision
    speed = 1 + 0.01 * held
    if wrong_cycle is not None:
        inside = (time >= ref[wrong_cycle + 1]) & (time < ref[wrong_cycle + 2])
        speed[inside] = 1 - 0.01 * held[inside]
    phase = np.cumsum(speed) * step / P
    ck = np.where(phase % 1 < 0.5, VDD, 0.0)
    bup = np.where(held > 0, VDD, 0.0)
    bdn = np.where(held < 0, VDD, 0.0)
    vint = 0.9 + np.cumsum(held) * step * 1e-3 / T
    divided = np.where(phase % N < N / 2, VDD, 0.0)
    run = {"time": time, "v(xpll.ck)": ck, "v(xpll.div)": divided, "v(xpll.bup)": bup, "v(xpll.bdn)": bdn,
           "v(xpll.vprop)": 0.85 + 0.018 * held, "v(xpll.vmid)": np.full_like(time, 0.85), "v(xpll.vint)": vint}
    return run, ref[1:]


def test_judge_made_up_run():
    decisions = [1, 1, -1, 1, -1, -1]
    run, ref = made_up_run(decisions, 0)
    judged = lb.judge_cycles(run, ref, ref + 1e-12, VDD, N, before=0)
    assert list(judged["decisions"]) == decisions
    assert judged["period_judged"] == 4
    assert judged["sign_errors"] == 0
    assert judged["int_judged"] == 3


def test_judge_catches_a_wrong_correction():
    decisions = [1, 1, -1, 1, -1, -1]
    run, ref = made_up_run(decisions, 0, wrong_cycle=2)
    judged = lb.judge_cycles(run, ref, ref + 1e-12, VDD, N, before=0)
    assert judged["period_errors"] >= 1
    assert judged["sign_errors"] >= 1


def test_judge_garbled():
    run, ref = made_up_run([1, -1], 0)
    with pytest.raises(WaveformError):
        lb.judge_cycles(run, ref, ref[:-1], VDD, N, before=0)
