* ==============================================================================
* ring.sp              behavioural oscillator, phase integrated on a node
* ==============================================================================
.subckt ring VDD VSS VCTRL VPROP IB B0 B1 B2 B3 EN CK
.param fmid=800e6 kappa=0.5 kappap=0.01 bandstep=0.06 vmid=0.85

* ---- band code
bband band VSS v = (v(B0,VSS) > 0.9) + 2*(v(B1,VSS) > 0.9) + 4*(v(B2,VSS) > 0.9) + 8*(v(B3,VSS) > 0.9)

* ---- phase in cycles, on a 1 F node, zero at the operating point
bfreq VSS phase i = (time > 0) * (v(EN,VSS) > 0.9) * fmid * exp(bandstep*(v(band,VSS) - 8)) * (1 + kappa*(v(VCTRL,VSS) - vmid) + kappap*(v(VPROP,VSS) - vmid))
cphase phase VSS 1
rphase phase VSS 1e15

* ---- output about 40 ps edges at 800 MHz
bck CK VSS v = v(VDD,VSS) * 0.5 * (1 + tanh(4*sin(2*pi*v(phase,VSS))))
.ends ring
