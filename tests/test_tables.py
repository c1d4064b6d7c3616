# ==============================================================================
# test_tables.py         tests of the control logic's tables and fixed point
# ==============================================================================
import math

import pytest

from leajit import design, gain, tables
from leajit.tables import TableError

ROOT_PACKAGE = tables.Path(__file__).resolve().parents[1] / "rtl" / "leajit_pkg.sv"
T_WINDOW     = tables.WINDOW_CYCLES * design.T_REF


# ---- known answers of the tables
def test_phi_inverse_known_answer():
    # Phi^-1(0.75) = 0.6744898, so 2762.7 in Q12
    assert tables.phi_inverse_table()[768 - 513] == 2763
    assert tables.fixed_x(768, 1024) == 2763
    assert tables.fixed_x(96, 128) == 2763


def test_phi_inverse_rises_and_clips():
    table = tables.phi_inverse_table()
    assert len(table) == 512
    assert all(low < high for low, high in zip(table, table[1:]))
    # h = 1024 takes Phi^-1(1 - 1/2048) = 3.2971
    assert abs(table[-1] - 3.2971 * 4096) < 1


def test_exp_known_answer():
    # exp(1/2) = 1.6487213 and exp(2) = 7.3890561, Q12
    assert tables.exp_table()[64] == 6753
    assert tables.exp_table()[128] == 30266
    assert tables.fixed_exp(4096) == 6753


def test_exp_interpolates_between_steps():
    x = 4096 + 32
    exact = math.exp((x / 4096) ** 2 / 2) * 4096
    assert abs(tables.fixed_exp(x) - exact) < 2


def test_mantissa_threshold_known_answer():
    # sqrt(32 * 33) - 32 = 0.49615, 127.0 in Q8
    assert tables.mantissa_threshold_table()[0] == 127
    assert tables.mantissa_threshold_table()[-1] == math.floor((math.sqrt(63 * 64) - 63) * 256)


# ---- fixed point against gain.py
def _counts(kappa, bend, where, n):
    middle = tables.WINDOW_CYCLES * n / (1 + kappa * where + bend * where * where)
    return [round(middle * (1 + kappa * volts + bend * volts * volts)) for volts in (-0.2, 0.0, 0.2)]


@pytest.mark.parametrize("n", [8, 12, 16])
@pytest.mark.parametrize("kappa", [0.3, 0.62])
@pytest.mark.parametrize("bend", [-0.5, 0.0, 0.5])
@pytest.mark.parametrize("where", [-0.18, 0.0, 0.15])
def test_kappa_matches_gain_fit(n, kappa, bend, where):
    counts = _counts(kappa, bend, where, n)
    fixed = tables.fixed_kappa(*counts, n)
    floating = gain.kappa_fit(*(count / T_WINDOW for count in counts), tables.WINDOW_CYCLES * n / T_WINDOW)
    assert fixed is not None and floating is not None
    # half an LSB of the KAPPA register and the square root's 1/64 of a count
    assert abs(fixed / 4096 - floating) <= 0.5 / 4096 + floating * 3e-4


def test_kappa_known_answer():
    # straight tuning: 1000, 1024, 1048 at N = 16 gives a slope of 24 counts per 0.2 V,
    # kappa = 24 / (0.2 * 1024) = 0.1171875 /V = 480 in Q12
    assert tables.fixed_kappa(1000, 1024, 1048, 16) == 480


def test_kappa_outside_reach_and_bad_counts():
    assert tables.fixed_kappa(900, 950, 1000, 16) is None
    assert tables.fixed_kappa(1100, 1150, 1200, 16) is None
    with pytest.raises(TableError):
        tables.fixed_kappa(1000, 990, 1048, 16)
    with pytest.raises(TableError):
        tables.fixed_kappa(1048, 1024, 1000, 16)
    with pytest.raises(TableError):
        tables.fixed_kappa(1000, 1024, 1048, 17)
    with pytest.raises(TableError):
        tables.fixed_kappa("1000", 1024, 1048, 16)


@pytest.mark.parametrize("dt_code", [0, 7, 15, 31])
@pytest.mark.parametrize("hits", [744, 862, 941])
@pytest.mark.parametrize("kappa", [1229, 2540])
def test_target_matches_pump_target(dt_code, hits, kappa):
    x = tables.fixed_x(hits, 1024)
    sigma = design.U_TABLE_PS * 1e-12 * (dt_code + 1) / (x / 4096)
    floating = gain.pump_target(sigma, x / 4096, kappa / 4096) / (design.I_UNIT_NA * 1e-9)
    fixed = tables.fixed_target(dt_code, x, kappa) / 256
    assert fixed == pytest.approx(floating, rel=3e-4)


def test_target_known_answer():
    # sigma = 10 ps at x = 1 and kappa = 0.5 /V: 6.3158 * 10 * 1.64872 / 0.5 = 208.26 units
    x = 4096
    dt_code = 4
    sigma_ps = design.U_TABLE_PS * 5
    expected = 6.315789 * sigma_ps * math.exp(0.5) / 0.5
    assert tables.fixed_target(dt_code, x, 2048) / 256 == pytest.approx(expected, rel=3e-4)
    assert tables.fixed_sigma(dt_code, x) / 64 == pytest.approx(sigma_ps * 100, rel=1e-4)


def test_pump_scale():
    # A = 1.2e-4 / (0.02 * 10e3 * 0.95 * 10e-12 * 10e-9), in per ps
    assert tables.pump_scale() == pytest.approx(6.3158, rel=1e-4)


# ---- nearest code
@pytest.mark.parametrize("current, code", [
    (32.0, (0, 32)),
    (31.6, (0, 32)),
    (64.0, (1, 32)),
    (63.4, (0, 63)),
    (63.6, (1, 32)),
    (8064.0, (7, 63)),
    (8120.0, (7, 63)),
])
def test_code_known_answers(current, code):
    assert tables.fixed_code(round(current * 256)) == code
    assert gain.nearest_code(current * 1e-8) == code


def test_code_picks_nearer_ratio_in_both_orders():
    middle = math.sqrt(40 * 41)
    below, above = round((middle - 0.01) * 256), round((middle + 0.01) * 256)
    assert tables.fixed_code(below) == (0, 40)
    assert tables.fixed_code(above) == (0, 41)
    assert tables.fixed_code(round(middle * 4 * 256) - 8) == (2, 40)
    assert tables.fixed_code(round(middle * 4 * 256) + 8) == (2, 41)


def test_code_range_limits():
    assert tables.fixed_code(8063) is None
    assert tables.fixed_code(8064) == (0, 32)
    assert tables.fixed_code(2080768) == (7, 63)
    assert tables.fixed_code(2080769) is None
    with pytest.raises(TableError):
        tables.fixed_code(-1)
    with pytest.raises(TableError):
        tables.fixed_code(100.5)


def test_acquisition_code():
    # 12 uA * 0.45 / 0.45 = 1200 units: 37 * 32 = 1184 and 38 * 32 = 1216, 1216 nearer in ratio
    current, code = tables.fixed_acquisition(1843)
    assert current / 256 == pytest.approx(1200 * 1843.2 / 1843, rel=1e-4)
    assert code == (5, 38)
    assert tables.reset_codes()["ACQ_RESET_CODE"] == 5 << 6 | 38


def test_first_code():
    # sigma = 10 ps at x = 1 and kappa = 0.45 /V: 6.3158 * 10 * 1.64872 / 0.45 = 231.4 units, (2, 58)
    current, _ = tables.fixed_acquisition(1843)
    assert tables.fixed_first(current) / 256 == pytest.approx(231.4 * 1843.2 / 1843, rel=2e-4)
    assert tables.reset_codes()["FIRST_RESET_CODE"] == 2 << 6 | 58


# ---- estimate read-out
def test_estimate_not_positive():
    assert tables.fixed_x(512, 1024) is None
    assert tables.fixed_x(64, 128) is None
    assert tables.fixed_x(0, 1024) is None


def test_estimate_garbled():
    with pytest.raises(TableError):
        tables.fixed_x(1025, 1024)
    with pytest.raises(TableError):
        tables.fixed_x(100, 256)
    with pytest.raises(TableError):
        tables.fixed_x(None, 1024)
    with pytest.raises(TableError):
        tables.fixed_sigma(32, 4096)
    with pytest.raises(TableError):
        tables.fixed_sigma(3, 0)


# ---- the committed package
def test_package_is_current():
    assert tables.main([str(ROOT_PACKAGE), "--check"]) == 0


def test_package_check_fails_on_edit(tmp_path):
    edited = tmp_path / "leajit_pkg.sv"
    edited.write_text(ROOT_PACKAGE.read_text().replace("14'd2763", "14'd2764"))
    assert tables.main([str(edited), "--check"]) == 1


def test_package_check_fails_on_missing_file(tmp_path):
    assert tables.main([str(tmp_path / "absent.sv"), "--check"]) == 1


def test_package_banner():
    first = tables.package_text().splitlines()[:3]
    assert "generated by tools/leajit/tables.py" in first[1]
