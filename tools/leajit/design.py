# ==============================================================================
# design.py              loop design constants of the second revision
# ==============================================================================

# ---- reference
F_REF      = 50e6
T_REF      = 1 / F_REF

# ---- dither table
# The calibration's table holds dt = U_TABLE_PS * (DT + 1), the DTC's step at tt 27 C 1.8 V from
# its own bench (schematic, end codes)
U_TABLE_PS = 1.988
DT_CODES   = range(0, 32)
X_MIN      = 0.6
X_MAX      = 1.4

# ---- pump code
# I_P = I_UNIT_NA * m * 2^r at tt, with the integral path at I_P / I_RATIO
I_UNIT_NA  = 10
MANTISSAS  = range(32, 64)
RANGES     = range(0, 8)
I_RATIO    = 100
I_SC_LINE  = 10e-6
SC_MIRROR  = 0.671       # ISC line over C_SC * V_SC * F_REF, as the bias block gives it

# ---- loop filter
# C_P is the whole proportional node's, the pump's output and the ring's input included
R          = 20e3
C1         = 40e-12
C2         = 0.8e-12
R_P        = 10e3
C_P        = 0.1e-12
TAU_P      = R_P * C_P

# ---- ring and its gain measurement
KP_RATIO   = 1 / 50
KAPPA_SPAN = 0.4         # VHI - VLO as the logic takes it

# ---- loop gain
# G = kappa_P * I_P * R_P * (1 - tau_P / T_REF) at SIGMA_REF, with the dither's exp(x^2/2) on top
G_DESIGN   = 1.2e-4
SIGMA_REF  = 10e-12
