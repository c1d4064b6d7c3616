# Ring: no oscillation from the operating point

The first transient of the ring with EN tied high showed CK flat at 0 V. The operating point of a
three-stage ring is its balanced state, and a noiseless transient never leaves it. The testbench now
starts every run with EN low, so the stop devices hold a = 0, b = 1 and c = 0, and raises EN at 1 ns with
a 100 ps edge. The ring then starts from a defined state on the first edge.
