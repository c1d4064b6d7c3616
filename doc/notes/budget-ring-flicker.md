# Ring: phase noise above its budget, led by the inverter NMOS flicker

The ring's phase-noise budget (`make budget`, tt at 27 C, band 12 at VCTRL = 0.9172 V, 800.22 MHz,
schematic with wire loads) estimates L(1 MHz) at -93.40 dBc/Hz against the -96 dBc/Hz that the
architecture gives the ring, and its 1/f^3 corner at 3.68 MHz against 300 kHz. ngspice's devices are
silent in transient, so both figures are estimates from the simulated impulse sensitivity function
and the devices' .noise at 32 bias points of the cycle. At ss and 125 C (band 12 at 1.0250 V, same
run) the estimate is -89.28 dBc/Hz with its corner at 1.93 MHz, and the inverter NMOS flicker makes
58.6% of it.

The flicker of the three inverter NMOS devices (W = 6, L = 0.15) makes 67.4% of L(1 MHz), each about
-99.9 dBc/Hz. The starving devices follow with 14.3% white and 5.5% flicker, most of it the bottom
devices' channel noise. The PMOS inverters give 1.9% in all. Only the rise is tuned, so the
fall is set by the bottom starving current through the NMOS inverter, which conducts during the
whole falling half of the ISF, where the ISF keeps one sign. Its flicker therefore reaches the
carrier through a large effective Gamma_dc.

To reach -96 dBc/Hz at tt the total must fall by 2.6 dB, which the NMOS flicker alone can give only
if it drops by about 4.8 dB (to a third of its present value). At ss and 125 C the total must fall by
6.7 dB, more than the NMOS flicker's share, so the starving devices' white noise must fall as well.
The ring's next revision can:

1. Give the inverter NMOS devices more gate area at the same current, for example L = 0.3 um at
   twice the width (four times the area), as the tool notes ask of a ring where speed allows. By hand
   this adds roughly 25 fF of gate and junction load on each node, which the band bank's unit capacitors
   must give back.
2. Keep the falling half as short as the rising one, so that the ISF's two halves cancel more of
   the flicker. A tuned bottom starving device, or a balanced top and bottom share, does that.
3. Lengthen the bottom starving devices (L = 0.3 now) for their white and flicker share, once the
   NMOS inverters are fixed.

The first was tried on a scratch copy of the ring with only the three inverter NMOS devices changed
to W = 12, L = 0.3 (`python3 model/budget.py --netlist COPY --point tt`, schematic, 8.3 simulation
minutes). The band search then picks band 14 at VCTRL = 0.7802 V (800.64 MHz), and the estimate is
-97.03 dBc/Hz at 1 MHz (white -100.02, flicker -100.07), with the 1/f^3 corner at 988 kHz. The inverter
NMOS flicker falls to 34.9%, each device near -106.3 dBc/Hz, and the starving devices lead with
29.8% white and 11.4% flicker. The corner is still above 300 kHz, so the starving devices (the
second and third items) are needed as well, and the ss 125 C point has not been run on the copy. The
band moves up by two, so the range rows must be checked again with the ring bench.
