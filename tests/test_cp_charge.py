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


# ---- worst case in both orders --------------------------------------------------------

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


def test_a_swapped_sign_reads_as_a_large_error():
    charges = [(-4 * NA * T, 4 * NA * T)]
    steered, _ = bench.cycle_errors(charges, 4 * NA, 4 * NA)
    assert steered == pytest.approx(200.0)


def test_codes_map_to_their_bits():
    assert bench.bits((1, 17)) == [1, 0, 0, 0, 1, 1, 0]
    assert bench.bits((2, 28)) == [0, 0, 1, 1, 1, 0, 1]
