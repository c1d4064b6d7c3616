#!/usr/bin/env python3
# ==============================================================================
# run.py                 builds and runs the logic's testbenches
# ==============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from leajit import gain  # noqa: E402
from leajit.gain import GainError  # noqa: E402

# ---- tolerances of the checks judged here
# ICP: a code step (3.2%) and the 4% settling rule inside the gain budget's 8% for the estimate
ICP_TOLERANCE = 0.10
# SIGMA: one estimate's 2-sigma error at the window's ends and the low reading that the loop's
# reaction to the dither gives (5 to 13%)
SIGMA_TOLERANCE = 0.20
# acquisition and first tracking codes: the nearest code or its neighbour, one step of 1/32
CODE_TOLERANCE = 1 / 32 + 1e-9
I_ACQ_KAPPA = 12e-6 * 0.45
SIGMA_FIRST = 10e-12
KAPPA_LSB = 1 / 4096
SIGMA_LSB_PS = 0.01

CHECK_LINE = re.compile(r"^check (\S+) (\S+) (pass|fail)(?: (.*))?$")
JUDGE_LINE = re.compile(r"^judge (\S+) (\S+)((?: \w+=\S+)+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Parsing
# ==============================================================================

def figure(text, name):
    """The one integer printed as 'name = N'."""
    values = [int(match.group(2)) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def parse_loop(text):
    """(checks, judges) from the loop bench's output: checks as (case, name, passed, detail), judges
    as (case, kind, fields). The bench's own totals must agree with its check lines."""
    checks, judges = [], []
    for line in text.splitlines():
        if line.startswith("check "):
            match = CHECK_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed check line: {line!r}")
            case, name, verdict, detail = match.groups()
            checks.append((case, name, verdict == "pass", detail or ""))
        elif line.startswith("judge "):
            match = JUDGE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed judge line: {line!r}")
            case, kind, rest = match.groups()
            fields = dict(item.split("=", 1) for item in rest.split())
            judges.append((case, kind, fields))
    total, failed = figure(text, "tb_checks"), figure(text, "tb_failures")
    if total != len(checks) or failed != sum(not passed for _, _, passed, _ in checks):
        raise BenchError(f"the bench counted {total} checks and {failed} failures, its lines show "
                         f"{len(checks)} and {sum(not passed for _, _, passed, _ in checks)}")
    if total == 0:
        raise BenchError("the loop bench made no checks")
    return checks, judges


# ==============================================================================
# Checks against gain.py
# ==============================================================================

def _number(fields, key, kind=float):
    if key not in fields:
        raise BenchError(f"field {key} is missing")
    try:
        value = kind(fields[key])
    except ValueError:
        raise BenchError(f"field {key} is not a number: {fields[key]!r}") from None
    if isinstance(value, float) and not math.isfinite(value):
        raise BenchError(f"field {key} is not finite")
    return value


def code_of(word):
    """(range, mantissa) of a 9-bit ICP word."""
    if not 0 <= word < 512:
        raise BenchError(f"ICP word {word} is not 9 bits")
    return word >> 6, word & 63


def _code_amps(word):
    try:
        return gain.code_current(code_of(word))
    except GainError as error:
        raise BenchError(str(error)) from None


def _ratio_check(case, name, actual, expected, tolerance, what):
    ratio = actual / expected
    passed = abs(ratio - 1) <= tolerance
    return case, name, passed, f"{what} {100 * (ratio - 1):+.2f}% (limit {100 * tolerance:.1f}%)"


def judge_settled(case, fields):
    """ICP and SIGMA after calibration against gain.py for the case's sigma, DTC step and kappa at the
    operating point. The logic keeps any DT whose x lies in its window, so the code is worked at the DT
    that it settled on."""
    sigma = _number(fields, "sigma_ps") * 1e-12
    step = _number(fields, "u_ps") * 1e-12
    kappa = _number(fields, "kappa")
    word = _number(fields, "icp", int)
    sigma_reg = _number(fields, "sigma_reg", int)
    dt_code = _number(fields, "dt", int)
    if sigma <= 0 or step <= 0 or kappa <= 0:
        raise BenchError(f"case {case}: sigma, step and kappa must be positive")
    try:
        x = step * (dt_code + 1) / sigma
        sigma_table = gain.table_dt(dt_code) / x
    except GainError as error:
        raise BenchError(f"case {case}: {error}") from None

    results = []
    try:
        expected = gain.nearest_code(gain.pump_target(sigma_table, x, kappa))
        actual = _code_amps(word)
        results.append(_ratio_check(case, "icp_settled", actual, gain.code_current(expected), ICP_TOLERANCE,
                                    f"ICP {word >> 6}.{word & 63} against {expected[0]}.{expected[1]} at DT {dt_code} (x {x:.3f})"))
    except (BenchError, GainError) as error:
        results.append((case, "icp_settled", False, f"ICP {word >> 6}.{word & 63} at DT {dt_code} (x {x:.3f}): {error}"))
    sigma_read = sigma_reg * SIGMA_LSB_PS * 1e-12
    if sigma_read <= 0:
        results.append((case, "sigma_estimate", False, f"SIGMA reads {sigma_reg}"))
    else:
        results.append(_ratio_check(case, "sigma_estimate", sigma_read, sigma_table, SIGMA_TOLERANCE,
                                    f"SIGMA {sigma_read * 1e12:.2f} ps against {sigma_table * 1e12:.2f} ps"))
    return results


def _kappa_read(fields):
    kappa = _number(fields, "kappa_reg", int) * KAPPA_LSB
    if kappa <= 0:
        raise BenchError(f"KAPPA reads {fields['kappa_reg']}")
    return kappa


def judge_code(case, kind, fields):
    """The acquisition code (12 uA * 0.45 / kappa) or the first tracking code (sigma 10 ps, x = 1)
    against the nearest code for the KAPPA register."""
    name = f"icp_{kind}"
    try:
        kappa = _kappa_read(fields)
        word = _number(fields, "icp", int)
        wanted = I_ACQ_KAPPA / kappa if kind == "acquisition" else gain.pump_target(SIGMA_FIRST, 1.0, kappa)
        expected = gain.nearest_code(wanted)
        actual = _code_amps(word)
    except (BenchError, GainError) as error:
        return [(case, name, False, str(error))]
    return [_ratio_check(case, name, actual, gain.code_current(expected), CODE_TOLERANCE,
                         f"ICP {word >> 6}.{word & 63} against {expected[0]}.{expected[1]} at kappa {kappa:.4f}")]


def judge_all(judges):
    results = []
    for case, kind, fields in judges:
        if kind == "settled":
            results += judge_settled(case, fields)
        elif kind in ("acquisition", "handover"):
            results += judge_code(case, kind, fields)
        else:
            raise BenchError(f"unknown judge kind {kind!r} in case {case}")
    return results


# ==============================================================================
# Simulation
# ==============================================================================

def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog files in rtl/")
    # packages first, so the modules can import them
    return sorted(files, key=lambda path: not path.stem.endswith("_pkg"))


def simulate(bench, work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    image = work / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench, "-I", str(ROOT / "rtl"),
                            str(ROOT / "tb" / f"{bench}.sv"), *map(str, sources())],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{bench}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {bench} (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def required_misses(checks, name):
    """Cases that missed the named check; a name that no case checked is an error."""
    judged = [case for case, check, passed, detail in checks if check == name]
    if not judged:
        raise BenchError(f"no case made the check {name!r}")
    return [case for case, check, passed, detail in checks if check == name and not passed]


def main():
    parser = argparse.ArgumentParser(description="logic benches in Icarus")
    parser.add_argument("--require", action="append", default=[],
                        help="exit non-zero when any case misses this check (the planted fault's own test)")
    options = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = figure(simulate("reset_tb", work), "reset_unknowns")
        checks, judges = parse_loop(simulate("loop_tb", work))
        checks += judge_all(judges)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    misses = [(case, name, detail) for case, name, passed, detail in checks if not passed]
    for case, name, detail in misses:
        print(f"miss {case} {name}: {detail}")
    print(f"reset_unknowns = {unknowns}")
    print(f"checks = {len(checks)}")
    print(f"failures = {len(misses)}")

    status = 0
    for name in options.require:
        try:
            missed = required_misses(checks, name)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1
        if missed:
            print(f"required check {name} missed in {len(missed)} cases: {' '.join(missed)}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
