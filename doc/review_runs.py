#!/usr/bin/env python3
# ==============================================================================
# review_runs.py       shortest runs for the second plan review
# ==============================================================================
# Generates the figures in section 5 of the design review. The passive corners
# and the reference deck go into a scratch copy of the configuration under build/.
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build/cfg/review.toml"
DECK = ROOT / "build/review/reference.sp"

TABLE_STEP = 2.25e-12
SIGMA = 3.5e-12
OLD_WINDOW = (0.7, 1.2)
NEW_WINDOW = (0.6, 1.4)

EXTRA = """
# ---- passives at their corners, at tt --------------------------------------------
[[corner]]
name    = "tt_rclow"
process = "tt"
vdd     = 1.80
temp    = 27
res     = "low"
cap     = "low"
params  = {ndiv = 16}

[[corner]]
name    = "tt_rchigh"
process = "tt"
vdd     = 1.80
temp    = 27
res     = "high"
cap     = "high"
params  = {ndiv = 16}

[[bench]]
name = "reference"
deck = "build/review/reference.sp"
"""

REFERENCE = """* reference.sp         bias block IREF and the lf resistor at the corner

* ---- supply and enable ------------------------------------------------------------
vsupply  vdd 0 {vdd}
venable  enable 0 pwl(0 0 100n 0 1.1u {vdd})
renable  enable en 1k

* ---- bias block with the bias bench's IREF load ------------------------------------
xbias    vdd 0 en iref vmid vlo vhi bias
vdrain   drain 0    0.9
vcopy    drain copy 0
xcopy    copy iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3   0    iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_iref  iref 0 10f

* ---- R of the lf, 1 V across --------------------------------------------------------
vtop     top 0 1.0
vsense   top end 0
xr       end 0 0 sky130_fd_pr__res_high_po w=0.69 l=41.35

.control
tran 2n 5u
meas tran iref_end avg i(vcopy)  from=4u to=4.9u
meas tran r_current avg i(vsense) from=4u to=4.9u
let iref_ua = iref_end * 1e6
let r_kohm = 1 / r_current / 1e3
echo "iref_ua = $&iref_ua"
echo "r_kohm = $&r_kohm"
.endc
.end
"""


# ==============================================================================
# Runs
# ==============================================================================

def simulate(bench, corner, temp):
    """Figures of one bench at one corner and temperature, from its run.log."""
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--at", f"temp={temp}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim also exits 1 when a row is missed, which the low passive corner does on purpose
    output = result.stdout + result.stderr
    missed_only = result.returncode == 1 and "ngspice" not in output and ", missed on" in output
    if result.returncode != 0 and not missed_only:
        sys.exit(f"{' '.join(command)} failed:\n{output}")
    logs = list((ROOT / f"build/signoff/review.sim.{bench}/spec/{bench}").glob("*/run.log"))
    if len(logs) != 1:
        sys.exit(f"{bench} at {corner} {temp} C: expected one run.log, found {len(logs)}")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, where):
    if name not in figures:
        sys.exit(f"{where}: {name} missing from the run")
    return figures[name]


def gaps(steps, window):
    """Ranges of sigma for which no step puts x = dt/sigma inside the window."""
    low, high = window
    found = []
    for small, large in zip(steps[:-1], steps[1:]):
        if large / high > small / low:
            found.append((small / low, large / high))
    return found


# ==============================================================================
# Main
# ==============================================================================

def main():
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    DECK.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text((ROOT / "signoff/leajit.toml").read_text() + EXTRA)
    DECK.write_text(REFERENCE)

    # passive corners at tt
    print("corner     step_ps  step/table  iref_ua  r_kohm  ir/tt  sigma_read  loop_gain")
    tt_product = None
    steps_tt = None
    for corner in ["tt", "tt_rclow", "tt_rchigh"]:
        dtc = simulate("dtc", corner, 27)
        run = simulate("reference", corner, 27)
        steps = [dtc[name] for name in sorted(dtc) if re.fullmatch(r"dt_\d+_ps", name)]
        if len(steps) < 2:
            sys.exit(f"{corner}: the dtc bench printed no steps")
        step = need(dtc, "step_mean_ps", corner)
        current = need(run, "iref_ua", corner)
        ohms = need(run, "r_kohm", corner)
        if tt_product is None:
            tt_product = current * ohms
            steps_tt = steps
        ratio = step * 1e-12 / TABLE_STEP
        product = current * ohms / tt_product
        print(f"{corner:10} {step:7.3f}  {ratio:10.3f}  {current:7.3f}  {ohms:6.3f}  {product:5.3f}"
              f"  {1 / ratio:10.3f}  {product / ratio:9.3f}")

    # temperature at tt
    print("\ntemp_c  iref_ua  iref/27  r_kohm  r/27   ir/27")
    base = None
    for temp in [27, -40, 125]:
        run = simulate("reference", "tt", temp)
        current = need(run, "iref_ua", f"tt {temp}")
        ohms = need(run, "r_kohm", f"tt {temp}")
        if base is None:
            base = (current, ohms)
        print(f"{temp:6}  {current:7.3f}  {current / base[0]:7.3f}  {ohms:6.3f}  {ohms / base[1]:5.3f}"
              f"  {current * ohms / (base[0] * base[1]):5.3f}")

    # calibration window on the tt steps
    x_first = steps_tt[0] * 1e-12 / SIGMA
    x_second = steps_tt[1] * 1e-12 / SIGMA
    print(f"\nsigma {SIGMA * 1e12:.2f} ps")
    print(f"DT = 0: x = {x_first:.3f}, m = {math.erf(x_first / math.sqrt(2)):.3f}")
    print(f"DT = 1: x = {x_second:.3f}, m = {math.erf(x_second / math.sqrt(2)):.3f}")
    for name, window in [("old", OLD_WINDOW), ("revised", NEW_WINDOW)]:
        spans = ", ".join(f"{low:.2f} to {high:.2f} ps" for low, high in gaps(steps_tt, window))
        verdict = f"no step inside for sigma {spans}" if spans else "a step inside for every sigma"
        print(f"{name} window {window[0]} to {window[1]}: {verdict}")
    low, high = NEW_WINDOW
    top = len(steps_tt) - 1
    print(f"revised window: out of reach below {steps_tt[0] / high:.2f} ps at DT = 0 "
          f"and above {steps_tt[-1] / low:.2f} ps at DT = {top}")


if __name__ == "__main__":
    main()
