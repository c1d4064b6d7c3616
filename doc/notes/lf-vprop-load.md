# lf: proportional node's time constant under its loads

R_P and C_P alone give tau_P of about 1 ns (0.96 ns at tt and −40 °C, 0.72 ns at ff and −40 °C, on
the earlier lf bench's VPROP copy with one small gate on it). In the loop VPROP also carries the pump's
proportional outputs (the tops' drains, the overlap compensation and the proportional buffer's inputs)
and the ring's VPROP converter. With those loads a 1 µA, 20 ns step into the pump's VPROP decays with
tau_P = 1.62 ns at tt and 1.26 ns at ff, both at −40 °C (`make lf-return`, schematic with wire loads,
section 2 of "Leajit pump-return runs").

Under alternating decisions the ring sees the share 1 − (2 tau_P/T) tanh(T/(2 tau_P)) of I_P·R_P,
with T = 20 ns. The longer tau_P lowers that share from 0.904 to 0.838 at tt (−7.3%) and from 0.928 to
0.874 at ff (−5.8%). The gain bench's ideal for prop_step takes tau_P from R_P and C_P alone, so up to
that much of prop_step's miss (−12.9% at tt and −7.3% at ff, both at −40 °C, in the clean-clone
sign-off run) may come from the load on VPROP and not from the pump's current.

No fix is applied here. Either C_P is made smaller by the load's share, so that the loaded tau_P is
about 1 ns again, or the ideal takes the loaded tau_P, which the loop's model would then need too.
