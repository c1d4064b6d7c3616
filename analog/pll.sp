* ==============================================================================
* pll.sp               Leajit top level, analog blocks joined
* ==============================================================================
* The logic's controls (band, modulus, dither, pump code, modes) are ports, so a
* bench or the logic drives them. OSCEN starts the ring apart from EN, so the ring
* starts from its stopped state once the bias runs, with a repeatable phase.

.subckt pll VDD VSS REF EN OSCEN RSTB B0 B1 B2 B3 N0 N1 N2 N3 N4 DT0 DT1 DT2 DT3 DT4 DSIGN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 ACQ PFDEN PRESET PSEL CLKOUT P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11

* ---- bias and filter
xbias  VDD VSS EN REF IREF ISC VMID VLO VHI                      bias
xlf    VCTRL VINT VPROP VSS VMID VLO VHI PRESET PSEL             lf

* ---- oscillator, divider and output
xring  VDD VSS VCTRL VPROP IREF B0 B1 B2 B3 OSCEN CK             ring
xdiv   VDD VSS CK RSTB N0 N1 N2 N3 N4 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 DIV div
xobuf  VDD VSS CK CLKOUT                                         obuf

* ---- reference path and detectors
xdtc   VDD VSS REF EN DSIGN DT0 DT1 DT2 DT3 DT4 REFD             dtc
xbbpd  VDD VSS REFD DIV BUP BDN                                  bbpd
xpfd   VDD VSS REFD DIV PFDEN PUP PDN                            pfd

* ---- pump
xcp    VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 C7 C8 ISC VCTRL VINT VPROP   cp

* ---- wire loads between blocks
cw_ref    REF   VSS 6f
cw_ck     CK    VSS 6f
cw_div    DIV   VSS 8f
cw_refd   REFD  VSS 8f
cw_bup    BUP   VSS 4f
cw_bdn    BDN   VSS 4f
cw_pup    PUP   VSS 4f
cw_pdn    PDN   VSS 4f
cw_vctrl  VCTRL VSS 6f
cw_vint   VINT  VSS 6f
cw_vprop  VPROP VSS 6f
cw_iref   IREF  VSS 10f
cw_isc    ISC   VSS 10f
cw_vmid   VMID  VSS 4f
* position code routes to the logic's input flops, as DIV's
cw_p0      P0    VSS 8f
cw_p1      P1    VSS 8f
cw_p2      P2    VSS 8f
cw_p3      P3    VSS 8f
cw_p4      P4    VSS 8f
cw_p5      P5    VSS 8f
cw_p6      P6    VSS 8f
cw_p7      P7    VSS 8f
cw_p8      P8    VSS 8f
cw_p9      P9    VSS 8f
cw_p10     P10   VSS 8f
cw_p11     P11   VSS 8f
.ends pll
