# Ring: tuning range too narrow with a small tuning share

The first ring with filtered fixed lines and converter-fed tuning lines mirrored the converter's current
into each stage at 1.2 times, against a fixed current of about 400 uA a stage. At tt the frequency rose by
only 1.22 times from VCTRL = 0.4 V to 1.3 V in bands 0, 8 and 15, against a step of up to 1.3 times between
adjacent bands. The tuning current reached only 28% of the stage current at 1.3 V, and the frequency
followed the stage current with an exponent of about 0.6, since part of each edge is the charge shared
with the starving devices' drains. The tuning mirror was raised to 2.5 times, which gave 1.47 to 1.51
times over the control range, and the starving devices were sized for a larger overdrive to keep their
drain capacitance down. The present ring tunes only the top devices (see the note on the bias lines'
FM noise), with the top fixed current cut to about 235 uA, so the rise time carries the tuning.
