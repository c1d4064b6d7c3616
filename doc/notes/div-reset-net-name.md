# Divider: internal reset net shorted to RSTB

The first divider netlist named its internal active-low reset line rstb, next to the port RSTB. SPICE
names are not case sensitive, so the buffered internal reset and the external RSTB input were one node.
The reset buffer then fought the 1 kohm source of the testbench, RSTB sat near 1.3 V after its edge, and
the cells never left reset cleanly. The internal lines are now called reset (active high) and run
(active low), and cell 3 uses reset3 and run3, so no internal net shares a name with a port.
