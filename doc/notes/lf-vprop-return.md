# lf: proportional current returns through the VMID tap

R_P (10.0 kΩ at tt) runs from VPROP to VMID, so VPROP rests at VMID while no proportional current flows. The
lf bench drives about 1 µA into VPROP through 1 MΩ for 20 ns and reads VPROP and VMID. VMID is a tap of the
bias block's resistive divider, whose Thevenin resistance is about 4.9 kΩ, and it moves with the current by
about half of the step across R_P (4.7 mV against 9.6 mV at tt and −40 °C, 5.7 mV against 11.9 mV at the ff
crossing with high passives). The ring's VPROP input sees the absolute level, so the proportional gain is
about 1.5 times the one that R_P alone gives. The return also slows the decay after a pulse, and the time
constant measured against VMID is 0.8 to 1.6 ns over the corners and crossings, against about 1.0 ns for
R_P·C_P alone at tt.

No fix is applied in the filter. The far end of R_P must be held by a low-impedance common-mode level, such
as the pump's buffered level or a buffered VMID, before the proportional pump is connected, or else the
model must carry R_P plus the tap's resistance. Both resistances are res_high_po, so the ratio holds over
the corners.

The figures come from `signoff sim signoff/leajit.toml lf --corner C --at temp=T` and from
`python3 crossings/run.py lf`, on the schematic with wire loads.
