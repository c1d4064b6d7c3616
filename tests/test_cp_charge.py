# ==============================================================================
# test_cp_charge.py      pump bench matching and charge arithmetic
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from leajit import charge
from leajit.charge import ChargeError
from leajit.sim import Corner, SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NA = 1e-9
T = bench.HALF
LOW, MID = bench.LOW_CODE, bench.MID_CODE


def pulse_train(levels, half=T, points=200, rise=0.1e-9):
    """Current steps of the given levels, one a half, with linear edges of rise seconds."""
    time, current = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        start = index * half
        previous = levels[index - 1] if index else level
        time += [start + rise * k / 10 for k in range(1, 11)]
        current += [previous + (level - previous) * k / 10 for k in range(1, 11)]
        time += list(np.linspace(start + rise, start + half, points)[1:])
        current += [level] * (points - 1)
    return np.array(time), np.array(current)


# ---- known answers -----------------------------------------------------------------

def test_mismatch_of_a_known_pair():
    assert bench.mismatch(10.5 * NA, 9.5 * NA) == pytest.approx(10.0)
    assert bench.mismatch(9.5 * NA, 10.5 * NA) == pytest.approx(-10.0)


def test_a_pulse_train_gives_its_charge():
    time, current = pulse_train([3.2 * NA, -3.2 * NA, 3.2 * NA, -3.2 * NA], rise=1e-15)
    charges = charge.window_charges(time, current, [0, T, 2 * T, 3 * T, 4 * T])
    assert charges == pytest.approx([64e-18, -64e-18, 64e-18, -64e-18], rel=1e-6)


def test_windows_need_not_fall_on_time_points():
    time = np.array([0.0, 10e-9, 20e-9])
    current = np.array([1 * NA, 1 * NA, 1 * NA])
    assert charge.window_charges(time, current, [2.5e-9, 7.5e-9, 17.5e-9]) == pytest.approx([5e-18, 10e-18])


def test_a_charge_spike_at_the_edge_counts_in_its_window():
    time, current = pulse_train([4 * NA, -4 * NA])
    spike = (time > T + 0.5e-9) & (time < T + 1.5e-9)
    current[spike] += 20 * NA
    charges = charge.window_charges(time, current, [0, T, 2 * T])
    assert charges[0] == pytest.approx(4 * NA * T, rel=1e-3)
    assert charges[1] == pytest.approx(-4 * NA * T + 20 * NA * 1e-9, rel=0.02)


def test_exact_cycles_have_no_error():
    charges = [4 * NA * T, -4 * NA * T] * 3
    errors = charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T)
    assert errors == pytest.approx([0.0] * 6, abs=1e-9)


def test_extra_and_missing_charge_read_with_their_sign():
    charges = [1.1 * 4 * NA * T, -0.95 * 4 * NA * T]
    assert charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T) == pytest.approx([10.0, -5.0])


def test_half_the_charge_reads_minus_fifty():
    charges = [2 * NA * T, -2 * NA * T]
    assert charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T) == pytest.approx([-50.0, -50.0])


def test_twice_the_charge_reads_plus_a_hundred():
    charges = [8 * NA * T, -8 * NA * T]
    assert charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T) == pytest.approx([100.0, 100.0])


def test_a_swapped_sign_reads_as_a_large_error():
    charges = [-4 * NA * T, 4 * NA * T]
    assert charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T) == pytest.approx([-200.0, -200.0])


def test_unequal_ideals_judge_each_side_by_its_own():
    charges = [4.2 * NA * T, -3.8 * NA * T]
    assert charge.cycle_errors(charges, 4.2 * NA * T, 3.8 * NA * T) == pytest.approx([0.0, 0.0], abs=1e-9)


def test_code_weights_follow_mantissa_and_range():
    assert bench.weight((0, 32)) == 32
    assert bench.weight((7, 63)) == 63 * 128
    assert bench.weight(MID) / bench.weight(LOW) == pytest.approx(37 * 4 / 32)


def test_exact_code_share_has_no_error():
    share = bench.weight(LOW) / bench.weight(MID)
    mid = [(12 * NA, 12 * NA), (11 * NA, 11.5 * NA)]
    low = [(share * up, share * down) for up, down in mid]
    assert bench.code_error(low, mid, LOW, MID) == pytest.approx(0.0, abs=1e-9)


def test_swapped_codes_read_as_a_large_error():
    share = bench.weight(LOW) / bench.weight(MID)
    mid = [(12 * NA, 12 * NA)]
    low = [(share * 12 * NA, share * 12 * NA)]
    assert bench.code_error(low, mid, MID, LOW) == pytest.approx(100 * (1 - share ** 2))


def test_start_error_of_a_known_pair():
    assert charge.start_error([0.99e-6], [1.0e-6]) == pytest.approx(1.0)
    assert charge.start_error([-1.05e-6], [-1.0e-6]) == pytest.approx(5.0)


def test_a_start_at_half_or_twice_or_reversed_reads_large():
    assert charge.start_error([0.5e-6], [1.0e-6]) == pytest.approx(50.0)
    assert charge.start_error([2.0e-6], [1.0e-6]) == pytest.approx(100.0)
    assert charge.start_error([-1.0e-6], [1.0e-6]) == pytest.approx(200.0)


def test_leakage_share_of_a_known_pair():
    assert bench.leak_share([20e-12], [(4 * NA, 5 * NA)]) == pytest.approx(0.5)


# ---- worst case in both orders --------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_signed_worst_in_both_orders(order):
    assert charge.signed_worst([1.0, -4.5, 3.0, 4.4][::order]) == pytest.approx(-4.5)
    assert charge.signed_worst([-1.0, 4.5, -3.0, -4.4][::order]) == pytest.approx(4.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycle_of_a_train_in_both_orders(order):
    levels = [4 * NA, -4 * NA, 4.3 * NA, -4 * NA, 4 * NA, -3.6 * NA]
    if order < 0:
        levels = [4 * NA, -3.6 * NA, 4 * NA, -4 * NA, 4.3 * NA, -4 * NA]
    time, current = pulse_train(levels, rise=1e-15)
    charges = charge.window_charges(time, current, [k * T for k in range(6)] + [time[-1]])
    errors = charge.cycle_errors(charges, 4 * NA * T, 4 * NA * T)
    assert charge.signed_worst(errors) == pytest.approx(-10.0, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_error_in_both_orders(order):
    share = bench.weight(LOW) / bench.weight(MID)
    mid = [(12 * NA, 12 * NA), (12 * NA, 12 * NA), (12 * NA, 12 * NA)][::order]
    low = [(share * 12 * NA, share * 12 * NA), (share * 12.6 * NA, share * 12 * NA),
           (share * 12 * NA, share * 11.7 * NA)][::order]
    assert bench.code_error(low, mid, LOW, MID) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_leakage_in_both_orders(order):
    leaks = [2e-12, -40e-12, 10e-12][::order]
    currents = [(4 * NA, 4.1 * NA), (4.2 * NA, 4 * NA)][::order]
    assert bench.leak_share(leaks, currents) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_start_error_in_both_orders(order):
    values = [1.002e-6, 0.97e-6, 1.01e-6][::order]
    settled = [1.0e-6, 1.0e-6, 1.0e-6]
    assert charge.start_error(values, settled) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_in_both_orders(order):
    currents = [(4 * NA, 4 * NA), (4.4 * NA, 3.6 * NA), (3.9 * NA, 4.1 * NA)][::order]
    assert bench.worst_mismatch(currents) == pytest.approx(20.0)


# ---- input that must fail ---------------------------------------------------------------

@pytest.mark.parametrize("time, current, edges", [
    ([], [], [0, 1]),
    ([0, 1, 2], [1, 1], [0, 1]),
    ([0, 2, 1], [1, 1, 1], [0, 1]),
    ([0, 1, 2], [1, math.nan, 1], [0, 1]),
    ([0, 1, 2], [1, 1, 1], [0]),
    ([0, 1, 2], [1, 1, 1], [1, 0.5]),
    ([0, 1, 2], [1, 1, 1], [0, 3]),
    ([0, 1, 2], ["1", "x", "1"], [0, 1]),
])
def test_garbled_records_fail(time, current, edges):
    with pytest.raises(ChargeError):
        charge.window_charges(time, current, edges)


def test_no_charges_or_bad_ideals_fail():
    with pytest.raises(ChargeError):
        charge.cycle_errors([], 1e-16, 1e-16)
    with pytest.raises(ChargeError):
        charge.cycle_errors([1e-16, -1e-16], 0.0, 1e-16)
    with pytest.raises(ChargeError):
        charge.cycle_errors([1e-16, -1e-16], 1e-16, -1e-16)
    with pytest.raises(ChargeError):
        charge.cycle_errors([1e-16, -1e-16], 1e-16, math.nan)
    with pytest.raises(ChargeError):
        charge.cycle_errors([1e-16, math.inf], 1e-16, 1e-16)
    with pytest.raises(ChargeError):
        charge.signed_worst([])


@pytest.mark.parametrize("values, settled", [
    ([], []),
    ([1e-6], []),
    ([1e-6, 1e-6], [1e-6]),
    ([1e-6], [0.0]),
    ([math.nan], [1e-6]),
    ([1e-6], [math.inf]),
    (["x"], [1e-6]),
])
def test_garbled_start_currents_fail(values, settled):
    with pytest.raises(ChargeError):
        charge.start_error(values, settled)


def test_a_dead_pump_fails():
    with pytest.raises(SimulationError):
        bench.worst_mismatch([(4 * NA, 4 * NA), (4 * NA, -0.1 * NA)])
    with pytest.raises(SimulationError):
        bench.worst_mismatch([])


def test_unequal_or_dead_code_measurements_fail():
    with pytest.raises(SimulationError):
        bench.code_error([(4 * NA, 4 * NA)], [], LOW, MID)
    with pytest.raises(SimulationError):
        bench.code_error([(4 * NA, 0.0)], [(12 * NA, 12 * NA)], LOW, MID)
    with pytest.raises(SimulationError):
        bench.leak_share([], [(4 * NA, 4 * NA)])
    with pytest.raises(SimulationError):
        bench.leak_share([1e-12], [(4 * NA, -1 * NA)])


def test_codes_map_to_their_bits():
    assert bench.bits((0, 32)) == [0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert bench.bits((7, 63)) == [1, 1, 1, 1, 1, 1, 1, 1, 1]
    assert bench.bits((2, 37)) == [1, 0, 1, 0, 0, 1, 0, 1, 0]


def test_windows_start_on_an_up_edge_and_tile_the_pairs():
    edges = bench.windows()
    assert len(edges) == 2 * len(bench.PAIRS) + 1
    assert np.diff(edges) == pytest.approx([T] * (len(edges) - 1))
    assert round((edges[0] - T - bench.EDGE / 2) / (2 * T)) == min(bench.PAIRS)


def test_the_reduced_plan_holds_every_mismatch_point_and_no_other():
    points = bench.plan(False)
    for code in ("mid", "low"):
        for state in ("up", "dn"):
            assert {vint for tag, _, kind, vint, _ in points if tag == code and kind == state} == set(bench.VINT)
    assert {tag for tag, *_ in points} == {"mid", "low"} and len(points) == 4 * len(bench.VINT)
    assert set(bench.plan(False)) < set(bench.plan(True))


def test_the_full_plan_holds_the_start_twin():
    assert [point for point in bench.plan(True) if point[0] == "start"] == [("start", bench.ACQ_CODE, "up", 0.7, 0.0)]


def test_the_full_plan_holds_the_charge_points_and_the_highest_code():
    points = set(bench.plan(True))
    for vint, offset in bench.CHARGE_AT:
        assert {("low", LOW, state, vint, offset) for state in ("up", "dn")} <= points
    assert {("low", LOW, "hold", vint, 0.0) for vint in bench.VINT} <= points
    assert sum(1 for point in points if point[0] == "high") == 6
    assert len(points) == len(bench.plan(True))


def test_each_kind_of_point_runs_and_averages_its_own_cycles(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "header", lambda corner, folder, state=None: [])
    corner = Corner("tt", "tt", 1.8, 27.0, "typical", "typical")
    points = [("mid", MID, "up", 0.7, 0.0), ("low", LOW, "hold", 1.3, 0.0), ("high", bench.HIGH_CODE, "dn", 0.4, -0.2)]
    deck = bench.dc_deck(corner, tmp_path, points, {}, 0.85).splitlines()
    stops = [float(line.split()[2]) for line in deck if line.startswith("tran ")]
    assert stops == pytest.approx([bench.HOLD, bench.HOLD, bench.QUICK_HOLD])
    expected = {"mid_up_070_p00": (bench.HOLD, bench.AVERAGE), "low_hold_130_p00": (bench.HOLD, bench.AVERAGE),
                "high_dn_040_m20": (bench.QUICK_HOLD, bench.QUICK_AVG)}
    for name, (hold, average) in expected.items():
        words = next(line for line in deck if line.startswith(f"meas tran {name}_i ")).split()
        window = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        assert (window["from"], window["to"]) == pytest.approx((hold - average, hold))
    assert bench.QUICK_AVG < bench.QUICK_HOLD < bench.HOLD and bench.AVERAGE < bench.HOLD
