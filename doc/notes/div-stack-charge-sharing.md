# Divider: stack node sharing charge into the toggle stage

At ff and 125 C with N = 16, one DIV period in four counted 8. The first-stage pull-down of the toggle
flop in cell 3 was the series stack B, E, P with B next to the stage node xa. Cell 3 has P tied low,
so the two nodes inside the stack were left charged to about 1.2 V, and when B rose at the same clock
edge at which A fell, they shared that charge into xa while the clock was high. xa rose to 0.6 V, the
precharged node discharged slowly through the hot low-threshold device, and A3 crept up to 1.2 V. The
stack is now ordered P, E, B from xa to VSS, so a low P cuts the stack off from xa and B switches only
the bottom node.
