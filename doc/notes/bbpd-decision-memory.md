# bbpd: decision memory

With the NAND latch connected straight to the StrongARM outputs, the threshold moved by about 2 ps with the
previous decision, because the input capacitance of a NAND gate depends on the state of the latch. Two
inverters between each output and the latch removed most of it. The remaining 0.37 ps of memory, together
with a 1 ps fixed offset, came from the clock driver loading the DIV buffer alone, whose Miller current
made the DIV and REFD buffer waveforms differ. A replica of the clock load behind a copy of the clock
driver on the REFD input brought both below 0.04 ps at tt. The clock driver now has its own input stage on
DIV, with the same copy on REFD, so the data buffers carry identical loads.
