# Ring: stage nodes shorted to the bias lines

The first ring netlist named each stage's inner nodes after the stage, p plus the stage letter above the
inverter and n plus the letter below it. For stage b these were pb and nb, the names of the two bias
lines, so the starving devices of that stage were shorted to their own gates. The ring ran at a few
hundred MHz with node b stuck near 0.57 V while the other nodes crawled. The inner nodes are now upa to
upc and dna to dnc, and no stage node shares a name with a bias line or a port.
