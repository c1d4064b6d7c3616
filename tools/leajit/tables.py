# ==============================================================================
# tables.py              control logic's tables and its fixed-point arithmetic
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path
from statistics import NormalDist

from . import design

# ---- fixed-point formats shared with rtl/
X_FRAC        = 12          # x in units of 1/4096
PAIRS_FULL    = 1024        # pairs of a full estimate, the index scale of the Phi^-1 table
EXP_STEP_BITS = 6           # exp(x^2/2) table steps of 1/64 in x
EXP_TOP       = 128         # last exp(x^2/2) entry, x = 2
EXP_FRAC      = 12
MANT_FRAC     = 8           # mantissa fraction for the nearest code
CURRENT_FRAC  = 8           # pump currents in 10 nA units with 8 fraction bits
KAPPA_FRAC    = 12          # kappa register, 1/4096 per volt
SIGMA_FRAC    = 6           # sigma in 0.01 ps units with 6 fraction bits
SIGMA_STEP    = round(design.U_TABLE_PS * 100 * 2 ** SIGMA_FRAC)
ROOT_FRAC     = 6           # square root of the fit with 6 fraction bits
WINDOW_CYCLES = 64
ACQ_UA        = 12.0        # acquisition current at kappa = 0.45 /V
ACQ_KAPPA     = 0.45
FIRST_SIGMA   = 10e-12      # first tracking code before the coarse estimate, at x = 1


class TableError(ValueError):
    pass


def pump_scale():
    """A of the pump target, in 10 nA units per ps of sigma per unit exp(x^2/2)/kappa."""
    path = design.KP_RATIO * design.R_P * (1 - design.TAU_P / design.T_REF)
    return design.G_DESIGN / (path * design.SIGMA_REF * design.I_UNIT_NA * 1e-9) * 1e-12


# ---- constants of the datapath
def constants():
    scale = pump_scale()
    acq_units = ACQ_UA * 1e3 / design.I_UNIT_NA * ACQ_KAPPA
    first_units = scale * FIRST_SIGMA * 1e12 * math.exp(0.5)
    return {
        "SIGMA_STEP":  SIGMA_STEP,
        # sigma (Q6 of 0.01 ps) * exp (Q12) / kappa (Q12) to current (Q8), times 2^16
        "PUMP_SCALE":  round(scale / (100 * 2 ** SIGMA_FRAC) * 2 ** CURRENT_FRAC * 2 ** 16),
        "ACQ_NUMER":   round(acq_units * 2 ** KAPPA_FRAC * 2 ** CURRENT_FRAC),
        # first code over acquisition code, times 2^16
        "FIRST_RATIO": round(first_units / acq_units * 2 ** 16),
        "KAPPA_GAIN":  round(2 ** KAPPA_FRAC / (design.KAPPA_SPAN / 2) / 2 / 2 ** ROOT_FRAC),
        "KAPPA_RESET": round(ACQ_KAPPA * 2 ** KAPPA_FRAC),
        "X_LOW":       math.floor(design.X_MIN * 2 ** X_FRAC),
        "X_HIGH":      math.ceil(design.X_MAX * 2 ** X_FRAC),
        "I_LOW":       round(32 * (1 - 1 / 64) * 2 ** CURRENT_FRAC),
        "I_HIGH":      round(63 * 128 * (1 + 1 / 126) * 2 ** CURRENT_FRAC),
    }


def reset_codes():
    """Acquisition and first tracking codes at the reset kappa, as 9-bit words (range, mantissa)."""
    kappa = constants()["KAPPA_RESET"]
    acq_current, acq_code = fixed_acquisition(kappa)
    first_code = fixed_code(fixed_first(acq_current))
    return {"ACQ_RESET_CODE": acq_code[0] << 6 | acq_code[1], "FIRST_RESET_CODE": first_code[0] << 6 | first_code[1]}


# ---- tables
def phi_inverse_table():
    """x = Phi^-1(h / 1024) in Q12 for h = 513 .. 1024; h = 1024 takes the value at 1 - 1/2048."""
    normal = NormalDist()
    rows = []
    for hits in range(PAIRS_FULL // 2 + 1, PAIRS_FULL + 1):
        share = hits / PAIRS_FULL if hits < PAIRS_FULL else 1 - 1 / (2 * PAIRS_FULL)
        rows.append(round(normal.inv_cdf(share) * 2 ** X_FRAC))
    return rows


def exp_table():
    """exp(x^2/2) in Q12 at x = i/64 for i = 0 .. 128."""
    return [round(math.exp((index / 2 ** EXP_STEP_BITS) ** 2 / 2) * 2 ** EXP_FRAC) for index in range(EXP_TOP + 1)]


def mantissa_threshold_table():
    """Largest mantissa fraction (Q8) that still rounds down to m, the geometric mean of m and m + 1
    being the point where the ratio errors are equal."""
    return [math.floor((math.sqrt(m * (m + 1)) - m) * 2 ** MANT_FRAC) for m in design.MANTISSAS]


# ---- fixed-point model of the datapath
def _whole(value, what, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TableError(f"{what} must be a whole number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise TableError(f"{what} = {value} is outside {low} to {high}")
    return value


def isqrt_floor(value):
    return math.isqrt(_whole(value, "the radicand", 0))


def fixed_kappa(c_lo, c_mid, c_hi, n):
    """The logic's kappa register (Q12 per volt) from three 64-cycle CK counts, or None when the
    target 64 * N lies outside c_lo to c_hi."""
    for value, name in ((c_lo, "c_lo"), (c_mid, "c_mid"), (c_hi, "c_hi")):
        _whole(value, name, 1, 65535)
    _whole(n, "N", 8, 16)
    if not c_lo < c_mid < c_hi:
        raise TableError(f"counts {c_lo}, {c_mid}, {c_hi} do not rise")
    target = WINDOW_CYCLES * n
    if not c_lo <= target <= c_hi:
        return None
    twice_slope = c_hi - c_lo
    twice_bend = c_hi + c_lo - 2 * c_mid
    square = twice_slope * twice_slope + 8 * twice_bend * (target - c_mid)
    if square <= 0:
        raise TableError("the fit does not rise where it reaches the target")
    root = isqrt_floor(square << (2 * ROOT_FRAC))
    gain = constants()["KAPPA_GAIN"]
    return (2 * gain * root + target) // (2 * target)


def fixed_x(hits, pairs):
    """x (Q12) from the agreements of an estimate, or None for m <= 0."""
    _whole(pairs, "pairs")
    if pairs not in (128, PAIRS_FULL):
        raise TableError(f"an estimate has 128 or 1024 pairs, not {pairs}")
    _whole(hits, "hits", 0, pairs)
    index = hits * (PAIRS_FULL // pairs)
    if index <= PAIRS_FULL // 2:
        return None
    return phi_inverse_table()[index - PAIRS_FULL // 2 - 1]


def fixed_exp(x):
    _whole(x, "x", 0)
    table = exp_table()
    x = min(x, EXP_TOP * 2 ** EXP_STEP_BITS - 1)
    index, frac = x >> EXP_STEP_BITS, x & (2 ** EXP_STEP_BITS - 1)
    step = table[index + 1] - table[index]
    return table[index] + ((step * frac + 2 ** (EXP_STEP_BITS - 1)) >> EXP_STEP_BITS)


def fixed_sigma(dt_code, x):
    """sigma in table units, Q6 of 0.01 ps."""
    _whole(dt_code, "DT", 0, 31)
    _whole(x, "x", 1)
    numerator = SIGMA_STEP * (dt_code + 1) << X_FRAC
    return (2 * numerator + x) // (2 * x)


def fixed_target(dt_code, x, kappa):
    """Pump target current, Q8 of 10 nA units, as the logic computes it."""
    _whole(kappa, "kappa", 1)
    sigma = fixed_sigma(dt_code, x)
    product = (sigma * fixed_exp(x) * constants()["PUMP_SCALE"]) >> 16
    return product // kappa


def fixed_code(current):
    """(range, mantissa) nearest a Q8 current as the logic picks it, or None beyond the code range."""
    _whole(current, "current", 0)
    limits = constants()
    if current < limits["I_LOW"] or current > limits["I_HIGH"]:
        return None
    whole = current >> CURRENT_FRAC
    if whole < 32:
        return (0, 32)
    rng = whole.bit_length() - 6
    if rng > 7:
        return (7, 63)
    scaled = current >> rng
    mantissa, frac = scaled >> MANT_FRAC, scaled & (2 ** MANT_FRAC - 1)
    if frac <= mantissa_threshold_table()[mantissa - 32]:
        return (rng, mantissa)
    if mantissa == 63:
        return (rng + 1, 32) if rng < 7 else (7, 63)
    return (rng, mantissa + 1)


def fixed_acquisition(kappa):
    """Acquisition current (Q8) and its code; a current beyond the codes takes the end code."""
    _whole(kappa, "kappa", 1)
    current = constants()["ACQ_NUMER"] // kappa
    code = fixed_code(current)
    if code is None:
        code = (0, 32) if current < constants()["I_LOW"] else (7, 63)
    return current, code


def fixed_first(acq_current):
    """First tracking current (Q8), sigma = 10 ps at x = 1, from the acquisition current."""
    _whole(acq_current, "acquisition current", 0)
    return (acq_current * constants()["FIRST_RATIO"]) >> 16


# ---- fixed-point error against gain.py
def fixed_point_errors():
    """Worst relative errors of the logic's kappa, sigma, pump target and acquisition current
    against gain.py on the same counts and the same x, and the share of currents whose nearest
    code differs from gain.py's."""
    from . import gain

    window = WINDOW_CYCLES * design.T_REF
    worst = {"kappa": 0.0, "sigma": 0.0, "target": 0.0, "acquisition": 0.0}
    for n in range(8, 17):
        target = WINDOW_CYCLES * n
        for kappa in (0.3, 0.4, 0.5, 0.62):
            for bend in (-0.6, -0.3, 0.0, 0.3, 0.6):
                for where in (-0.18, -0.1, 0.0, 0.1, 0.18):
                    middle = target / (1 + kappa * where + bend * where * where)
                    counts = [round(middle * (1 + kappa * volts + bend * volts * volts)) for volts in (-0.2, 0.0, 0.2)]
                    try:
                        fixed = fixed_kappa(*counts, n)
                    except TableError:
                        continue
                    if fixed is None:
                        continue
                    floating = gain.kappa_fit(*(count / window for count in counts), target / window)
                    worst["kappa"] = max(worst["kappa"], abs(fixed / 2 ** KAPPA_FRAC / floating - 1))
    for dt_code in design.DT_CODES:
        for hits in range(744, 942):
            x = fixed_x(hits, PAIRS_FULL)
            sigma_ps = design.U_TABLE_PS * (dt_code + 1) / (x / 2 ** X_FRAC)
            sigma_fixed = fixed_sigma(dt_code, x) / 2 ** SIGMA_FRAC / 100
            worst["sigma"] = max(worst["sigma"], abs(sigma_fixed / sigma_ps - 1))
            for kappa in range(1229, 2541, 37):
                floating = gain.pump_target(sigma_ps * 1e-12, x / 2 ** X_FRAC, kappa / 2 ** KAPPA_FRAC) / (design.I_UNIT_NA * 1e-9)
                if 32 <= floating <= 63 * 128:
                    fixed = fixed_target(dt_code, x, kappa) / 2 ** CURRENT_FRAC
                    worst["target"] = max(worst["target"], abs(fixed / floating - 1))
    for kappa in range(1229, 2541):
        current, _ = fixed_acquisition(kappa)
        floating = ACQ_UA * 1e3 / design.I_UNIT_NA * ACQ_KAPPA / (kappa / 2 ** KAPPA_FRAC)
        worst["acquisition"] = max(worst["acquisition"], abs(current / 2 ** CURRENT_FRAC / floating - 1))
    differing = total = 0
    for current in range(constants()["I_LOW"], constants()["I_HIGH"] + 1, 97):
        total += 1
        if fixed_code(current) != gain.nearest_code(current / 2 ** CURRENT_FRAC * design.I_UNIT_NA * 1e-9):
            differing += 1
    worst["codes_differing"] = differing / total
    return worst


# ---- SystemVerilog package
def _case(name, width, index_width, rows, first, comment):
    lines = [f"    // {comment}",
             f"    function automatic logic [{width - 1}:0] {name}(input logic [{index_width - 1}:0] index);",
             "        case (index)"]
    for offset, value in enumerate(rows):
        if value < 0 or value >= 2 ** width:
            raise TableError(f"{name}[{first + offset}] = {value} does not fit {width} bits")
        lines.append(f"            {index_width}'d{first + offset:<5d}: {name} = {width}'d{value};")
    lines += [f"            default: {name} = {width}'d{rows[-1]};", "        endcase", "    endfunction", ""]
    return lines


def package_text():
    values = {**constants(), **reset_codes()}
    head = ["// " + "=" * 77,
            "// leajit_pkg.sv        generated by tools/leajit/tables.py, do not edit",
            "// " + "=" * 77,
            "package leajit_pkg;",
            "",
            "    // ---- datapath constants"]
    width = max(len(name) for name in values)
    for name, value in values.items():
        head.append(f"    localparam int {name:<{width}} = {value};")
    head.append("")
    body = []
    body += _case("phi_inverse", 14, 11, phi_inverse_table(), PAIRS_FULL // 2 + 1,
                  "x = Phi^-1(h/1024), Q12, h = 513 .. 1024")
    body += _case("exp_half_square", 16, 8, exp_table(), 0, "exp(x^2/2) at x = i/64, Q12")
    body += _case("mantissa_threshold", 8, 6, mantissa_threshold_table(), 32,
                  "largest Q8 fraction of mantissa m that rounds down")
    return "\n".join(head + body + ["endpackage", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the control logic's table package")
    parser.add_argument("output", type=Path, nargs="?", help="SystemVerilog package to write")
    parser.add_argument("--check", action="store_true", help="fail if the file differs instead of writing")
    parser.add_argument("--errors", action="store_true", help="print the fixed-point errors against gain.py")
    args = parser.parse_args(argv)
    if args.errors:
        for name, value in fixed_point_errors().items():
            print(f"{name:<16s} {100 * value:.4f} %")
        return 0
    if args.output is None:
        parser.error("an output file is needed")
    text = package_text()
    if args.check:
        try:
            present = args.output.read_text()
        except OSError as error:
            print(f"tables: cannot read {args.output}: {error}", file=sys.stderr)
            return 1
        if present != text:
            print(f"tables: {args.output} differs from the generator's output", file=sys.stderr)
            return 1
        return 0
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
