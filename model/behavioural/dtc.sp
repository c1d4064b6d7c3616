* ==============================================================================
* dtc.sp               behavioural dither delay, two ideal lines
* ==============================================================================
* dt comes from the parameter dtc_code (0 to 31), not from DT4..DT0.
.subckt dtc VDD VSS REF EN DSIGN DT0 DT1 DT2 DT3 DT4 REFD
.param d0=300e-12 dtc_code=3 dt={2.0e-12*(dtc_code + 1)}
bdrive  drive VSS v = 2*v(REF,VSS)
rsend   drive send 50
tearly  send VSS early VSS z0=50 td={d0 - dt}
rearly  early VSS 50
bsplit  split VSS v = 2*v(REF,VSS)
rsplit  split sendl 50
tlate   sendl VSS late VSS z0=50 td={d0 + dt}
rlate   late VSS 50
brefd   REFD VSS v = (v(EN,VSS) > 0.9) * (v(DSIGN,VSS) > 0.9 ? v(late,VSS) : v(early,VSS))
.ends dtc
