# Pump: switched cascode gates loading the bias lines

The first version of top-gate steering switched the top gates between the bias line and the rail.
Each top gate holds about 2.5 fF, so switching two of them every 40 ns moves about 100 nA of average
current through the bias line, as much as the master diode carries at the 4 nA code, and the unit
currents sagged with every edge. The on level now comes from two small followers (casc_p and casc_n,
1.3 uA each, with 0.5 pF to the rail) that copy the bias lines. A kick on these nodes moves only the
tops' gates, which barely changes the unit current because the bottom devices stay in saturation.
