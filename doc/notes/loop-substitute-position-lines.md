# Loop substitute: the stand-in divider left the position lines floating

With the divider's position code brought out of the top level (P0..P11, each with an 8 fF wire load),
the substitute's settling run stopped at ss and ff in a clean-clone sign-off run: ngspice reported a
singular matrix at node p0, gmin and source stepping failed, and the transient's operating point was
never found. The settling run replaces the transistor divider with the oscillator's phase stand-in,
which has no position outputs, so each P line inside pll kept only its wire-load capacitor and had no
DC path. The whole deck at tt was not affected, since there the transistor divider drives the lines.

The settling run's top level now ties each P line to VSS through 1 Mohm beside the stand-in, with a
comment that the stand-in gives no position code. The behavioural divider view (model/behavioural/div.sp)
got the same ties when its ports followed the divider's.
