# ==============================================================================
# test_logic_bench.py    tests of the logic bench's parsing and judging
# ==============================================================================
import importlib.util

import pytest

from conftest import ROOT
from leajit import design, gain

SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "tb" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
BenchError = run.BenchError


def word(rng, mantissa):
    return rng << 6 | mantissa


def bench_text(lines, checks=None, failures=None):
    passed = [line for line in lines if line.startswith("check ")]
    checks = len(passed) if checks is None else checks
    failures = sum(" fail" in line for line in passed) if failures is None else failures
    return "\n".join(lines + [f"tb_checks = {checks}", f"tb_failures = {failures}"]) + "\n"


# ==============================================================================
# Known answers
# ==============================================================================

def test_settled_code_at_the_design_point():
    # tt step 2.0 ps, sigma 10 ps: DT 4 gives x = 1.0, sigma_table = 9.94 ps, and at kappa 0.5
    # I_P = 1.2e-4 * 0.994 * exp(0.5) / (0.5 * 0.02 * 10e3 * 0.95) = 2.071 uA, code 2.52
    assert design.U_TABLE_PS == 1.988
    fields = dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp=str(word(2, 52)), sigma_reg="994", dt="4")
    results = {name: (passed, detail) for _, name, passed, detail in run.judge_settled("case", fields)}
    assert results["icp_settled"][0] and "against 2.52" in results["icp_settled"][1]
    assert results["sigma_estimate"][0] and "+0.00%" in results["sigma_estimate"][1]


def test_settled_code_twice_or_half_fails():
    for mantissa, rng in ((52, 3), (52, 1)):
        fields = dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp=str(word(rng, mantissa)), sigma_reg="994", dt="4")
        results = {name: passed for _, name, passed, _ in run.judge_settled("case", fields)}
        assert not results["icp_settled"]


def test_settled_code_edges_of_the_tolerance():
    # 2.52 is 20.8 uA/10; 2.57 is +9.6% and 2.58 is +11.5%, 2.47 is -9.6% and 2.46 -11.5%
    def passes(mantissa):
        fields = dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp=str(word(2, mantissa)), sigma_reg="994", dt="4")
        return {name: passed for _, name, passed, _ in run.judge_settled("case", fields)}["icp_settled"]
    assert passes(57) and passes(47)
    assert not passes(58) and not passes(46)


def test_sigma_estimate_limits_both_ways():
    def passes(sigma_reg):
        fields = dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp=str(word(2, 52)), sigma_reg=str(sigma_reg), dt="4")
        return {name: passed for _, name, passed, _ in run.judge_settled("case", fields)}["sigma_estimate"]
    assert passes(1190) and passes(800)
    assert not passes(1200) and not passes(790) and not passes(0)


def test_sigma_in_table_units_at_the_ff_step():
    # ff step 3.26 ps, sigma 25 ps: DT 7 gives x = 1.0432, sigma_table = 15.904/1.0432 = 15.25 ps
    fields = dict(sigma_ps="25", u_ps="3.26", kappa="0.45", icp=str(word(3, 63)), sigma_reg="1525", dt="7")
    results = {name: (passed, detail) for _, name, passed, detail in run.judge_settled("case", fields)}
    assert results["sigma_estimate"][0]
    assert "15.25 ps" in results["sigma_estimate"][1]


def test_settled_code_at_the_logic_dt():
    # ff step 3.26 ps, sigma 25 ps, kept at DT 9: x = 1.304, sigma_table = 19.88/1.304 = 15.245 ps,
    # I_P = 1.2e-4 * 1.5245 * exp(0.8502) / (0.45 * 0.02 * 10e3 * 0.95) = 5.007 uA, code 3.63 (5.04 uA);
    # at DT 7 (x = 1.0432) the same sigma gives 3.687 uA, code 3.46, which fails at DT 9
    fields = dict(sigma_ps="25", u_ps="3.26", kappa="0.45", icp=str(word(3, 63)), sigma_reg="1525", dt="9")
    results = {name: (passed, detail) for _, name, passed, detail in run.judge_settled("case", fields)}
    assert results["icp_settled"][0] and "against 3.63" in results["icp_settled"][1]
    fields["icp"] = str(word(3, 46))
    assert not {name: passed for _, name, passed, _ in run.judge_settled("case", fields)}["icp_settled"]
    fields["dt"] = "7"
    assert {name: passed for _, name, passed, _ in run.judge_settled("case", fields)}["icp_settled"]


def test_acquisition_and_first_codes():
    # kappa 0.45 (1843/4096): I_acq = 5.4 uA / 0.45 = 12.0 uA, code 5.38 (12.16 uA)
    results = run.judge_code("case", "acquisition", dict(icp=str(word(5, 38)), kappa_reg="1843"))
    assert results[0][2], results
    assert not run.judge_code("case", "acquisition", dict(icp=str(word(5, 40)), kappa_reg="1843"))[0][2]
    assert not run.judge_code("case", "acquisition", dict(icp=str(word(4, 38)), kappa_reg="1843"))[0][2]
    # first tracking code: 6.316 * 10 * exp(0.5) / 0.45 = 231.4 units, code 2.58 (2.32 uA)
    expected = gain.nearest_code(gain.pump_target(10e-12, 1.0, 1843 / 4096))
    assert expected == (2, 58)
    assert run.judge_code("case", "handover", dict(icp=str(word(2, 58)), kappa_reg="1843"))[0][2]
    assert run.judge_code("case", "handover", dict(icp=str(word(2, 57)), kappa_reg="1843"))[0][2]
    assert not run.judge_code("case", "handover", dict(icp=str(word(2, 56)), kappa_reg="1843"))[0][2]


def test_parse_counts_and_figures():
    text = bench_text(["note x band 12",
                       "check a lock_time pass LOCK 12.00 us after release",
                       "check a kappa fail KAPPA 0.30 /V against 0.35 /V",
                       "judge a handover icp=186 kappa_reg=1843"])
    checks, judges = run.parse_loop(text)
    assert [(case, name, passed) for case, name, passed, _ in checks] == [("a", "lock_time", True), ("a", "kappa", False)]
    assert judges == [("a", "handover", {"icp": "186", "kappa_reg": "1843"})]
    assert run.figure("x = 1\nreset_unknowns = 3\n", "reset_unknowns") == 3


# ==============================================================================
# Bad input
# ==============================================================================

def test_missing_or_doubled_figure_fails():
    with pytest.raises(BenchError):
        run.figure("reset_samples = 10\n", "reset_unknowns")
    with pytest.raises(BenchError):
        run.figure("reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns")
    with pytest.raises(BenchError):
        run.figure("reset_unknowns = none\n", "reset_unknowns")


def test_counts_that_disagree_fail():
    lines = ["check a lock_time pass fine", "check a kappa fail off"]
    with pytest.raises(BenchError):
        run.parse_loop(bench_text(lines, checks=3))
    with pytest.raises(BenchError):
        run.parse_loop(bench_text(lines, failures=0))
    with pytest.raises(BenchError):
        run.parse_loop("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        run.parse_loop(bench_text([]))


def test_garbled_lines_fail():
    with pytest.raises(BenchError):
        run.parse_loop(bench_text(["check a lock_time maybe"]))
    with pytest.raises(BenchError):
        run.parse_loop(bench_text(["check a pass", "judge a handover icp"]))
    with pytest.raises(BenchError):
        run.judge_all([("a", "settled", dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp="abc", sigma_reg="1", dt="4"))])
    with pytest.raises(BenchError):
        run.judge_all([("a", "settled", dict(sigma_ps="10", u_ps="2.0", icp="186", sigma_reg="1", dt="4"))])
    with pytest.raises(BenchError):
        run.judge_all([("a", "unknown", {})])
    with pytest.raises(BenchError):
        run.judge_all([("a", "settled", dict(sigma_ps="nan", u_ps="2.0", kappa="0.5", icp="186", sigma_reg="1", dt="4"))])


def test_codes_out_of_range_are_failures_not_crashes():
    results = run.judge_code("case", "acquisition", dict(icp=str(word(5, 20)), kappa_reg="1843"))
    assert not results[0][2]
    results = run.judge_code("case", "handover", dict(icp="186", kappa_reg="0"))
    assert not results[0][2]
    results = {name: passed for _, name, passed, _ in
               run.judge_settled("case", dict(sigma_ps="0.5", u_ps="3.26", kappa="0.45", icp="186", sigma_reg="100", dt="0"))}
    assert results == {"icp_settled": False, "sigma_estimate": False}
    with pytest.raises(BenchError):
        run.judge_settled("case", dict(sigma_ps="10", u_ps="2.0", kappa="0.5", icp="186", sigma_reg="994", dt="32"))
    with pytest.raises(BenchError):
        run.judge_settled("case", dict(sigma_ps="-10", u_ps="2.0", kappa="0.5", icp="186", sigma_reg="994", dt="4"))


def test_required_check_lists_the_cases_that_missed():
    checks = [("a", "no_cal_fail", True, ""), ("b", "no_cal_fail", False, "set"),
              ("c", "lock_time", False, "late"), ("d", "no_cal_fail", False, "set")]
    assert run.required_misses(checks, "no_cal_fail") == ["b", "d"]
    assert run.required_misses(list(reversed(checks)), "no_cal_fail") == ["d", "b"]
    assert run.required_misses(checks[:1], "no_cal_fail") == []


def test_required_check_that_no_case_made_fails():
    with pytest.raises(run.BenchError):
        run.required_misses([("a", "lock_time", True, "")], "no_cal_fail")
