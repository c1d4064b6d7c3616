# ==============================================================================
# test_cp_charge.py      pump bench matching and charge arithmetic
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from leajit.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NA = 1e-9
T = bench.HALF


# ---- known answers -----------------------------------------------------------------

def test_mismatch_of_a_known_pair():
    assert bench.mismatch(10.5 * NA, 9.5 * NA) == pytest.approx(10.0)
    assert bench.mismatch(9.5 * NA, 10.5 * NA) == pytest.approx(-10.0)


def test_exact_cycles_have_no_error():
    charges = [(4 * NA * T, -4 * NA * T)] * 3
    assert bench.cycle_errors(charges, 4 * NA, 4 * NA) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_extra_up_charge_is_a_cycle_and_a_pair_error():
    charges = [(1.1 * 4 * NA * T, -4 * NA * T)]
    steered, pair = bench.cycle_errors(charges, 4 * NA, 4 * NA)
    assert steered == pytest.approx(10.0)
    assert pair == pytest.approx(10.0)


def test_mismatched_currents_are_not_a_charge_error():
    charges = [(4.2 * NA * T, -3.8 * NA * T)]
    assert bench.cycle_errors(charges, 4.2 * NA, 3.8 * NA) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_code_weights_follow_the_range_diode():
    assert [bench.diode_units(rng) for rng in range(4)] == [84, 24, 7, 2]
    assert bench.weight((1, 17)) / bench.weight((0, 20)) == pytest.approx(17 * 3.5 / 20)


def test_exact_code_share_has_no_error():
    share = bench.weight((0, 20)) / bench.weight((1, 17))
    mid = [(12 * NA, 12 * NA), (11 * NA, 11.5 * NA)]
    low = [(share * up, share * down) for up, down in mid]
    assert bench.code_error(low, mid, (0, 20), (1, 17)) == pytest.approx(0.0, abs=1e-9)


def test_swapped_codes_read_as_a_large_error():
    share = bench.weight((0, 20)) / bench.weight((1, 17))
    mid = [(12 * NA, 12 * NA)]
    low = [(share * 12 * NA, share * 12 * NA)]
    assert bench.code_error(low, mid, (1, 17), (0, 20)) == pytest.approx(100 * (1 - share ** 2))


def test_leakage_share_of_a_known_pair():
    assert bench.leak_share([20e-12], [(4 * NA, 5 * NA)]) == pytest.approx(0.5)


# ---- worst case in both orders --------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_error_in_both_orders(order):
    share = bench.weight((0, 20)) / bench.weight((1, 17))
    mid = [(12 * NA, 12 * NA), (12 * NA, 12 * NA), (12 * NA, 12 * NA)][::order]
    low = [(share * 12 * NA, share * 12 * NA), (share * 12.6 * NA, share * 12 * NA),
           (share * 12 * NA, share * 11.7 * NA)][::order]
    assert bench.code_error(low, mid, (0, 20), (1, 17)) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_leakage_in_both_orders(order):
    leaks = [2e-12, -40e-12, 10e-12][::order]
    currents = [(4 * NA, 4.1 * NA), (4.2 * NA, 4 * NA)][::order]
    assert bench.leak_share(leaks, currents) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_in_both_orders(order):
    currents = [(4 * NA, 4 * NA), (4.4 * NA, 3.6 * NA), (3.9 * NA, 4.1 * NA)][::order]
    assert bench.worst_mismatch(currents) == pytest.approx(20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycle_in_both_orders(order):
    charges = [(4 * NA * T, -4 * NA * T), (4 * NA * T, -1.3 * 4 * NA * T), (1.05 * 4 * NA * T, -4 * NA * T)][::order]
    steered, pair = bench.cycle_errors(charges, 4 * NA, 4 * NA)
    assert steered == pytest.approx(30.0)
    assert pair == pytest.approx(30.0)


# ---- input that must fail ---------------------------------------------------------------

def test_no_cycles_fail():
    with pytest.raises(SimulationError):
        bench.cycle_errors([], 4 * NA, 4 * NA)


def test_a_dead_pump_fails():
    with pytest.raises(SimulationError):
        bench.cycle_errors([(0.0, 0.0)], 0.0, 4 * NA)
    with pytest.raises(SimulationError):
        bench.worst_mismatch([(4 * NA, 4 * NA), (4 * NA, -0.1 * NA)])
    with pytest.raises(SimulationError):
        bench.worst_mismatch([])


def test_unequal_or_dead_code_measurements_fail():
    with pytest.raises(SimulationError):
        bench.code_error([(4 * NA, 4 * NA)], [], (0, 20), (1, 17))
    with pytest.raises(SimulationError):
        bench.code_error([(4 * NA, 0.0)], [(12 * NA, 12 * NA)], (0, 20), (1, 17))
    with pytest.raises(SimulationError):
        bench.leak_share([], [(4 * NA, 4 * NA)])
    with pytest.raises(SimulationError):
        bench.leak_share([1e-12], [(4 * NA, -1 * NA)])


def test_a_swapped_sign_reads_as_a_large_error():
    charges = [(-4 * NA * T, 4 * NA * T)]
    steered, _ = bench.cycle_errors(charges, 4 * NA, 4 * NA)
    assert steered == pytest.approx(200.0)


def test_codes_map_to_their_bits():
    assert bench.bits((1, 17)) == [1, 0, 0, 0, 1, 1, 0]
    assert bench.bits((2, 28)) == [0, 0, 1, 1, 1, 0, 1]
