* ==============================================================================
* cp.sp                behavioural two-path pump, code to current
* ==============================================================================
* I_P = ip_lsb * m * 2^r into VPROP and I_I = I_P / ip_ratio into VINT while ACQ is low,
* I_P into VCTRL from the detector while ACQ is high.
.subckt cp VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 C7 C8 ISC VCTRL VINT VPROP
.param ip_lsb=10e-9 ip_ratio=100
bmant  mant  VSS v = (v(C0,VSS) > 0.9) + 2*(v(C1,VSS) > 0.9) + 4*(v(C2,VSS) > 0.9) + 8*(v(C3,VSS) > 0.9) + 16*(v(C4,VSS) > 0.9) + 32*(v(C5,VSS) > 0.9)
brange range VSS v = (v(C6,VSS) > 0.9) + 2*(v(C7,VSS) > 0.9) + 4*(v(C8,VSS) > 0.9)
bunit  unit  VSS v = ip_lsb * v(mant,VSS) * pwr(2, v(range,VSS))
bmode  mode  VSS v = v(ACQ,VSS) > 0.9 ? 1 : 0
btrack steer VSS v = (1 - v(mode,VSS)) * ((v(BUP,VSS) > 0.9) - (v(BDN,VSS) > 0.9))
bacq   detect VSS v = v(mode,VSS) * ((v(PUP,VSS) > 0.9) - (v(PDN,VSS) > 0.9))
bprop  VSS VPROP i = v(unit,VSS) * v(steer,VSS)
bint   VSS VINT  i = v(unit,VSS) / ip_ratio * v(steer,VSS)
bctrl  VSS VCTRL i = v(unit,VSS) * v(detect,VSS)
.ends cp
