# Loop substitute: the ring fit took six minutes

The ring fit ran eight transients of 123 ns each (VLO, VMID and VHI, the operating point and 20 mV
either side, and VPROP 200 mV either side of VMID), each starting the ring from its stopped state and
timing CK from its 20th to its 52nd rising edge. With both detectors added as DIV's load it took
5.8 minutes at ss on the loaded machine (loop bench trial run, schematic).

The ring's tuning converters bypass its bias filter, so a step of VCTRL or VPROP reaches the frequency
within a nanosecond, while the filtered fixed current drifts by a few ppm over a microsecond. The fit
now holds five points in one run, the operating point first and timed from 30 ns, each for 8 ns of
settling and 40 ns of CK edges, and takes about 2 minutes at ss on the same machine. The settling
run moves VCTRL by a few millivolts, so the points at VLO, VMID and VHI were dropped and the fit is a
quadratic in VCTRL (30 mV either side) and in VPROP (200 mV either side).

VMID moved while VPROP was offset in the single run: at ss the point 200 mV below VMID read VPROP at
0.5867 V, 22 mV below its target, and kappa_P/kappa came out 0.01907 where the separate runs gave
0.01960. The fit takes the VPROP that each point measured, so the settling run's ring follows VPROP as
the transistor ring did in that run.
