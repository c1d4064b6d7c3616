# Gain bench: C_P from a step response took in VMID's own response

The gain bench first took tau_P from the area above VPROP's response to a 5 uA current step into the
filter's proportional node, with VMID from the bias block. At tt this gave tau_P = 3.09 ns (C_P = 0.31 pF)
with the bias block starting cold, because VMID drifted while the ISC line came up. With the bias block
started from its settled state it gave 1.58 ns from VPROP - VMID, and VMID itself still moved by 20 mV,
about 4 mV/uA, and settled only after tens of nanoseconds. With the bias block of 18:10 VMID rang by up
to 59 mV after the same step, and VPROP - VMID no longer settled within 28 ns, so the bench failed.

The filter's own R_P and C_P are now taken so that VMID drops out. R_P is the DC change of
VPROP - VMID over the probe current. C_P is the AC admittance at VPROP at 160 MHz once R_P's current,
(VPROP - VMID) / R_P, is subtracted from the probe's. At tt this gives R_P = 9.997 kohm and
C_P = 0.108 pF (the 0.1 pF plate and the wire loads), so tau_P = 1.08 ns (schematic).

VMID's response to the probe is printed as vmid_kick_mv_per_ua and is not part of the gain figure.
Under the pump's alternating decisions at code (2, 53) VMID moved by 1.75 mV peak to peak against 67 mV
on VPROP (bias block of 17:33). A long run of equal decisions steps VMID as the probe does, and the ring
sees that step on top of VPROP's.
