# Output buffer bench: driven by the ring

The output buffer bench drove the buffer from a kit inverter sized as the ring's CK driver, fed by
an 800 MHz pulse source, with a second inverter standing in for the divider's clock input. Such a
copy goes stale as soon as the ring's output stage changes. The bench now runs the ring itself
from the bias block at the corner, with VPROP on the loop filter's R_P and C_P and the divider
held in reset on CK, as in the loop.

The control section finds the band whose frequency at the bias block's VMID is nearest 800 MHz by
bisection, in short runs that time CK edges 2 to 6, and places VCTRL for 800 MHz in that band
from a second level 0.1 V away. It then times the eighth edge each way into 50 fF, and the power
over eight cycles. The runs are listed in the table below (signoff sim, schematic).

| point | band, VCTRL | CK | edge_ps | power | minutes (processor) |
|---|---|---|---|---|---|
| ss, -40 C | 14, 0.839 V | 800.9 MHz | 73.0 | 214 uW | 1.0 (1.0) |
| tt, -40 C | 13, 0.797 V | 801.0 MHz | 57.3 | 238 uW | 1.1 (1.1) |
| ff, 125 C | 9, 1.107 V | 799.3 MHz | 50.6 | 275 uW | 1.1 (1.1) |
