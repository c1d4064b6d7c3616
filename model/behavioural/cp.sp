* ==============================================================================
* cp.sp                behavioural pump, code to current
* ==============================================================================
* Tracking current M*ilsb*4**r, acquisition current acq_ratio times that.
.subckt cp VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 IREF VCTRL
.param ilsb=0.2e-9 acq_ratio=300
bmant  mant  VSS v = (v(C0,VSS) > 0.9) + 2*(v(C1,VSS) > 0.9) + 4*(v(C2,VSS) > 0.9) + 8*(v(C3,VSS) > 0.9) + 16*(v(C4,VSS) > 0.9)
brange range VSS v = (v(C5,VSS) > 0.9) + 2*(v(C6,VSS) > 0.9)
bunit  unit  VSS v = ilsb * v(mant,VSS) * pwr(4, v(range,VSS)) * (v(ACQ,VSS) > 0.9 ? acq_ratio : 1)
bsteer steer VSS v = v(ACQ,VSS) > 0.9 ? (v(PUP,VSS) > 0.9) - (v(PDN,VSS) > 0.9) : (v(BUP,VSS) > 0.9) - (v(BDN,VSS) > 0.9)
bpump  VSS VCTRL i = v(unit,VSS) * v(steer,VSS)
.ends cp
