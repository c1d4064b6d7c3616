# Ring: sensitivity of a filtered line read through its bypass

The first sensitivity runs injected 5 nA into each filtered gate line (pfilt, nfilt), which should have
moved it by about 10 mV through the 2 Mohm filter resistor. The line moved by only 1.6 mV. The operating
point is taken with EN low, when the bypass switch shorts the filter resistor, so the injected current went
into the diode, and once EN opened the switch the line crept towards its new level with the filter's time
constant of about 30 us. The bench now injects at the diode side of each filter (1.5 uA into pfix or nfix).
The closed bypass carries that step to the line in the operating point, and the filter holds it after EN
rises. An injection into one line also moves the lines mirrored from it, so the bench solves for the
partial derivatives from all the injections together instead of dividing each shift by its own step.
