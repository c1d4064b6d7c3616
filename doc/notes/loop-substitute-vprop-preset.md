# Loop substitute: a VPROP preset lifted VMID by 17 mV

The locked cycles preset VCTRL, VINT and VPROP at the settling run's values. VPROP's mean over the
last 20 cycles of a 30-cycle trial run (0.8250 V at ss, 17.7 mV above VMID while the decisions were all
up) was applied with `.ic`. At the operating point the preset drove about 1.8 uA through R_P into VMID,
and VMID rose from 0.8073 to 0.8241 V and took over 100 ns to come back within 1.5 mV.

VMID has to sink that current. In the ring fit with 20 uA drawn into VMID through R_P (VPROP at
VMID + 200 mV), VMID went to 2.30 V at ss (1.71 V, -40 C, bias block of revision 2 as handed over at
17:14), so its buffer sinks almost nothing there, where the revision asks for +-25 uA within 1 mV.
This is open for the bias block. The fit now offsets VPROP through 10 kohm from a source floating on
VMID, as ring.py does, so it draws no current from VMID.

Since ACQ holds the tracking paths idle and VPROP at VMID until 5 ns before the first locked edge,
VPROP is now preset at the settling run's VMID, and it reaches its tracking level within tau_P of the
release.
