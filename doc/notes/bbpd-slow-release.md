# bbpd: slow release of the skewed buffers

At ss and −40 °C the threshold moved by 0.67 ps with the previous decision, while tt showed 0.01 ps. The
data buffers are skewed for the rising edge, and their falling edge took 536 ps from REFD to the input
pair, so a REFD pulse ending 0.5 ns before the next edge had not fully released the pair. The devices that
carry the falling edge were doubled, which brings that latency to 319 ps at ss (253 ps at tt) and the clock
release to 199 ps. The testbench keeps REFD low for at least 1.6 ns and DIV for 1.5 ns before the edge
under test, and the memory is then below 0.01 ps at ss, tt and ff. In the loop REFD is low for 10 ns and
DIV for at least 1 ns.
